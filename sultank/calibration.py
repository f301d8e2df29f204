import numpy as np

from . import measure

CODE_BITS = 5


def rising_edges(t, v, level):
    """Times at which v rises through level, interpolated between samples."""
    t, v = measure._arrays(t, v)
    return measure._rising_crossings(t, v - level, t[0], t[-1])


def falling_edges(t, v, level):
    """Times at which v falls through level, interpolated between samples."""
    t, v = measure._arrays(t, v)
    return measure._rising_crossings(t, level - v, t[0], t[-1])


def level_at(t, v, when, level):
    """Logic level of a pin at one instant, as a logic input with its threshold at level reads it."""
    t, v = measure._arrays(t, v)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:g} s is outside the run, {t[0]:g} to {t[-1]:g} s")
    return int(np.interp(when, t, v) >= level)


def code_at(data, when, level):
    time = data["time"]
    code = 0
    for bit in range(CODE_BITS - 1, -1, -1):
        code = code << 1 | level_at(time, data[f"v(atrim{bit})"], when, level)
    return code


def level_at_end(t, v, level, window):
    """Logic level of a pin over the last window seconds, which must not change inside it."""
    t, v = measure._arrays(t, v)
    inside = t >= t[-1] - window
    high = v[inside] >= level
    if high.all():
        return 1
    if not high.any():
        return 0
    raise ValueError(f"pin moves in the last {window:g} s")


def analyse(data, supply, clock_period, settle_clocks=2, window=30e-9):
    """Result of one calibration from the bench's waveforms.

    data holds time, the tank nodes, the clock, the code pins atrim4 to atrim0, busy, done, low,
    error and the core current. The amplitude and current are taken over window seconds that
    start settle_clocks after done rises.
    """
    time = data["time"]
    level = supply / 2
    result = {}
    for name in ("done", "low", "error"):
        result[name] = level_at_end(time, data[f"v({name})"], level, window)
    code = 0
    for bit in range(CODE_BITS - 1, -1, -1):
        code = code << 1 | level_at_end(time, data[f"v(atrim{bit})"], level, window)
    result["code"] = code

    busy = rising_edges(time, data["v(busy)"], level)
    if len(busy) != 1:
        raise ValueError(f"busy rose {len(busy)} times, once expected")
    done = rising_edges(time, data["v(done)"], level)
    done = done[done > busy[0]]
    if len(done) == 0:
        raise ValueError("done never rose after busy")
    clock = rising_edges(time, data["v(clk)"], level)
    result["clocks"] = int(np.count_nonzero((clock > busy[0]) & (clock < done[0])))
    result["start_s"] = float(busy[0])
    result["done_s"] = float(done[0])

    begin = done[0] + settle_clocks * clock_period
    result["settled_s"] = float(begin)
    if begin + window > time[-1]:
        raise ValueError(f"the run ends {time[-1]:g} s, before the window after done closes")
    tank = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
    result["amplitude"] = measure.peak_amplitude(time, tank, begin, begin + window)
    result["core"] = measure.average(time, data["core"], begin, begin + window)
    return result


def busy_span(data, level):
    """Rise of busy and its fall, which ends the calibration."""
    time = data["time"]
    rises = rising_edges(time, data["v(busy)"], level)
    if len(rises) != 1:
        raise ValueError(f"busy rose {len(rises)} times, once expected")
    falls = falling_edges(time, data["v(busy)"], level)
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise ValueError("busy never fell")
    return float(rises[0]), float(falls[0])


def strobes(data, supply, window=5e-9):
    """Every comparison of a calibration: the time of the strobe, the code at it, the tank's
    differential peak over window seconds before it, and det_out at the next clock edge, where
    the logic samples it.
    """
    time = data["time"]
    level = supply / 2
    begin, end = busy_span(data, level)
    edges = rising_edges(time, data["v(det_clk)"], level)
    edges = edges[(edges > begin) & (edges < end)]
    if len(edges) == 0:
        raise ValueError("no strobe while busy")
    clock = rising_edges(time, data["v(clk)"], level)
    tank = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]

    found = []
    for edge in edges:
        later = clock[clock > edge]
        if len(later) == 0:
            raise ValueError(f"no clock edge after the strobe at {edge:g} s")
        found.append({
            "time": float(edge),
            "code": code_at(data, edge, level),
            "amplitude": measure.peak_amplitude(time, tank, edge - window, edge),
            "det_out": level_at(time, data["v(det_out)"], later[0], level),
        })
    return found


def loop_trip(found):
    """Highest amplitude that the loop read as below the target and lowest that it read as at or
    above it, None where no strobe read that way. det_out high means below.
    """
    below = [strobe["amplitude"] for strobe in found if strobe["det_out"] == 1]
    above = [strobe["amplitude"] for strobe in found if strobe["det_out"] == 0]
    if len(below) + len(above) != len(found):
        raise ValueError("det_out must be 0 or 1 at every strobe")
    return (max(below) if below else None), (min(above) if above else None)


def mean_before(t, v, when, window):
    """Mean of v over the window seconds that end at when."""
    return measure.average(t, v, when - window, when)


def detector_levels(data, first_strobe, settled, window=5e-9):
    """vthr just before the first strobe and at the end of the run, and vdet - vthr from settled
    (after done) on and at the end of the run, each a mean over window seconds.
    """
    time = data["time"]
    vthr = data["v(xdut.vthr)"]
    margin = data["v(xdut.vdet)"] - vthr
    end = time[-1]
    if settled + window > end:
        raise ValueError(f"the run ends {end:g} s, before the window from {settled:g} s closes")
    return {
        "vthr_first": mean_before(time, vthr, first_strobe, window),
        "vthr_end": mean_before(time, vthr, end, window),
        "margin_settled": mean_before(time, margin, settled + window, window),
        "margin_end": mean_before(time, margin, end, window),
    }


def trimmed_codes(text):
    """Codes of the form tt=8,slow=15, a corner each, as make trimmed runs them."""
    codes = {}
    for item in text.split(","):
        corner, _, code = item.partition("=")
        if not corner.strip() or not code.strip().isdigit() or corner.strip() in codes:
            raise ValueError(f"'{item}' is not a corner and its code, once each")
        if not 0 <= int(code) < 2**CODE_BITS:
            raise ValueError(f"code {code} of {corner} is outside the tail")
        codes[corner.strip()] = int(code)
    return codes


def reference_code(trimmed, corner, calibrated=None):
    """The code a calibration at this corner is held to: the corner's own calibrated_code where it
    gives one (make qspread), else make trimmed's code for the corner, else None."""
    if calibrated is not None:
        if calibrated != int(calibrated) or not 0 <= calibrated < 2**CODE_BITS:
            raise ValueError(f"calibrated_code {calibrated:g} is not a code of the tail")
        return int(calibrated)
    return trimmed.get(corner)
