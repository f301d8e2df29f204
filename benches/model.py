import csv
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sultank import bands, macro, measure, model  # noqa: E402

# Each transient starts from its operating point. At tt a 15 to 25 ns window read within 0.1 MHz of a
# 30 to 45 ns one, and 12 to 20 ns left the coverage margin unchanged at every corner.
RUN_NS = 20
WINDOW = (12e-9, 20e-9)

# BIAS NODES FOR THE FM TERM
# name, node a DC current is injected into, its step, and the voltage sensed
# Each slice's x nodes follow their vvar at DC, and the slice answers to the mean of the two. The
# slices' gains come from .ac at the operating point, scaled to the model's own tuning gain.
SLICES = (
    ("slice1", "xdut.vvar1", 10e-9, "(v(xdut.xvar.x1p) + v(xdut.xvar.x1n)) / 2"),
    ("slice2", "xdut.vvar2", 10e-9, "(v(xdut.xvar.x2p) + v(xdut.xvar.x2n)) / 2"),
    ("slice3", "xdut.vvar3", 10e-9, "(v(xdut.xvar.x3p) + v(xdut.xvar.x3n)) / 2"),
)
# The tail and vbn gains come from transients. At the small-signal operating point they read 5 to 8
# times what the oscillating macro shows at tt, because the swing sets the devices' mean capacitance.
# The swing saturates as the current rises, so the gain is taken by a central difference.
BIAS = (
    ("tail", "xdut.tail", 125e-6, "v(xdut.tail)"),
    ("vbn", "xdut.vbn", 10e-6, "v(xdut.vbn)"),
)

# Offsets for the datasheet's phase-noise curve: points a decade, first and last
SWEEP = (5, 1e4, 1e7)

# TANK COPY
# A second inductor, varactor and bank on the macro's own bias nets, with no gm cell, give the tank's loss
TANK_COPY = """xind_copy copy_p copy_n inductor
xvar_copy copy_p copy_n vtune xdut.vvar1 xdut.vvar2 xdut.vvar3 0 varactor
xbank_copy copy_p copy_n band0 band1 band2 band3 xdut.bank_en xdut.voff vdd 0 bank
rcopy_p copy_p 0 1g
rcopy_n copy_n 0 1g
icopy copy_n copy_p dc 0 ac 0"""


def temp_name(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def sense_lines(key):
    lines = ["op"]
    for index, (_, _, _, voltage) in enumerate(SLICES + BIAS):
        lines.append(f"let sensed{index} = {voltage}")
    values = " ".join(f"$&sensed{index}" for index in range(len(SLICES + BIAS)))
    lines.append(f'echo "op {key} {values}"')
    return lines + bands.impedance_lines("ac", key)


def grid(workdir, supply, inductance, resistance, temp):
    lines = []
    for code in model.GRID_BANDS:
        lines.append(macro.alter_band(code, supply))
        for vtune in model.GRID_VTUNES:
            lines += bands.probe_lines(code, vtune)
    name = f"grid_{temp_name(temp)}"
    text = macro.deck(f"model grid at {temp} C", 0, model.GRID_VTUNES[0], supply, temp, "dc",
                      "\n".join(lines), extra=bands.PROBE_SOURCE)
    macro.run(workdir, name, text)
    expected = [(code, vtune) for code in model.GRID_BANDS for vtune in model.GRID_VTUNES]
    points = bands.read_points((workdir / f"{name}.log").read_text(), expected)
    return {(temp, code, vtune): bands.tank_capacitance(impedance, bands.PROBE_HZ, inductance, resistance)
            for (code, vtune), impedance in points.items()}


def transients(workdir, supply, code, vtunes, name=None):
    points = macro.oscillations(workdir, name or f"band{code}", f"model transients in band {code}", code, vtunes,
                                supply, None, "kick", RUN_NS, WINDOW, tank=True)
    return {(code, vtune): point for vtune, point in zip(vtunes, points)}


def far_transient(workdir, supply, code, vtune, far):
    (point,) = macro.oscillations(workdir, f"far_band{code}", f"model transient in band {code} at {far} C",
                                  code, [vtune], supply, far, "kick", RUN_NS, WINDOW)
    return {(code, vtune): point["frequency"]}


def sense(workdir, supply, code, inductance, resistance):
    """Tank copy admittance, the slices' small-signal gains and the operating point of every sensed node."""
    lines = sense_lines("base")
    for name, _, step, _ in SLICES:
        for sign, current in (("+", step), ("-", -step)):
            lines.append(f"alter iinject_{name} dc = {current:g}")
            lines += sense_lines(f"{name}{sign}")
        lines.append(f"alter iinject_{name} dc = 0")
    lines += ["alter @iprobe[acmag] = 0", "alter @icopy[acmag] = 1"]
    lines += bands.impedance_lines("copy", "base", "copy_p", "copy_n")

    extra = [bands.PROBE_SOURCE, TANK_COPY]
    extra += [f"iinject_{name} 0 {node} dc 0" for name, node, _, _ in SLICES]
    text = macro.deck(f"model bias sensitivity in band {code}", code, model.NOISE_VTUNE, supply, None, "dc",
                      "\n".join(lines), extra="\n".join(extra))
    macro.run(workdir, "sense", text)
    log = (workdir / "sense.log").read_text()

    keys = ["base"] + [f"{name}{sign}" for name, _, _, _ in SLICES for sign in "+-"]
    voltages = dict(zip(keys, model.require(model.read_records(log, "op", len(SLICES + BIAS)), keys, "op")))
    impedances = model.require(model.read_records(log, "ac", 2), keys, "ac")
    frequency = {}
    for key, (real, imaginary) in zip(keys, impedances):
        capacitance = bands.tank_capacitance(complex(real, imaginary), bands.PROBE_HZ, inductance, resistance)
        frequency[key] = bands.resonance(capacitance, inductance)
    steps = []
    for name, _, _, _ in SLICES:
        change = [high - low for high, low in zip(voltages[f"{name}+"], voltages[f"{name}-"])]
        steps.append((change[:len(SLICES)], frequency[f"{name}+"] - frequency[f"{name}-"]))
    (copy,) = model.require(model.read_records(log, "copy", 2), ["base"], "copy")
    return model.sensitivities(steps), voltages["base"], complex(*copy)


def bias_runs(workdir, supply, code):
    """Transients with a DC current injected into the tail and into vbn, each way in turn."""
    nodes = [node for _, node, _, _ in BIAS]
    calls = []
    for name, node, step, _ in BIAS:
        for sign, current in (("plus", step), ("minus", -step)):
            calls.append(lambda name=name, node=node, sign=sign, current=current: macro.oscillations(
                workdir, f"inject_{name}_{sign}", f"model transient, {name} injected", code, [model.NOISE_VTUNE],
                supply, None, "kick", RUN_NS, WINDOW, averages=nodes, extra=f"iinject_{name} 0 {node} dc {current:g}",
            )[0])
    return calls


def bias_gains(points):
    """Gains of the tail and vbn from the bias runs' points, in the order bias_runs made them."""
    nodes = [node for _, node, _, _ in BIAS]
    steps = []
    for high, low in zip(points[::2], points[1::2]):
        change = [high["average"][node] - low["average"][node] for node in nodes]
        steps.append((change, high["frequency"] - low["frequency"]))
    return model.sensitivities(steps)


def noise(workdir, supply, code, gains, operating):
    # The sensor reads sum K (v - v0) in hertz, so .noise gives the bias FM directly
    terms = [f"{gain:.6e} * ({voltage} - {level:.9e})"
             for gain, level, (_, _, _, voltage) in zip(gains, operating, SLICES + BIAS)]
    sensor = "bsensor fm 0 v = " + " + ".join(terms)
    # The sweep runs first, so that its spectrum is the first noise plot
    control = "\n".join([
        f"noise v(fm) iprobe dec {SWEEP[0]} {SWEEP[1]:g} {SWEEP[2]:g}",
        "setplot noise1",
        "wrdata noise_sweep onoise_spectrum",
        'echo "noise tank begin"',
        f"noise v(xdut.tank_p, xdut.tank_n) iprobe lin 1 {model.CARRIER_HZ:g} {model.CARRIER_HZ:g} 1",
        "print all",
        'echo "noise tank end"',
        'echo "noise fm begin"',
        f"noise v(fm) iprobe lin 1 {model.OFFSET_HZ:g} {model.OFFSET_HZ:g} 1",
        "print all",
        'echo "noise fm end"',
    ])
    text = macro.deck(f"model noise in band {code}", code, model.NOISE_VTUNE, supply, None, "dc", control,
                      extra="\n".join([bands.PROBE_SOURCE, sensor]))
    macro.run(workdir, "noise", text)
    log = (workdir / "noise.log").read_text()
    tank = model.read_noise(log, "tank")
    fm = model.read_noise(log, "fm")
    model.check_resistor_noise(fm, ["xvar", "xtail"])
    sweep = measure.read_wrdata(workdir / "noise_sweep", scale="frequency")
    own = sum(value**2 for path, value in fm.items() if model.block_of(path) != "bench")
    return model.noise_factor(tank), own, sweep


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    inductance, resistance = macro.inductor()
    fit_points = [(code, vtune) for code in model.FIT_BANDS for vtune in model.FIT_VTUNES]

    # SMALL-SIGNAL GRID AND LARGE-SIGNAL CORRECTION
    # Grid, fit transients and far transients are independent, so they run side by side
    far = model.far_temperature(temp)
    fit_vtunes = sorted(model.FIT_VTUNES + model.AGREEMENT_VTUNES)
    halves = [fit_vtunes[:len(fit_vtunes) // 2], fit_vtunes[len(fit_vtunes) // 2:]]
    calls = [lambda grid_temp=grid_temp: grid(workdir, supply, inductance, resistance, grid_temp)
             for grid_temp in model.GRID_TEMPS]
    calls += [lambda code=code, index=index, half=half: transients(workdir, supply, code, half, f"band{code}_{index}")
              for code in model.FIT_BANDS for index, half in enumerate(halves)]
    calls += [lambda code=code, vtune=vtune: far_transient(workdir, supply, code, vtune, far)
              for code, vtune in model.TEMPERATURE_POINTS]
    results = macro.side_by_side(calls)
    grid_count = len(model.GRID_TEMPS)
    fit_count = len(halves) * len(model.FIT_BANDS)
    capacitance = {key: value for part in results[:grid_count] for key, value in part.items()}
    transistor = {key: value for part in results[grid_count:grid_count + fit_count] for key, value in part.items()}
    far_hz = {key: value for part in results[grid_count + fit_count:] for key, value in part.items()}

    vco = model.Model(inductance, capacitance)
    vco.fit_correction({point: transistor[point]["frequency"] for point in fit_points}, temp)
    vco.fit_temperature(far_hz, far)

    # AGREEMENT AND BIAS SENSITIVITY
    # The centre band's transients, the sensitivity run and the bias injections run side by side
    centre = vco.band_holding(model.CARRIER_HZ, temp)
    agreement_bands = sorted({bands.CODES[0], bands.CODES[-1], centre})
    agreement_points = [(code, vtune) for code in agreement_bands for vtune in model.AGREEMENT_VTUNES]
    model.check_disjoint(fit_points, agreement_points)
    calls = [lambda: sense(workdir, supply, centre, inductance, resistance)] + bias_runs(workdir, supply, centre)
    if centre not in model.FIT_BANDS:
        calls.append(lambda: transients(workdir, supply, centre, list(model.AGREEMENT_VTUNES)))
    results = macro.side_by_side(calls)
    (slice_gains, operating, copy), injected = results[0], results[1:1 + 2 * len(BIAS)]
    for part in results[1 + 2 * len(BIAS):]:
        transistor.update(part)
    agreement, (worst_band, worst_vtune) = model.agreement_pct(
        {point: vco.frequency(*point, temp) for point in agreement_points},
        {point: transistor[point]["frequency"] for point in agreement_points},
    )

    # COVERAGE OVER TEMPERATURE
    margin, margin_temp = vco.coverage_margin_hz()

    # PHASE NOISE ESTIMATE
    scale = (vco.tuning_gain(centre, model.NOISE_VTUNE, temp)
             / vco.tuning_gain(centre, model.NOISE_VTUNE, temp, small_signal=True))
    gains = [scale * gain for gain in slice_gains]
    gains += bias_gains(injected)
    q, parallel_resistance = model.tank_q(1 / copy, bands.PROBE_HZ, inductance)
    noise_factor, frequency_psd, sweep = noise(workdir, supply, centre, gains, operating)
    amplitude = transistor[centre, model.NOISE_VTUNE]["amplitude"]
    leeson = model.leeson(noise_factor, temp, amplitude, parallel_resistance, q)
    fm = model.bias_fm(frequency_psd)

    # CURVES FOR THE DATASHEET
    with open(workdir / "model_bands.csv", "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["band", "vtune_v", "frequency_hz"])
        for code in bands.CODES:
            for vtune in model.GRID_VTUNES:
                writer.writerow([code, vtune, f"{vco.frequency(code, vtune, temp):.0f}"])
    with open(workdir / "model_noise.csv", "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["offset_hz", "leeson_estimate_dbc", "bias_fm_estimate_dbc", "total_estimate_dbc"])
        for offset, density in zip(sweep["frequency"], sweep["onoise_spectrum"]):
            thermal = model.leeson(noise_factor, temp, amplitude, parallel_resistance, q, offset_hz=offset)
            modulation = model.bias_fm(density**2, offset)
            writer.writerow([f"{offset:.4g}", *(f"{model.dbc(value):.2f}"
                                                 for value in (thermal, modulation, thermal + modulation))])

    # FIGURES
    print(f"coverage_margin_mhz = {margin / 1e6:.1f}")
    print(f"coverage_worst_temp_c = {margin_temp:g}")
    print(f"agreement_pct = {agreement:.3f}")
    print(f"agreement_worst_band = {worst_band}")
    print(f"agreement_worst_vtune_v = {worst_vtune:g}")
    print(f"centre_band = {centre}")
    print("phase noise below is an estimate: Leeson's expression plus the bias FM, without flicker "
          "upconversion, noise on vtune or the devices' triode loading at the swing peaks")
    print(f"pn_1mhz_dbc = {model.dbc(leeson + fm):.1f}")
    print(f"pn_estimate_leeson_dbc = {model.dbc(leeson):.1f}")
    print(f"pn_estimate_bias_fm_dbc = {model.dbc(fm):.1f}")
    print(f"noise_factor = {noise_factor:.2f}")
    print(f"tank_q = {q:.2f}")
    print(f"tank_rp_ohm = {parallel_resistance:.0f}")
    print(f"tank_amplitude_v = {amplitude:.3f}")
    print(f"slice_gain_scale = {scale:.3f}")
    for (name, _, _, _), gain in zip(SLICES + BIAS, gains):
        print(f"sensitivity_{name}_mhz_per_v = {gain / 1e6:.2f}")
    top, bottom = vco.band_edges(temp)
    for code in bands.CODES:
        print(f"band{code}_centre_ghz = {vco.frequency(code, model.NOISE_VTUNE, temp) / 1e9:.4f}")
        print(f"band{code}_range_mhz = {(top[code] - bottom[code]) / 1e6:.1f}")
    overlap, overlap_temp = vco.overlap_pct()
    print(f"overlap_least_pct = {overlap:.2f}")
    print(f"overlap_worst_temp_c = {overlap_temp:g}")


if __name__ == "__main__":
    main()
