import types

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
    assert bench.device_limits(corner, -8, shunt=True) == ["bare"] and seen == [True, False]
    seen.clear()
    failing = set()
    assert bench.device_limits(corner, -8, shunt=False) == ["bare"] and seen == [False]
    seen.clear()
    failing = {False}
    assert bench.device_limits(corner, -8, shunt=False) == ["shunt"] and seen == [False, True]
    failing = {True, False}
    with pytest.raises(RuntimeError):
        bench.device_limits(corner, -8)
