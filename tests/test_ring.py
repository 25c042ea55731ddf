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


# DECK AND SEARCH


def test_deck_sets_every_run():
    text = ring.deck("* ring here", [dict(band=5, fine=200), dict(band=31, fine=0, vcc=2.45, stop=1e-9)], ["hdr.spice"])
    assert "alterparam band_0=1" in text and "alterparam band_2=1" in text
    assert "alterparam fine_3=1" in text and "alterparam fine_7=1" in text
    assert "alterparam vcc=2.45" in text
    assert "tran 1e-12 1e-09" in text and "tran 1e-12 1.4e-09" in text
    assert "wrdata ring_1.txt" in text and ".ic v(ckip)" in text
    with pytest.raises(ValueError):
        ring.deck("", [dict(band=32, fine=0)], [])
    with pytest.raises(ValueError):
        ring.deck("", [dict(band=0, fine=256)], [])
    with pytest.raises(ValueError):
        ring.deck("", [], [])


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
    assert not osc.ready(netlist, "stub")
    assert osc.ready(netlist, "real")
    with pytest.raises(SystemExit):
        osc.ready(netlist, "missing")


def test_limit_pairs_map_ports_and_inner_nets():
    netlist = (".subckt cell a b vdd gnd\n"
               "xq a b inner gnd npn13G2 Nx=1 $ comment\n"
               "xm inner b\n+ gnd gnd sg13_lv_nmos w=1u l=0.13u\n"
               "xr inner gnd gnd rppd w=1u l=3u\n.ends cell\n")
    pairs = osc.limit_pairs(netlist, {"xc": ("cell", {"a": "top", "b": "mid", "vdd": "vdd", "gnd": "0"})})
    assert ("xc.xq", "top", "xc.inner", osc.HBT_VCE_MAX) in pairs
    mos = [(a, b) for device, a, b, limit in pairs if device == "xc.xm"]
    assert ("xc.inner", "0") in mos and ("0", "xc.inner") in mos and ("mid", "0") in mos
    assert all(limit == osc.MOS_MAX for device, a, b, limit in pairs if device == "xc.xm")
    assert not [pair for pair in pairs if pair[0] == "xc.xr"]
    with pytest.raises(SystemExit):
        osc.limit_pairs(netlist, {"xc": ("cell", {"a": "top"})})
    with pytest.raises(SystemExit):
        osc.limit_pairs(".subckt cell a\nxr a 0 0 rppd w=1u l=1u\n.ends\n", {"xc": ("cell", {"a": "n"})})
