"""Decks for the command benches, built from signoff's header and netlist and the project's top level."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimError(RuntimeError):
    """An ngspice run that failed or wrote no results."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run this bench through signoff")
    return value


def header(temp=None, vdd=None):
    """signoff's model header, with the temperature and supply moved where asked."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if n != 1:
            raise SimError("header: no single .temp line")
    if vdd is not None:
        text, n = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if n != 1:
            raise SimError("header: no single .param vdd line")
    return text


def top_level():
    """The hand-written top level."""
    return (ROOT / "spice" / "hubiq.spice").read_text()


def fixture(name="fixture.spice"):
    """The bench pins and, after them, the named fixture with the filter."""
    return "\n".join((ROOT / "benches" / f).read_text() for f in ("pins.spice", name))


def build(title, body, code, temp=None, vdd=None, netlist=None, t_test=1, fixture_name="fixture.spice",
          extra="", params=None):
    """A whole deck at trim code `code`; the standard fixture enters test mode at t_test seconds (1 s:
    never) in low-pass mode.

    netlist stands in for signoff's cell netlist where a bench alters a copy. A bench with a fixture
    of its own names it, gives the .param assignments that it reads in params, and puts a further
    netlist that it instantiates in extra, after the top level."""
    if netlist is None:
        netlist = Path(env("SIGNOFF_NETLIST")).read_text()
    if params is None:
        params = f"mode=0 t_test={t_test}"
    parts = [f"* {title}", header(temp, vdd), netlist, top_level(), extra, f".param code={code} {params}",
             fixture(fixture_name), body, ".end", ""]
    return "\n".join(part for part in parts if part != "") + "\n"


def run(name, text, outputs, minutes=30):
    """Run one deck in its own folder under SIGNOFF_DIR, stopped after `minutes`; every file in
    outputs must appear."""
    folder = Path(env("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for out in outputs:
        (folder / out).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            timeout=60 * minutes).returncode
    logtext = (folder / f"{name}.log").read_text(errors="replace")
    if rc != 0 or re.search(r"(?im)^\s*error", logtext):
        raise SimError(f"ngspice failed on {deck} (exit {rc}); see {name}.log")
    for out in outputs:
        if not (folder / out).is_file():
            raise SimError(f"{deck} wrote no {out}")
    return folder


def values(log, names):
    """Numbers that a deck echoed as 'hubiq_value NAME NUMBER'; each name must appear once."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "hubiq_value":
            if words[1] in found:
                raise SimError(f"{log}: {words[1]} echoed twice")
            try:
                found[words[1]] = float(words[2])
            except ValueError as e:
                raise SimError(f"{log}: {words[1]} is not a number: {words[2]}") from e
            if not math.isfinite(found[words[1]]):
                raise SimError(f"{log}: {words[1]} is {words[2]}")
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError(f"{log}: no value for {', '.join(missing)}")
    return found
