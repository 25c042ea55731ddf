import json
import sys
from pathlib import Path

import pytest

from athwart import plant, training
from benches import logic
from tests.test_plant import example

GOOD = {"step": "track", "flags": {name: False for name in training.FLAGS}, "window_miss": False,
        "offset_code": -8, "lock_time_us": 118.8, "fine": 122, "prbs_errors": 0, "lane_bit_errors": 0}


# REGISTER FIELDS

def test_status_decodes_step_and_flags():
    step, flags, miss, rail, searched = training.decode_status(0b10_1001_0101)
    assert step == "track"
    assert flags == {"dead_clock": False, "band_timeout": True, "fine_timeout": False, "lock_timeout": False,
                     "offset_timeout": True, "place_miss": False}
    assert not miss and rail and not searched
    step, flags, miss, rail, searched = training.decode_status(0b01_0000_1110)
    assert step == "halt" and flags["dead_clock"] and miss and not rail and not searched
    step, flags, miss, rail, searched = training.decode_status(0b110_0000_0111)
    assert step == "search" and searched and rail and not miss and not any(flags.values())
    step, flags, miss, rail, searched = training.decode_status(0b1000_0000_0110)
    assert step == "halt" and flags["place_miss"] and not any(value for name, value in flags.items()
                                                              if name != "place_miss")


@pytest.mark.parametrize("value", [1 << 12, 1 << 15, -1, 1 << 16])
def test_garbled_status_fails(value):
    with pytest.raises(ValueError):
        training.decode_status(value)


def test_places_decode_both_parities_and_the_search_state():
    assert training.decode_places(0x6F10) == {"even": 16, "odd": 47, "placed": True, "misplaced": False}
    assert training.decode_places(0x8011) == {"even": 17, "odd": 0, "placed": False, "misplaced": True}


@pytest.mark.parametrize("value", [0x0040, 0x0080, 0x0030, 0x3000, -1, 1 << 16])
def test_garbled_places_fail(value):
    with pytest.raises(ValueError):
        training.decode_places(value)


PLACED = {"places": {"even": 17, "odd": 16, "placed": True, "misplaced": False},
          "true_places": {"even": 17, "odd": 16}}


def test_right_places_pass():
    assert logic.judge_places(PLACED) == []


@pytest.mark.parametrize("found", [{"even": 16, "odd": 17}, {"even": 17, "odd": 18}, {"even": 18, "odd": 16},
                                   {"placed": False}, {"misplaced": True}])
def test_wrong_or_unfinished_places_miss(found):
    assert logic.judge_places({**PLACED, "places": {**PLACED["places"], **found}})


def test_places_without_their_fields_fail():
    with pytest.raises(ValueError):
        logic.judge_places({"places": PLACED["places"]})


def test_edges_beyond_the_search_must_halt_with_the_place_miss():
    outside = {"step": "halt", "flags": {**GOOD["flags"], "place_miss": True}, "offset_searched": True,
               "places": {**PLACED["places"], "misplaced": True}}
    assert logic.judge_outside(outside) == []
    assert logic.judge_outside({**outside, "step": "track"})
    assert logic.judge_outside({**outside, "flags": GOOD["flags"]})
    assert logic.judge_outside({**outside, "flags": {**outside["flags"], "lock_timeout": True}})
    assert logic.judge_outside({**outside, "offset_searched": False})
    assert logic.judge_outside({**outside, "places": PLACED["places"]})
    with pytest.raises(ValueError):
        logic.judge_outside({"step": "halt"})


def test_start_states_cover_each_state_and_both_e0_parities():
    states = logic.START_STATES
    assert sorted(state["divider"] for state in states) == list(range(plant.DIVIDER_STATES))
    assert sorted(state["chain"] for state in states) == list(range(plant.CHAIN_STATES))
    pairs = {(state["toggle"], state["divider"] % 2) for state in states}
    assert pairs == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert logic.PLACE_ENDS == (0, plant.PLACES - 2)
    assert logic.PLACE_OUTSIDE not in range(plant.PLACES - 1)


def test_offset_code_is_twos_complement():
    assert [training.signed6(value) for value in (0, 31, 32, 63)] == [0, 31, -32, -1]
    with pytest.raises(ValueError):
        training.signed6(64)


def test_unknown_bits_are_counted():
    assert training.unknown_bits("0101") == 0
    assert training.unknown_bits("0x1Z") == 2
    for text in ("", "0121", None):
        with pytest.raises(ValueError):
            training.unknown_bits(text)


# JUDGEMENT OF THE CASES

def test_good_training_passes():
    assert logic.judge_training(GOOD, -8) == []
    assert logic.judge_training(GOOD, -6) == []


@pytest.mark.parametrize("change", [
    {"step": "offset"},
    {"flags": {**GOOD["flags"], "lock_timeout": True}},
    {"window_miss": True},
    {"offset_code": -11},
    {"offset_code": -5},
    {"lock_time_us": None},
    {"lock_time_us": 230.0},
    {"fine": 255},
    {"prbs_errors": 3},
    {"lane_bit_errors": 1},
])
def test_bad_training_misses(change):
    assert logic.judge_training({**GOOD, **change}, -8)


def test_training_without_its_fields_fails():
    with pytest.raises(ValueError):
        logic.judge_training({"step": "track"}, 0)
    with pytest.raises(ValueError):
        logic.judge_training(None, 0)


def test_offset_beyond_range_needs_the_time_out_on_the_low_rail():
    flagged = {**GOOD, "flags": {**GOOD["flags"], "offset_timeout": True}, "offset_code": -32}
    assert logic.judge_beyond_range(flagged) == []
    assert logic.judge_beyond_range({**flagged, "offset_code": 31})
    assert logic.judge_beyond_range(GOOD)


@pytest.mark.parametrize("code", [-32, 31])
def test_reversed_dac_needs_the_time_out_on_a_rail(code):
    flagged = {**GOOD, "flags": {**GOOD["flags"], "offset_timeout": True}, "offset_code": code, "offset_rail": True}
    assert logic.judge_reversed(flagged) == []
    assert logic.judge_reversed({**flagged, "offset_rail": False})
    assert logic.judge_reversed({**flagged, "step": "halt"})
    assert logic.judge_reversed({**flagged, "flags": {**flagged["flags"], "lock_timeout": True}})


def test_reversed_dac_settled_short_of_the_rail_misses():
    settled = {**GOOD, "offset_code": -31, "offset_rail": False}
    assert logic.judge_reversed(settled)
    with pytest.raises(ValueError):
        logic.judge_reversed({"step": "track", "flags": GOOD["flags"]})


def test_reversed_lane_negates_every_code():
    lane = logic.reversed_lane(example())
    assert lane.dac(-32) == pytest.approx(0.048) and lane.dac(31) == pytest.approx(-0.0465)
    assert "reversed" in lane.source


def test_dead_clock_needs_a_time_out_and_halt():
    halted = {"step": "halt", "flags": {**GOOD["flags"], "dead_clock": True, "band_timeout": True}}
    assert logic.judge_dead_clock(halted, True) == []
    assert logic.judge_dead_clock({**halted, "flags": {**GOOD["flags"], "dead_clock": True}}, True)
    assert logic.judge_dead_clock({**halted, "flags": {**GOOD["flags"], "lock_timeout": True}}, True)
    assert logic.judge_dead_clock({**halted, "flags": {**GOOD["flags"], "lock_timeout": True}}, False) == []
    assert logic.judge_dead_clock({**halted, "step": "track"}, True)


def test_idle_word_must_leave_the_code():
    before = {"offset_code": -8, "decisions": 7, "flags": GOOD["flags"], "step": "track"}
    held = {**GOOD, "before": before, "decisions": 7, "idle_rising": 30000, "idle_falling": 0}
    assert logic.judge_idle(held) == []
    assert logic.judge_idle({**held, "idle_rising": 0, "idle_falling": 30000}) == []
    assert logic.judge_idle({**held, "offset_code": -9})
    assert logic.judge_idle({**held, "decisions": 8})
    assert logic.judge_idle({**held, "idle_falling": 40})


def test_fine_searches_read_from_the_history():
    history = [[0.1, "band", 16, 128], [41.8, "fine", 15, 128], [41.9, "fine", 16, 128], [108.5, "lock", 16, 200]]
    assert logic.fine_searches(history) == [15, 16]
    assert logic.fine_searches(history[:2] + [[50.0, "fine", 14, 128]]) == [15, 14]


def test_midway_keeps_the_better_band_in_either_order():
    lane = example()
    bands = [14, 15]
    best = {band: min(range(256), key=lambda code: abs(lane.ring_frequency(band, code) - 8e9)) for band in bands}
    better = min(bands, key=lambda band: logic.window_miss(best[band]))
    worse = max(bands, key=lambda band: logic.window_miss(best[band]))
    assert logic.window_miss(best[better]) < logic.window_miss(best[worse])
    for order in (bands, bands[::-1]):
        history = [[0.0, "fine", order[0], 128], [60.0, "fine", order[1], 128], [120.0, "lock", 0, 0]]
        result = {"history": history, "step": "offset", "flags": GOOD["flags"], "window_miss": True,
                  "lock_time_us": 185.0}
        assert logic.judge_midway({**result, "band": better, "fine": best[better]}, lane) == []
        assert logic.judge_midway({**result, "band": worse, "fine": best[worse]}, lane)
    back = history + [[150.0, "fine", order[0], 128]]
    assert logic.judge_midway({**result, "history": back, "band": better, "fine": best[better]}, lane)


def test_midway_lane_puts_8_ghz_between_two_bands():
    lane = logic.midway_lane(example())
    low, high = logic.MIDWAY_BANDS
    assert lane.ring_frequency(low, 128) > 8e9 > lane.ring_frequency(high, 128)
    steps = lane.ring_frequency(low, 128) / lane.ring_frequency(high, 128)
    span = lane.ring_hz[low][-1] / lane.ring_hz[low][0]
    assert steps == pytest.approx(span ** logic.MIDWAY_STEP, rel=1e-6)


# RUNNER INPUTS

def test_training_refuses_bad_inputs(tmp_path):
    with pytest.raises(ValueError):
        training.train({"corner": "tt"}, 0.012, tmp_path)
    with pytest.raises(ValueError):
        training.train(example(), 0.012, tmp_path, pattern="prbs15")
    with pytest.raises(ValueError):
        training.train(example(), float("nan"), tmp_path)
    with pytest.raises(ValueError):
        training.train(example(), 0.012, tmp_path, start={"phase": 1})


def test_case_without_its_file_fails(monkeypatch, tmp_path):
    monkeypatch.delenv(training.CASE_VARIABLE, raising=False)
    with pytest.raises(RuntimeError):
        training.case()
    monkeypatch.setenv(training.CASE_VARIABLE, str(tmp_path / "none.json"))
    with pytest.raises(RuntimeError):
        training.case()


def test_training_short_of_tracking_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(training, "simulate", lambda *arguments: {**GOOD, "step": "offset"})
    with pytest.raises(RuntimeError):
        training.train(example(), 0.012, tmp_path)
    monkeypatch.setattr(training, "simulate", lambda *arguments: dict(GOOD))
    assert training.train(example(), 0.012, tmp_path)["step"] == "track"


class Runner:
    """Stands in for cocotb's Icarus runner; writes result, or nothing when result is None."""

    def __init__(self, result):
        self.result = result
        self.environment = None

    def build(self, **settings):
        pass

    def test(self, **settings):
        self.environment = settings["extra_env"]
        if self.result is not None:
            Path(settings["test_dir"], training.RESULT_FILE).write_text(json.dumps(self.result))
        return "results.xml"


def simulate_with(monkeypatch, tmp_path, result):
    import cocotb_tools.runner

    runner = Runner(result)
    monkeypatch.setattr(cocotb_tools.runner, "get_runner", lambda name: runner)
    monkeypatch.setattr(cocotb_tools.runner, "get_results", lambda path: (1, 0))
    return runner, training.simulate(example(), tmp_path / "case", {"pad_offset_v": 0.012, "seed": 3})


def test_the_simulator_gets_the_kernel_and_no_assertion_rewriting(monkeypatch, tmp_path):
    runner, result = simulate_with(monkeypatch, tmp_path, dict(GOOD))
    environment = runner.environment
    assert result["step"] == "track" and result["cpu_s"] >= 0
    assert Path(environment[plant.KERNEL_VARIABLE]).is_file()
    assert environment["COCOTB_REWRITE_ASSERTION_FILES"] == ""
    assert environment["OPENBLAS_NUM_THREADS"] == "1" and environment["COCOTB_RANDOM_SEED"] == "3"
    assert json.loads(Path(environment[training.CASE_VARIABLE]).read_text())["pad_offset_v"] == 0.012


def test_a_simulation_without_a_result_fails(monkeypatch, tmp_path):
    with pytest.raises(RuntimeError, match="wrote no"):
        simulate_with(monkeypatch, tmp_path, None)


def test_root_leads_the_path_only_while_the_simulator_starts(monkeypatch):
    monkeypatch.setattr(sys, "path", ["", "/elsewhere"])
    with training._root_on_path():
        assert sys.path[0] == str(training.ROOT)
        assert (Path(sys.path[0]) / "athwart" / "training.py").is_file()
    assert sys.path == ["", "/elsewhere"]
