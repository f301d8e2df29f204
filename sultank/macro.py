import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bands, measure, trim

ROOT = Path(__file__).resolve().parents[1]

# The kit's models need HSPICE compatibility, and every run keeps to one thread
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

ENABLE_S = 2.05e-9  # middle of the enable edge
# Transient step limit. Each frequency is taken back through the trapezoidal rule's phase error
# (measure.trapezoidal_frequency): one band-6 transient at tt read 2445.17, 2445.17, 2445.21 and
# 2445.54 MHz so corrected at 2.5, 5, 10 and 20 ps, where the raw figures fell from 2444.87 to 2426.57.
# Against 10 ps, 15 ps moved the model's coverage by 0.4 MHz at most.
STEP_PS = 15
# Figures that are differences of two runs at the same step (tuning gain, pushing, settling) or are
# held to tens of MHz (the trimmed part) take 20 ps: corrected, a band-0 point at 0.3 V read 0.9 MHz
# above a 2.5 ps run (0.15 MHz at 10 ps), and a band-6 point 0.4 MHz.
COARSE_STEP_PS = 20

# Independent simulations of one bench run side by side, each on its own thread of ngspice. A shared
# machine can lower the count with SULTANK_SIDE_BY_SIDE, which leaves every figure the same.
SIDE_BY_SIDE = int(os.environ.get("SULTANK_SIDE_BY_SIDE", "4"))

DECK = """Sultank {title}
.include {header}
.include {netlist}
.include {root}/spice/gm_cell.spice
.include {root}/spice/varactor.spice
.include {root}/spice/bank.spice
.include {root}/spice/tail.spice
.include {root}/spice/buffer.spice
.include {root}/spice/peak_detector.spice
.include {root}/spice/comparator.spice
.include {root}/spice/inductor.spice
.include {root}/spice/sultank.spice
.include {root}/benches/divider_input.spice
{temp_line}

* SUPPLIES
vsup vdd 0 {supply}
vdiv vdd_div 0 1.8

* ENABLE
{enable}

* BAND CODE AND TUNING
{bands}
vtn tune_drive 0 dc {vtune}
rtn tune_drive vtune 1k
ctn vtune 0 10p

* TRIM PINS
{trim}

* REFERENCE CURRENT
iref vdd iref 50u
riref vdd iref 10meg

* MACRO AND DIVIDER LOAD
xdut vdd 0 en band3 band2 band1 band0 vtune iref out_p out_n atrim4 atrim3 atrim2 atrim1 atrim0 cal det_clk det_out sultank
rwp out_p div_p 20
rwn out_n div_n 20
cwp div_p 0 10f
cwn div_n 0 10f
xdiv div_p div_n vdd_div 0 divider_input
{extra}
{parameters}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""

# START-UP MODES
# kick: enabled from the operating point, started by a 100 ps current pulse across the tank
# enable: en rises at 2 ns with a 100 ps edge, as in the main bench
# settled: enabled from an operating point found with the one-shot's delay node held low, so the
# one-shot's fast charge acts while the tank builds up, as it does after enable
KICK = "ikick xdut.tank_p xdut.tank_n pulse(0 1m 0.1n 50p 50p 100p)"
STARTS = {
    "kick": "ren vdd en 50\n" + KICK,
    "enable": "ven en_drive 0 pwl(0 0 2n 0 2.1n {supply})\nren en_drive en 50",
    "settled": "ren vdd en 50\n.ic v(xdut.xtail.delay)=0\n" + KICK,
    "dc": "ren vdd en 50",
}


def _levels(code, supply):
    if not 0 <= code <= 15:
        raise ValueError(f"band code {code} is outside 0 to 15")
    return [supply if code >> bit & 1 else 0 for bit in range(4)]


def band_lines(code, supply):
    """Band pins through 1 kohm from sources that a control loop can alter."""
    lines = []
    for bit, level in enumerate(_levels(code, supply)):
        lines.append(f"vb{bit} band_drive{bit} 0 dc {level}")
        lines.append(f"rb{bit} band_drive{bit} band{bit} 1k")
    return "\n".join(lines)


def alter_band(code, supply):
    """Control lines that set the band sources to a code."""
    return "\n".join(f"alter vb{bit} dc = {level}" for bit, level in enumerate(_levels(code, supply)))


RESET_TRIM = 20

# CORNER PARAMETERS
# A corner of make trimmed gives trim_code, and one of make qspread gives inductor_r. signoff puts
# them at the top of the header, where the project's own defaults would override them, so the deck
# repeats them at its end.
CORNER_PARAMETERS = ("trim_code", "inductor_r")


def corner_text(name):
    """The corner's value of a parameter as signoff hands it to a command, or None."""
    return os.environ.get(f"SIGNOFF_{name.upper()}") or None


def corner_parameter(name, default):
    value = corner_text(name)
    return default if value is None else float(value)


def inductor():
    """The tank inductor's series inductance and resistance, with a corner's inductor_r in place of its own."""
    inductance, resistance = bands.inductor((ROOT / "spice/inductor.spice").read_text())
    return inductance, corner_parameter("inductor_r", resistance)


def corner_trim_code():
    code = corner_parameter("trim_code", RESET_TRIM)
    if code != int(code):
        raise ValueError(f"trim_code {code:g} is not a whole code")
    return int(code)


def trim_lines(code):
    """Tail code pins through 1 kohm, with cal and det_clk low and det_out into a logic input."""
    if not 0 <= code <= 31:
        raise ValueError(f"tail code {code} is outside 0 to 31")
    lines = [f"rt{bit} {'vdd' if code >> bit & 1 else '0'} atrim{bit} 1k" for bit in range(5)]
    return "\n".join(lines + ["rcal cal 0 1k", "rdetclk det_clk 0 1k", "cdetout det_out 0 5f"])


def parameter_lines():
    return "\n".join(f".param {name}={corner_text(name)}" for name in CORNER_PARAMETERS if corner_text(name))


def deck(title, code, vtune, supply, temp, start, control, extra="", trim=None):
    return DECK.format(
        title=title,
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT,
        temp_line=f".temp {temp}" if temp is not None else "",
        supply=supply,
        enable=STARTS[start].format(supply=supply),
        bands=band_lines(code, supply),
        trim=trim if trim is not None else trim_lines(corner_trim_code()),
        parameters=parameter_lines(),
        vtune=vtune,
        extra=extra,
        control=control,
    )


def run(workdir, name, text):
    """Write a deck into workdir and run ngspice on it in batch mode."""
    workdir = Path(workdir)
    spiceinit = workdir / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text(SPICEINIT)
    (workdir / f"{name}.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=workdir,
        stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {workdir / name}.sp, see {name}.log")


def side_by_side(calls):
    """Results of independent calls in their order, run up to SIDE_BY_SIDE at once."""
    with ThreadPoolExecutor(max_workers=max(1, min(SIDE_BY_SIDE, len(calls)))) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def oscillations(workdir, name, title, code, vtunes, supply, temp, start, stop_ns, window, tank=False,
                 averages=(), extra="", step_ps=None):
    """Frequency at the divider input, in a window of each transient, for each tuning voltage.

    With tank set, each point also gives the differential peak amplitude across the tank, and each
    node in averages gives its mean voltage over the window. step_ps replaces the step limit.
    """
    step = STEP_PS if step_ps is None else step_ps
    nodes = ["div_p", "div_n"] + (["xdut.tank_p", "xdut.tank_n"] if tank else []) + list(averages)
    vectors = " ".join(f"v({node})" for node in nodes)
    control = "\n".join([
        f"save {vectors}",
        "option klu",
        f"foreach point {' '.join(f'{vtune:.2f}' for vtune in vtunes)}",
        "  alter vtn dc = $point",
        f"  tran {step}p {stop_ns}n 0 {step}p",
        f"  wrdata {name}_$point {vectors}",
        "end",
    ])
    run(workdir, name, deck(title, code, vtunes[0], supply, temp, start, control, extra))
    return [_oscillation(Path(workdir) / f"{name}_{vtune:.2f}", window, tank, averages, step * 1e-12)
            for vtune in vtunes]


def _oscillation(path, window, tank, averages, step_s):
    data = measure.read_wrdata(path)
    time = data["time"]
    measured = measure.frequency_hz(time, data["v(div_p)"] - data["v(div_n)"], *window)
    point = {"frequency": measure.trapezoidal_frequency(measured, step_s)}
    if tank:
        point["amplitude"] = measure.peak_amplitude(time, data["v(xdut.tank_p)"] - data["v(xdut.tank_n)"], *window)
    point["average"] = {node: measure.average(time, data[f"v({node})"], *window) for node in averages}
    return point


def frequencies(workdir, name, title, code, vtunes, supply, temp, start, stop_ns, window, step_ps=None):
    points = oscillations(workdir, name, title, code, vtunes, supply, temp, start, stop_ns, window,
                          step_ps=step_ps)
    return [point["frequency"] for point in points]


# TESTER
# The part is trimmed once, at the tester's temperature and supply, on the corner's process
TESTER_TEMP = 27
TESTER_VDD = 1.8
TESTER_CODES = (3, 12)
TESTER_VTUNE = 0.9
# Each run starts from its operating point with the biases settled. Against a 30 to 45 ns window, a
# 20 to 30 ns one moved KVCO by up to 0.8 MHz/V at slow, where a 15 to 25 ns one moved it by 1.6.
RUN_NS = 30
WINDOW = (20e-9, 30e-9)


def trim_on_tester(workdir):
    """Reads the two tester bands and returns the readings and the trim procedure's pick."""
    def reading(code):
        (frequency,) = frequencies(
            workdir, f"read_{code}", f"tester reading at band {code}", code, [TESTER_VTUNE],
            TESTER_VDD, TESTER_TEMP, "kick", RUN_NS, WINDOW,
        )
        return code, frequency

    readings = side_by_side([lambda code=code: reading(code) for code in TESTER_CODES])
    return readings, trim.pick_code(readings)
