import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sultank import macro  # noqa: E402

STEP_V = 0.1
HIGHEST_VDD = 1.98


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])

    # TESTER READINGS AND TRIM
    _, result = macro.trim_on_tester(workdir)
    print(f"trim_code = {result.code}")

    # TWO SUPPLIES IN THE TRIMMED BAND
    # The second supply is 100 mV above the corner's, or below it where that would leave the range
    other_vdd = corner_vdd - STEP_V if corner_vdd + STEP_V > HIGHEST_VDD + 1e-9 else corner_vdd + STEP_V
    supplies = (("corner", corner_vdd), ("other", other_vdd))

    def frequency(name, supply):
        (found,) = macro.frequencies(
            workdir, f"supply_{name}", f"band {result.code} at {supply:g} V", result.code,
            [macro.TESTER_VTUNE], supply, None, "kick", macro.RUN_NS, macro.WINDOW,
            step_ps=macro.COARSE_STEP_PS,
        )
        return found

    found = macro.side_by_side([lambda name=name, supply=supply: frequency(name, supply) for name, supply in supplies])
    for (name, _), value in zip(supplies, found):
        print(f"f_{name}_ghz = {value / 1e9:.5f}")
    pushing = (found[1] - found[0]) / (other_vdd - corner_vdd) / 1e6
    print(f"mhz_per_v = {abs(pushing):.2f}")


if __name__ == "__main__":
    main()
