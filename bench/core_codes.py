#!/usr/bin/env python3
"""Codes of the converter at its code centres and a little either side of each threshold."""

import argparse
import sys

import numpy as np

from ramp_codes import (BenchError, add_converter_arguments, check_converter_arguments,
                        read_conversions, read_waves, step_size, thresholds)


def centre_of(value, window, bits):
    # the code whose centre lies within an eighth of an LSB, else None
    lsb = step_size(window, bits)
    code = round((value - window[0]) / lsb - 0.5)
    centre = window[0] + lsb * (code + 0.5)
    if 0 <= code < 2**bits and abs(value - centre) <= lsb / 8:
        return code
    return None


def near_threshold(value, window, bits, near):
    # (threshold number, code expected) for an input near +-near from a threshold
    lsb = step_size(window, bits)
    edges = thresholds(window, bits)
    number = int(np.argmin(np.abs(edges - value)))
    offset = value - edges[number]
    if abs(abs(offset) - near) > lsb / 8:
        return None
    return number + 1, number + 1 if offset > 0 else number


def judge(conversions, window, bits, near):
    wrong_centres = set()
    centres_seen = set()
    flips = []
    sides_seen = set()
    for index, conversion in enumerate(conversions):
        code = centre_of(conversion.input, window, bits)
        if code is not None:
            centres_seen.add(code)
            if conversion.code != code:
                wrong_centres.add(code)
            continue
        if near is None:
            continue
        found = near_threshold(conversion.input, window, bits, near)
        if found is None:
            continue
        number, expected = found
        sides_seen.add((number, expected == number))
        if conversion.code != expected:
            flips.append(index)

    unseen = sorted(set(range(2**bits)) - centres_seen)
    if unseen:
        raise BenchError("no conversion at the centre of code " + " ".join(map(str, unseen)))
    if near is not None:
        missing_sides = [f"{number}{'+' if above else '-'}"
                         for number in range(1, 2**bits) for above in (False, True)
                         if (number, above) not in sides_seen]
        if missing_sides:
            raise BenchError(f"no conversion {near * 1e3:g} mV from threshold "
                             + " ".join(missing_sides))
    return sorted(wrong_centres), flips


def staircase_threshold(conversions, number, window, bits):
    # midway between the highest input still below threshold number and the lowest above
    ideal = thresholds(window, bits)[number - 1]
    below = [c.input for c in conversions if c.code == number - 1]
    above = [c.input for c in conversions if c.code == number]
    others = sorted({c.code for c in conversions} - {number - 1, number})
    if others:
        raise BenchError(f"codes {' '.join(map(str, others))} on a staircase around "
                         f"threshold {number}, which gives only {number - 1} and {number}")
    if not below or not above:
        side = "below" if not below else "above"
        raise BenchError(f"no conversion decided {side} threshold {number}: it lies "
                         "outside the staircase")
    if max(below) > min(above):
        raise BenchError(f"threshold {number} not monotonic: code {number - 1} at "
                         f"{max(below) * 1e3:.2f} mV above code {number} at {min(above) * 1e3:.2f} mV")
    found = (max(below) + min(above)) / 2
    return found, found - ideal


def measure(path, vdd, lead, window, bits, near, staircase=None):
    names = ["vin"] + [f"code{bit}" for bit in reversed(range(bits))] + ["valid"]
    conversions = read_conversions(read_waves(path, names), vdd, lead, bits)
    if staircase is not None:
        found, error = staircase_threshold(conversions, staircase, window, bits)
        return "\n".join([
            "codes: " + " ".join(str(conversion.code) for conversion in conversions),
            f"threshold_mv = {found * 1e3:.3f}",
            f"error_mv = {error * 1e3:.3f}",
            f"conversions = {len(conversions)}",
        ])
    wrong_centres, flips = judge(conversions, window, bits, near)
    lines = [
        "codes: " + " ".join(str(conversion.code) for conversion in conversions),
        "wrong at centres of codes: " + (" ".join(map(str, wrong_centres)) or "none"),
        f"missing_codes = {len(wrong_centres)}",
    ]
    if near is not None:
        lines += [
            "flipped at conversions: " + (" ".join(str(index + 1) for index in flips) or "none"),
            f"threshold_flips = {len(flips)}",
        ]
    lines.append(f"conversions = {len(conversions)}")
    return "\n".join(lines)


def threshold_number(text):
    # signoff passes a swept parameter as 4 or 4.0
    value = float(text)
    if not value.is_integer():
        raise argparse.ArgumentTypeError(f"not a whole number: {text}")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    add_converter_arguments(parser)
    parser.add_argument("--near", type=float, help="distance from each threshold, V")
    parser.add_argument("--staircase", type=threshold_number, metavar="NUMBER",
                        help="find threshold NUMBER (1 is the lowest) from a rising staircase")
    options = parser.parse_args(argv)
    check_converter_arguments(parser, options)
    if options.staircase is not None and not 1 <= options.staircase < 2**options.bits:
        parser.error(f"--staircase must be 1 to {2**options.bits - 1}")
    if options.staircase is not None and options.near is not None:
        parser.error("--staircase and --near exclude each other")
    lsb = step_size(tuple(options.window), options.bits)
    if options.near is not None and not lsb / 8 < options.near <= lsb / 4:
        parser.error(f"--near must lie above an eighth of an LSB and at most a quarter "
                     f"({lsb / 8 * 1e3:g} to {lsb / 4 * 1e3:g} mV)")

    try:
        report = measure(options.file, options.vdd, options.lead, tuple(options.window),
                         options.bits, options.near, options.staircase)
    except BenchError as error:
        print(f"core_codes: {error}", file=sys.stderr)
        return 1
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
