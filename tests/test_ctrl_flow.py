from pathlib import Path

import pytest

from hubiq import ctrl_flow
from hubiq.ctrl_flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_corner_slacks_known_answer():
    assert ctrl_flow.corner_slacks(case("ctrl_sta_slow.txt")) == pytest.approx((14.8118, 0.6360))
    assert ctrl_flow.corner_slacks(case("ctrl_sta_negative.txt")) == pytest.approx((-0.25, 0.0312))


@pytest.mark.parametrize("slow,fast", [("ctrl_sta_slow.txt", "ctrl_sta_fast.txt"),
                                       ("ctrl_sta_fast.txt", "ctrl_sta_slow.txt")])
def test_worst_over_corners_in_both_orders(slow, fast):
    setup, hold, per_corner = ctrl_flow.worst_slacks({"slow": case(slow), "fast": case(fast)})
    assert setup == pytest.approx(14.8118)
    assert hold == pytest.approx(0.1489)
    assert set(per_corner) == {"slow", "fast"}


def test_negative_slack_is_the_worst():
    setup, hold, _ = ctrl_flow.worst_slacks({"slow": case("ctrl_sta_slow.txt"), "fast": case("ctrl_sta_negative.txt")})
    assert setup == pytest.approx(-0.25)
    assert hold == pytest.approx(0.0312)


@pytest.mark.parametrize("name", ["ctrl_sta_garbled.txt", "ctrl_sta_untimed.txt", "ctrl_sta_truncated.txt",
                                  "ctrl_sta_unconstrained.txt"])
def test_bad_sta_log_fails(name):
    with pytest.raises(FlowError):
        ctrl_flow.corner_slacks(case(name))


def test_missing_corner_fails():
    with pytest.raises(FlowError):
        ctrl_flow.worst_slacks({"slow": case("ctrl_sta_slow.txt")})


def test_empty_sta_log_fails():
    with pytest.raises(FlowError):
        ctrl_flow.corner_slacks("")


def test_route_takes_the_final_count():
    assert ctrl_flow.route_violations(case("ctrl_route_clean.txt")) == 0
    assert ctrl_flow.route_violations(case("ctrl_route_left.txt")) == 1
    assert ctrl_flow.antenna_violations(case("ctrl_route_clean.txt")) == 0
    assert ctrl_flow.antenna_violations(case("ctrl_route_antenna.txt")) == 2


def test_unfinished_route_fails():
    with pytest.raises(FlowError):
        ctrl_flow.route_violations(case("ctrl_route_incomplete.txt"))
    with pytest.raises(FlowError):
        ctrl_flow.antenna_violations(case("ctrl_route_incomplete.txt"))


def test_drc_counts():
    assert ctrl_flow.drc_errors(case("ctrl_drc_clean.txt")) == 0
    assert ctrl_flow.drc_errors(case("ctrl_drc_errors.txt")) == 3
    with pytest.raises(FlowError):
        ctrl_flow.drc_errors(case("ctrl_drc_crashed.txt"))
