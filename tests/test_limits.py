import os
import subprocess
import sys
from pathlib import Path

import pytest

from athwart import limits

ROOT = Path(__file__).parent.parent


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2/libs.tech/ngspice"


@pytest.fixture
def folder(tmp_path, monkeypatch):
    models = kit() / "models"
    header = [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
              f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_tt",
              f".include {models}/sg13g2_bondpad.lib", ".temp 27", ".param vdd=1.2 vcc=2.5"]
    (tmp_path / "header.spice").write_text("\n".join(header) + "\n")
    osdi = [f"osdi {kit()}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    (tmp_path / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *osdi]) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def circuit(*cards):
    return "\n".join([".include header.spice", *cards]) + "\n"


def pairs(violations):
    return {(violation.device, violation.pair) for violation in violations}


# KNOWN ANSWERS


def test_hbt_below_the_limit_passes(folder):
    assert limits.check(circuit("vcc c 0 1.5", "xq1 c 0 0 0 npn13G2"), folder, vdd_source=None) == []


def test_hbt_above_the_limit_fails(folder):
    violations = limits.check(circuit("vcc c 0 1.7", "xq1 c 0 0 0 npn13G2"), folder, vdd_source=None)
    assert pairs(violations) == {("xq1", "c-e")}
    assert violations[0].volts == pytest.approx(1.7, abs=1e-6)
    assert violations[0].time is None and violations[0].limit == 1.6


def test_hbt_base_collector_voltage_is_not_vce(folder):
    assert limits.check(circuit("vcc c 0 1.5", "vb b 0 -0.5", "xq1 c b 0 0 npn13G2"), folder, vdd_source=None) == []


def test_mos_drain_source_fails(folder):
    deck = circuit("vcc d 0 1.4", "vdd g 0 0.7", "xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u")
    violations = limits.check(deck, folder)
    assert pairs(violations) == {("xm1", "d-s"), ("xm1", "d-b")}
    assert all(violation.volts == pytest.approx(1.4, abs=1e-6) for violation in violations)


def test_mos_gate_source_fails_below_limit_passes(folder):
    deck = circuit("vcc d 0 1.2", "vdd g 0 dc {vdd}", "vs s 0 -0.2", "xm1 d g s s sg13_lv_pmos w=1u l=0.13u")
    violations = limits.check(deck, folder)
    assert pairs(violations) == {("xm1", "d-s"), ("xm1", "d-b"), ("xm1", "g-s"), ("xm1", "g-b")}
    assert limits.check(circuit("vcc d 0 1.2", "vdd g 0 dc {vdd}", "xm1 d g 0 0 sg13_lv_pmos w=1u l=0.13u"), folder) == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_comes_first(folder, order):
    instances = ["xa mid 0 0 0 npn13G2", "xb top 0 0 0 npn13G2"][::order]
    violations = limits.check(circuit("vcc top 0 dc {vcc}", "vx mid 0 1.7", *instances), folder, vdd_source=None)
    assert [violation.device for violation in violations] == ["xb", "xa"]
    assert violations[0].volts == pytest.approx(2.5, abs=1e-6)
    assert violations[1].volts == pytest.approx(1.7, abs=1e-6)


def test_hierarchical_names_and_inner_nodes(folder):
    deck = circuit(".subckt inner c", "r1 c n 1", "xq n 0 0 0 npn13G2", ".ends",
                   ".subckt outer p", "x2 p inner", ".ends",
                   "vcc top 0 1.8", "x1 top outer", "x3 0 outer")
    violations = limits.check(deck, folder, vdd_source=None)
    assert pairs(violations) == {("x1.x2.xq", "c-e")}
    assert violations[0].volts == pytest.approx(1.8, abs=1e-3)


def test_ramp_finds_what_the_operating_point_misses(folder):
    deck = circuit("vcc top 0 dc {vcc}", "cc top k 10n", "rk k 0 1k", "xq1 k 0 0 0 npn13G2")
    violations = limits.check(deck, folder, vdd_source=None)
    assert pairs(violations) == {("xq1", "c-e")}
    violation = violations[0]
    # 2.5 V/us into 10 nF and 1 kohm: 25 V * (1 - exp(-0.1)) at the end of the ramp
    assert violation.volts == pytest.approx(2.379, rel=0.01)
    assert violation.time == pytest.approx(1e-6, rel=0.03)
    assert violation.supply == pytest.approx(2.5, rel=0.03)


def test_analyses_of_the_deck_are_left_out(folder):
    deck = circuit("vcc c 0 1.5", "xq1 c 0 0 0 npn13G2", ".ac dec 10 1 1g", ".meas ac nothing max vdb(c)",
                   ".control", "run", "print v(c)", ".endc")
    assert limits.check(deck, folder, vdd_source=None) == []


def test_stresses_within_the_limits(folder):
    found = limits.stresses(circuit("vcc c 0 1.5", "vdd g 0 0.9", "xq1 c 0 0 0 npn13G2", "xm1 g g 0 0 sg13_lv_nmos w=1u l=0.13u"), folder)
    assert [stress.violated for stress in found] == [False] * 7
    assert (found[0].device, found[0].pair) == ("xq1", "c-e")
    assert found[0].volts == pytest.approx(1.5, abs=1e-6) and found[0].excess == pytest.approx(-0.1, abs=1e-6)
    assert max(stress.volts for stress in found[1:]) == pytest.approx(0.9, abs=1e-6)


def test_cells_from_an_included_file(folder):
    cells = folder / "cells.spice"
    cells.write_text("* cells\n.subckt tail out bias vcc\n+ gnd\nxq1 out bias e gnd npn13G2 Nx=1 $ tail device\n"
                     "r1 e gnd 1k ; degeneration\n.ends tail\n")
    deck = "\n".join([".include header.spice", f".include {cells}", "vcc vcc 0 dc {vcc} ac 0", "vdd bias 0 dc 0.9",
                       "rload vcc out 100", "x1 out bias vcc 0 tail", ".tran 1n 10n", ".end"])
    found = limits.stresses(deck, folder)
    assert [(stress.device, stress.pair) for stress in found] == [("x1.xq1", "c-e")]
    assert 2.2 < found[0].volts < 2.5


# FAILURES


def test_no_devices_fails(folder):
    with pytest.raises(ValueError, match="no npn13G2"):
        limits.check(circuit("vcc c 0 1.5", "r1 c 0 1k"), folder, vdd_source=None)


def test_ngspice_error_fails(folder):
    with pytest.raises(RuntimeError):
        limits.check(circuit("vcc c 0 1.5", "xq1 c 0 0 0 npn13G2", "r1 c 0 {nothing_defined}"), folder, vdd_source=None)


def test_missing_include_fails(folder):
    with pytest.raises(ValueError, match="cannot read"):
        limits.check(circuit(".include absent_cells.spice", "vcc c 0 1.5", "xq1 c 0 0 0 npn13G2"), folder, vdd_source=None)


def test_missing_or_unrampable_supply_fails(folder):
    with pytest.raises(ValueError, match="no top-level source vdd"):
        limits.check(circuit("vcc c 0 1.5", "xq1 c 0 0 0 npn13G2"), folder)
    with pytest.raises(ValueError, match="no top-level source vcc"):
        limits.check(circuit("vdd c 0 1.5", "xq1 c 0 0 0 npn13G2"), folder, vdd_source=None)
    with pytest.raises(ValueError, match="transient function"):
        limits.check(circuit("vcc c 0 pulse(0 1.5 1n 1n 1n 1n 4n)", "xq1 c 0 0 0 npn13G2"), folder, vdd_source=None)


def test_device_without_known_limits_fails(folder):
    with pytest.raises(ValueError, match="does not know"):
        limits.check(circuit("vcc c 0 1.5", "xq1 c 0 0 0 npn13G2l"), folder, vdd_source=None)


# COMMAND LINE


def write_deck(folder, *cards):
    path = folder / "bench.sp"
    path.write_text("* bench\n" + circuit(*cards) + ".end\n")
    return path


def test_command_line_exit_codes(folder, capsys):
    assert limits.main([str(write_deck(folder, "vcc c 0 1.5", "xq1 c 0 0 0 npn13G2")), "--vdd", "none"]) == 0
    assert limits.main([str(write_deck(folder, "vcc c 0 1.7", "xq1 c 0 0 0 npn13G2")), "--vdd", "none"]) == 1
    assert "xq1 (npn13G2) c-e: 1.700 V" in capsys.readouterr().out
    assert limits.main([str(folder / "absent.sp")]) != 0
    assert limits.main([str(write_deck(folder, "vcc c 0 1.5", "r1 c 0 1k")), "--vdd", "none"]) != 0
    assert limits.main([str(write_deck(folder, "vcc c 0 1.5", "xq1 c 0 0 0 npn13G2", "r1 c 0 {nothing_defined}")), "--vdd", "none"]) != 0


def test_command_line_as_a_module(folder):
    deck = write_deck(folder, "vcc c 0 1.7", "vdd d 0 1.2", "ibias d b 10u", "xq1 c b 0 0 npn13G2")
    done = subprocess.run([sys.executable, "-m", "athwart.limits", str(deck), "--also", "ibias"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "xq1 (npn13G2) c-e" in done.stdout


# OP FROM THE RAMP'S END


def _without_op(monkeypatch, change=None):
    real = limits.ngspice.run

    def run(deck, log, minutes):
        text = real(deck, log, minutes)
        (Path(deck).parent / "limits_op.txt").unlink()
        if change:
            change(Path(deck).parent / "limits_tran.txt")
        return text
    monkeypatch.setattr(limits.ngspice, "run", run)


def test_failed_op_is_taken_from_the_ramps_end(folder, monkeypatch):
    _without_op(monkeypatch)
    deck = circuit("vcc c 0 1.7", "xq1 c 0 0 0 npn13G2")
    found = limits.stresses(deck, folder, vdd_source=None, settled_op=True)
    worst = found[0]
    assert (worst.device, worst.pair, worst.violated) == ("xq1", "c-e", True)
    assert worst.volts == pytest.approx(1.7, abs=1e-6)
    with pytest.raises(ValueError):
        limits.stresses(deck, folder, vdd_source=None)


def test_failed_op_with_a_short_ramp_fails(folder, monkeypatch):
    def shorten(path):
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    _without_op(monkeypatch, shorten)
    with pytest.raises(RuntimeError, match="stopped"):
        limits.stresses(circuit("vcc c 0 1.5", "xq1 c 0 0 0 npn13G2"), folder, vdd_source=None, settled_op=True)


def test_failed_op_with_a_ramp_ending_on_nan_fails(folder, monkeypatch):
    def spoil(path):
        lines = path.read_text().splitlines()
        words = lines[-1].split()
        lines[-1] = " ".join(words[:1] + ["nan"] * (len(words) - 1))
        path.write_text("\n".join(lines) + "\n")
    _without_op(monkeypatch, spoil)
    with pytest.raises(ValueError, match="garbled"):
        limits.stresses(circuit("vcc c 0 1.5", "xq1 c 0 0 0 npn13G2"), folder, vdd_source=None, settled_op=True)
