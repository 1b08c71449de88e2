import math
from dataclasses import replace

import numpy as np
import pytest

from hubiq import design, measure, model, model_bench, rawfile, tester

R_A, R_B = 22.5e3, 11.25e3
C = 10e-12
W0C = 2 * math.pi * 1e6 * C
SWEEP = np.array([1.0, 1e9])


def router(gm=0.5 * W0C):
    flat = np.zeros(2, complex)
    return model.Router(ron={"s1": 1e-3, "s3": 1e-3, "s4": 1e-3}, freq=SWEEP, y_p=np.full(2, gm + 0j),
                        y_n=flat, y_in_lowpass=flat, y_in_test=flat)


def ideal(c_f=C, c_u=0.2e-12, **changes):
    """Ideal CDBAs, plain resistors with R4a || R4b = R_B, and no source resistance."""
    resistors = {"r1": model.Resistor(R_A), "r2": model.Resistor(R_B), "r2b": model.Resistor(R_B),
                 "r3": model.Resistor(R_A), "r4a": model.Resistor(1.6 * R_B), "r4b": model.Resistor(1.6 * R_B / 0.6)}
    bank = model.ideal_bank(c_f, c_u)
    filt = model.Filter(model.IDEAL_CDBA, model.IDEAL_CDBA, resistors, bank, bank, router(), source_r=1e-3,
                        load_c=0)
    return replace(filt, **changes)


# equations against hand answers
def test_ideal_pole_pair():
    pair = model.pole_pair(ideal(), 0)
    assert pair.f0 == pytest.approx(model.w0_ideal(R_A, R_B, C) / (2 * math.pi), rel=1e-6)
    assert pair.q == pytest.approx(model.q_ideal(R_A, R_B), rel=1e-6)
    assert pair.f0 == pytest.approx(1.00035e6, rel=1e-5)
    assert pair.q == pytest.approx(0.70711, rel=1e-5)


def test_ideal_lowpass_gain():
    h = model.lowpass_response(ideal(), np.array([10.0, 1e3]), 0)
    assert abs(h[0]) == pytest.approx(model.lowpass_dc_gain_ideal(), abs=1e-6)
    assert abs(np.angle(h[0])) < 1e-4


def test_ideal_oscillates_at_f0():
    filt = ideal()
    pair = model.pole_pair(filt, 0)
    osc = model.oscillation(filt, 0, pair.f0)
    assert osc.f_osc == pytest.approx(pair.f0, rel=1e-6)
    # the resistors leave 1/R4a - 1/R4b of damping, which the transconductor must cancel; its gain
    # falls in a straight line from 0.3 mV to a hundredth at 0.3 V
    share = (1 / (1.6 * R_B) - 0.6 / (1.6 * R_B)) / (0.5 * W0C)
    assert osc.amplitude == pytest.approx(3e-4 + (1 - share) * 0.2997 / 0.99, rel=1e-5)
    assert osc.amplitude == pytest.approx(0.08888, rel=1e-3)
    assert osc.shift == 0


def test_code_moves_f0_as_the_bank():
    filt = ideal()
    f0 = [model.pole_pair(filt, code).f0 for code in (0, 7, 31)]
    for code, f in zip((0, 7, 31), f0):
        assert f == pytest.approx(f0[0] * math.sqrt(C * C) / (C + code * 0.2e-12), rel=1e-6)


def test_finite_rz1_moves_w0_and_k():
    rz1 = 1e6
    filt = ideal(cdba1=replace(model.IDEAL_CDBA, rz=rz1))
    pair = model.pole_pair(filt, 0)
    # w0 rises by sqrt(1 + R_A/Rz1), 1.119%, and the loop closes 1.12% below it
    assert pair.f0 / model.pole_pair(ideal(), 0).f0 == pytest.approx(math.sqrt(1 + R_A / rz1), rel=1e-6)
    assert pair.f0 / model.pole_pair(ideal(), 0).f0 == pytest.approx(1.01119, rel=1e-5)
    k = model.oscillation(filt, 0, pair.f0).f_osc / pair.f0
    assert k == pytest.approx(model.k_ideal_rz1(R_A, R_B, rz1), rel=1e-6)
    assert k == pytest.approx(0.98881, rel=1e-5)


def test_gains_move_w0():
    part1 = replace(model.IDEAL_CDBA, alpha=0.97, beta_n=0.98, rz=2e6)
    part2 = replace(model.IDEAL_CDBA, alpha=0.99, beta_p=0.96, beta_n=1.02)
    factor = model.pole_pair(ideal(cdba1=part1, cdba2=part2), 0).f0 / model.pole_pair(ideal(), 0).f0
    assert factor == pytest.approx(model.w0_factor_ideal(part1, part2, R_A, 2e6), rel=1e-5)
    # by hand: sqrt(0.97 0.99 0.96 0.98 + 0.99 1.02 22.5k/2M)
    assert factor == pytest.approx(0.95646, rel=1e-4)


def test_lag_in_damping_loop_raises_w0():
    # a lag inside the damping loop works as negative capacitance tau/R4 on Z2
    tau = 3e-9
    lagged = model.pole_pair(ideal(cdba2=replace(model.IDEAL_CDBA, tau_n=tau)), 0)
    plain = model.pole_pair(ideal(), 0)
    assert lagged.f0 / plain.f0 == pytest.approx(1 / math.sqrt(1 - tau / (R_B * C)), rel=2e-3)
    assert lagged.f0 / plain.f0 == pytest.approx(1.0136, rel=1e-3)


def test_resistor_line_limits():
    res = model.Resistor(20e3, c_sub=0.2e-12, c_par=0.1e-12)
    s = model.angular(np.array([1e3, 1e6]))
    y_self, y_through = res.two_port(s)
    assert y_through[0].real == pytest.approx(1 / 20e3, rel=1e-6)
    assert y_self[1].imag == pytest.approx(s[1].imag * (0.2e-12 / 3 + 0.1e-12), rel=1e-3)
    assert y_through[1].imag == pytest.approx(s[1].imag * (0.1e-12 - 0.2e-12 / 6), rel=1e-3)


def test_bank_admittance():
    bank = model.Bank(c0=7e-12, c_bits=(0.2e-12, 0.4e-12, 0.8e-12, 1.6e-12, 3.2e-12), tau_bits=(1e-9,) * 5)
    assert bank.capacitance(11) == pytest.approx(7e-12 + 0.2e-12 + 0.4e-12 + 1.6e-12)
    y = bank.admittance(16, model.angular(1e6))
    assert y.imag / (2 * math.pi * 1e6) == pytest.approx(7e-12 + 3.2e-12, rel=1e-3)
    assert y.real > 0
    for code in (-1, 32, 2.5):
        with pytest.raises(model.ModelError):
            bank.admittance(code, model.angular(1e6))


# noise
def flat_noise(i_z=0.0, v_w=0.0, i_p=0.0, i_n=0.0):
    freq = np.array([1e3, 1e7])
    return model.NoiseSources(freq=freq, i_p=np.full(2, i_p), i_n=np.full(2, i_n), i_z=np.full(2, i_z),
                              v_w=np.full(2, v_w))


def test_z1_noise_reaches_output_through_r3():
    # below f0 the loop holds Z1, so its noise current leaves through R3 into vout
    freq, psd, parts = model.output_noise(ideal(), 0, (flat_noise(i_z=1e-24), flat_noise()),
                                          freq=np.array([1e3, 2e3]))
    assert parts["cdba1"][0] == pytest.approx(1e-24 * R_A ** 2, rel=1e-3)
    assert parts["cdba2"][0] < 1e-40


def test_resistor_noise_at_low_frequency():
    # R1 and R3 each give 4kT R_A at vout, R2 and R4 nothing at DC (Z2's loop is held by Z1)
    filt = ideal()
    freq, _, parts = model.output_noise(filt, 0, (flat_noise(), flat_noise()), freq=np.array([1e3, 2e3]))
    four_kt = 4 * model.BOLTZMANN * (27 + model.KELVIN)
    assert parts["resistors"][0] == pytest.approx(2 * four_kt * R_A, rel=1e-2)


def test_integrate_flat_density():
    freq = np.linspace(1e4, 1e6, 101)
    assert model.integrate(freq, np.full(101, 1e-16)) == pytest.approx(math.sqrt(1e-16 * 0.99e6))


def test_noise_spectra_interpolate_in_log():
    src = model.NoiseSources(freq=np.array([1e4, 1e6]), i_p=np.array([1e-22, 1e-24]), i_n=np.zeros(2),
                             i_z=np.zeros(2), v_w=np.zeros(2))
    assert src.at("i_p", 1e5) == pytest.approx(1e-23)
    with pytest.raises(model.ModelError):
        src.at("i_p", 2e6)


# the tester procedure on the model
def test_model_counts_are_whole_and_recount_at_the_code():
    filt = ideal(c_f=7.237e-12, c_u=0.2352e-12)
    result, f0 = model_bench.model_trim(filt)
    assert isinstance(result.count_start, int) and isinstance(result.count_final, int)
    f_osc = model.oscillation(filt, design.CODE_START, 1e6).f_osc
    assert result.count_start == int(f_osc * design.GATE_S)
    assert result.count_final == model.count_at(filt, result.code, 1e6)
    # an ideal part oscillates at f0, so K_DESIGN reads it 5% fast and it trims about 5% low
    assert f0 == pytest.approx(design.K_DESIGN * 1e6, rel=0.02)


def test_model_part_out_of_range_fails():
    # half the capacitance doubles f0 and needs a code far above 31, so code 31 leaves it fast
    fast = ideal(c_f=7.237e-12 / 2, c_u=0.2352e-12 / 2)
    result, _ = model_bench.model_trim(fast)
    assert result.code == 31
    assert not result.passed
    assert result.error_pct > 30


@pytest.mark.parametrize("code", [0, 31])
def test_codes_at_the_ends_are_taken(code):
    f0 = design.F_TARGET_HZ * tester.bank_c(code) / tester.bank_c(design.CODE_START)
    assert tester.pick_code(int(f0 * design.K_DESIGN * design.GATE_S)) == code


@pytest.mark.parametrize("beyond,code", [(-1.6, 0), (32.6, 31)])
def test_codes_beyond_the_ends_are_clamped(beyond, code):
    c_needed = design.C_F + beyond * design.C_U
    f0 = design.F_TARGET_HZ * c_needed / tester.bank_c(design.CODE_START)
    assert tester.pick_code(int(f0 * design.K_DESIGN * design.GATE_S)) == code


def test_no_oscillation_fails():
    # a transconductor too weak to cancel the resistors' damping
    filt = ideal(router=router(gm=0.05 * W0C))
    with pytest.raises(model.ModelError):
        model.oscillation(filt, 0, 1e6)


# garbled or missing parameters
@pytest.mark.parametrize("field,value", [("rz", -1e6), ("beta_p", float("nan")), ("alpha", 0), ("zw_r", "70")])
def test_garbled_cdba_fails(field, value):
    with pytest.raises(model.ModelError):
        replace(model.IDEAL_CDBA, **{field: value})


def test_missing_resistor_fails():
    filt = ideal()
    with pytest.raises(model.ModelError):
        replace(filt, resistors={k: r for k, r in filt.resistors.items() if k != "r4b"})


def test_garbled_bank_and_router_fail():
    with pytest.raises(model.ModelError):
        model.Bank(c0=7e-12, c_bits=(0.2e-12,) * 4, tau_bits=(0,) * 4)
    with pytest.raises(model.ModelError):
        model.Bank(c0=-7e-12, c_bits=(0.2e-12,) * 5, tau_bits=(0,) * 5)
    with pytest.raises(model.ModelError):
        model.Router(ron={"s1": 100, "s3": 100})
    with pytest.raises(model.ModelError):
        model.Router(ron={"s1": 100, "s3": 100, "s4": 100}, freq=SWEEP, y_p=np.array([1e-5, np.nan]),
                     y_n=np.zeros(2), y_in_lowpass=np.zeros(2), y_in_test=np.zeros(2))
    with pytest.raises(model.ModelError):
        router().at("y_p", 2e9)


def test_garbled_noise_fails():
    with pytest.raises(model.ModelError):
        model.NoiseSources(freq=np.array([1e4, 1e6]), i_p=np.array([1e-24, -1e-24]), i_n=np.zeros(2),
                           i_z=np.zeros(2), v_w=np.zeros(2))
    with pytest.raises(model.ModelError):
        model.output_noise(ideal(), 0, (flat_noise(),))


def test_unknown_wire_node_fails():
    with pytest.raises(model.ModelError):
        ideal(wires={"z3": 1e-15})


# samples
def spread(rsh_position=0.0, cap_position=0.0):
    return model.Spread(rsh_sigma=0.033, rsh_position=rsh_position, cap_sigma=0.033, cap_position=cap_position,
                        span=3.0, r_unit_sigma=0.0011, mim_sigma_um=0.01, cdba={"beta_p": 0.017})


def test_fold_keeps_draws_in_the_span():
    assert model.fold(3.5, 3) == pytest.approx(2.5)
    assert model.fold(-4.0, 3) == pytest.approx(-2.0)
    assert model.fold(1.0, 3) == 1.0


def test_sheet_spread_at_typical():
    rng = np.random.default_rng(1)
    x = np.array([model.sheet_factor(rng, 0.033, 0.0, 3.0) for _ in range(4000)])
    assert x.std() == pytest.approx(0.033, rel=0.05)
    assert abs(x.mean() - 1) < 0.003


def test_sheet_spread_at_a_slow_corner_stays_inside():
    # the slow corner already sits at the kit's largest value, so every draw lies at or below it
    rng = np.random.default_rng(2)
    x = np.array([model.sheet_factor(rng, 0.033, 3.0, 3.0) for _ in range(2000)])
    assert x.max() <= 1
    assert x.min() > (1 - 3 * 0.033) / (1 + 3 * 0.033) * 0.99


def test_samples_are_seeded_and_move_every_part():
    filt = ideal()
    one = model.sample(filt, np.random.default_rng(5), spread(), (4000.0, (156.25, 312.5, 625.0, 1250.0, 2500.0)))
    two = model.sample(filt, np.random.default_rng(5), spread(), (4000.0, (156.25, 312.5, 625.0, 1250.0, 2500.0)))
    assert all(one.resistors[k].r == two.resistors[k].r for k in one.resistors)
    assert one.bank1.c_bits == two.bank1.c_bits
    assert one.resistors["r1"].r != filt.resistors["r1"].r
    assert one.bank1.c0 != filt.bank1.c0 and one.bank1.c0 != one.bank2.c0
    assert one.cdba1.beta_p != one.cdba2.beta_p
    assert one.cdba1.beta_n == filt.cdba1.beta_n


def test_spread_position_outside_span_fails():
    with pytest.raises(model.ModelError):
        spread(rsh_position=3.5)
    with pytest.raises(model.ModelError):
        model.Spread(rsh_sigma=0.033, rsh_position=0, cap_sigma=0.033, cap_position=0, span=3, r_unit_sigma=0.001,
                     mim_sigma_um=0.01, cdba={"gamma": 0.01})


# bench helpers
# A .noise plot in ngspice's text raw form, typed from a known answer: two resistors whose
# output densities of 3 and 4 nV/sqrt(Hz) add to 5 in power.
NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_r1", "onoise_r1_thermal", "onoise_r2",
               "onoise_r2_thermal", "onoise_spectrum"]
NOISE_ROWS = [[1e4, 5e-9, 3e-9, 3e-9, 4e-9, 4e-9, 5e-9],
              [1e5, 5e-9, 3e-9, 3e-9, 4e-9, 4e-9, 5e-9]]


def noise_raw(rows=NOISE_ROWS, points=None):
    lines = ["Title: * resistor divider noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(NOISE_NAMES)}", f"No. Points: {len(rows) if points is None else points}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(NOISE_NAMES)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_raw_reader_known_file(tmp_path):
    names, data = rawfile.read(write(tmp_path, "noise.raw", noise_raw()))
    assert names == NOISE_NAMES
    assert data.shape == (2, 7)
    assert data[1, 0] == pytest.approx(1e5)
    assert data[0, 2] == pytest.approx(3e-9)
    assert data[0, 4] == pytest.approx(4e-9)


def test_raw_reader_garbled_fails(tmp_path):
    short = noise_raw(points=3)
    garbled = noise_raw().replace("4e-09", "4x-09", 1)
    for name, text in (("short.raw", short), ("garbled.raw", garbled)):
        with pytest.raises(measure.MeasureError):
            rawfile.read(write(tmp_path, name, text))
    with pytest.raises(measure.MeasureError):
        rawfile.read(tmp_path / "missing.raw")


def test_device_spectra_sum_devices_only(tmp_path):
    names, data = rawfile.read(write(tmp_path, "noise.raw", noise_raw()))
    spectra = model_bench.device_spectra(names, data)
    assert sorted(spectra) == ["r1", "r2"]
    assert spectra["r1"] == pytest.approx(9e-18)
    assert spectra["r2"] == pytest.approx(16e-18)
    total = data[:, names.index("onoise_spectrum")] ** 2
    assert sum(spectra.values()) == pytest.approx(total, rel=1e-6)


def test_spice_numbers():
    assert model_bench.spice_number("30f") == pytest.approx(30e-15)
    assert model_bench.spice_number("1k") == pytest.approx(1e3)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    assert model_bench.spice_number("2p") == pytest.approx(2e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("f30")


def test_echoed_value_must_appear_once(tmp_path):
    log = tmp_path / "bank.log"
    log.write_text("c0_pf = 7.0776\ncu_pf = 0.235\n")
    assert float(model_bench.echoed(log, r"^c0_pf = (\S+)$", "c0_pf")) == pytest.approx(7.0776)
    log.write_text("c0_pf = 7.0776\nc0_pf = 7.1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed(log, r"^c0_pf = (\S+)$", "c0_pf")
    log.write_text("cu_pf = 0.235\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed(log, r"^c0_pf = (\S+)$", "c0_pf")


def test_third_harmonic_pulls_f_osc_down():
    # a third harmonic of 30% in the transconductor's current leaves V3/V1 = 0.3 G/|Y(3 w0)| at vout,
    # with Y(3 w0) = G + j w0 C (3 - 1/3), and the fundamental moves by -(9 - 1)/2 (V3/V1)^2
    third = np.array([[0, 0.3], [0, 0.3]], dtype=complex)
    limiter = replace(model.linear_limiter(0.3), harm_p=third)
    filt = ideal(router=replace(router(), limiter=limiter))
    osc = model.oscillation(filt, 0, 1e6)
    damping = 0.4 / (1.6 * R_B)
    w0c = model.w0_ideal(R_A, R_B, C) * C
    ratio = 0.3 * damping / abs(damping + 1j * w0c * (3 - 1 / 3))
    assert osc.shift == pytest.approx(-4 * ratio ** 2, rel=1e-3)
    assert osc.shift == pytest.approx(-0.00621, rel=2e-3)
    assert osc.f_osc == pytest.approx(osc.f_linear * (1 + osc.shift))


def test_limiter_share():
    limiter = model.Limiter(amplitude=np.array([0.01, 0.1, 0.2]), y_p=np.array([2.0, 1.0, 0.5]) + 0j,
                            y_n=np.array([1.0, 1.0, 1.0]) + 0j, harm_p=np.zeros((3, 2), complex),
                            harm_n=np.zeros((3, 2), complex))
    ratio_p, ratio_n, _, _ = limiter.share(0.15)
    assert ratio_p == pytest.approx(0.375)
    assert ratio_n == pytest.approx(1.0)
    with pytest.raises(model.ModelError):
        limiter.share(0.25)
    with pytest.raises(model.ModelError):
        replace(limiter, amplitude=np.array([0.01, 0.2, 0.1]))
    with pytest.raises(model.ModelError):
        replace(limiter, harm_p=np.zeros((2, 2), complex))


def test_fourier_of_a_known_tone():
    t = np.linspace(0, 10e-6, 20001)
    x = 0.1 * np.sin(2 * math.pi * 1e6 * t) + 0.02 * np.cos(2 * math.pi * 3e6 * t)
    out = model_bench.fourier(t, x, 1e6, (10e-6,), 5e-6)
    assert out[0, 0] == pytest.approx(-0.1j, abs=1e-6)
    assert abs(out[0, 1]) < 1e-6
    assert out[0, 2] == pytest.approx(0.02, abs=1e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.fourier(t, x, 1e6, (12e-6,), 5e-6)
