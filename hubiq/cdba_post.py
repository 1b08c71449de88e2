"""CDBA terminal figures from three AC runs with independent stimuli (python3 -m hubiq.cdba_post)."""

import math
import os
from pathlib import Path

import numpy as np

from hubiq import measure, wrdata

RUNS = ("p", "n", "z")
SUPPLY_RUN = "vdd"
COLUMNS = ("vp", "vn", "vz", "vw", "ip", "in", "iz", "iw", "iwn")


def read_runs(folder, names=RUNS):
    """Each run's columns; every run must share one sweep."""
    runs = {}
    freq = None
    for run in names:
        f, vectors = wrdata.read(Path(folder) / f"cdba_{run}.txt", len(COLUMNS), is_complex=True)
        if freq is not None and (f.shape != freq.shape or not np.allclose(f, freq)):
            raise measure.MeasureError(f"cdba: run {run} has another sweep")
        freq = f
        runs[run] = dict(zip(COLUMNS, vectors))
    return freq, runs


def solve_terminals(runs):
    """The CDBA's small-signal relations at every frequency, from three runs.

    I_Z = beta_p I_P - beta_n I_N - Y_z V_Z (current out of Z into its load), and
    V_W = alpha V_Z - Z_w I_W (I_W out of W). Three runs give three equations for the first
    and an overdetermined pair for the second.
    """
    a = np.stack([np.stack([r["ip"], -r["in"], -r["vz"]], axis=-1) for r in runs], axis=1)
    b = np.stack([r["iz"] for r in runs], axis=1)
    cond = np.linalg.cond(a)
    if not np.all(np.isfinite(cond)) or np.max(cond) > 1e9:
        raise measure.MeasureError("cdba: the three stimuli are not independent")
    x = np.linalg.solve(a, b[..., None])[..., 0]
    beta_p, beta_n, y_z = x[:, 0], x[:, 1], x[:, 2]

    aw = np.stack([np.stack([r["vz"], -(r["iw"] + r["iwn"])], axis=-1) for r in runs], axis=1)
    bw = np.stack([r["vw"] for r in runs], axis=1)
    alpha = np.empty(len(b), dtype=complex)
    z_w = np.empty(len(b), dtype=complex)
    for k in range(len(b)):
        sol, *_ = np.linalg.lstsq(aw[k], bw[k], rcond=None)
        alpha[k], z_w[k] = sol
    return {"beta_p": beta_p, "beta_n": beta_n, "y_z": y_z, "alpha": alpha, "z_w": z_w}


def at(freq, x, f_hz):
    """A complex figure at one frequency, interpolated in log frequency."""
    if not freq[0] <= f_hz <= freq[-1]:
        raise measure.MeasureError(f"cdba: {f_hz} Hz lies outside the sweep")
    lf = np.log(freq)
    return complex(np.interp(math.log(f_hz), lf, x.real) + 1j * np.interp(math.log(f_hz), lf, x.imag))


def lag_deg(x):
    """Phase lag in degrees of a transfer that is positive at low frequency."""
    return -math.degrees(math.atan2(x.imag, x.real))


def supply_injection(terms, run):
    """Current that a supply ripple of 1 V drives out of Z, with the terminal currents and V_Z
    that the same run shows taken out through the solved relations."""
    return run["iz"] - terms["beta_p"] * run["ip"] + terms["beta_n"] * run["in"] + terms["y_z"] * run["vz"]


def figures(freq, runs):
    t = solve_terminals([runs[r] for r in RUNS])
    lo, hi = 1e4, 1e6
    out = {}
    out["beta_p"] = at(freq, t["beta_p"], lo).real
    out["beta_n"] = at(freq, t["beta_n"], lo).real
    out["alpha"] = at(freq, t["alpha"], lo).real
    for name in ("beta_p", "beta_n", "alpha"):
        if not out[name] > 0:
            raise measure.MeasureError(f"cdba: {name} is not positive ({out[name]:.4g})")
    out["beta_err_pct"] = 100 * max(abs(out["beta_p"] - 1), abs(out["beta_n"] - 1))
    y_lo = at(freq, t["y_z"], lo)
    if not y_lo.real > 0:
        raise measure.MeasureError("cdba: the Z node has a negative output conductance")
    out["rz_mohm"] = 1e-6 / y_lo.real
    out["cz_pf"] = 1e12 * at(freq, t["y_z"], hi).imag / (2 * math.pi * hi)
    out["zw_ohm"] = abs(at(freq, t["z_w"], hi))
    out["zin_p_ohm"] = abs(at(freq, runs["p"]["vp"] / runs["p"]["ip"], hi))
    out["zin_n_ohm"] = abs(at(freq, runs["n"]["vn"] / runs["n"]["in"], hi))
    out["lag_p_deg"] = lag_deg(at(freq, t["beta_p"], hi))
    out["lag_n_deg"] = lag_deg(at(freq, t["beta_n"], hi))
    out["lag_w_deg"] = lag_deg(at(freq, t["alpha"], hi))
    if SUPPLY_RUN in runs:
        g = supply_injection(t, runs[SUPPLY_RUN])
        out["vdd_gz_10k_us"] = 1e6 * abs(at(freq, g, lo))
        out["vdd_gz_1m_us"] = 1e6 * abs(at(freq, g, hi))
        out["vdd_rz_mohm"] = 1e-6 / abs(at(freq, g, lo))
    lags = {k: abs(out[k]) for k in ("lag_p_deg", "lag_n_deg", "lag_w_deg")}
    worst_name, out["lag_max_deg"] = measure.worst(lags)
    return out, worst_name


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("cdba: SIGNOFF_DIR is not set")
    try:
        freq, runs = read_runs(folder, RUNS + (SUPPLY_RUN,))
        out, worst_name = figures(freq, runs)
    except measure.MeasureError as e:
        raise SystemExit(f"cdba: {e}")
    for name, value in out.items():
        if not math.isfinite(value):
            raise SystemExit(f"cdba: {name} is not a number")
        print(f"{name} = {value:.6g}")
    print(f"# largest lag in {worst_name}")


if __name__ == "__main__":
    main()
