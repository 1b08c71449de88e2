"""Figures from the whole-filter decks, run by signoff after each deck (python3 -m hubiq.post BENCH)."""

import math
import os
import sys
from pathlib import Path

from hubiq import deck, design, measure, wrdata

Q_TARGET = 1 / math.sqrt(2)
T_ENABLE = 5e-6


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise SystemExit("post: SIGNOFF_DIR is not set")
    return Path(d)


def show(name, value):
    if value is None or not math.isfinite(value):
        raise SystemExit(f"post: {name} is not a number")
    print(f"{name} = {value:.6g}")


def lp(d):
    f, (h,) = wrdata.read(d / "lp_ac.txt", 1, is_complex=True)
    pair = measure.lowpass_pole_pair(f, h)
    show("f0_hz", pair.f0)
    show("q", pair.q)
    show("h0", pair.h0)
    show("tau_ns", 1e9 * pair.tau)
    show("f3db_hz", measure.f3db(f, h))
    show("f90_hz", measure.f90(f, h))
    show("atten_db", measure.gain_db(f, h, 1e4) - measure.gain_db(f, h, 1e7))
    show("gain_err_db", abs(measure.gain_db(f, h, 1e4)))
    op = deck.values(d / "run.log", ["vout_offset"])
    show("vout_offset_mv", 1e3 * op["vout_offset"])


def bp(d):
    f, (h,) = wrdata.read(d / "bp_ac.txt", 1, is_complex=True)
    pair = measure.bandpass_pole_pair(f, h)
    show("fc_hz", pair.f0)
    show("peak_db", measure.peak_db(f, h))
    show("q", pair.q)
    show("tau_ns", 1e9 * pair.tau)
    show("leak_pct", 100 * pair.leak)


def codes(d):
    f0 = []
    q_err = {}
    for code in range(32):
        f, (h,) = wrdata.read(d / f"codes_ac_{code}.txt", 1, is_complex=True)
        pair = measure.lowpass_pole_pair(f, h)
        f0.append(pair.f0)
        q_err[code] = 100 * abs(pair.q / Q_TARGET - 1)
    worst_code, worst_err = measure.worst(q_err)
    show("q_err_pct", worst_err)
    show("q_err_code", worst_code)
    show("f0_code0_hz", f0[0])
    show("f0_code31_hz", f0[31])
    show("f0_code11_hz", f0[11])
    step_code, step_pct = measure.largest_step_pct(f0)
    show("step_max_pct", step_pct)
    show("step_max_code", step_code)


def thd(d):
    t, (v, z1, z2) = wrdata.read(d / "thd_tran.txt", 3)
    show("thd_dbc", measure.thd_dbc(t, v, 1e5, 5))
    tail = t >= t[-1] - 5e-5
    show("vout_pp_v", float(v[tail].max() - v[tail].min()))
    # the Z-node sinks' drain sits on z1 and z2 (sources on vss)
    show("z_sink_vds_min_v", float(min(z1[tail].min(), z2[tail].min())))


def step(d):
    t, (v,) = wrdata.read(d / "step_tran.txt", 1)
    show("overshoot_pct", measure.overshoot_pct(t, v, 10e-6))


def start(t, v, name):
    """Start time in us; a part that never reaches 100 mVpp gets the record's length as a lower bound,
    which misses every start row, and the bench says so."""
    t_s, reached = measure.start_time_or_bound(t, v, T_ENABLE, 0.1, 1.5e-6)
    if not reached:
        print(f"# {name}: the swing never reaches 0.1 V; the record's {1e6 * t_s:.3g} us after enable "
              "is given as a lower bound")
    return 1e6 * t_s, reached


def osc(d):
    t, (v,) = wrdata.read(d / "osc_tran.txt", 1)
    t_osc, reached = start(t, v, "t_osc_us")
    show("t_osc_us", t_osc)
    show("vpp_osc_v", settled_swing(t, v))
    f, (h,) = wrdata.read(d / "osc_ac.txt", 1, is_complex=True)
    f0 = measure.lowpass_pole_pair(f, h).f0
    show("f0_hz", f0)
    if not reached:
        print("# no oscillation, so no f_osc and no K: k_err_pct is not printed")
        return
    f_osc = 1 / measure.period_after(t, v, design.GATE_AFTER_S, design.GATE_CROSSINGS)
    k, err = measure.k_error_pct(f_osc, f0, design.K_DESIGN)
    show("f_osc_hz", f_osc)
    show("k", k)
    show("k_err_pct", abs(err))


def settled_swing(t, v):
    tail = t >= t[-1] - 10e-6
    return float(v[tail].max() - v[tail].min())


def osc_offset(d):
    held = deck.values(d / "run.log", ["offset_high", "offset_low"])
    starts, swings = {}, {}
    for side in ("high", "low"):
        t, (v,) = wrdata.read(d / f"osc_{side}.txt", 1)
        starts[side] = start(t, v, f"t_osc_{side}_us")[0]
        swings[side] = settled_swing(t, v)
        show(f"offset_{side}_mv", 1e3 * held[f"offset_{side}"])
        show(f"t_osc_{side}_us", starts[side])
        show(f"vpp_{side}_v", swings[side])
    show("t_osc_us", measure.worst(starts)[1])
    show("vpp_max_v", measure.worst(swings)[1])
    show("vpp_min_v", -measure.worst({k: -x for k, x in swings.items()})[1])


def psrr(d):
    f, (h,) = wrdata.read(d / "psrr_ac.txt", 1, is_complex=True)
    for label, f_hz in (("10k", 1e4), ("100k", 1e5), ("1m", 1e6), ("3m", 3e6)):
        show(f"psrr_{label}_db", measure.gain_db(f, h, f_hz))
    f_worst, worst = measure.worst_gain_db(f, h, 1e4, 1e6)
    show("psrr_worst_db", worst)
    show("psrr_worst_hz", f_worst)
    show("psrr_worst_lf_db", measure.worst_gain_db(f, h, 1e4, 1e5)[1])


def router(d):
    names = ["ron_s1", "ron_s2", "ron_s3", "ron_s4", "r1", "r2b", "r4b"]
    v = deck.values(d / "run.log", names)
    carried = {"s1": v["r1"], "s2": v["r2b"], "s3": v["r4b"], "s4": v["r4b"]}
    share = {}
    for switch, r in carried.items():
        if not r > 0:
            raise measure.MeasureError(f"router: resistor carried by {switch} reads {r} Ohm")
        ron = v[f"ron_{switch}"]
        show(f"ron_{switch}_ohm", ron)
        share[switch] = 100 * ron / r
    for name in ("r1", "r2b", "r4b"):
        show(f"{name}_ohm", v[name])
    worst_switch, worst_pct = measure.worst(share)
    show("ron_pct", worst_pct)
    print(f"# largest share at {worst_switch}")


BENCHES = {"lp": lp, "bp": bp, "codes": codes, "thd": thd, "step": step, "osc": osc, "osc_offset": osc_offset,
           "router": router, "psrr": psrr}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m hubiq.post {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[1]](run_dir())
    except (measure.MeasureError, deck.SimError) as e:
        raise SystemExit(f"post {argv[1]}: {e}")


if __name__ == "__main__":
    main(sys.argv)
