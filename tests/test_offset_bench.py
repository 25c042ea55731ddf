import types
from pathlib import Path

import numpy as np
import pytest

from benches import offset as bench


@pytest.fixture
def corner(tmp_path):
    return types.SimpleNamespace(folder=tmp_path, includes=[tmp_path / "header.spice"], vdd=1.14)


def test_device_limits_run_again_with_the_shunt_the_other_way(corner, monkeypatch):
    seen = []

    def stresses(text, folder, vcc, vdd, also):
        shunted = "rshunt" in text
        seen.append(shunted)
        if shunted in failing:
            raise RuntimeError("Transient op failed, timestep too small")
        return ["shunt" if shunted else "bare"]

    monkeypatch.setattr(bench.limits, "stresses", stresses)
    failing = {True}
    assert bench.device_limits(corner, -8, shunt=True) == (["bare"], 1) and seen == [True, False]
    seen.clear()
    failing = set()
    assert bench.device_limits(corner, -8, shunt=False) == (["bare"], 0) and seen == [False]
    seen.clear()
    failing = {False}
    assert bench.device_limits(corner, -8, shunt=False) == (["shunt"], 1) and seen == [False, True]
    failing = {True, False}
    with pytest.raises(RuntimeError):
        bench.device_limits(corner, -8)


def test_every_second_attempt_is_a_counted_retry(corner, monkeypatch):
    seen = []

    def simulate(corner, name, text):
        shunted = "rshunt" in text
        seen.append(shunted)
        names.append(name)
        if shunted in failing:
            raise RuntimeError("timestep too small")

    monkeypatch.setattr(bench, "simulate", simulate)
    transfer = bench.Transfer()
    deck = lambda shunt: bench.ngspice.SHUNT * shunt
    names = []
    failing = {True}
    assert transfer.attempt(corner, "one", deck) and seen == [True, False]
    assert transfer.retries == 1 and transfer.shunt is False
    assert names == ["one", "one_retry"]

    # the way that ran last goes first
    seen.clear()
    assert transfer.attempt(corner, "two", deck) and seen == [False]
    assert transfer.retries == 1
    failing = {True, False}
    assert not transfer.attempt(corner, "three", deck)
    assert transfer.retries == 2


def test_triangle_starts_and_ends_at_its_center():
    period = bench.TRIANGLE_PERIOD
    wave, stop = bench.triangle(0.02, 0.005)
    numbers = [float(word) for word in wave[len("pwl("):-1].split()]
    moments, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(moments) > 0)
    assert stop == pytest.approx(bench.TRIANGLE_START + bench.TRIANGLE_PERIODS * period)
    assert moments[-1] == pytest.approx(stop)
    assert volts[0] == volts[1] == volts[-1] == pytest.approx(0.02)
    assert volts.max() == pytest.approx(0.025) and volts.min() == pytest.approx(0.015)

    # the first slope rises, and both slopes are equally steep
    assert volts[2] > volts[1]
    slopes = np.abs(np.diff(volts[1:]) / np.diff(moments[1:]))
    assert slopes == pytest.approx(np.full(slopes.size, 0.01 / (period / 2)), rel=1e-4)

    # the periods fall on the clock's grid a fraction of a period apart
    shift = (period / bench.CLOCK_PERIOD) % 1
    assert shift == pytest.approx(1 / bench.TRIANGLE_PERIODS)


def test_twins_and_singles_name_every_hbt_of_the_samplers_and_slaves():
    root = Path(__file__).resolve().parent.parent / "circuits"
    names = set()
    for cell in ("cml_sampler", "cml_latch"):
        names |= {line.split()[0] for line in (root / f"{cell}.sp").read_text().splitlines()
                  if line.startswith("xq_") and "npn13G2" in line}
    assert names == set(bench.TWINS) | bench.SINGLES
    assert all(bench.TWINS[bench.TWINS[name]] == name for name in bench.TWINS)
