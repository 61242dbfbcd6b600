#!/usr/bin/env python3
"""Largest voltage across any terminal pair of the bootstrapped switch's devices."""

import argparse
import itertools
import math
import os
import sys

MOS_TERMINALS = ("d", "g", "s", "b")
CAP_TERMINALS = ("c0", "c1")
RES_TERMINALS = ("r0", "r1", "b")


class StressError(Exception):
    pass


def read_devices(netlist_path, cell="akips_bootsw"):
    """Devices of one subcircuit as (name, [(terminal, node), ...]), and its port list."""
    try:
        with open(netlist_path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise StressError(f"cannot read {netlist_path}: {error}") from error

    lines = []
    for line in raw:
        line = line.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    devices = []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [w for w in words[2:] if "=" not in w]
            continue
        if ports is None:
            continue
        if head.startswith(".ends"):
            break
        # Capacitors of an extracted netlist are wiring, not devices, so they carry no stress limit.
        if head.startswith("c") and len(words) >= 4:
            continue
        if not head.startswith("x"):
            raise StressError(f"unexpected element in {cell}: {line}")
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        if "fet" in model:
            terminals = MOS_TERMINALS
        elif "cap_mim" in model:
            terminals = CAP_TERMINALS
        elif "res_" in model:
            terminals = RES_TERMINALS
        else:
            raise StressError(f"unknown device model {model} in {cell}")
        if len(nodes) != len(terminals):
            raise StressError(f"{words[0]}: {len(nodes)} nodes for {model}")
        devices.append((words[0], list(zip(terminals, nodes))))

    if ports is None:
        raise StressError(f"no subcircuit {cell} in {netlist_path}")
    if not devices:
        raise StressError(f"subcircuit {cell} has no devices")
    return ports, devices


def terminal_pairs(devices):
    """Every pair of distinct terminals of every device, as (device, (t1, n1), (t2, n2))."""
    pairs = []
    for name, terminals in devices:
        for first, second in itertools.combinations(terminals, 2):
            if first[1] != second[1]:
                pairs.append((name, first, second))
    return pairs


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from error
    if len(rows) < 2:
        raise StressError(f"{path}: no data")

    # wrdata of all vectors repeats the time scale before each group of vectors, and only the scale
    # may repeat, with the same values.
    names = [normal_name(name) for name in rows[0]]
    repeated = {name for name in names if names.count(name) > 1}
    if repeated - {"time"}:
        raise StressError(f"{path}: repeated column names")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise StressError(f"{path}: line {number} has {len(row)} fields, expected {len(names)}")
        seen = set()
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError as error:
                raise StressError(f"{path}: line {number}: {field!r} is not a number") from error
            if not math.isfinite(value):
                raise StressError(f"{path}: line {number}: {field!r} is not finite")
            if name in seen:
                if value != columns[name][-1]:
                    raise StressError(f"{path}: line {number}: the repeated time column differs")
                continue
            seen.add(name)
            columns[name].append(value)
    return columns


def normal_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def node_trace(node, instance, ports, port_nets, columns, length):
    """Voltage of a node of the instance, from its own column or from the net on its port."""
    if node in ports:
        net = port_nets.get(node)
        if net is None:
            raise StressError(f"port {node} has no net")
    else:
        net = f"{instance}.{node}" if instance else node
    net = normal_name(net)
    if net in ("0", "gnd"):
        return [0.0] * length
    if net not in columns:
        raise StressError(f"no waveform for {net}")
    return columns[net]


def worst_pair(netlist_path, columns, instance, port_nets, cell="akips_bootsw"):
    """The largest absolute voltage across a terminal pair, its device, pair and time."""
    ports, devices = read_devices(netlist_path, cell)
    if "time" not in columns:
        raise StressError("no time column")
    times = columns["time"]
    worst = None
    for device, (term1, node1), (term2, node2) in terminal_pairs(devices):
        trace1 = node_trace(node1, instance, ports, port_nets, columns, len(times))
        trace2 = node_trace(node2, instance, ports, port_nets, columns, len(times))
        for index, (v1, v2) in enumerate(zip(trace1, trace2)):
            across = abs(v1 - v2)
            if worst is None or across > worst[0]:
                worst = (across, device, f"{term1}{term2}", f"{node1}-{node2}", times[index])
    if worst is None:
        raise StressError("no terminal pairs")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", nargs="+", help="wrdata files with a header line")
    parser.add_argument("--netlist", default="circuits/akips_bootsw.sp")
    parser.add_argument("--instance", required=True, help="instance path, e.g. xch.xsw")
    parser.add_argument("--port", action="append", default=[], metavar="PORT=NET",
                        help="net on each port of the instance (vss=0 for ground)")
    args = parser.parse_args(argv)

    port_nets = {}
    for item in args.port:
        port, _, net = item.partition("=")
        if not port or not net:
            parser.error(f"bad --port {item}")
        port_nets[port] = net

    netlist = args.netlist
    if not os.path.isabs(netlist) and "SIGNOFF_DIR" in os.environ:
        inside = os.path.join(os.environ["SIGNOFF_DIR"], netlist)
        netlist = inside if os.path.exists(inside) else netlist

    worst = None
    for path in args.waveforms:
        if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
            path = os.path.join(os.environ["SIGNOFF_DIR"], path)
        try:
            columns = read_waveforms(path)
            found = worst_pair(netlist, columns, args.instance, port_nets)
        except StressError as error:
            print(f"switch_stress: {error}", file=sys.stderr)
            return 1
        if worst is None or found[0] > worst[0]:
            worst = found + (os.path.basename(path),)
    vmax, device, pair, nodes, when, source = worst
    print(f"switch_vmax_v = {vmax:.4f}")
    print(f"worst pair: {device} {pair} ({nodes}) at {when * 1e9:.2f} ns in {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
