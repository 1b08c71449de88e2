"""hubiq_ctrl's Icarus testbench: compile, run and print its failure count."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "hubiq_ctrl.sv", ROOT / "rtl" / "hubiq_ctrl_tb.sv"]
RUN_MINUTES = 5


class BenchError(RuntimeError):
    """A compile or run that failed, or a log without its failure count."""


def failures(text):
    """The bench's one 'failures = N' line; the run must have reached $finish."""
    counts = re.findall(r"^failures = (\S+)\s*$", text, re.M)
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} failure lines, expected one")
    if not re.fullmatch(r"\d+", counts[0]):
        raise BenchError(f"failure count is not a whole number: {counts[0]}")
    if "$finish called" not in text:
        raise BenchError("the bench did not reach $finish")
    return int(counts[0])


def run(command, log):
    with open(log, "w") as out:
        try:
            rc = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=60 * RUN_MINUTES).returncode
        except subprocess.TimeoutExpired as e:
            raise BenchError(f"{command[0]} timed out; see {log}") from e
    text = Path(log).read_text(errors="replace")
    if rc != 0:
        raise BenchError(f"{command[0]} failed (exit {rc}); see {log}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "ctrl" / "tb"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "hubiq_ctrl_tb.vvp"
    image.unlink(missing_ok=True)
    try:
        run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in SOURCES], folder / "compile.log")
        text = run(["vvp", "-n", str(image)], folder / "hubiq_ctrl_tb.log")
        count = failures(text)
    except (BenchError, OSError) as e:
        print(f"ctrl_tb: {e}", file=sys.stderr)
        return 1
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
