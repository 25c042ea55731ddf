import re
from pathlib import Path

import numpy as np
import pytest

from athwart import deser, limits, prbs

ROOT = Path(__file__).resolve().parent.parent
METERS = list(deser.METERS)


def streams_from_serial(sent, offset, latency, count):
    """streams[edge, stream] that demux14 outputs hold, from the 8 Gb/s bits sent."""
    bits = np.asarray(sent)[offset::2][latency:latency + 4 * count]
    return bits.reshape(count, 4).copy()


def words_from_serial(sent, offset, latency, count):
    """words[edge, bit] of one deser18, from every eighth bit sent."""
    bits = np.asarray(sent)[offset::8][latency:latency + 8 * count]
    return bits.reshape(count, 8).copy()


def write_wrdata(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def square(time, period, delay, high=1.2):
    """High for the first half of each period, starting at delay."""
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


# STREAM CHECK


def test_streams_without_errors_on_either_offset():
    sent = prbs.sequence(7, 600, seed=3)
    for offset in (0, 1):
        streams = streams_from_serial(sent, offset, 21, 40)
        assert deser.check_streams(streams, sent) == (0, 160)


def test_streams_count_each_wrong_bit():
    sent = prbs.sequence(7, 600, seed=3)
    streams = streams_from_serial(sent, 1, 21, 40)
    streams[3, 0] ^= 1
    streams[17, 2] ^= 1
    streams[39, 3] ^= 1
    assert deser.check_streams(streams, sent) == (3, 160)


def test_streams_see_swapped_outputs():
    sent = prbs.sequence(7, 600, seed=3)
    streams = streams_from_serial(sent, 0, 21, 40)
    assert deser.check_streams(streams[:, [1, 0, 2, 3]], sent)[0] > 20
    assert deser.check_streams(streams[:, ::-1], sent)[0] > 20


def test_streams_fail_on_a_wrong_shape_or_too_few_bits_sent():
    sent = prbs.sequence(7, 100, seed=3)
    with pytest.raises(ValueError):
        deser.check_streams(np.zeros((10, 3), dtype=np.uint8), sent)
    with pytest.raises(ValueError):
        deser.check_streams(np.zeros((0, 4), dtype=np.uint8), sent)
    with pytest.raises(ValueError):
        deser.check_streams(np.zeros((20, 4), dtype=np.uint8), sent)


# WORD CHECK


def test_words_without_errors_on_every_offset():
    sent = prbs.sequence(7, 800, seed=5)
    for offset in range(8):
        words = words_from_serial(sent, offset, 13, 6)
        assert deser.check_words(words, sent) == (0, 48)


def test_words_count_errors_and_see_a_reversed_word():
    sent = prbs.sequence(7, 800, seed=5)
    words = words_from_serial(sent, 6, 13, 6)
    wrong = words.copy()
    wrong[0, 0] ^= 1
    wrong[5, 7] ^= 1
    assert deser.check_words(wrong, sent) == (2, 48)
    assert deser.check_words(words[:, ::-1], sent)[0] > 8


def test_words_fail_on_a_wrong_shape():
    sent = prbs.sequence(7, 800, seed=5)
    with pytest.raises(ValueError):
        deser.check_words(np.zeros((6, 4, 8), dtype=np.uint8), sent)
    with pytest.raises(ValueError):
        deser.check_words(np.zeros((0, 8), dtype=np.uint8), sent)


# WORD ORDER


def deser_top():
    return (ROOT / "circuits" / "deser_top.sp").read_text()


def test_word_order_of_the_netlist():
    assert deser.word_order(deser_top()) == (0, 136)


def test_word_order_sees_swapped_words_and_outputs():
    text = deser_top()
    swapped = text.replace("word112 word96", "word96 word112", 1)
    assert deser.word_order(swapped) == (2, 136)
    crossed = text.replace("xshift0a h0ap h0an c0a", "xshift0a h0ap h0an c0b", 1)
    crossed = crossed.replace("xshift0b h0bp h0bn c0b", "xshift0b h0bp h0bn c0a", 1)
    assert deser.word_order(crossed) == (32, 136)
    late = text.replace("xsplit1b c1b ck1s b10 b12", "xsplit1b c1b ck1s b12 b10", 1)
    assert deser.word_order(late) == (16, 136)
    edge = text.replace("xshift_e ep en be", "xshift_e ep en c3a", 1)
    edge = edge.replace("xshift3a h3ap h3an c3a", "xshift3a h3ap h3an be", 1)
    assert deser.word_order(edge) == (24, 136)
    slots = text.replace("word129 word128 clk_word", "word128 word129 clk_word", 1)
    assert deser.word_order(slots) == (2, 136)


def test_word_order_counts_missing_and_doubled_words():
    lines = deser_top().split("\n")
    without = "\n".join(line for line in lines if not line.startswith("xdeser33 "))
    assert deser.word_order(without) == (8, 136)
    doubled = deser_top().replace("word127 word111", "word127 word127", 1)
    assert deser.word_order(doubled) == (2, 136)


def test_word_order_fails_without_the_chain():
    with pytest.raises(ValueError):
        deser.word_order("* nothing here\nxw_a a gnd cparasitic c=1f\n")
    with pytest.raises(ValueError):
        deser.word_order("xdemux0 dxp dxn a b c d q0p q0n q1p q1n q2p q2n q3p q3n ibias vcc gnd demux14\n")


# WORD CAPTURE


def capture_file(tmp_path, word_values, k1_start=0.0):
    """clk_word of 8 ns period rising at 8 k + 4 ns, words launched on the rise.

    The word register loads on clk_word's rise, the shift register on
    rising edges at k + 0.5 ns, and k1 runs at 1 GHz from k1_start.
    """
    time = np.arange(0, 64e-9, 50e-12)
    k1 = np.where(time >= k1_start, square(time, 1e-9, 0.25e-9) - 0.6, -0.6)
    columns = {"v(clk_word)": square(time, 8e-9, 4e-9), deser.WORD_CLOCK: square(time, 8e-9, 4e-9),
               deser.SHIFT_CLOCK: square(time, 1e-9, 0.5e-9), deser.CK1[0]: k1, deser.CK1[1]: -k1}
    index = np.clip(((time - 4e-9) // 8e-9).astype(int), 0, len(word_values) - 1)
    for bit in range(8):
        columns[deser.word_vectors()[bit]] = 1.2 * np.array([word_values[i][bit] for i in index])
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    return path


def test_words_read_back(tmp_path):
    values = np.random.default_rng(1).integers(0, 2, size=(8, 8))
    words = deser.read_words(capture_file(tmp_path, values), 1.2)
    # the first bit sent arrives at 3.6 ns, so the word loaded at 12 ns is the first whole one
    falls = np.arange(16e-9, 64e-9, 8e-9)
    assert words.shape == (len(falls), 8)
    for row, fall in zip(words, falls):
        assert np.array_equal(row, values[int(round(fall / 8e-9)) - 1])


def test_words_wait_for_a_steady_k1(tmp_path):
    values = np.random.default_rng(2).integers(0, 2, size=(8, 8))
    # k1 steady from 5.25 ns, so valid from 6.75 ns, and the word loaded at 20 ns is the first whole one
    words = deser.read_words(capture_file(tmp_path, values, k1_start=5.1e-9), 1.2)
    assert np.array_equal(words, values[2:7])
    with pytest.raises(ValueError, match="fewer than"):
        deser.read_words(capture_file(tmp_path, values, k1_start=45e-9), 1.2)


def test_running_from_skips_a_ragged_start():
    time = np.arange(0, 20e-9, 10e-12)
    steady = np.sin(2 * np.pi * 1e9 * (time - 0.5e-9))
    ragged = np.where(time < 6e-9, np.sin(2 * np.pi * 0.6e9 * time), steady)
    assert deser.running_from(time, steady) == pytest.approx(0.5e-9, abs=20e-12)
    assert deser.running_from(time, ragged) == pytest.approx(6.5e-9, abs=20e-12)
    with pytest.raises(ValueError):
        deser.running_from(time, np.sin(2 * np.pi * 0.6e9 * time))


def test_valid_captures_need_eight_shifts_after_the_start():
    time = np.arange(0, 40e-9, 10e-12)
    word_clock = square(time, 8e-9, 4e-9)
    shift_clock = square(time, 1e-9, 0.5e-9)
    captures = np.array([8e-9, 16e-9, 24e-9, 32e-9])
    assert list(deser.valid_captures(time, word_clock, shift_clock, captures, 4.4e-9, 1.2)) == \
        pytest.approx([16e-9, 24e-9, 32e-9])
    assert list(deser.valid_captures(time, word_clock, shift_clock, captures, 4.6e-9, 1.2)) == \
        pytest.approx([24e-9, 32e-9])
    assert deser.valid_captures(time, word_clock, shift_clock, captures[::-1], 4.6e-9, 1.2).size == 2


def test_words_fail_on_missing_column_or_garbled_line(tmp_path):
    path = capture_file(tmp_path, np.zeros((8, 8), dtype=int))
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines).replace(deser.word_vectors()[7], "v(w0_x)", 1))
    with pytest.raises(ValueError):
        deser.read_words(path, 1.2)
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        deser.read_words(path, 1.2)
    with pytest.raises(ValueError):
        deser.read_words(tmp_path / "none.txt", 1.2)


def test_words_fail_when_clk_word_stops(tmp_path):
    time = np.arange(0, 64e-9, 50e-12)
    stopped = np.where(time < 10e-9, 1.2, 0.0)
    k1 = square(time, 1e-9, 0.25e-9) - 0.6
    columns = {"v(clk_word)": stopped, deser.WORD_CLOCK: stopped, deser.SHIFT_CLOCK: square(time, 1e-9, 0.5e-9),
               deser.CK1[0]: k1, deser.CK1[1]: -k1}
    for bit in range(8):
        columns[deser.word_vectors()[bit]] = np.zeros_like(time)
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    with pytest.raises(ValueError, match="fewer than"):
        deser.read_words(path, 1.2)


# STREAM CAPTURE


def stream_file(tmp_path, values, clock=deser.SHIFT_CLOCK):
    """Shift clock rising at k + 0.5 ns, streams changing at k + 0.1 ns to values[k]."""
    time = np.arange(0, 40e-9, 10e-12)
    index = np.clip(np.floor((time - 0.1e-9) / 1e-9).astype(int), 0, len(values) - 1)
    columns = {clock: square(time, 1e-9, 0.5e-9)}
    for stream in range(4):
        columns[deser.SHIFTED[stream]] = 1.2 * np.asarray(values)[index, stream]
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    return path


def test_streams_read_back(tmp_path):
    values = np.random.default_rng(4).integers(0, 2, size=(40, 4))
    streams = deser.read_streams(stream_file(tmp_path, values), 1.2)
    first = int(np.ceil(deser.SAMPLED_FROM / 1e-9 - 0.5))
    assert np.array_equal(streams, values[first:first + streams.shape[0]])
    assert streams.shape[0] == 40 - first


def test_streams_fail_without_a_clock_or_a_column(tmp_path):
    values = np.zeros((40, 4), dtype=int)
    with pytest.raises(ValueError):
        deser.read_streams(stream_file(tmp_path, values, clock="v(other)"), 1.2)
    path = stream_file(tmp_path, values)
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(ValueError):
        deser.read_streams(path, 1.2)


# SAMPLING MARGINS


def test_window_margins_take_the_nearest_change_in_either_order():
    edges = np.arange(11, 30) * 1e-9 + 0.5e-9
    early = np.arange(10, 30) * 1e-9 + 0.2e-9   # 300 ps before each edge
    late = np.arange(10, 30) * 1e-9 + 0.9e-9    # 400 ps after each edge
    forward = deser.window_margins(edges, np.concatenate([early, late]), 10e-9)
    backward = deser.window_margins(edges[::-1], np.concatenate([late, early]), 10e-9)
    assert forward == pytest.approx((300e-12, 400e-12))
    assert backward == pytest.approx(forward)


def test_window_margins_skip_changes_before_start_and_fail_when_empty():
    edges = np.array([10.5e-9, 11.5e-9, 12.5e-9])
    changes = np.array([10.45e-9, 11.2e-9, 12.3e-9, 12.9e-9])
    assert deser.window_margins(edges, changes, 10.47e-9) == pytest.approx((200e-12, 400e-12))
    with pytest.raises(ValueError):
        deser.window_margins(edges, [], 0)
    with pytest.raises(ValueError):
        deser.window_margins([], changes, 0)
    with pytest.raises(ValueError):
        deser.window_margins(edges, [1e-9], 0)


def test_margins_follow_the_named_clock_and_fail_without_it(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    columns = {"v(ck1g)": square(time, 1e-9, 0.5e-9),           # rises at k + 0.5 ns
               deser.SHIFT_CLOCK: square(time, 1e-9, 0.6e-9)}    # 100 ps later
    for stream in range(4):
        columns[deser.SHIFTED[stream]] = square(time, 2e-9, 0.2e-9)    # changes at k + 0.2 ns
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    assert deser.sampling_margins(path, 1.2) == pytest.approx((300e-12, 700e-12), abs=15e-12)
    assert deser.sampling_margins(path, 1.2, deser.SHIFT_CLOCK) == pytest.approx((400e-12, 600e-12), abs=15e-12)
    del columns[deser.SHIFT_CLOCK]
    write_wrdata(path, time, columns)
    with pytest.raises(ValueError):
        deser.sampling_margins(path, 1.2, deser.SHIFT_CLOCK)


def test_margins_fail_on_a_stream_that_never_changes(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    columns = {"v(ck1g)": square(time, 1e-9, 0.5e-9)}
    for stream in range(4):
        columns[deser.SHIFTED[stream]] = square(time, 2e-9, 0.2e-9) if stream else np.zeros_like(time)
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    with pytest.raises(ValueError):
        deser.sampling_margins(path, 1.2)


def test_differential_margins_use_both_clock_crossings(tmp_path):
    time = np.arange(0, 40e-9, 5e-12)
    clock = square(time, 1e-9, 0.1e-9, 0.3) + 1.25              # crosses at k/2 + 0.1 ns
    data = square(time, 1e-9, 0.35e-9, 0.3) + 2.2               # changes at k/2 + 0.35 ns
    held = square(time, 2e-9, 0.3e-9, 0.3) + 2.2                # changes at k + 0.3 ns
    columns = {"v(ckp)": clock, "v(ckn)": 2.8 - clock, "v(ap)": data, "v(an)": 4.7 - data,
               "v(bp)": held, "v(bn)": 4.7 - held}
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    one = deser.differential_margins(path, ("v(ckp)", "v(ckn)"), [("v(ap)", "v(an)")])
    assert one == pytest.approx((250e-12, 250e-12), abs=10e-12)
    both = deser.differential_margins(path, ("v(ckn)", "v(ckp)"), [("v(ap)", "v(an)"), ("v(bp)", "v(bn)")])
    assert both == pytest.approx((250e-12, 200e-12), abs=10e-12)
    with pytest.raises(ValueError):
        deser.differential_margins(path, ("v(ckp)", "v(ckn)"), [("v(ap)", "v(ap)")])


def word_file(tmp_path, word_delay, late_bit=None):
    """Shift state changing at k + 0.1 ns (late_bit at k + 0.3 ns), word clock rising at 8 k + word_delay."""
    time = np.arange(0, 40e-9, 10e-12)
    columns = {deser.WORD_CLOCK: square(time, 8e-9, word_delay)}
    for bit, name in enumerate(deser.SHIFT_STATE):
        delay = 0.3e-9 if bit == late_bit else 0.1e-9
        columns[name] = square(time, 2e-9, delay + bit * 1e-9)
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    return path


def test_word_margins_time_the_state_at_the_word_clock(tmp_path):
    assert deser.word_margins(word_file(tmp_path, 0.6e-9), 1.2) == pytest.approx((500e-12, 500e-12), abs=15e-12)
    assert deser.word_margins(word_file(tmp_path, 0.2e-9), 1.2) == pytest.approx((100e-12, 900e-12), abs=15e-12)


def test_word_margins_take_the_worst_bit_in_either_order(tmp_path):
    # one bit 200 ps late costs setup when the clock follows it and hold when it leads
    for bit in (0, 7):
        assert deser.word_margins(word_file(tmp_path, 0.6e-9, late_bit=bit), 1.2) == \
            pytest.approx((300e-12, 500e-12), abs=15e-12)
        assert deser.word_margins(word_file(tmp_path, 0.15e-9, late_bit=bit), 1.2) == \
            pytest.approx((50e-12, 150e-12), abs=15e-12)


def test_word_margins_fail_without_the_clock_or_a_change(tmp_path):
    path = word_file(tmp_path, 0.6e-9)
    text = path.read_text().replace(deser.WORD_CLOCK, "v(other)")
    path.write_text(text)
    with pytest.raises(ValueError):
        deser.word_margins(path, 1.2)
    time = np.arange(0, 40e-9, 10e-12)
    columns = {deser.WORD_CLOCK: square(time, 8e-9, 0.6e-9)}
    for name in deser.SHIFT_STATE:
        columns[name] = np.zeros_like(time)
    write_wrdata(path, time, columns)
    with pytest.raises(ValueError):
        deser.word_margins(path, 1.2)


# WORD LAUNCH


def test_clock_to_output_is_the_slowest_bit(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    columns = {"v(clk_word)": square(time, 8e-9, 4e-9)}
    for bit in range(8):
        delay = 200e-12 if bit == 5 else 100e-12
        columns[deser.word_vectors()[bit]] = np.where(((time - 4e-9 - delay) // 8e-9) % 2 == 0, 1.2, 0.0)
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    assert deser.clock_to_output(path, 1.2) == pytest.approx(200e-12, abs=15e-12)


def test_clock_to_output_fails_without_a_word_change(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    columns = {"v(clk_word)": square(time, 8e-9, 4e-9)}
    for bit in range(8):
        columns[deser.word_vectors()[bit]] = np.zeros_like(time)
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    with pytest.raises(ValueError):
        deser.clock_to_output(path, 1.2)


# POWER


def currents(**values):
    base = {meter: 0.0 for meter in METERS}
    base.update(values)
    return base


def test_power_scales_each_block_to_the_product():
    measured = currents(chain=9e-3, demux=2e-3, shift_h=0.4e-3, clock_h=0.1e-3, shift_l=0.3e-3, split=0.1e-3,
                        clock_l=0.15e-3, deser=0.2e-3)
    watts, blocks = deser.deserialiser_power(measured, 2.5, 1.2)
    assert blocks["demux14_vcc"] == pytest.approx(8e-3)
    assert blocks["shifters_vcc"] == pytest.approx(9 * 0.2e-3)
    assert blocks["shifters_vdd"] == pytest.approx(9 * 0.15e-3)
    assert blocks["cmos_demux12_vdd"] == pytest.approx(8 * 0.05e-3)
    assert blocks["deser18_vdd"] == pytest.approx(17 * 0.2e-3)
    assert blocks["word_clock_vdd"] == pytest.approx(0.15e-3)
    expected = 2.5 * (8e-3 + 1.8e-3 + 0.1e-3) + 1.2 * (1.35e-3 + 0.4e-3 + 3.4e-3 + 0.15e-3)
    assert watts == pytest.approx(expected)


def test_power_fails_without_a_meter():
    measured = currents(demux=2e-3)
    del measured["deser"]
    with pytest.raises(ValueError):
        deser.deserialiser_power(measured, 2.5, 1.2)


def test_currents_are_read_with_their_sign_and_fail_when_missing():
    log = "\n".join(f"i_{meter} = {index + 1}.5e-04" for index, meter in enumerate(METERS))
    assert deser.slice_currents(log)["shift_h"] == pytest.approx((METERS.index("shift_h") + 1.5) * 1e-4)
    with pytest.raises(ValueError):
        deser.slice_currents(log.replace("i_clock_l", "i_other"))
    with pytest.raises(ValueError):
        deser.analysis_seconds("no time here")
    assert deser.analysis_seconds("Total analysis time (seconds) = 12.5\n") == 12.5


# DECKS


def test_data_source_steps_on_each_change():
    positive, negative = deser.pwl_pair([1, 1, 0, 1], 2e-9, 250e-12, 0.3)
    p = [float(word) for word in positive.split()]
    n = [float(word) for word in negative.split()]
    assert p[:2] == [0.0, 0.0] and n[:2] == [0.0, -0.3]
    # one fall at 2.5 ns and one rise at 2.75 ns, 20 ps each
    assert p[2:] == pytest.approx([2.5e-9, 0.0, 2.52e-9, -0.3, 2.75e-9, -0.3, 2.77e-9, 0.0])
    with pytest.raises(ValueError):
        deser.pwl_pair([], 2e-9, 250e-12, 0.3)


class Table:
    """Stands in for loads.Loads: every input 5 fF a side, the clocks' 7 fF."""

    def side(self, item, frequency):
        return 7e-15 if "clock" in item.name else 5e-15


def test_slice_deck_runs_the_product_blocks_on_the_lane_divider():
    deck, bits = deser.slice_deck("header.spice", "cells.spice", Table(), 24e-9)
    cards = deck.split("\n")
    assert bits.size == int(np.ceil(22e-9 / deser.BIT)) + 8
    assert any(card.endswith("circuits/lane_top.sp") for card in cards if card.startswith(".include"))
    assert any(card.endswith("circuits/deser_top.sp") for card in cards if card.startswith(".include"))
    assert "xdivider cip cin k4ip k4in k4qp k4qn k2ip k2in k2qp k2qn k1ip k1in k1qp k1qn k1dp k1dn ibias s_chain 0 " \
        "lane_divider" in cards
    assert "xr_d1 datap datan cin cip d1p d1n ibias s_chain 0 cml_latch units=2" in cards
    assert "xdm1 d1p d1n k4in k4ip q2p q2n q3p q3n ibias s_chain 0 demux12" in cards
    assert "xdemux2 q2p q2n k2ip k2in h2ap h2an h2bp h2bn ibias s_demux 0 demux14" in cards
    assert "xshift2b h2bp h2bn c2b ibias s_shift_h s_shift_l 0 cml2cmos units=2" in cards
    assert "xsplit2b c2b ck1s b20 b22 s_split 0 cmos_demux12" in cards
    assert "xclock k1dp k1dn ck1g ck1s clk_word ibias s_clock_h s_clock_l 0 deser_clock" in cards
    assert not any(card.startswith(("xm_", "xret", "xdiv8")) for card in cards)
    clock = next(card for card in cards if card.startswith("vclock_p "))
    assert clock.endswith("sin(-0.15 0.15 8.000000e+09 0 0 -28.80)")
    assert next(card for card in cards if card.startswith("vclock_n ")).endswith("sin(-0.15 -0.15 8.000000e+09 0 0 -28.80)")
    first = next(card for card in cards if card.startswith("vdata_p ")).split()[5]
    assert float(first) == pytest.approx(deser.START + deser.DATA_DELAY + deser.BIT * np.argmax(bits != bits[0]))


def test_slice_deck_copies_the_deser18_of_deser_top():
    deck, _ = deser.slice_deck("header.spice", "cells.spice", Table(), 24e-9)
    bench = next(card for card in deck.split("\n") if card.startswith("xdeser20 ")).split()
    top = next(line for line in deser_top().split("\n") if line.startswith("xdeser20 ")).split()
    assert bench[:11] == top[:11] and bench[-3:] == ["s_deser", "0", "deser18"]
    assert deser.word_vectors() == [f"v(word{16 * bit + 2})" for bit in range(8)]


def test_loads_follow_the_hierarchy():
    measured, wires, unmeasured = deser.net_loads(Table())
    exact = dict(rel=1e-9, abs=1e-20)
    # three other demux14, five latches each on ck2, and deser_top's wire
    assert measured["k2ip"] == pytest.approx(15 * 7e-15, **exact) and wires["k2ip"] == pytest.approx(30e-15, **exact)
    # nothing of the deserialiser is left on the 1 GHz CML clock
    assert measured["k1ip"] == 0 and wires["k1ip"] == 0
    # the other demux12 on the quadrature 4 GHz clock, nothing more on k4i
    assert measured["k4qp"] == pytest.approx(5 * 7e-15, **exact) and measured["k4ip"] == 0
    # sixteen other deser18 on ck1g, six other CMOS 1:2 on ck1s
    assert measured["ck1g"] == pytest.approx(16 * 5e-15, **exact)
    assert measured["ck1s"] == pytest.approx(6 * 5e-15, **exact) and wires["ck1s"] == 0
    assert measured["b21"] == pytest.approx(5e-15, **exact) and measured["b20"] == 0
    # the simulated 2 Gb/s pairs carry only their wires
    assert measured["h2ap"] == 0 and wires["h2ap"] == pytest.approx(6e-15, **exact)
    assert measured["c2b"] == 0 and wires["c2b"] == pytest.approx(6e-15, **exact)
    # the lane's own inputs on I and on the other demux12 output
    assert measured["cip"] > 7e-15 and wires["cip"] >= deser.I_CLOCK_WIRE[2]
    assert measured["q3p"] == pytest.approx(2 * 5e-15, **exact) and measured["q2p"] == 0
    assert any("xpd.xq_f1" in leaf for leaf in unmeasured)
    text = deser.hierarchy()
    assert deser.fanout(text, "demux14", "ck2p") == [(f"xl_{name}", "cml_latch", "clock", 0.5)
                                                    for name in ("e1", "e2", "o1", "o2", "o3")]


def test_hierarchy_fails_on_a_missing_subcircuit_or_value():
    with pytest.raises(ValueError):
        deser.fanout(deser.hierarchy(), "no_such_block", "a")
    with pytest.raises(ValueError):
        deser.ngspice_value("15x")
    assert deser.ngspice_value("15f") == pytest.approx(15e-15)
    assert deser.ngspice_value("2.5p") == pytest.approx(2.5e-12)


def test_consecutive_words_are_complementary_on_every_way():
    bits = deser.stream_bits(1024)
    for way in range(8):
        stream = bits[way::8]
        for start in range(0, 64):
            first, second = stream[start:start + 8], stream[start + 8:start + 16]
            assert np.array_equal(first, 1 - second)
    assert 20 < bits[:64].sum() < 44


def test_streams_must_rise_and_fall():
    good = np.array([[0, 1, 0, 1], [1, 0, 1, 0], [0, 1, 0, 1]])
    deser.transitions(good)
    for column in range(4):
        stuck = good.copy()
        stuck[:, column] = [0, 1, 1]
        with pytest.raises(ValueError):
            deser.transitions(stuck)


def test_edge_time_of_a_known_ramp(tmp_path):
    time = np.arange(0, 40e-9, 2e-12)
    phase = (time % 2e-9)
    # 100 ps linear edges each way: 60 ps from 20% to 80%
    rise = np.clip((phase - 0.5e-9) / 100e-12, 0, 1)
    fall = np.clip((phase - 1.5e-9) / 100e-12, 0, 1)
    signal = 0.3 * (rise - fall) - 0.15
    write_wrdata(tmp_path / "w.txt", time, {"v(ap)": signal, "v(an)": -signal})
    assert deser.edge_time(tmp_path / "w.txt", ("v(ap)", "v(an)")) == pytest.approx(60e-12, abs=3e-12)
    write_wrdata(tmp_path / "w.txt", time, {"v(ap)": np.zeros_like(time), "v(an)": np.zeros_like(time)})
    with pytest.raises(ValueError):
        deser.edge_time(tmp_path / "w.txt", ("v(ap)", "v(an)"))


def test_limits_deck_holds_its_sources_still_and_ramps():
    text = deser.limits_deck("header.spice", "cells.spice", Table())
    assert not any(word in text for word in ("pulse(", "pwl("))
    ramped = limits.ramp_deck(text, ".", ["vcc", "vdd"], ["vcc", "k1dp"])
    assert "vcc vcc 0 dc {vcc} pwl(0 0 1e-06 {vcc})" in ramped
    assert "vdd vdd 0 dc {vdd} pwl(0 0 1e-06 {vdd})" in ramped


def test_ramp_rises_smoothly_to_its_final_value():
    words = deser.ramp(1.4)[4:-1].split()
    times, levels = [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]
    assert times[0] == 0 and times[-1] == pytest.approx(deser.RAMP)
    assert levels[0] == 0 and levels[-1] == pytest.approx(1.4)
    assert np.all(np.diff(levels) > 0)
    assert levels[1] < 0.05 * 1.4 and levels[-2] > 0.95 * 1.4
    assert "{vcc*1.00000}" in deser.ramp("vcc")


def test_nodesets_take_the_last_row_of_node_voltages(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("time ck1g xdiv1.mp vcc#branch time\n0 0 0 0 0\n3e-09 1.2 2.41 -0.02 3e-09\n")
    cards = deser.nodesets(path)
    assert cards == ".nodeset v(ck1g)=1.2 v(xdiv1.mp)=2.41\n"
    path.write_text("time ck1g xdiv1.mp\n0 0 0\n3e-09 1.2 2.4x1\n")
    with pytest.raises(ValueError):
        deser.nodesets(path)
    path.write_text("time vcc#branch\n0 0\n")
    with pytest.raises(ValueError):
        deser.nodesets(path)
    with pytest.raises(ValueError):
        deser.nodesets(tmp_path / "none.txt")


def test_settle_clock_bursts_and_ends_where_the_still_clock_sits():
    positive, negative = (np.array([float(word) for word in side.split()]) for side in deser.burst_pair())
    p_levels, n_levels = positive[1::2], negative[1::2]
    assert p_levels[0] == p_levels[-1] == pytest.approx(-0.3) and n_levels[-1] == 0
    assert np.allclose(p_levels + n_levels, -0.3)
    assert np.count_nonzero(np.diff(p_levels) > 0) == deser.BURST[1]
    assert positive[2] == pytest.approx(deser.BURST[0]) and positive[-2] < deser.SETTLE


def test_settle_deck_ramps_the_supplies_and_holds_the_sources():
    deck = deser.settle_deck("header.spice", "cells.spice", Table())
    assert "vcc vcc 0 pwl(" in deck and "vdd vdd 0 pwl(" in deck
    assert "pulse(" not in deck and "sin(" not in deck and "vdata_p data_sp vcc dc 0" in deck
    assert "vclock_p clock_sp vcc pwl(" in deck
    assert "wrdata settle.txt all" in deck


def test_device_stresses_keep_the_first_ramp_that_runs_and_fail_when_none_does(tmp_path, monkeypatch):
    def settle(deck, log, minutes):
        (deck.parent / "settle.txt").write_text("time ck1g\n0 0\n3e-09 1.2\n")
        return ""

    def stresses(text, folder, vcc, vdd, also, ramp, steps, minutes, settled_op):
        assert "v(ck1g)=1.2" in text and also and steps == deser.LIMIT_STEPS and settled_op
        if ramp in failing:
            raise RuntimeError(f"stopped on the {ramp} s ramp")
        return [f"ramp {ramp}"]

    monkeypatch.setattr(deser.ngspice, "run", settle)
    monkeypatch.setattr(deser.limits, "stresses", stresses)
    failing = {100e-9}
    assert deser.device_stresses(tmp_path, "header.spice", "cells.spice", Table()) == (["ramp 1e-06"], 1e-6, 1)
    failing = set()
    assert deser.device_stresses(tmp_path, "header.spice", "cells.spice", Table()) == (["ramp 1e-07"], 100e-9, 0)
    failing = {100e-9, 1e-6}
    with pytest.raises(RuntimeError):
        deser.device_stresses(tmp_path, "header.spice", "cells.spice", Table())


def test_slice_runs_again_on_a_smaller_step_only_when_it_stops(tmp_path, monkeypatch):
    runs = []

    def run(deck, log, minutes, measures):
        step = re.search(r"\.tran 50p \S+ 0 (\S+) uic", deck.read_text())[1]
        runs.append((deck.name, step))
        if step in failing:
            log.write_text(f"doAnalyses: TRAN:  {failing[step]}\n")
            raise RuntimeError(f"ngspice on {deck}: {failing[step]}")
        log.write_text("")
        return f"log of {step}"

    monkeypatch.setattr(deser.ngspice, "run", run)
    failing = {"8p": "Timestep too small; time = 1.75e-08"}
    log, _, retries = deser.simulate_slice(tmp_path, "header.spice", "cells.spice", Table(), 24e-9)
    assert (log, retries) == ("log of 5p", 1)
    assert runs == [("slice.sp", "8p"), ("slice_5p.sp", "5p")]

    runs.clear()
    failing = {}
    log, _, retries = deser.simulate_slice(tmp_path, "header.spice", "cells.spice", Table(), 24e-9)
    assert (log, retries) == ("log of 8p", 0)
    assert runs == [("slice.sp", "8p")]

    runs.clear()
    failing = {"8p": "no such vector v(ck1g)"}
    with pytest.raises(RuntimeError):
        deser.simulate_slice(tmp_path, "header.spice", "cells.spice", Table(), 24e-9)
    assert runs == [("slice.sp", "8p")]

    failing = {"8p": "Timestep too small", "5p": "Timestep too small"}
    with pytest.raises(RuntimeError):
        deser.simulate_slice(tmp_path, "header.spice", "cells.spice", Table(), 24e-9)


# CMOS 1:2


def ramp_signal(time, changes, edge, high=1.2, start_high=False):
    """CMOS signal that toggles at each change time with linear edges of edge seconds."""
    points, level = [(0.0, high if start_high else 0.0)], start_high
    for change in changes:
        points += [(change, high if level else 0.0), (change + edge, 0.0 if level else high)]
        level = not level
    points.append((time[-1] + 1e-9, high if level else 0.0))
    return np.interp(time, *zip(*points))


def pair_file(tmp_path, a_delay, b_delay):
    """Flop inputs changing at k / 2 + delay, cki rising at k + 0.55 ns and ckf at k + 0.05 ns."""
    time = np.arange(0, 30e-9, 5e-12)
    columns = {"v(xsplit2a.db)": square(time, 1e-9, a_delay), "v(xsplit2b.db)": square(time, 1e-9, b_delay)}
    for pair in "ab":
        columns[f"v(xsplit2{pair}.cki)"] = square(time, 1e-9, 0.55e-9)
        columns[f"v(xsplit2{pair}.ckf)"] = square(time, 1e-9, 0.05e-9)
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    return path


def test_split_margins_take_the_worst_pair_at_both_flop_clocks(tmp_path):
    # a changes 200 ps after each clock edge, b 250 ps, so a has the worse hold and the better setup
    assert deser.split_margins(pair_file(tmp_path, 0.25e-9, 0.30e-9), 1.2) == \
        pytest.approx((250e-12, 200e-12), abs=6e-12)
    assert deser.split_margins(pair_file(tmp_path, 0.30e-9, 0.25e-9), 1.2) == \
        pytest.approx((250e-12, 200e-12), abs=6e-12)
    # 100 ps before the edges: setup 100 ps, hold 400 ps
    assert deser.split_margins(pair_file(tmp_path, 0.45e-9, 0.45e-9), 1.2) == \
        pytest.approx((100e-12, 400e-12), abs=6e-12)


def test_split_margins_fail_without_a_clock_or_a_change(tmp_path):
    path = pair_file(tmp_path, 0.25e-9, 0.30e-9)
    text = path.read_text().replace("v(xsplit2b.ckf)", "v(other)", 1)
    path.write_text(text)
    with pytest.raises(ValueError):
        deser.split_margins(path, 1.2)
    time = np.arange(0, 30e-9, 5e-12)
    columns = {"v(xsplit2a.db)": square(time, 1e-9, 0.25e-9), "v(xsplit2b.db)": np.zeros_like(time)}
    for pair in "ab":
        columns[f"v(xsplit2{pair}.cki)"] = square(time, 1e-9, 0.55e-9)
        columns[f"v(xsplit2{pair}.ckf)"] = square(time, 1e-9, 0.05e-9)
    write_wrdata(path, time, columns)
    with pytest.raises(ValueError):
        deser.split_margins(path, 1.2)


def test_pulses_of_a_known_signal():
    time = np.arange(0, 30e-9, 2e-12)
    # 100 ps linear edges, 60 ps from 20 to 80%; a 450 ps high and a 520 ps low
    changes = [12e-9, 12.45e-9, 12.97e-9, 14e-9, 15e-9, 16e-9]
    edges, highs, lows = deser.pulses(time, ramp_signal(time, changes, 100e-12), 1.2)
    assert np.max(edges) == pytest.approx(60e-12, abs=3e-12) and np.min(edges) == pytest.approx(60e-12, abs=3e-12)
    assert np.min(highs) == pytest.approx(450e-12, abs=3e-12)
    assert np.min(lows) == pytest.approx(520e-12, abs=3e-12)
    inverted = deser.pulses(time, 1.2 - ramp_signal(time, changes, 100e-12), 1.2)
    assert np.min(inverted[1]) == pytest.approx(520e-12, abs=3e-12)
    assert np.min(inverted[2]) == pytest.approx(450e-12, abs=3e-12)
    with pytest.raises(ValueError):
        deser.pulses(time, np.full_like(time, 1.2), 1.2)
    with pytest.raises(ValueError):
        deser.pulses(time, ramp_signal(time, [5e-9], 100e-12), 1.2)


def test_pair_edges_take_the_worst_of_both_pairs(tmp_path):
    time = np.arange(0, 30e-9, 2e-12)
    slow_short_high = ramp_signal(time, [12e-9, 12.45e-9, 13e-9, 14e-9], 100e-12)
    fast_short_low = ramp_signal(time, [12e-9, 13e-9, 13.48e-9, 14e-9], 50e-12)
    path = tmp_path / "words.txt"
    for a, b in ((slow_short_high, fast_short_low), (fast_short_low, slow_short_high)):
        write_wrdata(path, time, {"v(c2a)": a, "v(c2b)": b})
        edge, high, low = deser.pair_edges(path, 1.2)
        assert edge == pytest.approx(60e-12, abs=3e-12)
        assert high == pytest.approx(450e-12, abs=3e-12)
        assert low == pytest.approx(480e-12, abs=3e-12)
    write_wrdata(path, time, {"v(c2a)": slow_short_high})
    with pytest.raises(ValueError):
        deser.pair_edges(path, 1.2)
