"""Known answers of the azflash model and of the model bench's readers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from model import azflash  # noqa: E402
import model_bench  # noqa: E402


def quiet_slice(k, **changes):
    values = dict(ideal=azflash.IDEAL[k], ladder_error=0.0, gain=5.0, residue=0.0,
                  latch_offset=0.0, noise=0.0)
    values.update(changes)
    return azflash.Slice(**values)


# thresholds

def test_clean_slice_lands_on_its_tap():
    s = quiet_slice(3, ladder_error=0.4e-3)
    assert s.threshold == pytest.approx(0.600 + 0.4e-3, abs=1e-12)


def test_latch_offset_divided_by_gain():
    s = quiet_slice(0, gain=4.0, latch_offset=10e-3)
    assert s.threshold - s.ideal == pytest.approx(2.5e-3, abs=1e-12)


def test_residue_moves_threshold_the_other_way():
    s = quiet_slice(0, gain=5.0, residue=5e-3)
    assert s.threshold - s.ideal == pytest.approx(-1e-3, abs=1e-12)


# bubble correction

@pytest.mark.parametrize("levels, code", [
    ([0, 0, 0, 0, 0, 0, 0], 0),
    ([1, 1, 1, 0, 0, 0, 0], 3),
    ([1, 1, 1, 1, 1, 1, 1], 7),
    ([1, 1, 0, 0, 1, 0, 0], 2),     # a lone one above the edge is dropped
    ([1, 1, 1, 0, 1, 0, 0], 4),     # a zero between ones is filled
    ([0, 0, 0, 0, 0, 0, 1], 0),
    ([1, 0, 0, 0, 0, 0, 0], 1),
])
def test_bubble_correction(levels, code):
    assert azflash.bubble_corrected_code(levels) == code


# linearity

def test_ideal_thresholds_have_no_dnl():
    slices = [quiet_slice(k) for k in range(7)]
    vin, codes = azflash.ramp_codes(slices, 200_000, seed=1)
    dnl, inl = azflash.linearity(vin, codes)
    assert np.max(np.abs(dnl)) < 0.002
    assert np.max(np.abs(inl)) < 0.002


def test_uneven_thresholds_known_dnl():
    # the third threshold 2 mV high: code 2 is 1.25 LSB wide, code 3 0.75 LSB
    slices = [quiet_slice(k) for k in range(7)]
    slices[2] = quiet_slice(2, ladder_error=2e-3)
    vin, codes = azflash.ramp_codes(slices, 400_000, seed=1)
    dnl, inl = azflash.linearity(vin, codes)
    assert dnl[1] == pytest.approx(0.25, abs=0.005)
    assert dnl[2] == pytest.approx(-0.25, abs=0.005)
    assert inl[2] == pytest.approx(0.25, abs=0.005)
    assert np.max(np.abs(np.delete(dnl, [1, 2]))) < 0.005


def test_noise_keeps_ideal_dnl_small():
    slices = [quiet_slice(k, noise=0.3e-3) for k in range(7)]
    vin, codes = azflash.ramp_codes(slices, 400_000, seed=2)
    dnl, _ = azflash.linearity(vin, codes)
    assert np.max(np.abs(dnl)) < 0.01


def test_ramp_short_of_an_end_code_fails():
    vin = np.linspace(0.58, 0.62, 100)
    codes = np.clip(((vin - 0.572) / 8e-3).astype(int), 1, 7)
    with pytest.raises(ValueError):
        azflash.linearity(vin, codes)


# bench readers

def sample_line(tag, k, lp=0.0, ln=0.0, dp=0.0, dn=0.0, gp=0.0, gn=0.0, tap=0.6, q=0.0, half=0.6):
    return (f"sample {tag} {k} tap {tap} lp {lp} ln {ln} dp {dp} dn {dn} gp {gp} gn {gn}"
            f" q {q} half {half}")


def test_gains_known_stages():
    step = model_bench.GAIN_STEP
    low = dict(gp=0.7 - 0.8 * step, gn=0.7 + 0.8 * step, dp=0.5 - 4 * step, dn=0.5 + 4 * step,
               lp=0.6 - 3 * step, ln=0.6 + 3 * step)
    high = dict(gp=0.7 + 0.8 * step, gn=0.7 - 0.8 * step, dp=0.5 + 4 * step, dn=0.5 - 4 * step,
                lp=0.6 + 3 * step, ln=0.6 - 3 * step)
    coupling, preamp, storage, total = model_bench.gains(low, high)
    assert coupling == pytest.approx(0.8)
    assert preamp == pytest.approx(5.0)
    assert storage == pytest.approx(0.75)
    assert total == pytest.approx(6.0)
    assert total == pytest.approx(2 * coupling * preamp * storage)


def probe_runs(pairs):
    return [dict(lp=v / 2, ln=-v / 2, q=1.2 if up else 0.0, half=0.6) for v, up in pairs]


@pytest.mark.parametrize("pairs", [
    [(0.0, True), (-8e-3, False), (-4e-3, True), (-6e-3, False), (-5e-3, True)],
    [(-5e-3, True), (-6e-3, False), (-4e-3, True), (-8e-3, False), (0.0, True)],
])
def test_latch_offset_between_closest_decisions(pairs):
    assert model_bench.latch_offset(probe_runs(pairs)) == pytest.approx(-5.5e-3)


def test_latch_offset_outside_probe_range_fails():
    with pytest.raises(ValueError):
        model_bench.latch_offset(probe_runs([(0.0, True), (-1e-2, True), (-2e-2, True)]))


def test_overlapping_decisions_fail():
    with pytest.raises(ValueError):
        model_bench.latch_offset(probe_runs([(1e-3, False), (-1e-3, True)]))


def test_build_slices_known_threshold():
    # gain 6, residue 3 mV at the tap, latch offset -3 mV: threshold 1 mV below a tap 0.5 mV high
    step = model_bench.GAIN_STEP
    lines = []
    for k in range(1, 8):
        tap = azflash.IDEAL[k - 1] + 0.5e-3
        for tag, vin in (("low", azflash.IDEAL[k - 1] - step), ("high", azflash.IDEAL[k - 1] + step)):
            lat = 3e-3 + 6 * (vin - tap)
            lines.append(sample_line(tag, k, lp=lat / 2, ln=-lat / 2, dp=lat / 1.5, gp=lat / 8, tap=tap))
        for lat, q in ((0.0, 1.2), (-6e-3, 0.0), (-2e-3, 1.2), (-4e-3, 0.0)):
            lines.append(sample_line("probe", k, lp=lat / 2, ln=-lat / 2, q=q, tap=tap))
    slices, stages = model_bench.build_slices(model_bench.read_samples("\n".join(lines)), 0.2e-3)
    for s in slices:
        assert s.gain == pytest.approx(6.0)
        assert s.residue == pytest.approx(3e-3)
        assert s.latch_offset == pytest.approx(-3e-3)
        assert s.threshold - s.ideal == pytest.approx(0.5e-3 - 1e-3)


def test_agreement_takes_the_worst_either_order():
    slices = [quiet_slice(k) for k in range(7)]
    found = azflash.IDEAL.copy()
    found[1] += 0.3e-3
    found[5] -= 0.7e-3
    assert model_bench.agreement(slices, found) == pytest.approx(0.7e-3)
    found[1], found[5] = azflash.IDEAL[1] - 0.7e-3, azflash.IDEAL[5] + 0.3e-3
    assert model_bench.agreement(slices, found) == pytest.approx(0.7e-3)


@pytest.mark.parametrize("text", [
    "sample low 1 tap 0.6 lp 0.1 ln",
    "sample low 1 tap 0.6 lp 0.1 ln 0.0 dp 0 dn 0 gp 0 q 0 half 0.6",
    "sample low x tap 0.6",
])
def test_garbled_sample_lines_fail(text):
    with pytest.raises(ValueError):
        model_bench.read_samples(text)


def test_missing_slice_fails():
    lines = [sample_line("low", k) for k in range(1, 7)]
    with pytest.raises(ValueError):
        model_bench.per_slice(model_bench.read_samples("\n".join(lines))["low"])


def test_missing_search_line_fails():
    with pytest.raises(ValueError):
        model_bench.read_vector("search undecided 0\n", "found")


def test_read_search_vector():
    found = model_bench.read_vector("x\nsearch found 0.5761 0.5839\n", "found")
    assert list(found) == [0.5761, 0.5839]


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model_bench.run_ngspice(tmp_path, "broken", "* broken\nx1 a b nocell\n.end\n")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.main([])
    assert stop.value.code != 0


def test_noise_deck_includes_the_benchs_files_from_anywhere():
    # the deck runs in the run folder, so the noise bench's own includes are made absolute
    deck = model_bench.noise_deck("header.lib", "cells.spice", 1.2)
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    root = model_bench.ROOT
    assert includes == ["header.lib", "cells.spice", str(root / "build" / "wiring" / "core_wiring.inc"),
                        str(root / "bench" / "noise_sum.inc")]
    assert ".param vdd=1.2" in deck
