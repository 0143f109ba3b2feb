"""Known answers of tools/threshold_plot.py on run folders laid out as signoff leaves them."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "threshold_plot.py"

# ngspice's own lines around the figures, as in a run log
PREAMBLE = """Circuit: * azflash thresholds after auto-zero, 10 MS/s
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
OSDI(debug) n.x1.x32.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
No. of Data Rows : 706
"""


def log_text(errors, worst=None, extra=""):
    lines = [PREAMBLE]
    lines += [f"t{k}_mv = {value:.10e}" for k, value in enumerate(errors, 1)]
    worst = max(abs(value) for value in errors) if worst is None else worst
    lines += [f"error_mv = {worst:.10e}", "undecided = 0.0000000000e+00", extra,
              "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def write_runs(root, runs, bench="thresholds"):
    # runs: {folder name: seven errors in mV, or the log's text}
    for name, content in runs.items():
        folder = root / "spec" / bench / name
        folder.mkdir(parents=True)
        text = content if isinstance(content, str) else log_text(content)
        (folder / "run.log").write_text(text)
    return root


def run(root, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), *options],
                          capture_output=True, text=True, timeout=60)


def output(root, *options):
    done = run(root, *options)
    assert done.returncode == 0, done.stderr
    return done.stdout


def summary(text, corner):
    match = re.search(rf"^{corner}: worst (\S+) mV at t(\d), sample (\d+), of (\d+) runs; "
                      rf"largest per slice (.*)$", text, re.MULTILINE)
    assert match, text
    worst, where, sample, count, slices = match.groups()
    return float(worst), int(where), int(sample), int(count), [float(value) for value in slices.split()]


TT1 = [0.28, -1.03, 0.47, -3.47, 0.09, 1.22, -0.66]
TT2 = [-2.16, 0.84, 0.09, 1.59, -0.28, 2.91, 0.47]
FF1 = [-0.84, -1.22, -0.84, -1.03, -0.84, -0.84, -1.03]


def test_table_rows_keep_each_slice_and_sign(tmp_path):
    root = write_runs(tmp_path, {"tt_sample_1": TT1, "tt_sample_2": TT2, "ff_hot_sample_1": FF1})
    text = output(root)
    assert "tt 1 +0.28 -1.03 +0.47 -3.47 +0.09 +1.22 -0.66 3.47" in text
    assert "tt 2 -2.16 +0.84 +0.09 +1.59 -0.28 +2.91 +0.47 2.91" in text
    assert "ff_hot 1 -0.84 -1.22 -0.84 -1.03 -0.84 -0.84 -1.03 1.22" in text
    # tt first, then the others
    assert text.index("tt 1 ") < text.index("ff_hot 1 ")


def test_corner_worst_and_place(tmp_path):
    root = write_runs(tmp_path, {"tt_sample_1": TT1, "tt_sample_2": TT2, "ff_hot_sample_1": FF1})
    text = output(root)
    assert summary(text, "tt") == (3.47, 4, 1, 2, [-2.16, -1.03, 0.47, -3.47, -0.28, 2.91, -0.66])
    assert summary(text, "ff_hot")[:4] == (1.22, 2, 1, 1)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_worst_by_magnitude_in_either_order(tmp_path, first, second):
    # -3.5 mV beats +3.4 mV whichever sample holds it
    low = [0, 0, -3.5, 0, 0, 0, 0]
    high = [0, 0, 0, 0, 0, 3.4, 0]
    root = write_runs(tmp_path, {f"tt_sample_{first}": low, f"tt_sample_{second}": high})
    worst, where, sample, _, slices = summary(output(root), "tt")
    assert (worst, where, sample) == (3.5, 3, first)
    assert slices == [0, 0, -3.5, 0, 0, 3.4, 0]


@pytest.mark.parametrize("first, second", [(-2.0, 1.5), (1.5, -2.0), (2.0, -1.5), (-1.5, 2.0)])
def test_slice_largest_keeps_its_sign(tmp_path, first, second):
    root = write_runs(tmp_path, {"tt_sample_1": [first] + [0.1] * 6,
                                 "tt_sample_2": [second] + [0.1] * 6})
    _, _, _, _, slices = summary(output(root), "tt")
    assert slices[0] == max(first, second, key=abs)


def test_runs_without_mismatch_are_sample_0(tmp_path):
    root = write_runs(tmp_path, {"tt": TT1, "ss_cold": FF1})
    text = output(root)
    assert "tt 0 +0.28" in text
    assert "ss_cold 0 -0.84" in text
    assert summary(text, "ss_cold")[:3] == (1.22, 2, 0)


def test_other_bench_and_corner_order(tmp_path):
    root = write_runs(tmp_path, {"tt_sample_1": TT1, "ss_cold_sample_1": TT2, "ff_hot_sample_1": FF1},
                      bench="raw")
    text = output(root, "--bench", "raw", "--corners", "ff_hot,tt")
    assert text.index("ff_hot 1 ") < text.index("tt 1 ")
    assert "ss_cold" not in text


def test_unwanted_corner_not_read(tmp_path):
    # a run still going at ss_cold has no figures yet
    root = write_runs(tmp_path, {"tt_sample_1": TT1, "ss_cold_sample_1": PREAMBLE})
    assert "tt 1 +0.28" in output(root, "--corners", "tt")
    assert_fails(run(root), "no t1_mv")


def test_samples_in_numeric_order(tmp_path):
    root = write_runs(tmp_path, {"tt_sample_10": TT1, "tt_sample_9": TT2})
    text = output(root)
    assert text.index("tt 9 ") < text.index("tt 10 ")


# Failures

def assert_fails(done, words):
    assert done.returncode != 0
    assert re.search(words, done.stderr, re.IGNORECASE), done.stderr
    assert "worst" not in done.stdout


def test_missing_bench_folder(tmp_path):
    assert_fails(run(tmp_path), "run the thresholds bench")


def test_empty_bench_folder(tmp_path):
    (tmp_path / "spec" / "thresholds").mkdir(parents=True)
    assert_fails(run(tmp_path), "holds no run")


def test_missing_log(tmp_path):
    (tmp_path / "spec" / "thresholds" / "tt_sample_1").mkdir(parents=True)
    assert_fails(run(tmp_path), "cannot read")


def test_missing_slice(tmp_path):
    text = log_text(TT1).replace("t4_mv = ", "t4 = ")
    assert_fails(run(write_runs(tmp_path, {"tt_sample_1": text})), "no t4_mv")


def test_garbled_number(tmp_path):
    text = log_text(TT1).replace("t3_mv = 4.7", "t3_mv = 4.7x")
    assert_fails(run(write_runs(tmp_path, {"tt_sample_1": text})), "t3_mv is not a number")


def test_not_finite(tmp_path):
    text = re.sub(r"t6_mv = \S+", "t6_mv = nan", log_text(TT1))
    assert_fails(run(write_runs(tmp_path, {"tt_sample_1": text})), "not finite")


def test_worst_that_disagrees_with_slices(tmp_path):
    # error_mv twice the largest slice error
    text = log_text(TT1, worst=6.94)
    assert_fails(run(write_runs(tmp_path, {"tt_sample_1": text})), "error_mv")


def test_broken_transient(tmp_path):
    text = log_text(TT1, extra="doAnalyses: TRAN:  Timestep too small; time = 4.1e-07")
    assert_fails(run(write_runs(tmp_path, {"tt_sample_1": text})), "ngspice failed")


def test_strange_folder(tmp_path):
    root = write_runs(tmp_path, {"tt_sample_1": TT1, "Old run": TT2})
    assert_fails(run(root), "not a corner")


def test_absent_corner(tmp_path):
    root = write_runs(tmp_path, {"tt_sample_1": TT1})
    assert_fails(run(root, "--corners", "tt,nocorner"), "no run at nocorner")


# Spread over the samples, and one bench beside another

def test_spread_of_a_corner_by_hand(tmp_path):
    root = write_runs(tmp_path, {"tt_sample_1": TT1, "tt_sample_2": TT2, "tt": [5.0] * 7})
    text = output(root, "--limit", "4")
    values = TT1 + TT2
    mean = sum(values) / 14
    deviation = (sum((value - mean) ** 2 for value in values) / 13) ** 0.5
    match = re.search(r"^tt: 14 thresholds, mean (\S+) mV, standard deviation (\S+) mV, "
                      r"limit (\S+) standard deviations from the mean$", text, re.MULTILINE)
    assert match, text
    assert float(match.group(1)) == pytest.approx(mean, abs=5e-4)
    assert float(match.group(2)) == pytest.approx(deviation, abs=5e-4)
    assert float(match.group(3)) == pytest.approx((4 - abs(mean)) / deviation, abs=0.05)
    # by hand: mean +0.026 mV, deviation 1.569 mV, 2.53 standard deviations
    assert float(match.group(1)) == pytest.approx(0.026, abs=0.001)
    assert float(match.group(2)) == pytest.approx(1.569, abs=0.001)
    assert float(match.group(3)) == pytest.approx(2.53, abs=0.05)


def test_spread_takes_the_nearer_limit(tmp_path):
    # every error 1.5 mV low: the lower limit is nearer
    low = [value - 1.5 for value in TT1]
    root = write_runs(tmp_path, {"tt_sample_1": low, "tt_sample_2": [value - 1.5 for value in TT2]})
    text = output(root, "--limit", "4")
    match = re.search(r"mean (\S+) mV, standard deviation (\S+) mV, limit (\S+) standard", text)
    mean, deviation, sigmas = (float(value) for value in match.groups())
    assert mean == pytest.approx(0.0257 - 1.5, abs=5e-4)
    assert sigmas == pytest.approx((4 - 1.4743) / deviation, abs=0.05)


def test_no_spread_without_mismatch(tmp_path):
    root = write_runs(tmp_path, {"tt": TT1})
    assert "standard deviation" not in output(root, "--limit", "4")


def test_beside_gives_each_difference_and_the_largest(tmp_path):
    write_runs(tmp_path, {"tt_sample_1": TT1, "ff_hot_sample_1": FF1}, bench="thresholds")
    shifted = [value + 0.19 for value in TT1]
    shifted[3] -= 0.56
    write_runs(tmp_path, {"tt_sample_1": shifted, "ff_hot_sample_1": FF1}, bench="thresholds_normal")
    text = output(tmp_path, "--bench", "thresholds_normal", "--beside", "thresholds", "--corners", "tt,ff_hot")
    assert re.search(r"^tt 1 \+0.19 \+0.19 \+0.19 -0.37 \+0.19 \+0.19 \+0.19 0.37$", text, re.MULTILINE), text
    assert "tt: largest difference 0.37 mV" in text
    assert "ff_hot: largest difference 0.00 mV" in text


def test_beside_without_the_same_sample_fails(tmp_path):
    write_runs(tmp_path, {"tt_sample_1": TT1}, bench="thresholds")
    write_runs(tmp_path, {"tt_sample_2": TT1}, bench="thresholds_normal")
    done = run(tmp_path, "--bench", "thresholds_normal", "--beside", "thresholds")
    assert done.returncode != 0
    assert "sample 2" in done.stderr
