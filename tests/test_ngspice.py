import shutil
from pathlib import Path

import numpy as np
import pytest

from athwart import ngspice

CASES = Path(__file__).parent / "cases"

DIVIDER = """* divider
vin in 0 dc 0 pwl(0 0 1u 2)
r1 in out 1k
r2 out 0 3k
.control
set wr_singlescale
set wr_vecnames
tran 10n 1u
wrdata divider.txt v(out) v(in)
{extra}
.endc
{cards}
.end
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def deck(folder, extra="", cards=""):
    path = folder / "divider.sp"
    path.write_text(DIVIDER.format(extra=extra, cards=cards))
    return path


# RUN


def test_run_writes_log_and_data(folder):
    text = ngspice.run(deck(folder, cards=".meas tran vend find v(out) at=1u"), folder / "divider.log", measures=["vend"])
    assert (folder / "divider.log").read_text() == text
    assert ngspice.measured(text)["vend"] == pytest.approx(1.5, rel=1e-6)
    data = ngspice.read_wrdata(folder / "divider.txt", ["out", "v(in)"])
    assert list(data) == ["time", "out", "v(in)"]
    assert np.allclose(data["out"], 0.75 * data["v(in)"])
    assert data["time"][-1] == pytest.approx(1e-6)


def test_run_raises_on_an_error_line(folder):
    with pytest.raises(RuntimeError, match="not available"):
        ngspice.run(deck(folder, extra="print v(nowhere)"), folder / "divider.log")
    with pytest.raises(RuntimeError, match="no such vector"):
        ngspice.run(deck(folder, extra="wrdata other.txt v(nowhere)"), folder / "divider.log")


def test_run_raises_on_a_failed_measure(folder):
    cards = ".meas tran vend find v(out) at=1u\n.meas tran never when v(out)=5"
    with pytest.raises(RuntimeError, match="never"):
        ngspice.run(deck(folder, cards=cards), folder / "divider.log")
    text = ngspice.run(deck(folder, cards=cards), folder / "divider.log", may_fail=["never"])
    assert "never" in ngspice.failed_measures(text)
    with pytest.raises(RuntimeError, match="never"):
        ngspice.run(deck(folder, cards=cards), folder / "divider.log", measures=["vend", "never"], may_fail=["never"])


def test_run_raises_on_a_missing_measure(folder):
    with pytest.raises(RuntimeError, match="absent"):
        ngspice.run(deck(folder), folder / "divider.log", measures=["absent"])


def test_run_raises_on_exit_code(folder):
    with pytest.raises(RuntimeError, match="exited with 3"):
        ngspice.run(deck(folder, extra="quit 3"), folder / "divider.log")


def test_run_raises_on_time_out(folder):
    path = folder / "slow.sp"
    path.write_text("* slow\nvin in 0 sin(0 1 1g)\nr1 in 0 1k\n.control\ntran 1p 1m 0 1p\n.endc\n.end\n")
    with pytest.raises(RuntimeError, match="longer than"):
        ngspice.run(path, folder / "slow.log", minutes=0.02)


def test_run_raises_on_a_missing_deck(folder):
    with pytest.raises(RuntimeError):
        ngspice.run(folder / "absent.sp", folder / "absent.log")


def test_log_errors_patterns():
    assert ngspice.log_errors("Note: fine\nvend = 1.0\n") == []
    for line in ("Error: unknown subckt: x1 a b nowhere", "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                 "tran simulation(s) aborted", "Error: no such vector v(x)"):
        assert ngspice.log_errors(f"ok\n{line}\n") != []


# WRDATA


def test_read_wrdata_case():
    data = ngspice.read_wrdata(CASES / "wrdata_two_nodes.txt", ["xdut.mid", "out"])
    assert list(data) == ["time", "xdut.mid", "out"]
    assert np.allclose(data["time"], [0, 1e-10, 3e-10, 6e-10])
    assert np.allclose(data["xdut.mid"], [1.2, 1.1, 0.9, -0.6])
    assert np.allclose(data["out"], [0, 0.25, 0.75, 1.0])
    assert np.allclose(ngspice.read_wrdata(CASES / "wrdata_two_nodes.txt", ["V(XDUT.MID)"])["V(XDUT.MID)"][-1], -0.6)


def test_read_wrdata_bad_files_raise(tmp_path):
    with pytest.raises(ValueError, match="no wrdata file"):
        ngspice.read_wrdata(tmp_path / "absent.txt", ["out"])
    with pytest.raises(ValueError, match="no column"):
        ngspice.read_wrdata(CASES / "wrdata_two_nodes.txt", ["out", "in"])
    lines = (CASES / "wrdata_two_nodes.txt").read_text().split("\n")
    for name, text in (("empty", ""), ("header_only", lines[0]),
                       ("short_row", "\n".join(lines[:2] + [lines[2].rsplit(" ", 2)[0]] + lines[3:])),
                       ("bad_number", "\n".join(lines[:3] + [lines[3].replace("7.5000000000e-01", "7.50x0e-01")] + lines[4:]))):
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            ngspice.read_wrdata(path, ["out"])


def test_ngspice_is_installed():
    assert shutil.which("ngspice")
