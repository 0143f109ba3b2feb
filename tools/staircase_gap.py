#!/usr/bin/env python3
"""Thresholds of the whole converter beside the threshold rig's, and their largest gap."""

import argparse
import glob
import os
import re
import sys

COUNT = 7
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class RunError(Exception):
    pass


def figures(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise RunError(f"{path}: {name} = {value} is not a number") from None
    return values


def converter_errors(folder, corner):
    errors = []
    for number in range(1, COUNT + 1):
        runs = sorted(glob.glob(os.path.join(folder, f"{corner}_number_{number}")) +
                      glob.glob(os.path.join(folder, f"{corner}_number_{number}.0")))
        if len(runs) != 1:
            raise RunError(f"{folder}: {len(runs)} runs of threshold {number} at {corner}")
        values = figures(os.path.join(runs[0], "post.log"))
        if "error_mv" not in values:
            raise RunError(f"{runs[0]}/post.log: no error_mv")
        errors.append(values["error_mv"])
    return errors


def rig_errors(folder, corner):
    path = os.path.join(folder, corner, "run.log")
    values = figures(path)
    missing = [f"t{number}_mv" for number in range(1, COUNT + 1) if f"t{number}_mv" not in values]
    if missing:
        raise RunError(f"{path}: no {' '.join(missing)}")
    return [values[f"t{number}_mv"] for number in range(1, COUNT + 1)]


def compare(converter_folder, rig_folder, corners):
    rows = []
    for corner in corners:
        converter = converter_errors(converter_folder, corner)
        rig = rig_errors(rig_folder, corner)
        for number, (own, alone) in enumerate(zip(converter, rig), 1):
            rows.append((corner, number, own, alone, own - alone))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("converter", help="run folder of the staircase bench (spec/staircase)")
    parser.add_argument("rig", help="run folder of the thresholds bench without mismatch (spec/thresholds)")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    options = parser.parse_args(argv)
    try:
        rows = compare(options.converter, options.rig, options.corners.split(","))
    except RunError as error:
        print(f"staircase_gap: {error}", file=sys.stderr)
        return 1
    print("corner   threshold  converter_mv  rig_mv  gap_mv")
    for corner, number, own, alone, gap in rows:
        print(f"{corner:<8} t{number:<9} {own:>12.3f} {alone:>7.3f} {gap:>7.3f}")
    corner, number, _, _, gap = max(rows, key=lambda row: abs(row[4]))
    print(f"largest gap: t{number} at {corner}")
    print(f"largest_gap_mv = {abs(gap):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
