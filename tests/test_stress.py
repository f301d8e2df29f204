import numpy as np
import pytest

from sultank.stress import (
    bench_vectors, instance_nets, largest_device_voltage, largest_switch_node_voltage, mos_terminals,
)

CASE = "tests/cases/stress_bank.spice"


def vectors(net):
    return None if net == "vss" else f"v({net})"


def netlist():
    with open(CASE) as file:
        return file.read()


def test_terminals_follow_continuation_lines():
    ports, devices = mos_terminals(netlist(), "cellpair")
    assert ports == ["tank_p", "tank_n", "on", "voff", "vss"]
    assert devices == {"xsw": ["a", "on", "b", "vss"], "xpb": ["a", "off", "voff", "voff"]}


def test_other_subcircuit_is_not_read():
    _, devices = mos_terminals(netlist(), "other")
    assert list(devices) == ["xq"]


def test_known_largest_voltage():
    time = np.linspace(0, 1e-9, 201)
    swing = 0.45 * np.sin(2 * np.pi * 2.44e9 * time)
    waves = {
        "v(a)": 1.0 + swing, "v(b)": 1.0 - swing, "v(on)": np.zeros_like(time),
        "v(off)": np.full_like(time, 1.0), "v(voff)": np.full_like(time, 1.0),
    }
    _, devices = mos_terminals(netlist(), "cellpair")
    voltage, device = largest_device_voltage(devices, waves, vectors)
    peak = np.max(np.abs(swing))
    assert voltage == pytest.approx(1.0 + peak, abs=1e-12)  # drain a to grounded body
    assert device == "xsw"


@pytest.mark.parametrize("order", [("xsw", "xpb"), ("xpb", "xsw")])
def test_worst_device_in_either_order(order):
    waves = {"v(a)": np.array([0.2, 0.3]), "v(b)": np.array([0.1, 0.1]), "v(on)": np.array([0.0, 0.0]),
             "v(off)": np.array([-1.5, -1.6]), "v(voff)": np.array([0.1, 0.1])}
    _, devices = mos_terminals(netlist(), "cellpair")
    reordered = {name: devices[name] for name in order}
    voltage, device = largest_device_voltage(reordered, waves, vectors)
    assert device == "xpb"
    assert voltage == pytest.approx(1.9)


def test_missing_waveform_fails():
    _, devices = mos_terminals(netlist(), "cellpair")
    with pytest.raises(ValueError, match="net 'b'"):
        largest_device_voltage(devices, {"v(a)": np.zeros(2), "v(on)": np.zeros(2)}, vectors)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        mos_terminals(netlist(), "bank")


def test_garbled_mos_line_fails():
    with pytest.raises(ValueError, match="four nets"):
        mos_terminals(".subckt s a b\nxm a b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends s\n", "s")


def test_instance_nets():
    text = ".subckt top vdd vss p n\nxb p n on\n+ vss cellpair\n.ends top\n"
    assert instance_nets(text, "top", "xb") == (["vdd", "vss", "p", "n"], ["p", "n", "on", "vss"])


def test_missing_instance_fails():
    with pytest.raises(ValueError, match="no instance 'xq'"):
        instance_nets(".subckt top a\nxb a cellpair\n.ends top\n", "top", "xq")


def test_top_level_instance_skips_subcircuits():
    text = "title\n.subckt top a b\nxdut a b inner\n.ends top\nxdut n1 0 top\n"
    assert instance_nets(text, None, "xdut") == (None, ["n1", "0"])


def test_bench_vectors_follow_the_hierarchy():
    vector = bench_vectors(
        ["tank_p", "band0", "vdd", "vss"], ["tank_p", "band0", "vdd", "vss"],
        ["vdd", "vss", "band0"], ["vdd", "0", "b0"], "xdut", "xbank",
    )
    assert vector("a0_1") == "v(xdut.xbank.a0_1)"  # inside the block
    assert vector("tank_p") == "v(xdut.tank_p)"  # inside the top level
    assert vector("band0") == "v(b0)"  # a top-level pin, renamed by the testbench
    assert vector("vdd") == "v(vdd)"
    assert vector("vss") is None  # ground


def is_switch_node(net):
    return net in ("a", "b")


def switch_waves(on_level):
    time = np.linspace(0, 1e-9, 201)
    swing = 0.45 * np.sin(2 * np.pi * 2.44e9 * time)
    return {
        "v(a)": -0.1 + swing, "v(b)": -0.1 - swing, "v(on)": np.full_like(time, on_level),
        "v(off)": np.full_like(time, 1.0), "v(voff)": np.full_like(time, 1.0),
    }


def test_on_switch_gate_against_its_channel_is_left_out():
    _, devices = mos_terminals(netlist(), "cellpair")
    voltage, device = largest_switch_node_voltage(devices, switch_waves(1.8), vectors, is_switch_node, 0.9)
    assert voltage == pytest.approx(1.1 + 0.45, abs=2e-3)  # a to voff in the bias device
    assert device == "xpb"


def test_off_switch_gate_against_its_channel_counts():
    _, devices = mos_terminals(netlist(), "cellpair")
    waves = switch_waves(-1.5)
    voltage, device = largest_switch_node_voltage(devices, waves, vectors, is_switch_node, 0.9)
    assert voltage == pytest.approx(1.4 + 0.45, abs=2e-3)
    assert device == "xsw"


def test_samples_before_the_first_are_left_out():
    _, devices = mos_terminals(netlist(), "cellpair")
    waves = {"v(a)": np.array([3.0, 0.2]), "v(b)": np.array([0.0, 0.1]), "v(on)": np.array([0.0, 0.0]),
             "v(off)": np.array([0.0, 0.0]), "v(voff)": np.array([0.0, 0.0])}
    assert largest_device_voltage(devices, waves, vectors)[0] == pytest.approx(3.0)
    assert largest_device_voltage(devices, waves, vectors, first_sample=1)[0] == pytest.approx(0.2)
    assert largest_switch_node_voltage(devices, waves, vectors, is_switch_node, 0.9, 1)[0] == pytest.approx(0.2)


def test_no_switch_node_fails():
    _, devices = mos_terminals(netlist(), "cellpair")
    with pytest.raises(ValueError, match="no device"):
        largest_switch_node_voltage(devices, switch_waves(1.8), vectors, lambda net: False, 0.9)
