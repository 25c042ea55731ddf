import math

import numpy as np
import pytest

from athwart import parameters, plant

SLOPE = 0.5                      # V/UI at the pads


def example(**changes):
    crossing = [math.nan] * 8
    slope = [math.nan] * 8
    for pattern in range(8):
        if ((pattern >> 1) ^ pattern) & 1:
            crossing[pattern] = 0.05 if (pattern >> 2) & 1 == (pattern >> 1) & 1 else -0.05
            slope[pattern] = SLOPE
    values = dict(
        corner="tt", source="hand example", ring_fine_codes=[0, 255],
        ring_hz=[[7.8e9 - 0.1e9 * (band - 16), 8.2e9 - 0.1e9 * (band - 16)] for band in range(32)],
        proportional_late_hz=60e6, proportional_early_hz=-60e6, kvcc_hz_per_v=0.0, die_ripple_vpp=0.0,
        ripple_hz=200e6, dac_v=[1.5e-3 * code for code in range(-32, 32)], front_gain=2.3, data_offset_v=0.0,
        edge_offset_v=0.0, crossing_bits=3, crossing_after=0, crossing_ui=crossing, slope_v_per_ui=slope,
        random_jitter_ui=0.01, jitter_source="assumed", detector_offset_ui=0.0, detector_latency_ui=4.0,
        quadrature_error_ui=0.0)
    values.update(changes)
    return parameters.LaneParameters(**values)


def fine_for(lane, band, frequency):
    """Fine code (a float is fine for the table) that puts the ring at frequency, by the linear table."""
    low, high = lane.ring_hz[band]
    return (frequency - low) / (high - low) * 255


def lane_at(frequency, **changes):
    """A lane whose band 16 reaches frequency at an integer fine code."""
    lane = example(**changes)
    code = round(fine_for(lane, 16, frequency))
    shift = frequency - lane.ring_frequency(16, code)
    lane.ring_hz = [[value + shift for value in row] for row in lane.ring_hz]
    return parameters.check(lane), code


def run(lane, band, fine, code=0, words=400, settle=100, **options):
    model = plant.Lane(lane, options.pop("pad_offset_v", 0.0), **options)
    periods, sent = [], []
    for index in range(settle + words):
        if index == settle:
            model.bit_errors = 0
        word, period = model.word(band, fine, code)
        if index >= settle:
            periods.append(period)
            sent.append(word)
    return model, np.array(periods), plant.pairs(sent, model.places, checked=False)


# RING AND WORD CLOCK

def test_word_period_is_64_ring_periods_away_from_lock():
    lane = example()
    model, periods, _ = run(lane, 0, 0, words=3, settle=0)
    assert periods == pytest.approx(64 / lane.ring_frequency(0, 0), rel=1e-12)
    assert model.locked_words == 0


@pytest.mark.parametrize("error_share, late_share", [(-0.4, 0.9), (0.4, 0.1)])
def test_proportional_path_holds_a_ring_off_by_part_of_its_step(error_share, late_share):
    lane, fine = lane_at(plant.TARGET_HZ + error_share * 60e6)
    _, periods, triples = run(lane, 16, fine, words=1500)
    assert periods.mean() == pytest.approx(8e-9, rel=2e-4)
    votes = [edge == right for left, edge, right in triples if left != right]
    assert np.mean(votes) == pytest.approx(late_share, abs=0.05)


def test_phase_walk_steps_once_a_ui():
    lane, fine = lane_at(plant.TARGET_HZ, ring_walk_ui=0.005, random_jitter_ui=0.0, proportional_late_hz=1.0,
                         proportional_early_hz=-1.0)
    model = plant.Lane(lane, 0.0)
    positions = []
    for _ in range(600):
        model.word(16, fine, 0)
        positions.append(model.position)
    steps = np.diff(positions) - plant.WORD_BITS
    assert np.std(steps) == pytest.approx(0.005 * np.sqrt(plant.WORD_BITS), rel=0.1)


def test_loop_holds_a_walking_ring_without_errors():
    lane, fine = lane_at(plant.TARGET_HZ, ring_walk_ui=0.005)
    model, _, _ = run(lane, 16, fine, words=600)
    assert model.bit_errors == 0 and model.locked_words == 700


def test_ring_off_by_twice_its_step_slips():
    lane, fine = lane_at(plant.TARGET_HZ - 120e6)
    model, periods, _ = run(lane, 16, fine, words=300)
    assert periods.mean() == pytest.approx(64 / (plant.TARGET_HZ - 120e6), rel=1e-9)
    assert model.locked_words == 0


def test_supply_ripple_moves_the_ring_by_kvcc():
    lane = example(kvcc_hz_per_v=-250e6, die_ripple_vpp=0.04, ripple_hz=1.0)
    model = plant.Lane(lane, 0.0)
    model.time = 0.25
    assert model.ring_hz(0, 0, model.time) == pytest.approx(lane.ring_frequency(0, 0) - 250e6 * 0.02)


# CROSSINGS AND OFFSET

def test_offset_moves_rising_crossings_earlier_and_falling_ones_later():
    lane = example()
    bits = np.array([0, 0, 1, 1, 0, 0], dtype=np.uint8)
    times = plant.crossings(lane, bits, 2, 3, 0.01)
    rising, falling = times[0], times[2]
    assert rising == pytest.approx(0.05 - 0.01 / SLOPE)
    assert falling == pytest.approx(0.05 + 0.01 / SLOPE)
    assert math.isnan(times[1])


def test_positive_offset_gives_more_ones_at_both_directions():
    lane = example()
    rising, falling = plant.edge_shares(lane, 0.02)
    assert rising > 0.55 and falling > 0.55
    rising, falling = plant.edge_shares(lane, -0.02)
    assert rising < 0.45 and falling < 0.45


@pytest.mark.parametrize("steps", [3, -5])
def test_even_code_cancels_the_pad_offset(steps):
    lane = example()
    assert plant.even_code(lane, 1.5e-3 * steps) == -steps


def test_even_code_follows_a_reversed_dac():
    lane = example(dac_v=[-1.5e-3 * code for code in range(-32, 32)])
    assert plant.even_code(lane, 4.5e-3) == 3


def test_data_bits_fail_when_sampled_outside_their_crossings():
    lane, fine = lane_at(plant.TARGET_HZ)
    good, _, _ = run(lane, 16, fine, words=300)
    assert good.bit_errors == 0
    late = lane_at(plant.TARGET_HZ, quadrature_error_ui=-0.45)[0]
    bad, _, _ = run(late, 16, fine, words=300)
    assert bad.bit_errors > 1000


def test_locked_edge_samples_split_evenly_at_zero_offset():
    lane, fine = lane_at(plant.TARGET_HZ)
    model, _, _ = run(lane, 16, fine, words=1500)
    rising = model.edge_ones[1] / model.edge_counts[1]
    falling = model.edge_ones[-1] / model.edge_counts[-1]
    assert (rising + falling) / 2 == pytest.approx(0.5, abs=0.03)


def shifted(shift_ui, **changes):
    """The example lane with every crossing moved shift_ui later, locked at 8 GHz."""
    lane, fine = lane_at(plant.TARGET_HZ, **changes)
    lane.crossing_ui = [value + shift_ui for value in lane.crossing_ui]
    return parameters.check(lane), fine


@pytest.mark.parametrize("shift_ui, centre", [(0.0, 0.0), (0.6, 0.6), (-0.35, -0.35)])
def test_centre_is_the_median_crossing(shift_ui, centre):
    lane, _ = shifted(shift_ui)
    assert plant.centre_ui(lane) == pytest.approx(centre, abs=1e-12)


@pytest.mark.parametrize("shift_ui", [0.3, 0.6, 0.9, -0.4])
def test_late_crossings_lock_without_errors_and_split_evenly(shift_ui):
    lane, fine = shifted(shift_ui)
    model, _, _ = run(lane, 16, fine, words=800)
    model.clear_counts()
    for _ in range(800):
        model.word(16, fine, 0)
    rising, falling = model.split()
    assert model.bit_errors == 0 and model.compared_bits == 800 * plant.WORD_BITS
    assert rising == pytest.approx(0.5, abs=0.02) and falling == pytest.approx(0.5, abs=0.02)


def test_split_counts_every_transition():
    lane, fine = lane_at(plant.TARGET_HZ)
    model, _, _ = run(lane, 16, fine, words=400)
    model.clear_counts()
    for _ in range(400):
        model.word(16, fine, 0)
    transitions = model.split_counts[1] + model.split_counts[-1]
    assert transitions == pytest.approx(model.compared_bits / 2, rel=0.03)
    assert abs(model.split_counts[1] - model.split_counts[-1]) <= 1


@pytest.mark.parametrize("offset_v, high", [(0.02, True), (-0.02, False)])
def test_split_leans_with_the_offset_sign(offset_v, high):
    lane, fine = lane_at(plant.TARGET_HZ)
    model, _, _ = run(lane, 16, fine, words=800, pad_offset_v=offset_v)
    model.clear_counts()
    for _ in range(400):
        model.word(16, fine, 0)
    rising, falling = model.split()
    if high:
        assert rising > 0.6 and falling > 0.6
    else:
        assert rising < 0.4 and falling < 0.4
    assert model.bit_errors == 0


def test_cleared_counts_hold_no_split():
    lane, fine = lane_at(plant.TARGET_HZ)
    model, _, _ = run(lane, 16, fine, words=50)
    model.clear_counts()
    assert model.bit_errors == 0 and model.compared_bits == 0
    with pytest.raises(ValueError):
        model.split()


# TRAFFIC

def test_idle_word_shows_the_decimator_one_edge():
    lane, fine = lane_at(plant.TARGET_HZ)
    model = plant.Lane(lane, 0.0)
    for _ in range(200):
        model.word(16, fine, 0)
    model.switch("idle", boundary=4)
    triples = plant.pairs([model.word(16, fine, 0)[0] for _ in range(100)], model.places)
    e0 = [triple for number, triple in enumerate(triples[24:]) if number % 2 == 0]
    e1 = [triple for number, triple in enumerate(triples[24:]) if number % 2 == 1]
    assert all(left == 0 and right == 1 for left, _, right in e0)
    assert all(left == right for left, _, right in e1)


def test_prbs_traffic_continues_across_blocks():
    traffic = plant.Traffic("prbs31", seed=3)
    whole = traffic.bits(0, 20000)
    again = plant.Traffic("prbs31", seed=3)
    pieces = np.concatenate([again.bits(start, start + 1000) for start in range(0, 20000, 1000)])
    assert np.array_equal(whole, pieces)
    assert np.array_equal(whole[31:], whole[:-31] ^ whole[3:-28])


@pytest.mark.parametrize("order, seed", [(31, 1), (31, 0x2545F491), (7, 1), (7, 0x5A)])
def test_kernel_prbs_is_the_reference_sequence(order, seed):
    from athwart import prbs

    assert np.array_equal(plant._sequence(order, 5000, seed), prbs.sequence(order, 5000, seed))


@pytest.mark.parametrize("order, seed", [(15, 1), (31, 0), (7, 1 << 7)])
def test_kernel_prbs_refuses_bad_orders_and_seeds(order, seed):
    with pytest.raises(ValueError):
        plant._sequence(order, 100, seed)


def test_sparse_traffic_holds_each_bit_four_ui():
    bits = plant.Traffic("sparse").bits(0, 4 * 127)
    assert np.array_equal(bits, np.repeat(bits[::4], 4))
    assert 0 < np.count_nonzero(np.diff(bits)) <= len(bits) // 4


def test_unpack_places_data_and_edges():
    word = 1 | (1 << 127) | (1 << 128) | (1 << 135)
    data, edges = plant.unpack(word)
    assert data[0] == 1 and data[127] == 1 and sum(data) == 2
    assert edges == [1, 0, 0, 0, 0, 0, 0, 1]


def test_pairs_reach_into_the_words_on_both_sides():
    # bit n of the stream is word n // 128, bit n % 128; each word's edges count its slots
    stream = [0] * 384
    for bit in (112, 113, 127, 128, 256, 271, 272):
        stream[bit] = 1
    words = [sum(bit << k for k, bit in enumerate(stream[128 * n:128 * n + 128])) for n in range(3)]
    words[1] |= sum((slot + 1) % 2 << (128 + slot) for slot in range(8))
    found = plant.pairs(words, (0, 47))
    assert len(found) == 8
    assert found[0] == (1, 1, 1)                     # slot 0 at place 0: bits 112 and 113 of the word before
    assert found[7] == (1, 0, 1)                     # slot 7 at place 47: bits 15 and 16 of the word after
    assert found[1] == (0, 0, 0)
    assert plant.pairs(words, (16, 16))[0] == (1, 1, 0)   # bits 0 and 1 of its own word


@pytest.mark.parametrize("toggle, divider, places", [(0, 0, (16, 17)), (1, 0, (17, 16)), (0, 3, (17, 16)),
                                                     (1, 7, (16, 17)), (0, 6, (16, 17))])
def test_slot_parity_of_e0_follows_the_toggle_and_the_divider(toggle, divider, places):
    assert plant.slot_places(16, toggle, divider) == places


@pytest.mark.parametrize("place, toggle, divider", [(17, 0, 0), (64, 0, 0), (-18, 0, 0), (16, 2, 0), (16, 0, 8),
                                                    (16, -1, 0)])
def test_bad_places_and_states_fail(place, toggle, divider):
    with pytest.raises(ValueError):
        plant.slot_places(place, toggle, divider)


@pytest.mark.parametrize("place, toggle, divider", [(0, 0, 0), (46, 1, 0), (16, 0, 5), (30, 1, 2), (-14, 0, 1),
                                                    (60, 1, 1)])
def test_edges_between_equal_bits_equal_them_at_the_right_places_only(place, toggle, divider):
    lane, fine = lane_at(plant.TARGET_HZ, crossing_ui=[math.nan if math.isnan(value) else 0.0
                                                        for value in example().crossing_ui])
    model, _, _ = run(lane, 16, fine, words=600, place=place, toggle=toggle, divider=divider)
    sent = [model.word(16, fine, 0)[0] for _ in range(600)]
    for parity in (0, 1):
        rates = {}
        for trial in range(model.places[parity] - 1, model.places[parity] + 2):
            found = plant.pairs(sent, (trial, trial), checked=False)[parity::2]
            equal = [edge != left for left, edge, right in found if left == right]
            rates[trial] = np.mean(equal)
        assert rates.pop(model.places[parity]) == 0.0
        assert all(0.15 < rate < 0.6 for rate in rates.values())


def test_packed_word_holds_the_samples_and_counts_the_decimated_edges():
    for frequency in (plant.TARGET_HZ, plant.TARGET_HZ - 150e6):
        lane, fine = lane_at(frequency)
        model = plant.Lane(lane, 0.0, place=30, toggle=1)
        for _ in range(50):
            model.word(16, fine, 0)
        counts = dict(model.edge_counts), dict(model.edge_ones)
        newest = model.data[256:].copy()
        word, _ = model.word(16, fine, 0)
        data, edges = plant.unpack(word)
        assert data == model.data[128:256].tolist() == newest.tolist()
        triples = []
        for slot in range(plant.SLOTS):
            at = 128 + 16 * (slot - 1) + model.places[slot % 2]
            triples.append((int(model.data[at]), int(model.edge[at]), int(model.data[at + 1])))
        assert edges == [edge for _, edge, _ in triples]
        rising = [edge for left, edge, right in triples if (left, right) == (0, 1)]
        falling = [edge for left, edge, right in triples if (left, right) == (1, 0)]
        assert model.edge_counts[1] - counts[0][1] == len(rising)
        assert model.edge_counts[-1] - counts[0][-1] == len(falling)
        assert model.edge_ones[1] - counts[1][1] == sum(rising)
        assert model.edge_ones[-1] - counts[1][-1] == sum(falling)


def test_pairs_of_the_python_reference_match_the_kernel_samples():
    lane, fine = lane_at(plant.TARGET_HZ)
    model = plant.Lane(lane, 0.0, place=0, divider=1)
    words, samples = [], []
    for _ in range(40):
        words.append(model.word(16, fine, 0)[0])
        samples.append((model.data[256:].copy(), model.edge[256:].copy()))
    data = np.concatenate([part for part, _ in samples])
    edge = np.concatenate([part for _, part in samples])
    found = plant.pairs(words, model.places)[plant.SLOTS:]
    expected = []
    for number in range(2, len(words) - 1):
        for slot in range(plant.SLOTS):
            # the word sent is the one sampled a word earlier
            at = 128 * (number - 1) + 16 * (slot - 1) + model.places[slot % 2]
            expected.append((int(data[at]), int(edge[at]), int(data[at + 1])))
    assert found == expected


def test_a_named_kernel_that_is_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(plant, "_kernel", {})
    monkeypatch.setenv(plant.KERNEL_VARIABLE, str(tmp_path / "missing.so"))
    with pytest.raises(RuntimeError, match="does not exist"):
        plant.Lane(example(), 0.0).word(16, 128, 0)


def test_a_kernel_that_does_not_compile_fails(monkeypatch, tmp_path):
    broken = tmp_path / "plant_track.c"
    broken.write_text("int track_word(void) { return }\n")
    monkeypatch.setattr(plant, "_kernel", {})
    monkeypatch.setattr(plant, "KERNEL_SOURCE", broken)
    monkeypatch.delenv(plant.KERNEL_VARIABLE, raising=False)
    with pytest.raises(RuntimeError, match="did not compile"):
        plant.kernel_path()


# BAD INPUT

def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        plant.Lane({"corner": "tt"}, 0.0)
    with pytest.raises(ValueError):
        plant.Lane(example(), math.nan)
    with pytest.raises(ValueError):
        plant.Traffic("prbs15")
    with pytest.raises(ValueError):
        plant.unpack(1 << 136)
    with pytest.raises(ValueError):
        plant.pairs([0, 0, 0], (16, 48))
    with pytest.raises(ValueError):
        plant.pairs([0, 0], (16, 17))
    with pytest.raises(ValueError):
        plant.Lane(example(), 0.0, chain=8)
    lane = example()
    lane.front_gain = "2.3"
    with pytest.raises(ValueError):
        plant.Lane(lane, 0.0)
    with pytest.raises(ValueError):
        plant.centre_ui({"crossing_ui": [0.1, 0.2]})
    lane = example()
    lane.crossing_ui = lane.crossing_ui[:-1]
    with pytest.raises(ValueError):
        plant.centre_ui(lane)
