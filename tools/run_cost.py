#!/usr/bin/env python3
"""Simulation work of a sign-off, bench by bench, from ngspice's own counts in the run logs."""

import argparse
import re
import sys
from pathlib import Path

TRANSIENT_START = "Initial Transient Solution"
ITERATIONS = re.compile(r"^Transient iterations = (\d+)\s*$")
# printed once by each deck, and once by a command for all its ngspice runs
SECONDS = re.compile(r"^ngspice CPU seconds (\S+)\s*$")
# a run folder holds the log of its deck or of its command
RUN_LOGS = ("run.log", "command.log")


class CostError(Exception):
    pass


def log_cost(text, name="log"):
    """(transients, iterations, CPU lines, CPU seconds) of one log; every transient must print its count."""
    started = iterations = counted = timed = 0
    seconds = 0.0
    for line in text.splitlines():
        line = line.strip()
        if line == TRANSIENT_START:
            started += 1
        elif match := ITERATIONS.match(line):
            iterations += int(match.group(1))
            counted += 1
        elif match := SECONDS.match(line):
            try:
                seconds += float(match.group(1))
            except ValueError:
                raise CostError(f"{name}: CPU time not a number: {line}") from None
            timed += 1
    if counted != started:
        raise CostError(f"{name}: {started} transients, but {counted} iteration counts")
    return started, iterations, timed, seconds


def bench_of(run, root):
    """The bench a run folder belongs to: its path below the configuration, without the run's own name."""
    parts = run.relative_to(root).parts[:-1]
    if parts and parts[0] == "spec":
        parts = parts[1:]
    if not parts:
        raise CostError(f"{run}: not a bench's run folder")
    return "/".join(parts)


def config_cost(root):
    """{bench: [runs, transients, iterations, seconds]} of one configuration's run folders."""
    root = Path(root)
    if not root.is_dir():
        raise CostError(f"no run folders at {root}")
    benches = {}
    runs = sorted({log.parent for name in RUN_LOGS for log in root.rglob(name)})
    if not runs:
        raise CostError(f"no run logs below {root}")
    for run in runs:
        total = benches.setdefault(bench_of(run, root), [0, 0, 0, 0.0])
        total[0] += 1
        run_transients = run_timed = 0
        for log in sorted(run.glob("*.log")):
            transients, iterations, timed, seconds = log_cost(log.read_text(errors="replace"), str(log))
            run_transients += transients
            run_timed += timed
            total[2] += iterations
            total[3] += seconds
        total[1] += run_transients
        if run_transients and not run_timed:
            raise CostError(f"{run}: {run_transients} transients and no CPU time")
    return benches


def table(name, benches):
    lines = [f"{name}: bench, runs, transients, transient iterations, ngspice CPU-minutes"]
    for bench, (runs, transients, iterations, seconds) in sorted(benches.items()):
        lines.append(f"  {bench:<40} {runs:4d} {transients:6d} {iterations:10d} {seconds / 60:8.1f}")
    runs, transients, iterations, seconds = (sum(column) for column in zip(*benches.values()))
    lines.append(f"  {'total':<40} {runs:4d} {transients:6d} {iterations:10d} {seconds / 60:8.1f}")
    return lines, iterations, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", help="run folders of one configuration each (build/signoff/NAME)")
    args = parser.parse_args(argv)

    output = []
    iterations = seconds = 0
    try:
        for folder in args.configs:
            lines, config_iterations, config_seconds = table(Path(folder).name, config_cost(folder))
            output += lines
            iterations += config_iterations
            seconds += config_seconds
    except (CostError, OSError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 1
    print("\n".join(output))
    print(f"sign-off transient iterations: {iterations}")
    print(f"sign-off ngspice CPU time: {seconds / 60:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
