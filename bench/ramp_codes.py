#!/usr/bin/env python3
"""Missing codes and reversals of the converter along a slow rising ramp."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np


class BenchError(Exception):
    pass


@dataclass
class Conversion:
    edge: float  # valid rising edge, s
    input: float  # vin at the decision instant, V
    code: int


# Waveforms

def vector_name(name):
    # v(vin), V(VIN) and vin all name node vin
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def read_waves(path, names):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = [vector_name(name) for name in lines[0][1]]
    if header[0] != "time":
        raise BenchError(f"{path}: first column is {lines[0][1][0]!r}, not time; "
                         "write it with set wr_singlescale and set wr_vecnames")
    places = {}
    for name in names:
        found = [place for place, column in enumerate(header) if column == name]
        if not found:
            raise BenchError(f"{path}: no column v({name}) in the header")
        if len(found) > 1:
            raise BenchError(f"{path}: column v({name}) appears {len(found)} times")
        places[name] = found[0]

    rows, numbers = [], []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise BenchError(f"{path} line {number}: {len(fields)} values "
                             f"for {len(header)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number}: not a number "
                             f"in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path} line {number}: value not finite")
        rows.append(row)
        numbers.append(number)
    if len(rows) < 2:
        raise BenchError(f"{path}: only {len(rows)} data row{'' if len(rows) == 1 else 's'}, "
                         "at least 2 needed")

    data = np.array(rows)
    time = data[:, 0]
    step = np.diff(time)
    if (step < 0).any():
        number = numbers[int(np.argmax(step < 0)) + 1]
        raise BenchError(f"{path} line {number}: time runs backwards")
    # ngspice may repeat a time point; keep the last row of each
    last = np.append(step > 0, True)
    if last.sum() < 2:
        raise BenchError(f"{path}: fewer than 2 distinct time points")
    waves = {name: data[last, place] for name, place in places.items()}
    waves["time"] = time[last]
    return waves


def crossings(time, signal, level):
    # instants where signal passes level, rising and falling
    high = signal > level
    before = np.flatnonzero(high[1:] != high[:-1])
    after = before + 1
    fraction = (level - signal[before]) / (signal[after] - signal[before])
    instants = time[before] + fraction * (time[after] - time[before])
    rising = high[after]
    return instants[rising], instants[~rising]


def valid_pulses(waves, vdd):
    rises, falls = crossings(waves["time"], waves["valid"], vdd / 2)
    following = np.searchsorted(falls, rises, side="right")
    complete = following < len(falls)
    if not complete.all():
        print("warning: the last valid pulse runs past the end of the data and is not read",
              file=sys.stderr)
    return list(zip(rises[complete], falls[following[complete]]))


# Conversions

def read_code(waves, instant, vdd, bits):
    code = 0
    for bit in reversed(range(bits)):
        level = float(np.interp(instant, waves["time"], waves[f"code{bit}"]))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise BenchError(f"v(code{bit}) undecided at {instant * 1e9:.3f} ns: "
                             f"{level:.3f} V lies between 10 % and 90 % of vdd")
        code |= int(level > vdd / 2) << bit
    return code


def read_conversions(waves, vdd, lead, bits):
    # each valid rising edge marks one code, read at the middle of its pulse
    pulses = valid_pulses(waves, vdd)
    if not pulses:
        raise BenchError("no valid pulse: v(valid) never rises above vdd/2 and falls again")
    time = waves["time"]
    conversions = []
    for rise, fall in pulses:
        decision = rise - lead
        if not time[0] <= decision <= time[-1]:
            raise BenchError(f"decision instant {decision * 1e9:.3f} ns, the valid edge "
                             f"at {rise * 1e9:.3f} ns less the lead, lies outside the data")
        conversions.append(Conversion(
            edge=float(rise),
            input=float(np.interp(decision, time, waves["vin"])),
            code=read_code(waves, (rise + fall) / 2, vdd, bits),
        ))
    return conversions


# Ideal converter

def step_size(window, bits):
    bottom, top = window
    return (top - bottom) / 2**bits


def thresholds(window, bits):
    return window[0] + step_size(window, bits) * np.arange(1, 2**bits)


def centre(window, bits, code):
    return window[0] + step_size(window, bits) * (code + 0.5)


def centre_code(value, window, bits):
    # the code whose centre lies within a quarter LSB, else None
    lsb = step_size(window, bits)
    code = round((value - window[0]) / lsb - 0.5)
    if 0 <= code < 2**bits and abs(value - centre(window, bits, code)) <= lsb / 4:
        return code
    return None


# Figures

def centre_errors(conversions, window, bits):
    # codes expected at centres that came out wrong
    expected = [centre_code(conversion.input, window, bits) for conversion in conversions]
    return [code for code, conversion in zip(expected, conversions)
            if code is not None and conversion.code != code]


def expected_code(value, window, bits):
    # the ideal code, or None within a quarter LSB of a threshold
    edges = thresholds(window, bits)
    if np.min(np.abs(edges - value)) < step_size(window, bits) / 4:
        return None
    return int(np.sum(edges < value))


def wrong_codes(conversions, window, bits):
    expected = [expected_code(conversion.input, window, bits) for conversion in conversions]
    return [index for index, (code, conversion) in enumerate(zip(expected, conversions))
            if code is not None and conversion.code != code]


def missing_codes(conversions, window, bits):
    produced = {conversion.code for conversion in conversions}
    wrong = set(centre_errors(conversions, window, bits))
    return [code for code in range(2**bits) if code not in produced or code in wrong]


def reversals(conversions):
    codes = [conversion.code for conversion in conversions]
    return sum(1 for before, after in zip(codes, codes[1:]) if after < before)


def check_ramp(conversions, window, bits):
    first, last = conversions[0].input, conversions[-1].input
    if not last > first:
        raise BenchError(f"ramp not rising: v(vin) at the last conversion, {last:.4f} V, "
                         f"is not above the first, {first:.4f} V")
    edges = thresholds(window, bits)
    inputs = [conversion.input for conversion in conversions]
    if not min(inputs) < edges[0]:
        raise BenchError(f"input never below the first threshold {edges[0]:.4f} V "
                         f"(lowest {min(inputs):.4f} V): missing codes would be meaningless")
    if not max(inputs) > edges[-1]:
        raise BenchError(f"input never above the last threshold {edges[-1]:.4f} V "
                         f"(highest {max(inputs):.4f} V): missing codes would be meaningless")


def measure(path, vdd, lead, window, bits, held=False):
    names = ["vin"] + [f"code{bit}" for bit in reversed(range(bits))] + ["valid"]
    conversions = read_conversions(read_waves(path, names), vdd, lead, bits)
    if held:
        wrong = wrong_codes(conversions, window, bits)
        return "\n".join([
            "codes: " + " ".join(str(conversion.code) for conversion in conversions),
            "wrong at conversions: " + (" ".join(str(index + 1) for index in wrong) or "none"),
            f"wrong_codes = {len(wrong)}",
            f"conversions = {len(conversions)}",
        ])
    check_ramp(conversions, window, bits)
    missing = missing_codes(conversions, window, bits)
    lines = [
        "codes: " + " ".join(str(conversion.code) for conversion in conversions),
        "missing: " + (" ".join(map(str, missing)) or "none"),
        f"missing_codes = {len(missing)}",
        f"reversals = {reversals(conversions)}",
        f"conversions = {len(conversions)}",
        f"centre_errors = {len(centre_errors(conversions, window, bits))}",
        f"first_valid_ns = {conversions[0].edge * 1e9:.6g}",
    ]
    return "\n".join(lines)


def add_converter_arguments(parser):
    parser.add_argument("file", help="ngspice wrdata of v(vin), v(code2..0) and v(valid)")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--lead", type=float, required=True,
                        help="decision instant before the valid rising edge, s")
    parser.add_argument("--window", type=float, nargs=2, default=(0.568, 0.632),
                        metavar=("BOTTOM", "TOP"), help="ladder ends, V")
    parser.add_argument("--bits", type=int, default=3)


def check_converter_arguments(parser, options):
    if not options.vdd > 0:
        parser.error("--vdd must be positive")
    if not options.window[1] > options.window[0]:
        parser.error("--window top must be above bottom")
    if not 1 <= options.bits <= 16:
        parser.error("--bits must be 1 to 16")
    if not math.isfinite(options.lead):
        parser.error("--lead must be finite")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Missing codes and reversals of a converter ramp written by ngspice wrdata.")
    add_converter_arguments(parser)
    parser.add_argument("--held", action="store_true",
                        help="inputs held for each conversion, not a ramp: count wrong codes only")
    options = parser.parse_args(argv)
    check_converter_arguments(parser, options)

    try:
        report = measure(options.file, options.vdd, options.lead,
                         tuple(options.window), options.bits, options.held)
    except BenchError as error:
        print(f"ramp_codes: {error}", file=sys.stderr)
        return 1
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
