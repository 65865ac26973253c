#!/usr/bin/env python3
"""Write a SPICE subcircuit from a Yosys gate netlist mapped onto sky130_fd_sc_hd."""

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
    script = (
        f"read_liberty -lib {liberty}; read_verilog {path}; hierarchy -check"
        f"{' -top ' + top if top else ' -auto-top'}; setattr -set keep 1 c:*; opt_clean"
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
    if path.suffix == ".v":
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
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "net"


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
            ports.append((label, info.get("direction"), bit))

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


def write_spice(netlist, kit_ports, top=None, source="netlist"):
    top, module = pick_top(netlist, top)
    if top.startswith(KIT_PREFIX):
        raise NetlistError(f"top module {top} must not carry the kit prefix {KIT_PREFIX}")
    names, ports, used = build_nets(module)

    def net(bit):
        if bit not in names:
            label = f"n{bit}"
            while label in used:
                label += "_"
            names[bit] = label
            used.add(label)
        return names[bit]

    drivers = {bit for _, direction, bit in ports if direction == "input"}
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

        nodes = []
        for pin in kit_ports[cell_type]:
            if pin in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[pin])
                continue
            bits = connections.get(pin)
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

        label = f"X{index}" if cell.get("hide_name") else "X" + spice_name(cell_name)
        while label in labels:
            label += "_"
        labels.add(label)
        instances.append((label, nodes, cell_type))

    # floating nets, where the netlist gives pin directions
    for label, direction, bit in ports:
        if direction == "output":
            sinks.setdefault(bit, f"output {label}")
    if any(cell.get("port_directions") for cell in cells.values()):
        for bit, where in sinks.items():
            if bit not in drivers:
                raise NetlistError(f"{where} reads net {names[bit]}, which nothing drives")

    lines = [f"* generated by scripts/gates_to_spice.py from {source}, do not edit"]
    lines += wrap([".subckt", top] + [label for label, _, _ in ports] + ["VDD", "VSS"])
    for label, nodes, cell_type in instances:
        lines += wrap([label] + nodes + [cell_type])
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", len(instances)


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
    parser.add_argument("--kit-spice", default=default_kit_spice(), help="kit cell SPICE")
    parser.add_argument("--liberty", default=default_liberty(), help="kit liberty, for .v input")
    args = parser.parse_args(argv)

    try:
        kit_ports = read_kit_ports(args.kit_spice)
        netlist = load_netlist(args.netlist, args.top, args.liberty)
        text, count = write_spice(netlist, kit_ports, args.top, args.netlist)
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
