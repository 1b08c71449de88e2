"""Measurements on ngspice results: f0 and Q, attenuation, THD, start time, period, bulk sum."""

import math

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


def lowpass_f0_q(freq, h):
    """f0 where the phase has turned 90 degrees from DC, and Q = |H(f0)| / |H(DC)|.

    freq rises from well below f0; h is the complex transfer function.
    """
    freq, h = _check_series(freq, h, "lowpass_f0_q")
    h = h.astype(complex)
    if np.any(h == 0):
        raise MeasureError("lowpass_f0_q: zero response")

    # a non-inverting low-pass starts near zero phase
    if abs(np.angle(h[0])) > math.pi / 4:
        raise MeasureError("lowpass_f0_q: the first point is not in the pass band")
    phase = np.unwrap(np.angle(h))
    below = np.nonzero(phase <= -math.pi / 2)[0]
    if below.size == 0:
        raise MeasureError("lowpass_f0_q: the phase never reaches -90 degrees")
    k = below[0]
    if k == 0:
        raise MeasureError("lowpass_f0_q: the phase starts beyond -90 degrees")

    # interpolate in log frequency
    p0, p1 = phase[k - 1], phase[k]
    t = (-math.pi / 2 - p0) / (p1 - p0)
    f0 = _log_between(freq, k - 1, t)
    mag = np.abs(h)
    lm = np.log(mag)
    m0 = math.exp(lm[k - 1] + t * (lm[k] - lm[k - 1]))
    return f0, m0 / mag[0]


def gain_db(freq, h, at_hz):
    """Gain in dB at one frequency, interpolated in log frequency."""
    freq, h = _check_series(freq, h, "gain_db")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"gain_db: {at_hz} Hz lies outside the sweep")
    mag_db = 20 * np.log10(np.abs(h.astype(complex)))
    return float(np.interp(math.log(at_hz), np.log(freq), mag_db))


def bandpass_peak(freq, h):
    """Centre frequency, where the phase falls through zero, and peak gain in dB of a band-pass.

    A band-pass of low Q has a flat top, so its centre is taken from the phase, which crosses
    zero at the pole frequency; the peak is the largest gain, refined by a parabola.
    """
    freq, h = _check_series(freq, h, "bandpass_peak")
    h = h.astype(complex)
    if np.any(h == 0):
        raise MeasureError("bandpass_peak: zero response")
    phase = np.unwrap(np.angle(h))
    if not 0 < phase[0] < math.pi:
        raise MeasureError("bandpass_peak: the first point does not lead in phase")
    down = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if down.size == 0:
        raise MeasureError("bandpass_peak: the phase never falls through zero")
    k = down[0]
    a = phase[k] / (phase[k] - phase[k + 1])
    fc = _log_between(freq, k, a)

    mag = np.abs(h)
    m = int(np.argmax(mag))
    if m == 0 or m == mag.size - 1:
        raise MeasureError("bandpass_peak: the peak lies at an end of the sweep")
    x = np.log(freq[m - 1:m + 2])
    y = 20 * np.log10(mag[m - 1:m + 2])
    c2, c1, c0 = np.polyfit(x - x[1], y, 2)
    peak = float(y[1]) if c2 >= 0 else float(c0 - c1 * c1 / (4 * c2))
    return fc, peak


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


def period_after(time, value, level, after, crossings=20):
    """Mean period from `crossings` rising crossings of level after a time."""
    t = rising_crossings(time, value, level)
    t = t[t >= after]
    if t.size < crossings + 1:
        raise MeasureError(f"period_after: {t.size} crossings after {after} s, need {crossings + 1}")
    return float((t[crossings] - t[0]) / crossings)


def count_in_gate(period, gate=1e-3):
    """Rising crossings that a counter sees in a gate, from a period."""
    if not period > 0 or not math.isfinite(period):
        raise MeasureError("count_in_gate: the period must be positive")
    return gate / period


def start_time(time, value, t_enable, swing, window):
    """Time from the enable edge until the peak-to-peak swing within one window reaches swing."""
    time, value = _check_series(time, value, "start_time")
    if not time[0] <= t_enable < time[-1]:
        raise MeasureError("start_time: the enable edge lies outside the record")
    v = value.astype(float)
    i0 = int(np.searchsorted(time, t_enable))
    lo = i0
    for i in range(i0, time.size):
        while time[i] - time[lo] > window:
            lo += 1
        seg = v[lo:i + 1]
        if seg.max() - seg.min() >= swing:
            return float(time[i] - t_enable)
    raise MeasureError(f"start_time: the swing never reaches {swing} V")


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
