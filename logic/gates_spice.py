# Control logic netlist for ngspice
import argparse
import os
import re
import sys
from pathlib import Path

LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NAME = "halrail_ctrl_gates"
# supplies first, then the Verilog ports, in the order of blocks/halrail_ctrl.spice
PORTS = "clk en chop ph=request"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
DEVICE = re.compile(r"^[xmrcdq]\S*\s", re.IGNORECASE)

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(rf"^\.(\w+)\s*\(\s*({IDENTIFIER})?\s*\)$")


class NetlistError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def read_library(path):
    # Port order of every cell, and whether it holds any device
    cells = {}
    current = None
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "devices": 0}
        elif words[0].lower() == ".ends":
            current = None
        elif current and DEVICE.match(line):
            cells[current]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path} defines no subcircuit")
    return cells


def statements(text):
    # Verilog statements without comments, split at semicolons
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    module = re.search(rf"\bmodule\s+({IDENTIFIER})\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if not module or re.search(r"\bmodule\b", text[module.end():]):
        raise NetlistError("the netlist must hold exactly one module")
    body = [" ".join(part.split()) for part in module[3].split(";")]
    return module[1], [part for part in body if part]


def spice_name(name):
    # Escaped Verilog names become plain SPICE ones
    plain = name[1:] if name.startswith("\\") else name
    return re.sub(r"[^\w]", "_", plain)


def read_netlist(text):
    module, body = statements(text)
    ports, nets, instances = {}, set(), []
    for statement in body:
        declared = DECLARATION.match(statement)
        if declared:
            for name in (part.strip() for part in declared[2].split(",")):
                if declared[1] == "wire":
                    nets.add(name)
                else:
                    ports[name] = declared[1]
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"cannot translate '{statement}'")
        pins = {}
        for part in (piece.strip() for piece in instance[3].split(",") if piece.strip()):
            connection = CONNECTION.match(part)
            if not connection:
                raise NetlistError(f"cannot read the connection '{part}' of {instance[2]}")
            if connection[2]:
                pins[connection[1]] = connection[2]
        instances.append((instance[1], instance[2], pins))
    return module, ports, nets, instances


def translate(text, cells, name=NAME, ports=PORTS):
    module, declared, nets, instances = read_netlist(text)
    mapping = dict(part.split("=") if "=" in part else (part, part) for part in ports.split())
    if set(mapping) != set(declared):
        raise NetlistError(f"module {module} has the ports {' '.join(sorted(declared))}, not {' '.join(sorted(mapping))}")
    known = set(declared) | nets
    names = {}
    for net in known:
        names[net] = mapping.get(net) or spice_name(net)
    if len(set(names.values())) != len(names):
        raise NetlistError("two nets get the same SPICE name")
    if {"vdd", "vss"} & set(names.values()):
        raise NetlistError("a net of the module is named like a supply")

    lines = [f".subckt {name} vdd vss {' '.join(mapping.values())}"]
    dropped, used, spare = {}, {}, 0
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{instance} is a {cell}, which the cell library does not hold")
        if cells[cell]["devices"] == 0:
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        nodes = []
        for pin in cells[cell]["ports"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                if pins[pin] not in known:
                    raise NetlistError(f"{instance} pin {pin} is on {pins[pin]}, which is not declared")
                nodes.append(names[pins[pin]])
            else:
                # An open output, such as the tie cell's unused LO, gets a node of its own.
                spare += 1
                nodes.append(f"open{spare}")
        if extra := set(pins) - set(cells[cell]["ports"]):
            raise NetlistError(f"{instance} connects {' '.join(sorted(extra))}, which {cell} does not have")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1
    lines.append(f".ends {name}")
    if not used:
        raise NetlistError(f"module {module} holds no cell with devices")
    return "\n".join(lines) + "\n", used, dropped


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the flow's Verilog netlist as a SPICE subcircuit of the kit's cells")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--library", default=LIBRARY, help="the kit's cell netlists")
    parser.add_argument("--name", default=NAME, help="subcircuit name")
    parser.add_argument("--ports", default=PORTS, help="Verilog ports in order, each as NAME or NAME=SPICE_NAME")
    options = parser.parse_args(arguments)

    library = Path(os.path.expandvars(options.library))
    for path in (library, options.netlist):
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
    progress(f"reading {library}")
    cells = read_library(library)
    progress(f"translating {options.netlist}")
    text, used, dropped = translate(options.netlist.read_text(encoding="utf-8"), cells, options.name, options.ports)
    header = f"* {options.name}, typed from {options.netlist.name} by logic/gates_spice.py\n"
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(header + text, encoding="utf-8")
    progress(f"{sum(used.values())} cells written to {options.output}")
    if dropped:
        progress("left out, having no devices: " + ", ".join(f"{count} {cell}" for cell, count in sorted(dropped.items())))


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"gates_spice: error: {error}", file=sys.stderr)
        sys.exit(1)
