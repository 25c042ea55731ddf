import json
import math

import pytest

from athwart import parameters


def example(**changes):
    crossing = [math.nan] * 8
    slope = [math.nan] * 8
    for pattern in range(8):
        if ((pattern >> 1) ^ pattern) & 1:
            crossing[pattern] = 0.05 * (pattern - 4)
            slope[pattern] = 0.4
    values = dict(
        corner="tt", source="hand example", ring_fine_codes=[0, 128, 255],
        ring_hz=[[10.0e9 - 0.15e9 * band, 10.2e9 - 0.15e9 * band, 10.4e9 - 0.15e9 * band] for band in range(32)],
        proportional_late_hz=60e6, proportional_early_hz=-60e6, kvcc_hz_per_v=-250e6, die_ripple_vpp=0.02,
        ripple_hz=200e6, dac_v=[1.5e-3 * code for code in range(-32, 32)], front_gain=2.5, data_offset_v=0.0,
        edge_offset_v=0.0, crossing_bits=3, crossing_after=0, crossing_ui=crossing, slope_v_per_ui=slope,
        random_jitter_ui=0.01, jitter_source="assumed", detector_offset_ui=0.0, detector_latency_ui=4.0,
        quadrature_error_ui=0.0)
    values.update(changes)
    return parameters.LaneParameters(**values)


# LOOKUPS

def test_ring_frequency_is_linear_between_points():
    lane = example()
    assert lane.ring_frequency(0, 0) == pytest.approx(10.0e9)
    assert lane.ring_frequency(0, 64) == pytest.approx(10.1e9)
    assert lane.ring_frequency(2, 255) == pytest.approx(10.1e9)
    with pytest.raises(ValueError):
        lane.ring_frequency(32, 0)


def test_dac_is_indexed_by_signed_code():
    lane = example()
    assert lane.dac(-32) == pytest.approx(-48e-3)
    assert lane.dac(0) == 0.0
    assert lane.dac(31) == pytest.approx(46.5e-3)
    with pytest.raises(ValueError):
        lane.dac(32)


# CHECKS

@pytest.mark.parametrize("changes", [
    dict(ring_hz=[[1e9, 2e9, 3e9]] * 31),
    dict(ring_hz=[[3e9, 2e9, 1e9]] * 32),
    dict(ring_fine_codes=[0, 255, 128]),
    dict(proportional_late_hz=-60e6),
    dict(dac_v=[0.0] * 63),
    dict(front_gain="2"),
    dict(crossing_after=2),
    dict(crossing_ui=[0.0] * 8),
    dict(jitter_source=""),
    dict(ring_walk_ui=-1e-3),
])
def test_bad_fields_fail(changes):
    with pytest.raises(ValueError):
        example(**changes)


# FILES

def test_save_and_load_agree(tmp_path):
    lane = example()
    parameters.save(lane, tmp_path / "tt.json", "test")
    again = parameters.load(tmp_path / "tt.json")
    assert again.ring_hz == lane.ring_hz
    assert math.isnan(again.crossing_ui[0]) and again.crossing_ui[1] == lane.crossing_ui[1]


def test_missing_garbled_and_short_files_fail(tmp_path):
    with pytest.raises(ValueError):
        parameters.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ring")
    with pytest.raises(ValueError):
        parameters.load(tmp_path / "bad.json")
    parameters.save(example(), tmp_path / "short.json", "test")
    record = json.loads((tmp_path / "short.json").read_text())
    del record["front_gain"]
    (tmp_path / "short.json").write_text(json.dumps(record))
    with pytest.raises(ValueError):
        parameters.load(tmp_path / "short.json")


def test_a_file_without_the_phase_walk_fails(tmp_path):
    parameters.save(example(ring_walk_ui=2e-3), tmp_path / "walk.json", "test")
    assert parameters.load(tmp_path / "walk.json").ring_walk_ui == pytest.approx(2e-3)
    record = json.loads((tmp_path / "walk.json").read_text())
    del record["ring_walk_ui"]
    (tmp_path / "walk.json").write_text(json.dumps(record))
    with pytest.raises(ValueError):
        parameters.load(tmp_path / "walk.json")
