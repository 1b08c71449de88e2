"""Trim bench: the tester procedure on transistors at 27 C and 1.20 V, then low-pass f0 at the corner's point."""

from hubiq import deck, design, measure, tester, wrdata

TRIM_TEMP = 27
TRIM_VDD = 1.20
T_ENABLE = 5e-6
T_STOP = 95e-6

# trapezoidal integration at a 20 ns step counts as gear does at 10 ns (f_osc within 0.001% at tt
# and ss_cold on the osc deck) at half the time steps
OSC_BODY = f"""vin vin_src 0 dc 0.70
.option method=trap
.control
set num_threads=1
tran 5n {T_STOP} 0 20n
wrdata osc.txt v(vout)
.endc"""

AC_BODY = """vin vin_src 0 dc 0.70 ac 1
.control
set num_threads=1
ac dec 40 10k 10meg
wrdata ac.txt v(vout)
.endc"""


def simulate_count(code, text):
    folder = deck.run(f"count_{code}", text, ["osc.txt"])
    t, (v,) = wrdata.read(folder / "osc.txt", 1)
    period = measure.period_after(t, v, design.GATE_AFTER_S, design.GATE_CROSSINGS)
    return measure.count_in_gate(period, design.GATE_S)


def counter():
    """count_at(code) for one trim at 27 C and 1.20 V. A recount at the code already counted is
    the same simulation, so it is taken from this trim's own counts."""
    counts = {}

    def count_at(code):
        if code not in counts:
            text = deck.build(f"trim count at code {code}", OSC_BODY, code, TRIM_TEMP, TRIM_VDD, t_test=T_ENABLE)
            counts[code] = simulate_count(code, text)
        return counts[code]
    return count_at


def main():
    result = tester.trim(counter())
    text = deck.build(f"trimmed f0 at code {result.code}", AC_BODY, result.code)
    folder = deck.run("f0", text, ["ac.txt"])
    f, (h,) = wrdata.read(folder / "ac.txt", 1, is_complex=True)
    f0 = measure.lowpass_pole_pair(f, h).f0
    print(f"code = {result.code}")
    print(f"count_start = {result.count_start}")
    print(f"count_final = {result.count_final}")
    print(f"f0_trimmed_hz = {f0:.6g}")
    print(f"f0_err_pct = {100 * abs(f0 / design.F_TARGET_HZ - 1):.6g}")
    if not result.passed:
        print(f"# the tester would reject this part: recount error {result.error_pct:.2f}%")


if __name__ == "__main__":
    try:
        main()
    except (tester.TrimError, measure.MeasureError, deck.SimError) as e:
        raise SystemExit(f"trim: {e}")
