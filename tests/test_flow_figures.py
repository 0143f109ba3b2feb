"""Known answers of tools/flow_figures.py on router reports, STA logs and netlists."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
SCRIPT = REPO / "tools" / "flow_figures.py"

sys.path.insert(0, str(REPO / "tools"))
import flow_figures  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# the logs of the flow's run kept as cases
SLOW = CASES / "flow_sta_slow.log"
FAST = CASES / "flow_sta_fast.log"
SLOW_SETUP, SLOW_HOLD, SLOW_DRIVE = 2.3994, 0.3063, 2
FAST_SETUP, FAST_HOLD, FAST_DRIVE = 5.4556, 0.1248, 0


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, check=False)


def figures(*sta_logs, drc=CASES / "flow_drc_clean.rpt", route=CASES / "flow_route_clean.log",
            netlists=(CASES / "flow_stage_synth.v", CASES / "flow_stage_routed.v")):
    result = run("--drc", drc, "--route-log", route, "--netlists", *netlists, *sta_logs)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def with_slack(tmp_path, source, name, setup, hold):
    text = source.read_text()
    text = re.sub(r"worst setup slack: \S+ ns", f"worst setup slack: {setup} ns", text)
    text = re.sub(r"worst hold slack: \S+ ns", f"worst hold slack: {hold} ns", text)
    path = tmp_path / name
    path.write_text(text)
    return path


def edited(tmp_path, source, old, new, name="edited.log"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# Route report

def test_clean_report_has_no_violation():
    assert flow_figures.count_violations((CASES / "flow_drc_clean.rpt").read_text()) == 0


def test_two_violations_counted():
    assert flow_figures.count_violations((CASES / "flow_drc_two.rpt").read_text()) == 2


def test_garbled_report_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.count_violations((CASES / "flow_drc_garbled.rpt").read_text())


def test_violation_without_box_fails():
    text = (CASES / "flow_drc_two.rpt").read_text()
    lines = [line for line in text.splitlines() if "bbox" not in line or "Metal3" not in line]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.count_violations("\n".join(lines))


def test_route_log_gives_last_count():
    assert flow_figures.route_log_violations((CASES / "flow_route_clean.log").read_text()) == 0
    assert flow_figures.route_log_violations((CASES / "flow_route_two.log").read_text()) == 2


def test_two_violations_printed():
    result, values = figures(SLOW, FAST, drc=CASES / "flow_drc_two.rpt", route=CASES / "flow_route_two.log")
    assert result.returncode == 0, result.stderr
    assert values["violations"] == 2


def test_report_and_log_disagreeing_fail():
    result, values = figures(SLOW, FAST, drc=CASES / "flow_drc_two.rpt")
    assert result.returncode != 0
    assert not values


def test_missing_report_fails(tmp_path):
    result, values = figures(SLOW, FAST, drc=tmp_path / "5_route_drc.rpt")
    assert result.returncode != 0
    assert not values


def test_route_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    result, values = figures(SLOW, FAST, route=log)
    assert result.returncode != 0
    assert not values


# STA logs

def test_known_slacks_of_each_corner():
    assert flow_figures.sta_figures(SLOW.read_text()) == (
        "sg13g2_stdcell_slow_1p08V_125C.lib", SLOW_SETUP, SLOW_HOLD, SLOW_DRIVE)
    assert flow_figures.sta_figures(FAST.read_text()) == (
        "sg13g2_stdcell_fast_1p32V_m40C.lib", FAST_SETUP, FAST_HOLD, FAST_DRIVE)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_the_corners(order):
    logs = [SLOW, FAST]
    result, values = figures(*[logs[index] for index in order])
    assert result.returncode == 0, result.stderr
    assert values == {"violations": 0, "setup_slack_ns": SLOW_SETUP, "hold_slack_ns": FAST_HOLD,
                      "drive_violations": SLOW_DRIVE + FAST_DRIVE}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_the_corners_swapped(tmp_path, order):
    # fast now worse in setup, slow worse in hold, one of them negative
    logs = [with_slack(tmp_path, SLOW, "slow.log", 1.25, -0.05),
            with_slack(tmp_path, FAST, "fast.log", 0.5, 0.2)]
    result, values = figures(*[logs[index] for index in order])
    assert result.returncode == 0, result.stderr
    assert values["setup_slack_ns"] == 0.5
    assert values["hold_slack_ns"] == -0.05


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_drive_violations_of_both_corners_add(tmp_path, order):
    # slow: 2 slew pins; fast now 1 slew and 3 capacitance pins
    fast = edited(tmp_path, FAST, "slew violations: 0\ncapacitance violations: 0",
                  "slew violations: 1\ncapacitance violations: 3")
    logs = [SLOW, fast]
    result, values = figures(*[logs[index] for index in order])
    assert result.returncode == 0, result.stderr
    assert values["drive_violations"] == 6


def test_one_liberty_twice_fails():
    result, values = figures(SLOW, SLOW)
    assert result.returncode != 0
    assert not values


def test_missing_log_fails(tmp_path):
    result, values = figures(SLOW, tmp_path / "sta_fast.log")
    assert result.returncode != 0
    assert not values


@pytest.mark.parametrize("old, new", [
    ("worst hold slack: 0.1248 ns", ""),
    ("worst setup slack: 5.4556 ns", "worst setup slack: nan ns"),
    ("worst setup slack: 5.4556 ns", "worst setup slack: 1000000000000000019884624838656.0000 ns"),
    ("worst hold slack: 0.1248 ns", "worst hold slack: 0.12.48 ns"),
    ("liberty: sg13g2_stdcell_fast_1p32V_m40C.lib", ""),
    ("end of disabled edges", ""),
    ("phases.a_gate A Y constraint, loop", "phases.a_gate A Y loop"),
    ("Found 1 unannotated drivers.\n clkload0/X", "Found 2 unannotated drivers.\n clkload0/X\n _097_/Q"),
    ("Found 1 unannotated drivers.\n clkload0/X", "Found 1 unannotated drivers."),
    ("open outputs: clkload0/X", "open outputs:"),
    ("slew violations: 0\n", ""),
    ("capacitance violations: 0\n", ""),
    ("capacitance violations: 0", "capacitance violations: -1"),
    ("slew violations: 0", "slew violations: 0\nslew violations: 0"),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n fanout15/X"),
])
def test_garbled_log_fails(tmp_path, old, new):
    log = edited(tmp_path, FAST, old, new)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.sta_figures(log.read_text())
    result, values = figures(SLOW, log)
    assert result.returncode != 0
    assert not values


def test_empty_log_fails(tmp_path):
    log = tmp_path / "sta_fast.log"
    log.write_text("")
    result, values = figures(SLOW, log)
    assert result.returncode != 0
    assert not values


# Phase stage

def test_stage_kept_though_the_rest_changed():
    synthesised = (CASES / "flow_stage_synth.v").read_text()
    routed = (CASES / "flow_stage_routed.v").read_text()
    assert flow_figures.stage_changes(synthesised, routed) == []


def test_stage_netlist_read():
    cells = flow_figures.instances((CASES / "flow_stage_routed.v").read_text())
    assert cells["phases.half_inverter"] == ("sg13g2_inv_1", {"Y": "phases.half_n", "A": "half"})
    assert len(cells) == 8


@pytest.mark.parametrize("old, new, change", [
    ("sg13g2_nor2b_1 \\phases.b_gate", "sg13g2_nor2b_2 \\phases.b_gate", "phases.b_gate became sg13g2_nor2b_2 (was sg13g2_nor2b_1)"),
    (".B(ph_b),\n    .Y(ph_o));", ".B(ph_b_rest),\n    .Y(ph_o));\n sg13g2_buf_1 ph_b_buffer (.A(ph_b),\n    .X(ph_b_rest));",
     "phases.b_gate/Y drives other loads"),
    ("endmodule", " sg13g2_buf_1 \\phases.extra  (.A(half),\n    .X(net9));\nendmodule", "cells added to or removed from the stage"),
])
def test_stage_change_found(tmp_path, old, new, change):
    routed = edited(tmp_path, CASES / "flow_stage_routed.v", old, new, "6_final.v")
    assert change in flow_figures.stage_changes((CASES / "flow_stage_synth.v").read_text(), routed.read_text())
    result, values = figures(SLOW, FAST, netlists=(CASES / "flow_stage_synth.v", routed))
    assert result.returncode != 0
    assert not values
