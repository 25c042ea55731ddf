import re
from pathlib import Path

import pytest

from athwart import ngspice

DECK = Path(__file__).parent.parent / "benches" / "divider.sp"

# Each pair's voltage is a clocked-run shape scaled by 1n/tramp plus a ramp-run
# shape scaled by tramp/1u, so each run sees almost only its own. Both runs
# carry a 3 V spike at 2 ns, which only the ramp run's scaling hides.
TOY = """* divider vce loop on known voltages
.param tramp=1n tclock=0 vdd_start=1.2 {values}
ve e 0 0
va1 a a_ramp pwl(0 0 2n {{3*1n/tramp}} 4n 0 5n {{run_a*1n/tramp}} 9n {{run_a*1n/tramp}})
va2 a_ramp 0 pwl(0 0 1u {{ramp_a*tramp/1u}})
vb1 b b_ramp pwl(0 0 5n {{run_b*1n/tramp}} 9n {{run_b*1n/tramp}})
vb2 b_ramp 0 pwl(0 0 1u {{ramp_b*tramp/1u}})
ra a 0 1k
rb b 0 1k
.control
tran 0.1n 9n 0 0.1n
{limits}
.end
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def limits_block(collectors="a b", emitters="e e"):
    """The deck's device-limit block, with the toy's pairs in place of the divider's."""
    text = DECK.read_text()
    block = text[text.index("* DEVICE LIMITS"):text.index(".endc") + len(".endc")]
    block = re.sub(r"(?m)^set (coll|emit) = .*\n", "", block)
    assert "foreach c $coll" in block and "alterparam tramp=1u" in block
    return block.replace("let vce_run_v = 0", f"set coll = ( {collectors} )\nset emit = ( {emitters} )\nlet vce_run_v = 0", 1)


def run(folder, limits=None, **values):
    deck = folder / "toy.sp"
    deck.write_text(TOY.format(values=" ".join(f"{name}={value}" for name, value in values.items()),
                               limits=limits or limits_block()))
    found = ngspice.measured(ngspice.run(deck, folder / "toy.log", minutes=2))
    return found["vce_run_v"], found["vce_ramp_v"], found["vce_max_v"]


def test_ramp_run_wins_and_the_early_spike_is_left_out(folder):
    run_v, ramp_v, worst = run(folder, run_a=1.3, run_b=1.1, ramp_a=1.2, ramp_b=1.5)
    assert run_v == pytest.approx(1.3, abs=0.01)
    assert ramp_v == pytest.approx(1.5, abs=0.01)
    assert worst == pytest.approx(1.5, abs=0.01)


def test_clocked_run_wins(folder):
    run_v, ramp_v, worst = run(folder, run_a=1.1, run_b=1.7, ramp_a=1.4, ramp_b=1.2)
    assert run_v == pytest.approx(1.7, abs=0.01)
    assert ramp_v == pytest.approx(1.4, abs=0.01)
    assert worst == pytest.approx(1.7, abs=0.01)


def test_emitter_side_is_subtracted(folder):
    _, _, worst = run(folder, limits_block("a e", "e b"), run_a=1.3, run_b=0.6, ramp_a=1.2, ramp_b=0.5)
    assert worst == pytest.approx(1.3, abs=0.01)


def test_missing_net_fails(folder):
    with pytest.raises(RuntimeError):
        run(folder, limits_block("a nowhere", "e e"), run_a=1.3, run_b=1.1, ramp_a=1.2, ramp_b=1.5)


FREQUENCY_TOY = """* divider frequency measures on known clocks
vi1 i1p 0 pulse(0 1 0.1n 10p 10p {{0.5/f1-10p}} {{1/f1}})
vi2 i2p 0 pulse(0 1 0.2n 10p 10p {{0.5/f2-10p}} {{1/f2}})
vi3 i3p 0 pulse(0 1 0.3n 10p 10p {{0.5/f3-10p}} {{1/f3}})
vref i1n 0 0.5
r2 i2n i1n 1
r3 i3n i1n 1
.param f1={f1} f2={f2} f3={f3}
.control
tran 1p 7.5n 0 5p
{block}
.endc
.end
"""


def frequencies(folder, f1, f2, f3):
    text = DECK.read_text()
    block = text[text.index("* OUTPUT FREQUENCIES"):text.index("print f_div1_ghz f_div2_ghz f_div3_ghz")]
    deck = folder / "clocks.sp"
    deck.write_text(FREQUENCY_TOY.format(f1=f1, f2=f2, f3=f3, block=block + "print f_div1_ghz f_div2_ghz f_div3_ghz"))
    found = ngspice.measured(ngspice.run(deck, folder / "clocks.log", minutes=2))
    return found["f_div1_ghz"], found["f_div2_ghz"], found["f_div3_ghz"]


def test_frequencies_of_known_clocks(folder):
    assert frequencies(folder, 4e9, 2e9, 1e9) == pytest.approx((4.0, 2.0, 1.0), rel=1e-3)
    assert frequencies(folder, 4e9, 1.25e9, 2e9) == pytest.approx((4.0, 1.25, 2.0), rel=1e-3)


def test_a_stopped_divider_fails(folder):
    with pytest.raises(RuntimeError):
        frequencies(folder, 4e9, 2e9, 0.4e9)
