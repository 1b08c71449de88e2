import math

import numpy as np
import pytest

from hubiq import measure
from hubiq.measure import MeasureError


def biquad_lp(freq, f0, q, gain=1.0):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def biquad_bp(freq, f0, q):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return s * w0 / q / (s ** 2 + s * w0 / q + w0 ** 2)


FREQ = np.logspace(3, 8, 401)


@pytest.mark.parametrize("f0,q", [(1.0e6, 0.707), (2.0e6, 0.707), (1.0e6, 1.2), (0.5e6, 0.5)])
def test_f0_q_known(f0, q):
    got_f0, got_q = measure.lowpass_f0_q(FREQ, biquad_lp(FREQ, f0, q))
    assert got_f0 == pytest.approx(f0, rel=2e-3)
    assert got_q == pytest.approx(q, rel=2e-3)


def test_f0_q_gain_does_not_move_q():
    _, q = measure.lowpass_f0_q(FREQ, biquad_lp(FREQ, 1e6, 0.707, gain=0.5))
    assert q == pytest.approx(0.707, rel=2e-3)


def test_f0_q_inverted_fails():
    with pytest.raises(MeasureError):
        measure.lowpass_f0_q(FREQ, -biquad_lp(FREQ, 1e6, 0.707))


def test_f0_q_first_order_fails():
    h = 1 / (1 + 1j * FREQ / 1e6)
    with pytest.raises(MeasureError):
        measure.lowpass_f0_q(FREQ, h)


@pytest.mark.parametrize("bad", ["nan", "short", "descending", "shape"])
def test_f0_q_garbled(bad):
    f = FREQ.copy()
    h = biquad_lp(f, 1e6, 0.707)
    if bad == "nan":
        h[10] = np.nan
    elif bad == "short":
        f, h = f[:2], h[:2]
    elif bad == "descending":
        f = f[::-1]
    elif bad == "shape":
        h = h[:-1]
    with pytest.raises(MeasureError):
        measure.lowpass_f0_q(f, h)


def test_gain_db():
    h = biquad_lp(FREQ, 1e6, 0.707)
    assert measure.gain_db(FREQ, h, 1e4) == pytest.approx(0.0, abs=1e-3)
    # two poles: 40 dB per decade well above f0
    assert measure.gain_db(FREQ, h, 1e7) == pytest.approx(-40.0, abs=0.1)
    with pytest.raises(MeasureError):
        measure.gain_db(FREQ, h, 1e9)


def test_bandpass_inverted_fails():
    with pytest.raises(MeasureError):
        measure.bandpass_peak(FREQ, -biquad_bp(FREQ, 1.0e6, 0.707))


def test_bandpass_peak():
    fc, peak = measure.bandpass_peak(FREQ, biquad_bp(FREQ, 1.0e6, 0.707))
    assert fc == pytest.approx(1.0e6, rel=5e-3)
    assert peak == pytest.approx(0.0, abs=0.02)
    fc, peak = measure.bandpass_peak(FREQ, 0.5 * biquad_bp(FREQ, 2.0e6, 2.0))
    assert fc == pytest.approx(2.0e6, rel=5e-3)
    assert peak == pytest.approx(-6.02, abs=0.02)


def tone(t, f, amps, phases=None):
    phases = phases or [0.0] * len(amps)
    return sum(a * np.sin(2 * math.pi * (n + 1) * f * t + p) for n, (a, p) in enumerate(zip(amps, phases)))


def test_thd_known():
    f = 1e5
    t = np.linspace(0, 10 / f, 20001)
    assert measure.thd_dbc(t, 0.7 + tone(t, f, [0.1, 0.001]), f, 5) == pytest.approx(-40.0, abs=0.05)
    assert measure.thd_dbc(t, tone(t, f, [0.1, 0.0, 0.002]), f, 5) == pytest.approx(-33.98, abs=0.05)
    # half the harmonic is 6 dB less
    assert measure.thd_dbc(t, tone(t, f, [0.1, 0.0005]), f, 5) == pytest.approx(-46.02, abs=0.05)


def test_thd_short_record_fails():
    f = 1e5
    t = np.linspace(0, 2 / f, 2001)
    with pytest.raises(MeasureError):
        measure.thd_dbc(t, tone(t, f, [0.1]), f, 5)


def test_rising_crossings_edge_and_level():
    f = 1e6
    t = np.linspace(0, 5e-6, 50001)
    up = measure.rising_crossings(t, 0.7 + 0.1 * np.sin(2 * math.pi * f * t), 0.7)
    # sine rises through its mean at whole periods (t = 0 itself is not a crossing)
    assert up[0] == pytest.approx(1e-6, abs=1e-10)
    # a cosine rises through its mean three quarters into each period, not at a quarter
    up = measure.rising_crossings(t, np.cos(2 * math.pi * f * t), 0.0)
    assert up[0] == pytest.approx(0.75e-6, abs=1e-10)


def test_period_and_count():
    f = 0.98e6
    t = np.linspace(0, 100e-6, 400001)
    v = 0.7 + 0.1 * np.sin(2 * math.pi * f * t)
    p = measure.period_after(t, v, 0.7, 60e-6)
    assert p == pytest.approx(1 / f, rel=1e-5)
    assert measure.count_in_gate(p) == pytest.approx(980.0, rel=1e-5)
    with pytest.raises(MeasureError):
        measure.period_after(t, v, 0.7, 90e-6)
    with pytest.raises(MeasureError):
        measure.count_in_gate(0.0)


def test_start_time_known():
    f, tau = 1e6, 4e-6
    t = np.linspace(0, 60e-6, 120001)
    t_en = 5e-6
    amp = np.where(t < t_en, 0.0, 1e-4 * np.exp((t - t_en) / tau))
    v = 0.7 + np.minimum(amp, 0.15) * np.sin(2 * math.pi * f * t)
    got = measure.start_time(t, v, t_en, 0.1, 1 / f)
    expect = tau * math.log(0.05 / 1e-4)
    assert got == pytest.approx(expect, abs=1.0e-6)
    with pytest.raises(MeasureError):
        measure.start_time(t, v, t_en, 0.5, 1 / f)
    with pytest.raises(MeasureError):
        measure.start_time(t, v, 70e-6, 0.1, 1 / f)


def step_response(t, t0, q, f0, size):
    # second-order low-pass step, underdamped
    w0 = 2 * math.pi * f0
    z = 1 / (2 * q)
    wd = w0 * math.sqrt(1 - z * z)
    x = np.clip(t - t0, 0, None)
    y = 1 - np.exp(-z * w0 * x) * (np.cos(wd * x) + z / math.sqrt(1 - z * z) * np.sin(wd * x))
    return size * y


def test_overshoot_both_signs():
    t = np.linspace(0, 20e-6, 20001)
    expect = 100 * math.exp(-math.pi * 0.7071 / math.sqrt(1 - 0.5))
    for size in (0.05, -0.05):
        v = 0.7 + step_response(t, 2e-6, 0.707, 1e6, size)
        assert measure.overshoot_pct(t, v, 2e-6) == pytest.approx(expect, abs=0.1)
    v = 0.7 + step_response(t, 2e-6, 2.0, 1e6, 0.05)
    assert measure.overshoot_pct(t, v, 2e-6) == pytest.approx(100 * math.exp(-math.pi / math.sqrt(15)), abs=0.3)


def test_worst_both_orders():
    assert measure.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert measure.worst({"a": 2.0, "b": 1.0}) == ("a", 2.0)
    assert measure.worst({"a": -3.0, "b": -1.0}) == ("b", -1.0)
    with pytest.raises(MeasureError):
        measure.worst({})
    with pytest.raises(MeasureError):
        measure.worst({"a": float("nan"), "b": 1.0})


def test_bulk_share():
    assert measure.bulk_share_pct({"m1": 1e-6, "m2": 3e-6}, 400e-6) == pytest.approx(1.0)
    # a bulk current of either sign counts
    assert measure.bulk_share_pct({"m1": -1e-6, "m2": 3e-6}, 400e-6) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.bulk_share_pct({}, 400e-6)
    with pytest.raises(MeasureError):
        measure.bulk_share_pct({"m1": None}, 400e-6)
    with pytest.raises(MeasureError):
        measure.bulk_share_pct({"m1": 1e-6}, 0.0)


def test_phase_margin_known():
    f = np.logspace(2, 10, 801)
    s = 2j * math.pi * f
    # integrator loop: 90 degrees
    pm, fc = measure.phase_margin(f, 2 * math.pi * 1e6 / s)
    assert pm == pytest.approx(90.0, abs=0.2)
    assert fc == pytest.approx(1e6, rel=0.01)
    # integrator with a second pole where K/p = 1: crossover 0.786 p, margin 51.83 degrees
    p = 2 * math.pi * 1e7
    pm, fc = measure.phase_margin(f, p / (s * (1 + s / p)))
    assert pm == pytest.approx(51.83, abs=0.3)
    assert fc == pytest.approx(0.786 * 1e7, rel=0.01)
    # three equal poles with DC gain 8: crossover where the phase is -180, no margin
    pm, _ = measure.phase_margin(f, 8 / (1 + s / p) ** 3)
    assert pm == pytest.approx(0.0, abs=0.5)


def test_phase_margin_sign_matters():
    # a loop gain of the wrong sign (positive feedback at DC) shows a margin near 180 - 90 = 90 off
    f = np.logspace(2, 10, 801)
    s = 2j * math.pi * f
    p = 2 * math.pi * 1e7
    good, _ = measure.phase_margin(f, p / (s * (1 + s / p)))
    bad, _ = measure.phase_margin(f, -p / (s * (1 + s / p)))
    assert abs(good - bad) == pytest.approx(180.0, abs=0.5)


def test_phase_margin_loop_inside_a_loop():
    # |T| starts below one, rises through one near 100 Hz, and falls through it again near
    # 10 MHz; the margin there is found independently by bisection on the analytic T
    wa, wb, p = (2 * math.pi * x for x in (1e4, 1e5, 1e7))

    def t_of(f):
        s = 2j * math.pi * f
        return 100 * s / (s + wa) / (1 + s / wb) / (1 + s / p)

    lo, hi = 1e6, 1e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(t_of(mid)) > 1 else (lo, mid)
    expect = 180 + math.degrees(np.angle(t_of(lo)))
    f = np.logspace(0, 10, 2001)
    t = t_of(f)
    assert abs(t[0]) < 1
    pm, fc = measure.phase_margin(f, t)
    assert fc == pytest.approx(lo, rel=0.01)
    assert pm == pytest.approx(expect, abs=0.2)
    assert 45 < expect < 55


def crossings(margins):
    """Sampled loop gain with one downward unity crossing for each margin, in that order."""
    f = np.logspace(3, 3 + 2 * len(margins), 4 * len(margins) + 1)
    t = []
    for m in margins:
        ph = np.exp(1j * math.radians(m - 180))
        t += [10 * ph, 2 * ph, 0.5 * ph, 2 * ph]
    t.append(0.1 * ph)
    return f, np.array(t)


def test_phase_margin_picks_the_worst_crossing():
    for margins in ([60.0, 30.0], [30.0, 60.0]):
        pm, _ = measure.phase_margin(*crossings(margins))
        assert pm == pytest.approx(30.0, abs=1e-6)


def test_phase_margin_no_crossing_fails():
    f = np.logspace(2, 10, 101)
    with pytest.raises(MeasureError):
        measure.phase_margin(f, np.full(f.size, 0.5 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(f, np.full(f.size, 5.0 + 0j))


def test_tian_known():
    # a transconductor gm with output resistance ro drives a load zl across the break; the
    # voltage probe sits between driver (-) and load (+), the current probe feeds the driver
    # side. Node equations give the two ratios that the loop bench records, and the loop gain
    # must come out as gm (ro || zl).
    f = np.logspace(3, 9, 7)
    gm, ro = 1e-3, 50e3
    zl = 1 / (2j * math.pi * f * 1e-12) + 2e3
    v_driver_per_load = -ro * (gm + 1 / zl)
    tv = -v_driver_per_load
    v_node = 1 / (gm + 1 / ro + 1 / zl)
    i_probe = -v_node / zl
    ti = -(1 + i_probe) / i_probe
    expect = gm * ro * zl / (ro + zl)
    assert np.allclose(measure.tian_loop_gain(tv, ti), expect, rtol=1e-9)
    # swapping the two ratios changes nothing, but a sign slip in one does
    assert np.allclose(measure.tian_loop_gain(ti, tv), expect, rtol=1e-9)
    assert not np.allclose(measure.tian_loop_gain(-tv, ti), expect, rtol=1e-3)
    with pytest.raises(MeasureError):
        measure.tian_loop_gain(tv, ti[:2])


def test_k_error():
    k, err = measure.k_error_pct(1.02e6, 1.00e6, 1.00)
    assert k == pytest.approx(1.02) and err == pytest.approx(2.0)
    # swapped frequencies give a K below one and an error of the other sign
    k, err = measure.k_error_pct(1.00e6, 1.02e6, 1.00)
    assert k == pytest.approx(1 / 1.02) and err == pytest.approx(-1.9608, abs=1e-3)
    _, err = measure.k_error_pct(2.0e6, 1.0e6, 2.0)
    assert err == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        measure.k_error_pct(0.0, 1e6, 1.0)
    with pytest.raises(MeasureError):
        measure.k_error_pct(1e6, float("nan"), 1.0)
