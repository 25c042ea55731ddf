import numpy as np
import pytest

from athwart import offset

PERIOD = 125e-12


# SYNTHETIC LATCH

def clocked_latch(threshold, delay=30e-12, width=10e-3, triangle=2.03125e-9, periods=4, step=1e-12):
    """Time, clock, output and pad level of an ideal latch on a pad triangle.

    The latch holds while its clock is negative and its output is the sign of
    the pad level, delay seconds before the hold began, against threshold.
    """
    time = np.arange(0, periods * triangle + 0.2e-9, step)
    clock = np.cos(2 * np.pi * time / PERIOD)
    phase = (time / triangle) % 1
    level = width * np.where(phase < 0.5, 4 * phase - 1, 3 - 4 * phase)
    output = np.zeros_like(time)
    held = 0.0
    for index in range(1, time.size):
        if clock[index - 1] > 0 >= clock[index]:
            held = 0.3 if np.interp(time[index] - delay, time, level) > threshold else -0.3
        output[index] = held if clock[index] <= 0 else 0.3 * np.sign(level[index] - threshold)
    return time, clock, output, level


@pytest.mark.parametrize("threshold", [3e-3, -3e-3, 0.5e-3])
def test_latch_threshold_known_answer(threshold):
    time, clock, output, level = clocked_latch(threshold)
    levels, decisions, rising = offset.latch_decisions(time, clock, output, level, start=0.2e-9, read_delay=40e-12)
    found = offset.latch_threshold(levels, decisions, rising)
    assert found.volts == pytest.approx(threshold, abs=0.4e-3)
    assert found.misfits == 0


def test_delay_splits_the_slopes_and_the_mean_is_free_of_it():
    time, clock, output, level = clocked_latch(2e-3, delay=40e-12)
    found = offset.latch_threshold(*offset.latch_decisions(time, clock, output, level, start=0.2e-9))
    slope = 4 * 10e-3 / 2.03125e-9
    assert found.rising - found.volts == pytest.approx(slope * 40e-12, abs=0.5e-3)
    assert found.hysteresis > 0
    assert found.volts == pytest.approx(2e-3, abs=0.4e-3)


def test_a_threshold_outside_the_triangle_raises():
    time, clock, output, level = clocked_latch(15e-3)
    with pytest.raises(ValueError, match="outside"):
        offset.latch_threshold(*offset.latch_decisions(time, clock, output, level, start=0.2e-9))


def test_hold_instants_are_falling_crossings():
    time = np.arange(0, 1e-9, 1e-12)
    instants = offset.hold_instants(time, np.cos(2 * np.pi * time / PERIOD))
    assert np.allclose(instants, PERIOD / 4 + PERIOD * np.arange(8), atol=0.1e-12)
    assert np.allclose(offset.hold_instants(time, -np.cos(2 * np.pi * time / PERIOD)),
                       3 * PERIOD / 4 + PERIOD * np.arange(8), atol=0.1e-12)


@pytest.mark.parametrize("time, clock", [([], []), ([0, 1e-12], [1.0]), ([0, np.nan, 2e-12], [1.0, -1, 1]),
                                         ([0, 2e-12, 1e-12], [1.0, -1, 1]), ([0, 1e-12, 2e-12], [1.0, 1, 1])])
def test_bad_clocks_raise(time, clock):
    with pytest.raises(ValueError):
        offset.hold_instants(time, clock)


def test_decisions_need_equal_lengths():
    time, clock, output, level = clocked_latch(0.0, periods=1)
    with pytest.raises(ValueError):
        offset.latch_decisions(time, clock, output[:-1], level)


# STEP THRESHOLD

def test_clean_step_gives_the_midpoint():
    levels = np.array([0.3, 0.1, 0.4, 0.2, 0.5])
    decisions = np.array([True, False, True, False, True])
    assert offset.step_threshold(levels, decisions) == (pytest.approx(0.25), 0)


def test_misfits_are_counted_and_the_split_holds():
    levels = np.arange(10.0)
    decisions = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert offset.step_threshold(levels, decisions) == (pytest.approx(3.5), 2)


@pytest.mark.parametrize("levels, decisions", [
    ([1.0, 2.0], [True, True]),
    ([1.0, 2.0], [False, False]),
    ([1.0, 2.0], [True, False]),
    ([1.0, 2.0, 3.0], [False, True]),
    ([1.0, np.nan], [False, True]),
    ([1.0, 2.0], [0, 1]),
    ([], []),
])
def test_bad_steps_raise(levels, decisions):
    with pytest.raises(ValueError):
        offset.step_threshold(levels, np.asarray(decisions))


def test_too_many_misfits_raise():
    levels = np.tile(np.arange(10.0), 2)
    decisions = np.tile(np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1], dtype=bool), 2)
    rising = np.repeat([True, False], 10)
    with pytest.raises(ValueError, match="wrong side"):
        offset.latch_threshold(levels, decisions, rising)


# DC TRANSFER

def test_zero_crossing_known_answer():
    inputs = np.linspace(-0.05, 0.05, 21)
    assert offset.zero_crossing(inputs, 4.5 * (inputs - 0.0123)) == (pytest.approx(0.0123), pytest.approx(4.5))
    assert offset.zero_crossing(inputs, -2.0 * (inputs + 0.007)) == (pytest.approx(-0.007), pytest.approx(-2.0))


def test_zero_crossing_on_a_grid_point():
    inputs = np.array([-1.0, 0.0, 1.0, 2.0])
    assert offset.zero_crossing(inputs, inputs - 1.0) == (1.0, pytest.approx(1.0))


@pytest.mark.parametrize("inputs, outputs", [
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, 1.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0]),
    ([0.0, 1.0], [-1.0]),
    ([0.0, 1.0], [-1.0, np.nan]),
])
def test_bad_transfers_raise(inputs, outputs):
    with pytest.raises(ValueError):
        offset.zero_crossing(inputs, outputs)


def leg_tables(legs, transfer):
    """What ngspice writes for each leg: the swept values first, then the transfer's columns."""
    tables = []
    for first, final, step in legs:
        sweep = first + step * np.arange(int(np.floor((final - first) / step + 1e-9)) + 1)
        tables.append({"v-sweep": sweep, "pad": 0.5 * sweep, "latch": transfer(sweep)})
    return tables


@pytest.mark.parametrize("start, last, step, legs", [
    (-0.128, -0.4, 0.016, [(0.0, -0.408, -0.016)]),
    (-0.128, 0.4, 0.016, [(0.0, -0.136, -0.016), (0.0, 0.408, 0.016)]),
    (0.128, -0.4, 0.016, [(0.0, -0.408, -0.016), (0.0, 0.136, 0.016)]),
    (0.0, 0.16, 0.004, [(0.0, 0.162, 0.004)]),
    (-0.07, -0.054, 0.004, [(0.002, -0.072, -0.004)]),
])
def test_sweep_legs_start_at_the_grid_point_nearest_zero(start, last, step, legs):
    found = offset.sweep_legs(start, last, step)
    assert len(found) == len(legs)
    for leg, wanted in zip(found, legs):
        assert leg == pytest.approx(wanted, abs=1e-12)


@pytest.mark.parametrize("start, last, step", [(-0.128, -0.4, 0.016), (-0.128, 0.4, 0.016), (0.128, -0.4, 0.016),
                                               (-0.07, -0.054, 0.004), (0.03, 0.014, 0.004)])
def test_joined_legs_run_from_start_to_last(start, last, step):
    transfer = lambda volts: 3.0 * (volts + 0.061)
    legs = offset.sweep_legs(start, last, step)
    sweep, values = offset.joined_legs(start, last, step, leg_tables(legs, transfer))
    count = int(round(abs(last - start) / step)) + 1
    assert sweep == pytest.approx(np.linspace(start, last, count), abs=1e-12)
    assert values["pad"] == pytest.approx(0.5 * sweep)
    assert values["latch"] == pytest.approx(transfer(sweep))


def test_bad_legs_raise():
    with pytest.raises(ValueError):
        offset.sweep_legs(0.1, 0.1, 0.004)
    with pytest.raises(ValueError):
        offset.sweep_legs(0.0, 0.1, 0.0)
    with pytest.raises(ValueError):
        offset.sweep_legs(np.nan, 0.1, 0.004)
    legs = offset.sweep_legs(-0.128, 0.4, 0.016)
    tables = leg_tables(legs, lambda volts: volts)
    with pytest.raises(ValueError):
        offset.joined_legs(-0.128, 0.4, 0.016, tables[1:])
    with pytest.raises(ValueError):
        offset.joined_legs(-0.128, 0.4, 0.016, [tables[0], {"v-sweep": tables[1]["v-sweep"], "pad": tables[1]["pad"]}])
    with pytest.raises(ValueError):
        offset.joined_legs(-0.128, 0.4, 0.016, [])


@pytest.mark.parametrize("low, start, high, step, legs", [
    (-0.016, 0.0013, 0.0173, 0.004, [(-0.0147, 0.0193, 0.004)]),
    (-0.16, 0.0, 0.16, 0.004, [(0.0, -0.162, -0.004), (0.0, 0.162, 0.004)]),
    (0.0, 0.112, 0.4, 0.016, [(0.0, 0.408, 0.016)]),
    (-0.4, -0.128, 0.0, 0.016, [(0.0, -0.408, -0.016)]),
    (-0.4, -0.128, 0.4, 0.016, [(0.0, -0.408, -0.016), (0.0, 0.408, 0.016)]),
])
def test_window_legs_start_low_only_near_zero(low, start, high, step, legs):
    found = offset.window_legs(low, start, high, step, near=0.05)
    assert len(found) == len(legs)
    for leg, wanted in zip(found, legs):
        assert leg == pytest.approx(wanted, abs=1e-12)


@pytest.mark.parametrize("low, start, high", [(-0.0147, 0.0013, 0.0173), (0.0, 0.112, 0.4), (-0.4, -0.128, 0.0)])
def test_window_legs_cover_both_sides(low, start, high):
    step = 0.004 if high < 0.1 else 0.016
    transfer = lambda volts: 3.0 * (volts - 0.007)
    tables = leg_tables(offset.window_legs(low, start, high, step, near=0.05), transfer)
    for last in (low, high):
        sweep, values = offset.joined_legs(start, last, step, tables)
        count = int(round(abs(last - start) / step)) + 1
        assert sweep == pytest.approx(np.linspace(start, last, count), abs=1e-12)
        assert values["latch"] == pytest.approx(transfer(sweep))


def test_window_legs_need_start_inside():
    for low, start, high in ((0.0, 0.0, 0.1), (-0.1, 0.1, 0.1), (0.1, 0.0, -0.1)):
        with pytest.raises(ValueError):
            offset.window_legs(low, start, high, 0.004)


# OPERATING POINTS

OPERATING_POINT = """ vcc  lip  lin  n.xr.nr1#i1  xq.t  vcc  vvcc#branch
 2.5  2.2  2.4  1.0  11.5  2.5  -0.016
"""


def test_node_voltages_of_an_operating_point():
    scale, voltages = offset.node_voltages(OPERATING_POINT)
    assert scale == 2.5
    assert voltages == {"lip": 2.2, "lin": 2.4, "xq.t": 11.5}


def test_node_voltages_take_the_swept_row_nearest():
    text = " v-sweep  lip  v-sweep  lin\n -0.004  2.0  -0.004  2.5\n 0.0  2.2  0.0  2.3\n 0.004  2.4  0.004  2.1\n"
    assert offset.node_voltages(text, near=0.003) == (0.004, {"lip": 2.4, "lin": 2.1})
    assert offset.node_voltages(text, near=-0.003) == (-0.004, {"lip": 2.0, "lin": 2.5})
    assert offset.node_voltages(text, near=0.0009) == (0.0, {"lip": 2.2, "lin": 2.3})


@pytest.mark.parametrize("text", [
    "",
    " vcc  lip\n",
    " vcc  lip  lin\n 2.5  2.2\n",
    " vcc  lip  lin\n 2.5  2.2  x2.4\n",
    " vcc  lip  lin\n 2.5  nan  2.4\n",
    " vcc  lip  lin\n 2.5  2.2  2.4\n 2.5  2.2  2.4\n",
    " vcc  a#branch\n 2.5  0.1\n",
])
def test_garbled_operating_points_raise(text):
    with pytest.raises(ValueError):
        offset.node_voltages(text)


def test_dac_range_is_the_lesser_reach_either_way():
    balance = {-32: 0.048, 0: -0.0125, 31: -0.0714}
    assert offset.dac_range(balance) == pytest.approx(0.0589)
    swapped = {-32: -0.0714, 0: 0.0125, 31: 0.048}
    assert offset.dac_range(swapped) == pytest.approx(0.0355)
    with pytest.raises(ValueError):
        offset.dac_range({-32: 0.05, 31: -0.05})


def test_referred_moves_with_the_balance_and_scales_with_the_gain():
    thresholds = {"d0": -0.010, "e0": -0.014}
    balance, gain = {0: -0.012, -7: 0.001}, {0: 4.0, -7: 2.0}
    found = offset.referred(thresholds, balance, gain, -7)
    assert found["d0"] == pytest.approx(0.001 + 0.002 * 2)
    assert found["e0"] == pytest.approx(0.001 - 0.002 * 2)
    with pytest.raises(ValueError):
        offset.referred(thresholds, balance, gain, 5)
    with pytest.raises(ValueError):
        offset.referred(thresholds, balance, {0: 4.0, -7: 0.0}, -7)


def test_interpolated_between_known_codes():
    table = {-32: 3.2, 0: 0.0, 31: -6.2}
    assert offset.interpolated(table, 0) == 0.0
    assert offset.interpolated(table, -16) == pytest.approx(1.6)
    assert offset.interpolated(table, 10) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        offset.interpolated({0: 0.0, 31: 1.0}, -1)


PARTNERS = {"xs_d0": "xs_d1", "xs_d1": "xs_d0"}
TWINS = {"xq_rp": "xq_rn", "xq_rn": "xq_rp"}


def test_running_temperatures_average_the_partner_latch_and_the_other_side():
    held = {"xs_d0.xq_rp.t": 8.0, "xs_d0.xq_rn.t": 0.0, "xs_d0.xq_ck.t": 9.0, "xs_d0.qp": 2.2,
            "xs_d1.xq_rp.t": 0.0, "xs_d1.xq_rn.t": 0.0, "xs_d1.xq_ck.t": 1.0, "xfront.xq1.t": 3.0}
    found = offset.running_temperatures(held, PARTNERS, TWINS)
    assert found == {"xs_d0.xq_rp.t": 2.0, "xs_d0.xq_rn.t": 2.0, "xs_d0.xq_ck.t": 5.0,
                     "xs_d1.xq_rp.t": 2.0, "xs_d1.xq_rn.t": 2.0, "xs_d1.xq_ck.t": 5.0}

    # the other regeneration state and the other clock phase give the same start
    swapped = dict(held, **{"xs_d0.xq_rp.t": 0.0, "xs_d1.xq_rn.t": 8.0, "xs_d0.xq_ck.t": 1.0, "xs_d1.xq_ck.t": 9.0})
    assert offset.running_temperatures(swapped, PARTNERS, TWINS) == found


def test_running_temperatures_need_every_partner_and_twin():
    with pytest.raises(ValueError, match="xs_d1.xq_rp.t"):
        offset.running_temperatures({"xs_d0.xq_rp.t": 8.0, "xs_d0.xq_rn.t": 0.0, "xs_d1.xq_rn.t": 0.0}, PARTNERS, TWINS)
    with pytest.raises(ValueError, match="xs_d0.xq_rn.t"):
        offset.running_temperatures({"xs_d0.xq_rp.t": 8.0, "xs_d1.xq_rp.t": 0.0, "xs_d1.xq_rn.t": 0.0}, PARTNERS, TWINS)
    with pytest.raises(ValueError):
        offset.running_temperatures({"xfront.xq1.t": 3.0}, PARTNERS, TWINS)


# TRIM RULE

def test_rule_walks_down_to_the_code_inside_the_band():
    settled, path = offset.settled_codes(lambda code: -12.5e-3 - 1.9e-3 * code, 0.95e-3)
    assert settled == (-7,)
    assert path == [0, -1, -2, -3, -4, -5, -6, -7]


def test_rule_walks_up_for_a_positive_offset():
    settled, path = offset.settled_codes(lambda code: 9.0e-3 - 1.9e-3 * code, 0.95e-3)
    assert settled == (5,)
    assert path[-1] == 5 and path[1] == 1


def test_rule_dithers_across_a_wide_step():
    means = {0: 3.0e-3, 1: 1.5e-3, 2: -1.5e-3}
    assert offset.settled_codes(means.__getitem__, 1e-3)[0] == (1, 2)
    means = {0: -3.0e-3, -1: -1.5e-3, -2: 1.5e-3}
    assert offset.settled_codes(means.__getitem__, 1e-3)[0] == (-2, -1)


def test_rule_stops_at_a_rail():
    settled, path = offset.settled_codes(lambda code: 0.2 - 1.9e-3 * code, 0.95e-3)
    assert settled == (31,) and len(path) == 32


def test_rule_rejects_bad_input():
    with pytest.raises(ValueError):
        offset.settled_codes(lambda code: 0.0, 0.0)
    with pytest.raises(ValueError):
        offset.settled_codes(lambda code: np.nan, 1e-3)
    with pytest.raises(ValueError):
        offset.settled_codes(lambda code: 0.0, 1e-3, start=40)


# WORST OF FOUR

def test_worst_keeps_sign_in_either_order():
    assert offset.worst({"d0": 2e-3, "e1": -5e-3}) == ("e1", -5e-3)
    assert offset.worst({"e1": -5e-3, "d0": 2e-3}) == ("e1", -5e-3)
    assert offset.worst({"d0": 6e-3, "e1": -5e-3}) == ("d0", 6e-3)
    assert offset.worst({"e1": -5e-3, "d0": 6e-3}) == ("d0", 6e-3)


def test_worst_rejects_empty_or_garbled():
    with pytest.raises(ValueError):
        offset.worst({})
    with pytest.raises(ValueError):
        offset.worst({"d0": np.nan, "d1": 1e-3})
