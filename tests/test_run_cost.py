"""Known answers of tools/run_cost.py on run folders made here."""

import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "tools" / "run_cost.py"

sys.path.insert(0, str(REPO / "tools"))
import run_cost  # noqa: E402


def transient(iterations):
    return ("Initial Transient Solution\n--------------------------\n"
            f"No. of Data Rows : 253\nTransient iterations = {iterations}\n")


def cpu(seconds):
    return f"ngspice CPU seconds {seconds}\n"


def folder(root, path, name="run.log", text=""):
    run = root / path
    run.mkdir(parents=True)
    (run / name).write_text(text)
    return run


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, check=False)


def test_one_log_sums_its_transients():
    text = transient(2664) + "Reset re-loads circuit\n" + transient(2105) + cpu(68.5)
    assert run_cost.log_cost(text) == (2, 4769, 1, 68.5)


def test_log_without_transient_costs_nothing():
    assert run_cost.log_cost("No. of Data Rows : 1\nnoise = 3\n") == (0, 0, 0, 0.0)


@pytest.mark.parametrize("text", [
    "Initial Transient Solution\nNo. of Data Rows : 10\n" + cpu(1.0),
    transient(100) + "Initial Transient Solution\n" + cpu(1.0),
    transient(100) + cpu("1.0.0"),
])
def test_transient_without_its_count_or_a_garbled_time_fails(text):
    with pytest.raises(run_cost.CostError):
        run_cost.log_cost(text)


def test_benches_and_runs_of_a_configuration(tmp_path):
    root = tmp_path / "azflash"
    folder(root, "spec/thresholds/tt_sample_1", text=transient(1000) + cpu(60.0))
    folder(root, "spec/thresholds/ss_cold_sample_1", text=transient(3000) + transient(10) + cpu(120.5))
    folder(root, "spec/noise/tt", text="noise = 1\n" + cpu(2.0))
    model = folder(root, "spec/model/tt_sample_1", "command.log", "agreement_mv = 0.1\n" + cpu(6.0))
    (model / "model.log").write_text(transient(500))
    (model / "noise.log").write_text("input_mv = 0.2\n")
    folder(root, "faults/short_loads/spec/noise/tt", text="noise = 9\n")
    benches = run_cost.config_cost(root)
    assert benches == {
        "thresholds": [2, 3, 4010, 180.5],
        "noise": [1, 0, 0, 2.0],
        "model": [1, 1, 500, 6.0],
        "faults/short_loads/spec/noise": [1, 0, 0, 0.0],
    }

    result = run(root)
    assert result.returncode == 0, result.stderr
    assert "sign-off transient iterations: 4510" in result.stdout
    assert "sign-off ngspice CPU time: 3.1 core-minutes" in result.stdout


def test_two_configurations_add(tmp_path):
    folder(tmp_path / "azflash", "spec/ramp/tt", text=transient(7000) + cpu(300.0))
    folder(tmp_path / "slice", "spec/slice/tt_sample_1", text=transient(1500) + cpu(30.0))
    result = run(tmp_path / "azflash", tmp_path / "slice")
    assert result.returncode == 0, result.stderr
    assert "sign-off transient iterations: 8500" in result.stdout
    assert "sign-off ngspice CPU time: 5.5 core-minutes" in result.stdout


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "azflash")
    assert result.returncode != 0
    assert "iterations" not in result.stdout


def test_folder_without_run_logs_fails(tmp_path):
    (tmp_path / "azflash" / "spec").mkdir(parents=True)
    result = run(tmp_path / "azflash")
    assert result.returncode != 0


def test_run_with_an_uncounted_transient_fails(tmp_path):
    root = tmp_path / "azflash"
    folder(root, "spec/thresholds/tt_sample_1", text=transient(1000) + cpu(60.0))
    folder(root, "spec/ramp/tt", text="Initial Transient Solution\nNo. of Data Rows : 9000\n" + cpu(400.0))
    result = run(root)
    assert result.returncode != 0
    assert "ramp" in result.stderr


def test_run_with_transients_and_no_cpu_time_fails(tmp_path):
    root = tmp_path / "azflash"
    folder(root, "spec/step/tt", text=transient(1000))
    result = run(root)
    assert result.returncode != 0
    assert "no CPU time" in result.stderr
