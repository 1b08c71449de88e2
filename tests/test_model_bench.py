import math
from dataclasses import replace

import numpy as np
import pytest

from hubiq import deck, design, measure, model, model_bench, tester

ONE_MHZ = 2 * math.pi * 1e6


def write_wrdata(path, freq, vectors):
    """A complex wrdata file: each vector as its own scale, real and imaginary columns."""
    rows = []
    for k, f in enumerate(freq):
        row = []
        for v in vectors:
            row += [f"{f:.12e}", f"{v[k].real:.12e}", f"{v[k].imag:.12e}"]
        rows.append(" ".join(row))
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    """Block benches that read files typed into tmp_path in place of ngspice's."""
    monkeypatch.setattr(model_bench, "block_deck", lambda *args: "")
    monkeypatch.setattr(deck, "run", lambda name, text, outputs: tmp_path)
    return tmp_path


# resistor network
RNET = {"r1": (21.0e3, 0.25e-12, 0.0), "r2": (11.2e3, 0.13e-12, 0.0), "r2b": (9.8e3, 0.11e-12, 0.0),
        "r3": (22.4e3, 0.27e-12, 0.0), "r4a": (18.2e3, 0.21e-12, 0.21e-12), "r4b": (26.6e3, 0.31e-12, 0.14e-12)}
UNITS = {"r1": 15, "r2": 8, "r2b": 7, "r3": 16, "r4a": 13, "r4b": 19}
RNET_NETLIST = "\n".join(f"XR{name[1:]}_{k} a{k} b{k} vss rppd w=5u l=26.7u m=1 b=0".replace("XR", "Xr")
                         for name, units in UNITS.items() for k in range(units))
RNET_FREQ = np.array([1e4, 3.162e4, 1e5, 3.162e5, 1e6])


def write_rnet(folder, flip=None):
    s = model.angular(RNET_FREQ)
    for name, (r, c_sub, c_par) in RNET.items():
        y_self, y_through = model.Resistor(r, c_sub, c_par).two_port(s)
        # ngspice's current through the driving source is the network's current with its sign turned
        driven, far = -y_self, y_through
        if flip == name:
            driven = -driven
        write_wrdata(folder / f"rnet_{name}.txt", RNET_FREQ, [driven, far])


def test_rnet_reads_known_resistors(bench_folder):
    write_rnet(bench_folder)
    found = model_bench.rnet(27, 1.2, RNET_NETLIST)
    assert sorted(found) == sorted(RNET)
    for name, (r, c_sub, c_par) in RNET.items():
        assert found[name].r == pytest.approx(r, rel=1e-6)
        assert found[name].c_sub == pytest.approx(c_sub, rel=2e-3)
        assert found[name].c_par == pytest.approx(c_par, abs=2e-16)
        assert found[name].units == UNITS[name]
    # r4a carries C4a across it, r2 nothing
    assert found["r4a"].c_par > 0.2e-12 and abs(found["r2"].c_par) < 1e-18


def test_rnet_driven_current_with_the_wrong_sign_fails(bench_folder):
    write_rnet(bench_folder, flip="r3")
    with pytest.raises(model.ModelError):
        model_bench.rnet(27, 1.2, RNET_NETLIST)


def test_rnet_missing_file_or_units_fail(bench_folder):
    write_rnet(bench_folder)
    with pytest.raises(model_bench.BenchError):
        model_bench.rnet(27, 1.2, RNET_NETLIST.replace("Xr4b_", "Xq4b_"))
    (bench_folder / "rnet_r2b.txt").unlink()
    with pytest.raises(measure.MeasureError):
        model_bench.rnet(27, 1.2, RNET_NETLIST)


# router
ROUTER_FREQ = np.array([1e4, 1e5, 1e6, 1e7])
RON = {"s1": 120.0, "s3": 150.0, "s4": 180.0}


def router_admittances():
    f = ROUTER_FREQ
    y_p = 42e-6 / (1 + 1j * f / 40e6)
    y_n = -17e-6 / (1 + 1j * f / 25e6)
    y_in = 1j * 2 * math.pi * f * 30e-15
    return y_p, y_n, y_in


def write_router(folder, swap=False):
    f = ROUTER_FREQ
    for switch, ron in RON.items():
        write_wrdata(folder / f"router_{switch}.txt", f[:3], [np.full(3, 1 / ron + 0j)])
    y_p, y_n, y_in = router_admittances()
    write_wrdata(folder / "router_w2_lowpass.txt", f, [-0.5 * y_in])
    columns = [y_n, y_p] if swap else [y_p, y_n]
    write_wrdata(folder / "router_w2_test.txt", f, columns + [-y_in])


def test_router_reads_known_switches_and_transconductor(bench_folder):
    write_router(bench_folder)
    found = model_bench.router(27, 1.2)
    y_p, y_n, y_in = router_admittances()
    for switch, ron in RON.items():
        assert found.ron[switch] == pytest.approx(ron, rel=1e-9)
    assert found.y_p == pytest.approx(y_p, rel=1e-9)
    assert found.y_n == pytest.approx(y_n, rel=1e-9)
    assert found.y_in_test == pytest.approx(y_in, rel=1e-9)
    assert found.y_in_lowpass == pytest.approx(0.5 * y_in, rel=1e-9)
    # P2 takes current from the transconductor and N2 gives it
    assert found.y_p[0].real > 0 > found.y_n[0].real


def test_router_with_p_and_n_swapped_reads_otherwise(bench_folder):
    write_router(bench_folder, swap=True)
    found = model_bench.router(27, 1.2)
    assert found.y_p[0].real < 0


def test_router_dead_switch_fails(bench_folder):
    write_router(bench_folder)
    write_wrdata(bench_folder / "router_s3.txt", ROUTER_FREQ[:3], [np.zeros(3, complex)])
    with pytest.raises(model_bench.BenchError):
        model_bench.router(27, 1.2)


# yield
def verdict(passed, f0):
    return tester.TrimResult(count_start=950, code=11, count_final=950, error_pct=0.0, passed=passed), f0


def test_yield_counts_refused_parts_as_lost():
    # every other part is refused, though its f0 would lie in the window
    parts = range(10)
    pct, refused = model_bench.yield_of(parts, trim=lambda k: verdict(k % 2 == 0, 1.0e6))
    assert pct == 50
    assert refused == 5


def test_yield_needs_f0_within_three_percent():
    f0s = [1.0e6, 1.029e6, 0.971e6, 1.031e6, 0.969e6]
    pct, refused = model_bench.yield_of(f0s, trim=lambda f0: verdict(True, f0))
    assert pct == pytest.approx(60)
    assert refused == 0


def test_yield_counts_failed_trims_as_refused():
    def trim(k):
        if k == 1:
            raise tester.TrimError("no oscillation counted (count 0)")
        if k == 2:
            raise model.ModelError("the part does not oscillate")
        return verdict(True, 1.0e6)
    pct, refused = model_bench.yield_of(range(4), trim=trim)
    assert pct == 50
    assert refused == 2
    with pytest.raises(model_bench.BenchError):
        model_bench.yield_of([], trim=trim)


def test_stress_set_spans_the_trim_range():
    # at a slow corner the stress parts still run from 0.70 to 1.30 of the typical RC
    spread = model.Spread(rsh_sigma=0.033, rsh_position=3.0, cap_sigma=0.033, cap_position=3.0, span=3.0,
                          r_unit_sigma=1e-9, mim_sigma_um=1e-9, cdba={"beta_p": 1e-9})
    r_low, c_low = model.stress_sheet(spread, 0.70)
    r_high, c_high = model.stress_sheet(spread, 1.30)
    corner_rc = (1 + 3 * 0.033) ** 2
    assert r_low * c_low * corner_rc == pytest.approx(0.70)
    assert r_high * c_high * corner_rc == pytest.approx(1.30)
    rcs = []
    filt = replace(ideal_filter(), resistors={k: model.Resistor(10e3) for k in model.RESISTOR_NODES})
    areas = (4000.0, (156.25, 312.5, 625.0, 1250.0, 2500.0))
    for part in model_bench.stress_set(filt, spread, areas):
        rcs.append(part.resistors["r1"].r / 10e3 * part.bank1.c0 / filt.bank1.c0 * corner_rc)
    assert len(rcs) == model_bench.STRESS_PARTS
    assert rcs[0] == pytest.approx(0.70, rel=1e-6)
    assert rcs[-1] == pytest.approx(1.30, rel=1e-6)


def ideal_filter():
    resistors = {name: model.Resistor(10e3) for name in model.RESISTOR_NODES}
    bank = model.ideal_bank(10e-12, 0.2e-12)
    router = model.Router(ron={"s1": 1e-3, "s3": 1e-3, "s4": 1e-3})
    return model.Filter(model.IDEAL_CDBA, model.IDEAL_CDBA, resistors, bank, bank, router)


# comparisons
def test_percent_off_hand_values():
    # the match of the model's trimmed f0 with the transistors': 992.6 kHz against 990.9 kHz
    assert model_bench.percent_off(992.6e3, 990.9e3) == pytest.approx(0.17156, rel=1e-4)
    assert model_bench.percent_off(0.95, 1.0) == pytest.approx(5.0)
    assert model_bench.percent_off(960, 963) == pytest.approx(0.31153, rel=1e-4)
    for value, reference in ((float("nan"), 1.0), (1.0, None), (1.0, 0.0), ("1", 1.0)):
        with pytest.raises(model_bench.BenchError):
            model_bench.percent_off(value, reference)


# noise sources from the fixture's densities
NOISE_FREQ = np.array([1e4, 1e5, 1e6])
PART = replace(model.IDEAL_CDBA, beta_p=0.97, beta_n=1.03, alpha=0.99)
Z_P = 22.0e3
Z_N = np.full(3, 11.0e3 + 0j)
Y_Z = 1 / 1.5e6 + model.angular(NOISE_FREQ) * 10e-12
NODES = ("p1", "n1", "z1", "w1")
OWN = (".xc1.", ".xbias1.")
DEVICE = "n.xc1.xm4.nsg13_lv_nmos"


def densities(p=0.0, n=0.0, z=0.0, w=0.0):
    """One device's densities at P, N, Z and W, beside a foreign device and a resistor."""
    zero = np.zeros(3)
    own = {"p1": np.full(3, p), "n1": np.full(3, n), "z1": np.asarray(z) * np.ones(3), "w1": np.asarray(w) * np.ones(3)}
    return {node: {DEVICE: own[node], "n.xc2.xm4.nsg13_lv_nmos": zero + 1e-12, "xrnet.xr1_0": zero + 1e-14}
            for node in NODES}


def extract(spectra):
    return model_bench.extract_sources(NOISE_FREQ, spectra, NODES, OWN, PART, Z_P, Z_N, Y_Z)


def test_pure_p_source():
    i_p = 1e-24
    v_z = PART.beta_p ** 2 * i_p / np.abs(Y_Z) ** 2
    src = extract(densities(p=i_p * Z_P ** 2, z=v_z, w=PART.alpha ** 2 * v_z))
    assert src.i_p == pytest.approx(np.full(3, i_p), rel=1e-9)
    assert np.all(src.i_n == 0)
    assert np.all(src.i_z < 1e-9 * i_p)
    assert np.all(src.v_w < 1e-9 * v_z)


def test_pure_n_source():
    i_n = 2e-24
    v_z = PART.beta_n ** 2 * i_n / np.abs(Y_Z) ** 2
    src = extract(densities(n=i_n * 11.0e3 ** 2, z=v_z, w=PART.alpha ** 2 * v_z))
    assert src.i_n == pytest.approx(np.full(3, i_n), rel=1e-9)
    assert np.all(src.i_p == 0)
    assert np.all(src.i_z < 1e-9 * i_n)


def test_pure_z_source():
    i_z = 3e-23
    v_z = i_z / np.abs(Y_Z) ** 2
    src = extract(densities(z=v_z, w=PART.alpha ** 2 * v_z))
    assert src.i_z == pytest.approx(np.full(3, i_z), rel=1e-9)
    assert np.all(src.i_p == 0) and np.all(src.i_n == 0)
    # W only follows Z here, so it holds no noise of its own
    assert np.all(src.v_w < 1e-9 * v_z)


def test_pure_w_source():
    v_w = 4e-16
    src = extract(densities(w=v_w))
    assert src.v_w == pytest.approx(np.full(3, v_w), rel=1e-9)
    assert np.all(src.i_z == 0) and np.all(src.i_p == 0)


def test_no_own_device_fails():
    spectra = densities(z=1e-16)
    for node in NODES:
        del spectra[node][DEVICE]
    with pytest.raises(model_bench.BenchError):
        extract(spectra)


def test_cdba2_noise_uses_its_own_terminations():
    # a pure P source in CDBA2 drives its current through R2 and W1's output impedance, not R1
    filt = replace(ideal_filter(), resistors={"r1": model.Resistor(21e3), "r2": model.Resistor(11e3),
                                              "r2b": model.Resistor(9.8e3), "r3": model.Resistor(22e3),
                                              "r4a": model.Resistor(18e3), "r4b": model.Resistor(27e3)},
                   cdba1=replace(model.IDEAL_CDBA, zw_r=90.0), cdba2=replace(model.IDEAL_CDBA, zw_r=90.0))
    i_p = 1e-24
    zero = np.zeros(3)
    spectra = {node: {"n.xc1.xm4.nsg13_lv_nmos": zero.copy(), "n.xc2.xm4.nsg13_lv_nmos": zero.copy()}
               for node in ("p1", "n1", "z1", "w1", "p2", "n2", "z2", "w2")}
    spectra["p2"]["n.xc2.xm4.nsg13_lv_nmos"] = np.full(3, i_p * (11e3 + 90.0) ** 2)
    src1, src2 = model_bench.cdba_noise(filt, NOISE_FREQ, spectra)
    assert src2.i_p == pytest.approx(np.full(3, i_p), rel=1e-9)
    assert np.all(src1.i_p == 0)
    # and N2 sees R4a and R4b side by side
    spectra["p2"]["n.xc2.xm4.nsg13_lv_nmos"] = zero
    spectra["n2"]["n.xc2.xm4.nsg13_lv_nmos"] = np.full(3, i_p * (18e3 * 27e3 / 45e3) ** 2)
    _, src2 = model_bench.cdba_noise(filt, NOISE_FREQ, spectra)
    assert src2.i_n == pytest.approx(np.full(3, i_p), rel=1e-9)


# the model's output noise from single sources
R_A, R_B, C = 22.5e3, 11.25e3, 10e-12


def lowpass_filter():
    resistors = {"r1": model.Resistor(R_A), "r2": model.Resistor(R_B), "r2b": model.Resistor(R_B),
                 "r3": model.Resistor(R_A), "r4a": model.Resistor(1.6 * R_B), "r4b": model.Resistor(1.6 * R_B / 0.6)}
    bank = model.ideal_bank(C, 0.2e-12)
    router = model.Router(ron={"s1": 1e-3, "s3": 1e-3, "s4": 1e-3})
    return model.Filter(model.IDEAL_CDBA, model.IDEAL_CDBA, resistors, bank, bank, router, source_r=1e-3, load_c=0)


def flat(**values):
    freq = np.array([1e2, 1e7])
    return model.NoiseSources(freq=freq, **{name: np.full(2, values.get(name, 0.0))
                                            for name in ("i_p", "i_n", "i_z", "v_w")})


def test_output_noise_from_p1_current():
    # P1's current is conveyed to Z1 and leaves through R3 into vout below f0
    _, _, parts = model.output_noise(lowpass_filter(), 0, (flat(i_p=1e-24), flat()), freq=np.array([1e3, 2e3]))
    assert parts["cdba1"][0] == pytest.approx(1e-24 * R_A ** 2, rel=2e-3)


def test_output_noise_from_w1_voltage():
    # vout / v_w1 = (1/R2) / (sC + 1/R4 + 1/(sC R2 R3)), which rises as sC R3 below f0
    f = 1e3
    s = 2j * math.pi * f
    hand = abs((1 / R_B) / (s * C + 1 / R_B + 1 / (s * C * R_B * R_A))) ** 2
    _, _, parts = model.output_noise(lowpass_filter(), 0, (flat(v_w=1e-14), flat()), freq=np.array([f, 2 * f]))
    assert parts["cdba1"][0] == pytest.approx(1e-14 * hand, rel=2e-3)
    assert hand == pytest.approx((2 * math.pi * f * C * R_A) ** 2, rel=1e-2)


def test_output_noise_from_w2_voltage():
    # vout is W2 itself, held at DC by both integrators: vout / v_w2 = sC / (sC + 1/R4 + 1/(sC R2 R3))
    f = 1e3
    s = 2j * math.pi * f
    hand = abs(s * C / (s * C + 1 / R_B + 1 / (s * C * R_B * R_A))) ** 2
    _, _, parts = model.output_noise(lowpass_filter(), 0, (flat(), flat(v_w=1e-14)), freq=np.array([f, 2 * f]))
    assert parts["cdba2"][0] == pytest.approx(1e-14 * hand, rel=2e-3)


# the fixture's raw files
def noise_raw(devices, total=None):
    """A .noise plot in ngspice's text raw form, with each device's density in V/sqrt(Hz)."""
    names = ["frequency", "inoise_spectrum"] + [f"onoise_{d}" for d in devices] + ["onoise_spectrum"]
    if total is None:
        total = math.sqrt(sum(v ** 2 for v in devices.values()))
    lines = ["Title: * noise fixture", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, f in enumerate((1e4, 1e6)):
        lines.append(f" {k}\t{f}")
        lines += [f"\t{v}" for v in [total] + list(devices.values()) + [total]]
    return "\n".join(lines) + "\n"


def test_read_noise_known_files(tmp_path):
    (tmp_path / "noise_p1.raw").write_text(noise_raw({"n.xc1.xm1.nsg13_lv_nmos": 3e-9, "xrnet.xr1_0": 4e-9}))
    (tmp_path / "noise_z1.raw").write_text(noise_raw({"n.xc1.xm1.nsg13_lv_nmos": 6e-9, "xrnet.xr1_0": 8e-9}))
    freq, spectra = model_bench.read_noise(tmp_path, ["p1", "z1"])
    assert freq == pytest.approx([1e4, 1e6])
    assert spectra["p1"]["n.xc1.xm1.nsg13_lv_nmos"] == pytest.approx([9e-18, 9e-18])
    assert spectra["z1"]["xrnet.xr1_0"] == pytest.approx([64e-18, 64e-18])


def test_read_noise_garbled_files_fail(tmp_path):
    (tmp_path / "noise_p1.raw").write_text(noise_raw({"n.xc1.xm1.nsg13_lv_nmos": 3e-9}))
    (tmp_path / "noise_z1.raw").write_text(noise_raw({"n.xc1.xm2.nsg13_lv_nmos": 3e-9}))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_noise(tmp_path, ["p1", "z1"])
    (tmp_path / "noise_z1.raw").write_text(noise_raw({"n.xc1.xm1.nsg13_lv_nmos": 3e-9}, total=5e-9))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_noise(tmp_path, ["p1", "z1"])
    (tmp_path / "noise_z1.raw").unlink()
    with pytest.raises(measure.MeasureError):
        model_bench.read_noise(tmp_path, ["p1", "z1"])
