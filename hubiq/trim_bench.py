"""Trim bench: the tester procedure on transistors at 27 C and 1.20 V, then low-pass f0 at the corner's point."""

import fcntl
import hashlib
import json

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


COUNTS = {}
SHARED = deck.ROOT / "build" / "trim_counts"


def deck_key(text):
    """Digest of a deck's lines other than comments; equal keys mean the same simulation."""
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def simulate_count(code, text):
    folder = deck.run(f"count_{code}", text, ["osc.txt"])
    t, (v,) = wrdata.read(folder / "osc.txt", 1)
    period = measure.period_after(t, v, design.GATE_AFTER_S, design.GATE_CROSSINGS)
    return measure.count_in_gate(period, design.GATE_S)


def count_at(code):
    # a recount at the same code is the same simulation
    if code in COUNTS:
        return COUNTS[code]
    text = deck.build(f"trim count at code {code}", OSC_BODY, code, TRIM_TEMP, TRIM_VDD,
                      t_test=T_ENABLE)

    # The count runs at 27 C and 1.20 V whatever the point, so every point of one corner and
    # sample builds the same deck. Its count is kept under the deck's digest and the first point
    # to get there runs it; the others wait on the lock and read it.
    SHARED.mkdir(parents=True, exist_ok=True)
    key = deck_key(text)
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        kept = SHARED / f"{key}.json"
        if kept.is_file():
            try:
                count = json.loads(kept.read_text())["count"]
            except (ValueError, KeyError) as e:
                raise deck.SimError(f"{kept} is garbled") from e
            if not isinstance(count, int) or count <= 0:
                raise deck.SimError(f"{kept} holds no count")
            print(f"# count at code {code} read from an identical deck ({key[:12]})")
        else:
            count = simulate_count(code, text)
            kept.write_text(json.dumps({"code": code, "count": count}) + "\n")
    COUNTS[code] = count
    return count


def main():
    result = tester.trim(count_at)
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
