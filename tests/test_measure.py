import math
from pathlib import Path

import numpy as np
import pytest

from sultank.measure import (
    average, envelope, frequency_hz, half_range, hold_pct, hold_pct_of, peak_amplitude, read_wrdata, t90,
    t90_of, trapezoidal_frequency, tuning_gain,
    worst,
)

CASES = Path(__file__).resolve().parent / "cases"
FREQ_HZ = 2.44e9
PERIOD = 1 / FREQ_HZ
STEP = 5e-12


def sine(amplitude=0.8, stop=60e-9, phase=0.3):
    t = np.arange(0, stop, STEP)
    return t, amplitude * np.sin(2 * math.pi * FREQ_HZ * t + phase)


# WAVEFORM FILES

def test_read_wrdata():
    data = read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(tank_p)", "v(tank_n)", "i(vdd)"]
    assert all(column.shape == (8,) for column in data.values())
    assert data["time"][1] == 5e-12
    assert data["v(tank_n)"][-1] == 9.95518765e-01
    assert data["i(vdd)"][0] == -3e-3


@pytest.mark.parametrize("name, line, words", [
    ("wrdata_empty.txt", 1, "empty"),
    ("wrdata_header_only.txt", 1, "no data"),
    ("wrdata_no_header.txt", 1, "no header"),
    ("wrdata_no_singlescale.txt", 1, "repeated column time"),
    ("wrdata_short_row.txt", 4, "3 fields, header has 4"),
    ("wrdata_not_number.txt", 5, "'1.19xe+00' is not a number"),
    ("wrdata_nan.txt", 6, "'nan' is not finite"),
    ("wrdata_inf.txt", 7, "'-inf' is not finite"),
    ("wrdata_time_back.txt", 6, "does not increase"),
    ("wrdata_time_repeat.txt", 6, "does not increase"),
])
def test_read_wrdata_garbled(name, line, words):
    with pytest.raises(ValueError) as caught:
        read_wrdata(CASES / name)
    assert f"{name}:{line}: " in str(caught.value)
    assert words in str(caught.value)


def test_read_wrdata_frequency_scale():
    data = read_wrdata(CASES / "wrdata_noise.txt", scale="frequency")
    assert list(data) == ["frequency", "onoise_spectrum"]
    assert data["onoise_spectrum"][2] == 2.07715954e01


def test_read_wrdata_wrong_scale():
    with pytest.raises(ValueError, match="first column is 'frequency', not time"):
        read_wrdata(CASES / "wrdata_noise.txt")


def test_read_wrdata_binary():
    with pytest.raises(ValueError, match="wrdata_binary.txt: not a text file"):
        read_wrdata(CASES / "wrdata_binary.txt")


def test_read_wrdata_missing():
    with pytest.raises(ValueError, match="wrdata_absent.txt"):
        read_wrdata(CASES / "wrdata_absent.txt")


# FREQUENCY AND AMPLITUDE

def test_frequency():
    t, v = sine()
    assert frequency_hz(t, v, 10e-9, 50e-9) == pytest.approx(FREQ_HZ, rel=1e-6)


def test_frequency_uneven_steps():
    # Simulator steps are uneven, and a window holding a part cycle must not bias the count.
    t = np.cumsum(np.tile([2e-12, 5e-12, 3.5e-12], 4000))
    v = 0.5 * np.sin(2 * math.pi * FREQ_HZ * t)
    assert frequency_hz(t, v, 10.3 * PERIOD, 60.8 * PERIOD) == pytest.approx(FREQ_HZ, rel=1e-6)


def test_frequency_too_few_crossings():
    t, v = sine()
    with pytest.raises(ValueError, match="crossings"):
        frequency_hz(t, v, 10e-9, 10e-9 + 1.5 * PERIOD)


def test_peak_amplitude():
    t, v = sine(amplitude=0.6)
    assert peak_amplitude(t, v, 10e-9, 50e-9) == pytest.approx(0.6, rel=1e-3)
    assert peak_amplitude(t, v + 0.2, 10e-9, 50e-9) == pytest.approx(0.6, rel=1e-3)


def test_peak_amplitude_whole_cycles():
    t = np.arange(0, 20e-9, STEP)
    amplitude = np.where(t < 20 * PERIOD, 0.4, 0.8)
    v = amplitude * np.sin(2 * math.pi * FREQ_HZ * t)
    expected = (9 * 0.4 + 10 * 0.8) / 19  # rising crossings at periods 11 to 30
    measured = peak_amplitude(t, v, 10.25 * PERIOD, 30.25 * PERIOD)
    assert measured == pytest.approx(expected, rel=1e-3)


def test_envelope_follows_each_cycle():
    t = np.arange(0, 20e-9, STEP)
    v = np.where(t < 20 * PERIOD, 0.4, 0.8) * np.sin(2 * math.pi * FREQ_HZ * t)
    centres, amplitudes = envelope(t, v, 2.1 * PERIOD, 40.1 * PERIOD)
    assert len(centres) == len(amplitudes) == 37
    assert centres[0] == pytest.approx(3.5 * PERIOD, rel=1e-3)
    assert amplitudes[0] == pytest.approx(0.4, rel=1e-3)
    assert amplitudes[-1] == pytest.approx(0.8, rel=1e-3)


# SUPPLY CURRENT

def test_average_time_weighted():
    t = np.concatenate((np.linspace(0, 5e-9, 400, endpoint=False), np.linspace(5e-9, 20e-9, 30)))
    x = 1e-3 + 1e5 * t
    assert average(t, x, 2.1e-9, 17.3e-9) == pytest.approx(1e-3 + 1e5 * (2.1e-9 + 17.3e-9) / 2, rel=1e-12)


def test_average_outside_data():
    t, v = sine(stop=10e-9)
    with pytest.raises(ValueError, match="window"):
        average(t, v, 5e-9, 12e-9)


# START-UP

TAU = 10e-9
DELAY = 5e-9


def settling(stop=200e-9):
    t = np.arange(0, stop, STEP)
    envelope = np.where(t > DELAY, 0.8 * (1 - np.exp(-(t - DELAY) / TAU)), 0.0)
    return t, envelope * np.sin(2 * math.pi * FREQ_HZ * t)


def test_t90():
    t, v = settling()
    assert t90(t, v, 0.0, 150e-9, 195e-9) == pytest.approx(DELAY + TAU * math.log(10), abs=20e-12)


def test_t90_from_enable():
    t, v = settling()
    expected = DELAY + TAU * math.log(10) - 2e-9
    assert t90(t, v, 2e-9, 150e-9, 195e-9) == pytest.approx(expected, abs=20e-12)


def test_t90_no_oscillation():
    t = np.arange(0, 200e-9, STEP)
    with pytest.raises(ValueError, match="crossings"):
        t90(t, np.full_like(t, 1e-3), 0.0, 150e-9, 195e-9)


def test_t90_final_window_past_end():
    t, v = settling(stop=100e-9)
    with pytest.raises(ValueError, match="no whole cycle"):
        t90(t, v, 0.0, 150e-9, 195e-9)


def test_t90_of_a_given_amplitude():
    t, v = settling()
    # 90% of 0.4 V is 45% of the settling envelope's 0.8 V
    assert t90_of(t, v, 0.0, 0.4) == pytest.approx(DELAY - TAU * math.log(1 - 0.45), abs=20e-12)


def test_t90_of_an_amplitude_never_reached():
    t, v = settling()
    with pytest.raises(ValueError, match="never reaches"):
        t90_of(t, v, 0.0, 1.0)


def dipped(*dips, width=4e-9, stop=250e-9):
    """A settled 0.8 V oscillation whose envelope falls by each (centre, depth) of dips."""
    t = np.arange(0, stop, STEP)
    envelope = np.full_like(t, 0.8)
    for centre, depth in dips:
        envelope *= 1 - depth * np.exp(-((t - centre) / width) ** 2)
    return t, envelope * np.sin(2 * math.pi * FREQ_HZ * t)


def test_hold_settled():
    t, v = settling(stop=250e-9)
    assert hold_pct(t, v, 152e-9, 220e-9, 250e-9) == pytest.approx(100, abs=0.1)


def test_hold_still_growing():
    # 1 - exp(-(100 - 5) / 10) is 0.99993, and the final window sees the same
    t, v = settling(stop=250e-9)
    assert hold_pct(t, v, 100e-9, 220e-9, 250e-9) == pytest.approx(100, abs=0.1)
    assert hold_pct(t, v, 15e-9, 220e-9, 250e-9) == pytest.approx(100 * (1 - math.exp(-1)), abs=2)


def test_hold_dip_after_the_hold_time_fails():
    t, v = dipped((160e-9, 0.5))
    assert hold_pct(t, v, 152e-9, 220e-9, 250e-9) == pytest.approx(50, abs=1.5)


def test_hold_dip_before_the_hold_time_passes():
    t, v = dipped((140e-9, 0.5))
    assert hold_pct(t, v, 152e-9, 220e-9, 250e-9) > 99


@pytest.mark.parametrize("dips", [((165e-9, 0.4), (195e-9, 0.2)), ((165e-9, 0.2), (195e-9, 0.4))])
def test_hold_takes_the_deeper_dip_in_either_order(dips):
    t, v = dipped(*dips)
    assert hold_pct(t, v, 152e-9, 220e-9, 250e-9) == pytest.approx(60, abs=1.5)


def test_hold_no_oscillation():
    t = np.arange(0, 250e-9, STEP)
    with pytest.raises(ValueError, match="crossings"):
        hold_pct(t, np.full_like(t, 1e-3), 152e-9, 220e-9, 250e-9)


def test_hold_final_window_past_end():
    t, v = settling(stop=200e-9)
    with pytest.raises(ValueError, match="no whole cycle"):
        hold_pct(t, v, 152e-9, 220e-9, 250e-9)


def test_hold_of_a_given_amplitude():
    t, v = dipped((165e-9, 0.4))
    # the 0.48 V floor of the dip against 0.6 V
    assert hold_pct_of(t, v, 152e-9, 0.6) == pytest.approx(80, abs=2)


def test_hold_garbled_waveform():
    t, v = settling(stop=250e-9)
    v[1000] = np.nan
    with pytest.raises(ValueError, match="finite"):
        hold_pct(t, v, 152e-9, 220e-9, 250e-9)


# TUNING GAIN

def tuning_curve():
    vtune = np.round(np.arange(0.3, 1.51, 0.1), 10)
    gain = np.array([20, 35, 50, 60, 55, 45, -8, 40, 30, 25, 20, 15])  # MHz/V, one reversal
    freq_hz = 2.5e9 - np.concatenate(([0.0], np.cumsum(gain * 1e6 * 0.1)))
    return vtune, freq_hz


def test_tuning_gain():
    vtune, freq_hz = tuning_curve()
    least, greatest = tuning_gain(vtune, freq_hz)
    assert least == pytest.approx(-8, abs=1e-6)
    assert greatest == pytest.approx(60, abs=1e-6)


def test_tuning_gain_any_order():
    vtune, freq_hz = tuning_curve()
    expected = tuning_gain(vtune, freq_hz)
    shuffle = np.random.default_rng(7).permutation(len(vtune))
    assert tuning_gain(vtune[::-1], freq_hz[::-1]) == pytest.approx(expected, abs=1e-6)
    assert tuning_gain(vtune[shuffle], freq_hz[shuffle]) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("vtune, freq_hz", [
    ([0.9], [2.44e9]),
    ([0.8, 0.9, 0.9], [2.45e9, 2.44e9, 2.43e9]),
    ([0.8, 0.9], [2.45e9, math.nan]),
])
def test_tuning_gain_refused(vtune, freq_hz):
    with pytest.raises(ValueError):
        tuning_gain(vtune, freq_hz)


# WORST OF RUNS

@pytest.mark.parametrize("values", [[2.1, 0.7, 3.4], [3.4, 0.7, 2.1]])
def test_worst(values):
    assert worst(values, "min") == 0.7
    assert worst(values, "max") == 3.4


@pytest.mark.parametrize("values, sense", [([], "min"), ([1.0, math.nan], "max"), ([1.0], "mean")])
def test_worst_refused(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)


def test_half_range_of_a_stopped_oscillator():
    t = np.arange(0, 30e-9, 5e-12)
    v = 0.004 * np.exp(-t / 5e-9) + 0.3  # decaying, no crossings
    assert half_range(t, v, 10e-9, 30e-9) == pytest.approx(0.004 * (np.exp(-2) - np.exp(-6)) / 2, rel=1e-3)


def test_half_range_of_a_sine_is_its_peak():
    t = np.arange(0, 20e-9, 5e-12)
    v = 0.4 * np.sin(2 * np.pi * 2.44e9 * t)
    assert half_range(t, v, 0, 20e-9) == pytest.approx(0.4, rel=1e-3)


def test_half_range_needs_samples():
    with pytest.raises(ValueError):
        half_range(np.array([0.0, 1e-9]), np.array([0.0, 0.1]), 2e-9, 3e-9)


def trapezoidal_resonator(frequency_hz, step_s, steps):
    """x'' = -w^2 x integrated by the trapezoidal rule at a fixed step, as a transient simulator does."""
    w = 2 * math.pi * frequency_hz
    a = np.array([[0.0, 1.0], [-w * w, 0.0]])
    identity = np.eye(2)
    advance = np.linalg.solve(identity - a * step_s / 2, identity + a * step_s / 2)
    state = np.array([0.0, w])
    values = [state[0]]
    for _ in range(steps):
        state = advance @ state
        values.append(state[0])
    return np.arange(steps + 1) * step_s, np.array(values)


@pytest.mark.parametrize("step_ps", [5, 10, 20])
def test_trapezoidal_frequency_undoes_the_rule_s_phase_error(step_ps):
    step = step_ps * 1e-12
    t, v = trapezoidal_resonator(FREQ_HZ, step, int(30e-9 / step))
    measured = frequency_hz(t, v, 5e-9, 30e-9)
    assert measured < FREQ_HZ * (1 - (2 * math.pi * FREQ_HZ * step) ** 2 / 12 * 0.9)
    assert trapezoidal_frequency(measured, step) == pytest.approx(FREQ_HZ, rel=2e-5)


def test_trapezoidal_frequency_refuses_a_step_too_long():
    with pytest.raises(ValueError, match="cannot carry"):
        trapezoidal_frequency(2.44e9, 250e-12)
