import pytest

from hubiq import deck, measure, trim_bench


@pytest.fixture
def runs(monkeypatch):
    built = []
    simulated = []

    def build(title, body, code, temp, vdd, **kwargs):
        built.append((code, temp, vdd, kwargs.get("t_test")))
        return f"* {title}\n.param code={code}\n.end\n"

    def simulate(code, text):
        simulated.append(code)
        return 1000 - code

    monkeypatch.setattr(deck, "build", build)
    monkeypatch.setattr(trim_bench, "simulate_count", simulate)
    return built, simulated


def test_counts_at_the_trim_point(runs):
    built, _ = runs
    count_at = trim_bench.counter()
    assert count_at(11) == 989
    assert built == [(11, 27, 1.20, trim_bench.T_ENABLE)]


def test_recount_within_one_trim_runs_once(runs):
    _, simulated = runs
    count_at = trim_bench.counter()
    assert count_at(11) == 989
    assert count_at(8) == 992
    assert count_at(11) == 989
    assert simulated == [11, 8]


def test_every_trim_counts_for_itself(runs):
    _, simulated = runs
    trim_bench.counter()(11)
    trim_bench.counter()(11)
    assert simulated == [11, 11]


def test_failed_count_fails(monkeypatch, runs):
    def broken(code, text):
        raise measure.MeasureError("period_after: 3 crossings after 60 us")

    monkeypatch.setattr(trim_bench, "simulate_count", broken)
    with pytest.raises(measure.MeasureError):
        trim_bench.counter()(11)
