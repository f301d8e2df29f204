import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
RESULTS = Path("sky130hd") / "amp_trim" / "base"

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path}: report missing")
    return path.read_text(errors="replace")


# DETAILED ROUTER
def route_violations(path):
    """Violations left after the last iteration of detailed routing."""
    text = read(path)
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError(f"{path}: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError(f"{path}: no violation count")
    return int(counts[-1])


# STA
def slack(path):
    """Setup and hold slack in ns from one corner's slack report."""
    text = read(path)
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(setup|hold)_slack_ns = ({NUMBER})", line.strip())
        if not match or match.group(1) in found:
            raise FlowError(f"{path}: line not understood: {line!r}")
        found[match.group(1)] = float(match.group(2))
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowError(f"{path}: no {check} slack")
    return found["setup"], found["hold"]


# FINAL REPORT
def cell_usage(path):
    """Standard-cell count and area from the cell type report of the final stage, fill cells left out."""
    text = read(path)
    reports = text.split("Cell type report:")
    if len(reports) < 2:
        raise FlowError(f"{path}: no cell type report")
    rows = {}
    for line in reports[-1].splitlines()[1:]:
        match = re.fullmatch(rf"\s*(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not match:
            raise FlowError(f"{path}: line not understood: {line.strip()!r}")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
        if match.group(1) == "Total":
            break
    if "Total" not in rows:
        raise FlowError(f"{path}: cell type report has no total")
    count, area = rows["Total"]
    fill_count, fill_area = rows.get("Fill cell", (0, 0.0))
    return count - fill_count, round(area - fill_area, 2)


def figures(folder):
    logs = folder / "logs" / RESULTS
    values = {"route_violations": route_violations(logs / "5_2_route.log")}
    for corner in ("slow", "fast"):
        setup, hold = slack(folder / f"slack_{corner}.rpt")
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    values["cell_count"], values["area_um2"] = cell_usage(logs / "6_report.log")
    return values


def main(argv):
    if len(argv) > 2:
        sys.stderr.write("usage: python3 benches/flow.py [BUILD_FOLDER]\n")
        return 2
    if len(argv) == 2:
        folder = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        folder = ROOT / "build" / "flow"
    folder = folder.resolve()

    result = subprocess.run([str(SCRIPT), str(folder)], cwd=ROOT)
    if result.returncode != 0:
        sys.stderr.write(f"flow bench: {SCRIPT} exited with {result.returncode}, see {folder / 'flow.log'}\n")
        return 1

    try:
        values = figures(folder)
    except FlowError as problem:
        sys.stderr.write(f"flow bench: {problem}\n")
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
