#!/usr/bin/env python3
"""Threshold errors of the seven slices at each corner, from signoff's run folders."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SLICES = 7
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_sample_(?P<sample>\d+))?$")
# a broken transient still lets the bisection print figures
BROKEN = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class RunError(Exception):
    pass


@dataclass
class Run:
    corner: str
    sample: int  # 0 without mismatch
    errors_mv: list  # t1 to t7, threshold - ideal

    @property
    def worst_mv(self):
        return max(self.errors_mv, key=abs)


# Run folders

def read_log(path, bench):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if BROKEN.search(line):
            raise RunError(f"{path} line {number}: ngspice failed: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise RunError(f"{path} line {number}: {name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{path} line {number}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise RunError(f"{path} line {number}: {name} printed twice with different values")
        figures[name] = value

    names = [f"t{k}_mv" for k in range(1, SLICES + 1)]
    missing = [name for name in names + ["error_mv"] if name not in figures]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}; is this a run of the {bench} bench?")
    errors = [figures[name] for name in names]
    worst = max(abs(value) for value in errors)
    if abs(worst - figures["error_mv"]) > 1e-6:
        raise RunError(f"{path}: error_mv = {figures['error_mv']:g} but the largest "
                       f"|t_mv| is {worst:g}")
    return errors


def read_runs(root, bench, wanted=None):
    # only the wanted corners' logs are read, so a run still going elsewhere does not stop us
    folder = Path(root) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"no folder {folder}: run the {bench} bench with signoff first")
    runs = []
    for place in sorted(folder.iterdir()):
        if not place.is_dir():
            continue
        match = FOLDER.match(place.name)
        if not match:
            raise RunError(f"{place}: not a corner or corner_sample_N folder")
        if wanted and match["corner"] not in wanted:
            continue
        sample = int(match["sample"]) if match["sample"] else 0
        runs.append(Run(match["corner"], sample, read_log(place / "run.log", bench)))
    if not runs:
        raise RunError(f"{folder} holds no run" + (f" at {', '.join(wanted)}" if wanted else ""))
    return runs


def corner_order(runs, wanted=None):
    found = list(dict.fromkeys(run.corner for run in runs))
    if wanted:
        absent = [corner for corner in wanted if corner not in found]
        if absent:
            raise RunError(f"no run at {', '.join(absent)}; found {', '.join(found)}")
        return list(wanted)
    return sorted(found, key=lambda corner: (corner != "tt", corner))


# Figures

def corner_summary(runs, corner):
    # worst |error| of the corner, where it is, and each slice's largest error by magnitude
    chosen = sorted((run for run in runs if run.corner == corner), key=lambda run: run.sample)
    worst = max(chosen, key=lambda run: abs(run.worst_mv))
    slice_worst = [max((run.errors_mv[k] for run in chosen), key=abs) for k in range(SLICES)]
    where = worst.errors_mv.index(worst.worst_mv) + 1
    return {
        "corner": corner,
        "samples": [run.sample for run in chosen],
        "worst_mv": abs(worst.worst_mv),
        "worst_sample": worst.sample,
        "worst_slice": where,
        "slice_worst_mv": slice_worst,
    }


def spread(runs, corner, limit=None):
    """Mean and standard deviation (n - 1) of every threshold error of a corner's samples, and
    how many standard deviations the nearer limit lies from the mean."""
    errors = [value for run in runs if run.corner == corner and run.sample > 0 for value in run.errors_mv]
    if len(errors) < 2:
        raise RunError(f"{corner}: fewer than two thresholds with mismatch")
    mean = sum(errors) / len(errors)
    deviation = math.sqrt(sum((value - mean) ** 2 for value in errors) / (len(errors) - 1))
    sigmas = (limit - abs(mean)) / deviation if limit and deviation > 0 else None
    return len(errors), mean, deviation, sigmas


def beside(runs, others, corners):
    """Each run's thresholds minus those of the other bench's run at the same corner and sample."""
    lines = ["corner sample " + " ".join(f"d{k}_mv" for k in range(1, SLICES + 1)) + " largest_mv"]
    for corner in corners:
        largest = 0.0
        for run in sorted((run for run in runs if run.corner == corner), key=lambda run: run.sample):
            match = [other for other in others if (other.corner, other.sample) == (run.corner, run.sample)]
            if not match:
                raise RunError(f"no run of the other bench at {corner} sample {run.sample}")
            differences = [mine - theirs for mine, theirs in zip(run.errors_mv, match[0].errors_mv)]
            biggest = max(differences, key=abs)
            largest = max(largest, abs(biggest))
            lines.append(f"{corner} {run.sample} " + " ".join(f"{value:+.2f}" for value in differences)
                         + f" {abs(biggest):.2f}")
        lines.append(f"{corner}: largest difference {largest:.2f} mV")
    return "\n".join(lines)


def table(runs, corners, limit=None):
    lines = ["corner sample " + " ".join(f"t{k}_mv" for k in range(1, SLICES + 1)) + " worst_mv"]
    for corner in corners:
        for run in sorted((run for run in runs if run.corner == corner), key=lambda run: run.sample):
            values = " ".join(f"{value:+.2f}" for value in run.errors_mv)
            lines.append(f"{corner} {run.sample} {values} {abs(run.worst_mv):.2f}")
    lines.append("")
    for corner in corners:
        summary = corner_summary(runs, corner)
        slices = " ".join(f"{value:+.2f}" for value in summary["slice_worst_mv"])
        lines.append(f"{corner}: worst {summary['worst_mv']:.2f} mV at t{summary['worst_slice']}, "
                     f"sample {summary['worst_sample']}, of {len(summary['samples'])} runs; "
                     f"largest per slice {slices}")
        if any(run.sample > 0 for run in runs if run.corner == corner):
            count, mean, deviation, sigmas = spread(runs, corner, limit)
            text = f"{corner}: {count} thresholds, mean {mean:+.3f} mV, standard deviation {deviation:.3f} mV"
            if sigmas is not None:
                text += f", limit {sigmas:.1f} standard deviations from the mean"
            lines.append(text)
    return "\n".join(lines)


# Plot

def plot(runs, corners, png, title, limit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    markers = ["o", "s", "^", "D", "v", "P", "X", "*"]
    figure, axes = pyplot.subplots(figsize=(6.4, 3.4), dpi=100)
    width = 0.6 / max(len(corners), 1)
    for place, corner in enumerate(corners):
        shift = (place - (len(corners) - 1) / 2) * width
        chosen = [run for run in runs if run.corner == corner]
        xs = [k + 1 + shift for run in chosen for k in range(SLICES)]
        ys = [value for run in chosen for value in run.errors_mv]
        axes.plot(xs, ys, linestyle="none", marker=markers[place % len(markers)],
                  markersize=4, alpha=0.75, label=corner)
    if limit:
        for level in (-limit, limit):
            axes.axhline(level, color="0.4", linestyle="--", linewidth=0.8)
    axes.axhline(0, color="0.7", linewidth=0.6)
    axes.set_xticks(range(1, SLICES + 1), [f"t{k}" for k in range(1, SLICES + 1)])
    axes.set_xlabel("threshold")
    axes.set_ylabel("threshold - ideal (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(axis="y", color="0.9")
    axes.legend(fontsize=8, ncol=len(corners), loc="best")
    figure.tight_layout()
    figure.savefig(png, metadata={
        "Description": "drawn by tools/threshold_plot.py from signoff run folders"})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="signoff's output folder, e.g. build/signoff/azflash")
    parser.add_argument("--bench", default="thresholds")
    parser.add_argument("--corners", help="corners to show, in order, with commas between")
    parser.add_argument("--png", help="write the plot here")
    parser.add_argument("--title", default="")
    parser.add_argument("--limit", type=float, help="draw dashed lines at +-LIMIT mV")
    parser.add_argument("--beside", help="another bench whose thresholds to subtract, same corner and sample")
    options = parser.parse_args(argv)

    try:
        wanted = options.corners.split(",") if options.corners else None
        runs = read_runs(options.runs, options.bench, wanted)
        corners = corner_order(runs, wanted)
        print(table(runs, corners, options.limit))
        if options.beside:
            print()
            print(beside(runs, read_runs(options.runs, options.beside, corners), corners))
    except RunError as error:
        print(f"threshold_plot: {error}", file=sys.stderr)
        return 1
    if options.png:
        plot(runs, corners, options.png, options.title, options.limit)
        print(f"{options.png}: {Path(options.png).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
