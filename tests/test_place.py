import numpy as np
import pytest

from athwart import place

PS = 1e-12


def tt_deser():
    captures = [place.Capture(949 * PS, 0, 2095 * PS), place.Capture(199 * PS, 1, 1845 * PS),
                place.Capture(449 * PS, 2, 1595 * PS), place.Capture(699 * PS, 3, 1346 * PS)]
    return place.Deser(captures, 43 * PS)


def tt_edges():
    q0, q1, q2 = (place.Neighbour(247 * PS, 0), place.Neighbour(247 * PS, 1), place.Neighbour(311 * PS, 2))
    return {"E0": place.Edge(144 * PS, q0, q2), "E1": place.Edge(144 * PS, q2, q1)}


# KNOWN ANSWER


def test_tt_places():
    edges, deser = tt_edges(), tt_deser()
    e0 = place.place(edges["E0"], deser, 100 * PS)
    e1 = place.place(edges["E1"], deser, 100 * PS)
    assert (e0.place, e1.place) == (40, 41)
    assert e0.edge_before == pytest.approx(799 * PS)
    assert e0.edge_after == pytest.approx(201 * PS)
    assert e0.data_after == pytest.approx(48 * PS)


def test_late_shift_clock_moves_the_edge_a_slot():
    deser = tt_deser()
    deser.shift_clock = 300 * PS
    assert place.place(tt_edges()["E0"], deser, 100 * PS).place == 40 + 16


# SWAPPED EDGE


def test_swapped_neighbours_fail():
    edge = tt_edges()["E0"]
    swapped = place.Edge(edge.change, edge.right, edge.left)
    with pytest.raises(ValueError, match="right neighbour"):
        place.place(swapped, tt_deser(), 100 * PS)


# MISSING INPUT


def test_no_capture_fails():
    with pytest.raises(ValueError, match="no deser capture"):
        place.place(tt_edges()["E0"], place.Deser([], 43 * PS), 100 * PS)


def test_unknown_stream_fails():
    edge = place.Edge(144 * PS, place.Neighbour(247 * PS, 4), place.Neighbour(311 * PS, 2))
    with pytest.raises(ValueError, match="q4"):
        place.place(edge, tt_deser(), 100 * PS)


# DESER TIMING FROM WAVEFORMS


def slice_waves(lag=0):
    """A slice with ideal clocks: k2 edges at 199 ps + 250 ps n, shift edges at 43 ps + 1 ns n."""
    time = np.arange(0, 40e-9, 5 * PS)
    k1 = np.sin(2 * np.pi * time / 1e-9)
    k2 = np.sin(2 * np.pi * (time - 199 * PS) / 500 * 1e12)
    shift = 1.2 * ((time - 43 * PS) % 1e-9 < 0.5e-9)
    bits = np.random.default_rng(3).integers(0, 2, 200)
    window = np.floor((time - 52 * PS) / 250e-12).astype(int)
    stream = np.where(bits[np.clip(window, 0, 199)] > 0, 0.3, -0.3)
    # output j at shift edge m holds bit 4 m + j - 7 + lag of the stream
    edges = 43 * PS + 1e-9 * np.arange(40)
    outputs = []
    for output in range(4):
        values = np.zeros_like(time)
        for number, edge in enumerate(edges):
            index = np.clip(4 * number + output - 7 + lag, 0, 199)
            values[(time >= edge - 0.5e-9) & (time < edge + 0.5e-9)] = 1.2 * bits[index]
        outputs.append(values)
    return time, k1, k2, shift, stream, outputs


def test_deser_timing_from_waves():
    time, k1, k2, shift, stream, outputs = slice_waves()
    deser = place.deser_timing(time, k1, k2, shift, stream, outputs, 1.2, 12e-9)
    assert deser.shift_clock == pytest.approx(43 * PS, abs=2 * PS)
    assert sorted(capture.output for capture in deser.captures) == [0, 1, 2, 3]


def test_deser_timing_without_stream_fails():
    time, k1, k2, shift, _, outputs = slice_waves()
    with pytest.raises(ValueError):
        place.deser_timing(time, k1, k2, shift, np.zeros_like(time), outputs, 1.2, 12e-9)


# EDGE SHIFTER


def test_shifter_delays_known_answer():
    time = np.arange(0, 10e-9, 1 * PS)
    edge = np.where((time > 3e-9) & (time < 6e-9), 0.3, -0.3)
    shifted = np.where((time > 3.5e-9) & (time < 6.5e-9), 1.2, 0.0)
    delays = place.shifter_delays(time, edge, shifted, 1.2, 2e-9)
    assert delays == pytest.approx([500 * PS, 500 * PS], abs=2 * PS)


def test_shifter_that_never_follows_fails():
    time = np.arange(0, 10e-9, 1 * PS)
    edge = np.where(time > 3e-9, 0.3, -0.3)
    with pytest.raises(ValueError, match="does not follow"):
        place.shifter_delays(time, edge, np.zeros_like(time), 1.2, 2e-9)


def test_shifter_deck_drives_the_edge_shifter():
    time = np.array([2e-9, 3e-9])
    deck = place.shifter_deck("header.spice", "cells.spice", "circuits", time, [2.2, 2.5], [2.5, 2.2])
    assert "xshift ep en be ibias vcc vdd 0 cml2cmos" in deck
    assert "vep ep 0 pwl(0.00000e+00 2.20000" in deck
    assert deck.rstrip().endswith(".end")
