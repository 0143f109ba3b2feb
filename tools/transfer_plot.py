#!/usr/bin/env python3
"""Transfer of the whole converter around its window, from the ramp bench's ramp.dat."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import ramp_codes  # noqa: E402


def transitions(conversions, window, bits):
    # Each threshold lies between the highest input that gave a lower code and the
    # lowest input that gave its code or above. None where either side is absent,
    # and the pair as found where they overlap (a reversal).
    ideal = ramp_codes.thresholds(window, bits)
    found = []
    for number, level in enumerate(ideal, 1):
        below = [item.input for item in conversions if item.code < number]
        above = [item.input for item in conversions if item.code >= number]
        if not below or not above:
            found.append((number, float(level), None, None))
        else:
            found.append((number, float(level), max(below), min(above)))
    return found


def report(conversions, window, bits):
    lines = ["conversion vin_mv code ideal_code"]
    for place, item in enumerate(conversions, 1):
        ideal = int(sum(item.input > level for level in ramp_codes.thresholds(window, bits)))
        lines.append(f"{place} {item.input * 1e3:.2f} {item.code} {ideal}")
    lines.append("")
    lines.append("threshold ideal_mv below_mv above_mv")
    for number, level, below, above in transitions(conversions, window, bits):
        if below is None:
            lines.append(f"t{number} {level * 1e3:.2f} - -")
        else:
            note = "" if below < above else " overlap"
            lines.append(f"t{number} {level * 1e3:.2f} {below * 1e3:.2f} {above * 1e3:.2f}{note}")
    return "\n".join(lines)


def plot(conversions, window, bits, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    lsb = ramp_codes.step_size(window, bits)
    levels = ramp_codes.thresholds(window, bits)
    low = min(window[0] - lsb, min(item.input for item in conversions))
    high = max(window[1] + lsb, max(item.input for item in conversions))
    edges = [low] + [float(level) for level in levels] + [high]
    steps_x = [value * 1e3 for value in edges]
    steps_y = list(range(2**bits)) + [2**bits - 1]

    figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.step(steps_x, steps_y, where="post", color="0.55", linewidth=1.2, label="ideal")
    axes.plot([item.input * 1e3 for item in conversions], [item.code for item in conversions],
              linestyle="none", marker="o", markersize=4, label="converter")
    axes.set_xlim(low * 1e3, high * 1e3)
    axes.set_yticks(range(2**bits))
    axes.set_xlabel("vin at the decision (mV)")
    axes.set_ylabel("code")
    axes.set_title(title, fontsize=10)
    axes.grid(color="0.9")
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(png, metadata={
        "Description": "drawn by tools/transfer_plot.py from a ramp bench ramp.dat"})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="ramp.dat of a ramp bench run")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--lead", type=float, required=True,
                        help="decision instant before the valid rising edge, s")
    parser.add_argument("--window", type=float, nargs=2, default=(0.568, 0.632),
                        metavar=("BOTTOM", "TOP"), help="ladder ends, V")
    parser.add_argument("--bits", type=int, default=3)
    parser.add_argument("--png", help="write the plot here")
    parser.add_argument("--title", default="")
    options = parser.parse_args(argv)
    if not options.vdd > 0:
        parser.error("--vdd must be positive")
    if not math.isfinite(options.lead):
        parser.error("--lead must be finite")
    if not options.window[1] > options.window[0]:
        parser.error("--window top must be above bottom")

    window = tuple(options.window)
    names = ["vin"] + [f"code{bit}" for bit in reversed(range(options.bits))] + ["valid"]
    try:
        waves = ramp_codes.read_waves(options.file, names)
        conversions = ramp_codes.read_conversions(waves, options.vdd, options.lead, options.bits)
    except ramp_codes.BenchError as error:
        print(f"transfer_plot: {error}", file=sys.stderr)
        return 1
    print(report(conversions, window, options.bits))
    if options.png:
        plot(conversions, window, options.bits, options.png, options.title)
        print(f"{options.png}: {Path(options.png).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
