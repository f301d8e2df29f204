import math

import numpy as np
import pytest

from sultank.calibration import (analyse, detector_levels, falling_edges, level_at, level_at_end, loop_trip,
                                reference_code, rising_edges, strobes, trimmed_codes)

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


# STROBES

def steps(t, times, values, first):
    """A waveform that holds first and moves to each value in 100 ps from each time on."""
    points = [0.0]
    levels = [first]
    for when, value in zip(times, values):
        points += [when, when + 100e-12]
        levels += [levels[-1], value]
    return np.interp(t, points, levels)


def strobe_waveforms(codes=(16, 8, 12, 10, 11), amplitudes=(1.16, 0.98, 1.09, 1.04, 1.07),
                     decisions=(0, 1, 1, 1, 0), vthr=(0.431, 0.447), vdet=0.05):
    """A calibration with a strobe every two clocks. Code k and amplitude k are set a clock before
    strobe k, det_out takes decision k 2 ns after it, and vthr steps from its first value to its
    second one clock after the first strobe."""
    start_edge = 8
    data = waveforms(start_edge=start_edge, clocks=2 * len(codes), code=codes[-1])
    t = data["time"]
    edges = 10e-9 + CLOCK * np.arange(40)
    changes = edges[start_edge + 2 * np.arange(len(codes))] + 0.35e-9
    strobes = changes + CLOCK
    for bit in range(5):
        data[f"v(atrim{bit})"] = steps(t, changes, [SUPPLY * (code >> bit & 1) for code in codes],
                                       SUPPLY * (20 >> bit & 1))
    data["v(det_clk)"] = steps(t, np.ravel([strobes, strobes + CLOCK], "F"), [SUPPLY, 0] * len(codes), 0)
    data["v(det_out)"] = steps(t, strobes + 2e-9, [SUPPLY * high for high in decisions], 0)
    amplitude = steps(t, changes, amplitudes, 0.6)
    sine = np.sin(2 * math.pi * FREQ_HZ * t)
    data["v(xdut.tank_p)"] = 0.8 + amplitude / 2 * sine
    data["v(xdut.tank_n)"] = 0.8 - amplitude / 2 * sine
    data["v(xdut.vthr)"] = steps(t, [strobes[0] + CLOCK], [vthr[1]], vthr[0])
    data["v(xdut.vdet)"] = data["v(xdut.vthr)"] + vdet
    return data, strobes


def test_strobes_known():
    data, times = strobe_waveforms()
    found = strobes(data, SUPPLY)
    assert [strobe["code"] for strobe in found] == [16, 8, 12, 10, 11]
    assert [strobe["det_out"] for strobe in found] == [0, 1, 1, 1, 0]
    assert [strobe["amplitude"] for strobe in found] == pytest.approx([1.16, 0.98, 1.09, 1.04, 1.07], rel=2e-3)
    assert [strobe["time"] for strobe in found] == pytest.approx(times + 50e-12, abs=1e-12)


def test_strobe_code_bits_are_not_swapped():
    data, _ = strobe_waveforms(codes=(16, 24, 28, 3, 1))
    assert [strobe["code"] for strobe in strobes(data, SUPPLY)] == [16, 24, 28, 3, 1]


def test_det_out_is_read_a_clock_after_its_strobe():
    # At the strobe itself det_out still holds the previous decision
    data, _ = strobe_waveforms(decisions=(1, 0, 1, 0, 0))
    assert [strobe["det_out"] for strobe in strobes(data, SUPPLY)] == [1, 0, 1, 0, 0]


def test_amplitude_is_read_before_the_strobe():
    data, times = strobe_waveforms()
    t = data["time"]
    after = (t >= times[2]) & (t < times[2] + CLOCK)
    data["v(xdut.tank_p)"] = np.where(after, 0.8 + 0.3 * np.sin(2 * math.pi * FREQ_HZ * t), data["v(xdut.tank_p)"])
    data["v(xdut.tank_n)"] = np.where(after, 0.8 - 0.3 * np.sin(2 * math.pi * FREQ_HZ * t), data["v(xdut.tank_n)"])
    assert strobes(data, SUPPLY)[2]["amplitude"] == pytest.approx(1.09, rel=2e-3)


def test_strobes_outside_busy_are_left_out():
    data, times = strobe_waveforms()
    t = data["time"]
    data["v(det_clk)"] = np.maximum(data["v(det_clk)"], steps(t, [times[0] - 3 * CLOCK, times[0] - 2 * CLOCK], [SUPPLY, 0], 0))
    assert len(strobes(data, SUPPLY)) == 5


def test_no_strobe_fails():
    data, _ = strobe_waveforms()
    data["v(det_clk)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="no strobe"):
        strobes(data, SUPPLY)


def test_busy_never_falling_fails():
    data, times = strobe_waveforms()
    data["v(busy)"] = steps(data["time"], [times[0] - CLOCK], [SUPPLY], 0)
    with pytest.raises(ValueError, match="busy never fell"):
        strobes(data, SUPPLY)


def test_strobe_without_a_later_clock_fails():
    data, times = strobe_waveforms()
    data["v(clk)"] = np.where(data["time"] > times[-1] - 1e-9, 0.0, data["v(clk)"])
    with pytest.raises(ValueError, match="no clock edge"):
        strobes(data, SUPPLY)


def test_strobes_missing_vector_fails():
    data, _ = strobe_waveforms()
    del data["v(det_out)"]
    with pytest.raises(KeyError):
        strobes(data, SUPPLY)


def test_strobes_garbled_waveform_fails():
    data, _ = strobe_waveforms()
    data["v(xdut.tank_n)"][20000] = np.inf
    with pytest.raises(ValueError, match="finite"):
        strobes(data, SUPPLY)


# LOOP TRIP

def reading(amplitude, det_out):
    return {"time": 0.0, "code": 0, "amplitude": amplitude, "det_out": det_out}


@pytest.mark.parametrize("order", [1, -1])
def test_loop_trip_picks_the_nearest_reads(order):
    found = [reading(1.05, 1), reading(1.08, 1), reading(1.15, 0), reading(1.12, 0)][::order]
    assert loop_trip(found) == pytest.approx((1.08, 1.12))


def test_loop_trip_from_calibration():
    data, _ = strobe_waveforms()
    assert loop_trip(strobes(data, SUPPLY)) == pytest.approx((1.09, 1.07), rel=2e-3)


def test_loop_trip_with_one_side_only():
    assert loop_trip([reading(1.0, 1), reading(1.02, 1)]) == (1.02, None)
    assert loop_trip([reading(1.2, 0)]) == (None, 1.2)


def test_loop_trip_garbled_det_out_fails():
    with pytest.raises(ValueError, match="0 or 1"):
        loop_trip([reading(1.0, 1), reading(1.1, 0.5)])


# DETECTOR LEVELS

@pytest.mark.parametrize("vthr", [(0.431, 0.447), (0.447, 0.431)])
def test_detector_levels_known(vthr):
    data, times = strobe_waveforms(vthr=vthr, vdet=0.05)
    t = data["time"]
    data["v(xdut.vdet)"] += steps(t, [700e-9], [0.008], 0)
    levels = detector_levels(data, times[0], 600e-9)
    assert levels["vthr_first"] == pytest.approx(vthr[0], abs=1e-6)
    assert levels["vthr_end"] == pytest.approx(vthr[1], abs=1e-6)
    assert levels["margin_settled"] == pytest.approx(0.05, abs=1e-6)
    assert levels["margin_end"] == pytest.approx(0.058, abs=1e-6)


def test_detector_levels_window_past_the_end_fails():
    data, times = strobe_waveforms()
    with pytest.raises(ValueError, match="before the window"):
        detector_levels(data, times[0], STOP - 2e-9)


def test_detector_levels_missing_vector_fails():
    data, times = strobe_waveforms()
    del data["v(xdut.vthr)"]
    with pytest.raises(KeyError):
        detector_levels(data, times[0], 600e-9)


def test_detector_levels_garbled_waveform_fails():
    data, times = strobe_waveforms()
    data["v(xdut.vdet)"][-10] = np.nan
    with pytest.raises(ValueError, match="finite"):
        detector_levels(data, times[0], 600e-9)


def test_level_at_outside_the_run_fails():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(ValueError, match="outside the run"):
        level_at(t, pin(t, [2e-9]), 11e-9, SUPPLY / 2)


def test_falling_edges_interpolate():
    t = np.arange(0, 10e-9, STEP)
    edges = falling_edges(t, pin(t, [2e-9, 6e-9], [4e-9]), SUPPLY / 2)
    assert edges == pytest.approx([4.05e-9], abs=1e-12)


def test_trimmed_codes_read_each_corner():
    assert trimmed_codes("tt=8,slow=15,fast=8") == {"tt": 8, "slow": 15, "fast": 8}


@pytest.mark.parametrize("text", ["tt=8,tt=9", "tt", "tt=x", "=8", "tt=32"])
def test_trimmed_codes_refuse_a_bad_list(text):
    with pytest.raises(ValueError):
        trimmed_codes(text)


def test_reference_code_takes_the_corner_code_first():
    assert reference_code({"tt": 8}, "tt") == 8
    assert reference_code({"tt": 8}, "tt_q9") is None
    assert reference_code({"tt": 8}, "tt_q9", 19.0) == 19
    assert reference_code({"tt": 8}, "tt", 7.0) == 7


@pytest.mark.parametrize("code", [2.5, -1.0, 32.0])
def test_reference_code_refuses_a_code_outside_the_tail(code):
    with pytest.raises(ValueError):
        reference_code({}, "tt", code)
