import numpy as np
import pytest

from athwart import deser, prbs

METERS = ["demux", "shift_h", "clock_h", "shift_l", "clock_l", "deser", "divider"]


def words_from_serial(bits, latency, count, streams=4):
    """words[edge, stream, bit] that a demux14 slice makes from serial bits."""
    words = np.zeros((count, streams, 8), dtype=np.uint8)
    for w in range(count):
        for b in range(8):
            for s in range(streams):
                words[w, s, b] = bits[latency + streams * (8 * w + b) + s]
    return words


def write_wrdata(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# SERIAL ORDER


def test_serial_order_puts_word_bit_zero_first():
    bits = prbs.sequence(7, 200, seed=9)
    words = words_from_serial(bits, 0, 5)
    assert np.array_equal(deser.serial_from_words(words), bits[:160])


def test_serial_order_rejects_a_wrong_shape():
    with pytest.raises(ValueError):
        deser.serial_from_words(np.zeros((3, 4, 7), dtype=np.uint8))


# SLICE CHECK


def test_data_slice_without_errors():
    bits = prbs.sequence(7, 400, seed=3)
    words = words_from_serial(bits, 37, 6)
    assert deser.check_slice("data", words, [bits]) == (0, 192)


def test_data_slice_counts_each_wrong_bit():
    bits = prbs.sequence(7, 400, seed=3)
    words = words_from_serial(bits, 37, 6)
    words[1, 2, 5] ^= 1
    words[4, 0, 0] ^= 1
    words[5, 3, 7] ^= 1
    assert deser.check_slice("data", words, [bits]) == (3, 192)


def test_data_slice_sees_swapped_streams_and_reversed_words():
    bits = prbs.sequence(7, 400, seed=3)
    words = words_from_serial(bits, 37, 6)
    swapped = words[:, [1, 0, 2, 3], :]
    reversed_bits = words[:, :, ::-1]
    assert deser.check_slice("data", swapped, [bits])[0] > 20
    assert deser.check_slice("data", reversed_bits, [bits])[0] > 20


def test_edge_slice_counts_errors_in_either_stream():
    sent = [prbs.sequence(7, 80, seed=seed) for seed in (5, 40, 77)]
    words = np.stack([sent[s][11:11 + 48].reshape(6, 8) for s in range(3)], axis=1)
    assert deser.check_slice("edge", words, sent) == (0, 144)
    first, last = words.copy(), words.copy()
    first[2, 0, 3] ^= 1
    last[2, 2, 3] ^= 1
    last[3, 2, 6] ^= 1
    assert deser.check_slice("edge", first, sent) == (1, 144)
    assert deser.check_slice("edge", last, sent) == (2, 144)


def test_slice_check_fails_without_words_or_with_too_few_bits_sent():
    bits = prbs.sequence(7, 100, seed=3)
    with pytest.raises(ValueError):
        deser.check_slice("data", np.zeros((0, 4, 8), dtype=np.uint8), [bits])
    with pytest.raises(ValueError):
        deser.check_slice("data", np.zeros((4, 4, 8), dtype=np.uint8), [bits])


# WORD CAPTURE


def capture_file(tmp_path, word_values):
    """clk_word of 8 ns period rising at 8 k + 4 ns, words launched on the rise."""
    time = np.arange(0, 64e-9, 50e-12)
    clock = np.where((time % 8e-9) < 4e-9, 0.0, 1.2)
    columns = {"v(clk_word)": clock}
    index = np.clip(((time - 4e-9) // 8e-9).astype(int), 0, len(word_values) - 1)
    for s in range(4):
        for b in range(8):
            columns[f"v(w{s}_{b})"] = 1.2 * np.array([word_values[i][s][b] for i in index])
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    return path


def test_words_read_back(tmp_path):
    rng = np.random.default_rng(1)
    values = rng.integers(0, 2, size=(8, 4, 8))
    words = deser.read_words(capture_file(tmp_path, values), 4, 1.2)
    falls = [t for t in np.arange(8e-9, 64e-9, 8e-9) if t >= deser.VALID_FROM]
    assert words.shape == (len(falls), 4, 8)
    for row, fall in zip(words, falls):
        assert np.array_equal(row, values[int(round(fall / 8e-9)) - 1])


def test_words_fail_on_missing_column_or_garbled_line(tmp_path):
    path = capture_file(tmp_path, np.zeros((8, 4, 8), dtype=int))
    with pytest.raises(ValueError):
        deser.read_words(path, 5, 1.2)
    lines = path.read_text().split("\n")
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        deser.read_words(path, 4, 1.2)
    with pytest.raises(ValueError):
        deser.read_words(tmp_path / "none.txt", 4, 1.2)


def test_words_fail_when_clk_word_stops(tmp_path):
    time = np.arange(0, 64e-9, 50e-12)
    columns = {"v(clk_word)": np.where(time < 10e-9, 1.2, 0.0)}
    for s in range(4):
        for b in range(8):
            columns[f"v(w{s}_{b})"] = np.zeros_like(time)
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    with pytest.raises(ValueError):
        deser.read_words(path, 4, 1.2)


# POWER


def currents(**values):
    base = {meter: 0.0 for meter in METERS}
    base.update(values)
    return base


def test_power_scales_each_block_to_the_product():
    data = currents(demux=2e-3, shift_h=0.4e-3, clock_h=0.1e-3, shift_l=0.4e-3, clock_l=0.1e-3,
                    deser=0.8e-3, divider=0.05e-3)
    edge = currents(shift_h=0.3e-3, clock_h=0.1e-3, shift_l=0.3e-3, clock_l=0.1e-3, deser=0.6e-3,
                    divider=0.05e-3)
    watts, blocks = deser.deserialiser_power([("data", 4, data), ("edge", 3, edge)], 2.5, 1.2)
    assert blocks["demux14_vcc"] == pytest.approx(8e-3)
    assert blocks["shifters_vcc"] == pytest.approx(19 * 0.1e-3)
    assert blocks["deser18_vdd"] == pytest.approx(19 * 0.2e-3)
    assert blocks["divider_vdd"] == pytest.approx(0.05e-3)
    expected = 2.5 * (8e-3 + 1.9e-3 + 0.1e-3) + 1.2 * (1.9e-3 + 0.1e-3 + 3.8e-3 + 0.05e-3)
    assert watts == pytest.approx(expected)


def test_power_takes_the_mean_of_unequal_slices_in_either_order():
    low, high = currents(demux=1e-3), currents(demux=3e-3)
    forward = deser.deserialiser_power([("data", 4, low), ("data", 4, high)], 2.5, 1.2)
    backward = deser.deserialiser_power([("data", 4, high), ("data", 4, low)], 2.5, 1.2)
    assert forward[1]["demux14_vcc"] == pytest.approx(8e-3)
    assert backward[0] == pytest.approx(forward[0])


def test_power_needs_a_demux14_slice():
    with pytest.raises(ValueError):
        deser.deserialiser_power([("edge", 3, currents())], 2.5, 1.2)
    with pytest.raises(ValueError):
        deser.deserialiser_power([], 2.5, 1.2)


def test_currents_are_read_with_their_sign_and_fail_when_missing():
    log = "\n".join(f"i_{meter} = {index + 1}.5e-04" for index, meter in enumerate(METERS))
    assert deser.slice_currents(log)["shift_h"] == pytest.approx(2.5e-4)
    with pytest.raises(ValueError):
        deser.slice_currents(log.replace("i_divider", "i_other"))
    with pytest.raises(ValueError):
        deser.analysis_seconds("no time here")
    assert deser.analysis_seconds("Total analysis time (seconds) = 12.5\n") == 12.5


# SOURCES


def test_data_source_steps_on_each_change():
    positive, negative = deser.pwl_pair([1, 1, 0, 1], 2e-9, 250e-12, 0.3)
    p = [float(word) for word in positive.split()]
    n = [float(word) for word in negative.split()]
    assert p[:2] == [0.0, 0.0] and n[:2] == [0.0, -0.3]
    # one fall at 2.5 ns and one rise at 2.75 ns, 20 ps each
    assert p[2:] == pytest.approx([2.5e-9, 0.0, 2.52e-9, -0.3, 2.75e-9, -0.3, 2.77e-9, 0.0])
    with pytest.raises(ValueError):
        deser.pwl_pair([], 2e-9, 250e-12, 0.3)


# SAMPLING MARGINS


def test_margins_take_the_nearest_change_of_any_stream(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    clock = np.where((time % 1e-9) < 0.5e-9, 0.0, 1.2)  # rises at k + 0.5 ns
    early = np.where(((time - 0.2e-9) // 1e-9) % 2 == 0, 0.0, 1.2)  # changes 300 ps before
    late = np.where(((time - 0.9e-9) // 1e-9) % 2 == 0, 0.0, 1.2)  # changes 400 ps after
    columns = {"v(ck1g)": clock, "v(d0)": early, "v(d1)": late}
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    setup, hold = deser.sampling_margins(path, 2, 1.2)
    assert setup == pytest.approx(300e-12, abs=15e-12)
    assert hold == pytest.approx(400e-12, abs=15e-12)
    columns = {"v(ck1g)": clock, "v(d0)": late, "v(d1)": early}
    write_wrdata(path, time, columns)
    assert deser.sampling_margins(path, 2, 1.2) == pytest.approx((setup, hold), abs=1e-12)


def test_margins_follow_the_named_clock_and_fail_without_it(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    buffer = np.where((time % 1e-9) < 0.5e-9, 0.0, 1.2)  # rises at k + 0.5 ns
    shift = np.where(((time - 0.1e-9) % 1e-9) < 0.5e-9, 0.0, 1.2)  # 100 ps later
    stream = np.where(((time - 0.2e-9) // 1e-9) % 2 == 0, 0.0, 1.2)  # changes at k + 0.2 ns
    path = tmp_path / "words.txt"
    write_wrdata(path, time, {"v(ck1g)": buffer, deser.SHIFT_CLOCK: shift, "v(d0)": stream})
    assert deser.sampling_margins(path, 1, 1.2) == pytest.approx((300e-12, 700e-12), abs=15e-12)
    assert deser.sampling_margins(path, 1, 1.2, deser.SHIFT_CLOCK) == pytest.approx((400e-12, 600e-12), abs=15e-12)
    write_wrdata(path, time, {"v(ck1g)": buffer, "v(d0)": stream})
    with pytest.raises(ValueError):
        deser.sampling_margins(path, 1, 1.2, deser.SHIFT_CLOCK)


def test_margins_fail_on_a_stream_that_never_changes(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    clock = np.where((time % 1e-9) < 0.5e-9, 0.0, 1.2)
    path = tmp_path / "words.txt"
    write_wrdata(path, time, {"v(ck1g)": clock, "v(d0)": np.zeros_like(time)})
    with pytest.raises(ValueError):
        deser.sampling_margins(path, 1, 1.2)


# WORD LAUNCH


def test_clock_to_output_is_the_slowest_bit(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    clock = np.where((time % 8e-9) < 4e-9, 0.0, 1.2)  # rises at 8 k + 4 ns
    columns = {"v(clk_word)": clock}
    for s in range(4):
        for b in range(8):
            delay = 200e-12 if (s, b) == (2, 5) else 100e-12
            columns[f"v(w{s}_{b})"] = np.where(((time - 4e-9 - delay) // 8e-9) % 2 == 0, 1.2, 0.0)
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    assert deser.clock_to_output(path, 4, 1.2) == pytest.approx(200e-12, abs=15e-12)


def test_clock_to_output_fails_without_a_word_change(tmp_path):
    time = np.arange(0, 40e-9, 10e-12)
    columns = {"v(clk_word)": np.where((time % 8e-9) < 4e-9, 0.0, 1.2)}
    for s in range(4):
        for b in range(8):
            columns[f"v(w{s}_{b})"] = np.zeros_like(time)
    path = tmp_path / "words.txt"
    write_wrdata(path, time, columns)
    with pytest.raises(ValueError):
        deser.clock_to_output(path, 4, 1.2)


def test_ramp_rises_smoothly_to_its_final_value():
    words = deser.ramp(1.4)[4:-1].split()
    times, levels = [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]
    assert times[0] == 0 and times[-1] == pytest.approx(deser.RAMP)
    assert levels[0] == 0 and levels[-1] == pytest.approx(1.4)
    assert np.all(np.diff(levels) > 0)
    assert levels[1] < 0.05 * 1.4 and levels[-2] > 0.95 * 1.4
    assert "{vcc*1.00000}" in deser.ramp("vcc")
