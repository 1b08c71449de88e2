"""The osc bench's figures from known records: a part that oscillates and a part that never does."""

import math

import numpy as np
import pytest

from hubiq import design, post
from hubiq.measure import MeasureError

F0 = 1.0e6


def write_records(folder, f_osc, amplitude):
    t = np.arange(0, 90e-6, 5e-9)
    grow = np.where(t < post.T_ENABLE, 0.0, 1e-4 * np.exp((t - post.T_ENABLE) / 2e-6))
    v = 0.7 + np.minimum(grow, amplitude / 2) * np.sin(2 * math.pi * f_osc * t)
    np.savetxt(folder / "osc_tran.txt", np.column_stack([t, v]))
    f = np.logspace(4, 7, 121)
    s = 2j * math.pi * f
    w0 = 2 * math.pi * F0
    h = w0 ** 2 / (s ** 2 + s * w0 / (1 / math.sqrt(2)) + w0 ** 2)
    np.savetxt(folder / "osc_ac.txt", np.column_stack([f, h.real, h.imag]))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_oscillating_part(tmp_path, capsys):
    write_records(tmp_path, 0.97 * F0, 0.25)
    post.osc(tmp_path)
    got = figures(capsys.readouterr().out)
    # 1e-4 V grows to 0.05 V in 2 us * ln(500)
    assert got["t_osc_us"] == pytest.approx(2 * math.log(500), abs=0.5)
    assert got["vpp_osc_v"] == pytest.approx(0.25, rel=1e-3)
    assert got["f_osc_hz"] == pytest.approx(0.97e6, rel=1e-4)
    assert got["k_err_pct"] == pytest.approx(100 * abs(0.97 / design.K_DESIGN - 1), abs=0.02)


def test_dead_part_misses_the_start_and_has_no_k(tmp_path, capsys):
    write_records(tmp_path, 0.97 * F0, 0.002)
    post.osc(tmp_path)
    out = capsys.readouterr().out
    got = figures(out)
    # the record runs 85 us past the enable edge: a lower bound, beyond every start limit
    assert got["t_osc_us"] == pytest.approx(85, abs=0.01)
    assert "k_err_pct" not in got and "f_osc_hz" not in got
    assert "never reaches 0.1 V" in out


def test_missing_ac_record_fails(tmp_path):
    write_records(tmp_path, 0.97 * F0, 0.25)
    (tmp_path / "osc_ac.txt").unlink()
    with pytest.raises(MeasureError):
        post.osc(tmp_path)


def test_supply_rejection_figures(tmp_path, capsys):
    f = np.logspace(3, 7, 81)
    h = 0.005 * (1 + 1j * f / 2e5)
    np.savetxt(tmp_path / "psrr_ac.txt", np.column_stack([f, h.real, h.imag]))
    post.psrr(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["psrr_10k_db"] == pytest.approx(20 * math.log10(0.005), abs=0.02)
    assert got["psrr_1m_db"] == pytest.approx(20 * math.log10(0.005 * abs(1 + 5j)), abs=0.02)
    assert got["psrr_worst_db"] == pytest.approx(got["psrr_1m_db"], abs=1e-6)
    assert got["psrr_worst_hz"] == pytest.approx(1e6)
    assert got["psrr_worst_lf_db"] == pytest.approx(20 * math.log10(0.005 * abs(1 + 0.5j)), abs=0.02)


def test_supply_rejection_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.psrr(tmp_path)
