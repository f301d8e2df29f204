import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from sultank import measure, stress  # noqa: E402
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
    # en is still low before the edge, so this is the disabled current, the reference's 50 uA included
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


BENCHES = {"main": main_bench, "startup": startup_bench}

if __name__ == "__main__":
    BENCHES[sys.argv[1]]()
