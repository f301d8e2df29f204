import math
from pathlib import Path

import numpy as np
import pytest

from sultank import bands
from tests.cases.bands_logs import INDUCTANCE, RESISTANCE, capacitance

CASES = "tests/cases"


def read(name):
    with open(f"{CASES}/{name}") as file:
        return file.read()


def test_ideal_tank_frequency():
    assert bands.resonance(1.418e-12, 3e-9) == pytest.approx(2.4401e9, rel=1e-4)


def test_capacitance_with_the_inductor_taken_out():
    omega = 2 * math.pi * bands.PROBE_HZ
    impedance = 1 / (complex(0, omega * 1.418e-12) + 1 / complex(3.77, omega * 3e-9) - 1 / 400)
    found = bands.tank_capacitance(impedance, bands.PROBE_HZ, 3e-9, 3.77)
    assert found * 1e12 == pytest.approx(1.418, rel=1e-9)


def test_wrong_inductor_reads_half_the_capacitance():
    omega = 2 * math.pi * bands.PROBE_HZ
    impedance = 1 / (complex(0, omega * 1.418e-12) + 1 / complex(0, omega * 3e-9))
    found = bands.tank_capacitance(impedance, bands.PROBE_HZ, 6e-9, 0)
    assert found * 1e12 == pytest.approx(1.418 - 1e12 / (omega**2 * 6e-9), rel=1e-9)


def test_inductive_tank_fails():
    omega = 2 * math.pi * bands.PROBE_HZ
    with pytest.raises(ValueError, match="not capacitive"):
        bands.tank_capacitance(complex(0, omega * 1e-9), bands.PROBE_HZ, 3e-9, 3.77)


def test_points_from_the_bench_log():
    points = bands.read_points(read("bands_good.log"))
    assert len(points) == 32
    for (code, vtune), impedance in points.items():
        found = bands.tank_capacitance(impedance, bands.PROBE_HZ, INDUCTANCE, RESISTANCE)
        assert found * 1e12 == pytest.approx(capacitance(code, vtune) * 1e12, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("bands_missing.log", "1 points missing, first \\(15, 1.5\\)"),
    ("bands_garbled.log", "garbled point"),
    ("bands_not_finite.log", "not finite"),
    ("bands_repeated.log", "repeated"),
])
def test_bad_bench_log_fails(name, message):
    with pytest.raises(ValueError, match=message):
        bands.read_points(read(name))


def test_empty_log_fails():
    with pytest.raises(ValueError, match="32 points missing"):
        bands.read_points("")


def test_inductor_values():
    assert bands.inductor(".subckt inductor tank_p tank_n\nL1 tank_p mid 3.0n\nR1 mid tank_n 3.77\n.ends\n") == (
        pytest.approx(3e-9), pytest.approx(3.77))
    with pytest.raises(ValueError, match="one L and one R"):
        bands.inductor("L1 a b 3n\n")


def test_inductor_value_from_its_parameter():
    text = ".subckt inductor a b\nL1 a mid 3.0n\nR1 mid b {inductor_r}\n.ends\n.param inductor_r=5.11\n"
    assert bands.inductor(text) == (pytest.approx(3e-9), pytest.approx(5.11))
    with pytest.raises(ValueError, match="names no parameter"):
        bands.inductor(text.replace(".param inductor_r=5.11", ""))


def test_project_inductor_is_q_12():
    inductance, resistance = bands.inductor((Path(__file__).resolve().parents[1] / "spice/inductor.spice").read_text())
    assert 2 * math.pi * 2.4e9 * inductance / resistance == pytest.approx(12, abs=0.05)


def ladder(step, fine, start=2.6e9):
    top = start - step * np.arange(16)
    return top, top - fine


def test_known_overlap():
    top, bottom = ladder(35e6, 50e6)
    assert bands.overlap_pct(top, bottom) == pytest.approx(30.0)


@pytest.mark.parametrize("narrow", [3, 12])
def test_worst_overlap_either_way_round(narrow):
    top, bottom = ladder(35e6, 50e6)
    top[narrow + 1] -= 5e6  # band below narrow now reaches 5 MHz less high
    assert bands.overlap_pct(top, bottom) == pytest.approx(20.0)
    assert bands.overlap_pct(top, bottom) == pytest.approx(20.0)


def test_known_coverage_margin():
    top, bottom = ladder(30e6, 50e6, start=2.53e9)
    assert bands.coverage_margin_hz(top, bottom) == pytest.approx(10e6)
    top, bottom = ladder(30e6, 50e6, start=2.85e9)
    assert bands.coverage_margin_hz(top, bottom) == pytest.approx(10e6)


@pytest.mark.parametrize("wide, narrow", [(2, 4), (4, 2)])
def test_widest_gap_in_either_order(wide, narrow):
    top, bottom = ladder(30e6, 50e6, start=2.6e9)
    top[wide + 1] -= 25e6  # a 5 MHz hole below band wide
    top[narrow + 1] -= 23e6  # a 3 MHz hole below band narrow
    assert bands.coverage_margin_hz(top, bottom) == pytest.approx(-5e6)


def test_coverage_short_at_the_top_is_negative():
    top, bottom = ladder(30e6, 50e6, start=2.51e9)
    assert bands.coverage_margin_hz(top, bottom) == pytest.approx(-10e6)


@pytest.mark.parametrize("values", [[2.5e9] * 15, [math.nan] + [2.5e9] * 15])
def test_bad_edges_fail(values):
    with pytest.raises(ValueError):
        bands.overlap_pct(values, [2.4e9] * len(values))


def test_band_that_rises_with_tuning_fails():
    top, bottom = ladder(30e6, 50e6)
    with pytest.raises(ValueError, match="fall as tuning rises"):
        bands.overlap_pct(bottom, top)
