import numpy as np
import pytest

from athwart import detector

UI = 62.5e-12


# PHASES


def test_circular_median_of_plain_phases():
    times = np.array([3, 7, 12, 20]) * UI + np.array([0.1, 0.2, 0.3, 0.25]) * UI
    assert detector.circular_median(times, UI) == pytest.approx(0.225 * UI)


def test_circular_median_across_the_wrap():
    times = np.array([5, 9, 14]) * UI + np.array([0.96, 0.02, 0.08]) * UI
    assert detector.circular_median(times, UI) == pytest.approx(0.02 * UI)


@pytest.mark.parametrize("times", [[], [np.nan], [[1e-12, 2e-12]]])
def test_circular_median_bad_input_raises(times):
    with pytest.raises(ValueError):
        detector.circular_median(times, UI)


def test_circular_median_bad_ui_raises():
    with pytest.raises(ValueError):
        detector.circular_median([1e-12], 0.0)


def test_wrap():
    assert detector.wrap(0.7) == pytest.approx(-0.3)
    assert detector.wrap(-0.6) == pytest.approx(0.4)
    assert detector.wrap(0.2) == pytest.approx(0.2)


# AVERAGES


def test_window_mean_of_a_ramp():
    t = np.array([0.0, 0.5, 2.0])
    assert detector.window_mean(t, t, 0.0, 2.0) == pytest.approx(1.0)
    assert detector.window_mean(t, t, 0.25, 1.75) == pytest.approx(1.0)
    assert detector.window_mean(t, 3 - t, 0.0, 1.0) == pytest.approx(2.5)


@pytest.mark.parametrize("start, stop", [(-0.1, 1.0), (0.5, 2.1), (1.0, 1.0)])
def test_window_mean_outside_raises(start, stop):
    with pytest.raises(ValueError):
        detector.window_mean([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], start, stop)


def test_window_mean_garbled_raises():
    with pytest.raises(ValueError):
        detector.window_mean([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 1.0)
    with pytest.raises(ValueError):
        detector.window_mean([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.0, 1.0)


# ZERO AND GAIN


def test_zero_of_a_line():
    phases = np.linspace(-0.3, 0.3, 7)
    offset, slope = detector.zero(phases, 2e-4 * (phases - 0.07))
    assert offset == pytest.approx(0.07)
    assert slope == pytest.approx(2e-4)


def test_zero_interpolates_between_bracketing_steps():
    offset, slope = detector.zero([-0.2, -0.1, 0.1, 0.2], [-3.0, -1.0, 3.0, 4.0])
    assert offset == pytest.approx(-0.05)
    assert slope == pytest.approx(20.0)


def test_gain_is_fitted_near_the_zero_only():
    phases = np.linspace(-0.3, 0.3, 61)
    outputs = np.clip(1e-3 * (phases - 0.02) / 0.05, -1e-3, 1e-3)
    offset, slope = detector.zero(phases, outputs)
    assert offset == pytest.approx(0.02)
    assert slope == pytest.approx(0.02, rel=1e-6)
    offset, slope = detector.zero(phases, outputs, reach=0.2)
    assert slope < 0.01


def test_zero_ignores_a_falling_zero():
    offset, slope = detector.zero([-0.4, -0.2, 0.0, 0.2, 0.4], [1.0, -1.0, -0.5, 0.5, 1.0])
    assert offset == pytest.approx(0.1)
    assert slope == pytest.approx(5.0)
    offset, slope = detector.zero([-0.4, -0.2, 0.0, 0.2, 0.4], [1.0, -1.0, -0.5, 0.5, 1.0], reach=0.15)
    assert slope == pytest.approx(5.0)


def test_zero_takes_the_rising_zero_nearest_phase_zero():
    phases = [-0.45, -0.35, -0.05, 0.05, 0.35, 0.45]
    offset, _ = detector.zero(phases, [-1.0, 1.0, -1.0, 1.0, -1.0, 1.0])
    assert offset == pytest.approx(0.0)
    offset, _ = detector.zero(phases[:2] + phases[4:], [-1.0, 3.0, -1.0, 3.0])
    assert offset == pytest.approx(0.375)


def test_zero_of_a_reversed_detector_raises():
    phases = np.linspace(-0.3, 0.3, 7)
    with pytest.raises(ValueError):
        detector.zero(phases, -(phases - 0.05))


@pytest.mark.parametrize("phases, outputs", [([0.1, -0.1], [-1.0, 1.0]), ([0.0], [1.0]), ([0.0, 0.1], [1.0]),
                                             ([0.0, 0.1], [-1.0, np.nan]), ([0.0, 0.0], [-1.0, 1.0])])
def test_zero_garbled_raises(phases, outputs):
    with pytest.raises(ValueError):
        detector.zero(phases, outputs)


def test_worst_in_both_orders():
    assert detector.worst([0.01, -0.03]) == pytest.approx(-0.03)
    assert detector.worst([-0.03, 0.01]) == pytest.approx(-0.03)
    assert detector.worst([0.02, -0.005]) == pytest.approx(0.02)
    assert detector.worst([-0.005, 0.02]) == pytest.approx(0.02)
    with pytest.raises(ValueError):
        detector.worst([])


# EDGE VOTES AND APERTURE


def latch_run(tau, clock_offset):
    """Data, a clock crossing once a UI and the held outputs of the latches sampling tau after its rising and falling crossings."""
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1] * 6)
    jitter = 4e-12 * np.sin(np.arange(bits.size) * 1.3)
    t = np.arange(0, bits.size * UI, 0.25e-12)
    boundary = np.arange(bits.size) * UI + jitter
    changes = np.nonzero(np.diff(bits))[0] + 1
    times = np.concatenate([[0.0], np.ravel([[boundary[k] - 1e-12, boundary[k] + 1e-12] for k in changes]), [t[-1]]])
    levels = np.concatenate([[bits[0]], np.ravel([[bits[k - 1], bits[k]] for k in changes]), [bits[-1]]])
    data = np.interp(t, times, 0.2 * levels - 0.1)
    clock = np.sin(np.pi * (t - clock_offset) / UI)
    held = {1: np.zeros_like(t), -1: np.zeros_like(t)}
    for k in range(1, bits.size):
        edge = k * UI + clock_offset
        direction = 1 if k % 2 == 0 else -1
        held[direction][t >= edge + 0.3 * UI] = np.interp(edge + tau, t, data)
    return t, data, clock, held


def test_votes_and_aperture_recover_the_sampling_instant():
    for tau in (3e-12, 8e-12):
        t, data, clock, held = latch_run(tau, clock_offset=-6e-12)
        after = []
        late = []
        for direction in (1, -1):
            a, v = detector.votes(t, data, clock, held[direction], 2 * UI, t[-1] - 2 * UI, UI, direction)
            after.append(a)
            late.append(v)
        after, late = np.concatenate(after), np.concatenate(late)
        assert after.size > 20
        assert np.all(late == (after < tau))
        assert late.any() and not late.all()
        assert detector.aperture(after, late) == pytest.approx(tau, abs=2.5e-12)


def test_votes_read_late_and_early_the_right_way_round():
    t, data, clock, held = latch_run(0.0, clock_offset=-10e-12)
    after, late = detector.votes(t, data, clock, held[-1], 2 * UI, t[-1] - 2 * UI, UI, -1)
    assert after.size > 10 and np.all(after > 0) and not late.any()
    t, data, clock, held = latch_run(0.0, clock_offset=+10e-12)
    after, late = detector.votes(t, data, clock, held[-1], 2 * UI, t[-1] - 2 * UI, UI, -1)
    assert after.size > 10 and np.all(after < 0) and late.all()


def test_votes_past_the_waveform_raise():
    t, data, clock, held = latch_run(0.0, clock_offset=0.1e-12)
    with pytest.raises(ValueError):
        detector.votes(t, data, clock, held[-1], 2 * UI, t[-1], UI, -1)


def test_aperture_is_the_threshold_in_any_order():
    after = np.linspace(-20e-12, 20e-12, 41)
    late = after < 5.5e-12
    assert detector.aperture(after, late) == pytest.approx(5.5e-12, abs=0.6e-12)
    order = np.random.default_rng(3).permutation(after.size)
    assert detector.aperture(after[order], late[order]) == pytest.approx(5.5e-12, abs=0.6e-12)


def test_aperture_tolerates_a_few_misfits():
    after = np.linspace(-20e-12, 20e-12, 41)
    late = after < -4.5e-12
    late[[2, 30]] = ~late[[2, 30]]
    assert detector.aperture(after, late) == pytest.approx(-4.5e-12, abs=0.6e-12)


@pytest.mark.parametrize("after, late", [([1e-12, 2e-12], [True, True]), ([1e-12, 2e-12], [False, False]),
                                         ([1e-12], [True]), ([1e-12, 2e-12], [True]), ([np.nan, 1e-12], [True, False])])
def test_aperture_garbled_raises(after, late):
    with pytest.raises(ValueError):
        detector.aperture(after, late)


def test_sampling_instant_in_the_middle_of_the_gap():
    after = np.array([-3.0, -2.0, 1.0, 2.0]) * 1e-12
    late = np.array([True, True, False, False])
    assert detector.sampling_instant(after, late) == pytest.approx(-0.5e-12)
    assert detector.sampling_instant(after[::-1], late[::-1]) == pytest.approx(-0.5e-12)


def test_sampling_instant_in_the_middle_of_the_overlap():
    # late votes reach past the earliest early one, as on PRBS at ss_hot
    after = np.array([-6.0, -1.0, 3.0, -4.0, 0.0, 7.0]) * 1e-12
    late = np.array([True, True, True, False, False, False])
    assert detector.sampling_instant(after, late) == pytest.approx(-0.5e-12)
    order = np.random.default_rng(5).permutation(after.size)
    assert detector.sampling_instant(after[order], late[order]) == pytest.approx(-0.5e-12)
    assert detector.sampling_instant(after, ~late) == pytest.approx(0.5e-12)


def test_sampling_instant_holds_when_a_sweep_sees_fewer_crossings():
    rng = np.random.default_rng(7)
    instants = rng.uniform(-9e-12, -6e-12, 400)
    after = rng.uniform(-30e-12, 30e-12, 400)
    late = after < instants
    whole = detector.sampling_instant(after, late)
    near = np.abs(after + 7.5e-12) < 8e-12
    assert detector.sampling_instant(after[near], late[near]) == pytest.approx(whole, abs=0.3e-12)
    assert whole == pytest.approx(-7.5e-12, abs=0.3e-12)


def test_sampling_instant_recovers_a_latch():
    t, data, clock, held = latch_run(8e-12, clock_offset=-6e-12)
    after, late = detector.votes(t, data, clock, held[1], 2 * UI, t[-1] - 2 * UI, UI, 1)
    assert detector.sampling_instant(after, late) == pytest.approx(8e-12, abs=2.5e-12)


@pytest.mark.parametrize("after, late", [([1e-12, 2e-12], [True, True]), ([1e-12, 2e-12], [False, False]),
                                         ([1e-12], [True]), ([1e-12, 2e-12], [True]), ([np.nan, 1e-12], [True, False])])
def test_sampling_instant_garbled_raises(after, late):
    with pytest.raises(ValueError):
        detector.sampling_instant(after, late)


def test_slave_delay_from_its_own_clock_edges():
    t = np.arange(0, 2e-9, 0.25e-12)
    clock = np.sin(np.pi * t / UI)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1] * 2)
    held = np.zeros_like(t)
    for k, bit in enumerate(bits):
        held[t >= 2 * k * UI + 20e-12] = 1.0 if bit else -1.0
    held = held + 1e-3 * np.sin(t / 7e-12)
    assert detector.slave_delay(t, held, clock, 1, 10e-12) == pytest.approx(20e-12, abs=0.3e-12)
    assert detector.slave_delay(t, held, clock, -1, 10e-12) == pytest.approx(UI + 20e-12, abs=0.3e-12)


def test_slave_delay_with_no_change_raises():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        detector.slave_delay(t, np.ones_like(t), np.sin(np.pi * t / UI), 1, 0.0)


# PATTERNS AND CLOCKS


def run_lengths(pattern):
    changes = np.nonzero(np.diff(pattern))[0]
    return np.diff(np.concatenate([[-1], changes, [pattern.size - 1]]))


def test_sparse_pattern_runs():
    pattern = detector.sparse_pattern()
    runs = run_lengths(pattern)
    assert pattern.size == 104 and runs.size == 16
    assert sorted(runs[0::2].tolist()) == list(range(3, 11))
    assert sorted(runs[1::2].tolist()) == list(range(3, 11))
    assert pattern[0] == 0 and pattern[-1] == 1
    assert np.array_equal(pattern, detector.sparse_pattern())


def test_sparse_pattern_repeats_with_runs_of_3_to_10():
    runs = run_lengths(np.tile(detector.sparse_pattern(), 3))
    assert runs.min() == 3 and runs.max() == 10


# WHOLE PERIODS


def test_whole_periods_keeps_exactly_the_periods():
    times = np.arange(0.5, 20.0, 1.0)
    kept = detector.whole_periods(times, 3.0, 4.0, 2)
    assert kept.tolist() == [3.5, 4.5, 5.5, 6.5, 7.5, 8.5, 9.5, 10.5]


def test_whole_periods_centres_the_median_of_two_clusters():
    # half of every period's crossings early, half late, as PRBS7 after the front end
    period = 8 * UI
    phases = np.array([0.05, 0.28, 0.07, 0.26, 0.09, 0.30, 0.04, 0.24]) * UI
    times = np.concatenate([k * period + np.arange(8) * UI + phases for k in range(4)])
    kept = detector.whole_periods(times, 0.0, period, 3)
    assert detector.circular_median(kept, UI) == pytest.approx(0.165 * UI)
    part = times[times < 2.6 * period]
    assert detector.circular_median(part, UI) != pytest.approx(0.165 * UI, abs=0.01 * UI)


def test_whole_periods_garbled_raises():
    with pytest.raises(ValueError):
        detector.whole_periods([1.0, 2.0], 0.0, 1.0, 0)
    with pytest.raises(ValueError):
        detector.whole_periods([1.0, 2.0], 0.0, 0.0, 2)
    with pytest.raises(ValueError):
        detector.whole_periods([5.0], 0.0, 1.0, 2)


def test_sweep_repeats_the_pattern():
    pattern = np.array([0, 1, 1, 0, 1], dtype=np.uint8)
    bits, first, drift = detector.sweep(pattern, 0.5, 4, lead=10)
    assert first == 10
    assert drift == pytest.approx(0.5 / 20)
    assert bits.size >= 10 + 20
    assert np.array_equal(bits[:15], np.tile(pattern, 3))
    with pytest.raises(ValueError):
        detector.sweep(pattern, 0.5, 0)


def rising_edges(lines, start, stop):
    """Rising crossings of a SIN leg pair's differential in start..stop."""
    def leg(line):
        words = line.split("SIN(")[1].rstrip(")").split()
        middle, amplitude, frequency, _, _, degrees = (float(word) for word in words)
        return lambda t: middle + amplitude * np.sin(2 * np.pi * frequency * t + np.radians(degrees))
    positive, negative = leg(lines[0]), leg(lines[1])
    t = np.arange(start, stop, 0.01e-12)
    return detector.measure.crossings(t, positive(t) - negative(t), 0.0, 1)


def test_clock_sources_put_the_edge_where_asked():
    lines = detector.clock_sources("ri", "rip", "rin", 2.5, 130e-12, 0.0, False)
    assert "rip" in lines[2] and "rin" in lines[3]
    edges = rising_edges(lines, 100e-12, 400e-12)
    assert edges[0] == pytest.approx(130e-12, abs=0.05e-12)
    assert np.diff(edges) == pytest.approx(2 * UI, abs=0.05e-12)
    quadrature = rising_edges(detector.clock_sources("rq", "rqp", "rqn", 2.5, 130e-12, 0.0, True), 100e-12, 400e-12)
    assert quadrature[0] == pytest.approx(130e-12 + UI / 2, abs=0.05e-12)


def test_clock_sources_drift_later():
    lines = detector.clock_sources("ri", "rip", "rin", 2.5, 130e-12, 0.01, False)
    edges = rising_edges(lines, 100e-12, 1000e-12)
    assert np.diff(edges) == pytest.approx(2 * UI * 1.01, abs=0.05e-12)
    assert edges[0] == pytest.approx(130e-12, abs=0.05e-12)


# SIMULATION INPUTS


def test_common_mode_without_a_kit_fails(tmp_path):
    with pytest.raises(RuntimeError):
        detector.common_mode(tmp_path, tmp_path / "no_header.spice", tmp_path / "no_netlist.spice")


# DETECTOR RESPONSE

def slave_outputs(count=200, seed=3, step=0.5e-12):
    """Slave outputs of random bits, the D slaves on one clock phase and the E slaves half a UI later."""
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, count * UI, step)
    outputs = {}
    for name, shift in (("d0", 0.0), ("d1", 1.0), ("e0", 0.5), ("e1", 1.5)):
        bits = rng.integers(0, 2, count) * 2 - 1
        index = np.clip(((t - shift * UI) // (2 * UI)).astype(int), 0, count - 1)
        outputs[name] = 0.2 * bits[index]
    vote = (np.sign(outputs["e0"]) - np.sign(outputs["e1"])) * (np.sign(outputs["d1"]) - np.sign(outputs["d0"])) / 4
    return t, outputs, vote


def test_response_delay_finds_a_known_lag():
    t, outputs, vote = slave_outputs()
    for lag in (10e-12, 37e-12):
        current = 1e-3 * np.interp(t - lag, t, vote) + 2e-4
        assert detector.response_delay(t, outputs, current, 4 * UI) == pytest.approx(lag, abs=0.5e-12)


def test_response_delay_refuses_a_reversed_or_missing_detector():
    t, outputs, vote = slave_outputs()
    current = -1e-3 * np.interp(t - 10e-12, t, vote)
    with pytest.raises(ValueError):
        detector.response_delay(t, outputs, current, 4 * UI)
    with pytest.raises(ValueError):
        detector.response_delay(t, {name: outputs[name] for name in ("d0", "e0", "d1")}, current, 4 * UI)
    with pytest.raises(ValueError):
        detector.response_delay(t, outputs, current[:-1], 4 * UI)
    with pytest.raises(ValueError):
        detector.response_delay(t, outputs, np.where(t > 50 * UI, np.nan, current), 4 * UI)


def test_vote_latency_adds_the_half_ui_slave_and_detector():
    assert detector.vote_latency(25e-12, -0.14, 12.5e-12) == pytest.approx(0.5 + 0.4 + 0.14 + 0.2)
    assert detector.vote_latency(25e-12, 0.1, 0.0) == pytest.approx(0.8)
    for arguments in ((0.0, 0.0, 1e-12), (25e-12, np.nan, 1e-12), (25e-12, 0.0, -1e-12), (5e-12, 0.5, 0.0)):
        with pytest.raises(ValueError):
            detector.vote_latency(*arguments)


def test_plateau_zero_sits_midway_between_unequal_plateaus():
    phases = np.linspace(-0.2, 0.2, 41)
    ramp = np.clip((phases - 0.02) / 0.1, -1, 1)
    for early, late in ((0.3, 0.1), (0.1, 0.3)):
        outputs = (early + late) / 2 * ramp + (late - early) / 2
        offset, gain, middle = detector.plateau_zero(phases, outputs)
        assert offset == pytest.approx(0.02, abs=1e-9)
        assert middle == pytest.approx((late - early) / 2)
        assert gain == pytest.approx((early + late) / 2 / 0.1)
        assert detector.zero(phases, outputs)[0] != pytest.approx(0.02, abs=0.005)
    with pytest.raises(ValueError):
        detector.plateau_zero(phases, -np.clip(phases / 0.1, -1, 1))
    with pytest.raises(ValueError):
        detector.plateau_zero(phases, np.where(phases > 0, np.nan, -1.0))


def test_short_pattern_is_one_period_of_prbs5():
    pattern = detector.short_pattern()
    assert pattern.size == 31 and pattern.sum() == 16
    windows = {tuple(np.roll(pattern, -shift)[:5]) for shift in range(31)}
    assert len(windows) == 31 and (0, 0, 0, 0, 0) not in windows


# DETECTOR INPUT TIMING

def detector_inputs(switch, period=2 * UI, count=120, seed=5, step=0.25e-12, drift=0.0):
    """I clock and detector inputs of random bits, each switching switch[name] s after I rises.

    The followers d0 and d1 swing between 1.9 and 2.2 V, the edge inputs are differential.
    """
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, count * period, step)
    phase = t / (period * (1 + drift))
    clock = np.sin(2 * np.pi * phase)
    inputs = {}
    for name, delay in switch.items():
        bits = rng.integers(0, 2, count + 1)
        index = np.floor(phase - delay / period).astype(int) + 1
        level = bits[np.clip(index, 0, count)].astype(float)
        edges = np.abs(np.diff(level, prepend=level[0])) > 0
        wave = np.convolve(level, np.ones(9) / 9, mode="same")
        wave[:9], wave[-9:] = level[:9], level[-9:]
        inputs[name] = 1.9 + 0.3 * wave if name.startswith("d") else 0.3 * (wave - 0.5)
        assert edges.any()
    return t, clock, inputs


SWITCH = {"d0": 35e-12, "e0": 61e-12, "d1": 98e-12, "e1": 122e-12}


def test_input_times_of_known_switching():
    t, clock, inputs = detector_inputs(SWITCH)
    times, period = detector.input_times(t, inputs, clock, 4 * UI, single=("d0", "d1"))
    assert period == pytest.approx(2 * UI, rel=1e-4)
    for name, delay in SWITCH.items():
        assert times[name] == pytest.approx(delay, abs=0.3e-12)


def test_input_times_across_the_wrap_and_with_drift():
    switch = dict(SWITCH, e1=128e-12)
    t, clock, inputs = detector_inputs(switch, drift=1e-3)
    times, _ = detector.input_times(t, inputs, clock, 4 * UI, single=("d0", "d1"))
    assert times["e1"] == pytest.approx(128e-12 - 2 * UI, abs=0.5e-12)
    gaps = detector.input_gaps(times, 2 * UI)
    assert gaps["e1-d0"] == pytest.approx(35e-12 + 2 * UI - 128e-12, abs=0.5e-12)
    assert gaps["d1-e1"] == pytest.approx(30e-12, abs=0.5e-12)


def test_input_times_refuse_a_stuck_or_garbled_input():
    t, clock, inputs = detector_inputs(SWITCH)
    with pytest.raises(ValueError):
        detector.input_times(t, dict(inputs, e0=np.full(t.size, 0.15)), clock, 4 * UI, single=("d0", "d1"))
    with pytest.raises(ValueError):
        detector.input_times(t, dict(inputs, d0=np.full(t.size, 2.2)), clock, 4 * UI, single=("d0", "d1"))
    with pytest.raises(ValueError):
        detector.input_times(t, dict(inputs, d1=inputs["d1"][:-1]), clock, 4 * UI, single=("d0", "d1"))
    with pytest.raises(ValueError):
        detector.input_times(t, inputs, np.ones(t.size), 4 * UI, single=("d0", "d1"))


def test_input_gaps_in_order_and_reversed():
    gaps = detector.input_gaps(SWITCH, 2 * UI)
    assert list(gaps) == ["d0-e0", "e0-d1", "d1-e1", "e1-d0"]
    assert [gaps[pair] for pair in gaps] == pytest.approx([26e-12, 37e-12, 24e-12, 38e-12])
    assert sum(gaps.values()) == pytest.approx(2 * UI)
    swapped = detector.input_gaps(dict(SWITCH, e0=SWITCH["e1"], e1=SWITCH["e0"]), 2 * UI)
    assert swapped["d0-e0"] == pytest.approx(87e-12)
    with pytest.raises(ValueError):
        detector.input_gaps({name: SWITCH[name] for name in ("d0", "e0", "d1")}, 2 * UI)
    with pytest.raises(ValueError):
        detector.input_gaps(SWITCH, 0.0)


# BENCH LOADS

def fake_side(key):
    """One input a side in F: data inputs 6 fF a unit, clocks 8 fF a unit, the divider 20 fF."""
    if isinstance(key, tuple):
        return {"data": 6e-15, "clock": 8e-15}[key[0]] * key[1]
    return {"divider": 20e-15}[key]


def test_load_sums_count_every_input():
    loaded = detector.load_sums(fake_side)
    assert loaded["d0p"] == loaded["d1n"] == pytest.approx(2 * 12e-15)
    assert loaded["e0p"] == loaded["e1n"] == pytest.approx(12e-15)
    assert loaded["cip"] == loaded["cin"] == pytest.approx(2 * 8e-15 + 2 * 16e-15 + 20e-15)
    assert not {"cqp", "cqn", "lip", "lin"} & set(loaded)


def test_load_sums_follow_each_input_apart():
    doubled = detector.load_sums(lambda key: 2 * fake_side(key) if key == "divider" else fake_side(key))
    plain = detector.load_sums(fake_side)
    assert doubled["cip"] - plain["cip"] == pytest.approx(20e-15)
    assert doubled["d0p"] == plain["d0p"] and doubled["e1p"] == plain["e1p"]


def test_load_inputs_name_every_key_load_sums_takes():
    entries = detector.load_inputs()
    detector.load_sums(lambda key: fake_side(key) if key in entries else 1 / 0)
    assert all(hz in (4e9, 8e9) for _, hz in entries.values())


def test_measure_loads_without_a_kit_fails(tmp_path):
    with pytest.raises((RuntimeError, ValueError)):
        detector.measure_loads(tmp_path, tmp_path / "nokit.spice", tmp_path / "no_netlist.spice")
