import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sultank import macro  # noqa: E402

BANDS = (0, 8)
VTUNE = 0.9
STOP_NS = 205
AFTER_ENABLE = (170e-9, 200e-9)
# Both runs of a band take the same step, and each frequency is corrected for it (macro.STEP_PS)
STEP_PS = macro.COARSE_STEP_PS
# Time of the start in each run: the enable edge, or the operating point at zero
STARTS = {"enable": macro.ENABLE_S, "settled": 0.0, "kick": 0.0}
# The settle row's reference run starts from an operating point found with the one-shot's delay node
# held low, so the one-shot fires at its start as after enable ("settled"). "kick" starts from the
# operating point with en high, the bias at its DC levels and no one-shot, as a part that has run for
# a long time (make enable, outside CI).
REFERENCES = tuple(start for start in STARTS if start != "enable")


def main():
    parser = argparse.ArgumentParser(description="frequency 170 to 200 ns after enable against a reference run")
    parser.add_argument("--reference", choices=REFERENCES, default="settled")
    reference = parser.parse_args().reference
    workdir = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # ENABLED AGAINST SETTLED
    # Both windows lie 170 to 200 ns after the start: the enable edge in one run, the operating point in the other
    def frequency(code, start):
        window = tuple(STARTS[start] + time for time in AFTER_ENABLE)
        (found,) = macro.frequencies(
            workdir, f"{start}_{code}", f"settling bench, band {code}, {start}", code, [VTUNE],
            supply, None, start, STOP_NS, window, step_ps=STEP_PS,
        )
        return found

    runs = [(code, start) for code in BANDS for start in ("enable", reference)]
    found = dict(zip(runs, macro.side_by_side([lambda run=run: frequency(*run) for run in runs])))
    errors = []
    for code in BANDS:
        enabled = found[code, "enable"]
        against = found[code, reference]
        error = (enabled - against) / 1e6
        print(f"band{code}_enabled_ghz = {enabled / 1e9:.5f}")
        print(f"band{code}_{reference}_ghz = {against / 1e9:.5f}")
        print(f"band{code}_error_mhz = {error:.3f}")
        errors.append(abs(error))
    print(f"f_error_mhz = {max(errors):.3f}")


if __name__ == "__main__":
    main()
