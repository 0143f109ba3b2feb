"""Known answers of bench/core_codes.py on synthetic converter waveforms."""

import re
import subprocess
import sys
from pathlib import Path

from test_ramp_codes import LEAD, PERIOD, THRESHOLDS, VDD, ideal_code, moved, write_case

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "core_codes.py"

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# The core bench's inputs: one conversion below the window, the eight centres, then
# 2 mV below and above each threshold
CENTRES = [0.572 + 0.008 * code for code in range(8)]
NEAR = [0.574 + 0.004 * step for step in range(14)]
INPUTS = [0.564] + CENTRES + NEAR


def held_case(path, inputs=INPUTS, thresholds=THRESHOLDS, override=None, **options):
    # each input held over its own period and decided in its middle
    decisions = [(k + 1) * PERIOD for k in range(len(inputs))]
    vin = [(0.0, inputs[0])]
    for k, value in enumerate(inputs[1:], 1):
        step = decisions[k] - PERIOD / 2
        vin += [(step, inputs[k - 1]), (step + 1e-9, value)]
    codes = [ideal_code(value, thresholds) for value in inputs]
    for conversion, code in (override or {}).items():
        codes[conversion] = code
    return write_case(path, vin, decisions, codes, **options)


def script(path, *options):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--vdd", str(VDD), f"--lead={LEAD!r}",
         *options], capture_output=True, text=True, timeout=60)


def run(path, *options):
    return script(path, "--near", "2e-3", *options)


def parsed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def figures(path, *options):
    result = run(path, *options)
    return parsed(result), result.stdout


def test_ideal(tmp_path):
    values, text = figures(held_case(tmp_path / "ideal.dat"))
    assert values == {"missing_codes": 0, "threshold_flips": 0, "conversions": 23}
    assert "codes: 0 0 1 2 3 4 5 6 7 0 1 1 2 2 3 3 4 4 5 5 6 6 7" in text


def test_threshold_up_3mv_flips_above_and_keeps_centres(tmp_path):
    # 0.594 V, 2 mV above threshold 3 at 0.592 V, reads 2 once it moves to 0.595 V
    values, text = figures(held_case(tmp_path / "up.dat", thresholds=moved(3, 0.003)))
    assert (values["missing_codes"], values["threshold_flips"]) == (0, 1)
    assert "flipped at conversions: 15" in text


def test_threshold_down_3mv_flips_below(tmp_path):
    # 0.590 V, 2 mV below threshold 3, reads 3 once it moves to 0.589 V
    values, text = figures(held_case(tmp_path / "down.dat", thresholds=moved(3, -0.003)))
    assert (values["missing_codes"], values["threshold_flips"]) == (0, 1)
    assert "flipped at conversions: 14" in text


def test_threshold_up_5mv_loses_the_centre_too(tmp_path):
    values, text = figures(held_case(tmp_path / "up5.dat", thresholds=moved(3, 0.005)))
    assert (values["missing_codes"], values["threshold_flips"]) == (1, 1)
    assert "wrong at centres of codes: 3" in text


def test_two_thresholds_moved_apart_count_both(tmp_path):
    shifted = [value + 0.003 * (number == 2) - 0.003 * (number == 6)
               for number, value in enumerate(THRESHOLDS, 1)]
    values, text = figures(held_case(tmp_path / "two.dat", thresholds=shifted))
    assert values["threshold_flips"] == 2
    assert "flipped at conversions: 13 20" in text


def test_wrong_code_at_a_centre_only(tmp_path):
    # conversion 6 is the centre of code 4
    values, text = figures(held_case(tmp_path / "centre.dat", override={5: 5}))
    assert (values["missing_codes"], values["threshold_flips"]) == (1, 0)
    assert "wrong at centres of codes: 4" in text


def test_missing_centre_fails(tmp_path):
    inputs = [value for value in INPUTS if abs(value - 0.604) > 1e-6]
    result = run(held_case(tmp_path / "short.dat", inputs=inputs))
    assert result.returncode == 1
    assert "centre of code 4" in result.stderr


def test_missing_side_fails(tmp_path):
    inputs = [value for value in INPUTS if abs(value - 0.618) > 1e-6]
    result = run(held_case(tmp_path / "side.dat", inputs=inputs))
    assert result.returncode == 1
    assert "threshold 6+" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = held_case(tmp_path / "garbled.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.dat")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_near_outside_its_range_is_refused(tmp_path):
    result = script(held_case(tmp_path / "ideal.dat"), "--near", "4e-3")
    assert result.returncode == 2


# Staircase around one threshold: a first conversion, then 2 mV below to 2 mV above in
# 0.5 mV steps

def staircase_inputs(number):
    threshold = THRESHOLDS[number - 1]
    return [threshold - 0.002] + [threshold - 0.002 + 0.0005 * step for step in range(9)]


def run_staircase(path, number):
    return script(path, "--staircase", str(number))


def staircase_figures(path, number):
    return parsed(run_staircase(path, number))


def test_staircase_finds_a_raised_threshold(tmp_path):
    # threshold 5 at 0.6087 V: 0.6085 still reads 4, 0.6090 reads 5
    path = held_case(tmp_path / "up.dat", inputs=staircase_inputs(5),
                     thresholds=moved(5, 0.0007))
    values = staircase_figures(path, 5)
    assert values["threshold_mv"] == 608.75
    assert values["error_mv"] == 0.75


def test_staircase_finds_a_lowered_threshold(tmp_path):
    path = held_case(tmp_path / "down.dat", inputs=staircase_inputs(2),
                     thresholds=moved(2, -0.0013))
    values = staircase_figures(path, 2)
    assert values["threshold_mv"] == 582.75
    assert values["error_mv"] == -1.25


def test_staircase_beyond_its_range_fails(tmp_path):
    path = held_case(tmp_path / "far.dat", inputs=staircase_inputs(3),
                     thresholds=moved(3, 0.0025))
    result = run_staircase(path, 3)
    assert result.returncode == 1
    assert "outside the staircase" in result.stderr


def test_staircase_of_the_wrong_threshold_fails(tmp_path):
    path = held_case(tmp_path / "wrong.dat", inputs=staircase_inputs(3))
    result = run_staircase(path, 4)
    assert result.returncode == 1
    assert "codes 2" in result.stderr


def test_staircase_not_monotonic_fails(tmp_path):
    # conversion 7 (0.5925 V) reads 2 after 0.5920 V read 3
    path = held_case(tmp_path / "bump.dat", inputs=staircase_inputs(3), override={6: 2})
    result = run_staircase(path, 3)
    assert result.returncode == 1
    assert "not monotonic" in result.stderr


def test_staircase_number_as_signoff_writes_it(tmp_path):
    path = held_case(tmp_path / "float.dat", inputs=staircase_inputs(5),
                     thresholds=moved(5, 0.0007))
    assert staircase_figures(path, "5.0")["threshold_mv"] == 608.75
    assert run_staircase(path, "5.5").returncode == 2
