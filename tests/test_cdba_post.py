import numpy as np
import pytest

from hubiq import cdba_post
from hubiq.measure import MeasureError

FREQ = np.logspace(3, 7, 81)


def transfer(gain, delay_s):
    return gain * np.exp(-2j * np.pi * FREQ * delay_s)


def write_runs(folder, beta_p, beta_n, rz, cz, alpha, zw, stimuli=None):
    """Three runs whose terminal currents and voltages obey the CDBA relations exactly."""
    y_z = 1 / rz + 2j * np.pi * FREQ * cz
    rng = np.random.default_rng(7)
    for index, run in enumerate(cdba_post.RUNS):
        if stimuli is None:
            ip, i_n, vz, iw, iwn = (rng.normal(size=5) + 1j * rng.normal(size=5)) * [1e-6, 1e-6, 1e-2, 1e-6, 1e-6]
        else:
            ip, i_n, vz, iw, iwn = stimuli[index]
        iz = beta_p * ip - beta_n * i_n - y_z * vz
        vw = alpha * vz - zw * (iw + iwn)
        vp = 90.0 * ip * np.ones_like(FREQ)
        vn = 120.0 * i_n * np.ones_like(FREQ)
        columns = [vp, vn, vz * np.ones_like(FREQ), vw, ip * np.ones_like(FREQ), i_n * np.ones_like(FREQ),
                   iz, iw * np.ones_like(FREQ), iwn * np.ones_like(FREQ)]
        rows = []
        for k, f in enumerate(FREQ):
            rows.append(" ".join(f"{f:.9e} {c[k].real:.12e} {c[k].imag:.12e}" for c in columns))
        (folder / f"cdba_{run}.txt").write_text("\n".join(rows) + "\n")


def figures(folder):
    freq, runs = cdba_post.read_runs(folder)
    return cdba_post.figures(freq, runs)


def test_known_answer(tmp_path):
    write_runs(tmp_path, transfer(0.99, 3e-9), transfer(1.015, 1e-9), 1.2e6, 0.3e-12,
               transfer(0.995, 2e-9), 80.0)
    out, worst = figures(tmp_path)
    assert out["beta_p"] == pytest.approx(0.99, abs=1e-4)
    assert out["beta_n"] == pytest.approx(1.015, abs=1e-4)
    assert out["alpha"] == pytest.approx(0.995, abs=1e-4)
    assert out["beta_err_pct"] == pytest.approx(1.5, abs=0.01)
    assert out["rz_mohm"] == pytest.approx(1.2, rel=1e-3)
    assert out["cz_pf"] == pytest.approx(0.3, rel=1e-2)
    assert out["zw_ohm"] == pytest.approx(80.0, rel=1e-3)
    assert out["lag_p_deg"] == pytest.approx(1.08, abs=0.01)
    assert out["lag_n_deg"] == pytest.approx(0.36, abs=0.01)
    assert out["lag_w_deg"] == pytest.approx(0.72, abs=0.01)
    assert worst == "lag_p_deg" and out["lag_max_deg"] == pytest.approx(1.08, abs=0.01)


def test_worst_in_either_order(tmp_path):
    write_runs(tmp_path, transfer(1.02, 0.5e-9), transfer(0.995, 1e-9), 1.2e6, 0.3e-12,
               transfer(0.995, 4e-9), 80.0)
    out, worst = figures(tmp_path)
    assert out["beta_err_pct"] == pytest.approx(2.0, abs=0.01)
    assert worst == "lag_w_deg" and out["lag_max_deg"] == pytest.approx(1.44, abs=0.01)


def test_lead_counts_as_lag_magnitude(tmp_path):
    write_runs(tmp_path, transfer(1.0, 0.5e-9), transfer(1.0, -5e-9), 1.2e6, 0.3e-12,
               transfer(1.0, 1e-9), 80.0)
    out, worst = figures(tmp_path)
    assert out["lag_n_deg"] == pytest.approx(-1.8, abs=0.01)
    assert worst == "lag_n_deg" and out["lag_max_deg"] == pytest.approx(1.8, abs=0.01)


def test_swapped_sign_fails(tmp_path):
    write_runs(tmp_path, transfer(0.99, 3e-9), transfer(-1.0, 1e-9), 1.2e6, 0.3e-12,
               transfer(0.995, 2e-9), 80.0)
    with pytest.raises(MeasureError, match="beta_n"):
        figures(tmp_path)


def test_negative_rz_fails(tmp_path):
    write_runs(tmp_path, transfer(0.99, 3e-9), transfer(1.0, 1e-9), -1.2e6, 0.3e-12,
               transfer(0.995, 2e-9), 80.0)
    with pytest.raises(MeasureError, match="negative"):
        figures(tmp_path)


def test_dependent_stimuli_fail(tmp_path):
    same = (1e-6, 2e-6, 1e-2, 1e-6, 0.0)
    write_runs(tmp_path, transfer(0.99, 3e-9), transfer(1.0, 1e-9), 1.2e6, 0.3e-12,
               transfer(0.995, 2e-9), 80.0, stimuli=[same, same, same])
    with pytest.raises(MeasureError):
        figures(tmp_path)


def nominal(folder):
    write_runs(folder, transfer(0.99, 3e-9), transfer(1.0, 1e-9), 1.2e6, 0.3e-12, transfer(0.995, 2e-9), 80.0)


def test_missing_run_fails(tmp_path):
    nominal(tmp_path)
    (tmp_path / "cdba_n.txt").unlink()
    with pytest.raises(MeasureError):
        figures(tmp_path)


@pytest.mark.parametrize("run, damage, match", [
    ("z", lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "not numbers"),
    ("p", lambda lines: lines[:-1], "sweep"),
])
def test_damaged_run_fails(tmp_path, run, damage, match):
    nominal(tmp_path)
    path = tmp_path / f"cdba_{run}.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=match):
        figures(tmp_path)


def test_main_needs_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        cdba_post.main()


def write_supply_run(folder, beta_p, beta_n, rz, cz, g_vdd):
    """A supply run in which vdd drives g_vdd out of Z on top of the terminal relations."""
    y_z = 1 / rz + 2j * np.pi * FREQ * cz
    ip, i_n, vz = 2e-7, -3e-7, 4e-3
    iz = beta_p * ip - beta_n * i_n - y_z * vz + g_vdd
    ones = np.ones_like(FREQ)
    columns = [90.0 * ip * ones, 120.0 * i_n * ones, vz * ones, 0.9 * vz * ones, ip * ones, i_n * ones, iz,
               0 * ones, 0 * ones]
    rows = [" ".join(f"{f:.9e} {c[k].real:.12e} {c[k].imag:.12e}" for c in columns) for k, f in enumerate(FREQ)]
    (folder / "cdba_vdd.txt").write_text("\n".join(rows) + "\n")


def test_supply_injection_known_answer(tmp_path):
    beta_p, beta_n = transfer(0.99, 3e-9), transfer(1.0, 1e-9)
    write_runs(tmp_path, beta_p, beta_n, 1.2e6, 0.3e-12, transfer(0.995, 2e-9), 80.0)
    # 0.1 uS flat plus 50 fF from vdd: 0.1 uS at 10 kHz, |0.1 + j 0.314| uS at 1 MHz
    write_supply_run(tmp_path, beta_p, beta_n, 1.2e6, 0.3e-12, 1e-7 + 2j * np.pi * FREQ * 50e-15)
    freq, runs = cdba_post.read_runs(tmp_path, cdba_post.RUNS + (cdba_post.SUPPLY_RUN,))
    out, _ = cdba_post.figures(freq, runs)
    assert out["vdd_gz_10k_us"] == pytest.approx(0.1, rel=1e-3)
    assert out["vdd_rz_mohm"] == pytest.approx(10.0, rel=1e-3)
    assert out["vdd_gz_1m_us"] == pytest.approx(abs(0.1 + 0.1j * np.pi), rel=1e-3)


def test_main_needs_supply_run(tmp_path, monkeypatch):
    nominal(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        cdba_post.main()
