"""hubiq_ctrl through the kit's OpenROAD flow, with its slack, routing and DRC figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DRC_DECK = "platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc"
STAGE = "ihp-sg13g2/hubiq_ctrl/base"
FLOW_MINUTES = 20


class FlowError(RuntimeError):
    """A flow step that failed or left a report that can't be read."""


# report parsing

def _number(text, what):
    try:
        value = float(text)
    except ValueError as e:
        raise FlowError(f"{what}: not a number: {text}") from e
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text}, so no path was timed")
    return value


def corner_slacks(text, corner="corner"):
    """Worst setup and hold slack (ns) from one corner's STA log; its check_setup section must be empty."""
    section = re.search(r"^hubiq_check_setup_begin\n(.*?)^hubiq_check_setup_end$", text, re.M | re.S)
    if not section:
        raise FlowError(f"{corner}: no check_setup section")
    if section.group(1).strip():
        raise FlowError(f"{corner}: check_setup reports {section.group(1).strip().splitlines()[0]}")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{corner}: {len(found)} 'worst slack {kind}' lines, expected one")
        slacks[kind] = _number(found[0], f"{corner} worst slack {kind}")
    return slacks["max"], slacks["min"]


def worst_slacks(logs):
    """Worst setup and hold slack over every corner's STA log, given as {corner: text}."""
    missing = [c for c in CORNERS if c not in logs]
    if missing:
        raise FlowError(f"no STA log for {', '.join(missing)}")
    per_corner = {c: corner_slacks(logs[c], c) for c in CORNERS}
    setup = min(s for s, _ in per_corner.values())
    hold = min(h for _, h in per_corner.values())
    return setup, hold, per_corner


def route_violations(text):
    """Violations left by the detailed router: the last count it printed, once routing completed."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("route log: no violation count")
    if not re.search(r"\[INFO DRT-0198\] Complete detail routing\.", text):
        raise FlowError("route log: detailed routing did not complete")
    return int(counts[-1])


def antenna_violations(text):
    """Nets that break the antenna rules at the last check in the route log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not counts:
        raise FlowError("route log: no antenna check")
    return int(counts[-1])


def drc_errors(text):
    """Error count that the KLayout deck printed."""
    counts = re.findall(r"^Number of DRC errors: (\d+)\s*$", text, re.M)
    if len(counts) != 1:
        raise FlowError(f"DRC log: {len(counts)} error counts, expected one")
    return int(counts[0])


# runs

def tool_env():
    # An outer make's job server and -j must not reach the flow's make, whose stages are not
    # safe to run in parallel.
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")
    return env


def run(command, log, env, cwd=None, minutes=5):
    with open(log, "w") as out:
        try:
            rc = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                timeout=60 * minutes).returncode
        except subprocess.TimeoutExpired as e:
            raise FlowError(f"{command[0]} timed out; see {log}") from e
    if rc != 0:
        raise FlowError(f"{command[0]} failed (exit {rc}); see {log}")
    return Path(log).read_text(errors="replace")


def run_flow(work, env):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    # One core keeps the flow beside the analog runs in CI.
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW_CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    run(command, work / "flow.log", env, cwd=work, minutes=FLOW_MINUTES)
    results = work / "results" / STAGE
    for name in ("6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    return results


def run_sta(work, results, env):
    logs = {}
    for corner, lib in CORNERS.items():
        corner_env = dict(env, HUBIQ_LIB=f"{env['PDK_ROOT']}/{KIT_LIB}/{lib}", HUBIQ_ODB=str(results / "6_final.odb"),
                          HUBIQ_SDC=str(SDC), HUBIQ_SPEF=str(results / "6_final.spef"))
        logs[corner] = run(["openroad", "-exit", "-no_init", "-threads", "1", str(STA_SCRIPT)],
                           work / f"sta_{corner}.log", corner_env)
    return logs


def run_drc(work, results, env):
    # The global density rules judge a whole chip after its fill, so they are left to the chip;
    # every other rule of the deck runs on the block.
    command = ["klayout", "-b", "-r", f"{env['FLOW_HOME']}/{DRC_DECK}", "-rd", f"in_gds={results / '6_final.gds'}",
               "-rd", f"report_file={work / 'drc.lyrdb'}", "-rd", "densityRules=false"]
    return run(command, work / "drc.log", env)


def main(argv=None):
    default_work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=default_work, help="WORK_HOME of the flow")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    try:
        env = tool_env()
        results = run_flow(work, env)
        setup, hold, per_corner = worst_slacks(run_sta(work, results, env))
        route_log = (work / "logs" / STAGE / "5_2_route.log").read_text(errors="replace")
        violations = route_violations(route_log) + antenna_violations(route_log) + drc_errors(run_drc(work, results, env))
    except (FlowError, OSError) as e:
        print(f"ctrl_flow: {e}", file=sys.stderr)
        return 1
    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
