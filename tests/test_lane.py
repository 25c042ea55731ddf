import json

import numpy as np
import pytest

from benches import lane, plot_eye

UI = lane.UI
QUIET = {"dead_clock": False, "band_timeout": False, "fine_timeout": False, "lock_timeout": False,
         "offset_timeout": False}


def trained(band=13, fine=116, plus=-5, minus=7, lock=119.0, flags=None):
    result = {"band": band, "fine": fine, "lock_time_us": lock, "flags": dict(QUIET, **(flags or {}))}
    return {"plus": dict(result, offset_code=plus), "minus": dict(result, offset_code=minus)}


# CODES FROM THE LOGIC

def test_codes_take_each_offset_from_its_own_training():
    codes = lane.codes_from(trained(plus=-5, minus=7))
    assert codes == lane.Codes(band=13, fine=116, offset_plus=-5, offset_minus=7)
    swapped = lane.codes_from(trained(plus=7, minus=-5))
    assert (swapped.offset_plus, swapped.offset_minus) == (7, -5)


def test_band_and_fine_come_from_the_plus_training():
    runs = trained()
    runs["minus"] = dict(runs["minus"], band=14, fine=40)
    codes = lane.codes_from(runs)
    assert (codes.band, codes.fine) == (13, 116)


def test_a_quiet_training_has_no_fault():
    assert lane.training_faults(trained()) == []


@pytest.mark.parametrize("flag", sorted(QUIET))
def test_every_flag_is_a_fault(flag):
    faults = lane.training_faults(trained(flags={flag: True}))
    assert len(faults) == 2 and all(flag in fault for fault in faults)


def test_a_training_without_lock_is_a_fault():
    runs = trained()
    runs["minus"] = dict(runs["minus"], lock_time_us=None)
    faults = lane.training_faults(runs)
    assert faults == ["the training at minus 12 mV never reached phase lock"]


def test_a_garbled_training_raises():
    runs = trained()
    del runs["plus"]["flags"]
    with pytest.raises(KeyError):
        lane.training_faults(runs)
    with pytest.raises(KeyError):
        lane.codes_from({"plus": runs["plus"]})


def test_figure_sources():
    assert lane.source_of("eye_height_mv") == "transistors"
    assert lane.source_of("model_eye_height_mv") == "model"
    assert lane.source_of("eye_height_error_pct") == "transistors against the model"
    assert lane.source_of("offset_code_plus") == "logic on the model"
    assert lane.source_of("cpu_lane_s") == "this run"


# EYE PLOT

def write_record(folder, **figures):
    record = {"corner": "ss_hot", "codes": {}, "figures": figures}
    (folder / "lane_figures.json").write_text(json.dumps(record))


def test_run_record_gives_the_compared_window_and_aperture(tmp_path):
    write_record(tmp_path, compare_from_ns=40.0, data_aperture_ui=-0.12)
    corner, start, aperture = plot_eye.run_record(tmp_path)
    assert corner == "ss_hot"
    assert start == pytest.approx(40e-9)
    assert aperture == pytest.approx(-0.12 * UI)


def test_run_record_refuses_a_missing_or_partial_record(tmp_path):
    with pytest.raises(ValueError):
        plot_eye.run_record(tmp_path)
    write_record(tmp_path, compare_from_ns=40.0)
    with pytest.raises(ValueError):
        plot_eye.run_record(tmp_path)


def test_fold_centres_each_trace_on_the_moved_instant():
    t = np.arange(0, 40 * UI, 0.5e-12)
    clock = np.sin(np.pi * t / UI)                   # a crossing every UI
    data = t.copy()                                  # the trace's value tells the time it was read
    offsets, traces = plot_eye.fold(t, data, clock, 2 * UI, -0.25 * UI, span=0.5 * UI, points=3)
    instants = traces[:, 1]
    assert np.allclose(np.diff(instants), UI, atol=1e-15)
    assert instants[0] == pytest.approx(3 * UI - 0.25 * UI, abs=1e-15)
    assert np.allclose(traces[:, 0] - traces[:, 1], -0.5 * UI, atol=1e-15)


def test_fold_needs_clock_crossings():
    t = np.arange(0, 40 * UI, 0.5e-12)
    with pytest.raises(ValueError):
        plot_eye.fold(t, t, np.ones_like(t), 0.0, 0.0)


# DESERIALISER LOADS

def figure(kind, units, hz):
    """Made-up input loads that tell every kind, size and rate apart."""
    return {"latch_data": 7e-15, "latch_clock": 9e-15, "shifter": 3e-15}[kind] * units * (1 + hz / 1e10)


def test_the_first_rank_is_the_two_latches_on_the_input():
    ports, rank, following, clocks = lane.first_rank()
    assert [card[0] for card in rank] == ["xl_e1", "xl_o1"]
    assert sorted(net for net, _ in following) == ["e1n", "e1p", "o1n", "o1p"]
    assert sorted(net for net, _ in clocks) == sorted(["ck2p", "ck2n"] * 3)
    assert all(units == 0.5 for _, units in following + clocks)


def test_the_deserialiser_inputs_sit_on_the_lane_nets():
    text, connected = lane.deser_inputs(figure)
    assert connected["d0p"] == "q0p" and connected["d1p"] == "q2p" and connected["d2n"] == "q1n"
    assert connected["ck2p"] == "k2ip" and connected["ck1dn"] == "k1dn"
    assert connected["vcc"] == "vcc_die" and connected["ibias"] == "ibias"
    assert len([line for line in text.split("\n") if line.startswith("xdemux") and line.endswith(" demux14_rank")]) == 4
    assert not any(port.startswith("word") or port == "clk_word" for port in connected)
    assert "deser18" not in text and " cml2cmos" not in text


def test_each_input_takes_its_own_figure():
    text, _ = lane.deser_inputs(figure)
    cards = dict((line.split()[0], line.split()) for line in text.split("\n") if line.startswith("c_"))
    assert cards["c_next0"][1:] == ["e1p", "gnd", f"{figure('latch_data', 0.5, 1e9):.4e}"]
    assert cards["c_xclock_shift_ck_ck1dp"][2:] == ["gnd", f"{figure('shifter', 3, 1e9):.4e}"]
    assert cards["c_xclock_shift_s_ck1dp"][2:] == ["gnd", f"{figure('shifter', 2, 1e9):.4e}"]
    assert cards["c_xshift_e_ep"][2:] == ["gnd", f"{figure('shifter', 1, 0.5e9):.4e}"]
    assert sorted(name for name in cards if name.startswith("c_xshift_e")) == ["c_xshift_e_en", "c_xshift_e_ep"]
    two = [card for card in cards.values() if card[1] == "ck2p"]
    one = [card for card in cards.values() if card[1] == "ck1p"]
    assert len(two) == 3 and not one
    assert float(two[0][3]) == pytest.approx(figure("latch_clock", 0.5, 2e9), rel=1e-3)


def test_the_load_cards_name_every_lane_port_they_use():
    cards = lane.deser_loads(figure)
    instance = [line for line in cards.split("\n") if line.startswith("xdeser ")][0].split()
    assert set(instance[1:-1]) <= set(lane.LANE_PORTS.split())
    assert cards.count("xclock_w_ck1dp ck1dp gnd cparasitic c=15f") == 1
    assert "xw_k1dp" not in cards
    assert "xw_q00p" not in cards


def test_a_child_subcircuit_opens_with_its_nets_mapped():
    cells = {"outer": (["a", "b"], [["xinner", "a", "b", "vcc", "inner"], ["xw_a", "a", "gnd", "cparasitic", "c=5f"]]),
             "inner": (["p", "q", "vcc"], [["xs", "p", "mid", "vcc", "cml2cmos", "units=3"],
                                           ["xw_q", "q", "gnd", "cparasitic", "c=2f"]])}
    ports, cards = lane.opened(cells, "outer")
    assert ports == ["a", "b"]
    assert ["xinner_s", "a", "xinner_mid", "vcc", "cml2cmos", "units=3"] in cards
    assert ["xinner_w_q", "b", "gnd", "cparasitic", "c=2f"] in cards
    assert ["xw_a", "a", "gnd", "cparasitic", "c=5f"] in cards


def test_a_child_given_the_wrong_net_count_fails():
    cells = {"outer": (["a"], [["xinner", "a", "inner"]]), "inner": (["p", "q"], [["xs", "p", "q", "cml2cmos"]])}
    with pytest.raises(RuntimeError):
        lane.opened(cells, "outer")


def test_an_input_without_a_rate_fails():
    with pytest.raises(RuntimeError):
        lane.input_hz("d0p")


def test_a_netlist_without_the_subcircuit_fails(tmp_path, monkeypatch):
    (tmp_path / "circuits").mkdir()
    for name in ("deser_top.sp", "demux14.sp"):
        (tmp_path / "circuits" / name).write_text((lane.ROOT / "circuits" / name).read_text())
    (tmp_path / "circuits" / "rx_top.sp").write_text("* nothing here\n")
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        lane.deser_inputs(figure)
    (tmp_path / "circuits" / "deser_top.sp").unlink()
    with pytest.raises(FileNotFoundError):
        lane.deser_inputs(figure)
