import math

import pytest

from athwart import plant, training
from benches import logic
from tests.test_plant import example, lane_at, run

CHANGES = (0.0, -0.01, -0.03)
TEMPERATURES = (-40.0, 27.0, 105.0)
REACH = 90e6

GOOD = {"step": "track", "flags": {name: False for name in training.FLAGS}, "window_miss": False, "lock_losses": 0,
        "prbs_errors": 0, "lane_bit_errors": 0, "lane_bits": 5000, "fine_extremes": [150, 214], "drift": -0.03,
        "ring_hz": 8.01e9}


# DRIFT TERM

def test_warming_moves_the_ring_through_the_given_changes():
    model = plant.Lane(example(), 0.0)
    assert model.drift(1.0) == 0.0 and model.temperature(1.0) is None
    model.time = 2e-6
    model.warm(TEMPERATURES, CHANGES, 10e-6)
    table = example().ring_frequency(16, 128)
    assert model.held_hz(16, 128, 1e-6) == table
    assert model.temperature(2e-6 + 5e-6) == pytest.approx(32.5)
    assert model.drift(2e-6 + 10e-6 * 67 / 145) == pytest.approx(-0.01)
    assert model.drift(2e-6 + 10e-6 * (67 + 39) / 145) == pytest.approx(-0.02)
    assert model.held_hz(16, 128, 1.0) == pytest.approx(0.97 * table)
    assert model.ring_hz(16, 128, 1.0) == pytest.approx(0.97 * table)


def test_warmed_ring_runs_at_its_drifted_frequency_beyond_the_proportional_path():
    lane, code = lane_at(8.0e9)
    model, periods, _ = run(lane, 16, code, words=50, settle=50)
    assert model.bit_errors == 0
    model.warm(TEMPERATURES, (0.0, -0.005, -0.02), 1e-9)
    model.bit_errors = 0
    for _ in range(50):
        word, period = model.word(16, code, 0)
    assert period == pytest.approx(plant.WORD_BITS / (2 * 0.98 * 8.0e9), rel=1e-6)


@pytest.mark.parametrize("temperatures, changes, duration", [
    ((-40.0,), (0.0,), 1e-6),
    ((-40.0, 105.0), (0.0,), 1e-6),
    ((105.0, -40.0), (0.0, -0.03), 1e-6),
    ((-40.0, math.nan), (0.0, -0.03), 1e-6),
    ((-40.0, 105.0), (0.01, -0.03), 1e-6),
    ((-40.0, 105.0), (0.0, -0.6), 1e-6),
    ((-40.0, 105.0), (0.0, -0.03), 0.0),
])
def test_bad_warming_fails(temperatures, changes, duration):
    with pytest.raises(ValueError):
        plant.Lane(example(), 0.0).warm(temperatures, changes, duration)


# JUDGEMENT

def test_warm_lane_that_held_lock_passes():
    assert logic.judge_warm(GOOD, -0.03, REACH) == []


@pytest.mark.parametrize("change", [
    {"step": "offset"},
    {"lock_losses": 1},
    {"flags": {**GOOD["flags"], "offset_timeout": True}},
    {"window_miss": True},
    {"prbs_errors": 2},
    {"lane_bit_errors": 1},
    {"lane_bits": 0},
    {"fine_extremes": [150, 255]},
    {"fine_extremes": [0, 120]},
    {"drift": -0.015},
    {"drift": 0.03},
    {"ring_hz": 8.1e9},
    {"ring_hz": 7.9e9},
])
def test_warm_lane_misses(change):
    assert logic.judge_warm({**GOOD, **change}, -0.03, REACH)


def test_garbled_warm_result_fails():
    with pytest.raises(ValueError):
        logic.judge_warm({"step": "track"}, -0.03, REACH)
    with pytest.raises(ValueError):
        logic.judge_warm({**GOOD, "fine_extremes": None}, -0.03, REACH)
    with pytest.raises(ValueError):
        logic.judge_warm("pass", -0.03, REACH)


# TRACKING RECORD

class Value:
    def __init__(self, value):
        self.value = value


class Lane:
    def clear_counts(self):
        pass


def test_bench_records_fine_extremes_and_lost_lock_in_tracking(monkeypatch):
    monkeypatch.setattr(training.Bench, "now_us", lambda self: 1.0)
    dut = type("Dut", (), {})()
    dut.control = type("Control", (), {})()
    dut.control.step = Value(training.OFFSET)
    dut.band, dut.fine, dut.os = Value(4), Value(0), Value(0)
    dut.monitor = type("Monitor", (), {})()
    dut.monitor.searching = Value(0)
    bench = training.Bench(dut, Lane())
    bench.observe(4, 3, 0)
    assert bench.fine_extremes is None
    dut.control.step.value = training.TRACK
    for fine in (150, 140, 171, 160):
        bench.observe(4, fine, 0)
    assert bench.fine_extremes == (140, 171) and bench.lock_losses == 0
    dut.control.step.value = training.HALT
    bench.observe(4, 255, 0)
    bench.observe(4, 255, 0)
    assert bench.fine_extremes == (140, 171) and bench.lock_losses == 1
