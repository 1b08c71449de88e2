"""Model bench: block benches at the corner, the model's trim over 200 samples and a stress set, and the transistors' trim."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from hubiq import cdba_post, deck, design, measure, model, rawfile, tester, trim_bench, wrdata

SAMPLES = 200
SEED = 1
NOISE_CODE = 11
ONE_MHZ = 2 * math.pi * 1e6

# stress set: parts spread evenly over the RC span that the bank must trim, at typical sheet values
STRESS_PARTS = 31
STRESS_RC = (0.70, 1.30)
STRESS_SEED = 2

# ngspice runs at a time within this bench, one thread each
DECKS_AT_ONCE = 3

# Sheet spreads, one sigma, from the kit's statistical model libraries (SG13G2 ngspice models,
# resistor and capacitor statistics: "one-sigma deviations, a third of the min-max span"):
# rppd sheet resistance 3.3%, MIM area capacitance 3.3%. The slow and fast corners sit at the
# ends of that span (res and cap wcs and bcs, plus and minus 10%).
RSH_SIGMA = 0.033
CAP_SIGMA = 0.033
KIT_SPAN = 3.0
CORNER_POSITION = {"typ": 0.0, "wcs": KIT_SPAN, "bcs": -KIT_SPAN}

# Local matching. MIM: 1% over sqrt(area in um^2), from the kit's capacitor mismatch models
# (cap_cmim). rppd: 0.11% for one 5 um x 26.7 um unit, from 40 seeded draws of the kit's resistor
# mismatch models (two units in parallel spread 0.081%), because that section gives its 5% sheet
# sigma without the area it refers to.
MIM_SIGMA_UM = 0.01
R_UNIT_SIGMA = 0.0011

# CDBA figures, relative one sigma over the ten sign-off mismatch samples of the cdba bench at tt
CDBA_SIGMA = {
    "beta_p": 0.0170, "beta_n": 0.0115, "alpha": 0.00011, "rz": 0.027, "cz": 0.004,
    "zp_r": 0.023, "zn_r": 0.020, "zw_r": 0.052, "tau_p": 0.024, "tau_n": 0.014, "tau_w": 0.016,
}

# terminals of each CDBA in the noise fixture, and its own devices there (cell and bias)
NOISE_NODES = {1: ("p1", "n1", "z1", "w1"), 2: ("p2", "n2", "z2", "w2")}
NOISE_OWN = {1: (".xc1.", ".xbias1."), 2: (".xc2.", ".xbias2.")}


class BenchError(RuntimeError):
    """A block bench whose results cannot be read."""


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def block_deck(title, body, temp, vdd):
    netlist = Path(deck.env("SIGNOFF_NETLIST")).read_text()
    return "\n".join([f"* {title}", deck.header(temp, vdd), netlist, body, ".end", ""])


def bench_text(name):
    """A bench deck's lines, the cdba fixture spliced in and its .end dropped."""
    text = (deck.ROOT / "benches" / name).read_text()
    fixture = (deck.ROOT / "benches" / "cdba_fixture.spice").read_text()
    text = text.replace(".include $ROOT/benches/cdba_fixture.spice", fixture)
    if "$ROOT" in text:
        raise BenchError(f"{name} includes a file the model bench does not splice")
    lines = [line for line in text.splitlines() if line.strip().lower() != ".end"]
    return "\n".join(lines[1:])


def point_tag(temp, vdd):
    return f"{temp:g}C_{vdd:g}V".replace("-", "m").replace(".", "p")


def echoed(log, pattern, name):
    found = re.findall(pattern, Path(log).read_text(errors="replace"), flags=re.M)
    if len(found) != 1:
        raise BenchError(f"{log}: {len(found)} lines for {name}, expected one")
    return found[0]


# block benches
# the cdba bench's three stimuli, without its separate operating point
CDBA_STIMULI = {"p": "vin", "n": "vns", "z": "vzs"}
CDBA_VECTORS = "v(p) v(n) v(z) v(w) i(vip) i(vin_n) i(vzs) i(vwm) i(vns)"


def cdba(temp, vdd):
    """CDBA terminal model from the cdba bench's fixture and stimuli (three AC runs)."""
    steps = [".control", "set num_threads=1"]
    for run in cdba_post.RUNS:
        source = CDBA_STIMULI[run]
        steps += [f"alter {source} ac = 1", "ac dec 10 10k 10meg", f"wrdata cdba_{run}.txt {CDBA_VECTORS}",
                  f"alter {source} ac = 0"]
    steps.append(".endc")
    text = bench_text("cdba.sp").split(".control")[0] + "\n".join(steps)
    folder = deck.run(f"cdba_{point_tag(temp, vdd)}", block_deck("CDBA terminals", text, temp, vdd),
                      [f"cdba_{run}.txt" for run in cdba_post.RUNS])
    freq, runs = cdba_post.read_runs(folder)
    t = cdba_post.solve_terminals([runs[r] for r in cdba_post.RUNS])

    def low(x):
        return cdba_post.at(freq, x, 1e4)

    def high(x):
        return cdba_post.at(freq, x, 1e6)

    def delay(x):
        return math.radians(cdba_post.lag_deg(high(x))) / ONE_MHZ

    zp = high(runs["p"]["vp"] / runs["p"]["ip"])
    zn = high(runs["n"]["vn"] / runs["n"]["in"])
    zw = high(t["z_w"])
    y_z = low(t["y_z"])
    if not y_z.real > 0:
        raise BenchError("cdba: the Z node has a negative output conductance")
    return model.Cdba(beta_p=low(t["beta_p"]).real, beta_n=low(t["beta_n"]).real, alpha=low(t["alpha"]).real,
                      tau_p=delay(t["beta_p"]), tau_n=delay(t["beta_n"]), tau_w=delay(t["alpha"]),
                      rz=1 / y_z.real, cz=high(t["y_z"]).imag / ONE_MHZ,
                      zp_r=zp.real, zp_l=zp.imag / ONE_MHZ, zn_r=zn.real, zn_l=zn.imag / ONE_MHZ,
                      zw_r=zw.real, zw_l=zw.imag / ONE_MHZ)


def bank(temp, vdd):
    text = (deck.ROOT / "benches" / "bank.sp").read_text()
    body = "\n".join(line for line in text.splitlines()[1:] if line.strip().lower() != ".end")
    folder = deck.run(f"bank_{point_tag(temp, vdd)}", block_deck("trim bank", body, temp, vdd), [])
    log = folder / f"bank_{point_tag(temp, vdd)}.log"
    number = r"([-+0-9.eE]+)"
    c0 = float(echoed(log, rf"^c0_pf = {number}\s*$", "c0_pf")) * 1e-12
    rp0 = float(echoed(log, rf"^rp0_mohm = {number}\s*$", "rp0_mohm")) * 1e6
    per_unit = [float(echoed(log, rf"^code {2 ** k}: c per unit {number} pF\s*$", f"bit {k}")) * 1e-12
                for k in range(5)]
    taus = echoed(log, r"^ron_c per bit: (.*) ns\s*$", "ron_c per bit").split()
    if len(taus) != 5:
        raise BenchError(f"{log}: ron_c per bit holds {len(taus)} values")
    return model.Bank(c0=c0, c_bits=tuple(c * 2 ** k for k, c in enumerate(per_unit)),
                      tau_bits=tuple(float(x) * 1e-9 for x in taus), g0=1 / rp0)


def rnet(temp, vdd, netlist):
    folder = deck.run(f"rnet_{point_tag(temp, vdd)}",
                      block_deck("resistor network", (deck.ROOT / "benches" / "model_rnet.sp").read_text(),
                                 temp, vdd),
                      [f"rnet_{name}.txt" for name in model.RESISTOR_NODES])
    out = {}
    for name in model.RESISTOR_NODES:
        f, (driven, far) = wrdata.read(folder / f"rnet_{name}.txt", 2, is_complex=True)
        if not (math.isclose(f[0], 1e4) and math.isclose(f[-1], 1e6)):
            raise BenchError(f"rnet: {name} was not swept from 10 kHz to 1 MHz")
        y_self, y_through = -driven[-1], far[-1]
        r = 1 / far[0].real
        c_sub = 2 * (y_self.imag - y_through.imag) / ONE_MHZ
        c_par = (y_through.imag + ONE_MHZ * c_sub / 6) / ONE_MHZ
        # a resistor with nothing across it reads a few aF either way
        if c_par < 0 and c_par > -1e-15:
            c_par = 0.0
        units = len(re.findall(rf"(?im)^x{name}_\d+\s.*\brppd\b", netlist))
        if units == 0:
            raise BenchError(f"rnet: no units of {name} in the netlist")
        out[name] = model.Resistor(r=r, c_sub=c_sub, c_par=c_par, units=units)
    return out


def router(temp, vdd):
    """Switch resistances and the transconductor's small-signal admittances; the limiter is added
    where test mode is modelled."""
    folder = deck.run(f"router_{point_tag(temp, vdd)}",
                      block_deck("router switches and transconductor",
                                 (deck.ROOT / "benches" / "model_router.sp").read_text().split("\n", 1)[1],
                                 temp, vdd),
                      ["router_s1.txt", "router_s3.txt", "router_s4.txt", "router_w2_lowpass.txt",
                       "router_w2_test.txt"])
    ron = {}
    for switch in ("s1", "s3", "s4"):
        _, (i,) = wrdata.read(folder / f"router_{switch}.txt", 1, is_complex=True)
        if not i[0].real > 0:
            raise BenchError(f"router: switch {switch} carries no current")
        ron[switch] = 1 / i[0].real
    f, (i_lowpass,) = wrdata.read(folder / "router_w2_lowpass.txt", 1, is_complex=True)
    f2, (i_p, i_n, i_test) = wrdata.read(folder / "router_w2_test.txt", 3, is_complex=True)
    if f.shape != f2.shape or not np.allclose(f, f2):
        raise BenchError("router: the two modes have different sweeps")
    return model.Router(ron=ron, freq=f, y_p=i_p, y_n=i_n, y_in_lowpass=-i_lowpass, y_in_test=-i_test)


LIMITER_LEVELS_END = (10e-6, 18e-6, 26e-6, 34e-6, 42e-6, 50e-6)
LIMITER_WINDOW = 5e-6
LIMITER_TONE = 1e6


def limiter(temp, vdd):
    """The transconductor's describing function from a tone of rising amplitude at w2, each
    level read over its last five periods."""
    text = (deck.ROOT / "benches" / "model_limiter.sp").read_text().split("\n", 1)[1]
    folder = deck.run(f"limiter_{point_tag(temp, vdd)}", block_deck("transconductor levels", text, temp, vdd),
                      ["limiter_tran.txt"])
    t, (w2, i_p, i_n) = wrdata.read(folder / "limiter_tran.txt", 3)
    v, p, n = (fourier(t, x, LIMITER_TONE, LIMITER_LEVELS_END, LIMITER_WINDOW) for x in (w2, i_p, i_n))
    fund = v[:, 0]
    harm = [k - 1 for k in model.HARMONICS]
    return model.Limiter(amplitude=np.abs(fund), y_p=p[:, 0] / fund, y_n=n[:, 0] / fund,
                         harm_p=p[:, harm] / p[:, [0]], harm_n=n[:, harm] / n[:, [0]])


def fourier(t, x, tone, ends, window, harmonics=max(model.HARMONICS)):
    """Complex amplitude of the tone and its harmonics over a window before each end time."""
    out = []
    for end in ends:
        if not t[0] <= end - window or end > t[-1] * (1 + 1e-9):
            raise BenchError("limiter: a level lies outside the record")
        grid = np.linspace(end - window, end, 20000, endpoint=False)
        y = np.interp(grid, t, x)
        y = y - y.mean()
        out.append([2 * np.mean(y * np.exp(-2j * math.pi * n * tone * grid)) for n in range(1, harmonics + 1)])
    return np.array(out)


def noise_run(temp, vdd):
    """.noise of the noise fixture at every terminal of both CDBAs: each device's density there."""
    text = (deck.ROOT / "benches" / "model_noise.sp").read_text()
    nodes = [node for k in sorted(NOISE_NODES) for node in NOISE_NODES[k]]
    steps = [".control", "set num_threads=1", "set filetype=ascii"]
    for k, node in enumerate(nodes):
        steps += [f"noise v({node}) vin dec 10 {model.NOISE_START:g} {model.NOISE_STOP:g} 1",
                  f"setplot noise{2 * k + 1}", f"write noise_{node}.raw"]
    steps.append(".endc")
    folder = deck.run(f"noise_{point_tag(temp, vdd)}", block_deck("CDBA noise", text + "\n".join(steps), temp, vdd),
                      [f"noise_{node}.raw" for node in nodes])
    return read_noise(folder, nodes)


def read_noise(folder, nodes):
    spectra = {}
    freq = None
    for node in nodes:
        names, data = rawfile.read(folder / f"noise_{node}.raw")
        if names[0] != "frequency" or "onoise_spectrum" not in names:
            raise BenchError(f"noise: {node} run holds no output spectrum")
        if freq is not None and (data.shape[0] != freq.size or not np.allclose(data[:, 0], freq)):
            raise BenchError("noise: the runs have different sweeps")
        freq = data[:, 0]
        spectra[node] = device_spectra(names, data)
        total = data[:, names.index("onoise_spectrum")] ** 2
        if not np.allclose(sum(spectra[node].values()), total, rtol=1e-3, atol=0):
            raise BenchError(f"noise: the devices at {node} do not add up to the total")
    if any(set(spectra[node]) != set(spectra[nodes[0]]) for node in nodes):
        raise BenchError("noise: the runs list different devices")
    return freq, spectra


def extract_sources(freq, spectra, nodes, own, part, z_p, z_n, y_z):
    """One CDBA's noise sources from its own devices' densities at its terminals.

    The voltage that a device makes at P or N drives a current through that terminal's
    termination (z_p, z_n), which the model places at the terminal. What the device leaves at
    Z beyond the conveyed P and N currents is the Z current (y_z is everything on Z), and what W
    holds beyond alpha times Z is the W voltage."""
    p, n, z, w = nodes
    devices = [d for d in spectra[z] if any(tag in d for tag in own)]
    if not devices:
        raise BenchError(f"noise: no device of {', '.join(own)}")
    psd = {name: np.zeros_like(freq) for name in ("i_p", "i_n", "i_z", "v_w")}
    for d in devices:
        i_p = spectra[p][d] / np.abs(z_p) ** 2
        i_n = spectra[n][d] / np.abs(z_n) ** 2
        psd["i_p"] += i_p
        psd["i_n"] += i_n
        psd["i_z"] += np.maximum(0, spectra[z][d] * np.abs(y_z) ** 2 - part.beta_p ** 2 * i_p - part.beta_n ** 2 * i_n)
        psd["v_w"] += np.maximum(0, spectra[w][d] - part.alpha ** 2 * spectra[z][d])
    return model.NoiseSources(freq=freq, **psd)


def terminations(filt, freq):
    """What each CDBA's P and N see in the noise fixture, and the admittance on its Z."""
    s = model.angular(freq)
    r = filt.resistors
    return {1: (filt.source_r + r["r1"].r, 1 / r["r3"].two_port(s)[0],
                filt.bank1.admittance(NOISE_CODE, s) + filt.cdba1.yz(s)),
            2: (r["r2"].r + filt.cdba1.zw(s), 1 / (r["r4a"].two_port(s)[0] + r["r4b"].two_port(s)[0]),
                filt.bank2.admittance(NOISE_CODE, s) + filt.cdba2.yz(s))}


def cdba_noise(filt, freq, spectra):
    ends = terminations(filt, freq)
    parts = {1: filt.cdba1, 2: filt.cdba2}
    return tuple(extract_sources(freq, spectra, NOISE_NODES[k], NOISE_OWN[k], parts[k], *ends[k]) for k in (1, 2))


def model_noise_uv(filt, freq, spectra):
    sources = cdba_noise(filt, freq, spectra)
    f, psd, _ = model.output_noise(filt, NOISE_CODE, sources)
    return 1e6 * model.integrate(f, psd)


def device_spectra(names, data):
    """Each device's output noise density squared; the parts of a device (name_part) are left out."""
    columns = {}
    for k, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            columns.setdefault(name[len("onoise_"):], k)
    def part_of_another(name):
        return any(name[:k] in columns for k, char in enumerate(name) if char == "_")

    return {d: data[:, k] ** 2 for d, k in columns.items() if not part_of_another(d)}


def wire_loads():
    """Estimated wire loads of the top level on the model's nodes."""
    loads = {}
    for line in deck.top_level().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_"):
            node = "vout" if words[1] == "vout" else words[1]
            if node in model.INDEX:
                loads[node] = spice_number(words[3])
    if set(loads) != {"p1", "n1", "p2", "n2", "z1", "z2", "w1", "vout"}:
        raise BenchError(f"wire loads found on {sorted(loads)} only")
    return loads


def fixture_value(name):
    for line in deck.fixture().splitlines():
        words = line.split()
        if words and words[0] == name:
            return spice_number(words[-1])
    raise BenchError(f"no {name} in the bench fixture")


def bank_areas(netlist):
    """Area of the fixed capacitors and of each bit's capacitors in hubiq_trimbank, um^2."""
    def area(pattern):
        sizes = re.findall(rf"(?im)^{pattern}\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", netlist)
        if not sizes:
            raise BenchError(f"no capacitors {pattern} in hubiq_trimbank")
        return sum(float(w) * float(l) for w, l in sizes)
    return area(r"xcf\d+"), tuple(area(rf"xc{k}_\d+") for k in range(5))


def corner_positions():
    header = deck.header()
    res = re.findall(r"cornerRES\.lib\s+res_(\w+)", header)
    cap = re.findall(r"cornerCAP\.lib\s+cap_(\w+)", header)
    if len(res) != 1 or len(cap) != 1 or res[0] not in CORNER_POSITION or cap[0] not in CORNER_POSITION:
        raise BenchError(f"header: passives corner not found (res {res}, cap {cap})")
    return CORNER_POSITION[res[0]], CORNER_POSITION[cap[0]]


def submit_blocks(pool, temp, vdd, netlist, test_mode):
    """The block benches of one point, each as its own run."""
    jobs = {"cdba": pool.submit(cdba, temp, vdd), "bank": pool.submit(bank, temp, vdd),
            "rnet": pool.submit(rnet, temp, vdd, netlist), "router": pool.submit(router, temp, vdd)}
    if test_mode:
        jobs["limiter"] = pool.submit(limiter, temp, vdd)
    return jobs


def point_filter(temp, jobs):
    """The model at one point from its block benches."""
    part = jobs["cdba"].result()
    bank_model = jobs["bank"].result()
    found = jobs["router"].result()
    if "limiter" in jobs:
        found = replace(found, limiter=jobs["limiter"].result())
    return model.Filter(cdba1=part, cdba2=part, resistors=jobs["rnet"].result(), bank1=bank_model, bank2=bank_model,
                        router=found, wires=wire_loads(), source_r=fixture_value("rin"),
                        load_c=fixture_value("cadc"), temp=temp)


def model_count(filt):
    def count_at(code):
        return model.count_at(filt, code, model.f0_estimate(filt, code))
    return count_at


def model_trim(filt):
    """The tester procedure on the model, and the trimmed pole-pair f0 at the point of filt."""
    result = tester.trim(model_count(filt))
    return result, model.pole_pair(filt, result.code).f0


# transistors
def transistor_trim(temp, vdd):
    result = tester.trim(trim_bench.counter())
    text = deck.build(f"trimmed f0 at code {result.code}", trim_bench.AC_BODY, result.code, temp, vdd)
    folder = deck.run("f0_tr", text, ["ac.txt"])
    f, (h,) = wrdata.read(folder / "ac.txt", 1, is_complex=True)
    return result, measure.lowpass_pole_pair(f, h).f0


def transistor_noise_uv(temp, vdd):
    body = "\n".join(["vin vin_src 0 dc 0.70 ac 1", ".control", "set num_threads=1",
                      f"noise v(vout) vin dec 20 {model.NOISE_START:g} {model.NOISE_STOP:g}", "setplot noise2",
                      "let vn_uv = 1e6 * onoise_total", 'echo "hubiq_value vn_uv $&vn_uv"', ".endc"])
    folder = deck.run("noise_tr", deck.build("output noise on transistors", body, NOISE_CODE, temp, vdd), [])
    return deck.values(folder / "noise_tr.log", ["vn_uv"])["vn_uv"]


def landed(result, f0):
    """A part lands when the tester passes it and its trimmed f0 lies within the yield window."""
    return result.passed and abs(f0 / design.F_TARGET_HZ - 1) <= design.YIELD_PCT / 100


def yield_of(parts, trim=model_trim):
    """Share of the parts that land, in percent, and how many the tester refused."""
    total = landed_parts = refused = 0
    for part in parts:
        total += 1
        try:
            result, f0 = trim(part)
        except (tester.TrimError, model.ModelError):
            refused += 1
            continue
        if not result.passed:
            refused += 1
        elif landed(result, f0):
            landed_parts += 1
    if total == 0:
        raise BenchError("yield of no parts")
    return 100 * landed_parts / total, refused


def samples(filt, spread, areas):
    rng = np.random.default_rng(SEED)
    for _ in range(SAMPLES):
        yield model.sample(filt, rng, spread, areas)


def stress_set(filt, spread, areas):
    """Parts at RC products spread evenly over the trim span, each with its own local draws."""
    rng = np.random.default_rng(STRESS_SEED)
    for rc in np.linspace(*STRESS_RC, STRESS_PARTS):
        yield model.sample(filt, rng, spread, areas, sheet=model.stress_sheet(spread, float(rc)))


def percent_off(value, reference):
    if not all(isinstance(x, (int, float, np.floating, np.integer)) and math.isfinite(x) for x in (value, reference)):
        raise BenchError(f"cannot compare {value!r} with {reference!r}")
    if reference == 0:
        raise BenchError("a zero reference")
    return 100 * abs(value / reference - 1)


def show(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def main():
    temp = float(deck.env("SIGNOFF_TEMP"))
    vdd = float(deck.env("SIGNOFF_VDD"))
    netlist = Path(deck.env("SIGNOFF_NETLIST")).read_text()
    rsh_position, cap_position = corner_positions()
    spread = model.Spread(rsh_sigma=RSH_SIGMA, rsh_position=rsh_position, cap_sigma=CAP_SIGMA,
                          cap_position=cap_position, span=KIT_SPAN, r_unit_sigma=R_UNIT_SIGMA,
                          mim_sigma_um=MIM_SIGMA_UM, cdba=CDBA_SIGMA)
    areas = bank_areas(netlist)
    same = math.isclose(temp, trim_bench.TRIM_TEMP) and math.isclose(vdd, trim_bench.TRIM_VDD)

    # The transistors' trim is the longest chain (two counts and an AC run), so it goes first.
    # The model works at the trim point (27 C, 1.20 V) and at the corner's own point, one and the
    # same at tt.
    pool = ThreadPoolExecutor(max_workers=DECKS_AT_ONCE)
    try:
        trim_tr = pool.submit(transistor_trim, temp, vdd)
        trim_jobs = submit_blocks(pool, trim_bench.TRIM_TEMP, trim_bench.TRIM_VDD, netlist, test_mode=True)
        corner_jobs = trim_jobs if same else submit_blocks(pool, temp, vdd, netlist, test_mode=False)
        noise_job = pool.submit(noise_run, temp, vdd)
        noise_tr = pool.submit(transistor_noise_uv, temp, vdd)

        nominal = point_filter(trim_bench.TRIM_TEMP, trim_jobs)
        pair = model.pole_pair(nominal, design.CODE_START)
        osc = model.oscillation(nominal, design.CODE_START, pair.f0)
        result, _ = model_trim(nominal)
        yield_pct, refused = yield_of(samples(nominal, spread, areas))
        stress_pct, stress_refused = yield_of(stress_set(nominal, spread, areas))

        corner = nominal if same else point_filter(temp, corner_jobs)
        noise_model = model_noise_uv(corner, *noise_job.result())
        result_tr, f0_tr = trim_tr.result()
        noise_transistors = noise_tr.result()
    finally:
        pool.shutdown(cancel_futures=True)

    f0_model = model.pole_pair(corner, result_tr.code).f0
    k_model, k_err = measure.k_error_pct(osc.f_osc, pair.f0, design.K_DESIGN)
    show("yield_pct", yield_pct)
    show("stress_yield_pct", stress_pct)
    show("match_pct", percent_off(f0_model, f0_tr))
    show("code_diff", abs(result.code - result_tr.code))
    show("k_err_pct", abs(k_err))
    show("count_err_pct", percent_off(result.count_start, result_tr.count_start))
    show("noise_err_pct", percent_off(noise_model, noise_transistors))
    show("k_model", k_model)
    show("k_design", design.K_DESIGN)
    show("noise_model_uv", noise_model)
    show("noise_tr_uv", noise_transistors)
    show("code_tr", result_tr.code)
    show("code_model", result.code)
    show("f0_tr_hz", f0_tr)
    show("f0_model_hz", f0_model)
    show("f0_model_code11_hz", pair.f0)
    show("q_model_code11", pair.q)
    show("f_osc_model_code11_hz", osc.f_osc)
    show("vpp_osc_model_v", 2 * osc.amplitude)
    show("harmonic_shift_pct", 100 * osc.shift)
    show("count_tr", result_tr.count_start)
    show("count_model", result.count_start)
    print(f"# the tester refused {refused} of {SAMPLES} samples and {stress_refused} of the {STRESS_PARTS} "
          f"stress parts (RC {STRESS_RC[0]:.2f} to {STRESS_RC[1]:.2f})")
    if not result_tr.passed:
        print(f"# the tester would reject the transistors' part: recount error {result_tr.error_pct:.2f}%")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, tester.TrimError, measure.MeasureError, deck.SimError, ValueError) as e:
        raise SystemExit(f"model: {e}")
