#!/usr/bin/env python3
"""Phase glitches around asynchronous resets, and the bypass margin as auto-zero starts."""

import argparse
import sys

import numpy as np

from ramp_codes import BenchError, crossings, read_waves

PHASES = ["ph_b", "ph_l", "ph_e", "ph_g", "ph_o", "ph_a", "byp"]
RESET_LEVELS = {"ph_b": 0, "ph_l": 0, "ph_e": 0, "ph_g": 1, "ph_o": 1, "ph_a": 1, "byp": 0}
DELAYED = "phases_ph_b_delayed"
NEAR = 5e-9  # a bypass turn-on and its ph_b_delayed fall lie this close, s


def columns(path):
    try:
        with open(path) as file:
            header = file.readline().split()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    return [name.lower()[2:-1] if name.lower().startswith("v(") else name.lower() for name in header]


def locate(header, name, path):
    """The column of a net, given at the top level or inside instances (xadc.ph_b)."""
    found = [column for column in header if column == name or column.endswith("." + name)]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} columns name net {name}, 1 expected")
    return found[0]


def rails(signal, vdd):
    """-1 below 10 % of vdd, +1 above 90 %, 0 between."""
    return np.where(signal < 0.1 * vdd, -1, np.where(signal > 0.9 * vdd, 1, 0))


def window(time, signal, start, end):
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, signal)
    return np.concatenate(([edges[0]], signal[inside], [edges[1]]))


def count_glitches(samples, vdd):
    """Excursions from a rail beyond the one change from the first rail to the last.

    A pulse, a runt or a dip counts once. Returns (glitches, last rail); a window
    that starts or ends between the rails counts one more for each such end.
    """
    levels = rails(samples, vdd)
    visited = levels[levels != 0]
    if not len(visited):
        return 1, 0
    leaving = int(np.count_nonzero((levels[:-1] != 0) & (levels[1:] != levels[:-1])))
    extra = leaving - int(visited[0] != visited[-1])
    return (extra + 1) // 2 + int(levels[0] == 0) + int(levels[-1] == 0), int(levels[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file with time, rst_n, clk, the phases and ph_b_delayed")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--resets", type=int, required=True, help="reset pulses the deck applies")
    parser.add_argument("--bypass-events", type=int, required=True,
                        help="turn-ons of the bypass the deck makes outside reset")
    args = parser.parse_args(argv)

    try:
        if not 0.5 < args.vdd < 2.0:
            raise BenchError(f"vdd of {args.vdd} V is not a supply of this kit")
        header = columns(args.data)
        names = {name: locate(header, name, args.data) for name in ["rst_n", "clk", DELAYED] + PHASES}
        waves = read_waves(args.data, list(names.values()))
        time = waves["time"]
        wave = {name: waves[column] for name, column in names.items()}
        half = args.vdd / 2

        # reset windows: assertion to release, then release to the next rising clock edge
        releases, asserts = crossings(time, wave["rst_n"], half)
        clock_rises = crossings(time, wave["clk"], half)[0]
        if len(asserts) != args.resets:
            raise BenchError(f"{len(asserts)} reset pulses in the data, {args.resets} expected")
        glitches = wrong = 0
        bump, bumped = 0.0, ""

        def quiet(name, samples, at):
            # largest move towards the other rail of a phase that starts and ends on one
            nonlocal bump, bumped
            levels = rails(samples[[0, -1]], args.vdd)
            if levels[0] == levels[-1] != 0:
                size = float((levels[0] * (samples[0] - samples)).max())
                if size > bump:
                    bump, bumped = size, f"{name} at {at * 1e9:.3f} ns"

        for assert_at in asserts:
            later = releases[releases > assert_at]
            if not len(later):
                raise BenchError(f"reset asserted at {assert_at * 1e9:.3f} ns is never released")
            release = later[0]
            for name in PHASES:
                samples = window(time, wave[name], assert_at, release)
                quiet(name, samples, assert_at)
                found, last = count_glitches(samples, args.vdd)
                level = 1 if RESET_LEVELS[name] else -1
                if found:
                    print(f"{name}: {found} glitches after reset at {assert_at * 1e9:.3f} ns")
                if last != level:
                    print(f"{name}: not at its reset level at {release * 1e9:.3f} ns")
                glitches += found
                wrong += last != level
        for release in releases:
            following = clock_rises[clock_rises > release]
            if not len(following):
                raise BenchError(f"no clock edge after the release at {release * 1e9:.3f} ns")
            for name in PHASES:
                samples = window(time, wave[name], release, following[0])
                quiet(name, samples, release)
                found, last = count_glitches(samples, args.vdd)
                changed = int(rails(samples[:1], args.vdd)[0] != last)
                if found + changed:
                    print(f"{name}: moves after the release at {release * 1e9:.3f} ns")
                glitches += found + changed

        # ph_b and ph_a high together
        both = (wave["ph_b"] > half) & (wave["ph_a"] > half)
        overlaps = int(np.count_nonzero(both[1:] & ~both[:-1]) + both[0])

        # bypass turning on outside reset: ph_b_delayed must fall after byp rises
        margins, peaks = [], []
        delayed_falls = crossings(time, wave[DELAYED], half)[1]
        for rise in crossings(time, wave["byp"], half)[0]:
            if np.interp(rise, time, wave["rst_n"]) < half:
                continue
            falls = delayed_falls[np.abs(delayed_falls - rise) < NEAR]
            if len(falls) != 1:
                raise BenchError(f"{len(falls)} falls of ph_b_delayed within 5 ns "
                                 f"of byp rising at {rise * 1e9:.3f} ns, 1 expected")
            margins.append(falls[0] - rise)
            start, end = min(rise, falls[0]) - 1e-9, max(rise, falls[0]) + 2e-9
            peaks.append(window(time, wave["ph_o"], start, end).max())
        if len(margins) != args.bypass_events:
            raise BenchError(f"{len(margins)} bypass turn-ons in the data, {args.bypass_events} expected")
    except BenchError as error:
        print(f"reset_phases: {error}", file=sys.stderr)
        return 1

    print(f"largest quiet-phase move: {bumped or 'none'}")
    print(f"resets = {len(asserts)}")
    print(f"glitches = {glitches}")
    print(f"largest_bump_mv = {bump * 1e3:.1f}")
    print(f"wrong_levels = {wrong}")
    print(f"overlaps = {overlaps}")
    print(f"bypass_events = {len(margins)}")
    if margins:
        print(f"bypass_margin_ns = {min(margins) * 1e9:.3f}")
        print(f"ph_o_peak_mv = {max(peaks) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
