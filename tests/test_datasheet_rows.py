"""Known answers of the datasheet's row table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import datasheet_rows  # noqa: E402


@pytest.mark.parametrize("values", [[1.5, 3.2, 2.0], [3.2, 2.0, 1.5]])
def test_worst_under_a_max_is_the_largest(values):
    assert datasheet_rows.worst({"max": 4}, values) == 3.2


@pytest.mark.parametrize("values", [[0.12, 2.4], [2.4, 0.12]])
def test_worst_over_a_min_is_the_least(values):
    assert datasheet_rows.worst({"min": 0}, values) == 0.12


def write_config(tmp_path):
    limits = tmp_path / "x.limits.toml"
    limits.write_text('[[spec]]\nname = "threshold"\nfigure = "t.e"\nmax = 4.0\nunit = "mV"\n'
                      '[[spec]]\nname = "slack"\nfigure = "f.s"\nmin = 0\nunit = "ns"\ncorners = ["tt"]\n')
    config = tmp_path / "x.toml"
    config.write_text(f'include = "{limits}"\n[[spec]]\nname = "own"\nfigure = "o.n"\nmax = 0\n')
    return config


def test_table_per_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "threshold,tt sample 1,1.5,mV,schematic\n"
                      "threshold,tt sample 2,3.25,mV,schematic\n"
                      "threshold,ff_hot sample 1,2.5,mV,schematic\n"
                      "slack,tt,0.12,ns,routed\n")
    rows = datasheet_rows.rows_of(write_config(tmp_path))
    assert [row["name"] for row in rows] == ["threshold", "slack", "own"]
    text = datasheet_rows.table(rows, datasheet_rows.read_values(values))
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index("* - threshold")
    assert lines[start + 1:start + 5] == ["- at most 4 mV", "- 3.25", "- not measured", "- 2.5"]
    start = lines.index("* - slack")
    assert lines[start + 1:start + 5] == ["- at least 0 ns", "- 0.12", "-", "-"]
    start = lines.index("* - own")
    assert lines[start + 2] == "- not measured"


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nthreshold,tt,abc,mV,schematic\n")
    with pytest.raises(ValueError):
        datasheet_rows.read_values(values)


def test_not_a_values_table_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        datasheet_rows.read_values(values)


def test_missing_values_file_fails(tmp_path):
    config = write_config(tmp_path)
    with pytest.raises(SystemExit) as stop:
        datasheet_rows.main(["--config", str(config), "--values", str(tmp_path / "none.csv"),
                             "--run", "x", "-o", str(tmp_path / "out.rst")])
    assert stop.value.code != 0
