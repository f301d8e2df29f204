import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sultank import macro, measure, trim  # noqa: E402

KVCO_POINTS = [round(0.4 + 0.1 * step, 1) for step in range(11)]
GROUPS = 4  # ngspice runs for the KVCO points


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])

    # TESTER READINGS AND TRIM
    readings, result = macro.trim_on_tester(workdir)
    for code, frequency in readings:
        print(f"reading_band{code}_ghz = {frequency / 1e9:.5f}")
    print(f"trim_code = {result.code}")
    print(f"trim_predicted_ghz = {result.predicted_hz / 1e9:.5f}")

    # TRIMMED PART AT THE CORNER
    groups = [KVCO_POINTS[index::GROUPS] for index in range(GROUPS)]
    swept = macro.side_by_side([
        lambda index=index, group=group: macro.frequencies(
            workdir, f"corner_{index}", f"band {result.code} at the corner", result.code, group,
            corner_vdd, None, "kick", macro.RUN_NS, macro.WINDOW, step_ps=macro.COARSE_STEP_PS,
        )
        for index, group in enumerate(groups)
    ])
    found = {vtune: frequency for group, values in zip(groups, swept) for vtune, frequency in zip(group, values)}
    frequencies = [found[vtune] for vtune in KVCO_POINTS]
    trimmed = frequencies[KVCO_POINTS.index(macro.TESTER_VTUNE)]
    least, greatest = measure.tuning_gain(KVCO_POINTS, frequencies)
    print(f"corner_temp_c = {corner_temp:g}")
    print(f"trimmed_ghz = {trimmed / 1e9:.5f}")
    print(f"trim_error_mhz = {abs(trimmed - trim.TARGET_HZ) / 1e6:.2f}")
    print(f"kvco_min_mhz_per_v = {least:.2f}")
    print(f"kvco_max_mhz_per_v = {greatest:.2f}")


if __name__ == "__main__":
    main()
