import cmath
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import ibis as bench
from ibis import make_ibis

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GARBLED = {
    "ibis_missing_column.ibs": ("2.00      7.1173e-03    5.1881e-03\n",
                                "2.00      7.1173e-03    5.1881e-03    1.0210e-02\n"),
    "ibis_broken_keyword.ibs": ("[POWER Clamp\n", "[POWER Clamp]\n"),
    "ibis_misspelled_keyword.ibs": ("[GND Clmap]\n", "[GND Clamp]\n"),
}


# CAPACITANCE

def test_capacitance_of_parallel_rc():
    resistance, farads, frequency = 46.0, 230e-15, 8e9
    voltage = 0.5 * cmath.exp(-0.4j)
    current = voltage * (1 / resistance + 2j * math.pi * frequency * farads)
    assert bench.capacitance(frequency, current, voltage) == pytest.approx(farads, rel=1e-9)

    # the current's sign and the frequency both count
    assert bench.capacitance(frequency, -current, voltage) == pytest.approx(-farads, rel=1e-9)
    assert bench.capacitance(frequency / 2, current, voltage) == pytest.approx(2 * farads, rel=1e-9)


def test_capacitance_needs_a_voltage():
    with pytest.raises(ValueError):
        bench.capacitance(8e9, 1e-3, 0)
    with pytest.raises(ValueError):
        bench.capacitance(0, 1e-3, 1)


def test_error_is_a_share_of_the_simulated_figure():
    assert bench.error_pct(110e-15, 100e-15) == pytest.approx(10)
    assert bench.error_pct(100e-15, 110e-15) == pytest.approx(100 / 11)
    with pytest.raises(ValueError):
        bench.error_pct(100e-15, 0)


def test_every_corner_has_a_column():
    limits = tomllib.loads((ROOT / "signoff" / "athwart_lane.limits.toml").read_text())
    assert set(bench.COLUMN) == {corner["name"] for corner in limits["corner"]}


# CLAMP SPLIT

def synthetic_sweep(vcc=2.5, resistance=46.0, tap=2.1):
    volts = np.round(np.arange(-2.75, 5.5 + 1e-9, 0.01), 6)
    diode_low = -1e-9 * np.expm1(-volts / 0.05)
    diode_high = 1e-9 * np.expm1((volts - vcc) / 0.05)
    amps = (volts - tap) / resistance + np.clip(diode_low + diode_high, -0.5, 0.5)
    return volts, amps


def test_split_recovers_the_termination_and_adds_up():
    volts, amps = synthetic_sweep()
    ground, power, resistance, tap = make_ibis.split_clamps(volts, amps, 2.5)
    assert resistance == pytest.approx(46.0, rel=1e-3)
    assert tap == pytest.approx(2.1, abs=1e-3)
    assert np.allclose(ground(volts) + power(volts), amps, atol=1e-9)

    # each table passes through zero at its own rail, and each diode stays on its side
    assert abs(ground(0.0)) < 1e-6 and abs(power(2.5)) < 1e-6
    assert ground(-1.0) < -0.1 and power(-1.0) == pytest.approx(-3.5 / (46.0 * 2.5 / 2.1), rel=1e-3)
    assert power(3.5) > 0.1 and ground(3.5) == pytest.approx(3.5 / (46.0 * 2.5 / 0.4), rel=1e-3)


def test_split_refuses_a_tap_outside_the_rails():
    volts, amps = synthetic_sweep(tap=3.0)
    with pytest.raises(make_ibis.IbisError):
        make_ibis.split_clamps(volts, amps, 2.5)


# WRITING AND READING

def corner_record(corner, vcc, temp, farads, resistance=46.0):
    volts, amps = synthetic_sweep(vcc, resistance, 0.84 * vcc)
    return {"corner": corner, "vcc": vcc, "temp": temp, "vtcm_v": 0.84 * vcc, "c_comp_f": farads,
            "sweep_volts": volts.tolist(), "sweep_amps": amps.tolist()}


def test_rendered_file_reads_back(tmp_path):
    corners = {"typ": corner_record("tt", 2.5, 27, 230e-15),
               "min": corner_record("ss_hot", 2.375, 105, 250e-15, 64.0),
               "max": corner_record("ff_cold", 2.625, -40, 210e-15, 32.0)}
    path = tmp_path / "athwart_rx.ibs"
    path.write_text(make_ibis.render(corners, "a test"))
    found = make_ibis.read(path)
    assert found["c_comp"] == pytest.approx([230e-15, 210e-15, 250e-15], rel=1e-3)
    assert found["model"].zin == pytest.approx(46.0, rel=0.02)
    assert found["voltage_range"] == [2.5, 2.375, 2.625]


def test_capacitance_order_is_checked():
    corners = {"typ": {"c_comp_f": 230e-15}, "min": {"c_comp_f": 250e-15}, "max": {"c_comp_f": 210e-15}}
    assert make_ibis.capacitance_columns(corners) == (230e-15, 210e-15, 250e-15)
    corners["min"]["c_comp_f"], corners["max"]["c_comp_f"] = 210e-15, 250e-15
    with pytest.raises(make_ibis.IbisError):
        make_ibis.capacitance_columns(corners)


def test_committed_file():
    found = make_ibis.read(make_ibis.IBIS_FILE)
    typical, low, high = found["c_comp"]
    assert 150e-15 < low <= typical <= high < 300e-15

    # the termination near 46 ohm, and the ground diode well on at -1 V
    assert 40 < found["model"].zin < 52
    ground = {volts: currents for volts, currents in found["gnd_clamp"]}
    assert abs(ground[0.0][0]) < 1e-4
    assert all(current < -5e-3 for current in ground[-1.0])

    # both tables cancel at the centre tap, where the pin rests
    rest = 2.09
    pin_ground = np.interp(rest, *zip(*[(volts, currents[0]) for volts, currents in found["gnd_clamp"]]))
    power_rows = sorted((volts, currents[0]) for volts, currents in found["power_clamp"])
    pin_power = np.interp(2.5 - rest, *zip(*power_rows))
    assert abs(pin_ground + pin_power) < 2e-4


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file_fails(name, tmp_path):
    with pytest.raises(make_ibis.IbisError):
        make_ibis.read(CASES / name)

    # the same file with its one fault mended reads
    broken, mended = GARBLED[name]
    text = (CASES / name).read_text()
    assert broken in text
    path = tmp_path / "mended.ibs"
    path.write_text(text.replace(broken, mended))
    assert make_ibis.read(path)["c_comp"][0] == pytest.approx(232.1e-15)


def test_missing_file_fails(tmp_path):
    with pytest.raises(make_ibis.IbisError):
        make_ibis.read(tmp_path / "athwart_rx.ibs")
