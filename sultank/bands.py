import math
import re

import numpy as np

CODES = tuple(range(16))
VTUNE_LOW = 0.3
VTUNE_HIGH = 1.5
PROBE_HZ = 2.44e9
BAND_LOW_HZ = 2.36e9
BAND_HIGH_HZ = 2.52e9

# A 1 A differential probe current gives the tank impedance directly
PROBE_SOURCE = "iprobe xdut.tank_n xdut.tank_p dc 0 ac 1"

# ngspice echoes one line a point: code, tuning voltage, real and imaginary differential impedance
POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+)$")


def impedance_lines(tag, key, positive="xdut.tank_p", negative="xdut.tank_n"):
    """Control lines that run .ac at the probe frequency and echo 'TAG KEY real imaginary'."""
    return [
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        f"let z = v({positive}) - v({negative})",
        "let zr = real(z)",
        "let zi = imag(z)",
        f'echo "{tag} {key} $&zr $&zi"',
    ]


def probe_lines(code, vtune):
    """Control lines that move vtune and echo the tank impedance as a point."""
    return [f"alter vtn dc = {vtune}"] + impedance_lines("point", f"{code} {vtune}")


def inductor(text):
    """Series inductance and resistance of the tank inductor's subcircuit.

    A value may name a parameter in braces that a .param line of the same text sets.
    """
    parameters = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE))
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0].upper() in "LR":
            value = fields[3]
            named = re.fullmatch(r"\{(\w+)\}", value)
            if named:
                if named.group(1) not in parameters:
                    raise ValueError(f"inductor value {value} names no parameter of the file")
                value = parameters[named.group(1)]
            values[fields[0][0].upper()] = spice_number(value)
    if set(values) != {"L", "R"}:
        raise ValueError("inductor subcircuit needs one L and one R element")
    return values["L"], values["R"]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_points(text, expected=None):
    """Impedance of every (code, vtune) point echoed by the bench, each exactly once.

    expected lists the points that must be there, by default every code at both ends of tuning.
    """
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise ValueError(f"line {number}: garbled point '{line.strip()}'")
        try:
            code = int(match.group(1))
            vtune, real, imaginary = (float(match.group(index)) for index in (2, 3, 4))
        except ValueError:
            raise ValueError(f"line {number}: garbled point '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in (vtune, real, imaginary)):
            raise ValueError(f"line {number}: value is not finite")
        key = (code, round(vtune, 3))
        if key in points:
            raise ValueError(f"line {number}: point {key} repeated")
        points[key] = complex(real, imaginary)
    if expected is None:
        expected = [(code, vtune) for code in CODES for vtune in (VTUNE_LOW, VTUNE_HIGH)]
    missing = [(code, vtune) for code, vtune in expected if (code, round(vtune, 3)) not in points]
    if missing:
        raise ValueError(f"{len(missing)} points missing, first {missing[0]}")
    return points


def tank_capacitance(impedance, frequency, inductance, resistance):
    """Differential capacitance across the tank, the inductor's own admittance taken out."""
    omega = 2 * math.pi * frequency
    if impedance == 0:
        raise ValueError("zero impedance across the tank")
    admittance = 1 / impedance - 1 / complex(resistance, omega * inductance)
    capacitance = admittance.imag / omega
    if capacitance <= 0:
        raise ValueError(f"tank susceptance is not capacitive ({capacitance:g} F)")
    return capacitance


def resonance(capacitance, inductance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def overlap_pct(top, bottom):
    """Least overlap of adjacent bands as a share of the larger fine range.

    top and bottom are each band's frequency at the low and the high end of tuning, by code, and a
    higher code is a lower band.
    """
    top, bottom = _edges(top, bottom)
    ranges = top - bottom
    overlaps = top[1:] - bottom[:-1]
    shares = overlaps / np.maximum(ranges[1:], ranges[:-1]) * 100
    return float(shares.min())


def coverage_margin_hz(top, bottom, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Least margin by which the bands together reach every frequency from low to high.

    Where one run of overlapping bands covers the whole span, the margin is the smaller distance by
    which it reaches beyond either end. Otherwise it is the widest uncovered piece, as a negative figure.
    """
    top, bottom = _edges(top, bottom)
    runs = []
    for start, stop in sorted(zip(bottom, top)):
        if runs and start <= runs[-1][1]:
            runs[-1][1] = max(runs[-1][1], stop)
        else:
            runs.append([start, stop])
    for start, stop in runs:
        if start <= low and stop >= high:
            return float(min(stop - high, low - start))

    uncovered = []
    edge = low
    for start, stop in runs:
        if start > edge:
            uncovered.append(min(start, high) - edge)
        edge = max(edge, stop)
        if edge >= high:
            break
    if edge < high:
        uncovered.append(high - edge)
    return -float(max(piece for piece in uncovered if piece > 0))


def _edges(top, bottom):
    top = np.asarray(top, dtype=float)
    bottom = np.asarray(bottom, dtype=float)
    if top.shape != (len(CODES),) or bottom.shape != top.shape:
        raise ValueError(f"one frequency a code expected, {len(CODES)} codes")
    if not (np.all(np.isfinite(top)) and np.all(np.isfinite(bottom))):
        raise ValueError("frequencies must be finite")
    if np.any(top <= bottom):
        raise ValueError("a band's frequency must fall as tuning rises")
    return top, bottom
