import re

import numpy as np
import pytest

from athwart import driver


def points(text):
    assert text.startswith("PWL(") and text.endswith(")")
    values = [float(word) for word in re.sub(r"\n\+", " ", text[4:-1]).split()]
    assert len(values) % 2 == 0
    return np.array(values).reshape(-1, 2)


# PWL
def test_edges_centred_on_boundaries():
    table = points(driver.pwl([0, 1, 1, 0], ui=100e-12, rise=20e-12, high=1.0, low=0.0, delay=50e-12))
    expected = [(0, 0), (140e-12, 0), (160e-12, 1), (340e-12, 1), (360e-12, 0)]
    assert np.allclose(table, expected, rtol=0, atol=1e-15)


def test_levels_and_no_points_without_change():
    table = points(driver.pwl([1, 1, 1], ui=62.5e-12, rise=20e-12, high=0.4, low=-0.4))
    assert np.allclose(table, [(0, 0.4)])


def test_long_sequence_is_continued_and_monotonic():
    bits = [k % 2 for k in range(40)]
    text = driver.pwl(bits)
    assert "\n+ " in text
    table = points(text)
    assert len(table) == 1 + 2 * 39
    assert np.all(np.diff(table[:, 0]) > 0)
    crossings = (table[1::2, 0] + table[2::2, 0]) / 2
    assert np.allclose(crossings, np.arange(1, 40) * driver.UI, rtol=0, atol=1e-16)


def test_bad_bits_or_timing_fail():
    with pytest.raises(ValueError):
        driver.pwl([])
    with pytest.raises(ValueError):
        driver.pwl([0, 2, 1])
    with pytest.raises(ValueError):
        driver.pwl([0, 1], ui=10e-12, rise=20e-12)


# OFFSET
def test_offset_known_answers():
    assert driver.offset_for_pads(12e-3, channel=0.0) == pytest.approx(24e-3)
    assert driver.offset_for_pads(12e-3, channel=50.0) == pytest.approx(36e-3)
    assert driver.offset_for_pads(-12e-3, channel=2.5) == pytest.approx(-24.6e-3)
    assert driver.dc_loss_db(channel=50.0) == pytest.approx(20 * np.log10(1.5))


def test_channel_resistance_of_trace():
    assert driver.channel_ohms() == pytest.approx(2.5, rel=1e-6)
    assert driver.channel_ohms(start="inn", end="outn") == pytest.approx(2.5, rel=1e-6)


def test_channel_resistance_network(tmp_path):
    deck = tmp_path / "net.sp"
    deck.write_text(".subckt net a b\nr1 a m 10\nr2 a m 10\nl1 m k 1n\nr3 k b 3\nc1 k 0 1p\nr4 k 0 1meg\nr5 x y 7\nc2 y b 1p\n.ends net\n")
    assert driver.channel_ohms(deck, "net", "a", "b") == pytest.approx(8.0, rel=1e-4)


def test_channel_resistance_bad_decks(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(".subckt net a b\nr1 a m 10\nq1 m b 0 npn\n.ends net\n")
    with pytest.raises(ValueError):
        driver.channel_ohms(deck, "net", "a", "b")
    deck.write_text(".subckt net a b\nr1 a m 10\nc1 m b 1p\n.ends net\n")
    with pytest.raises(ValueError):
        driver.channel_ohms(deck, "net", "a", "b")
    deck.write_text(".subckt net a b\nr1 a b 1x0\n.ends net\n")
    with pytest.raises(ValueError):
        driver.channel_ohms(deck, "net", "a", "b")
    with pytest.raises(ValueError):
        driver.channel_ohms(deck, "other", "a", "b")
    with pytest.raises(FileNotFoundError):
        driver.channel_ohms(tmp_path / "absent.sp")


# DRIVER LINES
def test_driver_levels_and_offset_sign():
    text = driver.driver_lines([1, 0], vcm=1.8, offset=24e-3, outp="padp", outn="padn")
    lines = text.splitlines()
    source_p = next(line for line in lines if line.startswith("vdrvp "))
    source_n = next(line for line in lines if line.startswith("vdrvn "))
    p = points(source_p.split(" ", 3)[3])
    n = points(source_n.split(" ", 3)[3])
    assert p[0, 1] == pytest.approx(1.8 + 0.012 + 0.4)
    assert n[0, 1] == pytest.approx(1.8 - 0.012 - 0.4)
    assert p[-1, 1] == pytest.approx(1.8 + 0.012 - 0.4)
    assert n[-1, 1] == pytest.approx(1.8 - 0.012 + 0.4)
    assert np.allclose((p[:, 1] + n[:, 1]) / 2, 1.8)
    assert np.allclose(p[:, 1] - n[:, 1] - 0.024, [0.8, 0.8, -0.8])
    assert "rdrvp drvp_src padp 50" in lines
    assert "rdrvn drvn_src padn 50" in lines


def test_driver_default_offset_gives_pads_offset():
    text = driver.driver_lines([0], vcm=1.8)
    p = points(text.splitlines()[0].split(" ", 3)[3])
    n = points(text.splitlines()[1].split(" ", 3)[3])
    open_circuit = (p[0, 1] - n[0, 1]) + 0.8
    at_pads = open_circuit * driver.TERMINATION_OHMS / (2 * driver.SOURCE_OHMS + 2 * 2.5 + driver.TERMINATION_OHMS)
    assert at_pads == pytest.approx(12e-3, rel=1e-4)
