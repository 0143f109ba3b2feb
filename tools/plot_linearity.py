#!/usr/bin/env python3
"""DNL and INL of the model's long ramp at its worst run, from model bench logs."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")


def read_log(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    dnl = [figures.get(f"dnl_{code}_lsb") for code in range(1, 7)]
    inl = [figures.get(f"inl_{k}_lsb") for k in range(1, 8)]
    if None in dnl or None in inl or "dnl_lsb" not in figures:
        raise ValueError(f"{path}: no DNL and INL of every code")
    return figures["dnl_lsb"], dnl, inl


def worst(paths):
    """The log with the largest DNL, as (path, dnl, inl)."""
    runs = [(read_log(path), path) for path in paths]
    if not runs:
        raise ValueError("no model bench logs given")
    (_, dnl, inl), path = max(runs, key=lambda run: run[0][0])
    return path, dnl, inl


def plot(dnl, inl, title, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    top.bar(range(1, 7), dnl, color="tab:blue")
    top.set_ylabel("DNL (LSB)")
    top.axhline(0, color="black", linewidth=0.5)
    bottom.plot(range(1, 8), inl, "o-", color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code (DNL) / threshold (INL)")
    bottom.axhline(0, color="black", linewidth=0.5)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="command.log of model bench runs")
    parser.add_argument("-o", "--output", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    try:
        path, dnl, inl = worst(args.logs)
    except (OSError, ValueError) as problem:
        sys.exit(f"plot_linearity: {problem}")
    run = Path(path).parent.name
    plot(dnl, inl, f"model long ramp, worst run ({run})", args.output)
    print(f"{args.output}: {run}")


if __name__ == "__main__":
    main()
