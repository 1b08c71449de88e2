"""Small-signal model of the Hubiq biquad: nodal analysis of the CDBAs, resistors, banks and router."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from hubiq import design, measure

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# frequency grid of the low-pass response, as the trim bench's AC run
SWEEP_START = 1e4
SWEEP_STOP = 1e7
SWEEP_PER_DECADE = 40

# noise band and its grid
NOISE_START = 1e4
NOISE_STOP = 1e6
NOISE_PER_DECADE = 50

# search for the frequency where the test-mode loop phase closes, as a share of the start guess
OSC_SPAN = (0.6, 1.5)
OSC_STEPS = 1801
OSC_TOLERANCE = 1e-7

NODES = ("vin", "r1s", "p1", "n1", "z1", "w1", "p2", "n2", "r2bs", "r4bs", "z2", "vout")
INDEX = {name: k for k, name in enumerate(NODES)}

# resistors of hubiq_rnet: (from, to) in the filter
RESISTOR_NODES = {
    "r1": ("vin", "r1s"),
    "r2": ("w1", "p2"),
    "r2b": ("vin", "r2bs"),
    "r3": ("vout", "n1"),
    "r4a": ("vout", "n2"),
    "r4b": ("vout", "r4bs"),
}

# router switches that are on in each mode: (switch, from, to)
SWITCHES = {
    "lowpass": (("s1", "r1s", "p1"), ("s3", "r4bs", "n2")),
    "test": (("s4", "r4bs", "p2"),),
}


class ModelError(ValueError):
    """Parameters the model cannot use, or a response it cannot measure."""


def _positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")


def _finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a number, not {value!r}")


@dataclass(frozen=True)
class Cdba:
    """Terminal model: I_Z = beta_P I_P - beta_N I_N - Y_Z V_Z, V_W = alpha V_Z - Z_W I_W.

    Each transfer is its gain at low frequency times a delay that gives its phase at 1 MHz,
    and each port impedance is a resistance and an inductance, read at 1 MHz."""
    beta_p: float
    beta_n: float
    alpha: float
    tau_p: float
    tau_n: float
    tau_w: float
    rz: float
    cz: float
    zp_r: float
    zp_l: float
    zn_r: float
    zn_l: float
    zw_r: float
    zw_l: float

    def __post_init__(self):
        for name in ("beta_p", "beta_n", "alpha", "rz", "zp_r", "zn_r", "zw_r"):
            _positive(name, getattr(self, name))
        for name in ("tau_p", "tau_n", "tau_w", "cz", "zp_l", "zn_l", "zw_l"):
            _finite(name, getattr(self, name))

    def zp(self, s):
        return self.zp_r + s * self.zp_l

    def zn(self, s):
        return self.zn_r + s * self.zn_l

    def zw(self, s):
        return self.zw_r + s * self.zw_l

    def yz(self, s):
        return 1 / self.rz + s * self.cz

    def gain_p(self, s):
        return self.beta_p * np.exp(-s * self.tau_p)

    def gain_n(self, s):
        return self.beta_n * np.exp(-s * self.tau_n)

    def gain_w(self, s):
        return self.alpha * np.exp(-s * self.tau_w)


IDEAL_CDBA = Cdba(beta_p=1, beta_n=1, alpha=1, tau_p=0, tau_n=0, tau_w=0, rz=1e15, cz=0,
                  zp_r=1e-3, zp_l=0, zn_r=1e-3, zn_l=0, zw_r=1e-3, zw_l=0)


@dataclass(frozen=True)
class Resistor:
    """An rppd resistor as a uniform RC line to the substrate, with an optional capacitor across it."""
    r: float
    c_sub: float = 0.0
    c_par: float = 0.0
    units: int = 1

    def __post_init__(self):
        _positive("r", self.r)
        _finite("c_sub", self.c_sub)
        _finite("c_par", self.c_par)
        if self.c_sub < 0 or self.c_par < 0:
            raise ModelError("a resistor's capacitances must not be negative")

    def two_port(self, s):
        """Self and through admittance (y11 = y22, y21) of the line, the capacitor across included."""
        theta2 = s * self.r * self.c_sub
        theta = np.sqrt(theta2)
        small = np.abs(theta) < 1e-4
        safe = np.where(small, 1.0, theta)
        y_self = np.where(small, 1 + theta2 / 3, safe / np.tanh(safe)) / self.r
        y_through = np.where(small, 1 - theta2 / 6, safe / np.sinh(safe)) / self.r
        return y_self + s * self.c_par, y_through + s * self.c_par


@dataclass(frozen=True)
class Bank:
    """Trim bank: c0 at code 0 (fixed part, off bits and Z-node wiring), and each bit's added
    capacitance in series with its switch (time constant tau)."""
    c0: float
    c_bits: tuple
    tau_bits: tuple
    g0: float = 0.0

    def __post_init__(self):
        _positive("c0", self.c0)
        if len(self.c_bits) != 5 or len(self.tau_bits) != 5:
            raise ModelError("a bank has five bits")
        for k, (c, tau) in enumerate(zip(self.c_bits, self.tau_bits)):
            _positive(f"bit {k} capacitance", c)
            _finite(f"bit {k} time constant", tau)
        _finite("g0", self.g0)

    def capacitance(self, code):
        return self.c0 + sum(c for k, c in enumerate(self.c_bits) if code >> k & 1)

    def admittance(self, code, s):
        if not 0 <= code <= design.CODE_MAX or int(code) != code:
            raise ModelError(f"code {code} is outside 0 to {design.CODE_MAX}")
        y = self.g0 + s * self.c0
        for k, (c, tau) in enumerate(zip(self.c_bits, self.tau_bits)):
            if int(code) >> k & 1:
                y = y + s * c / (1 + s * tau)
        return y


def ideal_bank(c_f, c_u):
    return Bank(c0=c_f, c_bits=tuple(c_u * 2 ** k for k in range(5)), tau_bits=(0.0,) * 5)


HARMONICS = (2, 3)


@dataclass(frozen=True)
class Limiter:
    """The transconductor against the amplitude of a tone at vout (its describing function): the
    currents it drives into P2 and N2 per volt of the tone, and their harmonics over their
    fundamentals (columns for HARMONICS), all at one frequency."""
    amplitude: np.ndarray
    y_p: np.ndarray
    y_n: np.ndarray
    harm_p: np.ndarray
    harm_n: np.ndarray

    def __post_init__(self):
        a = np.asarray(self.amplitude, dtype=float)
        if a.ndim != 1 or a.size < 2 or not a[0] > 0 or np.any(np.diff(a) <= 0):
            raise ModelError("the limiter's amplitudes must rise from a positive value")
        for name in ("y_p", "y_n"):
            y = np.asarray(getattr(self, name))
            if y.shape != a.shape or not np.all(np.isfinite(y)):
                raise ModelError(f"limiter {name} does not match its amplitudes")
        if abs(self.y_p[0]) == 0 and abs(self.y_n[0]) == 0:
            raise ModelError("the limiter has no small-signal gain")
        for name in ("harm_p", "harm_n"):
            h = np.asarray(getattr(self, name))
            if h.shape != (a.size, len(HARMONICS)) or not np.all(np.isfinite(h)):
                raise ModelError(f"limiter {name} does not match its amplitudes")

    def share(self, a):
        """Gain at amplitude a over the small-signal gain, into P2 and N2, and the harmonics."""
        amp = np.asarray(self.amplitude, dtype=float)
        if not amp[0] <= a <= amp[-1]:
            raise ModelError(f"amplitude {a:.4g} V lies outside the limiter's {amp[0]:.4g} to {amp[-1]:.4g} V")

        def interp(x):
            return np.interp(a, amp, np.real(x)) + 1j * np.interp(a, amp, np.imag(x))

        ratio_p = interp(self.y_p) / self.y_p[0] if abs(self.y_p[0]) > 0 else 0
        ratio_n = interp(self.y_n) / self.y_n[0] if abs(self.y_n[0]) > 0 else 0
        harm_p = [interp(np.asarray(self.harm_p)[:, k]) for k in range(len(HARMONICS))]
        harm_n = [interp(np.asarray(self.harm_n)[:, k]) for k in range(len(HARMONICS))]
        return ratio_p, ratio_n, harm_p, harm_n


def linear_limiter(amplitude):
    """A transconductor whose gain falls in a straight line from its small-signal value at a
    thousandth of amplitude to a hundredth of it at amplitude, without harmonics."""
    a = np.array([amplitude * 1e-3, amplitude])
    gain = np.array([1, 0.01], dtype=complex)
    return Limiter(amplitude=a, y_p=gain, y_n=gain, harm_p=np.zeros((2, len(HARMONICS)), complex),
                   harm_n=np.zeros((2, len(HARMONICS)), complex))


@dataclass(frozen=True)
class Router:
    """Switch resistances, and the test-mode transconductor as measured admittances against
    frequency: y_p and y_n are the currents it drives into P2 and N2 per volt at vout, y_in_* the
    load that its input puts on vout in each mode."""
    ron: dict
    freq: np.ndarray = field(default_factory=lambda: np.array([1.0, 1e9]))
    y_p: np.ndarray = field(default_factory=lambda: np.zeros(2, complex))
    y_n: np.ndarray = field(default_factory=lambda: np.zeros(2, complex))
    y_in_lowpass: np.ndarray = field(default_factory=lambda: np.zeros(2, complex))
    y_in_test: np.ndarray = field(default_factory=lambda: np.zeros(2, complex))
    limiter: Limiter = field(default_factory=lambda: linear_limiter(0.3))

    def __post_init__(self):
        for switch in ("s1", "s3", "s4"):
            if switch not in self.ron:
                raise ModelError(f"no resistance for switch {switch}")
            _positive(f"{switch} resistance", self.ron[switch])
        freq = np.asarray(self.freq, dtype=float)
        if freq.ndim != 1 or freq.size < 2 or np.any(np.diff(freq) <= 0) or not freq[0] > 0:
            raise ModelError("the router's sweep must rise strictly from a positive frequency")
        for name in ("y_p", "y_n", "y_in_lowpass", "y_in_test"):
            y = np.asarray(getattr(self, name))
            if y.shape != freq.shape or not np.all(np.isfinite(y)):
                raise ModelError(f"router {name} does not match its sweep")

    def at(self, name, f):
        """A measured admittance at frequencies f, interpolated in log frequency."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        if np.any(f < self.freq[0] * (1 - 1e-9)) or np.any(f > self.freq[-1] * (1 + 1e-9)):
            raise ModelError(f"router {name} is wanted outside its sweep")
        y = np.asarray(getattr(self, name))
        lf, lx = np.log(self.freq), np.log(f)
        return np.interp(lx, lf, y.real) + 1j * np.interp(lx, lf, y.imag)


@dataclass(frozen=True)
class NoiseSources:
    """Power spectral densities of one CDBA against frequency: currents at P, N and Z (A^2/Hz) and
    a voltage at W (V^2/Hz)."""
    freq: np.ndarray
    i_p: np.ndarray
    i_n: np.ndarray
    i_z: np.ndarray
    v_w: np.ndarray

    def __post_init__(self):
        freq = np.asarray(self.freq, dtype=float)
        if freq.ndim != 1 or freq.size < 2 or np.any(np.diff(freq) <= 0) or not freq[0] > 0:
            raise ModelError("noise spectra need a rising sweep")
        for name in ("i_p", "i_n", "i_z", "v_w"):
            x = np.asarray(getattr(self, name), dtype=float)
            if x.shape != freq.shape or not np.all(np.isfinite(x)) or np.any(x < 0):
                raise ModelError(f"noise spectrum {name} is garbled")

    def at(self, name, f):
        """A spectrum at frequencies f, interpolated in log-log."""
        f = np.asarray(f, dtype=float)
        if np.any(f < self.freq[0] * (1 - 1e-9)) or np.any(f > self.freq[-1] * (1 + 1e-9)):
            raise ModelError(f"noise {name} is wanted outside its sweep")
        x = np.maximum(np.asarray(getattr(self, name), dtype=float), 1e-60)
        return np.exp(np.interp(np.log(f), np.log(self.freq), np.log(x)))


@dataclass(frozen=True)
class Filter:
    cdba1: Cdba
    cdba2: Cdba
    resistors: dict
    bank1: Bank
    bank2: Bank
    router: Router
    wires: dict = field(default_factory=dict)
    source_r: float = 1e3
    load_c: float = 2e-12
    temp: float = 27.0

    def __post_init__(self):
        missing = set(RESISTOR_NODES) - set(self.resistors)
        if missing:
            raise ModelError(f"no value for resistor {', '.join(sorted(missing))}")
        for name, c in self.wires.items():
            if name not in INDEX:
                raise ModelError(f"wire load on unknown node {name}")
            _finite(f"wire load {name}", c)
        _positive("source_r", self.source_r)
        _finite("load_c", self.load_c)
        _finite("temp", self.temp)


def angular(freq):
    return 2j * math.pi * np.asarray(freq, dtype=float)


def sweep(start=SWEEP_START, stop=SWEEP_STOP, per_decade=SWEEP_PER_DECADE):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


class _Stamps:
    """Nodal admittance matrices, one per frequency."""

    def __init__(self, s):
        self.s = np.atleast_1d(s)
        self.y = np.zeros((self.s.size, len(NODES), len(NODES)), dtype=complex)

    def shunt(self, node, y):
        k = INDEX[node]
        self.y[:, k, k] += y

    def between(self, a, b, y):
        i, j = INDEX[a], INDEX[b]
        self.y[:, i, i] += y
        self.y[:, j, j] += y
        self.y[:, i, j] -= y
        self.y[:, j, i] -= y

    def line(self, a, b, y_self, y_through):
        i, j = INDEX[a], INDEX[b]
        self.y[:, i, i] += y_self
        self.y[:, j, j] += y_self
        self.y[:, i, j] -= y_through
        self.y[:, j, i] -= y_through

    def inject(self, node, control, g):
        """A current g V(control) driven into node."""
        self.y[:, INDEX[node], INDEX[control]] -= g

    def cdba(self, part, p, n, z, w):
        s = self.s
        yp, yn, yw = 1 / part.zp(s), 1 / part.zn(s), 1 / part.zw(s)
        self.shunt(p, yp)
        self.shunt(n, yn)
        self.shunt(z, part.yz(s))
        self.inject(z, p, part.gain_p(s) * yp)
        self.inject(z, n, -part.gain_n(s) * yn)
        self.shunt(w, yw)
        self.inject(w, z, part.gain_w(s) * yw)


def network(filt, freq, mode, code):
    """Admittance matrices of the filter in low-pass or test mode, without the transconductor."""
    if mode not in SWITCHES:
        raise ModelError(f"unknown mode {mode}")
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = angular(freq)
    net = _Stamps(s)
    net.cdba(filt.cdba1, "p1", "n1", "z1", "w1")
    net.cdba(filt.cdba2, "p2", "n2", "z2", "vout")
    net.shunt("z1", filt.bank1.admittance(code, s))
    net.shunt("z2", filt.bank2.admittance(code, s))
    for name, (a, b) in RESISTOR_NODES.items():
        net.line(a, b, *filt.resistors[name].two_port(s))
    for switch, a, b in SWITCHES[mode]:
        net.between(a, b, 1 / filt.router.ron[switch])
    net.shunt("vin", 1 / filt.source_r)
    net.shunt("vout", s * filt.load_c + filt.router.at(f"y_in_{mode}", freq))
    for node, c in filt.wires.items():
        net.shunt(node, s * c)
    return net.y


def _solve(y, rhs):
    try:
        return np.linalg.solve(y, rhs[..., None])[..., 0]
    except np.linalg.LinAlgError as e:
        raise ModelError("the network is singular") from e


def lowpass_response(filt, freq, code):
    """vout over the source voltage, the source driving vin through its own resistance."""
    y = network(filt, freq, "lowpass", code)
    rhs = np.zeros(y.shape[:2], dtype=complex)
    rhs[:, INDEX["vin"]] = 1 / filt.source_r
    return _solve(y, rhs)[:, INDEX["vout"]]


def pole_pair(filt, code, freq=None):
    freq = sweep() if freq is None else freq
    try:
        return measure.lowpass_pole_pair(freq, lowpass_response(filt, freq, code))
    except measure.MeasureError as e:
        raise ModelError(f"pole pair at code {code}: {e}") from e


def transfers_in_test_mode(filt, freq, code):
    """vout per unit current into P2 and into N2, with the rest of the filter in test mode."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    y = network(filt, freq, "test", code)
    rhs = np.zeros(y.shape[:2] + (2,), dtype=complex)
    rhs[:, INDEX["p2"], 0] = 1
    rhs[:, INDEX["n2"], 1] = 1
    try:
        out = np.linalg.solve(y, rhs)
    except np.linalg.LinAlgError as e:
        raise ModelError("the network is singular") from e
    return out[:, INDEX["vout"], 0], out[:, INDEX["vout"], 1]


@dataclass(frozen=True)
class Oscillation:
    f_osc: float
    amplitude: float
    f_linear: float
    shift: float


def _closing(freq, loop):
    """Frequency where the loop's phase falls through zero with gain, and the gain there."""
    found = np.nonzero((loop.imag[:-1] > 0) & (loop.imag[1:] <= 0) & (loop.real[:-1] > 0))[0]
    if found.size != 1:
        raise ModelError(f"{found.size} frequencies close the test-mode loop between {freq[0]:.4g} and "
                         f"{freq[-1]:.4g} Hz, expected one")
    k = found[0]
    x = loop.imag[k] / (loop.imag[k] - loop.imag[k + 1])
    return freq[k] + x * (freq[k + 1] - freq[k]), loop.real[k] + x * (loop.real[k + 1] - loop.real[k])


def oscillation(filt, code, f_guess):
    """Test-mode oscillation: the amplitude at vout where the transconductor's loop gain falls to
    one, the frequency where its phase closes there, and that frequency moved by the harmonics.

    The transconductor's gains into P2 and N2 are its small-signal admittances against frequency
    times its own describing function at the amplitude. Its harmonic currents make harmonics at
    vout, and the reactive power they hold pulls the fundamental down by half the sum of
    (n^2 - 1) (V_n/V_1)^2 (Groszkowski)."""
    grid = f_guess * np.linspace(*OSC_SPAN, OSC_STEPS)
    to_p, to_n = transfers_in_test_mode(filt, grid, code)
    y_p, y_n = filt.router.at("y_p", grid), filt.router.at("y_n", grid)
    limiter = filt.router.limiter

    def close(a):
        ratio_p, ratio_n, _, _ = limiter.share(a)
        return _closing(grid, to_p * y_p * ratio_p + to_n * y_n * ratio_n)

    lo, hi = float(limiter.amplitude[0]), float(limiter.amplitude[-1])
    if not close(lo)[1] >= 1:
        raise ModelError(f"test mode at code {code}: the loop gain is {close(lo)[1]:.3g} at small signal, "
                         "so the part does not oscillate")
    if not close(hi)[1] <= 1:
        raise ModelError(f"test mode at code {code}: the swing would exceed the limiter's {hi:.3g} V")
    while hi - lo > OSC_TOLERANCE * hi:
        mid = (lo + hi) / 2
        if close(mid)[1] > 1:
            lo = mid
        else:
            hi = mid
    amplitude = (lo + hi) / 2
    f_linear, _ = close(amplitude)

    # harmonics at vout from the transconductor's harmonic currents
    ratio_p, ratio_n, harm_p, harm_n = limiter.share(amplitude)
    i_p = filt.router.at("y_p", f_linear)[0] * ratio_p * amplitude
    i_n = filt.router.at("y_n", f_linear)[0] * ratio_n * amplitude
    to_p_h, to_n_h = transfers_in_test_mode(filt, [n * f_linear for n in HARMONICS], code)
    shift = 0.0
    for k, n in enumerate(HARMONICS):
        v_n = to_p_h[k] * harm_p[k] * i_p + to_n_h[k] * harm_n[k] * i_n
        shift -= (n * n - 1) * abs(v_n / amplitude) ** 2 / 2
    return Oscillation(float(f_linear * (1 + shift)), float(amplitude), float(f_linear), float(shift))


def f0_estimate(filt, code):
    """1/(2 pi C sqrt(R2 R3)) with each bank's capacitance, the Z node's own and its wiring."""
    c1 = filt.bank1.capacitance(code) + filt.cdba1.cz + filt.wires.get("z1", 0.0)
    c2 = filt.bank2.capacitance(code) + filt.cdba2.cz + filt.wires.get("z2", 0.0)
    return 1 / (2 * math.pi * math.sqrt(c1 * c2 * filt.resistors["r2"].r * filt.resistors["r3"].r))


def count_at(filt, code, f_guess=design.F_TARGET_HZ):
    """Whole rising crossings over the tester's gate in test mode."""
    f_osc = oscillation(filt, code, f_guess).f_osc
    try:
        return measure.count_in_gate(1 / f_osc, design.GATE_S)
    except measure.MeasureError as e:
        raise ModelError(str(e)) from e


def resistor_noise(filt, mode):
    """Thermal noise current sources 4kT/R between two nodes (None for ground)."""
    four_kt = 4 * BOLTZMANN * (filt.temp + KELVIN)
    sources = [(a, b, four_kt / filt.resistors[name].r) for name, (a, b) in RESISTOR_NODES.items()]
    sources += [(a, b, four_kt / filt.router.ron[switch]) for switch, a, b in SWITCHES[mode]]
    sources.append(("vin", None, four_kt / filt.source_r))
    return sources


def output_noise(filt, code, cdba_noise, freq=None):
    """Output noise density (V^2/Hz) in low-pass mode, and its parts from the CDBAs and the resistors."""
    freq = sweep(NOISE_START, NOISE_STOP, NOISE_PER_DECADE) if freq is None else np.asarray(freq, float)
    if len(cdba_noise) != 2:
        raise ModelError("noise sources for both CDBAs are needed")
    y = network(filt, freq, "lowpass", code)
    pick = np.zeros(y.shape[:2], dtype=complex)
    pick[:, INDEX["vout"]] = 1

    # row of the inverse at vout: transfer from a current into each node to vout
    row = _solve(np.transpose(y, (0, 2, 1)), pick)
    s = angular(freq)

    def gain(a, b=None):
        g = row[:, INDEX[a]]
        return g if b is None else g - row[:, INDEX[b]]

    parts = {}
    for k, (part, src, nodes) in enumerate(((filt.cdba1, cdba_noise[0], ("p1", "n1", "z1", "w1")),
                                            (filt.cdba2, cdba_noise[1], ("p2", "n2", "z2", "vout"))), 1):
        p, n, z, w = nodes
        parts[f"cdba{k}"] = (np.abs(gain(p)) ** 2 * src.at("i_p", freq)
                             + np.abs(gain(n)) ** 2 * src.at("i_n", freq)
                             + np.abs(gain(z)) ** 2 * src.at("i_z", freq)
                             + np.abs(gain(w) / part.zw(s)) ** 2 * src.at("v_w", freq))
    parts["resistors"] = sum(np.abs(gain(a, b)) ** 2 * psd for a, b, psd in resistor_noise(filt, "lowpass"))
    return freq, sum(parts.values()), parts


def integrate(freq, psd):
    """rms of a density over its sweep, by the trapezoid rule."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    return math.sqrt(float(np.sum((psd[1:] + psd[:-1]) * np.diff(freq)) / 2))


# ideal closed forms
def w0_ideal(r_a, r_b, c):
    return 1 / (c * math.sqrt(r_a * r_b))


def q_ideal(r_a, r_b):
    return math.sqrt(r_b / r_a)


def lowpass_dc_gain_ideal():
    return 1.0


def k_ideal_rz1(r_a, r_b, rz1):
    """f_osc over f0 for ideal CDBAs but CDBA1's Z-node resistance, with R2 = R4 = R_B, R3 = R_A and
    equal capacitors: in test mode the loop closes where the damping cancels the Z1 loss."""
    return math.sqrt((1 - r_a * r_b / rz1 ** 2) / (1 + r_a / rz1))


def w0_factor_ideal(part1, part2, r_a, rz1):
    """w0 over the ideal w0 for the CDBAs' gains and CDBA1's Z-node resistance alone, with
    R2 = R4 = R_B and R3 = R_A."""
    return math.sqrt(part1.alpha * part2.alpha * part2.beta_p * part1.beta_n + part2.alpha * part2.beta_n * r_a / rz1)


@dataclass(frozen=True)
class Spread:
    """One-sigma spreads that the samples draw. Sheet values are relative, with the corner's own
    value given in sigmas from typical and the kit's span (min to max) as plus or minus span sigmas.
    Local resistor matching is per unit, MIM matching is relative times sqrt(area in um^2), and
    each CDBA field has its own relative sigma."""
    rsh_sigma: float
    rsh_position: float
    cap_sigma: float
    cap_position: float
    span: float
    r_unit_sigma: float
    mim_sigma_um: float
    cdba: dict

    def __post_init__(self):
        for name in ("rsh_sigma", "cap_sigma", "span", "r_unit_sigma", "mim_sigma_um"):
            _positive(name, getattr(self, name))
        for name in ("rsh_position", "cap_position"):
            _finite(name, getattr(self, name))
            if abs(getattr(self, name)) > self.span:
                raise ModelError(f"{name} lies outside the kit's span")
        for name, sigma in self.cdba.items():
            if name not in Cdba.__dataclass_fields__:
                raise ModelError(f"no CDBA field {name}")
            _positive(f"{name} sigma", sigma)


def fold(position, span):
    """A draw in sigmas folded back inside the kit's span."""
    while abs(position) > span:
        position = math.copysign(2 * span, position) - position
    return position


def sheet_factor(rng, sigma, position, span):
    """Factor on a sheet value measured at the corner, for one draw about that corner."""
    drawn = fold(position + rng.standard_normal(), span)
    return (1 + drawn * sigma) / (1 + position * sigma)


def sample(filt, rng, spread, bank_areas, sheet=None):
    """One part drawn about the corner: global sheet values, local matching of every resistor
    and MIM bit, and each CDBA's terminal figures. bank_areas holds the fixed capacitors' area
    and each bit's, in um^2. sheet, if given, sets the resistor and capacitor sheet factors
    in place of the draw."""
    if sheet is None:
        r_global = sheet_factor(rng, spread.rsh_sigma, spread.rsh_position, spread.span)
        c_global = sheet_factor(rng, spread.cap_sigma, spread.cap_position, spread.span)
    else:
        r_global, c_global = sheet
        _positive("resistor sheet factor", r_global)
        _positive("capacitor sheet factor", c_global)

    resistors = {}
    for name, res in filt.resistors.items():
        local = 1 + spread.r_unit_sigma / math.sqrt(res.units) * rng.standard_normal()
        resistors[name] = replace(res, r=res.r * r_global * local, c_par=res.c_par * c_global)

    fixed_area, bit_areas = bank_areas

    def bank(b):
        c0 = b.c0 * c_global * (1 + spread.mim_sigma_um / math.sqrt(fixed_area) * rng.standard_normal())
        bits = tuple(c * c_global * (1 + spread.mim_sigma_um / math.sqrt(area) * rng.standard_normal())
                     for c, area in zip(b.c_bits, bit_areas))
        return replace(b, c0=c0, c_bits=bits)

    def cdba(part):
        return replace(part, **{name: getattr(part, name) * (1 + sigma * rng.standard_normal())
                                for name, sigma in spread.cdba.items()})

    return replace(filt, resistors=resistors, bank1=bank(filt.bank1), bank2=bank(filt.bank2),
                   cdba1=cdba(filt.cdba1), cdba2=cdba(filt.cdba2))


def stress_sheet(spread, rc):
    """Sheet factors that give a part drawn at the corner rc times the typical RC product."""
    _positive("rc", rc)
    return rc / (1 + spread.rsh_position * spread.rsh_sigma), 1 / (1 + spread.cap_position * spread.cap_sigma)
