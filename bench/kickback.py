#!/usr/bin/env python3
"""Input kickback of the converter from a held source: disturbance at vin, charge and codes."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ramp_codes import BenchError, crossings, read_code, read_waves, thresholds, valid_pulses  # noqa: E402

NAMES = ["vs", "vin", "i(vi)", "code2", "code1", "code0", "valid", "xadc.ph_o", "xadc.ph_l"]


# Time spans

def conversion_spans(first, period, count):
    return [(first + index * period, first + (index + 1) * period) for index in range(count)]


def check_covered(waves, spans):
    time = waves["time"]
    if spans[0][0] < time[0] or spans[-1][1] > time[-1]:
        raise BenchError(f"conversions from {spans[0][0] * 1e9:.1f} to {spans[-1][1] * 1e9:.1f} ns "
                         f"run outside the data, {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns")


def integral(time, signal, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


# Figures

def kick(waves, start, end):
    # largest |v(vin) - v(vs)| and its instant
    time = waves["time"]
    inside = np.flatnonzero((time >= start) & (time <= end))
    difference = np.abs(waves["vin"] - waves["vs"])[inside]
    place = inside[int(np.argmax(difference))]
    return float(difference.max()), float(time[place])


def charges(waves, spans):
    # ngspice counts source current into the positive terminal, so the charge
    # drawn from the source into vin is minus its integral
    return [-integral(waves["time"], waves["i(vi)"], start, end) for start, end in spans]


def mean_shift(waves, spans):
    start, end = spans[0][0], spans[-1][1]
    return integral(waves["time"], waves["vin"] - waves["vs"], start, end) / (end - start)


def residuals(waves, spans, vdd, ahead):
    # vin against the source just ahead of the edges that sample it, ph_o falling
    # and ph_l rising; at the edges themselves vin is already kicked by them
    time = waves["time"]
    error = waves["vin"] - waves["vs"]
    _, store = crossings(time, waves["xadc.ph_o"], vdd / 2)
    latch, _ = crossings(time, waves["xadc.ph_l"], vdd / 2)
    start, end = spans[0][0], spans[-1][1]
    values = []
    for name, edges in (("falling edges of ph_o", store), ("rising edges of ph_l", latch)):
        edges = edges[(edges >= start) & (edges < end)]
        if len(edges) != len(spans):
            raise BenchError(f"{len(edges)} {name} from {start * 1e9:.1f} to {end * 1e9:.1f} ns, "
                             f"one per conversion expected ({len(spans)})")
        values += [float(value) for value in np.interp(edges - ahead, time, error)]
    return values


def worst(values):
    return max(values, key=abs)


def read_codes(waves, vdd, lead, bits):
    pulses = valid_pulses(waves, vdd)
    if not pulses:
        raise BenchError("no valid pulse: v(valid) never rises above vdd/2 and falls again")
    codes = []
    for rise, fall in pulses:
        decision = rise - lead
        if decision < waves["time"][0]:
            raise BenchError(f"decision instant {decision * 1e9:.3f} ns lies before the data")
        source = float(np.interp(decision, waves["time"], waves["vs"]))
        codes.append((source, read_code(waves, (rise + fall) / 2, vdd, bits)))
    return codes


def judged_code(source, edges, guard):
    # ideal code, or None closer than guard to a threshold; micro-volt rounding
    # keeps an input exactly guard away judged
    nearest = float(np.min(np.abs(edges - source)))
    if round(nearest, 6) < round(guard, 6):
        return None
    return int(np.sum(edges < source))


# Report

def measure(path, vdd, first, period, conversions, lead, ahead=1e-9, window=(0.568, 0.632),
            bits=3, guard=2e-3):
    waves = read_waves(path, NAMES)
    spans = conversion_spans(first, period, conversions)
    check_covered(waves, spans)

    peak, instant = kick(waves, spans[0][0], spans[-1][1])
    charge = charges(waves, spans)
    mean_charge = sum(charge) / len(charge)
    residual = worst(residuals(waves, spans, vdd, ahead))

    codes = read_codes(waves, vdd, lead, bits)
    edges = thresholds(window, bits)
    lines = [
        "charge per conversion (pC): " + " ".join(f"{value * 1e12:.5f}" for value in charge),
        "codes: " + " ".join(str(code) for _, code in codes),
        f"kick_mv = {peak * 1e3:.4g}",
        f"kick_at_ns = {instant * 1e9:.6g}",
        f"charge_pc = {mean_charge * 1e12:.4g}",
        f"current_ua = {mean_charge / period * 1e6:.4g}",
        f"shift_mv = {mean_shift(waves, spans) * 1e3:.4g}",
        f"residual_mv = {residual * 1e3:.4g}",
    ]
    expected = [judged_code(source, edges, guard) for source, _ in codes]
    if any(code is None for code in expected):
        source = codes[expected.index(None)][0]
        lines.append(f"codes not judged: the source, {source:.4f} V, lies within "
                     f"{guard * 1e3:g} mV of a threshold")
    else:
        wrong = sum(1 for (_, code), ideal in zip(codes, expected) if code != ideal)
        lines.append(f"expected code: {expected[0]}" if len(set(expected)) == 1
                     else "expected codes: " + " ".join(map(str, expected)))
        lines.append(f"wrong_codes = {wrong}")
    lines.append(f"conversions = {len(codes)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Input kickback of the converter from a held source, read from ngspice wrdata.")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--first", type=float, required=True,
                        help="start of the first conversion measured, s")
    parser.add_argument("--period", type=float, required=True, help="conversion period, s")
    parser.add_argument("--conversions", type=int, required=True, help="conversions measured")
    parser.add_argument("--lead", type=float, required=True,
                        help="decision instant before the valid rising edge, s")
    parser.add_argument("--ahead", type=float, default=1e-9,
                        help="residual read this long before ph_o falls and ph_l rises, s")
    parser.add_argument("--window", type=float, nargs=2, default=(0.568, 0.632),
                        metavar=("BOTTOM", "TOP"), help="ladder ends, V")
    parser.add_argument("--bits", type=int, default=3)
    parser.add_argument("--guard", type=float, default=2e-3,
                        help="codes are judged only this far or further from a threshold, V")
    options = parser.parse_args(argv)
    if not options.vdd > 0:
        parser.error("--vdd must be positive")
    if not (math.isfinite(options.first) and options.first >= 0):
        parser.error("--first must be zero or positive")
    if not (math.isfinite(options.period) and options.period > 0):
        parser.error("--period must be positive")
    if options.conversions < 1:
        parser.error("--conversions must be at least 1")
    if not math.isfinite(options.lead):
        parser.error("--lead must be finite")
    if not (math.isfinite(options.ahead) and options.ahead >= 0):
        parser.error("--ahead must be zero or positive")
    if not options.window[1] > options.window[0]:
        parser.error("--window top must be above bottom")
    if not 1 <= options.bits <= 16:
        parser.error("--bits must be 1 to 16")
    if not options.guard >= 0:
        parser.error("--guard must be zero or positive")

    try:
        report = measure(options.file, options.vdd, options.first, options.period,
                         options.conversions, options.lead, options.ahead, tuple(options.window),
                         options.bits, options.guard)
    except BenchError as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
