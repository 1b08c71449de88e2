"""Measurements on ngspice results: pole pair, attenuation, THD, start time, period and count, bulk sum."""

import math
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data it was given."""


def _check_series(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.size < 3 or x.shape != y.shape:
        raise MeasureError(f"{name}: need matching 1-D arrays of at least 3 points")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError(f"{name}: data holds NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: the axis must rise strictly")
    return x, y


def _log_between(freq, k, a):
    """Frequency a fraction a of the way from freq[k] to freq[k + 1], in log frequency."""
    return math.exp(math.log(freq[k]) + a * (math.log(freq[k + 1]) - math.log(freq[k])))


class PolePair(NamedTuple):
    h0: float
    f0: float
    q: float
    tau: float
    leak: float = 0.0


# fit band about f0, and what the fit must meet
BAND_LOW = 0.1
BAND_HIGH = 2.0
BAND_POINTS = 8
FIT_ROUNDS = 20
FIT_SETTLE = 1e-6
FIT_RESIDUAL = 0.01

# delay search, as phase at w0 in radians
DELAY_SPAN = (-0.5, 1.0)
DELAY_STEPS = 151
GOLDEN = (math.sqrt(5) - 1) / 2

# band-pass leak: passes of the reweighted solution, and the largest leak that still is a band-pass
LEAK_PASSES = 8
LEAK_MAX = 0.1


def _solve(s, g, band_pass):
    """Coefficients of D = d0 + d1 s + d2 s^2 with g D = N, where N = 1 for a low-pass and N = s + z
    for a band-pass with a leak, and the rms of (g D - N)/N, the model's relative error.

    The equation is linear in the coefficients. For the band-pass each pass weighs its rows by
    1/|N| from the pass before, so that it converges on the relative error (Sanathanan and Koerner).
    """
    cols = [g, g * s, g * s ** 2]
    if band_pass:
        cols.append(-np.ones_like(g))
        rhs = s
    else:
        rhs = np.ones_like(g)
    basis = np.stack(cols, axis=1)
    z = 0.0
    for _ in range(LEAK_PASSES if band_pass else 1):
        weight = 1 / np.abs(rhs + z)
        a = basis * weight[:, None]
        b = rhs * weight
        coef, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)
        if band_pass:
            z = coef[3]
    r = (basis @ coef - rhs) / (rhs + z)
    return coef, math.sqrt(float(np.mean(np.abs(r) ** 2)))


def _fit_delay(s, h, w_ref, band_pass, name):
    s_norm = s / w_ref

    def residual(x):
        return _solve(s_norm, h * np.exp(s * x / w_ref), band_pass)[1]

    # coarse scan, then golden section about the best step
    xs = np.linspace(*DELAY_SPAN, DELAY_STEPS)
    res = [residual(x) for x in xs]
    k = int(np.argmin(res))
    if k == 0 or k == xs.size - 1:
        raise MeasureError(f"{name}: the best delay lies at the end of the search")
    lo, hi = xs[k - 1], xs[k + 1]
    while hi - lo > 1e-9:
        x1 = hi - GOLDEN * (hi - lo)
        x2 = lo + GOLDEN * (hi - lo)
        if residual(x1) < residual(x2):
            hi = x2
        else:
            lo = x1
    x = (lo + hi) / 2
    coef, res = _solve(s_norm, h * np.exp(s * x / w_ref), band_pass)
    return x / w_ref, coef, res


def _pair(coef, w_ref, band_pass, name):
    """h0, w0, Q and leak from the coefficients, with s normalised to w_ref."""
    d0, d1, d2 = coef[:3]
    if not (d0 > 0 and d1 > 0 and d2 > 0):
        raise MeasureError(f"{name}: the fit gives a gain, f0 or Q that is not positive "
                           f"(coefficients {d0:.4g}, {d1:.4g}, {d2:.4g})")
    w0 = w_ref * math.sqrt(d0 / d2)
    q = math.sqrt(d0 * d2) / d1
    if not band_pass:
        return 1 / d0, w0, q, 0.0
    leak = coef[3] * d1 / d0
    if abs(leak) > LEAK_MAX:
        raise MeasureError(f"{name}: the gain at DC is {100 * leak:.3g}% of the band-pass gain, "
                           f"more than {100 * LEAK_MAX:g}%")
    return 1 / d1, w0, q, leak


def _band(freq, f0, name):
    lo, hi = BAND_LOW * f0, BAND_HIGH * f0
    if lo < freq[0] * (1 - 1e-9) or hi > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{name}: the band {lo:.4g} to {hi:.4g} Hz is not inside the sweep "
                           f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    band = (freq >= lo) & (freq <= hi)
    if np.count_nonzero(band) < BAND_POINTS:
        raise MeasureError(f"{name}: {np.count_nonzero(band)} points from {lo:.4g} to {hi:.4g} Hz, "
                           f"need {BAND_POINTS}")
    return band


def _pole_pair(freq, h, f_start, band_pass, name):
    f0 = f_start
    seen = []
    for _ in range(FIT_ROUNDS):
        band = _band(freq, f0, name)
        if seen and np.array_equal(band, seen[-1]):
            break
        repeat = [k for k, used in enumerate(seen) if np.array_equal(band, used)]
        if repeat:
            # two bands that hand f0 back and forth across a sweep point: fit once over both
            band = np.logical_or.reduce(seen[repeat[0]:])
        seen.append(band)
        w_ref = 2 * math.pi * f0
        tau, coef, res = _fit_delay(2j * math.pi * freq[band], h[band], w_ref, band_pass, name)
        h0, w0, q, leak = _pair(coef, w_ref, band_pass, name)
        # a band edge on a sweep point can flip in and out at the last digit of f0
        settled = abs(w0 / w_ref - 1) < FIT_SETTLE
        f0 = w0 / (2 * math.pi)
        if settled or repeat:
            break
    else:
        raise MeasureError(f"{name}: the band has not settled after {FIT_ROUNDS} rounds")
    if res > FIT_RESIDUAL:
        raise MeasureError(f"{name}: the fit misses the response by {100 * res:.2f}% rms "
                           f"(at most {100 * FIT_RESIDUAL:g}%)")
    return PolePair(float(h0), float(f0), float(q), float(tau), float(leak))


def _complex_series(freq, h, name):
    freq, h = _check_series(freq, h, name)
    h = h.astype(complex)
    if np.any(h == 0):
        raise MeasureError(f"{name}: zero response")
    return freq, h


def lowpass_pole_pair(freq, h, f_start=None):
    """The dominant pole pair of a low-pass, H0 exp(-s tau) / (1 + s/(w0 Q) + s^2/w0^2), fitted
    to the complex response from f0/10 to 2 f0. The band starts from f_start (default the
    -90 degree point) and follows the fitted f0 until it settles."""
    freq, h = _complex_series(freq, h, "lowpass_pole_pair")
    if f_start is None:
        f_start = f90(freq, h)
    return _pole_pair(freq, h, f_start, False, "lowpass_pole_pair")


def bandpass_pole_pair(freq, h, f_start=None):
    """The same fit for a band-pass, H0 exp(-s tau) (s/(w0 Q) + leak) / (1 + s/(w0 Q) + s^2/w0^2);
    the band starts from f_start (default the largest gain).

    The leak is the low-pass share that the finite Z-node resistance adds, about R_A/Rz. At 1.5%
    it already reads as a pole pair 2% high in f0 and 6% low in Q when it is left out of the fit.
    """
    freq, h = _complex_series(freq, h, "bandpass_pole_pair")
    if f_start is None:
        f_start = float(freq[np.argmax(np.abs(h))])
    return _pole_pair(freq, h, f_start, True, "bandpass_pole_pair")


def f3db(freq, h):
    """First frequency where the gain falls 3 dB (to 1/sqrt(2)) below that of the first point."""
    freq, h = _complex_series(freq, h, "f3db")
    lm = np.log(np.abs(h))
    edge = lm[0] - 0.5 * math.log(2)
    below = np.nonzero(lm < edge)[0]
    if below.size == 0:
        raise MeasureError("f3db: the gain never falls 3 dB")
    k = below[0]
    a = (edge - lm[k - 1]) / (lm[k] - lm[k - 1])
    return _log_between(freq, k - 1, a)


def f90(freq, h):
    """Frequency where the phase of a non-inverting low-pass has turned 90 degrees from DC."""
    freq, h = _complex_series(freq, h, "f90")
    if abs(np.angle(h[0])) > math.pi / 4:
        raise MeasureError("f90: the first point is not in the pass band")
    phase = np.unwrap(np.angle(h))
    below = np.nonzero(phase <= -math.pi / 2)[0]
    if below.size == 0:
        raise MeasureError("f90: the phase never reaches -90 degrees")
    k = below[0]
    a = (-math.pi / 2 - phase[k - 1]) / (phase[k] - phase[k - 1])
    return _log_between(freq, k - 1, a)


def gain_db(freq, h, at_hz):
    """Gain in dB at one frequency, interpolated in log frequency."""
    freq, h = _check_series(freq, h, "gain_db")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"gain_db: {at_hz} Hz lies outside the sweep")
    mag_db = 20 * np.log10(np.abs(h.astype(complex)))
    return float(np.interp(math.log(at_hz), np.log(freq), mag_db))


def worst_gain_db(freq, h, f_low, f_high):
    """Largest gain in dB from f_low to f_high, both ends included by interpolation, as
    (frequency, gain)."""
    freq, h = _check_series(freq, h, "worst_gain_db")
    if not f_low < f_high:
        raise MeasureError(f"worst_gain_db: empty band {f_low} to {f_high} Hz")
    if not (freq[0] <= f_low and f_high <= freq[-1]):
        raise MeasureError(f"worst_gain_db: {f_low} to {f_high} Hz is not inside the sweep")
    inside = (freq > f_low) & (freq < f_high)
    points = [(f_low, gain_db(freq, h, f_low)), (f_high, gain_db(freq, h, f_high))]
    mag_db = 20 * np.log10(np.abs(h[inside].astype(complex)))
    points += list(zip(freq[inside].tolist(), mag_db.tolist()))
    return max(points, key=lambda p: p[1])


def peak_db(freq, h):
    """Largest gain in dB, refined by a parabola through the three points about it."""
    freq, h = _complex_series(freq, h, "peak_db")
    mag = np.abs(h)
    m = int(np.argmax(mag))
    if m == 0 or m == mag.size - 1:
        raise MeasureError("peak_db: the peak lies at an end of the sweep")
    x = np.log(freq[m - 1:m + 2])
    y = 20 * np.log10(mag[m - 1:m + 2])
    c2, c1, c0 = np.polyfit(x - x[1], y, 2)
    return float(y[1]) if c2 >= 0 else float(c0 - c1 * c1 / (4 * c2))


def bandpass_peak(freq, h):
    """Centre frequency of a band-pass (the f0 of its fitted pole pair) and its largest gain in dB."""
    return bandpass_pole_pair(freq, h).f0, peak_db(freq, h)


def largest_step_pct(f0):
    """Largest f0 step between adjacent codes, 100 (f0[c]/f0[c+1] - 1), as (c, step).

    f0 falls as the code rises, so a right step is positive. The step of largest size is
    returned with its sign, so a rise shows as a negative step.
    """
    f0 = np.asarray(f0, dtype=float)
    if f0.ndim != 1 or f0.size < 2:
        raise MeasureError("largest_step_pct: need f0 at two codes or more")
    if not np.all(np.isfinite(f0)) or np.any(f0 <= 0):
        raise MeasureError("largest_step_pct: every f0 must be a positive number")
    steps = 100 * (f0[:-1] / f0[1:] - 1)
    c = int(np.argmax(np.abs(steps)))
    return c, float(steps[c])


def uniform(time, value, step):
    """Resample a transient onto a uniform time grid."""
    time, value = _check_series(time, value, "uniform")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value.astype(float))


def thd_dbc(time, value, f_hz, periods, harmonics=10):
    """THD over the last whole periods of a transient, in dBc."""
    time, value = _check_series(time, value, "thd_dbc")
    span = periods / f_hz
    if time[-1] - time[0] < span:
        raise MeasureError("thd_dbc: the record is shorter than the periods asked for")
    points = 64 * periods * harmonics
    grid = np.linspace(time[-1] - span, time[-1], points, endpoint=False)
    sig = np.interp(grid, time, value.astype(float))
    sig = sig - sig.mean()
    spec = np.abs(np.fft.rfft(sig)) / points
    fund = spec[periods]
    if fund == 0:
        raise MeasureError("thd_dbc: no fundamental")
    harm = spec[[periods * n for n in range(2, harmonics + 1)]]
    return 10 * math.log10(float(np.sum(harm ** 2)) / fund ** 2)


def rising_crossings(time, value, level):
    """Times at which value rises through level, interpolated linearly."""
    time, value = _check_series(time, value, "rising_crossings")
    v = value.astype(float) - level
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return time[k] - v[k] * (time[k + 1] - time[k]) / (v[k + 1] - v[k])


def mean_between(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule on the record's own points."""
    time, value = _check_series(time, value, "mean_between")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"mean_between: {start} to {stop} s is not inside the record")
    v = value.astype(float)
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    y = np.concatenate([[np.interp(start, time, v)], v[inside], [np.interp(stop, time, v)]])
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / (2 * (stop - start)))


def mean_crossings(time, value, after, crossings=20):
    """crossings + 1 rising crossings after a time through the signal's own mean, taken over
    the whole periods between the first and the last of them, with that mean."""
    time, value = _check_series(time, value, "mean_crossings")
    if not time[0] <= after < time[-1]:
        raise MeasureError(f"mean_crossings: {after} s lies outside the record")
    level = mean_between(time, value, after, time[-1])
    swing = float(np.ptp(value[time >= after]))
    for _ in range(10):
        t = rising_crossings(time, value, level)
        t = t[t >= after]
        if t.size < crossings + 1:
            raise MeasureError(f"mean_crossings: {t.size} crossings after {after} s, need {crossings + 1}")
        t = t[:crossings + 1]
        new = mean_between(time, value, t[0], t[-1])
        if abs(new - level) <= 1e-6 * swing:
            return t, new
        level = new
    raise MeasureError("mean_crossings: the mean level does not settle")


def period_after(time, value, after, crossings=20):
    """Mean period over `crossings` rising crossings through the signal's own mean after a time."""
    t, _ = mean_crossings(time, value, after, crossings)
    return float((t[-1] - t[0]) / crossings)


def _whole(x):
    # a ratio within 1e-9 of a whole number is that number, so that rounding in the period
    # cannot drop one count
    return int(math.floor(x + 1e-9 * max(1.0, x)))


def count_in_gate(period, gate=1e-3):
    """Whole rising crossings that a counter sees in a gate, from a mean period."""
    if not math.isfinite(period) or not period > 0:
        raise MeasureError("count_in_gate: the period must be a positive number")
    if not math.isfinite(gate) or not gate > 0:
        raise MeasureError("count_in_gate: the gate must be a positive number")
    return _whole(gate / period)


def gate_count(time, value, start, gate=1e-3):
    """Rising crossings through the signal's own mean (the counter's input is AC-coupled) within
    a gate from start, counted on a record that covers the gate."""
    time, value = _check_series(time, value, "gate_count")
    stop = start + gate
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("gate_count: the gate is not inside the record")
    level = mean_between(time, value, start, stop)
    t = rising_crossings(time, value, level)
    return int(np.count_nonzero((t >= start) & (t < stop)))


def _start_index(time, value, t_enable, swing, window, name):
    """Index of the first sample at which the peak-to-peak swing within one window reaches swing."""
    time, value = _check_series(time, value, name)
    if not time[0] <= t_enable < time[-1]:
        raise MeasureError(f"{name}: the enable edge lies outside the record")
    v = value.astype(float)
    i0 = int(np.searchsorted(time, t_enable))
    lo = i0
    for i in range(i0, time.size):
        while time[i] - time[lo] > window:
            lo += 1
        seg = v[lo:i + 1]
        if seg.max() - seg.min() >= swing:
            return time, i
    return time, None


def start_time(time, value, t_enable, swing, window):
    """Time from the enable edge until the peak-to-peak swing within one window reaches swing."""
    time, i = _start_index(time, value, t_enable, swing, window, "start_time")
    if i is None:
        raise MeasureError(f"start_time: the swing never reaches {swing} V")
    return float(time[i] - t_enable)


def start_time_or_bound(time, value, t_enable, swing, window):
    """(start time, True); or, where the swing never reaches swing, (the record's length after the
    enable edge, False): a start that has not come by the end of the record takes at least that."""
    time, i = _start_index(time, value, t_enable, swing, window, "start_time_or_bound")
    if i is None:
        return float(time[-1] - t_enable), False
    return float(time[i] - t_enable), True


def overshoot_pct(time, value, t_step):
    """Overshoot of a step response above its final value, relative to the step."""
    time, value = _check_series(time, value, "overshoot_pct")
    v = value.astype(float)
    before = v[time < t_step]
    after = v[time >= t_step]
    if before.size < 2 or after.size < 10:
        raise MeasureError("overshoot_pct: the record must hold time before and after the step")
    start = before[-1]
    final = float(np.mean(after[-max(3, after.size // 20):]))
    step = final - start
    if step == 0:
        raise MeasureError("overshoot_pct: no step")
    peak = after.max() if step > 0 else after.min()
    return max(0.0, 100 * (peak - final) / step)


def worst(values):
    """The largest of named figures, as (name, value); a NaN or an empty set is an error."""
    if not values:
        raise MeasureError("worst: no values")
    for name, x in values.items():
        if x is None or not math.isfinite(x):
            raise MeasureError(f"worst: {name} is not a number")
    name = max(values, key=lambda n: values[n])
    return name, values[name]


def bulk_share_pct(bulk_currents, supply_current):
    """Sum of DTMOS bulk currents as a share of supply current, in percent.

    Each DTMOS bulk current is the total current of its well (ibe); both signs add up
    to what the bulk draws, so magnitudes are summed.
    """
    if not bulk_currents:
        raise MeasureError("bulk_share_pct: no DTMOS devices")
    if not supply_current > 0:
        raise MeasureError("bulk_share_pct: supply current must be positive")
    total = 0.0
    for name, i in bulk_currents.items():
        if i is None or not math.isfinite(i):
            raise MeasureError(f"bulk_share_pct: {name} has no bulk current")
        total += abs(i)
    return 100 * total / supply_current


def phase_margin(freq, loop_gain):
    """Smallest phase margin in degrees over the downward unity crossings of a loop gain T
    (closed loop 1 + T), with the frequency of that crossing.

    A local loop inside a larger one can start below one and rise above it, so every place
    where |T| falls through one counts; upward crossings give no margin. A loop gain that never
    falls through one is an error.
    """
    freq, loop_gain = _check_series(freq, loop_gain, "phase_margin")
    t = loop_gain.astype(complex)
    mag = np.abs(t)
    down = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0] + 1
    if down.size == 0:
        raise MeasureError("phase_margin: the loop gain never falls through one")
    phase = np.degrees(np.unwrap(np.angle(t)))
    best = None
    for k in down:
        # crossover by interpolation of log magnitude against log frequency
        l0, l1 = math.log(mag[k - 1]), math.log(mag[k])
        a = l0 / (l0 - l1)
        fc = _log_between(freq, k - 1, a)
        ph = phase[k - 1] + a * (phase[k] - phase[k - 1])
        # fold into (-360, 0], as a stable negative-feedback loop lags from 0 degrees
        ph = ph - 360 * math.ceil(ph / 360)
        margin = 180 + ph
        if best is None or margin < best[0]:
            best = (margin, fc)
    return best


def tian_loop_gain(tv, ti):
    """Loop gain from Tian's two injections: tv, the voltage ratio with the voltage probe driven,
    and ti, the current ratio with the current probe driven."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError("tian_loop_gain: the two injections have different sweeps")
    return (tv * ti - 1) / (tv + ti + 2)


def k_error_pct(f_osc, f0, k_design):
    """K = f_osc / f0, and its error from the design K in percent (signed)."""
    for name, x in (("f_osc", f_osc), ("f0", f0), ("k_design", k_design)):
        if not x > 0 or not math.isfinite(x):
            raise MeasureError(f"k_error_pct: {name} must be a positive number")
    k = f_osc / f0
    return k, 100 * (k / k_design - 1)


def edge_time(time, value, level, after, rising=True):
    """First time after a given time at which value passes level in the given direction."""
    time, value = _check_series(time, value, "edge_time")
    if not time[0] <= after < time[-1]:
        raise MeasureError(f"edge_time: {after} s lies outside the record")
    sign = 1.0 if rising else -1.0
    edges = rising_crossings(time, sign * value.astype(float), sign * level)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"edge_time: no {'rising' if rising else 'falling'} edge through {level} after {after} s")
    return float(edges[0])


def break_before_make(time, s3, s4, level, entry, leave):
    """Gaps in seconds between S3 and S4 at test-mode entry (S3 off until S4 on) and exit (S4 off
    until S3 on), each from the first edge after the pin change. A negative gap is an overlap."""
    entry_gap = edge_time(time, s4, level, entry, True) - edge_time(time, s3, level, entry, False)
    exit_gap = edge_time(time, s3, level, leave, True) - edge_time(time, s4, level, leave, False)
    return entry_gap, exit_gap


class Decay(NamedTuple):
    f0: float
    q: float


def decay_pole_pair(time, value, start, stop, step, order=4):
    """Natural frequency and Q of the slowest complex pole pair in a free decay towards a constant.

    Linear prediction on a uniform grid, x[n] = a1 x[n-1] + ... + a_order x[n-order] + c, has the
    record's modes as the roots of z^order = a1 z^(order-1) + ... + a_order. An order above two
    lets a slow settling tail or a fast switch transient take poles of their own instead of pulling
    the pair.
    """
    time, value = _check_series(time, value, "decay_pole_pair")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("decay_pole_pair: the window is not inside the record")
    grid = np.arange(start, stop, step)
    if grid.size < 4 * order:
        raise MeasureError(f"decay_pole_pair: fewer than {4 * order} points in the window")
    x = np.interp(grid, time, value.astype(float))
    lagged = [x[order - k:x.size - k] for k in range(1, order + 1)]
    a = np.column_stack(lagged + [np.ones(x.size - order)])
    coef, *_ = np.linalg.lstsq(a, x[order:], rcond=None)
    poles = np.roots(np.concatenate([[1.0], -coef[:order]])).astype(complex)
    if np.any(np.abs(poles) == 0):
        raise MeasureError("decay_pole_pair: a pole at the origin")
    s = np.log(poles) / step
    pairs = s[(s.imag > 0) & (np.abs(s.imag) < math.pi / step * 0.9)]
    if pairs.size == 0:
        raise MeasureError("decay_pole_pair: no complex pole pair in the record")
    pair = pairs[np.argmin(np.abs(pairs))]
    if pair.real >= 0:
        raise MeasureError("decay_pole_pair: the record does not decay")
    w0 = abs(pair)
    return Decay(w0 / (2 * math.pi), w0 / (-2 * pair.real))
