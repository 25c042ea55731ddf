import pytest

from benches import crossings


def test_options_default_to_every_bench_and_crossing():
    assert crossings.options([]) == (list(crossings.BENCHES), None, None)


def test_options_pick_crossings_benches_and_cores():
    assert crossings.options(["-j", "2", "--corner", "ff_hot_low,ss_hot_high", "detector", "deser"]) == \
        (["detector", "deser"], 2, ["ff_hot_low", "ss_hot_high"])


@pytest.mark.parametrize("arguments", [["--corner", ""], ["--corner", ","], ["-j"], ["-j", "two"]])
def test_bad_options_fail(arguments):
    with pytest.raises(SystemExit):
        crossings.options(arguments)


def test_unknown_crossing_fails_before_any_run(monkeypatch):
    monkeypatch.setattr(crossings, "configuration", lambda: pytest.fail("configuration written"))
    with pytest.raises(SystemExit, match="no crossing ff_cold_low"):
        crossings.main(["detector"], corners=["ff_hot_low", "ff_cold_low"])
