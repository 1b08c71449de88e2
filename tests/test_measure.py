import math

import numpy as np
import pytest

from hubiq import deck, measure, post
from hubiq.measure import MeasureError


def biquad_lp(freq, f0, q, gain=1.0, tau=0.0):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return gain * np.exp(-s * tau) * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def biquad_bp(freq, f0, q, gain=1.0, tau=0.0):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return gain * np.exp(-s * tau) * s * w0 / q / (s ** 2 + s * w0 / q + w0 ** 2)


FREQ = np.logspace(3, 8, 401)
# the codes bench sweeps 20 points a decade from 10 kHz to 10 MHz
CODES_FREQ = np.logspace(4, 7, 61)


@pytest.mark.parametrize("f0,q", [(1.0e6, 0.707), (2.0e6, 0.707), (1.0e6, 1.2), (0.5e6, 0.5), (0.68e6, 3.0)])
def test_pole_pair_exact(f0, q):
    for freq in (FREQ, CODES_FREQ):
        pair = measure.lowpass_pole_pair(freq, biquad_lp(freq, f0, q))
        assert pair.f0 == pytest.approx(f0, rel=1e-6)
        assert pair.q == pytest.approx(q, rel=1e-6)
        assert pair.h0 == pytest.approx(1.0, rel=1e-6)
        assert pair.tau == pytest.approx(0.0, abs=1e-13)


@pytest.mark.parametrize("f0,q", [(1.0e6, 0.707), (1.4e6, 0.6), (0.7e6, 0.9)])
def test_pole_pair_delay_and_gain(f0, q):
    pair = measure.lowpass_pole_pair(FREQ, biquad_lp(FREQ, f0, q, gain=0.95, tau=20e-9))
    assert pair.f0 == pytest.approx(f0, rel=1e-6)
    assert pair.q == pytest.approx(q, rel=1e-6)
    assert pair.h0 == pytest.approx(0.95, rel=1e-6)
    assert pair.tau == pytest.approx(20e-9, rel=1e-5)


def test_delay_moves_the_90_degree_point():
    # 20 ns is 7.2 degrees at 1 MHz: the -90 degree point falls about 8% below f0, and the
    # gain there reads Q about 8% high, while the fit holds both
    h = biquad_lp(FREQ, 1e6, 0.707, gain=0.95, tau=20e-9)
    f90 = measure.f90(FREQ, h)
    assert f90 / 1e6 - 1 == pytest.approx(-0.079, abs=0.005)
    q90 = float(np.interp(math.log(f90), np.log(FREQ), np.abs(h))) / 0.95
    assert q90 / 0.707 - 1 == pytest.approx(0.078, abs=0.005)
    assert measure.lowpass_pole_pair(FREQ, h).f0 == pytest.approx(1e6, rel=1e-6)


def test_gain_does_not_read_as_q():
    pair = measure.lowpass_pole_pair(FREQ, biquad_lp(FREQ, 1e6, 0.707, gain=0.95))
    assert pair.q == pytest.approx(0.707, rel=1e-6)
    # a fit with its gain held at one would read Q low by about 5%
    assert pair.h0 == pytest.approx(0.95, rel=1e-6)


def test_far_pole_reads_as_delay():
    # a real pole at 12 MHz outside the loop: about 1/(2 pi 12 MHz) of delay, f0 and Q within 0.5%
    s = 2j * math.pi * FREQ
    h = biquad_lp(FREQ, 1e6, 0.707) / (1 + s / (2 * math.pi * 12e6))
    pair = measure.lowpass_pole_pair(FREQ, h)
    assert pair.tau == pytest.approx(1 / (2 * math.pi * 12e6), rel=0.1)
    assert pair.f0 == pytest.approx(1e6, rel=5e-3)
    assert pair.q == pytest.approx(0.707, rel=5e-3)


def test_pole_pair_start_does_not_matter():
    h = biquad_lp(FREQ, 1e6, 0.707, tau=20e-9)
    for start in (0.6e6, 1.0e6, 1.8e6):
        assert measure.lowpass_pole_pair(FREQ, h, f_start=start).f0 == pytest.approx(1e6, rel=1e-6)


def test_pole_pair_inverted_fails():
    with pytest.raises(MeasureError):
        measure.lowpass_pole_pair(FREQ, -biquad_lp(FREQ, 1e6, 0.707))
    with pytest.raises(MeasureError):
        measure.lowpass_pole_pair(FREQ, -biquad_lp(FREQ, 1e6, 0.707), f_start=1e6)


@pytest.mark.parametrize("tau", [0.0, 20e-9])
def test_first_order_fails(tau):
    s = 2j * math.pi * FREQ
    h = np.exp(-s * tau) / (1 + s / (2 * math.pi * 1e6))
    with pytest.raises(MeasureError):
        measure.lowpass_pole_pair(FREQ, h, f_start=1e6)


def test_third_order_fails():
    # a pole at f0 beside the pair is no pole pair with a delay
    s = 2j * math.pi * FREQ
    h = biquad_lp(FREQ, 1e6, 1.0) / (1 + s / (2 * math.pi * 1e6))
    with pytest.raises(MeasureError, match="misses"):
        measure.lowpass_pole_pair(FREQ, h)


def test_ripple_fails():
    h = biquad_lp(FREQ, 1e6, 0.707) * (1 + 0.05 * np.sin(20 * np.log(FREQ)))
    with pytest.raises(MeasureError, match="misses"):
        measure.lowpass_pole_pair(FREQ, h)


@pytest.mark.parametrize("low,high", [(3e5, 1e8), (1e3, 1.5e6)])
def test_band_outside_sweep_fails(low, high):
    f = FREQ[(FREQ >= low) & (FREQ <= high)]
    with pytest.raises(MeasureError, match="inside the sweep"):
        measure.lowpass_pole_pair(f, biquad_lp(f, 1e6, 0.707), f_start=1e6)


def test_too_few_points_fails():
    f = np.logspace(3, 8, 21)
    with pytest.raises(MeasureError, match="points"):
        measure.lowpass_pole_pair(f, biquad_lp(f, 1e6, 0.707))


def test_unsettled_band_fails(monkeypatch):
    # one round cannot show that the band has settled
    monkeypatch.setattr(measure, "FIT_ROUNDS", 1)
    with pytest.raises(MeasureError, match="settled"):
        measure.lowpass_pole_pair(FREQ, biquad_lp(FREQ, 1e6, 0.707), f_start=0.8e6)


def garble(bad, f, h):
    f, h = f.copy(), h.copy()
    if bad == "nan":
        h[200] = np.nan
    elif bad == "short":
        f, h = f[:2], h[:2]
    elif bad == "descending":
        f = f[::-1]
    elif bad == "shape":
        h = h[:-1]
    elif bad == "zero":
        h[200] = 0
    return f, h


@pytest.mark.parametrize("bad", ["nan", "short", "descending", "shape", "zero"])
@pytest.mark.parametrize("fn", [measure.lowpass_pole_pair, measure.f3db, measure.f90])
def test_lowpass_garbled(fn, bad):
    f, h = garble(bad, FREQ, biquad_lp(FREQ, 1e6, 0.707, tau=20e-9))
    with pytest.raises(MeasureError):
        fn(f, h)


@pytest.mark.parametrize("bad", ["nan", "short", "descending", "shape", "zero"])
def test_bandpass_garbled(bad):
    f, h = garble(bad, FREQ, biquad_bp(FREQ, 1e6, 0.707, tau=20e-9))
    with pytest.raises(MeasureError):
        measure.bandpass_peak(f, h)


def test_f3db_known():
    assert measure.f3db(FREQ, biquad_lp(FREQ, 1e6, 1 / math.sqrt(2))) == pytest.approx(1e6, rel=1e-3)
    # two real poles at f0: |H| = 1/(1 + x^2), half power at x^2 = sqrt(2) - 1
    expect = 1e6 * math.sqrt(math.sqrt(2) - 1)
    assert measure.f3db(FREQ, biquad_lp(FREQ, 1e6, 0.5, gain=0.95)) == pytest.approx(expect, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.f3db(FREQ[:100], biquad_lp(FREQ[:100], 1e6, 0.707))


def test_f90_known():
    assert measure.f90(FREQ, biquad_lp(FREQ, 1.3e6, 0.707)) == pytest.approx(1.3e6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.f90(FREQ, -biquad_lp(FREQ, 1e6, 0.707))
    with pytest.raises(MeasureError):
        measure.f90(FREQ[:100], biquad_lp(FREQ[:100], 1e6, 0.707))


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
    assert fc == pytest.approx(1.0e6, rel=1e-6)
    assert peak == pytest.approx(0.0, abs=0.02)
    fc, peak = measure.bandpass_peak(FREQ, biquad_bp(FREQ, 2.0e6, 2.0, gain=0.5))
    assert fc == pytest.approx(2.0e6, rel=1e-6)
    assert peak == pytest.approx(-6.02, abs=0.02)


def test_bandpass_delay():
    # the delay turns the phase but leaves the gain, so the centre holds and the peak stays 0 dB
    h = biquad_bp(FREQ, 1.0e6, 0.707, gain=0.95, tau=20e-9)
    pair = measure.bandpass_pole_pair(FREQ, h)
    assert pair.f0 == pytest.approx(1e6, rel=1e-6)
    assert pair.q == pytest.approx(0.707, rel=1e-6)
    assert pair.h0 == pytest.approx(0.95, rel=1e-6)
    assert pair.tau == pytest.approx(20e-9, rel=1e-5)
    _, peak = measure.bandpass_peak(FREQ, h)
    assert peak == pytest.approx(20 * math.log10(0.95), abs=0.02)


@pytest.mark.parametrize("leak", [0.02, -0.02])
def test_bandpass_leak(leak):
    # a low-pass share at DC, as a finite Z-node resistance leaves, is fitted and not read as f0
    h = biquad_bp(FREQ, 1.0e6, 0.62, gain=1.05, tau=13e-9)
    h += leak * biquad_lp(FREQ, 1.0e6, 0.62, gain=1.05, tau=13e-9)
    pair = measure.bandpass_pole_pair(FREQ, h)
    assert pair.f0 == pytest.approx(1e6, rel=1e-6)
    assert pair.q == pytest.approx(0.62, rel=1e-6)
    assert pair.h0 == pytest.approx(1.05, rel=1e-6)
    assert pair.leak == pytest.approx(leak, rel=1e-5)
    assert measure.bandpass_peak(FREQ, h)[0] == pytest.approx(1e6, rel=1e-6)


def test_bandpass_large_leak_fails():
    h = biquad_bp(FREQ, 1.0e6, 0.707) + 0.2 * biquad_lp(FREQ, 1.0e6, 0.707)
    with pytest.raises(MeasureError, match="DC"):
        measure.bandpass_pole_pair(FREQ, h)


def test_bandpass_low_pass_fails():
    with pytest.raises(MeasureError):
        measure.bandpass_peak(FREQ, biquad_lp(FREQ, 1e6, 0.707))


@pytest.mark.parametrize("f0,code,step", [
    ([100.0, 97.0, 90.0, 88.0], 1, 100 * (97 / 90 - 1)),
    ([100.0, 93.0, 90.0, 88.0], 0, 100 * (100 / 93 - 1)),
    ([100.0, 97.0, 95.0, 88.0], 2, 100 * (95 / 88 - 1)),
])
def test_largest_step_known(f0, code, step):
    assert measure.largest_step_pct(f0) == (code, pytest.approx(step))


def test_largest_step_shows_a_rise():
    # f0 that rises with code gives a negative step, which is kept when it is the largest
    assert measure.largest_step_pct([100.0, 97.0, 102.0, 99.0]) == (1, pytest.approx(100 * (97 / 102 - 1)))
    assert measure.largest_step_pct([100.0, 104.0, 101.0]) == (0, pytest.approx(100 * (100 / 104 - 1)))
    assert measure.largest_step_pct([100.0, 101.0, 90.0]) == (1, pytest.approx(100 * (101 / 90 - 1)))


@pytest.mark.parametrize("f0", [[1.0], [1.0, float("nan"), 0.9], [1.0, 0.0, 0.9], [1.0, -0.9], [[1.0, 0.9]]])
def test_largest_step_garbled(f0):
    with pytest.raises(MeasureError):
        measure.largest_step_pct(f0)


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
    p = measure.period_after(t, v, 60e-6)
    assert p == pytest.approx(1 / f, rel=1e-5)
    assert measure.count_in_gate(p) == 980
    with pytest.raises(MeasureError):
        measure.period_after(t, v, 90e-6)


def test_period_through_own_mean():
    # 60 mV of offset puts a 60 mVpp tone clear of VCM, so only its own mean finds it
    f = 1.04e6
    t = np.linspace(0, 100e-6, 200001)
    v = 0.76 + 0.03 * np.sin(2 * math.pi * f * t)
    assert measure.rising_crossings(t, v, 0.70).size == 0
    crossings, level = measure.mean_crossings(t, v, 60e-6)
    assert level == pytest.approx(0.76, abs=1e-6)
    assert crossings.size == 21
    assert measure.period_after(t, v, 60e-6) == pytest.approx(1 / f, rel=1e-5)


def test_period_of_a_lopsided_wave():
    # a second harmonic moves the mean off the midpoint of the swing; the period holds
    f = 1.0e6
    t = np.linspace(0, 100e-6, 400001)
    v = 0.64 + 0.1 * np.sin(2 * math.pi * f * t) + 0.03 * np.cos(4 * math.pi * f * t)
    _, level = measure.mean_crossings(t, v, 60e-6)
    assert level == pytest.approx(0.64, abs=1e-4)
    assert measure.period_after(t, v, 60e-6) == pytest.approx(1 / f, rel=1e-5)


def test_mean_between_known():
    t = np.linspace(0, 1, 11)
    assert measure.mean_between(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.mean_between(t, 2 * t, 0.25, 0.55) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        measure.mean_between(t, 2 * t, 0.5, 1.5)
    with pytest.raises(MeasureError):
        measure.mean_between(t, 2 * t, 0.5, 0.5)


def test_count_is_whole():
    assert measure.count_in_gate(1 / 980e3) == 980
    # a counter gives the whole periods in its gate, not the nearest
    assert measure.count_in_gate(1 / 980.9e3) == 980
    assert measure.count_in_gate(1 / 981.1e3) == 981
    assert measure.count_in_gate(1 / 1e6) == 1000
    assert measure.count_in_gate(1 / 980e3, gate=2e-3) == 1960
    assert isinstance(measure.count_in_gate(1 / 980e3), int)


def test_count_catches_a_factor_of_two():
    assert measure.count_in_gate(2 / 980e3) != 980
    assert measure.count_in_gate(0.5 / 980e3) != 980


@pytest.mark.parametrize("period", [0.0, -1e-6, float("nan"), float("inf")])
def test_count_bad_period_fails(period):
    with pytest.raises(MeasureError):
        measure.count_in_gate(period)


def test_gate_count_known():
    # rising crossings of sin(2 pi f t - pi/2) sit at (n + 1/4)/f; 980.4 periods in the gate
    # hold 981 of them whatever the offset
    f = 980.4e3
    t = np.linspace(0, 1.01e-3, 2020001)
    for offset in (0.70, 0.64):
        v = offset + 0.1 * np.sin(2 * math.pi * f * t - math.pi / 2)
        assert measure.gate_count(t, v, 0.0) == 981
    with pytest.raises(MeasureError):
        measure.gate_count(t, v, 0.1e-3)
    with pytest.raises(MeasureError):
        measure.gate_count(t[::-1], v, 0.0)


def growing_tone(f, tau, t_en):
    """A tone at f that grows from 0.1 mV at t_en with time constant tau, clipped at 0.15 V."""
    t = np.linspace(0, 60e-6, 120001)
    amp = np.where(t < t_en, 0.0, 1e-4 * np.exp((t - t_en) / tau))
    return t, 0.7 + np.minimum(amp, 0.15) * np.sin(2 * math.pi * f * t)


def test_start_time_known():
    f, tau, t_en = 1e6, 4e-6, 5e-6
    t, v = growing_tone(f, tau, t_en)
    got = measure.start_time(t, v, t_en, 0.1, 1 / f)
    expect = tau * math.log(0.05 / 1e-4)
    assert got == pytest.approx(expect, abs=1.0e-6)
    with pytest.raises(MeasureError):
        measure.start_time(t, v, t_en, 0.5, 1 / f)
    with pytest.raises(MeasureError):
        measure.start_time(t, v, 70e-6, 0.1, 1 / f)


def test_start_time_or_bound():
    f, t_en = 1e6, 5e-6
    t, v = growing_tone(f, 4e-6, t_en)
    got, reached = measure.start_time_or_bound(t, v, t_en, 0.1, 1 / f)
    assert reached and got == measure.start_time(t, v, t_en, 0.1, 1 / f)
    # a part that never oscillates: the bound is the record's 55 us after the edge, not 0
    dead = 0.7 + 1e-3 * np.sin(2 * math.pi * f * t)
    got, reached = measure.start_time_or_bound(t, dead, t_en, 0.1, 1 / f)
    assert not reached
    assert got == pytest.approx(55e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.start_time_or_bound(t, v, 70e-6, 0.1, 1 / f)
    with pytest.raises(MeasureError):
        measure.start_time_or_bound(t[:-1], v, t_en, 0.1, 1 / f)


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


def write_ac(path, freq, h):
    path.write_text("".join(f"{f:.10e} {x.real:.10e} {x.imag:.10e}\n" for f, x in zip(freq, h)))


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def code_sweep(folder, q_at, f0_at):
    for code in range(32):
        h = biquad_lp(CODES_FREQ, f0_at(code), q_at.get(code, 0.707), gain=0.97, tau=22e-9)
        write_ac(folder / f"codes_ac_{code}.txt", CODES_FREQ, h)


def bank_f0(code):
    return 1.4e6 * 7.3 / (7.3 + 0.235 * code)


@pytest.mark.parametrize("low,high", [(3, 28), (28, 3)])
def test_codes_worst_q_both_orders(tmp_path, capsys, low, high):
    # Q of 0.62 at one code (12.3% low) and 0.78 at another (10.3% high)
    code_sweep(tmp_path, {low: 0.62, high: 0.78}, bank_f0)
    post.codes(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["q_err_code"] == low
    assert got["q_err_pct"] == pytest.approx(100 * (1 - 0.62 * math.sqrt(2)), rel=1e-4)
    assert got["f0_code0_hz"] == pytest.approx(1.4e6, rel=1e-5)
    assert got["f0_code11_hz"] == pytest.approx(bank_f0(11), rel=1e-5)
    assert got["f0_code31_hz"] == pytest.approx(bank_f0(31), rel=1e-5)
    # the bank alone steps 3.2% at code 0
    assert got["step_max_code"] == 0
    assert got["step_max_pct"] == pytest.approx(100 * 0.235 / 7.3, rel=1e-4)


@pytest.mark.parametrize("crossed", [7, 20])
def test_codes_step_shows_crossed_bits(tmp_path, capsys, crossed):
    # a code whose f0 sits one code too low gives a large step into it and a rise out of it
    def f0_at(code):
        return bank_f0(code + 1) * 0.97 if code == crossed else bank_f0(code)

    code_sweep(tmp_path, {}, f0_at)
    post.codes(tmp_path)
    got = figures(capsys.readouterr().out)
    expect = 100 * (bank_f0(crossed - 1) / f0_at(crossed) - 1)
    rise = 100 * (f0_at(crossed) / bank_f0(crossed + 1) - 1)
    assert abs(rise) < expect
    assert got["step_max_code"] == crossed - 1
    assert got["step_max_pct"] == pytest.approx(expect, rel=1e-4)


def test_codes_missing_code_fails(tmp_path):
    code_sweep(tmp_path, {}, bank_f0)
    (tmp_path / "codes_ac_17.txt").unlink()
    with pytest.raises(MeasureError):
        post.codes(tmp_path)


@pytest.mark.parametrize("offset", [0.0123, -0.0045])
def test_lp_figures(tmp_path, capsys, offset):
    write_ac(tmp_path / "lp_ac.txt", FREQ, biquad_lp(FREQ, 1.1e6, 0.62, gain=1.004, tau=22e-9))
    (tmp_path / "run.log").write_text(f"Note: op\nhubiq_value vout_offset {offset}\n")
    post.lp(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["f0_hz"] == pytest.approx(1.1e6, rel=1e-5)
    assert got["q"] == pytest.approx(0.62, rel=1e-5)
    assert got["h0"] == pytest.approx(1.004, rel=1e-5)
    assert got["tau_ns"] == pytest.approx(22.0, rel=1e-4)
    assert got["f90_hz"] < got["f0_hz"]
    assert got["vout_offset_mv"] == pytest.approx(1e3 * offset, rel=1e-5)


def test_lp_without_offset_fails(tmp_path):
    write_ac(tmp_path / "lp_ac.txt", FREQ, biquad_lp(FREQ, 1.1e6, 0.62))
    (tmp_path / "run.log").write_text("Note: op\n")
    with pytest.raises(deck.SimError, match="vout_offset"):
        post.lp(tmp_path)


def test_osc_figures(tmp_path, capsys):
    # a start from the enable edge at 5 us that settles at 0.2 Vpp, 50 mV below VCM, at 0.95 MHz;
    # the AC run gives a pole pair at 1.05 MHz behind 22 ns of delay
    f_osc = 0.95e6
    t = np.arange(0, 90e-6, 5e-9)
    amp = np.where(t < 5e-6, 0.0, np.minimum(0.01 * np.exp((t - 5e-6) / 1.5e-6), 0.1))
    v = 0.65 + amp * np.sin(2 * math.pi * f_osc * t)
    (tmp_path / "osc_tran.txt").write_text("".join(f"{a:.10e} {b:.10e}\n" for a, b in zip(t, v)))
    freq = np.logspace(4, 7, 121)
    write_ac(tmp_path / "osc_ac.txt", freq, biquad_lp(freq, 1.05e6, 0.62, tau=22e-9))
    post.osc(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["f_osc_hz"] == pytest.approx(f_osc, rel=1e-5)
    assert got["f0_hz"] == pytest.approx(1.05e6, rel=1e-5)
    assert got["k"] == pytest.approx(0.95 / 1.05, rel=1e-5)
    assert got["vpp_osc_v"] == pytest.approx(0.2, rel=1e-3)
    assert got["t_osc_us"] == pytest.approx(1.5 * math.log(5), abs=1.0)


def write_start(path, level, growth_s, settled_vpp, f_osc=0.95e6):
    t = np.arange(0, 90e-6, 5e-9)
    amp = np.where(t < 5e-6, 0.0, np.minimum(0.01 * np.exp((t - 5e-6) / growth_s), settled_vpp / 2))
    v = level + amp * np.sin(2 * math.pi * f_osc * t)
    path.write_text("".join(f"{a:.10e} {b:.10e}\n" for a, b in zip(t, v)))


@pytest.mark.parametrize("high, low", [((1.5e-6, 0.22), (3.0e-6, 0.28)), ((3.0e-6, 0.28), (1.5e-6, 0.22))])
def test_osc_offset_worst_of_both_sides(tmp_path, capsys, high, low):
    write_start(tmp_path / "osc_high.txt", 0.76, *high)
    write_start(tmp_path / "osc_low.txt", 0.64, *low)
    (tmp_path / "run.log").write_text("hubiq_value offset_high 0.0601\nhubiq_value offset_low -0.0598\n")
    post.osc_offset(tmp_path)
    got = figures(capsys.readouterr().out)
    assert got["offset_high_mv"] == pytest.approx(60.1) and got["offset_low_mv"] == pytest.approx(-59.8)
    assert got["vpp_min_v"] == pytest.approx(0.22, rel=1e-3)
    assert got["vpp_max_v"] == pytest.approx(0.28, rel=1e-3)
    assert got["t_osc_us"] == pytest.approx(3.0 * math.log(5), abs=0.5)
    assert got["t_osc_us"] == pytest.approx(max(got["t_osc_high_us"], got["t_osc_low_us"]))


def test_osc_offset_missing_side_fails(tmp_path):
    write_start(tmp_path / "osc_high.txt", 0.76, 1.5e-6, 0.22)
    (tmp_path / "run.log").write_text("hubiq_value offset_high 0.06\nhubiq_value offset_low -0.06\n")
    with pytest.raises(MeasureError):
        post.osc_offset(tmp_path)
    write_start(tmp_path / "osc_low.txt", 0.64, 1.5e-6, 0.22)
    (tmp_path / "run.log").write_text("hubiq_value offset_high 0.06\n")
    with pytest.raises(deck.SimError, match="offset_low"):
        post.osc_offset(tmp_path)


def test_band_that_flips_across_a_sweep_point():
    # a pole pair with two far poles, 20 points a decade: at 1.0011 MHz the band edge
    # sits on a sweep point and the two bands hand f0 back and forth
    f = np.logspace(4, 7, 61)
    s = 2j * np.pi * f
    far = 2 * np.pi * 15e6

    def response(f_true):
        w0 = 2 * np.pi * f_true
        return 0.97 / (1 + s / (w0 * 0.72) + (s / w0) ** 2) / (1 + s / far) / (1 + s / (3 * far))

    flipped = measure.lowpass_pole_pair(f, response(1.0011e6))
    below = measure.lowpass_pole_pair(f, response(1.0000e6))
    above = measure.lowpass_pole_pair(f, response(1.0030e6))
    assert below.f0 < flipped.f0 < above.f0
    assert flipped.f0 == pytest.approx(0.9975e6, rel=2e-3)
    assert flipped.q == pytest.approx(below.q, rel=1e-3)


# test-mode entry and exit

def ramp_edges(time, edges, vdd=1.2, rise=1e-9):
    """A logic waveform from (time, level) edges with linear ramps."""
    t, v = [time[0]], [edges[0][1] * vdd]
    for at, level in edges[1:]:
        t += [at, at + rise]
        v += [v[-1], level * vdd]
    t.append(time[-1])
    v.append(v[-1])
    return np.interp(time, t, v)


TIME = np.linspace(0, 2e-6, 20001)


def test_break_before_make_gaps():
    s3 = ramp_edges(TIME, [(0, 1), (0.3e-6, 0), (1.5e-6, 1)])
    s4 = ramp_edges(TIME, [(0, 0), (0.4e-6, 1), (1.3e-6, 0)])
    entry, leave = measure.break_before_make(TIME, s3, s4, 0.6, 0.2e-6, 1.2e-6)
    assert entry == pytest.approx(100e-9, abs=1e-10)
    assert leave == pytest.approx(200e-9, abs=1e-10)


def test_break_before_make_overlap_is_negative():
    # S4 closes a clock before S3 opens
    s3 = ramp_edges(TIME, [(0, 1), (0.4e-6, 0), (1.5e-6, 1)])
    s4 = ramp_edges(TIME, [(0, 0), (0.3e-6, 1), (1.6e-6, 0)])
    entry, leave = measure.break_before_make(TIME, s3, s4, 0.6, 0.2e-6, 1.2e-6)
    assert entry == pytest.approx(-100e-9, abs=1e-10)
    assert leave == pytest.approx(-100e-9, abs=1e-10)


def test_break_before_make_keeps_entry_and_exit_apart():
    s3 = ramp_edges(TIME, [(0, 1), (0.3e-6, 0), (1.4e-6, 1)])
    s4 = ramp_edges(TIME, [(0, 0), (0.5e-6, 1), (1.3e-6, 0)])
    assert measure.break_before_make(TIME, s3, s4, 0.6, 0.2e-6, 1.2e-6) == pytest.approx((200e-9, 100e-9), abs=1e-10)


def test_break_before_make_missing_edge():
    s3 = ramp_edges(TIME, [(0, 1), (0.3e-6, 0)])
    s4 = ramp_edges(TIME, [(0, 0), (0.4e-6, 1), (1.3e-6, 0)])
    with pytest.raises(MeasureError, match="no rising edge"):
        measure.break_before_make(TIME, s3, s4, 0.6, 0.2e-6, 1.2e-6)


def test_edge_time_direction():
    s = ramp_edges(TIME, [(0, 0), (0.5e-6, 1), (1.0e-6, 0)])
    assert measure.edge_time(TIME, s, 0.6, 0, True) == pytest.approx(0.5e-6 + 0.5e-9, abs=1e-11)
    assert measure.edge_time(TIME, s, 0.6, 0, False) == pytest.approx(1.0e-6 + 0.5e-9, abs=1e-11)
    with pytest.raises(MeasureError):
        measure.edge_time(TIME, s, 0.6, 3e-6, True)


def damped(time, f0, q, amplitude=0.1, level=0.7, phase=0.4):
    w0 = 2 * math.pi * f0
    sigma = w0 / (2 * q)
    wd = w0 * math.sqrt(1 - 1 / (4 * q * q))
    return level + amplitude * np.exp(-sigma * time) * np.cos(wd * time + phase)


@pytest.mark.parametrize("f0,q", [(1.0e6, 0.707), (1.2e6, 0.6), (0.8e6, 1.5), (1.0e6, 1.414)])
def test_decay_pole_pair_known(f0, q):
    t = np.linspace(0, 3e-6, 3001)
    d = measure.decay_pole_pair(t, damped(t, f0, q), 0.1e-6, 2e-6, 10e-9)
    assert d.f0 == pytest.approx(f0, rel=1e-6)
    assert d.q == pytest.approx(q, rel=1e-6)


def test_decay_pole_pair_overdamped_has_no_pair():
    t = np.linspace(0, 3e-6, 3001)
    w0 = 2 * math.pi * 1e6
    p = np.roots([1, w0 / 0.4, w0 * w0]).real
    v = 0.7 + 0.05 * np.exp(p[0] * t) + 0.03 * np.exp(p[1] * t)
    with pytest.raises(MeasureError, match="no complex pole pair"):
        measure.decay_pole_pair(t, v, 0.1e-6, 2e-6, 10e-9, order=2)


@pytest.mark.parametrize("f0,q", [(1.0e6, 0.707), (1.1e6, 0.65), (0.9e6, 0.8)])
def test_decay_pole_pair_beside_other_modes(f0, q):
    # a slow tail and a fast transient of the kind a switch leaves beside the pole pair
    t = np.linspace(0, 3e-6, 6001)
    v = damped(t, f0, q) + 2e-3 * np.exp(-t / 3e-6) + 0.02 * np.exp(-t / 30e-9)
    d = measure.decay_pole_pair(t, v, 0.05e-6, 1.6e-6, 5e-9)
    assert d.f0 == pytest.approx(f0, rel=1e-4)
    assert d.q == pytest.approx(q, rel=1e-4)
    # a pair alone cannot hold the other modes
    try:
        two = measure.decay_pole_pair(t, v, 0.05e-6, 1.6e-6, 5e-9, order=2)
    except MeasureError:
        return
    assert abs(two.f0 / f0 - 1) > 1e-3 or abs(two.q / q - 1) > 1e-3


def test_decay_pole_pair_growing_fails():
    t = np.linspace(0, 3e-6, 3001)
    w0 = 2 * math.pi * 1e6
    v = 0.7 + 1e-3 * np.exp(w0 / 16 * t) * np.cos(w0 * t)
    with pytest.raises(MeasureError, match="does not decay"):
        measure.decay_pole_pair(t, v, 0.1e-6, 2e-6, 10e-9)


def test_decay_pole_pair_bad_window():
    t = np.linspace(0, 3e-6, 3001)
    v = damped(t, 1e6, 0.707)
    with pytest.raises(MeasureError):
        measure.decay_pole_pair(t, v, 2e-6, 4e-6, 10e-9)
    with pytest.raises(MeasureError):
        measure.decay_pole_pair(t, v, 1e-6, 1.05e-6, 10e-9)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        measure.decay_pole_pair(t, v, 0.1e-6, 2e-6, 10e-9)


def test_worst_gain_rising_response():
    # 0.01 with a zero at 1 MHz: -40 dB at 10 kHz, -36.99 dB at the band's top
    h = 0.01 * (1 + 1j * FREQ / 1e6)
    f_worst, worst = measure.worst_gain_db(FREQ, h, 1e4, 1e6)
    assert worst == pytest.approx(-40 + 10 * math.log10(2), abs=0.02)
    assert f_worst == pytest.approx(1e6, rel=1e-6)


def test_worst_gain_falling_response():
    h = 0.01 / (1 + 1j * FREQ / 1e4)
    f_worst, worst = measure.worst_gain_db(FREQ, h, 1e4, 1e6)
    assert worst == pytest.approx(-40 - 10 * math.log10(2), abs=0.02)
    assert f_worst == pytest.approx(1e4, rel=1e-6)


def test_worst_gain_peak_inside_the_band():
    h = 0.01 * biquad_bp(FREQ, 3e5, 5.0)
    f_worst, worst = measure.worst_gain_db(FREQ, h, 1e4, 1e6)
    assert worst == pytest.approx(-40.0, abs=0.1)
    assert f_worst == pytest.approx(3e5, rel=0.05)


def test_worst_gain_bad_band_or_data_fails():
    h = 0.01 * np.ones_like(FREQ, dtype=complex)
    with pytest.raises(MeasureError):
        measure.worst_gain_db(FREQ, h, 1e6, 1e4)
    with pytest.raises(MeasureError):
        measure.worst_gain_db(FREQ, h, 1e4, 1e10)
    bad = h.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        measure.worst_gain_db(FREQ, bad, 1e4, 1e6)
