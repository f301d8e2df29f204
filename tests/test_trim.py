import math
import subprocess
import sys
from pathlib import Path

import pytest

from sultank.trim import TrimError, pick_code

ROOT = Path(__file__).resolve().parent.parent
INDUCTANCE = 3e-9
UNIT_CAP = 33e-15
TARGET_HZ = 2.44e9
TARGET_CAP = 1 / ((2 * math.pi * TARGET_HZ) ** 2 * INDUCTANCE)


def tank_hz(code, fixed_cap):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * (fixed_cap + code * UNIT_CAP)))


def readings_for(solved_code):
    fixed_cap = TARGET_CAP - solved_code * UNIT_CAP
    return [(3, tank_hz(3, fixed_cap)), (12, tank_hz(12, fixed_cap))], fixed_cap


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "sultank.trim", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


# KNOWN ANSWERS

def test_ideal_tank():
    fixed_cap = 1.2e-12
    readings = [(3, tank_hz(3, fixed_cap)), (12, tank_hz(12, fixed_cap))]
    trim = pick_code(readings)
    assert trim.code == 7  # (1.418 - 1.2) pF / 33 fF is 6.6
    assert trim.predicted_hz == pytest.approx(tank_hz(7, fixed_cap), rel=1e-9)
    assert trim.solved_code == pytest.approx((TARGET_CAP - fixed_cap) / UNIT_CAP, abs=1e-6)


@pytest.mark.parametrize("solved_code, code", [(6.45, 6), (6.55, 7), (0.4, 0), (-0.45, 0), (15.45, 15)])
def test_rounding(solved_code, code):
    readings, fixed_cap = readings_for(solved_code)
    trim = pick_code(readings)
    assert trim.code == code
    assert trim.solved_code == pytest.approx(solved_code, abs=1e-6)
    assert trim.predicted_hz == pytest.approx(tank_hz(code, fixed_cap), rel=1e-9)


def test_other_target():
    readings, fixed_cap = readings_for(7.0)
    target_hz = tank_hz(10.2, fixed_cap)
    assert pick_code(readings, target_hz=target_hz).code == 10


def test_either_order():
    readings, _ = readings_for(8.3)
    assert pick_code(readings) == pick_code(readings[::-1])
    readings, _ = readings_for(2.7)
    assert pick_code(readings) == pick_code(readings[::-1])


# REFUSED READINGS

GOOD = (3, 2.6e9)


@pytest.mark.parametrize("readings, message", [
    ([GOOD], "two readings expected, got 1"),
    ([GOOD, (12, 2.3e9), (8, 2.4e9)], "two readings expected, got 3"),
    ([GOOD, (12, "abc")], "second reading '12:abc': frequency is not a number"),
    ([(3, math.nan), (12, 2.3e9)], "first reading '3:nan': frequency is not finite"),
    ([GOOD, (12, math.inf)], "second reading '12:inf': frequency is not finite"),
    ([GOOD, (12, 0.0)], "second reading '12:0.0': frequency must be positive"),
    ([(3, -2.6e9), (12, 2.3e9)], "first reading '3:-2600000000.0': frequency must be positive"),
    ([(3.5, 2.6e9), (12, 2.3e9)], "first reading '3.5:2600000000.0': code is not an integer"),
    ([GOOD, ("12", 2.3e9)], "second reading '12:2300000000.0': code is not an integer"),
    ([GOOD, (16, 2.3e9)], "second reading '16:2300000000.0': code 16 is outside 0 to 15"),
    ([(-1, 2.6e9), (12, 2.3e9)], "first reading '-1:2600000000.0': code -1 is outside 0 to 15"),
    ([GOOD, (3, 2.5e9)], "second reading '3:2500000000.0': same code as the first reading"),
    ([(3, 2.3e9), (12, 2.6e9)], "second reading '12:2600000000.0': code 12 must read a lower"),
    ([(12, 2.6e9), (3, 2.3e9)], "first reading '12:2600000000.0': code 12 must read a lower"),
    ([GOOD, (12, 2.6e9)], "second reading '12:2600000000.0': code 12 must read a lower"),
])
def test_refused(readings, message):
    with pytest.raises(TrimError) as caught:
        pick_code(readings)
    assert message in str(caught.value)


@pytest.mark.parametrize("solved_code", [-0.55, 15.55])
def test_target_outside_bank(solved_code):
    readings, _ = readings_for(solved_code)
    with pytest.raises(TrimError, match="outside the bank"):
        pick_code(readings)


@pytest.mark.parametrize("target", [math.nan, -2.44e9, 0.0, "fast"])
def test_bad_target(target):
    with pytest.raises(TrimError, match="target"):
        pick_code([GOOD, (12, 2.3e9)], target_hz=target)


# COMMAND LINE

def test_cli_output():
    readings, fixed_cap = readings_for(6.6)
    result = run_cli(*(f"{code}:{freq_hz!r}" for code, freq_hz in readings[::-1]))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert lines[0] == "code = 7"
    assert lines[1] == f"predicted_ghz = {tank_hz(7, fixed_cap) / 1e9:.6f}"


def test_cli_target():
    readings, fixed_cap = readings_for(6.6)
    arguments = [f"{code}:{freq_hz!r}" for code, freq_hz in readings]
    result = run_cli(*arguments, "--target", repr(tank_hz(11.8, fixed_cap)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "code = 12"


@pytest.mark.parametrize("arguments, messages", [
    ([], ["first reading: missing", "second reading: missing"]),
    (["3:2.6e9"], ["second reading: missing"]),
    (["3:2.6e9", "12:2.3e9", "8:2.4e9"], ["third reading '8:2.4e9': extra reading"]),
    (["3=2.6e9", "12:2.3e9"], ["first reading '3=2.6e9': expected CODE:FREQ_HZ"]),
    (["x:2.6e9", "12:2.3e9"], ["first reading 'x:2.6e9': code 'x' is not an integer"]),
    (["3:2.6e9", "12.5:2.3e9"], ["second reading '12.5:2.3e9': code '12.5' is not an integer"]),
    (["3:2.6GHz", "12:"], ["first reading '3:2.6GHz': frequency '2.6GHz'",
                           "second reading '12:': frequency ''"]),
    (["3:nan", "12:inf"], ["first reading '3:nan': frequency is not finite",
                           "second reading '12:inf': frequency is not finite"]),
    (["3:2.6e9", "12:-2.3e9"], ["second reading '12:-2.3e9': frequency must be positive"]),
    (["-1:2.6e9", "12:2.3e9"], ["first reading '-1:2.6e9': code -1 is outside"]),
    (["3:2.6e9", "3:2.3e9"], ["second reading '3:2.3e9': same code as the first reading '3:2.6e9'"]),
    (["3:2.3e9", "12:2.6e9"], ["second reading '12:2.6e9': code 12 must read a lower"]),
    (["3:2.6e9", "12:2.3e9", "--target", "3e9"], ["target 3e+09 Hz: solves to code"]),
    (["3:2.6e9", "12:2.3e9", "--target", "abc"], ["target 'abc'"]),
    (["3:2.6e9", "12:2.3e9", "--target"], ["--target: value missing"]),
])
def test_cli_refused(arguments, messages):
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    for message in messages:
        assert message in result.stderr
