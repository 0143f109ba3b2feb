#!/usr/bin/env python3
"""azflash model bench: block figures of the seven extracted slices, the model built
from them, and the transistor thresholds of the same netlist at the same seed."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import azflash  # noqa: E402

SLICES = range(1, 8)
RIG_CELLS = ("sg13g2_buf_4", "sg13g2_inv_1")
NODES = ("lp", "ln", "dp", "dn", "gp", "gn")
FAILURES = ("error", "timestep too small", "aborted", "no such vector", "no convergence")

GAIN_STEP = 2e-3       # vin either side of the ideal tap in the gain runs
PROBE_SPAN = 2.0       # half range of the latch probes' differential step, V
PROBE_STEPS = 7
SEARCH_SPAN = 3e-3     # as the threshold bench
SEARCH_STEPS = 5
RAMP_SAMPLES = 400_000
RAMP_SEED = 1


# deck

def transient(alters):
    probes = " ".join(f"v(t{k}) v(q{k}) " + " ".join(f"v(x{k}.{n})" for n in NODES) for k in SLICES)
    return [f"alterparam {name} = {value}" for name, value in alters] + [
        "reset",
        "let tstop = @vstop[dc]",
        "let tmax = @vcap[dc]",
        "let tolerance = @vtol[dc]",
        "option reltol = $&tolerance",
        f"save {probes} v(vdd) v(ph_l)",
        "tran 0.1n $&tstop 0 $&tmax",
        "rusage traniter",
        "let last = length(time) - 1",
        "let half = v(vdd)[last] / 2",
        "let v10 = 0.2 * half",
        "meas tran t_fire when v(ph_l)=$&v10 rise=1",
    ]


def sample(tag):
    """Echoes every probed node at the latch instant, and the decisions, of the run just made."""
    lines = []
    for k in SLICES:
        lines.append(f"meas tran tap{k} find v(t{k}) at=$&t_fire")
        lines += [f"meas tran {n}{k} find v(x{k}.{n}) at=$&t_fire" for n in NODES]
        lines.append(f"let decided{k} = v(q{k})[last]")
        fields = " ".join(f"{n} $&{n}{k}" for n in ("tap",) + NODES)
        lines.append(f"echo sample {tag} {k} {fields} q $&decided{k} half $&half")
    return lines + ["destroy $curplot"]


def control(search):
    ideal = azflash.IDEAL
    lines = []

    # gain and residue: every input 2 mV either side of its ideal tap
    for tag, sign in (("low", -1), ("high", 1)):
        lines += transient([(f"v{k}", f"{ideal[k - 1] + sign * GAIN_STEP:.6f}") for k in SLICES])
        lines += sample(tag)

    # latch offset: the probe steps bisected for every slice at once, inputs at the ideal taps
    lines += [f"alterparam v{k} = {ideal[k - 1]:.6f}" for k in SLICES]
    lines += [f"let lo = {-PROBE_SPAN} * unitvec(7)",
              f"let hi = {PROBE_SPAN} * unitvec(7)",
              "let step = 0",
              f"while step < {PROBE_STEPS}",
              "let mid = (lo + hi) / 2"]
    lines += [f"let m{k} = mid[{k - 1}]" for k in SLICES]
    lines += transient([(f"js{k}", f"$&m{k}") for k in SLICES])
    lines += ["let q = vector(7)"] + [f"let q[{k - 1}] = v(q{k})[last]" for k in SLICES]
    lines += ["let above = q gt half",
              "let hi = above * mid + (1 - above) * hi",
              "let lo = above * lo + (1 - above) * mid"]
    lines += sample("probe")
    lines += ["let step = step + 1",
              "end"]
    lines += [f"alterparam js{k} = 0" for k in SLICES]

    # transistor thresholds, found as the threshold bench finds them
    if search:
        lines += ["let ideal = 0.576 + 8m * vector(7)",
                  "let centre = ideal",
                  f"let span = {SEARCH_SPAN}",
                  f"let steps = {SEARCH_STEPS}",
                  "let temp_now = -999",
                  "let vdd_now = 0",
                  "let edge = 0",
                  f".include {ROOT / 'bench' / 'bisect.inc'}",
                  "echo search found $&found",
                  "echo search undecided $&undecided"]
    return lines


def kit_cells(netlist, names, folder):
    """The kit's standard cells that the rig uses and the netlist does not define, as a file."""
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    defined = {line.split()[1].lower() for line in Path(netlist).read_text().splitlines()
               if line.lower().startswith(".subckt")}
    wanted = {name.lower() for name in names} - defined
    kept, keep = [], False
    for line in library.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            keep = line.split()[1].lower() in wanted
            if keep:
                wanted.discard(line.split()[1].lower())
        if keep:
            kept.append(line)
        if line.lower().startswith(".ends"):
            keep = False
    if wanted:
        raise RuntimeError(f"kit cells not found: {sorted(wanted)}")
    path = folder / "kit_cells.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def deck(header, netlist, cells, vdd, search):
    body = [f"* azflash model bench",
            f".include {header}",
            f".include {netlist}",
            f".include {cells}",
            f".include {ROOT / 'bench' / 'rig.inc'}",
            f".include {ROOT / 'bench' / 'model_probes.inc'}",
            f".param vdd={vdd}",
            ".control"] + control(search) + [".endc", ".end"]
    return "\n".join(body) + "\n"


def noise_deck(header, netlist, vdd):
    lines = [f"* azflash model bench, comparator noise", f".include {header}", f".include {netlist}"]
    for line in (ROOT / "bench" / "noise.sp").read_text().splitlines()[1:]:
        if line.lower().startswith(".include ../spice/"):
            continue
        if line.lower().startswith(".include cpu_time.inc"):
            continue
        if line.lower().startswith(".include "):
            # the deck runs in the run folder: its other includes are the bench's own
            line = f".include {(ROOT / 'bench' / line.split()[1]).resolve()}"
        if line.lower().strip() == ".end":
            lines.append(f".param vdd={vdd}")
        lines.append(line)
    return "\n".join(lines) + "\n"


# ngspice

def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{osdi / name}'" for name in
              ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    lowered = output.lower()
    problems = [word for word in FAILURES if word in lowered]
    if done.returncode != 0 or problems:
        raise RuntimeError(f"{name}.sp failed (exit {done.returncode}; {', '.join(problems) or 'no message'})"
                           f", see {folder / (name + '.log')}")
    return output


# reading the runs

def read_samples(output):
    """Sample lines as {tag: [per slice {node: value}]}; probe samples are kept in step order."""
    runs = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != "sample":
            continue
        tag, k = words[1], int(words[2])
        pairs = words[3:]
        if len(pairs) % 2:
            raise ValueError(f"garbled sample line: {line}")
        values = {pairs[i]: float(pairs[i + 1]) for i in range(0, len(pairs), 2)}
        missing = {"tap", "q", "half", *NODES} - values.keys()
        if missing:
            raise ValueError(f"sample line lacks {sorted(missing)}: {line}")
        runs.setdefault(tag, []).append((k, values))
    return runs


def per_slice(records):
    """[(slice, values)] of repeated runs in order, as one list of runs per slice."""
    table = {k: [] for k in SLICES}
    for k, values in records:
        table[k].append(values)
    counts = {len(runs) for runs in table.values()}
    if len(counts) != 1 or 0 in counts:
        raise ValueError(f"unequal or missing runs per slice: { {k: len(v) for k, v in table.items()} }")
    return table


def read_vector(output, key):
    for line in output.splitlines():
        words = line.split()
        if words[:2] == ["search", key]:
            return np.array([float(w) for w in words[2:]])
    raise ValueError(f"no 'search {key}' line")


def read_figure(output, name):
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise ValueError(f"no '{name} = ...' line")


def differential(values, node):
    plus, minus = {"l": ("lp", "ln"), "d": ("dp", "dn"), "g": ("gp", "gn")}[node]
    return values[plus] - values[minus]


def gains(low, high, step=GAIN_STEP):
    """Gain of each stage between the two gain runs; the plate swap doubles the input step."""
    vin = 2 * step
    coupling = (differential(high, "g") - differential(low, "g")) / (2 * vin)
    preamp = (differential(high, "d") - differential(low, "d")) / (differential(high, "g") - differential(low, "g"))
    storage = (differential(high, "l") - differential(low, "l")) / (differential(high, "d") - differential(low, "d"))
    total = (differential(high, "l") - differential(low, "l")) / vin
    return coupling, preamp, storage, total


def latch_offset(probes):
    """Latch input where the decision flips, from the bisection's runs.

    The last runs below and above the flip bracket it; the offset is taken between them,
    where the probe step that the bisection ends on lands.
    """
    decided = [(r["q"] > r["half"], differential(r, "l")) for r in probes]
    highs = [v for up, v in decided if up]
    lows = [v for up, v in decided if not up]
    if not highs or not lows:
        raise ValueError("the latch probe never made both decisions: offset outside the probe range")
    upper, lower = min(highs), max(lows)
    if lower > upper:
        raise ValueError(f"latch decisions overlap: low {lower:.6g} V above high {upper:.6g} V")
    return (upper + lower) / 2


def build_slices(samples, noise):
    low = per_slice(samples["low"])
    high = per_slice(samples["high"])
    probes = per_slice(samples["probe"])
    slices, stages = [], []
    for k in SLICES:
        a, b = low[k][0], high[k][0]
        coupling, preamp, storage, total = gains(a, b)
        tap = (a["tap"] + b["tap"]) / 2
        ideal = azflash.IDEAL[k - 1]
        # latch input at vin equal to the tap, interpolated between the gain runs
        at_low = differential(a, "l")
        residue = at_low + total * (tap - (ideal - GAIN_STEP))
        slices.append(azflash.Slice(ideal=ideal, ladder_error=tap - ideal, gain=total,
                                    residue=residue, latch_offset=latch_offset(probes[k]), noise=noise))
        stages.append((coupling, preamp, storage))
    return slices, stages


def report(slices, stages, noise_mv, found=None, dnl=None, inl=None):
    lines = []
    for k, (s, (coupling, preamp, storage)) in zip(SLICES, zip(slices, stages)):
        lines += [f"alpha_{k} = {coupling:.4f}",
                  f"a_{k} = {preamp:.3f}",
                  f"beta_{k} = {storage:.4f}",
                  f"gain_{k} = {s.gain:.3f}",
                  f"ladder_{k}_mv = {s.ladder_error * 1e3:.3f}",
                  f"residue_{k}_mv = {s.residue * 1e3:.3f}",
                  f"latch_{k}_mv = {s.latch_offset * 1e3:.3f}",
                  f"model_{k}_mv = {(s.threshold - s.ideal) * 1e3:.3f}"]
        if found is not None:
            lines.append(f"transistor_{k}_mv = {(found[k - 1] - s.ideal) * 1e3:.3f}")
    lines.append(f"noise_mv = {noise_mv:.4f}")
    if found is not None:
        lines.append(f"agreement_mv = {agreement(slices, found) * 1e3:.3f}")
    if dnl is not None:
        lines += [f"dnl_{code}_lsb = {value:.4f}" for code, value in enumerate(dnl, start=1)]
        lines += [f"inl_{k}_lsb = {value:.4f}" for k, value in zip(SLICES, inl)]
        lines.append("dnl_lsb = {:.4f}".format(np.max(np.abs(dnl))))
        lines.append("inl_lsb = {:.4f}".format(np.max(np.abs(inl))))
    return lines


def agreement(slices, found):
    return float(np.max(np.abs(azflash.thresholds(slices) - np.asarray(found))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search-corners", default="tt",
                        help="corners at which the transistor thresholds are searched too")
    args = parser.parse_args(argv)

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            sys.exit(f"model bench: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    search = os.environ["SIGNOFF_CORNER"] in args.search_corners.split(",")
    spiceinit(folder)

    try:
        noise_out = run_ngspice(folder, "noise", noise_deck(header, netlist, vdd))
        noise_mv = read_figure(noise_out, "input_mv")
        cells = kit_cells(netlist, RIG_CELLS, folder)
        output = run_ngspice(folder, "model", deck(header, netlist, cells, vdd, search))
        slices, stages = build_slices(read_samples(output), noise_mv * 1e-3)
        found = read_vector(output, "found") if search else None
        if search and read_vector(output, "undecided")[0] > 0:
            raise ValueError("a latch stayed undecided in the threshold search")
        vin, codes = azflash.ramp_codes(slices, RAMP_SAMPLES, RAMP_SEED)
        dnl, inl = azflash.linearity(vin, codes)
    except (RuntimeError, ValueError, KeyError, OSError) as problem:
        sys.exit(f"model bench: {problem}")
    print("\n".join(report(slices, stages, noise_mv, found, dnl, inl)))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU seconds {used.ru_utime + used.ru_stime:.2f}")


if __name__ == "__main__":
    main()
