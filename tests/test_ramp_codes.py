"""Known answers of bench/ramp_codes.py on synthetic converter waveforms."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "ramp_codes.py"
CASES = ROOT / "tests" / "cases"

VDD = 1.2
PERIOD = 100e-9
LEAD = 25e-9
WIDTH = 40e-9  # valid high time
EDGE = 1e-9  # transition time of every logic output
BOTTOM = 0.568
LSB = 0.008
THRESHOLDS = [BOTTOM + LSB * k for k in range(1, 8)]

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# Synthetic converter

def level(k):
    # centre of code k, extended beyond the window
    return BOTTOM + LSB * (k + 0.5)


def ideal_code(vin, thresholds=THRESHOLDS):
    return sum(vin >= threshold for threshold in thresholds)


def linear_ramp(start, stop, count):
    # vin from start at 0 to stop at the last of count decisions, one per period
    decisions = [(k + 1) * PERIOD for k in range(count)]
    vin = [(0.0, start), (decisions[-1], stop)]
    inputs = [start + (stop - start) * (k + 1) / count for k in range(count)]
    return vin, decisions, inputs


def staircase(step):
    # vin on the centres -1..8 at the decisions, one per period, stepping one LSB
    # in 2 ns: step > 0 leaves each level that long after its decision,
    # step < 0 enters it that long before
    decisions = [(k + 2) * PERIOD for k in range(-1, 9)]
    vin = [(0.0, level(-2))]
    for k in range(-1, 10):
        entry = (k + 2) * PERIOD + step - (PERIOD if step > 0 else 0.0)
        vin += [(entry, level(k - 1)), (entry + 2e-9, level(k))]
    codes = [min(max(k, 0), 7) for k in range(-1, 9)]
    return vin, decisions, codes


def write_case(path, vin, decisions, codes, *, bits=3, code_delay=0.0,
               return_to_zero=False, undecided=None):
    # valid rises LEAD after each decision; codes change code_delay after that
    rises = [decision + LEAD for decision in decisions]
    end = rises[-1] + WIDTH + 20e-9
    valid = [(0.0, 0.0)]
    for rise in rises:
        valid += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                  (rise + WIDTH - EDGE / 2, VDD), (rise + WIDTH + EDGE / 2, 0.0)]
    bit_waves = []
    for bit in reversed(range(bits)):
        wave, now = [(0.0, 0.0)], 0.0
        for conversion, (rise, code) in enumerate(zip(rises, codes)):
            new = VDD / 2 if undecided == (conversion, bit) else VDD * (code >> bit & 1)
            change = rise + code_delay
            wave += [(change - EDGE / 2, now), (change + EDGE / 2, new)]
            now = new
            if return_to_zero:
                wave += [(rise + WIDTH - EDGE / 2, now), (rise + WIDTH + EDGE / 2, 0.0)]
                now = 0.0
        bit_waves.append(wave)
    waves = [vin, *bit_waves, valid]

    time = sorted({t for wave in waves for t, _ in wave if t < end} | {end})
    # ngspice may repeat a time point
    time.insert(time.index(rises[0] + EDGE / 2), rises[0] + EDGE / 2)
    columns = [time] + [np.interp(time, *zip(*wave)) for wave in waves]
    names = ["time", "v(vin)"] + [f"v(code{bit})" for bit in reversed(range(bits))] + ["v(valid)"]
    lines = [" ".join(f"{name:<15}" for name in names).rstrip()]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_case(path, start=0.564, stop=0.636, count=27, thresholds=THRESHOLDS,
              override=None, **options):
    vin, decisions, inputs = linear_ramp(start, stop, count)
    codes = [ideal_code(value, thresholds) for value in inputs]
    for conversion, code in (override or {}).items():
        codes[conversion] = code
    return write_case(path, vin, decisions, codes, **options)


def moved(threshold, shift):
    # thresholds with number threshold (1..7) moved by shift
    return [value + shift * (number == threshold)
            for number, value in enumerate(THRESHOLDS, 1)]


def edit_rows(path, edit):
    rows = [line.split() for line in path.read_text().splitlines()]
    rows = edit(rows)
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    return path


def code_at(path, instant):
    data = np.loadtxt(path, skiprows=1)
    bits = [np.interp(instant, data[:, 0], data[:, column]) > VDD / 2 for column in (2, 3, 4)]
    return 4 * bits[0] + 2 * bits[1] + bits[2]


# Ideal 3-bit ramp: decisions at 0.564 + (k + 1) 8/3 mV, k = 0..26
IDEAL_CODES = [0] * 4 + [1] * 3 + [2] * 3 + [3] * 3 + [4] * 3 + [5] * 3 + [6] * 3 + [7] * 5
CODE_4 = [13, 14, 15]  # below, at and above the centre
CODE_5 = [16, 17, 18]
CODE_7 = [22, 23, 24, 25, 26]


def literal_cases():
    return {
        "ramp_ideal.dat": lambda path: ramp_case(path),
        "ramp_missing_code.dat": lambda path: ramp_case(path, thresholds=moved(3, 0.005)),
        "ramp_reversals.dat": lambda path: ramp_case(
            path, override={CODE_4[2]: 5, CODE_5[0]: 4, CODE_7[2]: 5}),
    }


# Running the bench

def run(path, lead=LEAD, *options):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--vdd", str(VDD), f"--lead={lead!r}",
         *options],
        capture_output=True, text=True, timeout=60)


def figures(path, lead=LEAD, *options):
    result = run(path, lead, *options)
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    codes = re.search(r"^codes: (.*)$", result.stdout, re.MULTILINE).group(1)
    values["codes"] = [int(code) for code in codes.split()]
    return values


def judged(path, lead=LEAD, *options):
    values = figures(path, lead, *options)
    return (values["missing_codes"], values["reversals"], values["conversions"],
            values["centre_errors"])


# Known answers

def test_case_files_are_current(tmp_path):
    for name, build in literal_cases().items():
        assert (CASES / name).read_text() == build(tmp_path / name).read_text(), name


def test_ideal():
    values = figures(CASES / "ramp_ideal.dat")
    assert values["codes"] == IDEAL_CODES
    assert judged(CASES / "ramp_ideal.dat") == (0, 0, 27, 0)
    assert values["first_valid_ns"] == pytest.approx(125, abs=1e-3)
    assert set(FIGURE.findall(run(CASES / "ramp_ideal.dat").stdout)) == {
        ("missing_codes", "0"), ("reversals", "0"), ("conversions", "27"),
        ("centre_errors", "0"), ("first_valid_ns", "125")}


def test_threshold_up_5mv_loses_code_3_at_its_centre():
    values = figures(CASES / "ramp_missing_code.dat")
    assert values["codes"].count(3) == 1
    assert judged(CASES / "ramp_missing_code.dat") == (1, 0, 27, 1)


def test_threshold_up_3mv_keeps_every_centre(tmp_path):
    # 0.5933 V gives code 2 at 2.67 mV from the centre of 3: outside a quarter LSB
    path = ramp_case(tmp_path / "up3.dat", thresholds=moved(3, 0.003))
    assert figures(path)["codes"].count(3) == 2
    assert judged(path) == (0, 0, 27, 0)


def test_quarter_lsb_reaches_past_an_eighth(tmp_path):
    # decisions 1.5 mV below each centre; code 2 at 0.5945 V is wrong there
    path = ramp_case(tmp_path / "near.dat", start=0.5625, stop=0.6345,
                     thresholds=moved(3, 0.003))
    assert judged(path) == (1, 0, 27, 1)


def test_wrong_centre_code_counts_once(tmp_path):
    # code 3 neither produced nor right at its centre
    path = ramp_case(tmp_path / "no3.dat", override={10: 2, 11: 2, 12: 2})
    assert judged(path) == (1, 0, 27, 1)


def test_reversals_count_steps_not_size():
    # 4 5 4 5 and 7 5 7: two steps down, sizes 1 and 2
    values = figures(CASES / "ramp_reversals.dat")
    assert values["codes"][12:20] == [3, 4, 4, 5, 4, 5, 5, 6]
    assert judged(CASES / "ramp_reversals.dat") == (0, 2, 27, 0)


def test_reversal_of_three_codes_counts_one(tmp_path):
    path = ramp_case(tmp_path / "drop3.dat", override={CODE_7[2]: 4})
    assert figures(path)["codes"][21:] == [6, 7, 7, 4, 7, 7]
    assert judged(path) == (0, 1, 27, 0)


def test_two_bits_and_names_without_v(tmp_path):
    thresholds = [0.584, 0.600, 0.616]
    path = ramp_case(tmp_path / "two.dat", bits=2, thresholds=thresholds)
    edit_rows(path, lambda rows: [["time", "VIN", "V(CODE1)", "code0", "v(valid)"]] + rows[1:])
    values = figures(path, LEAD, "--bits", "2")
    assert values["codes"] == [0] * 7 + [1] * 6 + [2] * 6 + [3] * 8
    assert judged(path, LEAD, "--bits", "2") == (0, 0, 27, 0)


# Lead and reading instant

@pytest.mark.parametrize("wrong_lead", [
    0.0,  # vin at the valid edge
    -LEAD,  # after the edge
    LEAD / 2,
    LEAD - WIDTH,  # the falling edge less the lead
    -WIDTH,  # at the falling edge
])
def test_late_reading_of_vin_is_caught(tmp_path, wrong_lead):
    # vin steps one LSB 10 ns after each decision
    path = write_case(tmp_path / "after.dat", *staircase(10e-9))
    assert judged(path) == (0, 0, 10, 0)
    assert judged(path, wrong_lead) == (7, 0, 10, 7)


@pytest.mark.parametrize("wrong_lead", [2 * LEAD, 1.5 * LEAD])
def test_early_reading_of_vin_is_caught(tmp_path, wrong_lead):
    # vin steps one LSB 12 ns before each decision
    path = write_case(tmp_path / "before.dat", *staircase(-12e-9))
    assert judged(path) == (0, 0, 10, 0)
    assert judged(path, wrong_lead) == (7, 0, 10, 7)


@pytest.mark.parametrize("return_to_zero", [False, True])
def test_code_read_mid_pulse(tmp_path, return_to_zero):
    # one decision per LSB at each centre; codes settle 10 ns after valid rises
    vin, decisions, inputs = linear_ramp(level(-2), level(8), 10)
    codes = [ideal_code(value) for value in inputs]
    path = write_case(tmp_path / "settle.dat", vin, decisions, codes,
                      code_delay=10e-9, return_to_zero=return_to_zero)
    at_edge = [code_at(path, decision + LEAD) for decision in decisions]
    assert at_edge != codes
    assert judged(path) == (0, 0, 10, 0)
    assert figures(path)["codes"] == codes


# Failures

def assert_fails(result, words):
    assert result.returncode != 0
    assert re.search(words, result.stderr, re.IGNORECASE), result.stderr
    assert not FIGURE.search(result.stdout)


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "absent.dat"), "cannot read")


def test_missing_column(tmp_path):
    path = edit_rows(ramp_case(tmp_path / "no_code1.dat"),
                     lambda rows: [row[:3] + row[4:] for row in rows])
    assert_fails(run(path), r"no column v\(code1\)")


@pytest.mark.parametrize("garble", [
    lambda row: row[:2] + ["0.5x"] + row[3:],
    lambda row: row[:-1],
])
def test_garbled_row(tmp_path, garble):
    path = edit_rows(ramp_case(tmp_path / "garbled.dat"),
                     lambda rows: rows[:20] + [garble(rows[20])] + rows[21:])
    assert_fails(run(path), "line 21")


def test_one_data_row(tmp_path):
    path = edit_rows(ramp_case(tmp_path / "short.dat"), lambda rows: rows[:2])
    assert_fails(run(path), "only 1 data row,")


def test_no_valid_pulse(tmp_path):
    path = edit_rows(ramp_case(tmp_path / "idle.dat"),
                     lambda rows: rows[:1] + [row[:-1] + ["0"] for row in rows[1:]])
    assert_fails(run(path), "no valid pulse")


def test_undecided_bit(tmp_path):
    path = ramp_case(tmp_path / "undecided.dat", undecided=(5, 1))
    assert_fails(run(path), r"v\(code1\) undecided")


def test_falling_ramp(tmp_path):
    path = ramp_case(tmp_path / "falling.dat", start=0.636, stop=0.564)
    assert_fails(run(path), "not rising")


@pytest.mark.parametrize("start, stop, side", [
    (0.540, 0.600, "never above the last threshold"),
    (0.600, 0.660, "never below the first threshold"),
])
def test_ramp_outside_window(tmp_path, start, stop, side):
    path = ramp_case(tmp_path / "outside.dat", start=start, stop=stop)
    assert_fails(run(path), side)


if __name__ == "__main__":
    # rewrite the literal cases
    for name, build in literal_cases().items():
        build(CASES / name)


# Held inputs

def held_case(path, inputs, codes):
    # vin settles 30 ns before each decision and holds through it
    decisions = [(k + 1) * PERIOD for k in range(len(inputs))]
    vin = [(0.0, inputs[0])]
    for decision, value in zip(decisions, inputs):
        vin += [(decision - 31e-9, vin[-1][1]), (decision - 30e-9, value)]
    return write_case(path, vin, decisions, codes)


def held(path):
    result = run(path, LEAD, "--held")
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    wrong = re.search(r"^wrong at conversions: (.*)$", result.stdout, re.MULTILINE).group(1)
    return values, wrong


HELD_INPUTS = [0.0, 1.2, 0.596, 1.2, 0.604, 0.0, 0.596, 0.0, 0.604]
HELD_CODES = [0, 7, 3, 7, 4, 0, 3, 0, 4]


def test_held_extremes_and_centres_right(tmp_path):
    values, wrong = held(held_case(tmp_path / "held.dat", HELD_INPUTS, HELD_CODES))
    assert values == {"wrong_codes": 0, "conversions": 9}
    assert wrong == "none"


@pytest.mark.parametrize("conversion, code", [(2, 4), (4, 3), (1, 6), (5, 1)])
def test_held_wrong_code_counted_where_it_is(tmp_path, conversion, code):
    codes = list(HELD_CODES)
    codes[conversion] = code
    values, wrong = held(held_case(tmp_path / "held.dat", HELD_INPUTS, codes))
    assert values["wrong_codes"] == 1
    assert wrong == str(conversion + 1)


def test_held_two_wrong_codes_in_either_order(tmp_path):
    for first, second in ((2, 6), (6, 2)):
        codes = list(HELD_CODES)
        codes[first], codes[second] = 4, 2
        values, wrong = held(held_case(tmp_path / f"held{first}.dat", HELD_INPUTS, codes))
        assert values["wrong_codes"] == 2
        assert wrong == f"{min(first, second) + 1} {max(first, second) + 1}"


def test_held_input_near_threshold_not_judged(tmp_path):
    # 0.601 V lies 1 mV from the threshold at 0.600 V, under a quarter LSB
    inputs = [0.0, 0.601, 0.6025]
    values, wrong = held(held_case(tmp_path / "near.dat", inputs, [0, 3, 3]))
    assert values["wrong_codes"] == 1
    assert wrong == "3"


def test_held_ideal_ramp_needs_no_ramp_check(tmp_path):
    # a falling sequence is refused as a ramp and accepted as held inputs
    inputs = [0.628, 0.612, 0.596, 0.580]
    path = held_case(tmp_path / "falling.dat", inputs, [7, 5, 3, 1])
    assert run(path).returncode == 1
    values, _ = held(path)
    assert values["wrong_codes"] == 0


def test_held_garbled_file_fails(tmp_path):
    path = held_case(tmp_path / "held.dat", HELD_INPUTS, HELD_CODES)
    edit_rows(path, lambda rows: rows[:5] + [rows[5][:-1]] + rows[6:])
    result = run(path, LEAD, "--held")
    assert result.returncode == 1
    assert "values" in result.stderr
