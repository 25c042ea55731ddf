import types

import pytest

from benches import detector as bench


@pytest.fixture
def corner(tmp_path):
    return types.SimpleNamespace(folder=tmp_path, header=str(tmp_path / "corner.spice"), netlist="cells.spice", vcc=2.375)


def fake(calls, failures):
    def characteristic(folder, header, netlist, vcc, patterns):
        calls.append((folder, header))
        if failures:
            problem = failures.pop(0)
            (folder / "detector_prbs.log").write_text(problem + "\n")
            raise RuntimeError(problem)
        return {"prbs": header}
    return characteristic


def test_a_run_that_goes_through_keeps_trapezoidal_steps(corner, monkeypatch):
    calls = []
    monkeypatch.setattr(bench.detector, "characteristic", fake(calls, []))
    assert bench.characteristic(corner) == ({"prbs": corner.header}, "trapezoidal")
    assert calls == [(corner.folder, corner.header)]


def test_a_stopped_run_goes_again_with_gear(corner, monkeypatch):
    calls = []
    monkeypatch.setattr(bench.detector, "characteristic", fake(calls, ["doAnalyses: TRAN:  Timestep too small; time = 1.61e-08"]))
    results, method = bench.characteristic(corner)
    header = corner.folder / "gear" / "header.spice"
    assert method == "gear" and results == {"prbs": str(header)}
    assert calls[1] == (corner.folder / "gear", str(header))
    assert header.read_text() == f'.include "{corner.header}"\n.option method=gear\n'


def test_other_failures_and_a_second_stop_raise(corner, monkeypatch):
    monkeypatch.setattr(bench.detector, "characteristic", fake([], ["no such vector v(lip)"]))
    with pytest.raises(RuntimeError, match="no such vector"):
        bench.characteristic(corner)
    monkeypatch.setattr(bench.detector, "characteristic", fake([], ["Timestep too small", "Timestep too small"]))
    with pytest.raises(RuntimeError):
        bench.characteristic(corner)
