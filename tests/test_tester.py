import pytest

from hubiq import design, tester


def part(rc_scale, k=design.K_DESIGN):
    """A part whose f0 at each code is 1 MHz * C(nominal) / (rc_scale * C(code))."""
    c_nominal = design.C_F + 11.5 * design.C_U

    def count_at(code):
        f0 = design.F_TARGET_HZ * c_nominal / (rc_scale * tester.bank_c(code))
        return k * f0 * design.GATE_S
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
    # count at code 11 worth 1.10 MHz: C needed = C(11) * 1.1
    n = 1.10e6 * design.K_DESIGN * design.GATE_S
    expect = round((tester.bank_c(11) * 1.10 - design.C_F) / design.C_U)
    assert tester.pick_code(n) == expect
    assert tester.pick_code(n / 1.10 * 0.95) < tester.pick_code(n)


def test_out_of_range_fails():
    with pytest.raises(tester.TrimError):
        tester.trim(part(0.5))
    with pytest.raises(tester.TrimError):
        tester.trim(part(2.0))
    with pytest.raises(tester.TrimError):
        tester.pick_code(0.0)


def test_wrong_k_is_hidden_from_the_count():
    # a part whose real K is 3% below the design value reads 3% slow, so it is trimmed
    # 3% fast while its own recount still looks right; only an AC run sees the error
    k_real = design.K_DESIGN * 0.97
    r = tester.trim(part(1.0, k=k_real))
    assert abs(r.error_pct) < 1.7
    f_true = r.count_final / (k_real * design.GATE_S)
    assert f_true / 1e6 - 1 > 0.015
