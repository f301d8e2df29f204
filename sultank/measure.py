import math
import re

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
MIN_CROSSINGS = 3


# WAVEFORM FILES

def read_wrdata(path, scale="time"):
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text file (byte {error.start})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}:1: empty file")

    header_line, names = numbered[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}:{header_line}: no header line, names expected")
    if names[0] != scale:
        raise ValueError(f"{path}:{header_line}: first column is '{names[0]}', not {scale}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        # Without wr_singlescale, wrdata writes a time column in front of every vector.
        raise ValueError(f"{path}:{header_line}: repeated column {', '.join(repeated)}")
    if len(numbered) < 2:
        raise ValueError(f"{path}:{header_line}: header but no data rows")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                try:
                    float(field)
                    reason = "is not finite"
                except ValueError:
                    reason = "is not a number"
                raise ValueError(f"{path}:{number}: '{field}' {reason}")
        rows.append([float(field) for field in fields])
        if len(rows) > 1 and rows[-1][0] <= rows[-2][0]:
            raise ValueError(f"{path}:{number}: {scale} {fields[0]} does not increase")

    columns = np.array(rows).T
    return dict(zip(names, columns))


# HELPERS

def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and signal must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time and signal must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return t, v


def _rising_crossings(t, v, t_start, t_stop):
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    crossings = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return crossings[(crossings >= t_start) & (crossings <= t_stop)]


def _cycles(t, v, t_start, t_stop):
    t, v = _arrays(t, v)
    crossings = _rising_crossings(t, v, t_start, t_stop)
    if len(crossings) < MIN_CROSSINGS:
        raise ValueError(
            f"{len(crossings)} rising crossings between {t_start:g} and {t_stop:g} s, "
            f"at least {MIN_CROSSINGS} needed"
        )
    centres = []
    amplitudes = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = v[np.searchsorted(t, begin):np.searchsorted(t, end, side="right")]
        centres.append((begin + end) / 2)
        amplitudes.append((inside.max() - inside.min()) / 2)
    return crossings, np.array(centres), np.array(amplitudes)


# FIGURES

def frequency_hz(t, v, t_start, t_stop):
    crossings = _cycles(t, v, t_start, t_stop)[0]
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))


def trapezoidal_frequency(measured_hz, step_s):
    """Frequency of an oscillation that a trapezoidal-rule run at a fixed step shows as measured_hz.

    The trapezoidal rule carries a resonance at w through one step h as a rotation of
    2 atan(w h / 2) in place of w h, so the run oscillates at w' = (2 / h) atan(w h / 2), low by
    about (w h)^2 / 12. Inverted: w = (2 / h) tan(w' h / 2). It holds where every step of the
    window is the step limit h, as in a run with no breakpoint there.
    """
    if step_s <= 0 or not 0 < measured_hz * step_s < 0.5:
        raise ValueError(f"a step of {step_s:g} s cannot carry {measured_hz:g} Hz")
    return math.tan(math.pi * measured_hz * step_s) / (math.pi * step_s)


def envelope(t, v, t_start, t_stop):
    """Centre time and half peak-to-peak of every whole cycle in the window."""
    _, centres, amplitudes = _cycles(t, v, t_start, t_stop)
    return centres, amplitudes


def peak_amplitude(t, v, t_start, t_stop):
    return float(np.mean(_cycles(t, v, t_start, t_stop)[2]))


def half_range(t, v, t_start, t_stop):
    t, v = _arrays(t, v)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples between {t_start:g} and {t_stop:g} s")
    return float((v[inside].max() - v[inside].min()) / 2)


def average(t, x, t_start, t_stop):
    t, x = _arrays(t, x)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is not inside {t[0]:g} to {t[-1]:g} s")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, x)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (t_stop - t_start))


def _final_mean(centres, envelope, t_final_start, t_final_stop):
    final = (centres >= t_final_start) & (centres <= t_final_stop)
    if not np.any(final):
        raise ValueError(f"no whole cycle between {t_final_start:g} and {t_final_stop:g} s")
    return float(envelope[final].mean())


def _first_reach(centres, envelope, t_enable, amplitude):
    """Time from t_enable at which the envelope first reaches 90% of amplitude, between cycle points."""
    threshold = 0.9 * amplitude
    reached = np.nonzero(envelope >= threshold)[0]
    if len(reached) == 0:
        raise ValueError(f"the amplitude never reaches 90% of {amplitude:g}")
    first = reached[0]
    if first == 0:
        return float(centres[0] - t_enable)  # already running at enable

    # interpolate between cycle points
    before, after = envelope[first - 1], envelope[first]
    fraction = (threshold - before) / (after - before)
    crossing = centres[first - 1] + fraction * (centres[first] - centres[first - 1])
    return float(crossing - t_enable)


def _least_pct(centres, envelope, t_hold, amplitude):
    held = centres >= t_hold
    if not np.any(held):
        raise ValueError(f"no whole cycle from {t_hold:g} s on")
    return float(100 * envelope[held].min() / amplitude)


def t90(t, v, t_enable, t_final_start, t_final_stop):
    _, centres, envelope = _cycles(t, v, t_enable, np.inf)
    return _first_reach(centres, envelope, t_enable, _final_mean(centres, envelope, t_final_start, t_final_stop))


def t90_of(t, v, t_enable, amplitude):
    """Time from t_enable until the whole-cycle amplitude first reaches 90% of a given amplitude."""
    _, centres, envelope = _cycles(t, v, t_enable, np.inf)
    return _first_reach(centres, envelope, t_enable, amplitude)


def hold_pct(t, v, t_hold, t_final_start, t_final_stop):
    """Least whole-cycle amplitude from t_hold on, as a percentage of the mean amplitude in the final window."""
    _, centres, envelope = _cycles(t, v, t_hold, np.inf)
    return _least_pct(centres, envelope, t_hold, _final_mean(centres, envelope, t_final_start, t_final_stop))


def hold_pct_of(t, v, t_hold, amplitude):
    """Least whole-cycle amplitude from t_hold on, as a percentage of a given amplitude."""
    _, centres, envelope = _cycles(t, v, t_hold, np.inf)
    return _least_pct(centres, envelope, t_hold, amplitude)


def tuning_gain(vtune, freq_hz):
    vtune = np.asarray(vtune, dtype=float)
    freq_hz = np.asarray(freq_hz, dtype=float)
    if vtune.ndim != 1 or vtune.shape != freq_hz.shape or vtune.size < 2:
        raise ValueError("vtune and frequency must be 1-D arrays of the same length, at least 2")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq_hz))):
        raise ValueError("vtune and frequency must be finite")
    order = np.argsort(vtune, kind="stable")
    vtune, freq_hz = vtune[order], freq_hz[order]
    if np.any(np.diff(vtune) == 0):
        raise ValueError("repeated vtune point")
    gain = -np.diff(freq_hz) / np.diff(vtune) / 1e6
    return float(gain.min()), float(gain.max())  # MHz/V


def worst(values, sense):
    if sense not in ("min", "max"):
        raise ValueError(f"sense '{sense}': must be 'min' or 'max'")
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"values {values}: every value must be finite")
    return min(values) if sense == "min" else max(values)
