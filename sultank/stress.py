import re

import numpy as np

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
INLINE_COMMENT = re.compile(r"\s[$;]")
GATE_CHANNEL = ((0, 1), (1, 2))  # drain-gate and gate-source, terminals in d g s b order


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.split(raw, 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing before it: '{raw}'")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def mos_terminals(text, subckt):
    """Drain, gate, source and body nets of every kit MOS inside one subcircuit."""
    inside = False
    ports = None
    devices = {}
    for line in _logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == subckt:
            inside = True
            ports = [field for field in fields[2:] if "=" not in field]
            continue
        if inside and keyword == ".ends":
            break
        if inside and keyword.startswith("x"):
            nets = [field for field in fields[1:] if "=" not in field]
            if nets and MOS.match(nets[-1]):
                if len(nets) != 5:
                    raise ValueError(f"{fields[0]}: a MOS needs four nets, found {nets[:-1]}")
                devices[fields[0]] = nets[:4]
    if ports is None:
        raise ValueError(f"no subcircuit '{subckt}'")
    if not devices:
        raise ValueError(f"subcircuit '{subckt}' holds no MOS")
    return ports, devices


def instance_nets(text, subckt, instance):
    """Ports of a subcircuit (None for the top level of a deck) and the nets of one of its instances."""
    inside = subckt is None
    ports = None
    for line in _logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = subckt is not None and len(fields) > 1 and fields[1] == subckt
            if inside:
                ports = [field for field in fields[2:] if "=" not in field]
        elif keyword == ".ends":
            inside = subckt is None
        elif inside and keyword == instance.lower():
            nets = [field for field in fields[1:] if "=" not in field]
            return ports, nets[:-1]
    raise ValueError(f"no instance '{instance}' in {subckt or 'the top level'}")


def bench_vectors(block_ports, top_nets, top_ports, bench_nets, dut, block):
    """Map a block's nets to the testbench's voltage vectors, through the top level.

    block_ports and top_nets pair the block's ports with the top level's nets, top_ports and
    bench_nets pair the top level's ports with the testbench's nets, and dut and block are the
    instance names. Ground maps to None.
    """
    outside = dict(zip(block_ports, top_nets))
    pins = dict(zip(top_ports, bench_nets))

    def vector(net):
        if net not in outside:
            return f"v({dut}.{block}.{net})"
        net = outside[net]
        if net not in pins:
            return f"v({dut}.{net})"
        net = pins[net]
        return None if net.lower() in ("0", "gnd") else f"v({net})"

    return vector


def _columns(name, nets, waveforms, net_vector, first_sample):
    columns = []
    for net in nets:
        vector = net_vector(net)
        if vector is None:
            columns.append(0.0)
        elif vector in waveforms:
            columns.append(np.asarray(waveforms[vector], dtype=float)[first_sample:])
        else:
            raise ValueError(f"{name}: net '{net}' has no waveform '{vector}'")
    return columns


def largest_device_voltage(devices, waveforms, net_vector, first_sample=0):
    """Largest voltage between any two terminals of any device, from first_sample to the end.

    net_vector maps a net to its column in waveforms, or to None for ground.
    Returns the voltage and the device that sees it.
    """
    largest = -1.0
    where = None
    for name, nets in devices.items():
        columns = _columns(name, nets, waveforms, net_vector, first_sample)
        for first in range(4):
            for second in range(first + 1, 4):
                difference = np.max(np.abs(columns[first] - columns[second]))
                if difference > largest:
                    largest, where = float(difference), name
    return largest, where


def largest_switch_node_voltage(devices, waveforms, net_vector, is_switch_node, on_level, first_sample=0):
    """Largest voltage between a switch node and any other terminal of a device on it.

    A switch's gate against its own drain or source is left out while the gate is above on_level,
    because that is the switch's own drive. Returns the voltage and the device that sees it.
    """
    largest = -1.0
    where = None
    for name, nets in devices.items():
        if not any(is_switch_node(net) for net in nets):
            continue
        columns = _columns(name, nets, waveforms, net_vector, first_sample)
        gate_on = np.asarray(columns[1] > on_level)
        for first in range(4):
            for second in range(first + 1, 4):
                if not (is_switch_node(nets[first]) or is_switch_node(nets[second])):
                    continue
                difference = np.abs(columns[first] - columns[second])
                if (first, second) in GATE_CHANNEL:
                    difference = np.where(gate_on, 0.0, difference)
                peak = float(np.max(difference))
                if peak > largest:
                    largest, where = peak, name
    if where is None:
        raise ValueError("no device has a terminal on a switch node")
    return largest, where
