import numpy as np

from . import measure

CODE_BITS = 5


def rising_edges(t, v, level):
    """Times at which v rises through level, interpolated between samples."""
    t, v = measure._arrays(t, v)
    return measure._rising_crossings(t, v - level, t[0], t[-1])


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
    if begin + window > time[-1]:
        raise ValueError(f"the run ends {time[-1]:g} s, before the window after done closes")
    tank = data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"]
    result["amplitude"] = measure.peak_amplitude(time, tank, begin, begin + window)
    result["core"] = measure.average(time, data["core"], begin, begin + window)
    return result
