import math

import numpy as np
import pytest

from sultank.calibration import analyse, level_at_end, rising_edges

SUPPLY = 1.8
CLOCK = 31.25e-9
STEP = 5e-12
FREQ_HZ = 2.4e9
STOP = 800e-9


def pin(t, rises, falls=()):
    """A 1.8 V logic pin with 100 ps edges: high after each rise until the next fall."""
    v = np.zeros_like(t)
    for edge in sorted([(time, 1) for time in rises] + [(time, 0) for time in falls]):
        ramp = np.clip((t - edge[0]) / 100e-12, 0, 1)
        v = np.where(t >= edge[0], SUPPLY * ramp if edge[1] else v[np.searchsorted(t, edge[0])] * (1 - ramp), v)
    return v


def waveforms(start_edge=8, clocks=10, code=13, amplitude=1.12, core=1.6e-3, low=False, error=False, done=True):
    t = np.arange(0, STOP, STEP)
    edges = 10e-9 + CLOCK * np.arange(40)
    clock = np.where(((t - 10e-9) % CLOCK < CLOCK / 2) & (t >= 10e-9), SUPPLY, 0.0)
    busy_rise = edges[start_edge] + 0.35e-9
    done_rise = edges[start_edge + clocks] + 0.35e-9
    data = {
        "time": t,
        "v(clk)": clock,
        "v(busy)": pin(t, [busy_rise], [done_rise]),
        "v(done)": pin(t, [done_rise] if done else []),
        "v(low)": pin(t, [done_rise] if low else []),
        "v(error)": pin(t, [done_rise] if error else []),
        "core": np.full_like(t, core),
    }
    for bit in range(5):
        data[f"v(atrim{bit})"] = pin(t, [0.35e-9] if code >> bit & 1 else [])
    half = amplitude / 2
    data["v(xdut.tank_p)"] = 0.8 + half * np.sin(2 * math.pi * FREQ_HZ * t)
    data["v(xdut.tank_n)"] = 0.8 - half * np.sin(2 * math.pi * FREQ_HZ * t)
    return data


def test_known_calibration():
    result = analyse(waveforms(), SUPPLY, CLOCK)
    assert result["code"] == 13
    assert result["clocks"] == 10
    assert result["amplitude"] == pytest.approx(1.12, rel=2e-3)
    assert result["core"] == pytest.approx(1.6e-3)
    assert (result["done"], result["low"], result["error"]) == (1, 0, 0)
    assert result["done_s"] - result["start_s"] == pytest.approx(10 * CLOCK, abs=20e-12)


def test_code_bits_are_not_swapped():
    assert analyse(waveforms(code=0b00011), SUPPLY, CLOCK)["code"] == 3
    assert analyse(waveforms(code=0b11000), SUPPLY, CLOCK)["code"] == 24


def test_twelve_clocks_and_flags():
    result = analyse(waveforms(clocks=12, code=31, low=True), SUPPLY, CLOCK)
    assert result["clocks"] == 12
    assert result["low"] == 1


def test_amplitude_is_the_tank_difference():
    result = analyse(waveforms(amplitude=0.55), SUPPLY, CLOCK)
    assert result["amplitude"] == pytest.approx(0.55, rel=2e-3)


def test_no_done_fails():
    with pytest.raises(ValueError, match="done never rose"):
        analyse(waveforms(done=False), SUPPLY, CLOCK)


def test_busy_never_rising_fails():
    data = waveforms()
    data["v(busy)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="busy rose 0 times"):
        analyse(data, SUPPLY, CLOCK)


def test_run_too_short_after_done_fails():
    data = waveforms(start_edge=12, clocks=12)
    with pytest.raises(ValueError, match="before the window"):
        analyse(data, SUPPLY, CLOCK)


def test_missing_vector_fails():
    data = waveforms()
    del data["v(atrim3)"]
    with pytest.raises(KeyError):
        analyse(data, SUPPLY, CLOCK)


def test_garbled_waveform_fails():
    data = waveforms()
    data["v(done)"][1000] = np.nan
    with pytest.raises(ValueError, match="finite"):
        analyse(data, SUPPLY, CLOCK)


def test_pin_moving_at_the_end_fails():
    t = np.arange(0, 100e-9, STEP)
    with pytest.raises(ValueError, match="moves"):
        level_at_end(t, pin(t, [90e-9]), SUPPLY / 2, 30e-9)


def test_rising_edges_interpolate():
    t = np.arange(0, 10e-9, STEP)
    edges = rising_edges(t, pin(t, [2e-9, 6e-9], [4e-9]), SUPPLY / 2)
    assert edges == pytest.approx([2.05e-9, 6.05e-9], abs=1e-12)
