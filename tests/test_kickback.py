"""Known answers of bench/kickback.py on synthetic converter waveforms."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "kickback.py"

VDD = 1.2
NS = 1e-9
STEP = 0.05 * NS
STOP = 535 * NS
COLUMNS = ["v(vs)", "v(vin)", "i(vi)", "v(code2)", "v(code1)", "v(code0)", "v(valid)",
           "v(xadc.ph_o)", "v(xadc.ph_l)"]
ARGS = ["--vdd", "1.2", "--first", "255e-9", "--period", "100e-9", "--conversions", "2",
        "--lead", "37.5e-9"]

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# Synthetic converter

def store_edge(conversion):
    # ph_o falls 0.9 ns into slot 0 of conversion 1, 2, ...
    return (55 + 100 * (conversion - 1) + 0.9) * NS


def latch_edge(conversion):
    # ph_l rises 1.1 ns into slot 2
    return (80 + 100 * (conversion - 1) + 1.1) * NS


def pwl(time, points):
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def triangle(time, at, height, base=2 * NS):
    return pwl(time, [(at, 0.0), (at + base / 2, height), (at + base, 0.0)]) * (
        (time >= at) & (time <= at + base))


def plateau(time, start, end, height, edge=0.2 * NS):
    return pwl(time, [(0.0, 0.0), (start - edge, 0.0), (start, height), (end, height),
                      (end + edge, 0.0), (STOP, 0.0)])


def phases(time, stuck_store=False):
    store, latch = [(0.0, VDD)], [(0.0, 0.0)]
    for conversion in range(1, 6):
        fall = store_edge(conversion) - 0.1 * NS
        if not stuck_store:
            store += [(fall, VDD), (fall + 0.2 * NS, 0.0), (fall + 37 * NS, 0.0),
                      (fall + 37.2 * NS, VDD)]
        rise = latch_edge(conversion) - 0.1 * NS
        latch += [(rise, 0.0), (rise + 0.2 * NS, VDD), (rise + 12.5 * NS, VDD),
                  (rise + 12.7 * NS, 0.0)]
    store.append((STOP, store[-1][1]))
    latch.append((STOP, 0.0))
    return pwl(time, store), pwl(time, latch)


def outputs(time, codes, undecided=None):
    # valid rises at 205, 305, ... ns for 25 ns; the code changes 0.3 ns after
    valid = [(0.0, 0.0)]
    bits = {bit: [(0.0, 0.0)] for bit in range(3)}
    for index, code in enumerate(codes):
        rise = (205 + 100 * index) * NS
        valid += [(rise - 0.1 * NS, 0.0), (rise + 0.1 * NS, VDD), (rise + 24.9 * NS, VDD),
                  (rise + 25.1 * NS, 0.0)]
        for bit in range(3):
            new = VDD / 2 if undecided == (index, bit) else VDD * (code >> bit & 1)
            before = bits[bit][-1][1]
            bits[bit] += [(rise + 0.2 * NS, before), (rise + 0.4 * NS, new)]
    valid.append((STOP, 0.0))
    for bit in range(3):
        bits[bit].append((STOP, bits[bit][-1][1]))
    return [pwl(time, bits[bit]) for bit in (2, 1, 0)], pwl(time, valid)


def write_case(path, level=0.604, codes=(4, 4, 4, 4), disturbance=None, current=None,
               stop=STOP, columns=COLUMNS, stuck_store=False, undecided=None):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    source = np.full_like(time, level)
    error = disturbance(time) if disturbance else np.zeros_like(time)
    supply = current(time) if current else np.zeros_like(time)
    code_waves, valid = outputs(time, codes, undecided)
    store, latch = phases(time, stuck_store)
    waves = dict(zip(COLUMNS, [source, source + error, supply, *code_waves, valid, store, latch]))
    data = np.column_stack([time] + [waves[name] for name in columns])
    np.savetxt(path, data, header="time " + " ".join(columns), comments="", fmt="%.10e")
    return path


def run(path, *extra):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *ARGS, *extra],
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


def figures_of(path, *extra):
    code, figures, log = run(path, *extra)
    assert code == 0, log
    return figures, log


# Kick

@pytest.mark.parametrize("first, second, peak_ns", [(30e-3, -50e-3, 357), (-50e-3, 30e-3, 257)])
def test_kick_is_largest_magnitude_in_either_order(tmp_path, first, second, peak_ns):
    def disturbance(time):
        # the 200 mV kick of conversion 2 comes before the measured conversions
        return (triangle(time, 156 * NS, 0.2) + triangle(time, 256 * NS, first)
                + triangle(time, 356 * NS, second))
    figures, log = figures_of(write_case(tmp_path / "kick.dat", disturbance=disturbance))
    assert figures["kick_mv"] == pytest.approx(50, rel=1e-3), log
    assert figures["kick_at_ns"] == pytest.approx(peak_ns, abs=0.06)


def test_kick_after_last_conversion_is_ignored(tmp_path):
    def disturbance(time):
        return triangle(time, 256 * NS, 20e-3) + triangle(time, 470 * NS, 90e-3)
    figures, log = figures_of(write_case(tmp_path / "kick.dat", disturbance=disturbance))
    assert figures["kick_mv"] == pytest.approx(20, rel=1e-3), log


# Charge and mean shift

@pytest.mark.parametrize("supply_ua, charge_pc", [(-3.0, 0.3), (5.0, -0.5)])
def test_charge_drawn_is_minus_source_current(tmp_path, supply_ua, charge_pc):
    # ngspice i(vi) is negative while the source drives current into vin
    figures, log = figures_of(write_case(
        tmp_path / "kick.dat", current=lambda time: np.full_like(time, supply_ua * 1e-6)))
    assert figures["charge_pc"] == pytest.approx(charge_pc, rel=1e-4), log
    assert figures["current_ua"] == pytest.approx(-supply_ua, rel=1e-4)


def test_charge_is_mean_of_measured_conversions(tmp_path):
    # 3 uA throughout, 0.3 pC a conversion, and 1 pC more in conversion 3 only
    # (a 1 mA triangle 2 ns wide); conversion 2 carries 5 pC that must not count
    def current(time):
        return (np.full_like(time, -3e-6) + triangle(time, 300 * NS, -1e-3)
                + triangle(time, 200 * NS, -5e-3))
    figures, log = figures_of(write_case(tmp_path / "kick.dat", current=current))
    assert figures["charge_pc"] == pytest.approx(0.8, rel=1e-3), log
    assert figures["current_ua"] == pytest.approx(8.0, rel=1e-3)
    assert "charge per conversion (pC): 1.30000 0.30000" in log


def test_mean_shift(tmp_path):
    # -2 mV throughout, and a 40 mV triangle 2 ns wide adds 0.2 mV over 200 ns
    def disturbance(time):
        return np.full_like(time, -2e-3) + triangle(time, 300 * NS, 40e-3)
    figures, log = figures_of(write_case(tmp_path / "kick.dat", disturbance=disturbance))
    assert figures["shift_mv"] == pytest.approx(-1.8, rel=1e-3), log
    assert figures["kick_mv"] == pytest.approx(38, rel=1e-3)


# Residual ahead of the sampling edges

@pytest.mark.parametrize("before_store, before_latch, residual", [
    (0.3e-3, -0.7e-3, -0.7),
    (0.7e-3, -0.3e-3, 0.7),
])
def test_residual_is_worst_in_either_order(tmp_path, before_store, before_latch, residual):
    def disturbance(time):
        # flat from 1.5 to 0.5 ns ahead of the edge, so 1 ns ahead reads the plateau;
        # the 30 mV kick right after the edge must not be read
        return (plateau(time, store_edge(3) - 1.5 * NS, store_edge(3) - 0.5 * NS, before_store)
                + plateau(time, latch_edge(4) - 1.5 * NS, latch_edge(4) - 0.5 * NS, before_latch)
                + triangle(time, store_edge(4), 30e-3))
    figures, log = figures_of(write_case(tmp_path / "kick.dat", disturbance=disturbance))
    assert figures["residual_mv"] == pytest.approx(residual, rel=1e-3), log
    assert figures["kick_mv"] == pytest.approx(30, rel=1e-3)


def test_missing_sampling_edge_fails(tmp_path):
    code, figures, log = run(write_case(tmp_path / "kick.dat", stuck_store=True))
    assert code != 0
    assert not figures, log
    assert "ph_o" in log


# Codes

@pytest.mark.parametrize("level, code", [
    (0.0, 0), (0.604, 4), (0.602, 4), (0.6019999, 4), (0.598, 3), (0.626, 7), (1.2, 7)])
def test_right_codes(tmp_path, level, code):
    figures, log = figures_of(write_case(tmp_path / "kick.dat", level=level, codes=(code,) * 4))
    assert figures["wrong_codes"] == 0, log
    assert figures["conversions"] == 4


def test_wrong_code_is_counted(tmp_path):
    figures, log = figures_of(write_case(tmp_path / "kick.dat", level=0.604, codes=(4, 3, 4, 5)))
    assert figures["wrong_codes"] == 2, log


def test_code_near_threshold_is_not_judged(tmp_path):
    figures, log = figures_of(write_case(tmp_path / "kick.dat", level=0.601, codes=(3, 4, 3, 4)))
    assert "wrong_codes" not in figures, log
    assert "codes not judged" in log
    assert figures["conversions"] == 4


def test_undecided_code_fails(tmp_path):
    code, figures, log = run(write_case(tmp_path / "kick.dat", undecided=(2, 1)))
    assert code != 0
    assert "wrong_codes" not in figures, log


def test_no_valid_pulse_fails(tmp_path):
    code, figures, log = run(write_case(tmp_path / "kick.dat", codes=()))
    assert code != 0
    assert not figures, log


# Broken input

def test_missing_column_fails(tmp_path):
    columns = [name for name in COLUMNS if name != "i(vi)"]
    code, figures, log = run(write_case(tmp_path / "kick.dat", columns=columns))
    assert code != 0
    assert not figures, log
    assert "i(vi)" in log


def test_short_run_fails(tmp_path):
    code, figures, log = run(write_case(tmp_path / "kick.dat", stop=400 * NS))
    assert code != 0
    assert not figures, log


def test_garbled_number_fails(tmp_path):
    path = write_case(tmp_path / "kick.dat")
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    fields[2] = "1.2e-0x3"
    lines[5000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, log = run(path)
    assert code != 0
    assert not figures, log


def test_missing_file_fails(tmp_path):
    code, figures, log = run(tmp_path / "absent.dat")
    assert code != 0
    assert not figures, log
