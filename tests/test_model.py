import math

import numpy as np
import pytest

from athwart import model

UI = model.UI


def drive(pulse, level, bits):
    """Waveform from a known pulse response, sampled 32 times a UI."""
    return model.linear_waveform(pulse, level, bits)


def known_front(tau=5e-12, delay=0.0, dac=None):
    per_ui = model.PER_UI
    pulse = np.zeros((6, per_ui))
    pulse[1] = 0.2          # the whole bit lands one UI late
    level = np.full(per_ui, -0.1)
    curve = model.Curve([-1.0, 1.0], [-2.0, 2.0])
    dac = dac if dac is not None else [1e-3 * code for code in range(-32, 32)]
    return model.FrontEnd(pulse, level, 0.5, curve, tau, delay, dac)


# PULSE RESPONSE

def test_pulse_response_recovers_a_known_pulse():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 300)
    pulse = np.zeros((8, model.PER_UI))
    pulse[2] = 0.5
    pulse[3] = -0.1
    level = np.full(model.PER_UI, 0.05)
    v = drive(pulse, level, bits)
    t = np.arange(v.size) * UI / model.PER_UI
    found, found_level, rms = model.pulse_response(t, v, bits, taps=8)
    assert found[2, 0] == pytest.approx(0.5, abs=1e-6)
    assert found[3, 5] == pytest.approx(-0.1, abs=1e-6)
    assert found_level[0] == pytest.approx(0.05, abs=1e-6)
    assert rms < 1e-9


def test_pulse_response_refuses_garbled_input():
    with pytest.raises(ValueError):
        model.pulse_response([0, 1e-9], [0.0, 0.1], [0, 2, 1], taps=4)
    with pytest.raises(ValueError):
        model.pulse_response(np.arange(10) * 1e-12, np.ones(10), [0, 1] * 5, taps=8)
    with pytest.raises(ValueError):
        model.pulse_response([0, 2e-9, 1e-9], [0, 0, 0], [0, 1, 0], taps=1)


# CURVE

def test_curve_inverse_and_slope():
    curve = model.Curve([-0.2, 0.0, 0.2], [-0.3, 0.1, 0.3])
    assert curve.inverse(0.1) == pytest.approx(0.0)
    assert curve.slope(-0.1) == pytest.approx(2.0)
    assert curve(5.0) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        curve.inverse(0.5)


def test_curve_refuses_a_falling_or_short_table():
    with pytest.raises(ValueError):
        model.Curve([0.0, 1.0, 2.0], [1.0, 0.0, -1.0])
    with pytest.raises(ValueError):
        model.Curve([0.0], [0.0])
    with pytest.raises(ValueError):
        model.Curve([0.0, 1.0, float("nan")], [0.0, 1.0, 2.0])


# OUTPUT POLE

def test_output_pole_reaches_63_percent_in_tau():
    step = 1e-12
    u = np.concatenate([np.zeros(10), np.ones(200)])
    out = model.output_pole(u, 20e-12, step)
    assert out[9] == 0.0
    assert out[9 + 20] == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_fit_output_pole_finds_tau_and_delay():
    step = UI / model.PER_UI
    t = np.arange(4000) * step
    x = np.sign(np.sin(2 * math.pi * t / (7 * UI)))
    curve = model.Curve([-1, 1], [-1, 1])
    y = np.interp(t - 3e-12, t, model.output_pole(x, 12e-12, step))
    tau, delay, rms = model.fit_output_pole(t, x, y, curve, 1e-9, step)
    assert tau == pytest.approx(12e-12, abs=1e-12)
    assert delay == pytest.approx(3e-12, abs=0.6e-12)


# FRONT END

def test_latch_input_follows_bits_and_offset_sign():
    front = known_front(tau=1e-13)
    bits = [0, 0, 1, 1, 0, 0]
    times = np.array([2.5, 3.5, 4.5]) * UI
    values = front.latch_input(bits, times, 0, 0.0)
    # bit 2 lands in slot 3; level -0.1 + 0.2 = 0.1 at the buffer input, doubled by the curve
    assert values[0] == pytest.approx(-0.2, abs=1e-3)
    assert values[1] == pytest.approx(0.2, abs=1e-3)
    raised = front.latch_input(bits, times, 10, 0.0)
    assert raised[1] - values[1] == pytest.approx(2 * 0.5 * 10e-3, abs=1e-4)
    lowered = front.latch_input(bits, times, 0, -0.02)
    assert lowered[1] - values[1] == pytest.approx(-2 * 0.5 * 0.02, abs=1e-4)


def test_latch_input_refuses_times_outside_the_bits_and_bad_codes():
    front = known_front()
    with pytest.raises(ValueError):
        front.latch_input([0, 1, 0], [10 * UI], 0, 0.0)
    with pytest.raises(ValueError):
        front.latch_input([0, 1, 0], [UI], 32, 0.0)
    with pytest.raises(ValueError):
        front.latch_input([0, 3, 0], [UI], 0, 0.0)


# CROSSINGS

def test_boundary_crossings_measure_time_and_slope():
    step = UI / 32
    bits = np.array([0, 1, 1, 0, 1, 0, 0])
    t = np.arange(0, 7 * UI, step / 4)
    edges = np.array([1.1, 3.0, 3.9, 5.2]) * UI
    v = np.full(t.size, -1.0)
    level = -1.0
    for when, sign in zip(edges, [1, -1, 1, -1]):
        ramp = np.clip((t - when) / (0.4 * UI), -0.5, 0.5) * 2 * sign
        v = v + ramp + sign
    offsets, slopes = model.boundary_crossings(t, v, bits, 0.0)
    assert offsets[1] == pytest.approx(0.1, abs=0.01)
    assert offsets[3] == pytest.approx(0.0, abs=0.01)
    assert offsets[4] == pytest.approx(-0.1, abs=0.01)
    assert offsets[5] == pytest.approx(0.2, abs=0.01)
    assert math.isnan(offsets[2]) and math.isnan(offsets[6])
    assert slopes[1] == pytest.approx(2 / 0.4, rel=0.02)


def test_boundary_crossings_fail_on_a_shut_eye():
    t = np.arange(0, 4 * UI, UI / 32)
    with pytest.raises(ValueError):
        model.boundary_crossings(t, np.full(t.size, -1.0), [0, 1, 0, 0], 0.0)


def test_crossing_table_groups_by_pattern():
    bits = [0, 0, 1, 1, 0, 1, 0, 0, 1]
    offsets = np.full(9, np.nan)
    slopes = np.full(9, np.nan)
    for n in range(1, 9):
        if bits[n] != bits[n - 1]:
            offsets[n] = 0.01 * n
            slopes[n] = 1.0 + n
    # size 3, after 0: oldest, old, new bit
    crossing, slope = model.crossing_table(offsets, slopes, bits, 3, 0, 2.0)
    assert crossing[0b001] == pytest.approx((0.02 + 0.08) / 2)   # bits 0, 0, 1 at n = 2 and n = 8
    assert crossing[0b110] == pytest.approx(0.04)                # 1, 1, 0 at n = 4
    assert crossing[0b010] == pytest.approx(0.06)
    assert slope[0b001] == pytest.approx((3.0 + 9.0) / 2 / 2.0)
    assert math.isnan(crossing[0b000])


def test_crossing_table_fails_on_a_missing_pattern():
    bits = [0, 1, 0, 1, 0, 1]
    offsets = np.array([np.nan, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        model.crossing_table(offsets, np.ones(6), bits, 3, 0, 1.0)


# PEAK DISTORTION AND EYE

def test_peak_distortion_of_a_two_tap_pulse():
    per_ui = model.PER_UI
    pulse = np.zeros((12, per_ui))
    pulse[3] = 0.1
    pulse[4] = 0.02          # post cursor
    level = np.full(per_ui, -0.06)
    front = model.FrontEnd(pulse, level, 1.0, model.Curve([-1, 1], [-1, 1]), 1e-14, 0.0, [0.0] * 64)
    ones, zeros = model.peak_distortion(front, [3.5])
    assert ones[0] == pytest.approx(0.04, abs=1e-3)
    assert zeros[0] == pytest.approx(-0.04, abs=1e-3)
    with pytest.raises(ValueError):
        model.peak_distortion(front, [10.5])


def test_eye_opening_and_inner_eye():
    phases = np.linspace(0, 1, 11)
    ones = np.array([-1, -1, 1, 2, 3, 2, 1, 1, -1, -1, -1.0])
    zeros = -ones
    height, phase, width = model.eye_opening(ones, zeros, phases)
    assert height == pytest.approx(6.0)
    assert phase == pytest.approx(0.4)
    assert width == pytest.approx(0.6)
    assert model.inner_eye([0.3, -0.2, 0.1, -0.25], [1, 0, 1, 0]) == pytest.approx(0.3)
    assert model.inner_eye([0.3, -0.25, 0.1, -0.2], [1, 0, 1, 0]) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        model.inner_eye([0.3, 0.2], [1, 1])


# LOOP

def test_loop_pulls_a_late_clock_back_to_the_crossings():
    loop = model.Loop(8e9, 60e6, -60e6, latency_ui=2)
    crossings = np.where(np.arange(4000) % 2 == 0, 0.0, np.nan)
    crossings[::2] = 0.3
    theta = loop.run(crossings)
    assert np.mean(theta[-1000:]) == pytest.approx(0.3, abs=0.03)


def test_loop_phase_walks_open_and_is_held_closed():
    walk = 0.002
    loop = model.Loop(8e9, 60e6, -60e6, latency_ui=2, ring_walk_ui=walk)
    count = 20000
    theta = loop.run(np.full(count, np.nan), seed=5)
    assert np.std(np.diff(theta)) == pytest.approx(walk, rel=0.03)
    assert abs(theta[-1]) > 10 * walk
    crossings = np.where(np.arange(count) % 2 == 0, 0.0, np.nan)
    held = loop.run(crossings, seed=5)
    assert np.std(held[count // 2:]) < 0.05
    plain = model.Loop(8e9, 60e6, -60e6, latency_ui=2).run(crossings, seed=5)
    assert np.std(held[count // 2:]) > np.std(plain[count // 2:])
    with pytest.raises(ValueError):
        model.Loop(8e9, 60e6, -60e6, latency_ui=2, ring_walk_ui=-0.001)


def test_loop_sign_is_wrong_when_the_step_is_swapped():
    with pytest.raises(ValueError):
        model.Loop(8e9, -60e6, 60e6, latency_ui=2)


def test_supply_jitter_and_dither():
    loop = model.Loop(8e9, 60e6, -60e6, latency_ui=4, kvcc_hz_per_v=-250e6, die_ripple_vpp=0.04, ripple_hz=200e6)
    amplitude = 250e6 * 0.02 / (8e9 * 2 * math.pi * 200e6 * UI)
    assert loop.supply_jitter_uipp() == pytest.approx(2 * amplitude)
    assert loop.dither_ui() == pytest.approx(4 * 60e6 / 8e9)


# BATHTUB

def test_bathtub_of_ideal_crossings_opens_one_ui_less_jitter():
    instants = np.full(1000, 0.5)
    crossings = np.zeros(1000)
    shifts = np.arange(-0.6, 0.6001, 0.001)
    rates = model.bathtub(instants, crossings, 0.02, shifts)
    margin = model.margin_from_bathtub(shifts, rates)
    expected = 1.0 - 2 * model.q_inverse(1e-12) * 0.02
    assert margin == pytest.approx(expected, abs=0.005)


def test_margin_takes_the_nearer_edge_in_both_orders():
    shifts = np.linspace(-0.5, 0.5, 101)
    early = np.where(shifts < -0.3, 1e-3, 1e-15)
    late = np.where(shifts > 0.1, 1e-3, 1e-15)
    assert model.margin_from_bathtub(shifts, np.maximum(early, late)) == pytest.approx(0.2, abs=0.02)
    mirrored = np.where(shifts < -0.1, 1e-3, 1e-15)
    other = np.where(shifts > 0.3, 1e-3, 1e-15)
    assert model.margin_from_bathtub(shifts, np.maximum(mirrored, other)) == pytest.approx(0.2, abs=0.02)


def test_margin_is_negative_outside_the_eye():
    shifts = np.linspace(-0.5, 0.5, 101)
    rates = np.where((shifts > 0.1) & (shifts < 0.3), 1e-15, 1e-3)
    assert model.margin_from_bathtub(shifts, rates) == pytest.approx(-0.22, abs=0.02)


def test_bathtub_refuses_bad_input():
    with pytest.raises(ValueError):
        model.bathtub([0.5, 0.5], [0.0], 0.01, [0.0])
    with pytest.raises(ValueError):
        model.bathtub([0.5, 0.5], [0.0, 0.0], 0.0, [0.0])
    with pytest.raises(ValueError):
        model.margin_from_bathtub([0.1, 0.2, 0.3], [1, 1, 1])


def test_q_inverse_at_1e_12():
    assert 2 * model.q_inverse(1e-12) == pytest.approx(14.07, abs=0.01)
    with pytest.raises(ValueError):
        model.q_inverse(0.0)


# BENCH MEASURES ON A KNOWN LANE

def clean_lane(step_hz=60e6, quadrature=0.0):
    import types
    per_ui = model.PER_UI
    pulse = np.zeros((12, per_ui))
    pulse[5] = 0.2
    front = model.FrontEnd(pulse, np.full(per_ui, -0.1), 0.5, model.Curve([-1, 1], [-2, 2]), 1e-13, 0.0,
                           [0.0] * 64)
    lane = types.SimpleNamespace(front_gain=1.0, data_offset_v=0.0, edge_offset_v=0.0, detector_offset_ui=0.0,
                                 quadrature_error_ui=quadrature)
    settings = dict(ring_hz=8e9, late_hz=step_hz, early_hz=-step_hz, latency_ui=3, random_jitter_ui=0.01,
                    quadrature_error_ui=quadrature)
    return model.Model(front, lane, 5 * UI, settings)


def test_timing_margin_of_a_clean_eye():
    from benches import model as bench
    margin, rates, _ = bench.timing(clean_lane(), 0, 0.0)
    assert 0.75 < margin < 0.86
    shifted, _, _ = bench.timing(clean_lane(quadrature=0.1), 0, 0.0)
    assert shifted == pytest.approx(margin - 0.2, abs=0.02)


def test_jitter_tolerance_follows_the_proportional_step():
    from benches import model as bench
    full, capped = bench.jitter_tolerance(clean_lane(60e6), 0, 0.0)
    half, _ = bench.jitter_tolerance(clean_lane(30e6), 0, 0.0)
    assert not capped
    assert 3.0 < full < 5.0
    assert 1.5 < half < 2.6


def test_peak_distortion_is_continuous_across_a_whole_ui():
    per_ui = model.PER_UI
    pulse = np.zeros((12, per_ui))
    pulse[3] = 0.1
    front = model.FrontEnd(pulse, np.full(per_ui, -0.05), 1.0, model.Curve([-1, 1], [-1, 1]), 1e-14, 0.0, [0.0] * 64)
    ones, zeros = model.peak_distortion(front, [3.0 - 0.4 / per_ui, 3.0, 3.0 + 0.4 / per_ui])
    assert ones == pytest.approx([0.05, 0.05, 0.05], abs=1e-3)
