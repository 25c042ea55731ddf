import numpy as np
import pytest

from athwart import cdr

UI = 62.5e-12


def square(bits, ui=UI, step=0.5e-12, rise=10e-12, delay=0.0, swing=0.3, jitter=None):
    """A differential NRZ waveform with linear edges centred on the bit boundaries plus delay.

    jitter, where given, moves the edge at boundary k by jitter[k] seconds.
    """
    t = np.arange(0, len(bits) * ui, step)
    levels = np.where(np.asarray(bits) > 0, swing, -swing)
    index = np.clip(((t - delay) // ui).astype(int), 0, len(bits) - 1)
    v = levels[index].astype(float)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = delay + k * ui + (0.0 if jitter is None else jitter[k])
            near = np.abs(t - edge) < rise / 2
            v[near] = levels[k - 1] + (levels[k] - levels[k - 1]) * ((t[near] - edge) / rise + 0.5)
    return t, v


def clock(t, period, rise_at):
    """A differential clock of that period whose rising crossings sit at rise_at + n * period."""
    return -np.cos(2 * np.pi * (t - rise_at) / period + np.pi / 2)


# RING

def test_frequency_of_a_known_clock():
    t = np.arange(0, 3e-9, 0.2e-12)
    assert cdr.frequency(t, clock(t, 125e-12, 7e-12), 0.1e-9, 2.9e-9) == pytest.approx(8e9, rel=1e-4)
    assert cdr.frequency(t, clock(t, 250e-12, 7e-12), 0.1e-9, 2.9e-9) == pytest.approx(4e9, rel=1e-4)


def test_frequency_needs_whole_periods():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        cdr.frequency(t, clock(t, 125e-12, 0.0), 0.0, 0.4e-9)


# PHASE

def test_crossing_phase_finds_a_known_delay():
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1] * 4
    t, v = square(bits, delay=13e-12)
    assert cdr.crossing_phase(t, v, 0.0, UI) == pytest.approx(13e-12, abs=0.3e-12)
    t, v = square(bits, delay=50e-12)
    assert cdr.crossing_phase(t, v, 0.0, UI) == pytest.approx(50e-12, abs=0.3e-12)


def test_crossing_phase_needs_crossings():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        cdr.crossing_phase(t, np.ones(100), 0.0, UI)


def test_phase_error_sign_follows_the_data():
    bits = [0, 1] * 40
    t, v = square(bits, delay=10e-12)
    edge_clock = clock(t, 2 * UI, 0.0)
    _, late_data = cdr.phase_errors(t, v, edge_clock, 0.2e-9, UI)
    assert np.nanmedian(late_data) == pytest.approx(10e-12 / UI, abs=0.01)
    t, v = square(bits, delay=-10e-12 + UI)
    _, early_data = cdr.phase_errors(t, v, edge_clock, 0.2e-9, UI)
    assert np.nanmedian(early_data) == pytest.approx(-10e-12 / UI, abs=0.01)


def test_phase_error_is_nan_without_transitions():
    t = np.arange(0, 2e-9, 1e-12)
    instants, phase = cdr.phase_errors(t, np.full(t.size, 0.3), clock(t, 2 * UI, 0.0), 0.0, UI)
    assert instants.size > 10 and np.all(np.isnan(phase))


# STREAMS

def test_sampled_bits_read_a_known_stream_at_its_centre():
    bits = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0]
    t, v = square(bits, ui=4 * UI, step=1e-12)
    ck = clock(t, 4 * UI, 0.0)
    read, opening = cdr.sampled_bits(t, v, ck, 0.0, t[-1], 4 * UI)
    assert list(read) == bits[:read.size]
    assert opening == pytest.approx(0.3, abs=0.01)


def test_sampled_bits_need_a_clock():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        cdr.sampled_bits(t, np.ones(t.size), np.full(t.size, -1.0), 0.0, t[-1], 4 * UI)


# OFFSET

def offset_case(offset):
    """Edge latches on a clock sitting on the crossings, with the data shifted by an offset."""
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 200)
    t, v = square(bits, rise=30e-12, jitter=rng.choice([-4e-12, 4e-12], 200))
    v = v + offset
    ck = clock(t, 2 * UI, 0.0)
    edges = np.arange(0.0, t[-1], UI)
    decisions = np.where(np.interp(edges, t, v) > 0, 1.0, -1.0)
    held = decisions[np.clip(np.searchsorted(edges, t, side="right") - 1, 0, edges.size - 1)]
    return t, v, ck, held


def test_edge_split_is_even_without_offset():
    t, v, ck, held = offset_case(0.0)
    assert cdr.edge_split(t, v, ck, held, held, 0.2e-9, UI) == pytest.approx(0.5, abs=0.08)


def test_edge_split_leans_with_the_sign_of_the_offset():
    t, v, ck, held = offset_case(0.1)
    high = cdr.edge_split(t, v, ck, held, held, 0.2e-9, UI)
    t, v, ck, held = offset_case(-0.1)
    low = cdr.edge_split(t, v, ck, held, held, 0.2e-9, UI)
    assert high > 0.9 and low < 0.1


def test_edge_split_needs_transitions():
    t = np.arange(0, 2e-9, 1e-12)
    flat = np.full(t.size, 0.3)
    with pytest.raises(ValueError):
        cdr.edge_split(t, flat, clock(t, 2 * UI, 0.0), flat, flat, 0.0, UI)


# LOCK

def test_lock_found_where_the_phase_settles():
    phase = np.concatenate([(np.arange(200) * 0.013) % 1 - 0.5, np.full(300, 0.02)])
    assert cdr.lock_index(phase, window=16, tolerance=0.1, hold=64) == pytest.approx(200, abs=16)


def test_lock_allows_a_static_offset_with_jitter():
    jitter = np.where(np.arange(400) % 3 == 0, 0.08, -0.04)
    assert cdr.lock_index(-0.17 + jitter, window=16, tolerance=0.1, hold=64) == 15


def test_slipping_clock_never_locks_although_its_mean_passes_zero():
    phase = (np.arange(600) * 0.013) % 1 - 0.5
    assert cdr.lock_index(phase, window=16, tolerance=0.15, hold=64) is None


def test_lock_skips_bits_without_transitions():
    phase = np.full(400, np.nan)
    phase[::2] = 0.01
    phase[:100:2] = (np.arange(50) * 0.05) % 1 - 0.5
    assert cdr.lock_index(phase, window=8, tolerance=0.1, hold=64) == pytest.approx(100, abs=16)


def test_lock_needs_the_whole_hold():
    slipping = (np.arange(50) * 0.05) % 1 - 0.5
    phase = np.concatenate([slipping, np.full(40, 0.0), slipping])
    assert cdr.lock_index(phase, window=4, tolerance=0.1, hold=40) == 50
    assert cdr.lock_index(phase, window=4, tolerance=0.1, hold=64) is None


def test_lock_refuses_a_window_of_one():
    with pytest.raises(ValueError):
        cdr.lock_index([0.0] * 100, window=1, tolerance=0.1, hold=8)


@pytest.mark.parametrize("phase", [[], [[0.1, 0.2]]])
def test_lock_refuses_garbled_input(phase):
    with pytest.raises(ValueError):
        cdr.lock_index(phase, window=4, tolerance=0.1, hold=8)


def test_lock_refuses_a_zero_tolerance():
    with pytest.raises(ValueError):
        cdr.lock_index([0.0] * 100, window=4, tolerance=0.0, hold=8)


def test_arrival_is_the_first_crossing_after_the_idle_time():
    t, v = square([0, 0, 0, 0, 1, 1, 0, 1], delay=5e-12)
    assert cdr.arrival(t, v, 1e-12) == pytest.approx(4 * UI + 5e-12, abs=0.2e-12)
    assert cdr.arrival(t, v, 4.5 * UI) == pytest.approx(6 * UI + 5e-12, abs=0.2e-12)


def test_arrival_needs_a_crossing():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        cdr.arrival(t, np.full(t.size, -0.3), 0.0)


# SAME-BIT COMPARISON

def latch_case(delay, offset, seed=5, count=400, reference_offset=0.0):
    """Edge latches that sample delay after each Q crossing and decide with an offset (volts, favouring ones)."""
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, count)
    t, v = square(bits, rise=20e-12, jitter=rng.uniform(-6e-12, 6e-12, count))
    ck = clock(t, 2 * UI, 0.0)
    outputs = []
    for direction in (1, -1):
        instants = cdr.measure.crossings(t, ck, 0.0, direction)
        decisions = np.interp(instants + delay, t, v) + offset > 0
        held = np.where(decisions, 0.3, -0.3)[np.clip(np.searchsorted(instants, t, side="right") - 1, 0, instants.size - 1)]
        outputs.append(held)
    return t, v + reference_offset, ck, outputs


def test_threshold_sits_in_the_gap():
    assert cdr.threshold([-3e-12, -1e-12, 2e-12, 5e-12], [True, True, False, False]) == pytest.approx(0.5e-12)
    assert cdr.threshold([5e-12, 2e-12, -1e-12, -3e-12], [False, False, True, True]) == pytest.approx(0.5e-12)


def test_threshold_takes_the_fewest_misfits():
    assert cdr.threshold([-3e-12, -1e-12, 2e-12, 5e-12, 8e-12], [True, True, False, True, False]) == pytest.approx(
        0.5e-12, abs=3.1e-12)
    assert cdr.threshold([1e-12, 2e-12, 3e-12], [True, True, True]) > 3e-12


def test_threshold_refuses_empty_input():
    with pytest.raises(ValueError):
        cdr.threshold([], [])
    with pytest.raises(ValueError):
        cdr.threshold([1e-12, 2e-12], [True])


def test_same_bit_finds_the_aperture_and_no_lean_without_offset():
    t, v, ck, (e0, e1) = latch_case(4e-12, 0.0)
    for direction, output in ((1, e0), (-1, e1)):
        result = cdr.same_bit(t, v, cdr.edge_decisions(t, ck, output, direction, 0.3e-9, t[-1], UI), UI)
        assert result.aperture == pytest.approx(4e-12, abs=0.6e-12)
        assert abs(result.skew) < 0.6e-12
        assert result.same_way == 0 and result.rising > 30 and result.falling > 30


@pytest.mark.parametrize("offset, sign", [(0.04, 1), (-0.04, -1)])
def test_same_bit_leans_both_ways_with_an_offset(offset, sign):
    # 40 mV on a 30 mV/ps edge moves each threshold by 1.33 ps, each lean by several transitions
    t, v, ck, (e0, _) = latch_case(4e-12, offset)
    result = cdr.same_bit(t, v, cdr.edge_decisions(t, ck, e0, 1, 0.3e-9, t[-1], UI), UI)
    assert result.skew == pytest.approx(sign * 0.04 / 30e9, abs=0.6e-12)
    assert np.sign(result.rising_lean) == sign and np.sign(result.falling_lean) == sign
    assert result.same_way >= 3


def test_same_bit_at_the_clock_crossing_leans_opposite_ways():
    t, v, ck, (e0, _) = latch_case(4e-12, 0.0)
    result = cdr.same_bit(t, v, cdr.edge_decisions(t, ck, e0, 1, 0.3e-9, t[-1], UI), UI, aperture=0.0)
    assert result.rising_lean > 3 and result.falling_lean < -3 and result.same_way == 0


def test_same_bit_against_a_reference_with_an_offset():
    t, v, ck, (e0, _) = latch_case(4e-12, 0.0)
    samples = cdr.edge_decisions(t, ck, e0, 1, 0.3e-9, t[-1], UI)
    lowered = cdr.same_bit(t, v, samples, UI, reference=lambda times: np.interp(times, t, v) - 0.04)
    raised = cdr.same_bit(t, v, samples, UI, reference=lambda times: np.interp(times, t, v) + 0.04)
    assert lowered.rising_lean > 0 and lowered.falling_lean > 0
    assert raised.rising_lean < 0 and raised.falling_lean < 0


def test_same_bit_refuses_a_reference_without_values():
    t, v, ck, (e0, _) = latch_case(4e-12, 0.0)
    samples = cdr.edge_decisions(t, ck, e0, 1, 0.3e-9, t[-1], UI)
    with pytest.raises(ValueError):
        cdr.same_bit(t, v, samples, UI, reference=lambda times: np.full(times.size, np.nan))
    with pytest.raises(ValueError):
        cdr.same_bit(t, v, samples, UI, reference=lambda times: np.zeros(3))


def test_same_bit_needs_transitions():
    t = np.arange(0, 3e-9, 1e-12)
    flat = np.full(t.size, 0.3)
    samples = cdr.edge_decisions(t, clock(t, 2 * UI, 0.0), flat, 1, 0.0, t[-1], UI)
    with pytest.raises(ValueError):
        cdr.same_bit(t, flat, samples, UI)
    with pytest.raises(ValueError):
        cdr.same_bit(t, flat, cdr.EdgeSamples(samples.instants, samples.decisions[:-1]), UI)


def test_same_way_takes_the_lesser_lean():
    assert cdr.SameBit(60, 60, 5, 2, 9, 0.0, 0.0).same_way == 2
    assert cdr.SameBit(60, 60, 2, 5, 9, 0.0, 0.0).same_way == 2
    assert cdr.SameBit(60, 60, -2, -5, 9, 0.0, 0.0).same_way == 2
    assert cdr.SameBit(60, 60, 5, -2, 9, 0.0, 0.0).same_way == 0


def test_crossing_slope_of_a_known_edge():
    t, v = square([0, 1, 0, 1, 1, 0] * 5, rise=20e-12)
    assert cdr.crossing_slope(t, v, 0.0, t[-1]) == pytest.approx(0.6 / 20e-12, rel=0.02)
    with pytest.raises(ValueError):
        cdr.crossing_slope(t, np.full(t.size, 0.2), 0.0, t[-1])


# DECIMATOR CLOCK

def stepped(t, changes):
    """A waveform that changes sign at each of the times given."""
    return np.where(np.searchsorted(np.sort(changes), t) % 2 == 0, -0.3, 0.3)


def test_capture_margin_from_the_changes_either_side():
    t = np.arange(0, 6e-9, 0.5e-12)
    capture = clock(t, 1e-9, 0.1e-9)
    early = stepped(t, np.arange(0.02e-9, 6e-9, 0.125e-9))      # 80 ps before each capture
    late = stepped(t, np.arange(0.13e-9, 6e-9, 0.25e-9))        # 30 ps after
    margin = cdr.capture_margin(t, capture, [early, late], 0.5e-9, 5.5e-9, 0.125e-9)
    assert margin.before == pytest.approx(80e-12, abs=1e-12)
    assert margin.after == pytest.approx(30e-12, abs=1e-12)
    swapped = cdr.capture_margin(t, capture, [late, early], 0.5e-9, 5.5e-9, 0.125e-9)
    assert (swapped.before, swapped.after) == (margin.before, margin.after)


def test_capture_margin_needs_edges_and_changes():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(ValueError):
        cdr.capture_margin(t, clock(t, 1e-9, 0.1e-9), [np.full(t.size, 0.3)], 0.2e-9, 2.8e-9, 0.125e-9)
    with pytest.raises(ValueError):
        cdr.capture_margin(t, np.full(t.size, -1.0), [stepped(t, [1e-9])], 0.2e-9, 2.8e-9, 0.125e-9)


def test_delay_after_a_falling_reference():
    t = np.arange(0, 4e-9, 0.5e-12)
    reference = clock(t, 0.125e-9, 0.0)              # falls at 62.5 ps + n 125 ps
    late = clock(t, 1e-9, 0.0625e-9 + 0.076e-9)
    assert cdr.delay_after(t, reference, late, 0.5e-9, 3.9e-9, -1, 1, 0.125e-9) == pytest.approx(76e-12, abs=1e-12)
    later = clock(t, 1e-9, 0.0625e-9 + 0.110e-9)
    assert cdr.delay_after(t, reference, later, 0.5e-9, 3.9e-9, -1, 1, 0.125e-9) == pytest.approx(110e-12, abs=1e-12)


def test_own_frequency_takes_out_the_detector():
    # held late, ipp - ipn falls by 0.3 V and the ring gains 60 MHz: -200 MHz/V
    assert cdr.own_frequency(8e9, -0.03, 0.0, -200e6) == pytest.approx(8e9 - 6e6)
    assert cdr.own_frequency(8e9, 0.03, 0.0, -200e6) == pytest.approx(8e9 + 6e6)
    assert cdr.own_frequency(8e9, 0.01, 0.01, -200e6) == pytest.approx(8e9)


def test_own_frequency_refuses_bad_input():
    with pytest.raises(ValueError):
        cdr.own_frequency(8e9, float("nan"), 0.0, -200e6)
    with pytest.raises(ValueError):
        cdr.own_frequency(8e9, 0.01, 0.0, 0.0)


def test_lock_with_a_wide_crossing_spread():
    rng = np.random.default_rng(7)
    spread = -0.2 + rng.normal(0, 0.15, 400)
    assert cdr.lock_index(spread, window=32, tolerance=0.1, hold=64) is None
    assert cdr.lock_index(spread, window=32, tolerance=0.1, hold=64, spread=0.2) == pytest.approx(31, abs=40)


def test_fast_slip_fails_the_spread():
    phase = (np.arange(600) * 0.37) % 1 - 0.5
    assert cdr.lock_index(phase, window=32, tolerance=0.1, hold=64, spread=0.2) is None
