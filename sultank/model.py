import math
import re

import numpy as np

from . import bands

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# SMALL-SIGNAL GRID
GRID_BANDS = (0, 1, 2, 4, 8)  # code 0 and each bit alone
GRID_VTUNES = tuple(round(0.3 + 0.1 * step, 1) for step in range(13))
GRID_TEMPS = (-40, 27, 85)
BITS = 4

# LARGE-SIGNAL FIT AND AGREEMENT
# The two sets share no tuning voltage, so they can never share a point whatever band holds 2.44 GHz
FIT_BANDS = (bands.CODES[0], bands.CODES[-1])
FIT_VTUNES = (0.3, 1.0, 1.5)
AGREEMENT_VTUNES = (0.4, 0.9, 1.4)
# The top of band 0 and the bottom of band 15, run again at the grid temperature farthest from the corner's
TEMPERATURE_POINTS = ((bands.CODES[0], bands.VTUNE_LOW), (bands.CODES[-1], bands.VTUNE_HIGH))

# PHASE NOISE
CARRIER_HZ = 2.44e9
OFFSET_HZ = 1e6
NOISE_VTUNE = 0.9

COVERAGE_TEMPS = tuple(range(-40, 86, 5))


class Model:
    """f(band, vtune, T) = k / (2 pi sqrt(L C(band, vtune, T))), with k = sqrt(C / C_large)

    C is the differential tank capacitance from .ac at the operating point. The bank's bits add their
    own capacitance, so the grid holds code 0 and each bit alone. The large-signal capacitance comes
    from transients as

        C_large = slope(vtune) C + offset(vtune) + (T - T_fit) (slope_t C + offset_t)

    where slope and offset are fitted at a few tuning voltages at T_fit and are linear between them,
    and the temperature term is fitted from transients at another temperature.
    """

    def __init__(self, inductance, grid):
        self.inductance = inductance
        table = np.empty((len(GRID_TEMPS), len(GRID_BANDS), len(GRID_VTUNES)))
        for (temp, band, vtune), capacitance in grid.items():
            if temp not in GRID_TEMPS or band not in GRID_BANDS or round(vtune, 3) not in GRID_VTUNES:
                raise ValueError(f"grid point {(temp, band, vtune)} is not on the grid")
            table[GRID_TEMPS.index(temp), GRID_BANDS.index(band), GRID_VTUNES.index(round(vtune, 3))] = capacitance
        expected = len(GRID_TEMPS) * len(GRID_BANDS) * len(GRID_VTUNES)
        if len(grid) != expected:
            raise ValueError(f"{len(grid)} grid points, {expected} expected")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError("grid capacitances must be finite and positive")
        self._base = table[:, 0, :]
        self._steps = [table[:, GRID_BANDS.index(1 << bit), :] - self._base for bit in range(BITS)]
        self._fit = None
        self._temperature_term = (0.0, 0.0)

    # SMALL SIGNAL

    def capacitance(self, band, vtune, temp):
        _check_band(band)
        _check_inside("vtune", vtune, GRID_VTUNES)
        _check_inside("temperature", temp, GRID_TEMPS)
        table = self._base + sum(self._steps[bit] for bit in range(BITS) if band >> bit & 1)
        at_vtune = [float(np.interp(vtune, GRID_VTUNES, row)) for row in table]
        return _quadratic(GRID_TEMPS, at_vtune, temp)

    def small_signal_frequency(self, band, vtune, temp):
        return bands.resonance(self.capacitance(band, vtune, temp), self.inductance)

    # LARGE SIGNAL

    def fit_correction(self, transistor_hz, temp):
        """Fits the large-signal capacitance at each tuning voltage from transients at two bands or more."""
        by_vtune = {}
        for (band, vtune), frequency in transistor_hz.items():
            large = self._large_from_transient(band, vtune, frequency)
            by_vtune.setdefault(round(vtune, 3), []).append((self.capacitance(band, vtune, temp), large))
        vtunes = sorted(by_vtune)
        if len(vtunes) < 2:
            raise ValueError("the correction needs transients at two tuning voltages or more")
        slopes, offsets = [], []
        for vtune in vtunes:
            small, large = zip(*by_vtune[vtune])
            if len(set(small)) < 2:
                raise ValueError(f"the correction at {vtune} V needs two bands or more")
            slope, offset = np.polyfit(small, large, 1)
            slopes.append(float(slope))
            offsets.append(float(offset))
        self._fit = (tuple(vtunes), tuple(slopes), tuple(offsets), temp)
        self._temperature_term = (0.0, 0.0)

    def fit_temperature(self, transistor_hz, temp):
        """Fits the temperature term from transients at two bands or more at another temperature."""
        if self._fit is None:
            raise ValueError("the temperature term needs the large-signal correction first")
        span = temp - self._fit[3]
        if abs(span) < 1:
            raise ValueError(f"the temperature term needs transients away from {self._fit[3]} C")
        small, excess = [], []
        for (band, vtune), frequency in transistor_hz.items():
            large = self._large_from_transient(band, vtune, frequency)
            capacitance = self.capacitance(band, vtune, temp)
            small.append(capacitance)
            excess.append((large - self._large_at_fit(vtune, capacitance)) / span)
        if len({band for band, _ in transistor_hz}) < 2:
            raise ValueError("the temperature term needs two bands or more")
        slope, offset = np.polyfit(small, excess, 1)
        self._temperature_term = (float(slope), float(offset))

    def _large_from_transient(self, band, vtune, frequency):
        if not math.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"transient frequency at {(band, vtune)} must be finite and positive")
        return 1 / ((2 * math.pi * frequency) ** 2 * self.inductance)

    def _large_at_fit(self, vtune, capacitance):
        if self._fit is None:
            raise ValueError("the large-signal correction has not been fitted")
        vtunes, slopes, offsets, _ = self._fit
        _check_inside("vtune", vtune, vtunes)
        return float(np.interp(vtune, vtunes, slopes)) * capacitance + float(np.interp(vtune, vtunes, offsets))

    def _correction(self, band, vtune, temp, capacitance):
        slope_t, offset_t = self._temperature_term
        large = self._large_at_fit(vtune, capacitance) + (temp - self._fit[3]) * (slope_t * capacitance + offset_t)
        if large <= 0:
            raise ValueError(f"large-signal capacitance at {(band, vtune)} is not positive")
        return math.sqrt(capacitance / large)

    def correction(self, band, vtune, temp):
        return self._correction(band, vtune, temp, self.capacitance(band, vtune, temp))

    def frequency(self, band, vtune, temp):
        capacitance = self.capacitance(band, vtune, temp)
        k = self._correction(band, vtune, temp, capacitance)
        return k / (2 * math.pi * math.sqrt(self.inductance * capacitance))

    def tuning_gain(self, band, vtune, temp, small_signal=False, step=0.1):
        """Magnitude of df/dvtune by a central difference, in Hz/V."""
        frequency = self.small_signal_frequency if small_signal else self.frequency
        return (frequency(band, vtune - step, temp) - frequency(band, vtune + step, temp)) / (2 * step)

    # BANDS

    def band_edges(self, temp):
        top = [self.frequency(code, bands.VTUNE_LOW, temp) for code in bands.CODES]
        bottom = [self.frequency(code, bands.VTUNE_HIGH, temp) for code in bands.CODES]
        return top, bottom

    def band_holding(self, target_hz, temp, vtune=NOISE_VTUNE):
        """The code whose frequency at vtune lies nearest the target."""
        return min(bands.CODES, key=lambda code: abs(self.frequency(code, vtune, temp) - target_hz))

    def coverage_margin_hz(self, temps=COVERAGE_TEMPS):
        """Least coverage margin over the temperatures, and the temperature where it falls."""
        margins = [(bands.coverage_margin_hz(*self.band_edges(temp)), temp) for temp in temps]
        return pick(margins, "min")

    def overlap_pct(self, temps=COVERAGE_TEMPS):
        """Least overlap of adjacent bands over the temperatures, and the temperature where it falls."""
        overlaps = [(bands.overlap_pct(*self.band_edges(temp)), temp) for temp in temps]
        return pick(overlaps, "min")


def pick(pairs, sense):
    """The (value, label) pair with the least or the greatest value, the earliest one on a tie."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense '{sense}': must be 'min' or 'max'")
    pairs = list(pairs)
    if not pairs:
        raise ValueError("nothing to pick from")
    chosen = pairs[0]
    for pair in pairs[1:]:
        if (pair[0] < chosen[0]) if sense == "min" else (pair[0] > chosen[0]):
            chosen = pair
    return chosen


def far_temperature(temp):
    """The grid temperature farthest from temp, the lower one on a tie."""
    return max(sorted(GRID_TEMPS), key=lambda grid_temp: abs(grid_temp - temp))


def check_disjoint(fit_points, agreement_points):
    common = set(_points(fit_points)) & set(_points(agreement_points))
    if common:
        raise ValueError(f"fit and agreement points meet at {sorted(common)}")


def agreement_pct(model_hz, transistor_hz):
    """Largest distance of the model from the transistors, in percent, and the point where it falls."""
    model_hz = dict(zip(_points(model_hz), model_hz.values()))
    transistor_hz = dict(zip(_points(transistor_hz), transistor_hz.values()))
    if set(model_hz) != set(transistor_hz) or not model_hz:
        raise ValueError("model and transistor frequencies must cover the same points")
    errors = []
    for point in sorted(model_hz):
        model, transistor = model_hz[point], transistor_hz[point]
        if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0:
            raise ValueError(f"frequencies at {point} must be finite and positive")
        errors.append((abs(model / transistor - 1) * 100, point))
    return pick(errors, "max")


# PHASE NOISE

def leeson(noise_factor, temp_c, amplitude, parallel_resistance, q, carrier_hz=CARRIER_HZ, offset_hz=OFFSET_HZ):
    """L = (2 F k T / Ps) (f0 / (2 Q df))^2 with Ps = A^2 / (2 Rp), as a power ratio per Hz."""
    for name, value in (("noise factor", noise_factor), ("amplitude", amplitude),
                        ("parallel resistance", parallel_resistance), ("Q", q)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be finite and positive, got {value}")
    if noise_factor < 1:
        raise ValueError(f"noise factor {noise_factor} is below 1")
    signal_power = amplitude**2 / (2 * parallel_resistance)
    thermal = 2 * noise_factor * BOLTZMANN * (temp_c + ZERO_CELSIUS) / signal_power
    return thermal * (carrier_hz / (2 * q * offset_hz)) ** 2


def bias_fm(frequency_psd, offset_hz=OFFSET_HZ):
    """Narrow-band FM, S_f / (2 df^2), where S_f = K^2 Sv in Hz^2/Hz."""
    if not math.isfinite(frequency_psd) or frequency_psd < 0:
        raise ValueError(f"frequency noise {frequency_psd} must be finite and not negative")
    return frequency_psd / (2 * offset_hz**2)


def dbc(ratio):
    return 10 * math.log10(ratio)


def tank_q(admittance, frequency, inductance):
    """Q and parallel resistance of the tank from its admittance near resonance."""
    conductance = admittance.real
    if not conductance > 0:
        raise ValueError(f"tank conductance {conductance:g} S is not positive")
    return 1 / (2 * math.pi * frequency * inductance * conductance), 1 / conductance


def sensitivities(steps):
    """Partial derivative of frequency against each sensed node voltage, in Hz/V.

    Each step is one injection, with the change of every sensed voltage and of the frequency. There are
    as many injections as sensed nodes, so that the nodes' own effects can be told apart.
    """
    voltages = np.array([list(change) for change, _ in steps], dtype=float)
    frequency = np.array([shift for _, shift in steps], dtype=float)
    if voltages.ndim != 2 or voltages.shape[0] != voltages.shape[1] or voltages.shape[0] != frequency.size:
        raise ValueError("one injection is needed for each sensed node")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequency))):
        raise ValueError("sensed changes must be finite")
    if np.linalg.cond(voltages) > 1e6:
        raise ValueError("the injections do not tell the nodes apart")
    return [float(value) for value in np.linalg.solve(voltages, frequency)]


# SIMULATOR OUTPUT

NOISE_LINE = re.compile(r"^(onoise\S*) = (\S+)$")
# Parts of one device's noise, which ngspice also prints beside the device's total
NOISE_PARTS = (".1overf", ".id", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
               ".rd", ".rg", ".rs", "_thermal", "_1overf")
TANK_BLOCKS = ("xind", "xvar", "xbank")


def read_noise(text, name):
    """Output noise density of every device in one noise run, in V/rtHz, keyed by its instance path.

    The run sits between the echoed lines 'noise NAME begin' and 'noise NAME end'.
    """
    lines = text.splitlines()
    begin = [index for index, line in enumerate(lines) if line.strip() == f"noise {name} begin"]
    end = [index for index, line in enumerate(lines) if line.strip() == f"noise {name} end"]
    if len(begin) != 1 or len(end) != 1 or end[0] < begin[0]:
        raise ValueError(f"noise run '{name}' is missing or repeated in the log")

    totals = {}
    spectrum = None
    for number in range(begin[0] + 1, end[0]):
        line = lines[number].strip()
        if not line.startswith("onoise"):
            continue
        match = NOISE_LINE.match(line)
        if not match:
            raise ValueError(f"line {number + 1}: garbled noise line '{line}'")
        label = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"line {number + 1}: garbled noise line '{line}'") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"line {number + 1}: noise must be finite and not negative")
        if label == "onoise_spectrum":
            spectrum = value
            continue
        if label.endswith(NOISE_PARTS):
            continue
        path = device_path(label)
        if path in totals:
            raise ValueError(f"line {number + 1}: device {path} repeated")
        totals[path] = value

    if spectrum is None or not totals:
        raise ValueError(f"noise run '{name}' printed no output noise")
    summed = math.sqrt(sum(value**2 for value in totals.values()))
    if abs(summed - spectrum) > 1e-3 * spectrum:
        raise ValueError(f"noise run '{name}': devices add up to {summed:g}, not the output's {spectrum:g} V/rtHz")
    return totals


def device_path(label):
    """Instance path of a noise vector: onoise.m.xdut.xgm.x26.msky130... gives xdut.xgm.x26.msky130..."""
    rest = label[len("onoise"):].lstrip("._")
    if re.match(r"^[a-z]\.", rest):
        rest = rest[2:]
    if not rest:
        raise ValueError(f"noise vector '{label}' names no device")
    return rest


def block_of(path):
    """'tank' for the inductor, varactor and bank, 'device' for the rest of the macro, else 'bench'."""
    parts = path.split(".")
    if parts[0] != "xdut":
        return "bench"
    return "tank" if len(parts) > 1 and parts[1] in TANK_BLOCKS else "device"


def noise_factor(totals):
    """F = 1 + the devices' noise across the tank over the tank's own."""
    power = {"tank": 0.0, "device": 0.0, "bench": 0.0}
    for path, value in totals.items():
        power[block_of(path)] += value**2
    if power["tank"] <= 0:
        raise ValueError("the tank shows no noise of its own")
    return 1 + power["device"] / power["tank"]


def check_resistor_noise(totals, blocks):
    """Every listed block must show noise from the body of a poly resistor."""
    for block in blocks:
        if not any(path.startswith(f"xdut.{block}.") and path.endswith(".rbody") and value > 0
                   for path, value in totals.items()):
            raise ValueError(f"poly resistors in {block} show no noise")


def read_records(text, tag, count):
    """Numbers echoed on lines 'TAG KEY n1 n2 ...', count numbers a line, keyed by KEY."""
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != count + 2:
            raise ValueError(f"line {number}: garbled {tag} record '{line.strip()}'")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise ValueError(f"line {number}: garbled {tag} record '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number}: {tag} record is not finite")
        if fields[1] in records:
            raise ValueError(f"line {number}: {tag} record {fields[1]} repeated")
        records[fields[1]] = values
    return records


def require(records, keys, tag):
    missing = [key for key in keys if key not in records]
    if missing:
        raise ValueError(f"{tag} records missing: {', '.join(missing)}")
    return [records[key] for key in keys]


# HELPERS

def _check_band(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or band not in bands.CODES:
        raise ValueError(f"band {band} is not a code from 0 to 15")


def _check_inside(name, value, grid):
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise ValueError(f"{name} {value} is outside {grid[0]} to {grid[-1]}")


def _quadratic(x, y, at):
    """Lagrange polynomial through three points."""
    (x0, x1, x2), (y0, y1, y2) = x, y
    return (y0 * (at - x1) * (at - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (at - x0) * (at - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (at - x0) * (at - x1) / ((x2 - x0) * (x2 - x1)))


def _points(points):
    return [(int(band), round(float(vtune), 3)) for band, vtune in points]
