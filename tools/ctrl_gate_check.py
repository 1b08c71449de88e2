#!/usr/bin/env python3
"""Run hubiq_ctrl's gate-level SPICE netlist alone in ngspice at tt and 50 MHz: reset, a code, test-mode entry, a reset in test routing and exit."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hubiq import deck  # noqa: E402

NETLIST = ROOT / "build/ctrl/hubiq_ctrl.spice"
FOLDER = ROOT / "build/ctrl/gate_check"
VDD = 1.20
PERIOD_NS = 20.0
GAP_CLOCKS = 4
GAP_TOLERANCE_NS = 2.0
RELEASE_NS = 215.0
OUTPUTS = ["s1", "s2", "s3", "s4", "trim4", "trim3", "trim2", "trim1", "trim0"]
# Expected output bits at each probe time (ns)
PROBES = {
    "reset": (200, "0000" + "01011"),
    "release_gap": (300, "0000" + "01011"),
    "released": (400, "1010" + "01011"),
    "code": (520, "1010" + "10110"),
    "test": (880, "0001" + "10110"),
    "reset_in_test": (1000, "0000" + "01011"),
    "test_again": (1250, "0001" + "10110"),
    "normal": (1600, "1010" + "10110"),
}

# Inputs through 1 kOhm with 1 ns edges. The clock rises at 10 ns and every 20 ns after (50 MHz),
# and every pin changes 5 ns after a rising edge. rst_n is released at 215 ns, pulled low in test
# routing at 905 ns and released at 1015 ns with test_en_in still high. test_en_in rises at 615 ns
# and falls at 1315 ns.
STIMULUS = """
vsup vdd 0 {vdd}
vgnd vss 0 0
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
vrst rst_src 0 pwl(0 0 215n 0 216n {vdd} 905n {vdd} 906n 0 1015n 0 1016n {vdd})
vmode mode_src 0 0
vtest test_src 0 pwl(0 0 615n 0 616n {vdd} 1315n {vdd} 1316n 0)
vt4 t4_src 0 pwl(0 0 415n 0 416n {vdd})
vt3 t3_src 0 pwl(0 {vdd} 415n {vdd} 416n 0)
vt2 t2_src 0 pwl(0 0 415n 0 416n {vdd})
vt1 t1_src 0 {vdd}
vt0 t0_src 0 pwl(0 {vdd} 415n {vdd} 416n 0)
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rmode mode_src mode_in 1k
rtest test_src test_en_in 1k
rt4 t4_src trim_in4 1k
rt3 t3_src trim_in3 1k
rt2 t2_src trim_in2 1k
rt1 t1_src trim_in1 1k
rt0 t0_src trim_in0 1k
xdut vdd vss clk rst_n trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 mode_in test_en_in
+ s1 s2 s3 s4 trim4 trim3 trim2 trim1 trim0 hubiq_ctrl
"""

EDGES = {"s3_close_release": ("s3", "rise", 1), "s3_open": ("s3", "fall", 1), "s4_close": ("s4", "rise", 1),
         "s4_open_reset": ("s4", "fall", 1), "s4_open": ("s4", "fall", 2), "s3_close": ("s3", "rise", 2)}


def control():
    lines = [".control", "set num_threads=1", "tran 0.2n 1700n"]
    for probe, (time, _) in PROBES.items():
        for name in OUTPUTS:
            lines.append(f"meas tran {probe}_{name} find v({name}) at={time}n")
            lines.append(f'echo "hubiq_value {probe}_{name} $&{probe}_{name}"')
    half = VDD / 2
    for name, (node, kind, count) in EDGES.items():
        lines.append(f"meas tran t_{name} when v({node})={half} {kind}={count}")
        lines.append(f'echo "hubiq_value t_{name} $&t_{name}"')
    lines += ["let lower = (v(s3) lt v(s4)) * v(s3) + (v(s3) ge v(s4)) * v(s4)",
              "meas tran overlap_v max lower", 'echo "hubiq_value overlap_v $&overlap_v"',
              "quit", ".endc"]
    return "\n".join(lines)


def judge(values):
    """Failures read from the run's values: logic levels at each probe, both gaps, and no overlap."""
    problems = []
    for probe, (time, bits) in PROBES.items():
        for name, bit in zip(OUTPUTS, bits):
            level = values[f"{probe}_{name}"]
            want = VDD if bit == "1" else 0.0
            if abs(level - want) > 0.1 * VDD:
                problems.append(f"{name} at {time} ns is {level:.3f} V, expected {bit}")
    gap_ns = GAP_CLOCKS * PERIOD_NS
    for gap, start, end in (("entry", "t_s3_open", "t_s4_close"), ("exit", "t_s4_open", "t_s3_close")):
        width = (values[end] - values[start]) * 1e9
        if abs(width - gap_ns) > GAP_TOLERANCE_NS:
            problems.append(f"{gap} gap is {width:.1f} ns, expected {GAP_CLOCKS} clocks of {PERIOD_NS:.0f} ns")
    release = values["t_s3_close_release"] * 1e9 - RELEASE_NS
    if release < gap_ns:
        problems.append(f"S3 closed {release:.1f} ns after reset release, under the gap of {gap_ns:.0f} ns")
    reset_open = values["t_s4_open_reset"] * 1e9 - 905.0
    if not 0 < reset_open < 5:
        problems.append(f"S4 opened {reset_open:.1f} ns after rst_n fell in test routing, not at once")
    if values["overlap_v"] > 0.1 * VDD:
        problems.append(f"S3 and S4 are both above {values['overlap_v']:.3f} V at once")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not args.netlist.is_file():
        print(f"ctrl_gate_check: {args.netlist}: no netlist; run make ctrl first", file=sys.stderr)
        return 1
    args.folder.mkdir(parents=True, exist_ok=True)
    osdi = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi"
    (args.folder / ".spiceinit").write_text(f"osdi '{osdi}/psp103.osdi'\n")
    text = "\n".join([
        "* hubiq_ctrl gate-level netlist alone, tt",
        f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {pdk_root}/{deck.STDCELLS}",
        f".include {args.netlist.resolve()}",
        f".param vdd={VDD}", ".temp 27", ".options method=gear",
        STIMULUS,
        "\n".join(f"c{name} {name} 0 20f" for name in OUTPUTS),
        control(), ".end", ""])
    (args.folder / "gate_check.sp").write_text(text)
    with open(args.folder / "gate_check.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "gate_check.sp"], cwd=args.folder, stdout=log,
                            stderr=subprocess.STDOUT, timeout=1800).returncode
    names = [f"{p}_{n}" for p in PROBES for n in OUTPUTS] + [f"t_{e}" for e in EDGES] + ["overlap_v"]
    try:
        if rc != 0:
            raise deck.SimError(f"ngspice failed (exit {rc}); see {args.folder / 'gate_check.log'}")
        values = deck.values(args.folder / "gate_check.log", names)
    except deck.SimError as e:
        print(f"ctrl_gate_check: {e}", file=sys.stderr)
        return 1
    problems = judge(values)
    for problem in problems:
        print(f"ctrl_gate_check: {problem}", file=sys.stderr)
    print(f"entry gap {(values['t_s4_close'] - values['t_s3_open']) * 1e9:.1f} ns, "
          f"exit gap {(values['t_s3_close'] - values['t_s4_open']) * 1e9:.1f} ns, "
          f"S3 closed {values['t_s3_close_release'] * 1e9 - RELEASE_NS:.1f} ns after release, "
          f"largest of min(s3, s4) {values['overlap_v'] * 1e3:.1f} mV")
    print("gate-level check " + ("failed" if problems else "passed"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
