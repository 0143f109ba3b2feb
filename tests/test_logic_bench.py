"""bench/logic.py: the logic bench on the controller, on slipped copies and on broken input."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "bench" / "logic.py"
RTL = REPO / "rtl" / "azflash_ctrl.sv"
MAJORITY = "if ((below & level) | (level & above) | (below & above)) top"
SUMMARY = re.compile(r"^(rtl|netlist): (\d+) passed, (\d+) failed; reset test (\d+) rounds, "
                     r"(\d+) unknown output bits in (\d+) looks, (\d+) wrong during reset$", re.M)


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def synthesise(rtl_text, folder):
    """The synthesis flow on a copy of the RTL; returns the gate-level Verilog."""
    need("yosys")
    (folder / "rtl").mkdir(parents=True)
    (folder / "flow").mkdir()
    (folder / "rtl" / "azflash_ctrl.sv").write_text(rtl_text)
    shutil.copy(REPO / "flow" / "synth.tcl", folder / "flow")
    env = dict(os.environ, TMPDIR="/tmp", CTRL_OUT=str(folder / "out"))
    run = subprocess.run(["yosys", "-q", "-c", "flow/synth.tcl"], cwd=folder, env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return folder / "out" / "azflash_ctrl.v"


@pytest.fixture(scope="module")
def designs(tmp_path_factory):
    """The controller and a copy whose bubble correction keeps a level only when the
    level below is set too, each as RTL and netlist."""
    need("iverilog")
    need("vvp")
    good = RTL.read_text()
    assert MAJORITY in good
    slipped = good.replace(MAJORITY, "if (below & level) top")
    result = {}
    for name, text in [("good", good), ("slipped", slipped)]:
        folder = tmp_path_factory.mktemp(name)
        netlist = synthesise(text, folder)
        result[name] = (folder / "rtl" / "azflash_ctrl.sv", netlist)
    for _, netlist in result.values():
        os.utime(netlist)
    return result


def bench(rtl, netlist, work):
    run = subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(rtl), "--netlist", str(netlist),
                          "--work", str(work)], capture_output=True, text=True, cwd=REPO)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M))
    summaries = {m[0]: tuple(map(int, m[1:])) for m in SUMMARY.findall(run.stdout)}
    return run, {k: int(v) for k, v in figures.items()}, summaries


def test_controller_passes(designs, tmp_path):
    rtl, netlist = designs["good"]
    run, figures, summaries = bench(rtl, netlist, tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}
    for view in ("rtl", "netlist"):
        passed, failed, rounds, unknown, looks, wrong = summaries[view]
        assert passed > 30000 and failed == 0
        assert rounds == 24 and looks > 400 and unknown == 0 and wrong == 0


def test_slip_counts_in_either_view(designs, tmp_path):
    good_rtl, good_netlist = designs["good"]
    slipped_rtl, slipped_netlist = designs["slipped"]
    run, in_rtl, _ = bench(slipped_rtl, good_netlist, tmp_path / "a")
    assert run.returncode == 0, run.stderr
    run, in_netlist, _ = bench(good_rtl, slipped_netlist, tmp_path / "b")
    assert run.returncode == 0, run.stderr
    run, in_both, _ = bench(slipped_rtl, slipped_netlist, tmp_path / "c")
    assert run.returncode == 0, run.stderr
    assert in_rtl["failures"] > 20 and in_netlist["failures"] > 20
    assert in_both["failures"] == in_rtl["failures"] + in_netlist["failures"]
    assert in_rtl["unknown_outputs"] == in_netlist["unknown_outputs"] == 0


def test_undriven_output_counts_every_look(designs, tmp_path):
    """With the flip-flop of valid driving another net, valid floats at every look."""
    rtl, netlist = designs["good"]
    text = netlist.read_text()
    assert text.count(".Q(valid)") == 1
    floating = tmp_path / "floating.v"
    floating.write_text(text.replace(".Q(valid)", ".Q(valid_elsewhere)"))
    run, figures, summaries = bench(rtl, floating, tmp_path / "work")
    assert run.returncode == 0, run.stderr
    looks = summaries["netlist"][4]
    assert figures["unknown_outputs"] == looks
    assert summaries["rtl"][3] == 0
    assert summaries["netlist"][5] > 0


def edited_netlist(designs, tmp_path, change):
    rtl, netlist = designs["good"]
    path = tmp_path / "edited.v"
    path.write_text(change(netlist.read_text()))
    return rtl, path


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("endmodule", ""), "iverilog failed"),
    (lambda t: t.replace("sg13g2_dfrbpq_1", "sg13g2_sdfrbpq_1", 1), "is not handled by the reset test"),
    (lambda t: re.sub(r"^\s*sg13g2_dfrbpq_1 \w+ \(.*?\);\n", "", t, count=1, flags=re.M | re.S),
     "update RTL_REGISTERS"),
    (lambda t: re.sub(r"sg13g2_\w+", "nokit_cell", t), "no flip-flop found"),
])
def test_broken_netlists_fail(designs, tmp_path, change, message):
    rtl, path = edited_netlist(designs, tmp_path, change)
    run, figures, _ = bench(rtl, path, tmp_path / "work")
    assert run.returncode != 0
    assert message in run.stderr
    assert not figures


def test_missing_netlist_fails(designs, tmp_path):
    rtl, _ = designs["good"]
    run, figures, _ = bench(rtl, tmp_path / "none.v", tmp_path)
    assert run.returncode != 0
    assert "not found" in run.stderr
    assert not figures


def test_stale_netlist_fails(designs, tmp_path):
    _, netlist = designs["good"]
    rtl = tmp_path / "azflash_ctrl.sv"
    rtl.write_text(RTL.read_text())
    os.utime(netlist, (0, 0))
    try:
        run, figures, _ = bench(rtl, netlist, tmp_path / "work")
    finally:
        os.utime(netlist)
    assert run.returncode != 0
    assert "run make all" in run.stderr
    assert not figures
