from pathlib import Path

import numpy as np
import pytest

from athwart import ring
from benches import osc


def clock(f, phase_deg=0.0, stop=1.2e-9, amplitude=0.3, points=6000):
    t = np.linspace(0.0, stop, points)
    return t, amplitude * np.sin(2 * np.pi * f * t - np.radians(phase_deg))


# FREQUENCY


def test_frequency_of_a_known_clock():
    t, v = clock(8.0e9)
    assert ring.frequency(t, v) == pytest.approx(8.0e9, rel=1e-4)
    t, v = clock(5.3e9, stop=1.6e-9)
    assert ring.frequency(t, v) == pytest.approx(5.3e9, rel=1e-4)


def test_frequency_ignores_the_start():
    t, v = clock(8.0e9)
    v = np.where(t < 0.2e-9, 0.3 * np.sin(2 * np.pi * 20e9 * t), v)
    assert ring.frequency(t, v, settle=0.25e-9) == pytest.approx(8.0e9, rel=1e-4)


def test_stopped_ring_fails():
    t = np.linspace(0.0, 1.2e-9, 1000)
    with pytest.raises(ValueError, match="not running"):
        ring.frequency(t, np.full_like(t, 0.02))
    with pytest.raises(ValueError, match="not running"):
        ring.frequency(*clock(8.0e9, amplitude=0.02))


def test_too_few_periods_fail():
    t, v = clock(3.0e9, stop=1.2e-9)
    with pytest.raises(ValueError, match="whole periods"):
        ring.frequency(t, v)


def test_three_periods_are_enough_when_asked():
    t, v = clock(5.0e9, stop=0.25e-9 + 3.9 / 5.0e9)
    assert ring.frequency(t, v, least_cycles=3) == pytest.approx(5.0e9, rel=1e-4)
    with pytest.raises(ValueError, match="3 whole periods after settling, 4 needed"):
        ring.frequency(t, v)
    _, q = clock(5.0e9, phase_deg=90.0, stop=t[-1])
    assert ring.quadrature_lag(t, v, q, least_cycles=3) == pytest.approx(90.0, abs=0.2)


def test_garbled_waveform_fails():
    t, v = clock(8.0e9)
    with pytest.raises(ValueError):
        ring.frequency(t[:-5], v)
    with pytest.raises(ValueError):
        ring.frequency(t[:100], v[:100])


def test_quadrature_lag_has_a_sign():
    t, i = clock(8.0e9)
    _, q = clock(8.0e9, phase_deg=90.0)
    assert ring.quadrature_lag(t, i, q) == pytest.approx(90.0, abs=0.2)
    assert ring.quadrature_lag(t, q, i) == pytest.approx(270.0, abs=0.2)
    _, late = clock(8.0e9, phase_deg=80.0)
    assert ring.quadrature_lag(t, i, late) == pytest.approx(80.0, abs=0.2)


# BAND TABLE


def table_of(ends):
    return {band: (low * 1e9, high * 1e9) for band, (low, high) in ends.items()}


def test_overlap_of_known_bands():
    table = table_of({0: (8.8, 9.6), 1: (8.2, 9.0), 2: (7.6, 8.4), 3: (7.1, 7.8), 4: (6.6, 7.3)})
    result = ring.overlaps(table)
    # pair 2-3: 7.8 - 7.6 over the larger range 0.8
    assert result[2] == pytest.approx(25.0)
    assert result[1] == pytest.approx(25.0)
    assert result[0] == pytest.approx(25.0)
    assert result[3] == pytest.approx(100.0 * (7.3 - 7.1) / 0.7)
    assert min(result.values()) == pytest.approx(25.0)


def test_overlap_worst_in_both_orders():
    first = table_of({0: (8.7, 9.5), 1: (8.1, 8.8), 2: (7.6, 8.3), 3: (7.1, 7.8), 4: (6.6, 7.3)})
    last = table_of({0: (8.7, 9.5), 1: (8.1, 8.9), 2: (7.6, 8.3), 3: (7.1, 7.8), 4: (6.6, 7.2)})
    worst_first = ring.overlaps(first)
    worst_last = ring.overlaps(last)
    assert min(worst_first, key=worst_first.get) == 0
    assert min(worst_first.values()) == pytest.approx(100.0 * 0.1 / 0.8)
    assert min(worst_last, key=worst_last.get) == 3
    assert min(worst_last.values()) == pytest.approx(100.0 * 0.1 / 0.7)


def test_gap_between_bands_is_negative():
    table = table_of({0: (8.6, 9.4), 1: (7.9, 8.4), 2: (7.2, 7.8), 3: (6.6, 7.3)})
    assert ring.overlaps(table)[0] < 0
    assert ring.overlaps(table)[1] < 0
    assert ring.overlaps(table)[2] > 0


def test_overlap_needs_the_neighbours():
    with pytest.raises(ValueError, match="both needed"):
        ring.overlaps(table_of({4: (7.6, 8.4), 5: (7.2, 7.9)}))
    with pytest.raises(ValueError, match="no band reaches"):
        ring.overlaps(table_of({0: (9.0, 9.8), 1: (8.6, 9.3)}))


def test_fine_range_must_rise():
    with pytest.raises(ValueError, match="does not raise"):
        ring.overlaps(table_of({0: (9.0, 9.8), 1: (8.4, 8.1), 2: (7.6, 8.4)}))


def test_band_steps_use_both_ends():
    table = table_of({0: (9.0, 10.0), 1: (8.4, 9.2), 2: (8.0, 8.8)})
    steps = ring.band_steps(table)
    assert steps[0] == pytest.approx(100.0 * 0.7 / 1.0)
    assert steps[1] == pytest.approx(100.0 * 0.4 / 0.8)
    with pytest.raises(ValueError):
        ring.band_steps(table_of({0: (9.0, 10.0), 2: (8.0, 8.8)}))


def test_band_fit_recovers_an_affine_period():
    weights = [90e-12, 1.1e-12, 2.3e-12, 4.4e-12, 9.0e-12, 17.5e-12]

    def period(code):
        return weights[0] + sum(weights[k + 1] for k in range(5) if code >> k & 1)

    runs = {code: 1.0 / period(code) for code in osc.FIT_BANDS}
    predict, worst = ring.fit_bands(runs)
    assert worst < 1e-9
    for code in (3, 15, 16, 27):
        assert predict(code) == pytest.approx(1.0 / period(code), rel=1e-9)
    with pytest.raises(ValueError, match="needs codes"):
        ring.fit_bands({code: f for code, f in runs.items() if code != 8})


# DRIFT AND WINDOW


def drift_grid(temps=(-40.0, 27.0, 105.0), vccs=(2.375, 2.625), vdds=(1.14, 1.26)):
    # 8 GHz at 27 C, 2.5 V and 1.2 V; -20 MHz/K, -300 MHz/V of vcc, +100 MHz/V of vdd
    return {(t, c, d): 8.0e9 - 20e6 * (t - 27.0) - 300e6 * (c - 2.5) + 100e6 * (d - 1.2)
            for t in temps for c in vccs for d in vdds}


def test_drift_of_a_known_grid():
    spans = ring.drift(drift_grid())
    assert spans["temp"] == pytest.approx(20e6 * 145)
    assert spans["vcc"] == pytest.approx(300e6 * 0.25)
    assert spans["vdd"] == pytest.approx(100e6 * 0.12)
    assert spans["total"] == pytest.approx(20e6 * 145 + 300e6 * 0.25 + 100e6 * 0.12)


def test_drift_takes_the_worst_supply_point_in_both_orders():
    for bent, other in (((2.375, 1.14), (2.625, 1.26)), ((2.625, 1.26), (2.375, 1.14))):
        grid = {key: 8.0e9 for key in drift_grid()}
        grid[(105.0, *bent)] = 7.7e9
        grid[(105.0, *other)] = 7.9e9
        spans = ring.drift(grid)
        assert spans["temp"] == pytest.approx(0.3e9)
        assert spans["total"] == pytest.approx(0.3e9)
        assert spans["vcc"] == pytest.approx(0.3e9)


def test_drift_needs_a_whole_grid():
    grid = drift_grid()
    del grid[(27.0, 2.625, 1.14)]
    with pytest.raises(ValueError, match="lacks"):
        ring.drift(grid)
    with pytest.raises(ValueError, match="two values of vdd"):
        ring.drift(drift_grid(vdds=(1.2,)))
    with pytest.raises(ValueError):
        ring.drift({})
    grid = drift_grid()
    grid[(27.0, 2.625, 1.14)] = float("nan")
    with pytest.raises(ValueError, match="no positive"):
        ring.drift(grid)


def test_band_step_takes_the_larger_neighbour_in_both_orders():
    table = table_of({4: (8.6, 9.4), 5: (8.1, 8.9), 6: (7.8, 8.6)})
    assert ring.band_step(table, 5) == pytest.approx(0.5e9)
    table = table_of({4: (8.4, 9.2), 5: (8.1, 8.9), 6: (7.6, 8.4)})
    assert ring.band_step(table, 5) == pytest.approx(0.5e9)
    assert ring.band_step(table, 6) == pytest.approx(0.5e9)
    with pytest.raises(ValueError, match="no neighbour"):
        ring.band_step(table_of({5: (8.1, 8.9), 7: (7.6, 8.4)}), 5)


def test_window_of_a_known_band():
    margin, first, last = ring.window(7.6e9, 8.4e9, 0.3e9, 0.2e9)
    assert margin == pytest.approx(0.1e9)
    assert (first, last) == (64, 191)
    margin, first, last = ring.window(7.6e9, 8.4e9, 0.5e9, 0.2e9)
    assert margin == pytest.approx(-0.1e9)
    margin, first, last = ring.window(7.6e9, 8.0e9, 0.2e9, 0.25e9)
    assert margin == pytest.approx(-0.3e9)
    assert first > last


def test_window_refuses_a_falling_band():
    with pytest.raises(ValueError):
        ring.window(8.4e9, 7.6e9, 0.3e9, 0.2e9)
    with pytest.raises(ValueError):
        ring.window(7.6e9, 8.4e9, 0.0, 0.2e9)
    with pytest.raises(ValueError):
        ring.window(7.6e9, 8.4e9, 0.3e9, -0.1e9)


# DECK AND SEARCH


def test_deck_sets_every_run():
    text = ring.deck("* ring here", [dict(band=5, fine=200), dict(band=31, fine=0, vcc=2.45, stop=1e-9)], ["hdr.spice"])
    assert "alterparam band_0=1" in text and "alterparam band_2=1" in text
    assert "alterparam fine_3=1" in text and "alterparam fine_7=1" in text
    assert "alterparam vcc=2.45" in text
    assert "tran 1e-12 1e-09" in text and "tran 1e-12 1.4e-09" in text
    assert "wrdata ring_1.txt" in text and ".ic v(ckip)" in text
    assert "option temp" not in text
    with pytest.raises(ValueError):
        ring.deck("", [dict(band=32, fine=0)], [])
    with pytest.raises(ValueError):
        ring.deck("", [dict(band=0, fine=256)], [])
    with pytest.raises(ValueError):
        ring.deck("", [], [])


def test_deck_sets_a_temperature_after_the_reset():
    text = ring.deck("* ring here", [dict(band=5, fine=200, temp=-40), dict(band=5, fine=200)], [])
    lines = text.split("\n")
    first = lines.index("option temp=-40")
    assert lines[first - 1] == "reset" and lines[first + 1].startswith("tran ")
    assert "temp" not in " ".join(line for line in lines if line.startswith("alterparam"))
    assert text.count("option temp") == 1


def fake_ngspice(monkeypatch, temperatures):
    def run(deck, log, minutes=30, measures=(), may_fail=()):
        t = np.linspace(0.0, ring.STOP, 3000)
        for index in range(len(temperatures)):
            i = 0.3 * np.sin(2 * np.pi * 8e9 * t)
            q = 0.3 * np.sin(2 * np.pi * 8e9 * t - np.pi / 2)
            rows = ["time ring_i ring_q"] + [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, i, q)]
            (Path(deck).parent / f"ring_{index}.txt").write_text("\n".join(rows) + "\n")
        return "".join(f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000\n" for value in temperatures)

    monkeypatch.setattr(ring.ngspice, "run", run)


def test_simulate_checks_the_temperature_of_each_run(monkeypatch, tmp_path):
    runs = [dict(band=3, fine=10, temp=-40.0), dict(band=3, fine=10)]
    fake_ngspice(monkeypatch, [-40.0, 105.0])
    results = ring.simulate("* ring", runs, tmp_path, [])
    assert [result["temp_c"] for result in results] == [-40.0, 105.0]
    assert results[0]["f_hz"] == pytest.approx(8e9, rel=1e-4)
    fake_ngspice(monkeypatch, [105.0, -40.0])
    with pytest.raises(RuntimeError, match="ran at 105"):
        ring.simulate("* ring", runs, tmp_path, [])
    fake_ngspice(monkeypatch, [-40.0])
    with pytest.raises(RuntimeError, match="1 analyses for 2 runs"):
        ring.simulate("* ring", runs, tmp_path, [])


def test_analysis_temperatures_read_the_log():
    log = ("Circuit: ring\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
           "Reset re-loads circuit\nDoing analysis at TEMP = 105.000000 and TNOM = 27.000000\n")
    assert ring.analysis_temperatures(log) == [-40.0, 105.0]
    assert ring.analysis_temperatures("Circuit: ring\n") == []


def model(band, fine):
    return 10.6e9 / (1 + 0.026 * band) * (1 + 0.09 * (fine / 255 - 0.5))


def test_search_finds_8ghz(monkeypatch):
    calls = []

    def fake(fragment, band, fine, folder, includes, probes=ring.PROBES, **settings):
        calls.append((band, fine))
        return model(band, fine)

    monkeypatch.setattr(ring, "frequency_at", fake)
    band, fine, f, count = ring.search("", "folder", [])
    assert f == pytest.approx(8.0e9, rel=0.0005)
    assert model(band, fine) == f
    assert 0.1 * 256 <= fine <= 0.9 * 256
    assert count == len(calls) <= 5 + 2 + 8 + 8


def test_search_moves_off_a_rail(monkeypatch):
    def fake(fragment, band, fine, folder, includes, probes=ring.PROBES, **settings):
        return model(band, fine) * 1.035

    monkeypatch.setattr(ring, "frequency_at", fake)
    band, fine, f, _ = ring.search("", "folder", [])
    assert f == pytest.approx(8.0e9, rel=0.0005)
    assert 0.1 * 256 <= fine <= 0.9 * 256


# BENCH


def test_ready_tells_a_stub_from_a_circuit():
    netlist = (".subckt stub a b\n.ends stub\n"
               ".subckt real a b\n* comment\nxq a b gnd gnd npn13G2 Nx=1\n.ends real\n")
    assert not ring.ready(netlist, "stub")
    assert ring.ready(netlist, "real")
    with pytest.raises(RuntimeError, match="no subcircuit missing"):
        ring.ready(netlist, "missing")



def test_fragment_loads_the_buffers_or_the_ring():
    stub = ".subckt clk_buffer a b c d e f g\n.ends clk_buffer\n"
    real = ".subckt clk_buffer a b c d e f g\nxq a b g g npn13G2 Nx=1\n.ends clk_buffer\n"
    bare = ring.fragment(stub).split("\n")
    assert "xl_rip rip 0 cparasitic c=12f" in bare and "xbuf_i" not in " ".join(bare)
    loaded = ring.fragment(real).split("\n")
    assert "xl_cip cip 0 cparasitic c=50f" in loaded and "xl_cqn cqn 0 cparasitic c=40f" in loaded
    assert "xk_cin cin 0 cparasitic c=20f" in loaded and "xk_cqp" not in " ".join(loaded)
    assert any(line.startswith("xring rip rin rqp rqn ") for line in loaded)
    with pytest.raises(RuntimeError, match="no subcircuit clk_buffer"):
        ring.fragment(".subckt other a\n.ends other\n")

def stress(device, model, volts):
    limit = osc.limits.HBT_LIMIT if model == "npn13G2" else osc.limits.MOS_LIMIT
    return osc.limits.Stress(device, model, "c-e" if model == "npn13G2" else "g-b", volts, limit)


def test_least_margins_pick_the_worst_in_both_orders():
    low, high = stress("xring.xta_q", "npn13G2", 1.31), stress("xbuf_q.xq_sn", "npn13G2", 1.55)
    mos_low, mos_high = stress("xdac.xm_w0", "sg13_lv_nmos", 1.14), stress("xring.xsb4_i", "sg13_lv_nmos", 1.26)
    assert osc.least_margins([low, high, mos_low, mos_high]) == (high, mos_high)
    assert osc.least_margins([mos_high, mos_low, high, low]) == (high, mos_high)
    over = stress("xpd.xq1", "npn13G2", 1.65)
    assert osc.least_margins([high, over, mos_low])[0] is over
    assert osc.least_margins([mos_low, stress("xdac.xm_pref", "sg13_lv_pmos", 1.2), low])[1].model == "sg13_lv_pmos"


def test_least_margins_need_both_kinds():
    with pytest.raises(RuntimeError, match="found only"):
        osc.least_margins([stress("xring.xta_q", "npn13G2", 1.31)])
    with pytest.raises(RuntimeError, match="no devices"):
        osc.least_margins([])


def test_simulate_runs_a_failed_deck_again_with_the_shunt(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, [27.0])
    working = ring.ngspice.run
    seen = []

    def run(deck, log, **options):
        seen.append(Path(deck).read_text())
        if len(seen) == 1:
            raise RuntimeError("Transient op failed, timestep too small")
        return working(deck, log, **options)

    monkeypatch.setattr(ring.ngspice, "run", run)
    before = ring.retries()
    results = ring.simulate("* ring", [dict(band=3, fine=10)], tmp_path, [])
    assert ring.retries() == before + 1
    assert results[0]["f_hz"] == pytest.approx(8e9, rel=1e-4)
    assert ring.ngspice.SHUNT not in seen[0]
    assert seen[1].index(ring.ngspice.SHUNT) < seen[1].index(".control")


def test_simulate_fails_when_the_shunt_does_not_help(monkeypatch, tmp_path):
    calls = []

    def run(deck, log, **options):
        calls.append(deck)
        raise RuntimeError("Transient op failed, timestep too small")

    monkeypatch.setattr(ring.ngspice, "run", run)
    before = ring.retries()
    with pytest.raises(RuntimeError, match="timestep too small"):
        ring.simulate("* ring", [dict(band=3, fine=10)], tmp_path, [])
    assert len(calls) == 1 + len(ring.RETRIES)
    assert ring.retries() == before + len(ring.RETRIES)


def test_simulate_falls_back_to_the_sparse_solver(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, [27.0])
    working = ring.ngspice.run
    seen = []

    def run(deck, log, **options):
        text = Path(deck).read_text()
        seen.append(text)
        if ring.ngspice.KLU in text:
            raise RuntimeError("Transient op failed, timestep too small")
        return working(deck, log, **options)

    monkeypatch.setattr(ring.ngspice, "run", run)
    results = ring.simulate("* ring", [dict(band=3, fine=10)], tmp_path, [])
    assert results[0]["f_hz"] == pytest.approx(8e9, rel=1e-4)
    assert len(seen) == 3
    klu, shunt = ring.ngspice.KLU, ring.ngspice.SHUNT
    assert klu in seen[0] and shunt not in seen[0]
    assert klu in seen[1] and shunt in seen[1]
    assert klu not in seen[2] and shunt not in seen[2]


def test_simulate_does_not_run_a_timed_out_deck_again(monkeypatch, tmp_path):
    calls = []

    def run(deck, log, **options):
        calls.append(deck)
        raise RuntimeError(f"ngspice ran longer than 30 minutes on {deck}")

    monkeypatch.setattr(ring.ngspice, "run", run)
    before = ring.retries()
    with pytest.raises(RuntimeError, match="longer than"):
        ring.simulate("* ring", [dict(band=3, fine=10)], tmp_path, [])
    assert len(calls) == 1
    assert ring.retries() == before


def test_a_counted_retry_shows_in_the_total():
    before = ring.retries()
    ring.count_retry()
    ring.count_retry()
    assert ring.retries() == before + 2


def test_bench_runs_start_from_the_kick(monkeypatch, tmp_path):
    seen = {}

    def simulate(fragment, runs, folder, includes, **options):
        seen.update(options)
        return runs

    class Corner:
        folder, includes = tmp_path, []

    monkeypatch.setattr(ring, "simulate", simulate)
    osc.ring_runs(Corner, "* ring", [dict(band=0, fine=0)], "osc_test")
    assert seen["initial"] == ring.KICK_START and seen["least_cycles"] == osc.LEAST_CYCLES
    assert seen["settle"] == osc.SETTLE and seen["probes"] == ring.FRAGMENT_PROBES and seen["step"] == osc.STEP
    words = ring.KICK_START.split()
    assert words[1:3] == ["rin", "rip"] and "pulse(0" in ring.KICK_START


def test_band_ends_keep_each_end_with_its_own_stop(monkeypatch):
    seen = []

    def runs(corner, text, runs, name):
        seen.extend(runs)
        return [dict(run, f_hz=1e9 * (9.0 - run["band"] * 0.1 + run["fine"] / 255)) for run in runs]

    monkeypatch.setattr(osc, "ring_runs", runs)
    table = {}
    osc.band_ends(None, "* ring", [3, 7], table, "osc_test", {3: (0.9e-9, 0.8e-9), 7: (1.0e-9, 0.85e-9)})
    assert table[3] == pytest.approx((8.7e9, 9.7e9)) and table[7] == pytest.approx((8.3e9, 9.3e9))
    assert [(run["band"], run["fine"], run["stop"]) for run in seen] == [
        (3, 0, 0.9e-9), (3, 255, 0.8e-9), (7, 0, 1.0e-9), (7, 255, 0.85e-9)]


def test_measured_clock_loads_add_up_on_each_pair():
    real = ".subckt clk_buffer a b c d e f g\nxq a b g g npn13G2 Nx=1\n.ends clk_buffer\n"
    measured = {"latch": {4: 9e-15, 2: 8e-15, 1: 7e-15}, "divider": 16e-15}
    lines = ring.fragment(real, measured).split("\n")
    in_phase = 4 * 9e-15 + 6 * 8e-15 + 2 * 7e-15 + 16e-15
    cards = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("c_inputs_")}
    assert cards["cip"] == pytest.approx(in_phase, rel=1e-3) and cards["cin"] == cards["cip"]
    assert cards["cqp"] == pytest.approx(36e-15, rel=1e-3) and cards["cqn"] == cards["cqp"]
    assert not any(line.startswith(("xl_", "xk_")) for line in lines)
    with pytest.raises(ValueError, match="2 units"):
        ring.clock_load_cards({"latch": {4: 9e-15, 1: 7e-15}, "divider": 16e-15})


def test_clock_loads_take_the_larger_side_in_both_orders(monkeypatch):
    sides = {"units=4": (9e-15, 8e-15), "units=2": (7e-15, 8e-15), "units=1": (6e-15, 6.5e-15), "cml_div2": (17e-15, 16e-15)}

    def measure_all(folder, header, netlist, entries):
        return [next(value for key, value in sides.items() if key in item.name) for item, _ in entries]

    monkeypatch.setattr(ring.loads, "measure_all", measure_all)
    found = ring.measure_clock_loads("folder", "header", "netlist")
    assert found == {"latch": {4: 9e-15, 2: 8e-15, 1: 6.5e-15}, "divider": 17e-15}
    assert all(frequency == 8e9 for _, frequency in ring.clock_inputs())
    assert ring.divider_clock().driver == "clock_8g"
