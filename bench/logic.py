#!/usr/bin/env python3
"""Logic bench of azflash_ctrl: testbench and reset test in Icarus, RTL and netlist."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "rtl" / "tb" / "azflash_ctrl_tb.sv"
RESET_BENCH = REPO / "rtl" / "tb" / "azflash_ctrl_reset_tb.sv"
STATE_FILE = "azflash_ctrl_state.vh"

# state of the RTL: registers with their widths and kit latches; the ph_a hold loop
# is loaded at the output of its gate, in both views
RTL_REGISTERS = [("upper", 1), ("middle", 1), ("half", 1), ("fast", 1),
                 ("bypass_sampled", 1), ("armed", 1), ("code", 3), ("valid", 1)]
RTL_LATCHES = [("sg13g2_dlhrq_1", "phases.bypass_latch")]
RTL_LOOPS = ["phases.a_gate"]
NETLIST_LOOPS = ["\\phases.a_gate"]

FLOP_TYPES = {"sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2"}
LATCH_GATES = {"sg13g2_dlhq_1": ("GATE", 1), "sg13g2_dlhr_1": ("GATE", 1),
               "sg13g2_dlhrq_1": ("GATE", 1), "sg13g2_dllr_1": ("GATE_N", 0),
               "sg13g2_dllrq_1": ("GATE_N", 0)}
SEQUENTIAL = re.compile(r"sg13g2_(s?df|dl[hl])\w*")

MAIN_CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
RESET_CLOSING = re.compile(
    r"^(\d+) rounds, (\d+) looks, (\d+) unknown output bits, (\d+) wrong during reset$", re.M)


class BenchError(Exception):
    pass


def kit_verilog():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"kit cell model {path} not found")
    return files


def reference(name):
    """Hierarchical name below the design; escaped names end in a space."""
    return f"dut.{name} " if name.startswith("\\") else f"dut.{name}"


def netlist_state(path):
    """Flip-flop and latch instances of a Yosys netlist, as (type, name) lists."""
    flops, latches, names = [], [], set()
    for match in re.finditer(r"^\s*(sg13g2_\w+)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", path.read_text(), re.M):
        kind, name = match.groups()
        names.add(name)
        if kind in FLOP_TYPES:
            flops.append((kind, name))
        elif kind in LATCH_GATES:
            latches.append((kind, name))
        elif SEQUENTIAL.fullmatch(kind):
            raise BenchError(f"{path}: sequential cell {kind} ({name}) is not handled by the reset test")
    if not flops:
        raise BenchError(f"{path}: no flip-flop found, not a netlist of kit cells")
    for name in NETLIST_LOOPS:
        if name not in names:
            raise BenchError(f"{path}: loop gate {name} not found")
    return flops, latches


def state_task(registers, flops, latches, loops):
    """The scramble task: random values from {0, 1, x} into every state element.

    Registers of the RTL are variables, which keep a released force. Kit flip-flops
    load through their D pin on a forced clock edge, and kit latches through their
    D pin while forced open.
    """
    widths = sum(w for _, w in registers) + len(flops) + len(latches) + len(loops)
    lines = [
        f"logic [{widths - 1}:0] value;",
        "task scramble(inout int seed, input int unknown_percent);",
        f"  for (int i = 0; i < {widths}; i++)",
        "    value[i] = ($dist_uniform(seed, 0, 99) < unknown_percent) ? 1'bx : 1'($dist_uniform(seed, 0, 1));",
    ]
    bit = 0
    if registers:
        released = []
        for name, width in registers:
            field = f"value[{bit + width - 1}:{bit}]" if width > 1 else f"value[{bit}]"
            lines.append(f"  force {reference(name)} = {field};")
            released.append(f"  release {reference(name)};")
            bit += width
        lines += ["  #0.001;"] + released
    if flops:
        for _, name in flops:
            lines.append(f"  force {reference(name)}.D = value[{bit}];")
            lines.append(f"  force {reference(name)}.CLK = 1'b0;")
            bit += 1
        lines.append("  #0.001;")
        lines += [f"  force {reference(name)}.CLK = 1'b1;" for _, name in flops]
        lines.append("  #0.001;")
        for _, name in flops:
            lines.append(f"  release {reference(name)}.D;")
            lines.append(f"  release {reference(name)}.CLK;")
    for kind, name in latches:
        pin, open_level = LATCH_GATES[kind]
        lines.append(f"  force {reference(name)}.D = value[{bit}];")
        lines.append(f"  force {reference(name)}.{pin} = 1'b{open_level};")
        lines.append("  #0.001;")
        lines.append(f"  force {reference(name)}.{pin} = 1'b{1 - open_level};")
        lines.append("  #0.001;")
        lines.append(f"  release {reference(name)}.D;")
        lines.append(f"  release {reference(name)}.{pin};")
        bit += 1
    for name in loops:
        lines.append(f"  force {reference(name)}.Y = value[{bit}];")
        lines.append("  #0.001;")
        lines.append(f"  release {reference(name)}.Y;")
        bit += 1
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def simulate(top, sources, work, label):
    image = work / f"{label}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(work), "-s", top, "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True,
    )
    if compile_run.returncode != 0:
        raise BenchError(f"{label}: iverilog failed\n{compile_run.stderr[-3000:]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / f"{label}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{label}: vvp exited with {run.returncode}\n{run.stderr[-3000:]}")
    return run.stdout


def run_design(label, design, state, work, kit):
    """Both benches on one design; returns (failures, unknown bits, summary line)."""
    output = simulate("azflash_ctrl_tb", [BENCH, design] + kit, work, label)
    closing = MAIN_CLOSING.findall(output)
    if not closing:
        raise BenchError(f"{label}: the testbench printed no closing line\n{output[-2000:]}")
    passed, failed = map(int, closing[-1])
    if passed == 0:
        raise BenchError(f"{label}: the testbench made no check")

    folder = work / label
    folder.mkdir(exist_ok=True)
    (folder / STATE_FILE).write_text(state)
    output = simulate("azflash_ctrl_reset_tb", [RESET_BENCH, design] + kit, folder, "reset")
    closing = RESET_CLOSING.findall(output)
    if not closing:
        raise BenchError(f"{label}: the reset test printed no closing line\n{output[-2000:]}")
    rounds, looks, unknown, wrong = map(int, closing[-1])
    if rounds == 0 or looks == 0:
        raise BenchError(f"{label}: the reset test looked at nothing")
    summary = (f"{label}: {passed} passed, {failed} failed; reset test {rounds} rounds, "
               f"{unknown} unknown output bits in {looks} looks, {wrong} wrong during reset")
    return failed + wrong, unknown, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=REPO / "rtl" / "azflash_ctrl.sv")
    parser.add_argument("--netlist", type=Path, default=REPO / "build" / "ctrl" / "azflash_ctrl.v")
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for images and logs (default $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)

    try:
        for path in (args.rtl, args.netlist):
            if not path.is_file():
                raise BenchError(f"{path} not found")
        if args.netlist.stat().st_mtime < args.rtl.stat().st_mtime:
            raise BenchError(f"{args.netlist} is older than {args.rtl}; run make all")
        kit = kit_verilog()

        flops, latches = netlist_state(args.netlist)
        register_bits = sum(w for _, w in RTL_REGISTERS)
        if (register_bits, len(RTL_LATCHES)) != (len(flops), len(latches)):
            raise BenchError(
                f"the netlist has {len(flops)} flip-flops and {len(latches)} latches, the RTL state "
                f"list {register_bits} register bits and {len(RTL_LATCHES)} latches; update RTL_REGISTERS")

        with tempfile.TemporaryDirectory() as scratch:
            work = Path(args.work) if args.work else Path(scratch)
            work.mkdir(parents=True, exist_ok=True)
            results = [
                run_design("rtl", args.rtl, state_task(RTL_REGISTERS, [], RTL_LATCHES, RTL_LOOPS), work, kit),
                run_design("netlist", args.netlist, state_task([], flops, latches, NETLIST_LOOPS), work, kit),
            ]
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for _, _, summary in results:
        print(summary)
    print(f"failures = {sum(r[0] for r in results)}")
    print(f"unknown_outputs = {sum(r[1] for r in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
