"""Known answers of tools/net_caps.py."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "net_caps.py"

NETLIST = """* two cells
.subckt other a b
C0 a b 100f
.ends
.subckt top a b c vss
X0 a b vss rppd l=10u w=2u
C0 a vss 2f
C1 a b 0.5e-15
Cw2 b vss 3f
+
C3 c vss 1p
.ends top
"""


def run(tmp_path, text, *arguments):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *arguments],
                          capture_output=True, text=True, timeout=60)


def test_totals_count_a_coupling_capacitor_on_both_nets(tmp_path):
    result = run(tmp_path, NETLIST, "--cell", "top")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "a 2.50 fF", "b 3.50 fF", "c 1000.00 fF", "vss 1005.00 fF"]


def test_named_nets_in_the_order_given(tmp_path):
    result = run(tmp_path, NETLIST, "--cell", "top", "c", "a")
    assert result.stdout.splitlines() == ["c 1000.00 fF", "a 2.50 fF"]


def test_other_cells_are_not_counted(tmp_path):
    result = run(tmp_path, NETLIST, "--cell", "other")
    assert result.stdout.splitlines() == ["a 100.00 fF", "b 100.00 fF"]


def test_missing_cell_fails(tmp_path):
    result = run(tmp_path, NETLIST, "--cell", "absent")
    assert result.returncode == 1
    assert "no subcircuit absent" in result.stderr


def test_unknown_net_fails(tmp_path):
    result = run(tmp_path, NETLIST, "--cell", "top", "d")
    assert result.returncode == 1
    assert "no net d" in result.stderr


def test_garbled_value_fails(tmp_path):
    result = run(tmp_path, NETLIST.replace("3f", "3q"), "--cell", "top")
    assert result.returncode == 1
    assert "unknown unit" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             "--cell", "top"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
