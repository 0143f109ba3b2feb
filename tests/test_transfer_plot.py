"""Known answers of tools/transfer_plot.py on the ramp cases of the ramp bench's tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "transfer_plot.py"
CASES = ROOT / "tests" / "cases"
LEAD = 25e-9  # as written into the cases

# The cases decide at 0.564 V + (k + 1) 8/3 mV, k = 0..26.
INPUTS_MV = [564 + (k + 1) * 8 / 3 for k in range(27)]


def run(path, *options, lead=LEAD):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--vdd", "1.2",
                           f"--lead={lead!r}", *options],
                          capture_output=True, text=True, timeout=60)


def transitions(path, *options, lead=LEAD):
    done = run(path, *options, lead=lead)
    assert done.returncode == 0, done.stderr
    found = {}
    for line in re.findall(r"(?m)^t\d .*$", done.stdout):
        name, ideal, below, above, *note = line.split()
        found[name] = (float(ideal), None if below == "-" else float(below),
                       None if above == "-" else float(above), note)
    return found, done.stdout


def conversions(text):
    rows = re.findall(r"(?m)^(\d+) (\S+) (\d) (\d)$", text)
    return [(int(place), float(vin), int(code), int(ideal)) for place, vin, code, ideal in rows]


def test_ideal_ramp_brackets_every_threshold():
    found, text = transitions(CASES / "ramp_ideal.dat")
    assert len(found) == 7
    for number in range(1, 8):
        ideal, below, above, note = found[f"t{number}"]
        assert ideal == pytest.approx(568 + 8 * number, abs=1e-9)
        # the nearest decisions, 1.33 mV either side
        assert below == pytest.approx(ideal - 4 / 3, abs=0.006)
        assert above == pytest.approx(ideal + 4 / 3, abs=0.006)
        assert note == []


def test_ideal_ramp_conversions():
    _, text = transitions(CASES / "ramp_ideal.dat")
    rows = conversions(text)
    assert [row[0] for row in rows] == list(range(1, 28))
    assert [row[1] for row in rows] == pytest.approx(INPUTS_MV, abs=0.006)
    assert [row[2] for row in rows] == [row[3] for row in rows]
    assert rows[3][2:] == (0, 0) and rows[4][2:] == (1, 1)


def test_threshold_up_5mv():
    # t3 at 597 mV: code 2 up to 596.00 mV, code 3 from 598.67 mV
    found, _ = transitions(CASES / "ramp_missing_code.dat")
    assert found["t3"][1:3] == pytest.approx((596.00, 598.67), abs=0.006)
    assert found["t2"][1:3] == pytest.approx((582.67, 585.33), abs=0.006)
    assert found["t4"][1:3] == pytest.approx((598.67, 601.33), abs=0.006)


def test_reversals_show_as_overlap():
    # codes 4 5 4 5 around t5 and 7 5 7 at the top
    found, _ = transitions(CASES / "ramp_reversals.dat")
    assert found["t5"][3] == ["overlap"]
    below, above = found["t5"][1:3]
    assert below > above
    assert found["t6"][3] == ["overlap"] and found["t7"][3] == ["overlap"]
    assert found["t4"][3] == [] and found["t3"][3] == []


def test_lead_moves_the_inputs():
    # half a period later vin has risen by half a step of the ramp; the case holds
    # vin after the last decision, so that one is left out
    _, early = transitions(CASES / "ramp_ideal.dat")
    _, late = transitions(CASES / "ramp_ideal.dat", lead=LEAD - 50e-9)
    shift = [b[1] - a[1] for a, b in zip(conversions(early), conversions(late))]
    assert shift[:26] == pytest.approx([4 / 3] * 26, abs=0.011)


def test_no_code_above_a_threshold(tmp_path):
    # cut after the decision at 622.67 mV, so t7 has no upper side
    text = (CASES / "ramp_ideal.dat").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    kept = [text[0]] + [" ".join(row) for row in rows if float(row[0]) < 2.3e-6]
    path = tmp_path / "short.dat"
    path.write_text("\n".join(kept) + "\n")
    found, text = transitions(path)
    assert conversions(text)[-1][1:3] == (622.67, 6)
    assert found["t7"][1:3] == (None, None)
    assert found["t6"][1:3] == pytest.approx((614.67, 617.33), abs=0.006)


# Failures

def test_missing_file(tmp_path):
    done = run(tmp_path / "absent.dat")
    assert done.returncode == 1
    assert "cannot read" in done.stderr
    assert "threshold" not in done.stdout


def test_garbled_row(tmp_path):
    lines = (CASES / "ramp_ideal.dat").read_text().splitlines()
    lines[30] = lines[30].replace("e-01", "e-0x", 1)
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(lines) + "\n")
    done = run(path)
    assert done.returncode == 1
    assert "line 31" in done.stderr


def test_missing_column(tmp_path):
    lines = [line.split() for line in (CASES / "ramp_ideal.dat").read_text().splitlines()]
    path = tmp_path / "no_valid.dat"
    path.write_text("\n".join(" ".join(row[:-1]) for row in lines) + "\n")
    done = run(path)
    assert done.returncode == 1
    assert "v(valid)" in done.stderr
