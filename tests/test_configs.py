import re
import tomllib
from pathlib import Path

from sultank.calibration import trimmed_codes

ROOT = Path(__file__).resolve().parents[1]


def read(path):
    return tomllib.loads((ROOT / path).read_text())


def test_make_trimmed_runs_the_codes_that_the_calibration_row_expects():
    bench = next(entry for entry in read("signoff/sultank.toml")["bench"] if entry["name"] == "calibration")
    listed = trimmed_codes(re.search(r"--trimmed (\S+)", bench["command"]).group(1))
    corners = {corner["name"].removesuffix("_trimmed"): corner["params"]["trim_code"]
               for corner in read("trimmed/sultank_trimmed.toml")["corner"]}
    assert corners == listed


def test_qspread_keeps_the_inductance_and_sets_q_9_and_15():
    resistances = {corner["name"]: corner["params"]["inductor_r"] for corner in read("qspread/sultank_qspread.toml")["corner"]}
    for corner, resistance in resistances.items():
        q = 2 * 3.141592653589793 * 2.4e9 * 3.0e-9 / resistance
        assert round(q) == int(corner.split("_q")[1])
    assert sorted({name.split("_q")[0] for name in resistances}) == ["fast", "slow", "tt"]
