import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sultank import bands, macro  # noqa: E402


def control(supply):
    lines = []
    for code in bands.CODES:
        lines.append(macro.alter_band(code, supply))
        for vtune in (bands.VTUNE_LOW, bands.VTUNE_HIGH):
            lines += bands.probe_lines(code, vtune)
    return "\n".join(lines)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    inductance, resistance = macro.inductor()

    # TANK ADMITTANCE AT THE OPERATING POINT
    text = macro.deck("bands bench, 16 bands at both tuning ends", 0, bands.VTUNE_LOW, supply, None,
                      "dc", control(supply), extra=bands.PROBE_SOURCE)
    macro.run(workdir, "bands", text)
    points = bands.read_points((workdir / "bands.log").read_text())

    frequency = {}
    for (code, vtune), impedance in points.items():
        capacitance = bands.tank_capacitance(impedance, bands.PROBE_HZ, inductance, resistance)
        frequency[code, vtune] = bands.resonance(capacitance, inductance)
    top = [frequency[code, bands.VTUNE_LOW] for code in bands.CODES]
    bottom = [frequency[code, bands.VTUNE_HIGH] for code in bands.CODES]
    for code in bands.CODES:
        print(f"band{code}_top_ghz = {top[code] / 1e9:.4f}")
        print(f"band{code}_bottom_ghz = {bottom[code] / 1e9:.4f}")
    print(f"overlap_pct = {bands.overlap_pct(top, bottom):.2f}")


if __name__ == "__main__":
    main()
