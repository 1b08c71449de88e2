import pytest

from hubiq import deck, trim_bench

DECK = "* trim count at code 11\n* tt temp=27.0 vdd=1.2\n.temp 27\n.param code=11\nxdut a b hubiq\n.end\n"


@pytest.fixture
def shared(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_bench, "SHARED", tmp_path)
    monkeypatch.setattr(trim_bench, "COUNTS", {})
    runs = []

    def simulate(code, text):
        runs.append((code, text))
        return 1000 - code

    monkeypatch.setattr(trim_bench, "simulate_count", simulate)
    return runs


def test_key_ignores_comments_only():
    key = trim_bench.deck_key(DECK)
    assert key == trim_bench.deck_key(DECK.replace("* tt temp=27.0 vdd=1.2", "* ff_hot temp=105.0 vdd=1.32"))
    assert key != trim_bench.deck_key(DECK.replace(".temp 27", ".temp 28"))
    assert key != trim_bench.deck_key(DECK.replace("xdut a b", "xdut b a"))


def test_identical_deck_runs_once(shared, monkeypatch):
    monkeypatch.setattr(deck, "build", lambda title, body, code, *a, **k: DECK.replace("11", str(code)))
    assert trim_bench.count_at(11) == 989
    trim_bench.COUNTS.clear()
    assert trim_bench.count_at(11) == 989
    assert trim_bench.count_at(8) == 992
    assert [code for code, _ in shared] == [11, 8]


def test_other_deck_runs_again(shared, monkeypatch):
    decks = iter([DECK, DECK.replace(".temp 27", ".temp 28")])
    monkeypatch.setattr(deck, "build", lambda *a, **k: next(decks))
    trim_bench.count_at(11)
    trim_bench.COUNTS.clear()
    trim_bench.count_at(11)
    assert len(shared) == 2


@pytest.mark.parametrize("text", ["", "{\"code\": 11}", "{\"count\": -3}", "{\"count\": 1.5}", "not json"])
def test_garbled_kept_count_fails(shared, monkeypatch, text):
    monkeypatch.setattr(deck, "build", lambda *a, **k: DECK)
    (trim_bench.SHARED / f"{trim_bench.deck_key(DECK)}.json").write_text(text)
    with pytest.raises(deck.SimError):
        trim_bench.count_at(11)
