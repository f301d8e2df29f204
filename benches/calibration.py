import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sultank import calibration, macro, measure  # noqa: E402

TARGET_V = 1.10  # tank differential peak that the detector trips at
CLOCK_S = 31.25e-9
STOP_NS = 740
# Under a 10 ps limit ngspice stopped with timestep too small at the start of a clock edge, and
# 12 ps read the amplitude 5 mV low at every corner, so the limit stays at 8 ps
STEP = "8p"
STROBE_WINDOW_S = 5e-9  # tank and detector read over this span before a strobe
BAND = 8
VTUNE = 0.9
MIRROR = ["xmirror"] + [f"xseg{bit}" for bit in range(5)]

PINS_IN = ["clk", "rst_n", "en", "start", "load"] + ["code_in"] * 5 + ["det_out"]
PINS_OUT = [f"atrim{bit}" for bit in range(4, -1, -1)] + ["det_clk", "cal", "busy", "done", "low", "error"]
TO_MACRO = PINS_OUT[:7]  # atrim4 to atrim0, det_clk and cal
STATUS = PINS_OUT[7:]


def compile_logic(workdir):
    vvp = workdir / "amp_trim.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", "amp_trim_cosim", "-o", str(vvp),
         str(ROOT / "benches/amp_trim_cosim.sv"), str(ROOT / "rtl/amp_trim.sv")],
        capture_output=True, text=True,
    )
    if result.returncode != 0 or not vvp.exists():
        raise RuntimeError(f"iverilog failed on rtl/amp_trim.sv:\n{result.stdout}{result.stderr}")
    return vvp


def logic_lines(supply, vvp):
    # Edges away from the clock's rising edge, so the logic never samples an input mid-move
    half = supply / 2
    digital_in = [f"d_{pin}" if pin != "code_in" else f"d_code{index}" for index, pin in enumerate(PINS_IN)]
    digital_out = [f"d_{pin}" for pin in PINS_OUT]
    driven = [f"{pin}_drive" for pin in TO_MACRO] + STATUS
    lines = [
        "* TESTER SIDE OF THE LOGIC",
        f"vclk clk 0 pulse(0 {supply} 10n 100p 100p 15.525n 31.25n)",
        f"vrst rst_n 0 pwl(0 0 1n 0 1.1n {supply})",
        f"vstart start 0 pwl(0 0 2n 0 2.1n {supply})",
        "vload load 0 0",
        "vcode code_in 0 0",
        "",
        "* AMP_TRIM IN ICARUS",
        f"alogic_in [{' '.join(PINS_IN)}] [{' '.join(digital_in)}] logic_input",
        f".model logic_input adc_bridge in_low={half} in_high={half} rise_delay=50p fall_delay=50p",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] amp_trim",
        f'.model amp_trim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p',
        f"alogic_out [{' '.join(digital_out)}] [{' '.join(driven)}] logic_output",
        f".model logic_output dac_bridge out_low=0 out_high={supply} out_undef=0 t_rise=300p t_fall=300p",
        "",
        "* LOGIC INTO THE MACRO PINS",
    ]
    lines += [f"r{pin} {pin}_drive {pin} 1k" for pin in TO_MACRO]
    lines += [f"r{pin} {pin} 0 1meg" for pin in STATUS]
    lines.append("cdetout det_out 0 5f")
    return "\n".join(lines)


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    vvp = compile_logic(workdir)

    currents = [f"@m.xdut.xtail.{device}.msky130_fd_pr__nfet_01v8_lvt[id]" for device in MIRROR]
    vectors = ["v(xdut.tank_p)", "v(xdut.tank_n)", "v(xdut.vdet)", "v(xdut.vthr)", "v(clk)", "v(det_out)", "v(det_clk)"]
    vectors += [f"v(atrim{bit})" for bit in range(5)] + [f"v({pin})" for pin in STATUS]
    control = "\n".join([
        f"save {' '.join(vectors + currents)}",
        "option klu",
        f"tran {STEP} {STOP_NS}n 0 {STEP}",
        f"let core = {' + '.join(currents)}",
        # Event times from the logic repeat time points, which linearize takes out
        f"linearize {' '.join(vectors)} core",
        f"wrdata calibration {' '.join(vectors)} core",
    ])
    text = macro.deck("calibration bench, amp_trim in Icarus from enable", BAND, VTUNE, supply, None,
                      "enable", control, trim=logic_lines(supply, vvp))
    macro.run(workdir, "calibration", text)
    trimmed = calibration.trimmed_codes(sys.argv[2]) if sys.argv[1:2] == ["--trimmed"] else {}
    reference = calibration.reference_code(trimmed, os.environ["SIGNOFF_CORNER"],
                                           macro.corner_parameter("calibrated_code", None))
    report(measure.read_wrdata(workdir / "calibration"), supply, reference)


def report(data, supply, reference=None):
    result = calibration.analyse(data, supply, CLOCK_S)
    found = calibration.strobes(data, supply, STROBE_WINDOW_S)
    levels = calibration.detector_levels(data, found[0]["time"], result["settled_s"], STROBE_WINDOW_S)
    below, above = calibration.loop_trip(found)

    # STROBES
    # Information lines, kept out of the "name = number" form so that they are not taken as figures
    for number, strobe in enumerate(found, 1):
        print(f"strobe {number} at {strobe['time'] * 1e9:.1f} ns: code {strobe['code']}, "
              f"amplitude {strobe['amplitude'] * 1e3:.1f} mV, det_out {strobe['det_out']}")
    print(f"vdet - vthr {levels['margin_settled'] * 1e3:.1f} mV after done, "
          f"{levels['margin_end'] * 1e3:.1f} mV at the end")

    # FIGURES
    print(f"code = {result['code']}")
    print(f"clocks = {result['clocks']}")
    print(f"strobes = {len(found)}")
    print(f"start_ns = {result['start_s'] * 1e9:.1f}")
    print(f"done_ns = {result['done_s'] * 1e9:.1f}")
    print(f"done = {result['done']}")
    print(f"low = {result['low']}")
    print(f"error = {result['error']}")
    print(f"status_faults = {1 - result['done'] + result['low'] + result['error']}")
    print(f"amplitude_mv = {result['amplitude'] * 1e3:.1f}")
    print(f"amplitude_error_pct = {abs(result['amplitude'] / TARGET_V - 1) * 100:.2f}")
    print(f"core_ma = {result['core'] * 1e3:.3f}")
    if reference is not None:
        print(f"code_from_trimmed = {abs(result['code'] - reference)}")
    if below is not None:
        print(f"loop_below_mv = {below * 1e3:.1f}")
    if above is not None:
        print(f"loop_above_mv = {above * 1e3:.1f}")
    print(f"vthr_first_mv = {levels['vthr_first'] * 1e3:.1f}")
    print(f"vthr_end_mv = {levels['vthr_end'] * 1e3:.1f}")
    print(f"vthr_drift_mv = {abs(levels['vthr_end'] - levels['vthr_first']) * 1e3:.2f}")
    print(f"margin_drift_mv = {abs(levels['margin_end'] - levels['margin_settled']) * 1e3:.2f}")


if __name__ == "__main__":
    main()
