from pathlib import Path

import pytest

from benches.lane import instance_nets, spice_cards

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
CASES = ROOT / "tests" / "cases"


def undriven(top_path, lane_path=CIRCUITS / "lane_top.sp", deser_path=CIRCUITS / "deser_top.sp"):
    """deser_top ports in rx_top that reach neither a lane_top port nor a port of rx_top, as 'port (net)'."""
    top, lane, deser = (spice_cards(path)[0] for path in (top_path, lane_path, deser_path))
    for name, table in (("rx_top", top), ("lane_top", lane), ("deser_top", deser)):
        if name not in table:
            raise ValueError(f"no subcircuit {name}")
    ports, instances = top["rx_top"]
    connected = {}
    for cell, table in (("lane_top", lane), ("deser_top", deser)):
        chosen = [instance_nets(card)[0] for card in instances
                  if card[0].lower().startswith("x") and instance_nets(card)[1] == cell]
        if len(chosen) != 1:
            raise ValueError(f"rx_top has {len(chosen)} instances of {cell}")
        nets = chosen[0]
        if len(nets) != len(table[cell][0]):
            raise ValueError(f"rx_top gives {cell} {len(nets)} nets for its {len(table[cell][0])} ports")
        connected[cell] = dict(zip(table[cell][0], nets))
    lane_nets = set(connected["lane_top"].values())
    return [f"{port} ({net})" for port, net in connected["deser_top"].items()
            if net not in lane_nets and net not in ports]


# THE PRODUCT

def test_every_deserialiser_port_is_driven():
    assert undriven(CIRCUITS / "rx_top.sp") == []


def test_the_shared_clocks_leave_the_lane():
    lane = spice_cards(CIRCUITS / "lane_top.sp")[0]["lane_top"][0]
    for port in ("k2ip", "k2in", "k1ip", "k1in", "k1dp", "k1dn", "ibias"):
        assert port in lane


def test_a_broken_copy_is_rejected():
    assert undriven(CASES / "rx_top_broken.sp") == ["ck1dp (tap_p)", "ck1dn (tap_n)"]


def test_a_short_instance_is_rejected(tmp_path):
    short = tmp_path / "rx_top.sp"
    short.write_text((CIRCUITS / "rx_top.sp").read_text().replace(" k1dp k1dn ep en", " ep en", 1))
    with pytest.raises(ValueError):
        undriven(short)


def test_a_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        undriven(tmp_path / "rx_top.sp")
    with pytest.raises(FileNotFoundError):
        undriven(CIRCUITS / "rx_top.sp", deser_path=tmp_path / "deser_top.sp")
    (tmp_path / "rx_top.sp").write_text("")
    with pytest.raises(ValueError):
        undriven(tmp_path / "rx_top.sp")
