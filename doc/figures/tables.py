# This script generated the band table of doc/datasheet.md from the model bench's output of a signoff run.
import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
BANDS = range(16)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        sys.exit(f"tables.py: {path}: cannot read ({error.strerror})")
    values = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main():
    parser = argparse.ArgumentParser(description="Band table of the datasheet, in Markdown")
    parser.add_argument("--root", default="build/signoff/sultank", help="signoff run folder of sultank.toml")
    arguments = parser.parse_args()

    columns = {}
    for corner in CORNERS:
        values = figures(Path(arguments.root) / "spec/model" / corner / "command.log")
        names = [f"band{band}_{kind}" for band in BANDS for kind in ("centre_ghz", "range_mhz")]
        missing = [name for name in names if name not in values]
        if missing:
            sys.exit(f"tables.py: the model bench at {corner} printed no {', '.join(missing[:3])}")
        columns[corner] = values

    print("| band | " + " | ".join(f"{corner} centre (GHz) | {corner} fine range (MHz)" for corner in CORNERS) + " |")
    print("|---" * (1 + 2 * len(CORNERS)) + "|")
    for band in BANDS:
        cells = []
        for corner in CORNERS:
            cells.append(f"{columns[corner][f'band{band}_centre_ghz']:.4f}")
            cells.append(f"{columns[corner][f'band{band}_range_mhz']:.1f}")
        print(f"| {band} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
