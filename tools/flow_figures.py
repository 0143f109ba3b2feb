#!/usr/bin/env python3
"""Figures of the controller's flow run: route violations, the worst slack of the STA logs and
their slew and capacitance violations."""

import argparse
import math
import re
import sys
from pathlib import Path

VIOLATION = re.compile(r"violation type: \S")
SOURCES = re.compile(r"\s+srcs:")
COMMENT = re.compile(r"\s+comment:")
BOX = re.compile(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")

LIBERTY = re.compile(r"liberty: (\S+)$")
SLACK = re.compile(r"worst (setup|hold) slack: (\S+) ns$")
DRIVE = re.compile(r"(slew|capacitance) violations: (\S+)$")
ANNOTATION = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.$")
OPEN_OUTPUTS = re.compile(r"open outputs:(.*)$")
EDGE = re.compile(r"(\S+) (\S+) (\S+) (.+)$")

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*(\\\S+|[^()\s]*)\s*\)")
STAGE = "phases."
# output pins of the kit's cells in the stage
OUTPUTS = {"X", "Y", "Q"}

# larger than any real slack of a 25 ns clock: the timer found no constrained path
NO_PATH_NS = 1.0e3


class FigureError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from error


def count_violations(report):
    """Violations in a detailed router's DRC report; an empty report has none."""
    count = 0
    boxed = True
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if not boxed:
                raise FigureError(f"violation before line {number} has no bbox")
            count += 1
            boxed = False
        elif count and BOX.match(line):
            boxed = True
        elif count and (SOURCES.match(line) or COMMENT.match(line)):
            pass
        else:
            raise FigureError(f"line {number} of the DRC report not understood: {line.strip()}")
    if not boxed:
        raise FigureError("last violation of the DRC report has no bbox")
    return count


def route_log_violations(log):
    """The router's own count after its last iteration."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FigureError("the route log gives no count of violations")
    return int(counts[-1])


def instances(netlist):
    """{instance: (cell, {pin: net})} of a flat gate-level Verilog netlist."""
    found = {}
    for cell, name, body in INSTANCE.findall(netlist):
        if cell == "module":
            continue
        pins = {pin: net.lstrip("\\") for pin, net in CONNECTION.findall(body)}
        found[name.lstrip("\\")] = (cell, pins)
    return found


def stage_changes(synthesised, routed):
    """What the flow changed in the phase stage: its cells, and the loads of the nets it drives."""
    before, after = instances(synthesised), instances(routed)
    stage = sorted(name for name in before if name.startswith(STAGE))
    if not stage:
        raise FigureError("no phase stage in the synthesised netlist")
    changes = []
    if sorted(name for name in after if name.startswith(STAGE)) != stage:
        changes.append("cells added to or removed from the stage")

    def loads(netlist, net):
        return {(name, pin) for name, (_, pins) in netlist.items()
                for pin, other in pins.items() if other == net and pin not in OUTPUTS}

    for name in stage:
        if name not in after:
            continue
        (cell, pins), (routed_cell, routed_pins) = before[name], after[name]
        if routed_cell != cell:
            changes.append(f"{name} became {routed_cell} (was {cell})")
        for pin in sorted(OUTPUTS & pins.keys()):
            if loads(before, pins[pin]) != loads(after, routed_pins.get(pin)):
                changes.append(f"{name}/{pin} drives other loads")
    return changes


def disabled_edges(lines):
    """(instance, from, to, reasons) for every arc the timer left out."""
    try:
        start = lines.index("disabled edges:")
        end = lines.index("end of disabled edges", start)
    except ValueError as error:
        raise FigureError("no list of disabled edges") from error
    edges = []
    for line in lines[start + 1:end]:
        match = EDGE.match(line)
        if not match:
            raise FigureError(f"disabled edge not understood: {line}")
        instance, source, sink, reasons = match.groups()
        edges.append((instance, source, sink, {reason.strip() for reason in reasons.split(",")}))
    return edges


def sta_figures(log):
    """Liberty name, worst setup and hold slack in ns, and slew plus capacitance violations of one STA log."""
    lines = [line.rstrip() for line in log.splitlines()]
    liberty = None
    slack = {}
    drive = {}
    unannotated = {}
    open_outputs = None
    for index, line in enumerate(lines):
        if match := LIBERTY.match(line):
            liberty = match.group(1)
        elif match := SLACK.match(line):
            kind, value = match.groups()
            if kind in slack:
                raise FigureError(f"two worst {kind} slacks")
            try:
                slack[kind] = float(value)
            except ValueError as error:
                raise FigureError(f"worst {kind} slack not a number: {value}") from error
        elif match := DRIVE.match(line):
            kind, value = match.groups()
            if kind in drive or not value.isdigit():
                raise FigureError(f"{kind} violations given twice or not a count: {line}")
            drive[kind] = int(value)
        elif match := ANNOTATION.match(line):
            count, kind = int(match.group(1)), match.group(2)
            pins = lines[index + 1:index + 1 + count]
            if len(pins) != count or not all(re.fullmatch(r" \S+", pin) for pin in pins):
                raise FigureError(f"{kind} drivers not listed")
            unannotated[kind] = {pin.strip() for pin in pins}
        elif match := OPEN_OUTPUTS.match(line):
            open_outputs = set(match.group(1).split())

    if liberty is None:
        raise FigureError("no liberty line")
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise FigureError(f"no worst {kind} slack")
        if not math.isfinite(slack[kind]) or abs(slack[kind]) >= NO_PATH_NS:
            raise FigureError(f"worst {kind} slack {slack[kind]} ns: no constrained path")

    for kind in ("slew", "capacitance"):
        if kind not in drive:
            raise FigureError(f"no count of {kind} violations")

    # Every driving pin must have the flow's parasitics; an output left open drives nothing.
    if len(unannotated) != 2 or open_outputs is None:
        raise FigureError("no parasitic annotation counts")
    missing = (unannotated["unannotated"] - open_outputs) | unannotated["partially unannotated"]
    if missing:
        raise FigureError(f"drivers without parasitics: {' '.join(sorted(missing))}")

    # A loop the timer cut on its own would drop paths that the SDC meant to keep.
    for instance, source, sink, reasons in disabled_edges(lines):
        if "loop" in reasons and "constraint" not in reasons:
            raise FigureError(f"the timer cut a loop at {instance} {source}->{sink}, which the SDC does not name")

    return liberty, slack["setup"], slack["hold"], drive["slew"] + drive["capacitance"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--netlists", nargs=2, required=True, metavar=("SYNTHESISED", "ROUTED"),
                        help="netlists before and after the flow, for the phase stage")
    parser.add_argument("sta_logs", nargs="+", help="one STA log for each corner")
    args = parser.parse_args(argv)

    try:
        violations = count_violations(read(args.drc))
        logged = route_log_violations(read(args.route_log))
        if violations != logged:
            raise FigureError(f"DRC report lists {violations} violations, the route log {logged}")

        changes = stage_changes(read(args.netlists[0]), read(args.netlists[1]))
        if changes:
            raise FigureError("the flow changed the phase stage: " + "; ".join(changes))

        corners = []
        for path in args.sta_logs:
            try:
                corners.append(sta_figures(read(path)))
            except FigureError as error:
                raise FigureError(f"{path}: {error}") from error
        libraries = [liberty for liberty, *_ in corners]
        if len(set(libraries)) != len(libraries):
            raise FigureError(f"one Liberty read twice: {libraries}")
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for liberty, setup, hold, drive in corners:
        print(f"{liberty}: setup {setup:.3f} ns, hold {hold:.3f} ns, {drive} slew and capacitance violations")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup for _, setup, _, _ in corners):.4f}")
    print(f"hold_slack_ns = {min(hold for _, _, hold, _ in corners):.4f}")
    print(f"drive_violations = {sum(drive for *_, drive in corners)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
