"""Known answers of tools/staircase_gap.py on made-up run folders."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "staircase_gap.py"


def make_runs(tmp_path, converter, rig, corners=("tt", "ss_cold")):
    # converter and rig: {corner: [seven errors in mV]}
    stairs = tmp_path / "staircase"
    thresholds = tmp_path / "thresholds"
    for corner in corners:
        for number, error in enumerate(converter[corner], 1):
            folder = stairs / f"{corner}_number_{number}.0"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(
                f"codes: 3 3 4\nthreshold_mv = {600 + error:.3f}\nerror_mv = {error:.3f}\n")
        folder = thresholds / corner
        folder.mkdir(parents=True)
        lines = [f"t{number}_mv = {error:.9e}" for number, error in enumerate(rig[corner], 1)]
        (folder / "run.log").write_text("t1 0.576\n" + "\n".join(lines) + "\nerror_mv = 1\n")
    return stairs, thresholds


def run(stairs, thresholds, corners="tt,ss_cold"):
    return subprocess.run([sys.executable, str(SCRIPT), str(stairs), str(thresholds),
                           "--corners", corners], capture_output=True, text=True, timeout=60)


FLAT = [0.0] * 7


def test_largest_gap_above(tmp_path):
    converter = {"tt": [0.25, 0, 0, 0, 0, 0, 0], "ss_cold": [0, 0, 0, 0, 0, 0.75, 0]}
    result = run(*make_runs(tmp_path, converter, {"tt": FLAT, "ss_cold": FLAT}))
    assert result.returncode == 0, result.stderr
    assert "largest gap: t6 at ss_cold" in result.stdout
    assert "largest_gap_mv = 0.750" in result.stdout


def test_largest_gap_below_in_the_other_order(tmp_path):
    # the rig above the converter gives a negative gap, still the largest
    converter = {"tt": FLAT, "ss_cold": [0.25, 0, 0, 0, 0, 0, 0]}
    rig = {"tt": [0, 0, 0.5, 0, 0, 0, 1.5], "ss_cold": FLAT}
    result = run(*make_runs(tmp_path, converter, rig))
    assert "largest gap: t7 at tt" in result.stdout
    assert "largest_gap_mv = 1.500" in result.stdout
    assert "tt       t7                0.000   1.500  -1.500" in result.stdout


def test_missing_staircase_run_fails(tmp_path):
    stairs, thresholds = make_runs(tmp_path, {"tt": FLAT, "ss_cold": FLAT},
                                   {"tt": FLAT, "ss_cold": FLAT})
    (stairs / "ss_cold_number_4.0" / "post.log").unlink()
    result = run(stairs, thresholds)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_missing_corner_fails(tmp_path):
    stairs, thresholds = make_runs(tmp_path, {"tt": FLAT}, {"tt": FLAT}, corners=("tt",))
    result = run(stairs, thresholds, "tt,ff_hot")
    assert result.returncode == 1
    assert "0 runs of threshold 1 at ff_hot" in result.stderr


def test_garbled_rig_log_fails(tmp_path):
    stairs, thresholds = make_runs(tmp_path, {"tt": FLAT}, {"tt": FLAT}, corners=("tt",))
    log = thresholds / "tt" / "run.log"
    log.write_text(log.read_text().replace("t5_mv = ", "t5_mv = x"))
    result = run(stairs, thresholds, "tt")
    assert result.returncode == 1
    assert "t5_mv = x" in result.stderr
