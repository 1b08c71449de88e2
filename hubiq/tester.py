"""The production tester's trim procedure, shared by the model and the trim bench."""

from dataclasses import dataclass

from hubiq import design


class TrimError(RuntimeError):
    """A part that cannot be trimmed: its code falls outside 0 to 31, or a count failed."""


@dataclass
class TrimResult:
    count_start: int
    code: int
    count_final: int
    error_pct: float
    passed: bool


def bank_c(code, c_f=design.C_F, c_u=design.C_U):
    return c_f + code * c_u


def pick_code(count, c_start=design.CODE_START, c_f=design.C_F, c_u=design.C_U, k=design.K_DESIGN,
              gate=design.GATE_S, f_target=design.F_TARGET_HZ):
    """Code that brings f0 to target, from the whole count taken at code c_start."""
    if not float(count).is_integer():
        raise TrimError(f"a counter gives whole counts, not {count}")
    if not count > 0:
        raise TrimError(f"no oscillation counted (count {count})")
    f0 = count / (k * gate)
    c_needed = bank_c(c_start, c_f, c_u) * f0 / f_target
    code = round((c_needed - c_f) / c_u)
    if code < 0 or code > design.CODE_MAX:
        raise TrimError(f"needs code {code}, outside 0 to {design.CODE_MAX}")
    return code


def trim(count_at, c_start=design.CODE_START, c_f=design.C_F, c_u=design.C_U, k=design.K_DESIGN,
         gate=design.GATE_S, f_target=design.F_TARGET_HZ, pass_pct=design.PASS_PCT):
    """Run the procedure; count_at(code) returns the whole number of rising crossings of vout
    through its own mean over one gate in test mode."""
    n_start = count_at(c_start)
    code = pick_code(n_start, c_start, c_f, c_u, k, gate, f_target)
    n_final = count_at(code)
    error_pct = 100 * (n_final / (k * gate * f_target) - 1)
    return TrimResult(n_start, code, n_final, error_pct, abs(error_pct) <= pass_pct)
