import re
import types
from pathlib import Path

import numpy as np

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
    period = 1 / 7.3e9
    stop = blocks.stop_time(period)
    least = blocks.RING_SETTLE + (blocks.RING_CYCLES + 1) * period
    assert least < stop < least + blocks.STOP_MARGIN * 3 * period
    assert round(stop / 10e-12, 6) == round(stop / 10e-12)
    assert blocks.stop_time(period, cycles=3) - stop == pytest.approx(blocks.STOP_MARGIN * period, abs=10e-12)
    with pytest.raises(ValueError):
        blocks.stop_time(0.0)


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


# RING JITTER

def sine(amplitude=0.3, hertz=8e9, step=1e-13, stop=1e-9):
    t = np.arange(0.0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * hertz * t + 0.4)


def test_edge_slope_of_a_sine():
    t, wave = sine()
    slope, amplitude = blocks.edge_slope(t, wave)
    assert slope == pytest.approx(2 * np.pi * 8e9 * 0.3, rel=1e-3)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    slope, amplitude = blocks.edge_slope(t, 0.5 * wave, settle=0.2e-9)
    assert slope == pytest.approx(np.pi * 8e9 * 0.3, rel=1e-3)


def test_edge_slope_refuses_a_stopped_or_garbled_clock():
    t, wave = sine(stop=0.15e-9)
    with pytest.raises(ValueError):
        blocks.edge_slope(t, wave)
    t, wave = sine()
    with pytest.raises(ValueError):
        blocks.edge_slope(t, np.where(t > 0.5e-9, np.nan, wave))
    with pytest.raises(ValueError):
        blocks.edge_slope(t[::-1], wave)
    with pytest.raises(ValueError):
        blocks.edge_slope(t, np.full(t.size, 0.1))


def test_integrated_noise_of_a_flat_density_and_of_an_rc_pole():
    frequency = np.logspace(8, 12, 81)
    flat = np.full(frequency.size, 1e-9)
    assert blocks.integrated_noise(frequency, flat) == pytest.approx(1e-9 * np.sqrt(1e12 - 1e8), rel=0.01)
    assert blocks.integrated_noise(frequency, flat, 1e8, 1e10) == pytest.approx(1e-9 * np.sqrt(1e10 - 1e8), rel=0.01)

    # 100 ohm and 100 fF: kT/C when the band holds the whole pole
    resistance, capacitance, boltzmann = 100.0, 100e-15, 1.380649e-23 * 300.0
    pole = 1 / (2 * np.pi * resistance * capacitance)
    frequency = np.logspace(6, 15, 181)
    density = np.sqrt(4 * boltzmann * resistance) / np.sqrt(1 + (frequency / pole) ** 2)
    total = blocks.integrated_noise(frequency, density, 1e6, 1e15)
    assert total == pytest.approx(np.sqrt(boltzmann / capacitance), rel=0.02)


def test_integrated_noise_refuses_a_short_or_garbled_density():
    frequency = np.logspace(8, 11, 61)
    with pytest.raises(ValueError):
        blocks.integrated_noise(frequency, np.full(61, 1e-9))
    frequency = np.logspace(8, 12, 81)
    with pytest.raises(ValueError):
        blocks.integrated_noise(frequency, np.full(80, 1e-9))
    with pytest.raises(ValueError):
        blocks.integrated_noise(frequency, np.where(frequency > 1e10, -1e-9, 1e-9))
    with pytest.raises(ValueError):
        blocks.integrated_noise(frequency[::-1], np.full(81, 1e-9))


def test_ring_jitter_adds_crossings_and_walks_once_a_crossing():
    # 1 mV over 10 mV/ps is 0.1 ps a crossing
    jitter = blocks.ring_jitter(1e-3, 1e10, 2e-3, 1e10, period=2 * blocks.UI)
    assert jitter["core_crossing_s"] == pytest.approx(0.1e-12)
    assert jitter["cycle_s"] == pytest.approx(0.2e-12)
    assert jitter["walk_ui"] == pytest.approx(0.1e-12 * np.sqrt(2) / blocks.UI)
    assert jitter["sample_ui"] == pytest.approx(0.2e-12 / blocks.UI)
    slower = blocks.ring_jitter(1e-3, 1e10, 2e-3, 1e10, period=4 * blocks.UI)
    assert slower["walk_ui"] == pytest.approx(jitter["walk_ui"] / np.sqrt(2))


@pytest.mark.parametrize("arguments", [(-1e-3, 1e10, 1e-3, 1e10, 1e-10), (1e-3, 0.0, 1e-3, 1e10, 1e-10),
                                       (1e-3, 1e10, np.nan, 1e10, 1e-10), (1e-3, 1e10, 1e-3, 1e10, -1e-10)])
def test_ring_jitter_refuses_bad_figures(arguments):
    with pytest.raises(ValueError):
        blocks.ring_jitter(*arguments)


def test_opened_ring_puts_every_pair_base_on_its_own_port():
    text, ports = blocks.opened_ring()
    assert sorted(ports) == ["xqa_i1", "xqa_i2", "xqa_q1", "xqa_q2", "xqb_i1", "xqb_i2", "xqb_q1", "xqb_q2"]
    header = next(line for line in text.split("\n") if line.startswith(".subckt"))
    assert header.startswith(".subckt ring_osc_open ckip ckin ckqp ckqn")
    assert header.split()[-8:] == list(ports.values())
    line = next(line for line in text.split("\n") if line.startswith("xqa_i1 "))
    assert line.split()[1:4] == ["ckin", "base_qa_i1", "ta_i"]
    line = next(line for line in text.split("\n") if line.startswith("xqb_q1 "))
    assert line.split()[1:4] == ["ckqn", "base_qb_q1", "tb_q"]


def test_base_levels_steer_the_i_input_pair_and_balance_its_cross_pair():
    levels = blocks.base_levels(0.5)
    assert levels["xqa_i2"] - levels["xqa_i1"] == pytest.approx(0.5)
    assert levels["xqb_i1"] == levels["xqb_i2"] == 0.0
    assert levels["xqa_q1"] == levels["xqa_q2"] == 0.0
    assert levels["xqb_q1"] - levels["xqb_q2"] == pytest.approx(0.5)


# RING FREQUENCY

def quadrature_ring(frequency, lag_deg, stop, settle_hz=None, points=4000):
    """I and Q of a ring that runs at settle_hz, if given, until the settling time and at frequency after it."""
    t = np.linspace(0.0, stop, points)
    rate = np.where(t < blocks.RING_SETTLE, settle_hz or frequency, frequency)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(t))]) + 0.3
    return t, 0.3 * np.sin(phase), 0.3 * np.sin(phase - np.radians(lag_deg))


def test_settled_frequency_times_the_ring_after_settling():
    t, i, q = quadrature_ring(8.0e9, 90.0, blocks.stop_time(1 / 8e9), settle_hz=6.0e9)
    frequency, lag = blocks.settled_frequency(t, i, q)
    assert frequency == pytest.approx(8.0e9, rel=2e-4)
    assert lag == pytest.approx(90.0, abs=0.5)
    t, i, q = quadrature_ring(4.0e9, 90.0, blocks.stop_time(1 / 4e9))
    assert blocks.settled_frequency(t, i, q)[0] == pytest.approx(4.0e9, rel=2e-4)


def test_settled_frequency_tells_a_lead_from_a_lag():
    t, i, q = quadrature_ring(8.0e9, 80.0, blocks.stop_time(1 / 8e9))
    assert blocks.settled_frequency(t, i, q)[1] == pytest.approx(80.0, abs=0.5)
    assert blocks.settled_frequency(t, q, i)[1] == pytest.approx(280.0, abs=0.5)


def test_settled_frequency_fails_on_a_short_or_stopped_ring():
    t, i, q = quadrature_ring(8.0e9, 90.0, blocks.RING_SETTLE + 2 / 8e9)
    with pytest.raises(ValueError):
        blocks.settled_frequency(t, i, q)
    t, i, q = quadrature_ring(8.0e9, 90.0, blocks.stop_time(1 / 8e9))
    with pytest.raises(ValueError):
        blocks.settled_frequency(t, i * 0.01, q)
    with pytest.raises(ValueError):
        blocks.settled_frequency(t, i, q[:-1])
    i[-5] = np.nan
    with pytest.raises(ValueError):
        blocks.settled_frequency(t, i, q)


# RING RUNS

def ring_runner(tmp_path):
    files = []
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
        files.append(str(tmp_path / name))
    corner = types.SimpleNamespace(header=files[0], netlist=files[1], vdd=1.2, vcc=2.5, name="tt")
    return blocks.Runner(corner, tmp_path / "runs")


def fake_ngspice(failures, frequency=8.0e9):
    """An ngspice.run that fails the given number of times, then writes ring_0.txt for a ring at frequency."""
    decks = []

    def run(deck, log, minutes=30):
        decks.append(Path(deck).name)
        if len(decks) <= failures:
            raise RuntimeError("timestep too small")
        stop = float(re.findall(r"^tran \S+ (\S+)", Path(deck).read_text(), re.M)[0])
        t, i, q = quadrature_ring(frequency, 90.0, stop)
        rows = "\n".join(f"{a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(t, i, q))
        (Path(deck).parent / "ring_0.txt").write_text(" time ring_i ring_q\n" + rows + "\n")
        return ""
    return run, decks


def test_ring_runs_count_each_retry_and_run_later(tmp_path, monkeypatch):
    runner = ring_runner(tmp_path)
    run, decks = fake_ngspice(2)
    monkeypatch.setattr(blocks.ngspice, "run", run)
    stop = blocks.stop_time(1 / 8e9)
    result = blocks.ring_runs(runner, "* fragment\n", "", [dict(band=3, fine=128, stop=stop)], "ring_test")
    assert result[0]["f_hz"] == pytest.approx(8.0e9, rel=2e-4)
    assert runner.retries == 2
    assert decks == ["ring_test.sp", "ring_test_shunt.sp", "ring_test_sparse.sp"]
    assert f"tran 1e-12 {stop + 10e-12:g}" in (runner.folder / "ring_test_sparse.sp").read_text()
    assert ".options klu" not in (runner.folder / "ring_test_sparse.sp").read_text()


def test_ring_runs_fail_when_every_retry_fails(tmp_path, monkeypatch):
    runner = ring_runner(tmp_path)
    run, decks = fake_ngspice(10)
    monkeypatch.setattr(blocks.ngspice, "run", run)
    with pytest.raises(RuntimeError):
        blocks.ring_runs(runner, "* fragment\n", "", [dict(band=3, fine=128, stop=1e-9)], "ring_test")
    assert len(decks) == 4
    assert runner.retries == 3
