#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing of an SG13G2 GDS."""

import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
MIM = (36, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# conducting layers from the contact up, each touching the next
STACK = [
    ("Cont", CONT),
    ("Metal1", METALS["Metal1"]),
    ("Via1", (19, 0)),
    ("Metal2", METALS["Metal2"]),
    ("Via2", (29, 0)),
    ("Metal3", METALS["Metal3"]),
    ("Via3", (49, 0)),
    ("Metal4", METALS["Metal4"]),
    ("Via4", (66, 0)),
    ("Metal5", METALS["Metal5"]),
    ("TopVia1", (125, 0)),
    ("TopMetal1", (126, 0)),
    ("TopVia2", (133, 0)),
    ("TopMetal2", METALS["TopMetal2"]),
]
TEXT = 25
VSS = "vss"

TIE_REACH = 20.0
CIRCLE_POINTS = 256
LIST_LIMIT = 20

# rule, layer, line width above, parallel run above, min space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}), pick one with --top")
        top = tops[0]
    return layout, top


def subcircuit_name(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"cannot read netlist {path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            return words[1]
    raise LayoutError(f"netlist {path} has no .subckt")


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disc(radius):
    # Vertices on the circle, so the reach falls short of the radius by 1.5 nm at most between them.
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def top_labels(layout, top, layer):
    index = layout.find_layer(layer[0], TEXT)
    if index is None:
        return db.Texts()
    shapes = top.begin_shapes_rec(index)
    shapes.max_depth = 0
    return db.Texts(shapes)


def on_vss(layout, top, ties):
    # The substrate is left out, because through it every tie would reach vss, as it
    # does in the kit's LVS. Only the top cell's labels name nets, since the device cells'
    # own D, S and G labels would rename the nets they sit on.
    nets = db.LayoutToNetlist(top.name, layout.dbu)
    nets.register(ties, "ties")
    nets.connect(ties)
    below = ties
    for name, layer in STACK:
        shapes = region(layout, top, layer)
        if name == "TopVia1":
            # over MIM it lands on the capacitor's top plate, not on Metal5
            shapes -= region(layout, top, MIM)
        nets.register(shapes, name)
        nets.connect(shapes)
        nets.connect(below, shapes)
        if "Metal" in name:
            labels = top_labels(layout, top, layer)
            nets.register(labels, name + ".text")
            nets.connect(shapes, labels)
        below = shapes
    nets.extract_netlist()

    # a net with more than one label is named by all of them, comma-separated
    circuit = nets.netlist().circuit_by_name(top.name)
    grounds = [net for net in circuit.each_net() if VSS in (net.name or "").split(",")]
    if not grounds:
        raise LayoutError(f"cell {top.name} has no {VSS} label on a metal")
    found = db.Region()
    for net in grounds:
        found += nets.shapes_of_net(net, ties)
    return found.merged()


def latchup(layout, top):
    um = 1 / layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)

    # N+ and P+ in the substrate
    # Derived as the kit's deck does: the substrate is wherever neither NWell nor PWell:block
    # is, so drawn PWell adds nothing, and Activ under pSD is P+ even beneath nSD.
    well = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK) - well).merged()
    pplus = (activ & psd) - well

    # ties on vss and their reach
    pplus.merge()
    ties = on_vss(layout, top, pplus)
    floating = pplus.overlapping(region(layout, top, CONT)) - ties
    reach = ties.minkowski_sum(disc(TIE_REACH * um)).merged()

    return list(nplus.overlapping(nplus - reach).each()), list(floating.each())


def wide_spacing(layout, top):
    um = 1 / layout.dbu
    violations = []
    ind = region(layout, top, IND)
    for name, layer in METALS.items():
        metal = region(layout, top, layer).merged()
        if metal.is_empty():
            continue
        markers = db.Region()
        rules = []
        for rule, rule_layer, width, run, space in WIDE_RULES:
            if rule_layer != name:
                continue

            # TopMetal2 in IND is cut away before the width is judged, as the kit does
            half = round(width * um / 2)
            base = metal - ind if name == "TopMetal2" else metal
            wide = base.sized(-half).sized(half)
            narrow = metal - wide
            limit = round(space * um)
            longer = round(run * um) + 1

            # Narrow lines and wide lines are checked apart. A two-layer check of the whole
            # metal against its wide part misses a gap between two wide lines, because the
            # coincident metal edge shields it.
            pairs = narrow.separation_check(wide, limit, metrics=db.Metrics.Projection,
                                            min_projection=longer,
                                            zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
            pairs += wide.space_check(limit, metrics=db.Metrics.Projection, min_projection=longer)
            for pair in pairs.each():
                markers.insert(pair.polygon(0))
                rules.append((rule, pair))

        for marker in markers.merged().each():
            found = [(rule, pair) for rule, pair in rules if marker.touches(pair.polygon(0))]
            names = sorted({rule for rule, pair in found})
            closest = min(pair.distance() for rule, pair in found) * layout.dbu
            violations.append((name, names, closest, marker.bbox()))
    return violations


def where(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def report(lines, limit):
    for line in lines[:limit]:
        print(line)
    if len(lines) > limit:
        print(f"  and {len(lines) - limit} more")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    cell = parser.add_mutually_exclusive_group()
    cell.add_argument("--top", help="top cell, needed when the GDS has more than one")
    cell.add_argument("--netlist", help="SPICE netlist whose first subcircuit names the cell")
    args = parser.parse_args()

    try:
        top_name = subcircuit_name(args.netlist) if args.netlist else args.top
        layout, top = load(args.gds, top_name)
        lub, floating = latchup(layout, top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    wide = wide_spacing(layout, top)
    dbu = layout.dbu

    # counts, then where
    print(f"lub_violations = {len(lub)}")
    print(f"wide_spacing_violations = {len(wide)}")
    print(f"# cell {top.name}")
    report([f"LU.b N+ Activ partly beyond {TIE_REACH:g} um of any {VSS} tie, {where(area.bbox(), dbu)}"
            for area in lub], LIST_LIMIT)
    report([f"LU.b contacted p+ not on {VSS}, not counted as a tie, {where(tie.bbox(), dbu)}"
            for tie in floating], LIST_LIMIT)
    report([f"{'/'.join(names)} {name} space {closest:.3f} um at {where(box, dbu)}"
            for name, names, closest, box in wide], LIST_LIMIT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
