import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from sultank import calibration, measure, stress  # noqa: E402
from sultank.macro import ENABLE_S  # noqa: E402

BANK_ALLOWANCE_V = 0.05  # above the corner's vdd
DISABLED = (0.2e-9, 1.8e-9)
SWITCH_NODE = re.compile(r"[ab]\d+_\d+")
FINAL = (220e-9, 250e-9)
MAIN_STEP_S = 20e-12  # the main deck's step limit, for its frequency
HOLD_AFTER_S = 150e-9
OSCILLATING = (170e-9, 200e-9)


def load(name):
    return measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / name)


def main_bench():
    window = OSCILLATING
    data = load("main.dat")
    time = data["time"]
    differential = data["v(div_p)"] - data["v(div_n)"]
    try:
        frequency = measure.frequency_hz(time, differential, *window)
    except ValueError as error:
        # A macro that does not oscillate has no frequency, and its swing is what is left of the signal
        print(f"no oscillation at the divider input: {error}")
        swing = measure.half_range(time, differential, *window)
    else:
        frequency = measure.trapezoidal_frequency(frequency, MAIN_STEP_S)
        print(f"f_ghz = {frequency / 1e9:.4f}")
        swing = measure.peak_amplitude(time, differential, *window)
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"idd_ma = {measure.average(time, data['idd'], *window) * 1e3:.3f}")
    # The current before the enable edge, the reference's 50 uA included. The operating point with en low
    # leaves the comparator's output latch at its metastable balance at tt and slow, so this window is not
    # the settled en-low current, which the re-enable bench reads (make enable)
    print(f"idd_disabled_ua = {measure.average(time, data['idd'], *DISABLED) * 1e6:.2f}")

    # SUPPLY CURRENT BY BLOCK
    # The core's current is the tail mirror's, and the bias takes the rest, the reference's 50 uA included
    blocks = load("blocks.dat")
    core = measure.average(blocks["time"], blocks["core"], *window)
    buffer = measure.average(blocks["time"], blocks["buffer"], *window)
    print(f"idd_core_ma = {core * 1e3:.3f}")
    print(f"idd_buffer_ma = {buffer * 1e3:.3f}")
    print(f"idd_bias_ma = {(measure.average(time, data['idd'], *window) - core - buffer) * 1e3:.3f}")

    # BANK DEVICE VOLTAGE
    # Bank ports map through the top level to the testbench nets, vss being ground
    bank_text = (ROOT / "spice/bank.spice").read_text()
    top_text = (ROOT / "spice/sultank.spice").read_text()
    bank_ports, devices = stress.mos_terminals(bank_text, "bank")
    top_ports, top_nets = stress.instance_nets(top_text, "sultank", "xbank")
    _, bench_nets = stress.instance_nets((ROOT / "benches/main.sp").read_text(), None, "xdut")
    vector = stress.bench_vectors(bank_ports, top_nets, top_ports, bench_nets, "xdut", "xbank")

    bank = load("bank.dat")
    after_enable = int(np.searchsorted(bank["time"], ENABLE_S))
    largest, device = stress.largest_device_voltage(devices, bank, vector, after_enable)
    supply = float(os.environ["SIGNOFF_VDD"])
    print(f"bank_vmax_v = {largest:.3f}")
    print(f"largest bank device voltage across {device}")
    print(f"bank_margin_mv = {(supply + BANK_ALLOWANCE_V - largest) * 1e3:.1f}")
    node, device = stress.largest_switch_node_voltage(
        devices, bank, vector, SWITCH_NODE.fullmatch, supply / 2, after_enable
    )
    print(f"bank_node_vmax_v = {node:.3f}")
    print(f"largest switch node voltage across {device}")


def startup_bench():
    data = load("startup.dat")
    differential = data["v(div_p)"] - data["v(div_n)"]
    settled = measure.t90(data["time"], differential, ENABLE_S, *FINAL)
    print(f"t90_ns = {settled * 1e9:.2f}")
    held = measure.hold_pct(data["time"], differential, ENABLE_S + HOLD_AFTER_S, *FINAL)
    print(f"hold_pct = {held:.1f}")


# RE-ENABLE
# The first on period starts from the operating point with en high, so its amplitude 150 to 200 ns in is
# that of a settled part, and the restart is held to it: a restart to a lower amplitude is no restart.
REFERENCE = (150e-9, 200e-9)
STANDBY_SETTLED = (30e-9, 40e-9)
STARTUP_LIMIT_S = 150e-9  # the start-up row's limit
SUPPLY_LIMIT_A = 3.4e-3  # the supply_current row's limit


def reenable_bench():
    supply = float(os.environ["SIGNOFF_VDD"])

    # EN HELD LOW
    standby = load("standby.dat")
    if np.max(standby["v(en)"]) > supply / 2:
        raise SystemExit("en rose in the run that holds it low")
    print(f"idd_low_start_ua = {standby['idd'][0] * 1e6:.2f}")
    print(f"idd_low_settled_ua = {measure.average(standby['time'], standby['idd'], *STANDBY_SETTLED) * 1e6:.2f}")

    # RE-ENABLE
    data = load("reenable.dat")
    time = data["time"]
    falls = calibration.falling_edges(time, data["v(en)"], supply / 2)
    rises = calibration.rising_edges(time, data["v(en)"], supply / 2)
    if len(falls) != 1 or len(rises) != 1 or not falls[0] < rises[0]:
        raise SystemExit(f"expected one fall of en and one rise after it, found {len(falls)} and {len(rises)}")
    fall, rise = falls[0], rises[0]
    print(f"t_low_ns = {(rise - fall) * 1e9:.1f}")
    differential = data["v(div_p)"] - data["v(div_n)"]
    reference = measure.peak_amplitude(time, differential, *REFERENCE)
    print(f"reference_mv = {reference * 1e3:.1f}")
    print(f"delay_at_rise_v = {np.interp(rise, time, data['v(xdut.xtail.delay)']):.3f}")

    # One-shot after the second rise: how long fast stays above half the supply
    after = time >= rise
    fast_high = after & (data["v(xdut.xtail.fast)"] >= supply / 2)
    width = float(np.trapezoid(fast_high[after].astype(float), time[after]))
    print(f"oneshot_ns = {width * 1e9:.1f}")
    print(f"mirror_gate_on_v = {np.interp(fall, time, data['v(xdut.xtail.mirror_gate)']):.3f}")
    print(f"mirror_gate_restart_v = {np.interp(rise + HOLD_AFTER_S, time, data['v(xdut.xtail.mirror_gate)']):.3f}")
    # Supply current and frequency 170 to 200 ns after each start, as in the main bench: the operating
    # point at zero, where the bias sits at its DC levels, and the second rise
    on_window = OSCILLATING
    restart_window = tuple(rise + offset for offset in OSCILLATING)
    restart_current = measure.average(time, data["idd"], *restart_window)
    print(f"idd_on_ma = {measure.average(time, data['idd'], *on_window) * 1e3:.3f}")
    print(f"idd_restart_ma = {restart_current * 1e3:.3f}")
    on_frequency = measure.trapezoidal_frequency(measure.frequency_hz(time, differential, *on_window), MAIN_STEP_S)
    print(f"f_on_ghz = {on_frequency / 1e9:.5f}")
    try:
        restart_frequency = measure.frequency_hz(time, differential, *restart_window)
    except ValueError as error:
        print(f"no oscillation 170 to 200 ns after the second rise: {error}")
    else:
        restart_frequency = measure.trapezoidal_frequency(restart_frequency, MAIN_STEP_S)
        print(f"f_restart_offset_mhz = {(restart_frequency - on_frequency) / 1e6:.3f}")

    # Start-up figures after the second rise, against the first on period's amplitude
    try:
        hold = measure.hold_pct_of(time, differential, rise + HOLD_AFTER_S, reference)
    except ValueError as error:
        print(f"no hold from {HOLD_AFTER_S * 1e9:.0f} ns after the second rise: {error}")
        hold = 0.0
    print(f"restart_hold_pct = {hold:.1f}")
    centres, envelope = measure.envelope(time, differential, rise, np.inf)
    final = envelope[centres >= rise + 220e-9]
    if len(final) == 0:
        print("no whole cycle from 220 ns after the second rise on")
    print(f"restart_final_pct = {100 * final.mean() / reference if len(final) else 0.0:.1f}")
    try:
        t90 = measure.t90_of(time, differential, rise, reference)
    except ValueError as error:
        print(f"no restart after the second rise: {error}")
        restarted = False
    else:
        print(f"restart_t90_ns = {t90 * 1e9:.2f}")
        restarted = t90 <= STARTUP_LIMIT_S and hold >= 90
    if restart_current > SUPPLY_LIMIT_A:
        print("the supply current 170 to 200 ns after the second rise is above the supply_current row's limit")
        restarted = False
    # 1 when the amplitude reaches 90% within 150 ns of the second rise and stays above 90% from then on,
    # and the supply current 170 to 200 ns after it is within the supply_current row's limit
    print(f"restarted = {int(restarted)}")


BENCHES = {"main": main_bench, "startup": startup_bench, "reenable": reenable_bench}

if __name__ == "__main__":
    BENCHES[sys.argv[1]]()
