"""Known answers of the linearity plot's reader."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import plot_linearity  # noqa: E402


def write_log(path, dnl, inl):
    lines = [f"dnl_{code}_lsb = {value}" for code, value in enumerate(dnl, start=1)]
    lines += [f"inl_{k}_lsb = {value}" for k, value in enumerate(inl, start=1)]
    lines.append(f"dnl_lsb = {max(abs(v) for v in dnl)}")
    path.write_text("gain_1 = 5.1\n" + "\n".join(lines) + "\n")
    return path


def test_reads_every_code(tmp_path):
    log = write_log(tmp_path / "a.log", [0.1, -0.2, 0, 0, 0.05, 0.05], [0, 0.1, -0.1, -0.1, -0.1, -0.05, 0])
    worst, dnl, inl = plot_linearity.read_log(log)
    assert worst == pytest.approx(0.2)
    assert dnl[1] == pytest.approx(-0.2)
    assert inl[2] == pytest.approx(-0.1)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_run_either_order(tmp_path, order):
    small = write_log(tmp_path / "small.log", [0.1, -0.1, 0, 0, 0, 0], [0] * 7)
    large = write_log(tmp_path / "large.log", [0.3, -0.4, 0.1, 0, 0, 0], [0] * 7)
    paths = [small, large] if order == 0 else [large, small]
    path, dnl, _ = plot_linearity.worst(paths)
    assert path == large
    assert dnl[1] == pytest.approx(-0.4)


def test_missing_code_fails(tmp_path):
    log = tmp_path / "bad.log"
    log.write_text("dnl_1_lsb = 0.1\ndnl_lsb = 0.1\n")
    with pytest.raises(ValueError):
        plot_linearity.read_log(log)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plot_linearity.main([str(tmp_path / "none.log"), "-o", str(tmp_path / "x.png")])
    assert stop.value.code != 0
