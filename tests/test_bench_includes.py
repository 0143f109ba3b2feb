"""Known answers for the ngspice includes of the benches: threshold search, errors, sweep and noise sum."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "bench"
IDEAL = [0.576 + 0.008 * k for k in range(7)]
# half a step of the search: a 6 mV window in five steps
RESOLUTION_MV = 6 / 2**6


def comparators(offsets_mv, slopes_mv_per_v=None, drifts_uv_per_k=None, stuck=()):
    """Behavioural stand-ins for the seven slices: q is vdd when vin is above its threshold."""
    slopes = slopes_mv_per_v or [0] * 7
    drifts = drifts_uv_per_k or [0] * 7
    lines = []
    for k in range(7):
        threshold = (f"{IDEAL[k] + offsets_mv[k] / 1000:.7f} + {slopes[k] / 1000:g} * (v(vdd) - 1.2)"
                     f" + {drifts[k] * 1e-6:g} * (temper - 25)")
        level = "v(vdd) / 2" if k in stuck else f"v(vs{k + 1}) > {threshold} ? v(vdd) : 0"
        lines.append(f"bq{k + 1} q{k + 1} 0 v = {level}")
    return "\n".join(lines)


def deck(tmp_path, circuit, control):
    sources = "\n".join(f"vi{k + 1} vs{k + 1} 0 {{v{k + 1}}}" for k in range(7))
    text = f"""* search test
.param vdd=1.2 {' '.join(f'v{k + 1}={IDEAL[k]}' for k in range(7))}
vdd vdd 0 {{vdd}}
{sources}
vstop stop 0 1n
vcap cap 0 0.1n
vtol tol 0 1e-3
{circuit}
.control
let ideal = 0.576 + 8m * vector(7)
let edge = 0
{control}
.endc
.end
"""
    path = tmp_path / "search.sp"
    path.write_text(text)
    return path


def run(path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=path.parent)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        figures[name] = float(value)
    return figures, done.stdout + done.stderr


def thresholds(tmp_path, circuit):
    control = ("let centre = ideal\nlet span = 3m\nlet steps = 5\nlet temp_now = -999\nlet vdd_now = 0\n"
               f".include {BENCH}/bisect.inc\n.include {BENCH}/errors.inc")
    return run(deck(tmp_path, circuit, control))


def test_each_threshold_found_within_resolution(tmp_path):
    offsets = [2.1, -3.3, 0.02, 0.4, -0.7, 1.5, -3.9]
    figures, log = thresholds(tmp_path, comparators(offsets))
    for k, offset in enumerate(offsets):
        assert figures[f"t{k + 1}_mv"] == pytest.approx(offset, abs=RESOLUTION_MV), log
    assert figures["undecided"] == 0


@pytest.mark.parametrize("offsets, worst", [
    ([3.7, -1.0, 0, 0, 0, 0, -2.5], 3.7),
    ([-2.5, 0, 0, 0, 0, -1.0, -3.7], 3.7),
    ([1.2, 0, 0, 0, 0, 0, 0.6], 1.2),
])
def test_worst_error_is_largest_magnitude_in_either_order(tmp_path, offsets, worst):
    figures, log = thresholds(tmp_path, comparators(offsets))
    assert figures["error_mv"] == pytest.approx(worst, abs=RESOLUTION_MV), log


def test_each_threshold_found_within_resolution_inside_window_widens_nothing(tmp_path):
    figures, log = thresholds(tmp_path, comparators([2.7, -2.7, 0, 0, 0, 0, 0.1]))
    assert figures["t1_mv"] == pytest.approx(2.7, abs=RESOLUTION_MV), log
    assert figures["t2_mv"] == pytest.approx(-2.7, abs=RESOLUTION_MV)
    assert figures["widened"] == 0


@pytest.mark.parametrize("offsets", [
    [4.2, 0.3, 0, 0, 0, -5.1, 0],
    [0, -5.1, 0, 0, 0, 0.3, 4.2],
])
def test_threshold_beyond_first_window_is_found(tmp_path, offsets):
    figures, log = thresholds(tmp_path, comparators(offsets))
    for k, offset in enumerate(offsets):
        assert figures[f"t{k + 1}_mv"] == pytest.approx(offset, abs=RESOLUTION_MV), log
    assert figures["widened"] == 2
    assert figures["error_mv"] == pytest.approx(5.1, abs=RESOLUTION_MV)


@pytest.mark.parametrize("offset", [2.95, -2.95, 3.05, -3.05])
def test_threshold_at_the_first_window_end(tmp_path, offset):
    figures, log = thresholds(tmp_path, comparators([offset, 0, 0, 0, 0, 0, 0]))
    assert figures["t1_mv"] == pytest.approx(offset, abs=RESOLUTION_MV), log


def test_search_from_a_narrow_window_widens_as_far_as_it_must(tmp_path):
    # 1.5 mV either side in four steps: the same resolution, widened three times for 4.9 mV
    control = ("let centre = ideal\nlet span = 1.5m\nlet steps = 4\nlet temp_now = -999\nlet vdd_now = 0\n"
               f".include {BENCH}/bisect.inc\n.include {BENCH}/errors.inc")
    offsets = [4.9, -2.2, 0.4, 0, 0, 0, -1.2]
    figures, log = run(deck(tmp_path, comparators(offsets), control))
    for k, offset in enumerate(offsets):
        assert figures[f"t{k + 1}_mv"] == pytest.approx(offset, abs=RESOLUTION_MV), log
    assert figures["widened"] == 4


def test_threshold_outside_window_reads_above_limit(tmp_path):
    # the widened window ends 5.81 mV from the ideal tap, so the search reads 5.72 mV
    figures, log = thresholds(tmp_path, comparators([9.0, 0, 0, 0, 0, 0, -12.0]))
    assert figures["t1_mv"] == pytest.approx(5.72, abs=0.01), log
    assert figures["t7_mv"] == pytest.approx(-5.72, abs=0.01)
    assert figures["error_mv"] > 4


def test_undecided_output_is_counted(tmp_path):
    # a stuck slice never leaves the window's upper end: five steps, then four widened
    figures, log = thresholds(tmp_path, comparators([0] * 7, stuck=[3]))
    assert figures["undecided"] == 9, log
    assert figures["widened"] == 1


def test_missing_ideal_fails(tmp_path):
    control = ("let centre = ideal\nlet span = 3m\nlet steps = 5\nlet temp_now = -999\nlet vdd_now = 0\n"
               f".include {BENCH}/bisect.inc\n.include {BENCH}/errors.inc")
    path = deck(tmp_path, comparators([0] * 7), control)
    path.write_text(path.read_text().replace("let ideal = 0.576 + 8m * vector(7)\n", ""))
    figures, log = run(path)
    assert "error_mv" not in figures
    assert re.search(r"(?i)error", log)


def sweep(tmp_path, circuit, conditions):
    control = f"{conditions}\n.include {BENCH}/sweep.inc"
    return run(deck(tmp_path, circuit, control))


@pytest.mark.parametrize("slopes, span", [
    ([5, -10, 0, 0, 0, 0, 0], 2.4),
    ([0, 0, 0, 0, 0, 5, -10], 2.4),
    ([-2.5, 0, 0, 0, 0, 0, 5], 1.2),
])
def test_supply_span_is_worst_slice(tmp_path, slopes, span):
    conditions = "compose vdds values 1.08 1.2 1.32\nlet temps = 0 * vdds - 999"
    figures, log = sweep(tmp_path, comparators([0.5] * 7, slopes_mv_per_v=slopes), conditions)
    assert figures["shift_mv"] == pytest.approx(span, abs=2 * RESOLUTION_MV), log


def test_supply_span_beyond_later_window_is_found(tmp_path):
    # 4.8 mV of shift runs out of the 3 mV window around the first thresholds, which widens
    conditions = "compose vdds values 1.08 1.2 1.32\nlet temps = 0 * vdds - 999"
    slopes = [0, 0, 20, 0, 0, 0, 0]
    figures, log = sweep(tmp_path, comparators([0.5] * 7, slopes_mv_per_v=slopes), conditions)
    assert figures["shift_mv"] == pytest.approx(4.8, abs=2 * RESOLUTION_MV), log


def test_temperature_span(tmp_path):
    conditions = "compose temps values -40 25 125\ncompose vdds values 0 0 0"
    drifts = [10, 0, 0, -4, 0, 0, 0]
    figures, log = sweep(tmp_path, comparators([0] * 7, drifts_uv_per_k=drifts), conditions)
    assert figures["shift_mv"] == pytest.approx(10e-3 * 165, abs=2 * RESOLUTION_MV), log


def noise_sum(tmp_path, gain, onoise_mv, c_store_ff, c_inner_ff, temp_c=125):
    known = [f"let boltzmann_temp = 1.380649e-23 * ({temp_c} + 273.15)", f"let gain = {gain}",
             f"let onoise_total = {onoise_mv}m", f"let c_store = {c_store_ff}f", f"let c_inner = {c_inner_ff}f"]
    path = tmp_path / "noise_sum.sp"
    path.write_text("* noise sum test\nv1 a 0 1\nr1 a 0 1k\n.control\n" + "\n".join(known)
                    + f"\n.include {BENCH}/noise_sum.inc\n.endc\n.end\n")
    return run(path)


def expected_noise_mv(gain, onoise_mv, c_store_ff, c_inner_ff, temp_c=125):
    kt = 1.380649e-23 * (temp_c + 273.15)
    preamp = 2**0.5 * onoise_mv / gain
    storage = (2 * kt / (c_store_ff * 1e-15)) ** 0.5 * 1e3 / gain
    latch = (4 * kt / (2 * c_inner_ff * 1e-15)) ** 0.5 * 1e3 / gain
    return preamp, storage, latch


@pytest.mark.parametrize("gain, onoise_mv, c_store_ff, c_inner_ff", [(5, 1.0, 150, 3), (10, 0.3, 200, 6)])
def test_noise_sum_known_answer(tmp_path, gain, onoise_mv, c_store_ff, c_inner_ff):
    figures, log = noise_sum(tmp_path, gain, onoise_mv, c_store_ff, c_inner_ff)
    preamp, storage, latch = expected_noise_mv(gain, onoise_mv, c_store_ff, c_inner_ff)
    assert figures["preamp_mv"] == pytest.approx(preamp, rel=1e-4), log
    assert figures["storage_mv"] == pytest.approx(storage, rel=1e-4)
    assert figures["latch_mv"] == pytest.approx(latch, rel=1e-4)
    assert figures["input_mv"] == pytest.approx((preamp**2 + storage**2 + latch**2) ** 0.5, rel=1e-4)


def test_noise_sum_first_case_by_hand(tmp_path):
    # 1 mV at the latch input, gain 5, 150 fF and 3 fF at 125 C
    figures, log = noise_sum(tmp_path, 5, 1.0, 150, 3)
    assert figures["preamp_mv"] == pytest.approx(0.2828, abs=1e-3), log
    assert figures["storage_mv"] == pytest.approx(0.0541, abs=1e-3)
    assert figures["latch_mv"] == pytest.approx(0.383, abs=2e-3)
    assert figures["input_mv"] == pytest.approx(0.479, abs=2e-3)


def test_noise_sum_without_gain_fails(tmp_path):
    path = tmp_path / "noise_sum.sp"
    path.write_text("* noise sum test\nv1 a 0 1\nr1 a 0 1k\n.control\nlet boltzmann_temp = 5.5e-21\n"
                    f"let onoise_total = 1m\nlet c_store = 150f\nlet c_inner = 3f\n.include {BENCH}/noise_sum.inc\n.endc\n.end\n")
    figures, log = run(path)
    assert "input_mv" not in figures
    assert re.search(r"(?i)error", log)


def power_split(tmp_path, quiet_ua, logic_fc, slice_fc, control=None):
    # supply current: quiet_ua throughout, a 2 ns triangle of logic_fc after the
    # falling clock edges into slots 1, 5 and 7, and of slice_fc after the other edges
    points = [(0.0, quiet_ua)]
    for conversion in range(10):
        for slot in range(8):
            edge = 55e-9 + conversion * 100e-9 + slot * 12.5e-9
            charge = logic_fc if slot in (1, 5, 7) else slice_fc
            peak = quiet_ua + charge * 1e-15 / 1e-9 * 1e6
            points += [(edge + 0.5e-9, quiet_ua), (edge + 1.5e-9, peak), (edge + 2.5e-9, quiet_ua)]
    pwl = " ".join(f"{time:.4e} {current}u" for time, current in points)
    control = control or ("let supply_p = -v(vdd) * i(vdd)\nlet first = 155n\nlet conversions = 8\n"
                          f"let period = 100n\n.include {BENCH}/power_split.inc\nprint quiet_uw logic_uw")
    path = tmp_path / "split.sp"
    path.write_text(f"* power split test\nvdd vdd 0 1.2\nisup vdd 0 pwl({pwl})\n.control\n"
                    f"save v(vdd) i(vdd)\ntran 0.05n 960n 0 0.2n\n{control}\n.endc\n.end\n")
    return run(path)


@pytest.mark.parametrize("quiet_ua, logic_fc, slice_fc", [(200, 50, 500), (150, 120, 40)])
def test_power_split_known_answer(tmp_path, quiet_ua, logic_fc, slice_fc):
    figures, log = power_split(tmp_path, quiet_ua, logic_fc, slice_fc)
    assert figures["quiet_uw"] == pytest.approx(1.2 * quiet_ua, rel=1e-3), log
    # eight edges a conversion, 100 ns a conversion
    assert figures["logic_uw"] == pytest.approx(8 * 1.2 * logic_fc * 1e-15 / 100e-9 * 1e6, rel=0.02), log


def test_power_split_first_case_by_hand(tmp_path):
    # 240 uW quiet; 50 fC at 1.2 V is 60 fJ, eight a conversion at 10 MS/s is 4.8 uW
    figures, log = power_split(tmp_path, 200, 50, 500)
    assert figures["quiet_uw"] == pytest.approx(240, abs=0.3), log
    assert figures["logic_uw"] == pytest.approx(4.8, abs=0.1), log


def test_power_split_without_supply_fails(tmp_path):
    control = f"let first = 155n\nlet conversions = 8\nlet period = 100n\n.include {BENCH}/power_split.inc\nprint quiet_uw logic_uw"
    figures, log = power_split(tmp_path, 200, 50, 500, control=control)
    assert "logic_uw" not in figures
    assert re.search(r"(?i)error", log)
