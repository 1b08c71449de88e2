"""The production tester's trim procedure, shared by the model and the trim bench."""

import math
import numbers
from dataclasses import dataclass

from hubiq import design


class TrimError(RuntimeError):
    """A part that cannot be trimmed: no oscillation was counted, or a count is garbled."""


@dataclass
class TrimResult:
    count_start: int
    code: int
    count_final: int
    error_pct: float
    passed: bool


def bank_c(code, c_f=design.C_F, c_u=design.C_U):
    return c_f + code * c_u


def check_count(count):
    if isinstance(count, bool) or not isinstance(count, numbers.Real) or not float(count).is_integer():
        raise TrimError(f"a counter gives whole counts, not {count!r}")
    if not count > 0:
        raise TrimError(f"no oscillation counted (count {count})")
    return int(count)


def needed_code(count, c_start=design.CODE_START, c_f=design.C_F, c_u=design.C_U, k=design.K_DESIGN,
                gate=design.GATE_S, f_target=design.F_TARGET_HZ):
    """The code, not yet rounded, that brings f0 to target, from the count taken at code c_start."""
    f0 = check_count(count) / (k * gate)
    c_needed = bank_c(c_start, c_f, c_u) * f0 / f_target
    return (c_needed - c_f) / c_u


def pick_code(count, c_start=design.CODE_START, c_f=design.C_F, c_u=design.C_U, k=design.K_DESIGN,
              gate=design.GATE_S, f_target=design.F_TARGET_HZ):
    """The needed code rounded half up and clamped to the bank."""
    x = needed_code(count, c_start, c_f, c_u, k, gate, f_target)
    return min(max(math.floor(x + 0.5), 0), design.CODE_MAX)


def trim(count_at, c_start=design.CODE_START, c_f=design.C_F, c_u=design.C_U, k=design.K_DESIGN,
         gate=design.GATE_S, f_target=design.F_TARGET_HZ, band_pct=design.TESTER_BAND_PCT):
    """Run the procedure; count_at(code) returns the whole number of rising crossings of vout
    through its own mean over one gate in test mode."""
    n_start = check_count(count_at(c_start))
    code = pick_code(n_start, c_start, c_f, c_u, k, gate, f_target)
    n_final = check_count(count_at(code))
    error_pct = 100 * (n_final / (k * gate * f_target) - 1)
    return TrimResult(n_start, code, n_final, error_pct, abs(error_pct) <= band_pct)
