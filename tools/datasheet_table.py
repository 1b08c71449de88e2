"""Electrical tables for the datasheet and the README from the sign-off runs' tables.

Each run leaves spec/table.md (its rows, limits, worst figures and verdicts) and spec/values.csv
(every figure at every corner, point and sample). The tables written here add the typical value
(tt, no mismatch) and the source of each figure, and are pasted between the marker lines
'<!-- table NAME -->' and '<!-- end table -->' of the documents named.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TableError(RuntimeError):
    """A run or a configuration that the tables need is missing or unreadable."""


def rows_of(config):
    """Row name to (about, figure) from a configuration and the files it includes."""
    rows = {}
    text = tomllib.loads(config.read_text())
    for spec in text.get("spec", []):
        rows[spec["name"]] = (spec["about"], spec["figure"])
    if "include" in text:
        rows.update(rows_of(ROOT / text["include"]))
    return rows


def source(figure, core):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench == "ctrl_tb":
        return "RTL (Icarus)"
    if bench == "ctrl_flow":
        return "routed logic (OpenROAD)"
    if bench == "rules":
        return "drawn layout"
    return "extracted core" if core else "transistors, extracted core"


def read_table(path):
    if not path.is_file():
        raise TableError(f"no {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.startswith("| ") or line.startswith("| Row ") or line.startswith("|---"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: a line with {len(cells)} cells: {line}")
        rows.append(cells)
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


def typical_values(path):
    if not path.is_file():
        raise TableError(f"no {path}")
    typical = {}
    with open(path, newline="") as f:
        for record in csv.DictReader(f):
            if record.get("where") == "tt":
                typical[record["row"]] = record["value"]
    return typical


def number(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def table(run, config, core=False):
    rows = rows_of(config)
    by_about = {about: (name, figure) for name, (about, figure) in rows.items()}
    typical = typical_values(run / "spec" / "values.csv")
    lines = ["| row | about | limit | typical (tt) | worst | where | unit | from | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for about, limit, worst, unit, where, _, _, status in read_table(run / "spec" / "table.md"):
        if about not in by_about:
            raise TableError(f"{run}: the row '{about}' is in no configuration")
        name, figure = by_about[about]
        lines.append(f"| {name} | {about} | {limit} | {number(typical.get(name, '-'))} | {number(worst)} | "
                     f"{where} | {unit} | {source(figure, core)} | {status} |")
    return "\n".join(lines)


def paste(document, name, text):
    body = document.read_text()
    pattern = re.compile(rf"(<!-- table {re.escape(name)} -->\n).*?(<!-- end table -->)", re.S)
    if not pattern.search(body):
        raise TableError(f"{document} has no marker for table {name}")
    document.write_text(pattern.sub(lambda m: m[1] + text + "\n" + m[2], body))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--documents", nargs="+", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        tables = {
            "hubiq": table(ROOT / "build" / "signoff" / "hubiq", ROOT / "signoff" / "hubiq.toml"),
            "hubiq_core": table(ROOT / "build" / "signoff" / "hubiq_core", ROOT / "signoff" / "hubiq_core.toml",
                                core=True),
        }
        for document in args.documents:
            for name, text in tables.items():
                paste(document, name, text)
            print(f"wrote the tables into {document}")
    except (TableError, KeyError, tomllib.TOMLDecodeError) as e:
        sys.exit(f"datasheet_table: {e}")


if __name__ == "__main__":
    main()
