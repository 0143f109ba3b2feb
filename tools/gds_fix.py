#!/usr/bin/env python3
"""Add the marker layers that Magic leaves out of an SG13G2 GDS."""

import argparse

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    # Magic draws each rppd's pSD exactly where the kit's PCell puts
    # EXTBlock (0.18 um around the poly), so the pSD is copied
    psd = layout.find_layer(*PSD)
    if psd is None:
        return 0
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        # cells read back from a fixed GDS have their marker already
        if not cell.shapes(extblock).is_empty():
            continue
        for shape in cell.shapes(psd).each():
            cell.shapes(extblock).insert(shape)
            count += 1
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", help="default: rewrite in place")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    count = add_extblock(layout)
    layout.write(args.output or args.gds)
    print(f"{args.gds}: EXTBlock on {count} rppd shapes")


if __name__ == "__main__":
    main()
