#!/usr/bin/env python3
"""Write doc/crossings.md from the signoff sim logs that make crossings leaves in build/crossings."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = {
    "cdba": "hubiq_cdba",
    "bias_start": "hubiq_bias",
    "bank": "hubiq_trimbank",
    "router": "hubiq_router (switch resistance)",
    "osc": "hubiq_router (test mode)",
    "lp": "hubiq_rnet and the whole filter",
    "mode": "hubiq_ctrl (gate level) driving the whole filter",
}

PASSIVES = {"typ": "typical", "bcs": "best case (low)", "wcs": "worst case (high)"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=(none|{NUMBER}(?:\.\.{NUMBER}(?:\(sigma [^)]*\))?)?)")
ROW = re.compile(r"row (\w+), (met|missed|measured|not measured)((?: on the schematic)?): (.*)")
ROW_VALUE = re.compile(rf"({NUMBER}) ?(.*?) \(([^()]*)\) at (\S+)(.*)")
MORE = re.compile(r" and (\d+) more$")


class CrossingError(Exception):
    pass


@dataclass
class RowResult:
    name: str
    status: str
    value: str = ""
    unit: str = ""
    limit: str = ""
    fault: str = ""


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    fault: str = ""
    unprinted: int = 0


def parse_figures(text):
    """Figures of a bench line, or None where the line holds a fault instead."""
    unprinted = 0
    if found := MORE.search(text):
        unprinted, text = int(found.group(1)), text[:found.start()]
    figures = {}
    for item in text.split(", "):
        match = FIGURE.fullmatch(item)
        if not match:
            return None, 0
        figures[match.group(1)] = match.group(2).replace("..", " to ")
    return figures, unprinted


def parse_row(line, corner, source):
    name, status, schematic, body = ROW.fullmatch(line).groups()
    if status == "not measured":
        return RowResult(name, status, fault=body)
    value = ROW_VALUE.fullmatch(body)
    if not value:
        raise CrossingError(f"{source}: row {name} has no value, limit and corner: {body!r}")
    if value.group(4) != corner:
        raise CrossingError(f"{source}: row {name} was judged at {value.group(4)}, not at {corner}")
    return RowResult(name, status + schematic, value.group(1), value.group(2), value.group(3))


def parse_log(text, bench, corner, source="log"):
    """One signoff sim log of one bench at one corner."""
    run = Run(bench, corner)
    heading = re.compile(rf"{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)")
    finished = seen = False
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if line.startswith("SIGNOFF ERROR: "):
            run.fault = line.removeprefix("SIGNOFF ERROR: ")
            return run
        if finished:
            raise CrossingError(f"{source}: a line after the end of the run: {line!r}")
        if match := heading.fullmatch(line):
            figures, run.unprinted = parse_figures(match.group(1))
            if figures is None or not figures:
                run.fault = match.group(1)
            else:
                run.figures = figures
            seen = True
        elif ROW.fullmatch(line):
            run.rows.append(parse_row(line, corner, source))
        elif line.startswith("Not a sign-off. "):
            finished = True
        else:
            raise CrossingError(f"{source}: a line that signoff sim does not print: {line!r}")
    if not (seen and finished):
        raise CrossingError(f"{source}: not a complete run of {bench} at {corner}")
    return run


def read_config(path, root, seen=None):
    """Spec rows of a signoff configuration and the files that it includes."""
    seen = set() if seen is None else seen
    if path in seen:
        return {}
    seen.add(path)
    try:
        config = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error
    includes = config.get("include", [])
    rows = {}
    for name in [includes] if isinstance(includes, str) else includes:
        rows |= read_config(Path(name), root, seen)
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_corners(path):
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error
    if not corners:
        raise CrossingError(f"{path}: no [[corner]]")
    return corners


def read_stamp(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingError(f"{path}: {error}") from error
    stamp = dict(re.findall(r"^(date|commit) = (\S+)$", text, re.M))
    if set(stamp) != {"date", "commit"}:
        raise CrossingError(f"{path}: needs 'date = ...' and 'commit = ...'")
    return stamp


def describe(corner):
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    passives = PASSIVES[res] if res == cap else f"rppd {PASSIVES[res]}, MIM {PASSIVES[cap]}"
    return corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']} C", passives


def limit_text(row, spec):
    """The limit as signoff printed it, or from the row's entry where the row has no value."""
    if row.limit:
        return row.limit
    bars = [f"at {word} {spec[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in spec]
    return ", ".join(bars) or "no limit"


def status_text(row, spec, corner):
    words = row.status if row.status != "not measured" else f"not measured: {row.fault}"
    if spec.get("stretch"):
        words += " (stretch)"
    if spec.get("corners") and corner not in spec["corners"]:
        words += f" (sign-off holds it at {', '.join(spec['corners'])} only)"
    return words


def bench_lines(run, specs):
    """Table lines of one run: each figure with its rows, then any row whose figure was not printed."""
    if run.fault and not run.rows:
        return [f"| {run.bench} | | no value | | | run failed: {cell(run.fault)} |"]
    rows_of = {}
    for row in run.rows:
        figure = specs.get(row.name, {}).get("figure", "").partition(".")[2]
        rows_of.setdefault(figure, []).append(row)
    lines = []
    for figure, value in run.figures.items():
        for row in rows_of.pop(figure, []) or [None]:
            if row is None:
                lines.append(f"| {run.bench} | {figure} | {value} | | | |")
            else:
                spec = specs.get(row.name, {})
                shown = f"{value} {row.unit}".strip()
                lines.append(f"| {run.bench} | {figure} | {shown} | {row.name} | {limit_text(row, spec)} | "
                             f"{cell(status_text(row, spec, run.corner))} |")
    for figure, rows in rows_of.items():
        for row in rows:
            spec = specs.get(row.name, {})
            lines.append(f"| {run.bench} | {figure or '?'} | none | {row.name} | {limit_text(row, spec)} | "
                         f"{cell(status_text(row, spec, run.corner))} |")
    if run.fault:
        lines.append(f"| {run.bench} | | | | | run failed: {cell(run.fault)} |")
    if run.unprinted:
        lines.append(f"| {run.bench} | {run.unprinted} more figures | not printed | | | |")
    return lines


def cell(text):
    """Text for a table cell: bars escaped, and paths inside the project given from its root."""
    return text.replace(f"{ROOT}/", "").replace("|", r"\|")


def failures(runs):
    """(run, row or None) for every missed row, row with no value and failed run."""
    found = []
    for run in runs:
        if run.fault and not run.rows:
            found.append((run, None))
        found += [(run, row) for row in run.rows if row.status.split()[0] in ("missed", "not")]
    return found


def write_document(corners, benches, runs, specs, stamp):
    commit, date = stamp["commit"], stamp["date"]
    lines = [
        "# Crossing runs",
        "",
        "The sign-off corners pair slow transistors with the cold end, the low supply and high-valued passives "
        "(ss_cold), and fast transistors with the hot end, the high supply and low-valued passives (ff_hot). "
        "The specification's ranges (1.08 to 1.32 V, -40 to 105 C) also allow the crossings below, so each block's "
        "shortest bench is run once at each of them, outside CI and without mismatch. Every figure is held to the "
        "row that signoff/hubiq.toml, signoff/hubiq_core.toml or the locked limits give it, also where sign-off "
        "holds that row at fewer corners, and the verdicts are those that `signoff sim` printed. A row that "
        "sign-off runs over mismatch samples only (osc_amplitude_low and osc_amplitude_high on vpp_osc_v) gets no "
        "verdict from a run without samples, so its figure stands here without one.",
        "",
        "This file is generated by `make crossings` (crossings/*.toml and tools/crossings.py) and should not be "
        f"edited by hand. It comes from the runs of {date} at commit {commit}.",
        "",
        "| Crossing | Devices | Supply | Temperature | rppd and MIM |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {corner['name']} | {' | '.join(describe(corner))} |" for corner in corners]
    lines += ["", "| Bench | Block |", "|---|---|"]
    lines += [f"| {bench} | {BLOCKS.get(bench, '')} |" for bench in benches]

    lines += ["", "## Rows missed", ""]
    missed = failures(runs)
    if missed:
        lines += ["| Crossing | Bench | Row | Value | Limit | Status |", "|---|---|---|---|---|---|"]
        for run, row in missed:
            if row is None:
                lines.append(f"| {run.corner} | {run.bench} | | no value | | run failed: {cell(run.fault)} |")
            else:
                spec = specs.get(row.name, {})
                value = f"{row.value} {row.unit}".strip() or "none"
                lines.append(f"| {run.corner} | {run.bench} | {row.name} | {value} | {limit_text(row, spec)} | "
                             f"{cell(status_text(row, spec, run.corner))} |")
    else:
        lines.append("Every row was met and every run gave its figures.")

    for corner in corners:
        process, supply, temperature, passives = describe(corner)
        lines += ["", f"## {corner['name']}", "",
                  f"{process} devices at {supply} and {temperature}, {passives} passives.", "",
                  "| Bench | Figure | Value | Row | Limit | Status |", "|---|---|---|---|---|---|"]
        for run in runs:
            if run.corner == corner["name"]:
                lines += bench_lines(run, specs)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with run.txt and CORNER/BENCH.log")
    parser.add_argument("output", type=Path)
    parser.add_argument("--benches", required=True, help="bench names, with spaces between them")
    parser.add_argument("--corners", type=Path, default=ROOT / "crossings/corners.toml")
    parser.add_argument("--config", action="append", type=Path,
                        help="configurations whose rows judge the figures (default crossings/hubiq*.toml)")
    parser.add_argument("--root", type=Path, default=ROOT, help="folder that configuration paths start from")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.corners)
        stamp = read_stamp(args.runs / "run.txt")
        specs = {}
        for config in args.config or [Path("crossings/hubiq.toml"), Path("crossings/hubiq_core.toml")]:
            specs |= read_config(config, args.root)
        benches = args.benches.split()
        if not benches:
            raise CrossingError("no bench given")
        runs = []
        for corner in corners:
            for bench in benches:
                log = args.runs / corner["name"] / f"{bench}.log"
                try:
                    text = log.read_text()
                except OSError as error:
                    raise CrossingError(f"{log}: {error}") from error
                runs.append(parse_log(text, bench, corner["name"], str(log)))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    args.output.write_text(write_document(corners, benches, runs, specs, stamp))
    missed = failures(runs)
    print(f"{args.output}: {len(runs)} runs at {len(corners)} crossings, {len(missed)} rows missed or not measured")
    for run, row in missed:
        if row is None:
            print(f"  {run.corner} {run.bench}: run failed: {run.fault}")
        elif row.fault:
            print(f"  {run.corner} {run.bench}: {row.name} not measured: {row.fault}")
        else:
            print(f"  {run.corner} {run.bench}: {row.name} {row.status}, {row.value} {row.unit} ({row.limit})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
