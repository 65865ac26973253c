#!/usr/bin/env python3
"""Write a SPICE subcircuit from a gate netlist mapped onto sky130_fd_sc_hd."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_NETS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
LINE_WIDTH = 78


class NetlistError(Exception):
    pass


def default_kit_spice():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def default_liberty():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def read_kit_ports(path):
    """Port order of every kit cell, from its .subckt line and continuations."""
    ports = {}
    current = None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if current is not None and fields and fields[0] == "+":
            ports[current].extend(fields[1:])
            continue
        current = None
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].startswith(KIT_PREFIX):
            current = fields[1]
            ports[current] = fields[2:]
    if not ports:
        raise NetlistError(f"no {KIT_PREFIX} subcircuits in {path}")
    return ports


def verilog_to_json(path, top, liberty):
    # the liberty gives yosys the cell pin directions; keep every cell so that
    # opt_clean only folds assigns into their nets
    read = "read_verilog -sv" if Path(path).suffix == ".sv" else "read_verilog"
    script = (
        f"read_liberty -lib {liberty}; {read} {path}; hierarchy -check"
        f"{' -top ' + top if top else ' -auto-top'}; proc; setattr -set keep 1 c:*; opt_clean"
    )
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "netlist.json"
        result = subprocess.run(
            ["yosys", "-q", "-p", f"{script}; write_json {out}"],
            capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"},
        )
        if result.returncode != 0:
            raise NetlistError(f"yosys could not read {path}:\n{result.stdout}{result.stderr}")
        return json.loads(out.read_text())


def load_netlist(path, top, liberty):
    path = Path(path)
    if path.suffix in (".v", ".sv"):
        return verilog_to_json(path, top, liberty)
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None


def pick_top(netlist, top):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("netlist has no modules")
    if top:
        if top not in modules:
            raise NetlistError(f"module {top} not in netlist")
        return top, modules[top]
    candidates = [
        name for name, module in modules.items()
        if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""
    ]
    if len(candidates) != 1:
        raise NetlistError("cannot tell the top module, give --top")
    return candidates[0], modules[candidates[0]]


def spice_name(text):
    # a node named 000 could be read as ground
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "net"
    return "n" + name if name[0].isdigit() else name


def bit_names(name, bits, offset=0, upto=False):
    """SPICE names of a Yosys wire's bits, ADDR[0] and bus ADDR both giving ADDR0."""
    match = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if match and len(bits) == 1:
        return [spice_name(match.group(1)) + match.group(2)]
    if len(bits) == 1:
        return [spice_name(name)]
    indices = range(offset, offset + len(bits))
    if upto:
        indices = reversed(list(indices))
    return [f"{spice_name(name)}{index}" for index in indices]


def check_bit(bit, where):
    if isinstance(bit, str):
        raise NetlistError(f"{where} is tied to constant {bit!r}, map constants to conb_1 cells")
    if not isinstance(bit, int):
        raise NetlistError(f"{where} has a garbled connection {bit!r}")


def build_nets(module):
    names = {}
    ports = []
    used = set(SUPPLY_NETS.values())

    # ports
    for port, info in module.get("ports", {}).items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        labels = bit_names(port, bits, info.get("offset", 0), bool(info.get("upto")))
        for bit, label in zip(bits, labels):
            check_bit(bit, f"port {port}")
            if bit in names:
                raise NetlistError(
                    f"ports {names[bit]} and {label} are the same net, buffer one of them"
                )
            if label in used:
                raise NetlistError(f"port name {label} is used twice")
            names[bit] = label
            used.add(label)
            ports.append((label, info.get("direction"), bit, port))

    # public wires first, then generated names
    netnames = sorted(
        module.get("netnames", {}).items(),
        key=lambda item: (bool(item[1].get("hide_name")), item[0]),
    )
    for name, info in netnames:
        bits = info.get("bits", [])
        if info.get("hide_name"):
            continue
        labels = bit_names(name, bits, info.get("offset", 0), bool(info.get("upto")))
        for bit, label in zip(bits, labels):
            if not isinstance(bit, int) or bit in names:
                continue
            while label in used:
                label += "_"
            names[bit] = label
            used.add(label)
    return names, ports, used


def order_ports(ports, order):
    """Ports regrouped in the order of another view's port names, bits kept in place."""
    present = list(dict.fromkeys(port for _, _, _, port in ports))
    if sorted(order) != sorted(present):
        raise NetlistError(
            f"ports {' '.join(present)} differ from the reference's {' '.join(order)}"
        )
    return [entry for name in order for entry in ports if entry[3] == name]


def net_bits(module):
    """Bit of every net name as a parasitics file spells it, ADDR[0] for a bus bit."""
    bits = {}
    entries = list(module.get("ports", {}).items()) + list(module.get("netnames", {}).items())
    for name, info in entries:
        wire = info.get("bits", [])
        if len(wire) == 1:
            bits.setdefault(name, wire[0])
            continue
        indices = list(range(info.get("offset", 0), info.get("offset", 0) + len(wire)))
        if info.get("upto"):
            indices.reverse()
        for index, bit in zip(indices, wire):
            bits.setdefault(f"{name}[{index}]", bit)
    return bits


SPEF_UNITS = {"FF": 1.0, "PF": 1e3, "NF": 1e6, "UF": 1e9}


def read_spef_caps(path):
    """Total capacitance of every *D_NET in fF, by net name."""
    unit = None
    name_map = {}
    caps = {}
    in_map = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "*C_UNIT":
            try:
                unit = float(fields[1]) * SPEF_UNITS[fields[2].upper()]
            except (IndexError, KeyError, ValueError):
                raise NetlistError(f"{path}:{number}: unreadable *C_UNIT line {line!r}") from None
            if len(fields) != 3:
                raise NetlistError(f"{path}:{number}: unreadable *C_UNIT line {line!r}")
        elif keyword == "*NAME_MAP":
            in_map = True
        elif in_map and keyword.startswith("*") and keyword[1:].isdigit():
            if len(fields) != 2:
                raise NetlistError(f"{path}:{number}: unreadable name map line {line!r}")
            name_map[keyword] = fields[1]
        elif keyword == "*D_NET":
            in_map = False
            if unit is None:
                raise NetlistError(f"{path}:{number}: *D_NET ahead of *C_UNIT")
            if len(fields) != 3:
                raise NetlistError(f"{path}:{number}: unreadable *D_NET line {line!r}")
            name = fields[1]
            if name.startswith("*"):
                if name not in name_map:
                    raise NetlistError(f"{path}:{number}: {name} is not in the name map")
                name = name_map[name]
            try:
                value = float(fields[2]) * unit
            except ValueError:
                raise NetlistError(f"{path}:{number}: unreadable capacitance {fields[2]!r}") from None
            if not value >= 0:
                raise NetlistError(f"{path}:{number}: negative capacitance {fields[2]!r}")
            name = name.replace("\\", "")
            caps[name] = caps.get(name, 0.0) + value
        elif keyword.startswith("*") and keyword != "*NAME_MAP":
            in_map = False
    if not caps:
        raise NetlistError(f"{path} holds no *D_NET")
    return caps


def write_spice(netlist, kit_ports, top=None, source="netlist", port_order=None, net_caps=None, name=None):
    top, module = pick_top(netlist, top)
    name = name or top
    if name.startswith(KIT_PREFIX):
        raise NetlistError(f"subcircuit {name} must not carry the kit prefix {KIT_PREFIX}")
    names, ports, used = build_nets(module)
    if port_order is not None:
        ports = order_ports(ports, port_order)
    modules = netlist.get("modules", {})

    def net(bit):
        if bit not in names:
            label = f"n{bit}"
            while label in used:
                label += "_"
            names[bit] = label
            used.add(label)
        return names[bit]

    drivers = {bit for _, direction, bit, _ in ports if direction == "input"}
    sinks = {}
    instances = []
    labels = set()
    cells = module.get("cells", {})
    if not isinstance(cells, dict):
        raise NetlistError("cells of the top module are garbled")

    for index, (cell_name, cell) in enumerate(cells.items()):
        cell_type = cell.get("type", "")
        if cell_type not in kit_ports:
            raise NetlistError(f"cell {cell_name} has unknown type {cell_type!r}")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        signal_pins = [pin for pin in kit_ports[cell_type] if pin not in SUPPLY_NETS]
        extra = sorted(set(connections) - set(signal_pins))
        if extra:
            raise NetlistError(f"cell {cell_name} ({cell_type}) has no pin {', '.join(extra)}")

        label = f"X{index}" if cell.get("hide_name") else "X" + spice_name(cell_name)
        while label in labels:
            label += "_"
        labels.add(label)

        nodes = []
        for pin in kit_ports[cell_type]:
            if pin in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[pin])
                continue
            bits = connections.get(pin)
            cell_pins = modules.get(cell_type, {}).get("ports", {})
            if not bits and cell_pins.get(pin, {}).get("direction") == "output":
                # an open output, such as a dummy load of the clock tree, gets a node of its own
                node = f"{label[1:]}_{pin}"
                while node in used:
                    node += "_"
                used.add(node)
                nodes.append(node)
                continue
            if not bits:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} has {len(bits)} bits")
            check_bit(bits[0], f"pin {pin} of cell {cell_name}")
            nodes.append(net(bits[0]))
            if directions.get(pin) == "output":
                drivers.add(bits[0])
            else:
                sinks.setdefault(bits[0], f"pin {pin} of cell {cell_name}")

        instances.append((label, nodes, cell_type))

    # floating nets, where the netlist gives pin directions
    for label, direction, bit, _ in ports:
        if direction == "output":
            sinks.setdefault(bit, f"output {label}")
    if any(cell.get("port_directions") for cell in cells.values()):
        for bit, where in sinks.items():
            if bit not in drivers:
                raise NetlistError(f"{where} reads net {names[bit]}, which nothing drives")

    lines = [f"* generated by scripts/gates_to_spice.py from {source}, do not edit"]
    lines += wrap([".subckt", name] + [label for label, _, _, _ in ports] + ["VDD", "VSS"])
    for label, nodes, cell_type in instances:
        lines += wrap([label] + nodes + [cell_type])
    if net_caps is not None:
        lines.append("* wire capacitance of each net, lumped to VSS")
        lines += cap_lines(module, names, net_caps)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", len(instances)


def cap_lines(module, names, net_caps):
    bits = net_bits(module)
    totals = {}
    for name, value in net_caps.items():
        if name not in bits:
            raise NetlistError(f"parasitics name net {name}, which the netlist lacks")
        bit = bits[name]
        if not isinstance(bit, int) or bit not in names:
            raise NetlistError(f"parasitics name net {name}, which no cell or port uses")
        totals[bit] = totals.get(bit, 0.0) + value
    lines = []
    for bit, value in sorted(totals.items(), key=lambda item: names[item[0]]):
        if value > 0:
            lines.append(f"Cw{names[bit]} {names[bit]} VSS {value:.4g}f")
    return lines


def wrap(fields):
    lines = []
    current = fields[0]
    for field in fields[1:]:
        if len(current) + 1 + len(field) > LINE_WIDTH:
            lines.append(current)
            current = "+ " + field
        else:
            current += " " + field
    lines.append(current)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys write_json output, or a gate-level .v")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the netlist's top)")
    parser.add_argument("--name", help="subcircuit name (default: the module's)")
    parser.add_argument("--kit-spice", default=default_kit_spice(), help="kit cell SPICE")
    parser.add_argument("--liberty", default=default_liberty(), help="kit liberty, for .v input")
    parser.add_argument("--ports-from", help="netlist or rtl whose top gives the port order")
    parser.add_argument("--spef", help="parasitics whose net totals are lumped to VSS")
    args = parser.parse_args(argv)

    try:
        kit_ports = read_kit_ports(args.kit_spice)
        netlist = load_netlist(args.netlist, args.top, args.liberty)
        order = None
        if args.ports_from:
            top = pick_top(netlist, args.top)[0]
            reference = load_netlist(args.ports_from, top, args.liberty)
            order = list(pick_top(reference, top)[1].get("ports", {}))
        caps = read_spef_caps(args.spef) if args.spef else None
        text, count = write_spice(netlist, kit_ports, args.top, args.netlist, order, caps, args.name)
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"gates_to_spice: {count} cells written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
