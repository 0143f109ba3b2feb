#!/usr/bin/env python3
"""Wiring capacitance on each net of one subcircuit of an extracted SPICE netlist."""

import argparse
import re
import sys

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def value_of(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a capacitance: {text!r}")
    number, unit = match.groups()
    unit = unit.lower()
    if unit.startswith("meg"):
        return float(number) * 1e6
    scale = SUFFIX.get(unit[:1], 1.0) if unit else 1.0
    if unit and unit[:1] not in SUFFIX:
        raise NetlistError(f"unknown unit in {text!r}")
    return float(number) * scale


def logical_lines(text):
    # continuation lines joined, comments dropped
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def net_caps(text, cell):
    totals = {}
    inside = False
    found = False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            if inside:
                for port in fields[2:]:
                    totals.setdefault(port, 0.0)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(fields) < 4:
            raise NetlistError(f"capacitor with too few fields: {line!r}")
        first, second, value = fields[1], fields[2], value_of(fields[3])
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + value
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("nets", nargs="*", help="default: every net with capacitance")
    options = parser.parse_intermixed_args(argv)
    try:
        with open(options.netlist) as file:
            totals = net_caps(file.read(), options.cell)
        nets = options.nets or sorted(net for net, total in totals.items() if total > 0)
        unknown = [net for net in nets if net not in totals]
        if unknown:
            raise NetlistError(f"no net {' '.join(unknown)} in {options.cell}")
    except (OSError, NetlistError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    for net in nets:
        print(f"{net} {totals[net] * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
