import math

import pytest

from hubiq import design, measure, tester


def part(rc_scale, k=design.K_DESIGN):
    """A part whose f0 at each code is 1 MHz * C(nominal) / (rc_scale * C(code)), counted as a
    counter would."""
    c_nominal = design.C_F + 11.5 * design.C_U

    def count_at(code):
        f0 = design.F_TARGET_HZ * c_nominal / (rc_scale * tester.bank_c(code))
        return measure.count_in_gate(1 / (k * f0), design.GATE_S)
    return count_at


def test_nominal_part_picks_middle_code():
    r = tester.trim(part(1.0))
    assert r.code in (11, 12)
    assert r.passed
    assert abs(r.error_pct) < 1.7


@pytest.mark.parametrize("scale,low_code", [(0.8, True), (1.2, False)])
def test_direction_of_trim(scale, low_code):
    # a part with less RC runs fast and needs more capacitance, a higher code
    r = tester.trim(part(scale))
    assert (r.code > 12) == low_code
    assert r.passed


def test_error_pct_sign():
    r = tester.trim(part(1.0))
    f_final = r.count_final / (design.K_DESIGN * design.GATE_S)
    assert r.error_pct == pytest.approx(100 * (f_final / 1e6 - 1))


def test_pick_code_known():
    # a count at code 11 worth 1.10 MHz: C needed = C(11) * 1.1
    n = round(1.10e6 * design.K_DESIGN * design.GATE_S)
    f0 = n / (design.K_DESIGN * design.GATE_S)
    expect = round((tester.bank_c(11) * f0 / 1e6 - design.C_F) / design.C_U)
    assert tester.pick_code(n) == expect
    assert tester.pick_code(round(n / 1.10 * 0.95)) < tester.pick_code(n)


def test_count_must_be_whole():
    n = round(1.0e6 * design.K_DESIGN * design.GATE_S)
    assert tester.pick_code(float(n)) == tester.pick_code(n)
    for bad in (n + 0.5, float("nan"), float("inf")):
        with pytest.raises(tester.TrimError):
            tester.pick_code(bad)


def test_counts_are_whole():
    r = tester.trim(part(1.07))
    assert isinstance(r.count_start, int) and isinstance(r.count_final, int)
    # the start count is the whole periods of f0(11) K in 1 ms
    c_nominal = design.C_F + 11.5 * design.C_U
    f11 = design.F_TARGET_HZ * c_nominal / (1.07 * tester.bank_c(11))
    assert r.count_start == int(design.K_DESIGN * f11 * design.GATE_S)


def test_count_quantum_moves_the_code_by_at_most_one():
    # one count is 0.1% of f0 against a code step of 2.4% at code 11, so a part one count
    # slower picks the same code or the next one down
    n = round(1.05e6 * design.K_DESIGN * design.GATE_S)
    assert tester.pick_code(n) - tester.pick_code(n - 1) in (0, 1)


def needing(x, k=design.K_DESIGN):
    """A part whose count at code 11 asks for code x, counted as a counter would."""
    c_needed = tester.bank_c(x)

    def count_at(code):
        f0 = design.F_TARGET_HZ * c_needed / tester.bank_c(code)
        return measure.count_in_gate(1 / (k * f0), design.GATE_S)
    return count_at


def landing_pct(x, code):
    return 100 * (tester.bank_c(x) / tester.bank_c(code) - 1)


# ends of the bank; the hand values hold for C_f/C_u = 30.77, and the loose tolerance leaves room
# for that ratio to be set again
@pytest.mark.parametrize("x,code,hand", [(-0.55, 0, -1.79), (31.8, 31, 1.30)])
def test_end_code_brings_the_part_inside(x, code, hand):
    r = tester.trim(needing(x))
    assert r.code == code
    assert r.passed
    assert landing_pct(x, code) == pytest.approx(hand, abs=0.25)
    assert r.error_pct == pytest.approx(landing_pct(x, code), abs=0.12)


@pytest.mark.parametrize("x,code,hand", [(-0.9, 0, -2.92), (33.5, 31, 4.05)])
def test_end_code_leaves_the_part_outside(x, code, hand):
    r = tester.trim(needing(x))
    assert r.code == code
    assert not r.passed
    assert landing_pct(x, code) == pytest.approx(hand, abs=0.25)
    assert r.error_pct == pytest.approx(landing_pct(x, code), abs=0.12)


@pytest.mark.parametrize("scale,code", [(0.5, 31), (2.0, 0)])
def test_far_out_of_range_is_clamped_and_fails(scale, code):
    r = tester.trim(part(scale))
    assert r.code == code
    assert not r.passed


# rounding
def test_tie_goes_up():
    # C(1) = 1.5 with C_f = 0.5 and C_u = 1, so a count of 8 needs 11.5 and one of 10 needs 14.5
    # exactly; round() would give 12 and 14
    units = dict(c_start=1, c_f=0.5, c_u=1.0, k=1.0, gate=1.0, f_target=1.0)
    assert tester.needed_code(8, **units) == 11.5
    assert tester.pick_code(8, **units) == 12
    assert tester.needed_code(10, **units) == 14.5
    assert tester.pick_code(10, **units) == 15
    assert tester.pick_code(9, **units) == 13


# zero and garbled counts
def test_zero_count_fails():
    with pytest.raises(tester.TrimError):
        tester.pick_code(0)
    with pytest.raises(tester.TrimError):
        tester.trim(lambda code: 0)
    with pytest.raises(tester.TrimError):
        tester.trim(recounting(0))


# the pass band
def band_counts():
    full = design.K_DESIGN * design.GATE_S * design.F_TARGET_HZ
    band = design.TESTER_BAND_PCT / 100
    high = math.floor(full * (1 + band))
    low = math.ceil(full * (1 - band))
    return full, high, low


def recounting(final):
    """A counter that reads a nominal part first and then the given recount."""
    counts = iter([part(1.0)(design.CODE_START), final])
    return lambda code: next(counts)


def test_recount_just_inside_the_band_passes():
    full, high, low = band_counts()
    for n in (high, low):
        r = tester.trim(recounting(n))
        assert r.passed
        assert r.error_pct == pytest.approx(100 * (n / full - 1))
        assert abs(r.error_pct) <= design.TESTER_BAND_PCT


def test_recount_just_outside_the_band_fails():
    full, high, low = band_counts()
    for n in (high + 1, low - 1):
        r = tester.trim(recounting(n))
        assert not r.passed
        assert abs(r.error_pct) > design.TESTER_BAND_PCT
        assert abs(r.error_pct) < design.TESTER_BAND_PCT + 0.11


def test_band_is_the_guard_band_not_the_yield_window():
    # a recount 2.5% off passes a 3% window but breaks the 5% row once the drift terms are added
    full, _, _ = band_counts()
    for n in (round(full * 1.025), round(full * 0.975)):
        assert not tester.trim(recounting(n)).passed


def test_wrong_k_is_hidden_from_the_count():
    # a part whose real K is 3% below the design value reads 3% slow, so it is trimmed
    # 3% fast while its own recount still looks right; only an AC run sees the error
    k_real = design.K_DESIGN * 0.97
    r = tester.trim(part(1.0, k=k_real))
    assert abs(r.error_pct) < 1.7
    f_true = r.count_final / (k_real * design.GATE_S)
    assert f_true / 1e6 - 1 > 0.015
