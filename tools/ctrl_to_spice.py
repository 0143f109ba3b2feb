#!/usr/bin/env python3
"""Yosys JSON netlist of azflash_ctrl to a flat SPICE subcircuit of kit cells.

Reads the gate-level JSON written by flow/synth.tcl and the IHP SG13G2 standard
cell SPICE library, and writes one .subckt with one X line per cell instance.
Prints the cell, flip-flop, latch and MOSFET counts.

With --timing it adds a second .subckt, azflash_ctrl_timing: the cells of the same
netlist that drive the seven phase lines and byp, and the cells driving those, back
to the inputs. The threshold benches drive their slices from it, without the
thermometer encoder and code registers, which cannot act on the phases.
"""

import argparse
import json
import os
import re
import sys

TOP = "azflash_ctrl"
PORTS = (
    ["clk", "rst_n", "az_en", "rate"]
    + [f"therm{i}" for i in range(7)]
    + ["ph_b", "ph_l", "ph_e", "ph_g", "ph_o", "ph_a", "byp"]
    + [f"code{i}" for i in range(3)]
    + ["valid", "vdd", "vss"]
)
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TIMING = "azflash_ctrl_timing"
TIMING_INPUTS = ["clk", "rst_n", "az_en", "rate"]
TIMING_OUTPUTS = ["ph_b", "ph_l", "ph_e", "ph_g", "ph_o", "ph_a", "byp"]
TIMING_PORTS = TIMING_INPUTS + TIMING_OUTPUTS + ["vdd", "vss"]
FLIP_FLOP = re.compile(r"^sg13g2_s?df", re.IGNORECASE)
LATCH = re.compile(r"^sg13g2_dl[hl]", re.IGNORECASE)
MOSFET_MODEL = re.compile(r"[np]mos", re.IGNORECASE)
SCRIPT = "tools/ctrl_to_spice.py"


class NetlistError(Exception):
    pass


def default_cells():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


# kit library

def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement in the cell library")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cells(path):
    """Port order and device lines of every .subckt in the cell library."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}") from None
    cells = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"cell library {path}: .subckt without a name")
            pins = [w for w in words[2:] if "=" not in w]
            current = {"pins": pins, "devices": []}
            cells[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "mx":
            current["devices"].append(words)
    if not cells:
        raise NetlistError(f"cell library {path} holds no .subckt")
    return cells


def mosfet_count(cells, name, seen=()):
    if name in seen:
        raise NetlistError(f"cell library: {name} instantiates itself")
    total = 0
    for words in cells[name]["devices"]:
        if words[0][0] in "mM":
            total += 1
            continue
        positional = [w for w in words[1:] if "=" not in w]
        master = positional[-1] if positional else ""
        if master in cells:
            total += mosfet_count(cells, master, seen + (name,))
        elif MOSFET_MODEL.search(master):
            total += 1
    return total


# netlist

def load_json(path):
    try:
        with open(path, encoding="utf-8") as handle:
            data = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"garbled JSON netlist {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise NetlistError(f"garbled JSON netlist {path}: no 'modules' object")
    module = data["modules"].get(TOP)
    if not isinstance(module, dict):
        raise NetlistError(f"netlist {path} has no module {TOP}")
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"garbled JSON netlist {path}: module {TOP} has no '{key}' object")
    if not isinstance(module.get("netnames", {}), dict):
        raise NetlistError(f"garbled JSON netlist {path}: 'netnames' is not an object")
    return data, module


def bit_list(value, where):
    if not isinstance(value, list) or not all(isinstance(b, (int, str)) for b in value):
        raise NetlistError(f"garbled JSON netlist: {where} is not a list of bits")
    return value


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


def port_names(module):
    """Flat SPICE name of every port bit, and the names of the output bits."""
    names = {}
    outputs = set()
    for port, info in module["ports"].items():
        if not isinstance(info, dict):
            raise NetlistError(f"garbled JSON netlist: port {port} is not an object")
        bits = bit_list(info.get("bits"), f"port {port}")
        offset = info.get("offset", 0)
        upto = info.get("upto", 0)
        for index, bit in enumerate(bits):
            if len(bits) == 1 and offset == 0:
                flat = port
            else:
                number = offset + (len(bits) - 1 - index if upto else index)
                flat = f"{port}{number}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {flat} is tied to constant '{bit}'; drive it through a tie cell")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {flat} are one net; insert a buffer (insbuf)")
            names[bit] = flat
            if info.get("direction") == "output":
                outputs.add(flat)
    expected = [p for p in PORTS if p not in ("vdd", "vss")]
    got = sorted(names.values())
    if got != sorted(expected):
        missing = sorted(set(expected) - set(got))
        extra = sorted(set(got) - set(expected))
        raise NetlistError(f"module {TOP} ports differ from the interface: missing {missing}, unexpected {extra}")
    return names, outputs


def net_names(module, ports):
    names = dict(ports)
    taken = {n.lower() for n in names.values()} | {"vdd", "vss", "0", "gnd"}
    candidates = []
    for net, info in module.get("netnames", {}).items():
        if not isinstance(info, dict):
            raise NetlistError(f"garbled JSON netlist: netname {net} is not an object")
        bits = bit_list(info.get("bits"), f"netname {net}")
        hidden = bool(info.get("hide_name", 0))
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                label = net if len(bits) == 1 else f"{net}_{index}"
                candidates.append((hidden, label, bit))
    for hidden, label, bit in sorted(candidates, key=lambda c: (c[0], c[1].count("."), c[1])):
        if bit in names:
            continue
        name = f"n{bit}" if hidden else spice_name(label)
        while name.lower() in taken:
            name += "_"
        taken.add(name.lower())
        names[bit] = name
    return names, taken


def convert(json_path, cells_path):
    cells = read_cells(cells_path)
    _, module = load_json(json_path)
    ports, outputs = port_names(module)
    names, taken = net_names(module, ports)

    lines = []
    records = []
    used = {}
    driven = set()
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        if not isinstance(cell, dict) or not isinstance(cell.get("type"), str):
            raise NetlistError(f"garbled JSON netlist: cell {cell_name} has no type")
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"cell {cell_name}: type {kind} is not in the cell library {cells_path}")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"garbled JSON netlist: cell {cell_name} has no connections")
        pins = cells[kind]["pins"]
        unknown = sorted(set(connections) - set(pins))
        if unknown:
            raise NetlistError(f"cell {cell_name} ({kind}): pins {unknown} are not on the library cell")
        nodes = []
        reads, drives = [], []
        for pin in pins:
            if pin.upper() in SUPPLIES and pin not in connections:
                nodes.append(SUPPLIES[pin.upper()])
                continue
            bits = bit_list(connections.get(pin, []), f"cell {cell_name} pin {pin}")
            if not bits:
                raise NetlistError(f"cell {cell_name} ({kind}): port {pin} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}): port {pin} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"cell {cell_name} ({kind}): port {pin} is tied to constant '{bit}'; use a tie cell")
            if bit not in names:
                name = f"n{bit}"
                while name.lower() in taken:
                    name += "_"
                taken.add(name.lower())
                names[bit] = name
            nodes.append(names[bit])
            if cell.get("port_directions", {}).get(pin, "output") != "input":
                driven.add(names[bit])
                drives.append(names[bit])
            else:
                reads.append(names[bit])
        instance = "X" + (spice_name(cell_name) if not cell.get("hide_name", 0) else f"u{index}")
        lines.append(" ".join([instance] + nodes + [kind]))
        records.append({"line": lines[-1], "kind": kind, "reads": reads, "drives": drives})
        used[kind] = used.get(kind, 0) + 1

    floating = [p for p in PORTS if p in outputs and p not in driven]
    if floating:
        raise NetlistError(f"output ports {floating} are driven by no cell")

    return lines, tally(cells, [r["kind"] for r in records]), records, cells


def tally(cells, kinds):
    used = {}
    for kind in kinds:
        used[kind] = used.get(kind, 0) + 1
    return {
        "cells": sum(used.values()),
        "flip_flops": sum(n for k, n in used.items() if FLIP_FLOP.match(k)),
        "latches": sum(n for k, n in used.items() if LATCH.match(k)),
        "mosfets": sum(n * mosfet_count(cells, k) for k, n in used.items()),
    }


def timing_cone(records, cells):
    """The cells that drive the phase outputs, directly or through other cells, in
    netlist order, with their counts. Fails where one reads a port that is not a
    timing input, since the phases must not depend on the thermometer code."""
    driver = {}
    for number, record in enumerate(records):
        for net in record["drives"]:
            driver[net] = number
    wanted, todo = set(), list(TIMING_OUTPUTS)
    while todo:
        net = todo.pop()
        if net in TIMING_INPUTS:
            continue
        if net not in driver:
            raise NetlistError(f"timing cone: net {net} reaches the phases from outside the timing inputs")
        number = driver[net]
        if number not in wanted:
            wanted.add(number)
            todo += records[number]["reads"]
    kept = [records[n] for n in sorted(wanted)]
    return [r["line"] for r in kept], tally(cells, [r["kind"] for r in kept])


def render(lines, counts, json_path, timing=None):
    head = [
        f"* generated by {SCRIPT} from {json_path}, do not edit",
        f"* {counts['cells']} cells, {counts['flip_flops']} flip-flops, "
        f"{counts['latches']} latches, {counts['mosfets']} MOSFETs",
        ".subckt " + TOP + " " + " ".join(PORTS),
    ]
    body = head + lines + [".ends " + TOP]
    if timing is not None:
        cone, cone_counts = timing
        body += [
            "",
            f"* {TIMING}: the cells of {TOP} that drive the phases and byp, instance for instance",
            f"* {cone_counts['cells']} cells, {cone_counts['flip_flops']} flip-flops, "
            f"{cone_counts['latches']} latches, {cone_counts['mosfets']} MOSFETs",
            ".subckt " + TIMING + " " + " ".join(TIMING_PORTS),
        ] + cone + [".ends " + TIMING]
    return "\n".join(body + [""])


def summary(counts, name=TOP):
    return (
        f"{name}: {counts['cells']} cells, {counts['flip_flops']} flip-flops, "
        f"{counts['latches']} latches, {counts['mosfets']} MOSFETs"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="gate-level JSON netlist from yosys write_json")
    parser.add_argument("-o", "--output", help="SPICE file to write")
    parser.add_argument("--cells", default=default_cells(), help="kit standard cell SPICE library")
    parser.add_argument("--count", action="store_true", help="print the counts only")
    parser.add_argument("--timing", action="store_true",
                        help=f"add {TIMING}, the cells that drive the phases")
    args = parser.parse_args(argv)
    if not args.count and not args.output:
        parser.error("give -o OUTPUT or --count")
    try:
        lines, counts, records, cells = convert(args.json, args.cells)
        timing = timing_cone(records, cells) if args.timing else None
    except NetlistError as error:
        print(f"{SCRIPT}: error: {error}", file=sys.stderr)
        return 1
    if not args.count:
        text = render(lines, counts, args.json, timing)
        directory = os.path.dirname(args.output)
        if directory:
            os.makedirs(directory, exist_ok=True)
        with open(args.output, "w", encoding="utf-8") as handle:
            handle.write(text)
    print(summary(counts))
    if timing is not None:
        print(summary(timing[1], TIMING))
    return 0


if __name__ == "__main__":
    sys.exit(main())
