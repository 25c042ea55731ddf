import pytest

from athwart import loads


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """Folder, header and netlist of a deck that needs no PDK."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcc=2.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return tmp_path / "run", header, netlist


def plain(positive, negative, across=0.0, differential=True):
    cards = [f"c_p inp 0 {positive}", "r_p inp 0 2k", f"c_n inn 0 {negative}"]
    if across:
        cards.append(f"c_across inp inn {across}")
    return loads.Input("plain capacitor", tuple(cards), differential=differential, biased=False)


# KNOWN ANSWERS


@pytest.mark.parametrize("frequency", [0.5e9, 8e9])
def test_capacitor_of_known_size(kit, frequency):
    positive, negative = loads.measure(*kit, plain("25f", "25f", "10f"), frequency)
    assert positive == pytest.approx(45e-15, rel=0.02)
    assert negative == pytest.approx(45e-15, rel=0.02)


def test_single_ended_capacitor_at_both_rails(kit):
    positive, negative = loads.measure(*kit, plain("30f", "1f", differential=False), 1e9)
    assert positive == negative == pytest.approx(30e-15, rel=0.02)


def test_larger_side_in_either_order(kit):
    folder, header, netlist = kit
    for sides in (("20f", "32f"), ("32f", "20f")):
        item = plain(*sides)
        table = loads.Loads(folder, header, netlist, [(item, 2e9)])
        assert table.side(item, 2e9) == pytest.approx(32e-15, rel=0.02)
        assert sorted(table.table()[0][2:]) == pytest.approx([20e-15, 32e-15], rel=0.02)
    with pytest.raises(KeyError):
        table.side(item, 4e9)


# BROKEN RUNS


def test_garbled_or_missing_figures_fail():
    with pytest.raises(ValueError, match="no c0n"):
        loads.read_capacitances("c0p = 1.5e-14\n", ["c0p", "c0n"])
    with pytest.raises(ValueError, match="garbled"):
        loads.read_capacitances("c0p = 1.5e-1x4\n", ["c0p"])
    with pytest.raises(ValueError):
        loads.read_capacitances("c0p = nan\n", ["c0p"])
    with pytest.raises(ValueError):
        loads.read_capacitances("c0p = -2e-15\n", ["c0p"])
    assert loads.read_capacitances("c0p = 1.5e-14\n", ["c0p"]) == {"c0p": 1.5e-14}


def test_failed_deck_fails(kit):
    broken = loads.Input("broken", ("xcell inp inn nowhere",), biased=False)
    with pytest.raises(RuntimeError):
        loads.measure(*kit, broken, 1e9)


def test_no_input_fails(kit):
    with pytest.raises(ValueError):
        loads.deck(kit[1], kit[2], [])


# CARDS


def test_load_cards_scale_with_the_count():
    assert loads.load_cards(["k2ip", "k2in"], 7e-15, 3, "latches") == [
        "c_latches_k2ip k2ip 0 2.1000e-14", "c_latches_k2in k2in 0 2.1000e-14"]
    assert loads.capacitor("d1", 5e-16) == "c_d1 d1 0 5.0000e-16"
    with pytest.raises(ValueError):
        loads.load_cards(["a"], 1e-15, -1)
    with pytest.raises(ValueError):
        loads.capacitor("a", float("nan"))


def test_product_decks_name_their_drivers():
    text = loads.deck("header.spice", "cells.spice", [(loads.latch_clock(0.5), 2e9), (loads.shifter(3), 1e9)])
    assert "cml_div2" in text and "xbias ibias vtcm vcc vdd 0 rx_bias" in text
    assert "cml_latch units=0.5" in text and "cml2cmos units=3" in text
    assert text.count("ac lin 1") == 2


def test_cmos_demux12_inputs_sit_on_their_pin_at_both_rails():
    clock, data = loads.cmos_demux12_input("ck"), loads.cmos_demux12_input("d")
    assert "xcell low inp q0 q1 vdd 0 cmos_demux12" in clock.cards
    assert "xcell inp low q0 q1 vdd 0 cmos_demux12" in data.cards
    assert not clock.differential and not clock.biased
    text = loads.deck("header.spice", "cells.spice", [(clock, 1e9)])
    assert "rbias ibias 0 1" in text and "vac0p in0p rail0" in text and "vac1p in1p rail1" in text
    with pytest.raises(ValueError):
        loads.cmos_demux12_input("q0")
