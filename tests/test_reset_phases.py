"""bench/reset_phases.py: glitch counts and the bypass margin on waveforms of known answer."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "bench" / "reset_phases.py"
VDD = 1.2
NETS = ["rst_n", "clk", "xadc.ph_b", "xadc.ph_l", "xadc.ph_e", "xadc.ph_g", "xadc.ph_o",
        "xadc.ph_a", "xadc.byp", "xadc.xctrl.phases_ph_b_delayed"]


def edge(at, rising, width=0.2e-9):
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    return [(at, start), (at + width, end)]


def level(value):
    return [(0.0, value)]


def clean():
    """A reset at 10 ns in a compare slot, released at 35 ns, then the bypass turning on
    at 60 ns with ph_b_delayed falling 0.5 ns later and a 20 mV bump on ph_o."""
    clock = level(0.0)
    for start in np.arange(5e-9, 100e-9, 25e-9):
        clock += edge(start, True) + edge(start + 12.5e-9, False)
    return {
        "rst_n": level(VDD) + edge(10e-9, False) + edge(35e-9, True),
        "clk": clock,
        "xadc.ph_b": level(VDD) + edge(10.3e-9, False),
        "xadc.ph_l": level(0.0),
        "xadc.ph_e": level(0.0),
        "xadc.ph_g": level(0.0) + edge(10.1e-9, True) + edge(56e-9, False),
        "xadc.ph_o": level(0.0) + edge(10.9e-9, True) + edge(56.5e-9, False)
        + [(60.2e-9, 0.0), (60.3e-9, 0.02), (60.4e-9, 0.0)],
        "xadc.ph_a": level(0.0) + edge(10.6e-9, True) + edge(57e-9, False),
        "xadc.byp": level(0.0) + edge(60e-9, True),
        "xadc.xctrl.phases_ph_b_delayed": level(VDD) + edge(10.5e-9, False) + edge(58e-9, True)
        + edge(60.5e-9, False),
    }


def write(path, waves, stop=100e-9, step=10e-12):
    time = np.arange(0.0, stop, step)
    columns = [time]
    for net in NETS:
        points = sorted(waves[net])
        columns.append(np.interp(time, [p[0] for p in points], [p[1] for p in points]))
    header = "time " + " ".join(f"v({net})" for net in NETS)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.6e")
    return path


def run(path, resets=1, events=1, vdd=VDD):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--vdd", str(vdd),
         "--resets", str(resets), "--bypass-events", str(events)],
        capture_output=True, text=True, cwd=REPO,
    )
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def test_clean_reset_and_margin(tmp_path):
    result, figures = run(write(tmp_path / "reset.dat", clean()))
    assert result.returncode == 0, result.stderr
    assert figures == {"resets": 1, "glitches": 0, "largest_bump_mv": 0.0, "wrong_levels": 0,
                       "overlaps": 0, "bypass_events": 1, "bypass_margin_ns": 0.5,
                       "ph_o_peak_mv": 20.0}


@pytest.mark.parametrize("net, extra, glitches", [
    ("xadc.ph_e", edge(12e-9, True) + edge(13e-9, False), 1),         # full pulse
    ("xadc.ph_e", [(12e-9, 0.0), (12.3e-9, 0.3), (12.6e-9, 0.0)], 1),  # runt above 10 %
    ("xadc.ph_e", [(12e-9, 0.0), (12.3e-9, 0.1), (12.6e-9, 0.0)], 0),  # below 10 %
    ("xadc.ph_l", edge(12e-9, True) + edge(13e-9, False) + edge(14e-9, True)
     + edge(15e-9, False), 2),                                         # two pulses
    ("xadc.ph_l", edge(40e-9, True) + edge(41e-9, False), 1),         # after the release
    ("xadc.ph_l", edge(40e-9, True), 1),                               # moves after the release
])
def test_glitches_counted(tmp_path, net, extra, glitches):
    waves = clean()
    waves[net] = waves[net] + extra
    result, figures = run(write(tmp_path / "reset.dat", waves))
    assert result.returncode == 0, result.stderr
    assert figures["glitches"] == glitches
    assert figures["wrong_levels"] == 0


@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_largest_bump_of_quiet_phases(tmp_path, first, second):
    """A bump on ph_l during reset and a dip on ph_g after the release, both below
    the glitch level, in either size order; the rising ph_g in reset and ph_e
    swinging below ground are no bump."""
    waves = clean()
    waves["xadc.ph_l"] = level(0.0) + [(12e-9, 0.0), (12.3e-9, first), (12.6e-9, 0.0)]
    waves["xadc.ph_g"] = waves["xadc.ph_g"] + [(40e-9, VDD), (40.3e-9, VDD - second), (40.6e-9, VDD)]
    waves["xadc.ph_e"] = level(0.0) + [(20e-9, 0.0), (20.3e-9, -0.1), (20.6e-9, 0.0)]
    result, figures = run(write(tmp_path / "reset.dat", waves))
    assert result.returncode == 0, result.stderr
    assert figures["glitches"] == 0
    assert figures["largest_bump_mv"] == pytest.approx(80.0, abs=0.2)


def test_dip_on_a_changing_phase(tmp_path):
    waves = clean()
    waves["xadc.ph_g"] = level(0.0) + edge(10.1e-9, True) + edge(11e-9, False) + edge(11.5e-9, True) \
        + edge(56e-9, False)
    result, figures = run(write(tmp_path / "reset.dat", waves))
    assert result.returncode == 0, result.stderr
    assert figures["glitches"] == 1


def test_wrong_reset_level(tmp_path):
    waves = clean()
    waves["xadc.ph_g"] = level(0.0)
    result, figures = run(write(tmp_path / "reset.dat", waves))
    assert result.returncode == 0, result.stderr
    assert figures["wrong_levels"] == 1
    assert figures["glitches"] == 0


def test_overlap_of_ph_b_and_ph_a(tmp_path):
    waves = clean()
    waves["xadc.ph_a"] = level(0.0) + edge(10.1e-9, True) + edge(57e-9, False)
    result, figures = run(write(tmp_path / "reset.dat", waves))
    assert result.returncode == 0, result.stderr
    assert figures["overlaps"] == 1


def test_margin_sign(tmp_path):
    waves = clean()
    waves["xadc.xctrl.phases_ph_b_delayed"] = level(VDD) + edge(10.5e-9, False) + edge(58e-9, True) \
        + edge(59.7e-9, False)
    result, figures = run(write(tmp_path / "reset.dat", waves))
    assert result.returncode == 0, result.stderr
    assert figures["bypass_margin_ns"] == pytest.approx(-0.3, abs=2e-3)


@pytest.mark.parametrize("first, second", [((0.5, 0.02), (0.2, 0.05)), ((0.2, 0.05), (0.5, 0.02))])
def test_worst_of_two_turn_ons(tmp_path, first, second):
    waves = clean()
    waves["xadc.byp"] = level(0.0) + edge(60e-9, True) + edge(70e-9, False) + edge(80e-9, True)
    waves["xadc.xctrl.phases_ph_b_delayed"] = level(VDD) + edge(10.5e-9, False) + edge(58e-9, True) \
        + edge(60e-9 + first[0] * 1e-9, False) + edge(75e-9, True) + edge(80e-9 + second[0] * 1e-9, False)
    waves["xadc.ph_o"] = level(0.0) + edge(10.9e-9, True) + edge(56.5e-9, False) \
        + [(60.2e-9, 0.0), (60.3e-9, first[1]), (60.4e-9, 0.0)] \
        + [(80.2e-9, 0.0), (80.3e-9, second[1]), (80.4e-9, 0.0)]
    result, figures = run(write(tmp_path / "reset.dat", waves), events=2)
    assert result.returncode == 0, result.stderr
    assert figures["bypass_events"] == 2
    assert figures["bypass_margin_ns"] == pytest.approx(0.2, abs=2e-3)
    assert figures["ph_o_peak_mv"] == pytest.approx(50.0, abs=0.2)


@pytest.mark.parametrize("resets, events, message", [
    (2, 1, "1 reset pulses in the data, 2 expected"),
    (1, 0, "1 bypass turn-ons in the data, 0 expected"),
])
def test_counts_must_match_the_deck(tmp_path, resets, events, message):
    result, _ = run(write(tmp_path / "reset.dat", clean()), resets=resets, events=events)
    assert result.returncode != 0
    assert message in result.stderr


def test_reset_never_released_fails(tmp_path):
    waves = clean()
    waves["rst_n"] = level(VDD) + edge(10e-9, False)
    result, _ = run(write(tmp_path / "reset.dat", waves))
    assert result.returncode != 0
    assert "never released" in result.stderr


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "reset.dat", clean())
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xadc.byp)", "v(xadc.bypass)")
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(path)
    assert result.returncode != 0
    assert "0 columns name net byp" in result.stderr


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "reset.dat", clean())
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path / "none.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_unlikely_supply_fails(tmp_path):
    result, _ = run(write(tmp_path / "reset.dat", clean()), vdd=12)
    assert result.returncode != 0
    assert "not a supply" in result.stderr
