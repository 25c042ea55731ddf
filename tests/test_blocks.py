import types

import pytest

from athwart import blocks


# ECHOED ROWS

def test_echoed_reads_tagged_rows_in_order():
    log = "noise\nsweep 1 2 3\ncode -32 0.5 1e-3\nsweep -4.5e-3 0 7\n"
    assert blocks.echoed(log, "sweep") == [[1.0, 2.0, 3.0], [-4.5e-3, 0.0, 7.0]]
    assert blocks.echoed(log, "code") == [[-32.0, 0.5, 1e-3]]
    assert blocks.echoed(log, "none") == []


def test_echoed_fails_on_a_garbled_row():
    with pytest.raises(RuntimeError):
        blocks.echoed("sweep 1 two 3\n", "sweep")


# CODE SOURCES

def test_code_alters_follow_twos_complement():
    text = blocks.code_alters(-1, 1.2)
    assert text.count("dc=1.2") == 6
    text = blocks.code_alters(5, 1.2)
    assert "alter vos0 dc=1.2" in text and "alter vos2 dc=1.2" in text
    assert "alter vos1 dc=0" in text and "alter vos5 dc=0" in text
    with pytest.raises(ValueError):
        blocks.code_alters(32, 1.2)


# HIERARCHY LINES

def test_hierarchy_lines_copy_the_lane_decap_onto_die_nets():
    text = blocks.hierarchy_lines("lane_top", ("xdecap", "xr_damp"))
    lines = text.strip().split("\n")
    assert any(line.startswith("xdecap vcc_die gnd_die cap_cmim") for line in lines)
    assert any(line.startswith("xr_damp lane_top_decap_mid gnd_die gnd_die rsil") for line in lines)
    assert all("=" in line for line in lines)


def test_hierarchy_lines_fail_on_a_missing_cell_or_instance():
    with pytest.raises(RuntimeError):
        blocks.hierarchy_lines("no_such_cell", ("x",))
    with pytest.raises(RuntimeError):
        blocks.hierarchy_lines("lane_top", ("xnothing",))


# RUNNER

def test_runner_fails_on_missing_include(tmp_path):
    corner = types.SimpleNamespace(header=str(tmp_path / "none.spice"), netlist=str(tmp_path / "cells.spice"),
                                   vdd=1.2, vcc=2.5, name="tt")
    runner = blocks.Runner(corner, tmp_path / "runs")
    with pytest.raises(RuntimeError):
        runner.head("title")


def test_hierarchy_lines_flatten_the_clocking_onto_its_ports():
    text = blocks.hierarchy_lines("lane_clock", ports=blocks.CLOCK_PORTS)
    assert "xbuf_i lane_clock_rip lane_clock_rin cip cin ibias vcc_die gnd_die clk_buffer" in text
    assert any(line.startswith("xring lane_clock_rip lane_clock_rin lane_clock_rqp lane_clock_rqn band4")
               for line in text.split("\n"))
    assert blocks.RING_CORE[0] in blocks.ring_start()
    with pytest.raises(RuntimeError):
        blocks.hierarchy_lines("lane_clock", ports=("nothing",))


def test_stop_time_is_on_a_10_ps_grid_and_long_enough():
    stop = blocks.stop_time(1 / 7.3e9)
    assert stop >= blocks.RING_SETTLE + blocks.RING_PERIODS / 7.3e9
    assert stop - (blocks.RING_SETTLE + blocks.RING_PERIODS / 7.3e9) < 10e-12
    assert round(stop / 10e-12, 6) == round(stop / 10e-12)


def test_nearest_codes_keep_to_the_simulated_bands_in_either_order():
    from benches import model as bench
    table = [[7.0e9, 7.5e9, 7.9e9, 8.3e9, 8.6e9], [7.6e9, 7.95e9, 8.06e9, 8.2e9, 8.4e9], [8.0e9] * 5]
    assert bench.nearest_codes(table, [0, 1]) == (1, 64)
    assert bench.nearest_codes(table, [1, 0]) == (1, 64)
    assert bench.nearest_codes(table, [0]) == (0, 128)
    with pytest.raises(ValueError):
        bench.nearest_codes(table, [])


def test_nearest_codes_list_the_nearest_first():
    from benches import model as bench
    table = [[7.0e9, 7.5e9, 7.9e9, 8.3e9, 8.6e9], [7.6e9, 7.95e9, 8.06e9, 8.2e9, 8.4e9]]
    assert bench.nearest_codes(table, [0, 1], count=3) == [(1, 64), (1, 128), (0, 128)]
