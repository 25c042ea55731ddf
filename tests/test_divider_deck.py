import re
from pathlib import Path

import pytest

from athwart import ngspice

DECK = Path(__file__).parent.parent / "benches" / "divider.sp"

# Each pair's voltage is a clocked-run shape scaled by (1n/tramp)^2 plus a ramp-run
# shape scaled by (tramp/100n)^2, so each run sees almost only its own. The
# clocked run carries a spike at 2 ns, inside its start.
TOY = """* divider vce loop on known voltages
.param tramp=1n tclock=0 vdd_start=1.2 {values}
.param clocked={{(1n/tramp)*(1n/tramp)}} ramped={{(tramp/100n)*(tramp/100n)}}
ve e 0 0
va1 a a_ramp pwl(0 0 2n {{spike*clocked}} 4n 0 5n {{run_a*clocked}} 9n {{run_a*clocked}})
va2 a_ramp 0 pwl(0 0 100n {{ramp_a*ramped}})
vb1 b b_ramp pwl(0 0 5n {{run_b*clocked}} 9n {{run_b*clocked}})
vb2 b_ramp 0 pwl(0 0 100n {{ramp_b*ramped}})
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
    assert "foreach c $coll" in block and "alterparam tramp=100n" in block
    return block.replace("let vce_run_v = 0", f"set coll = ( {collectors} )\nset emit = ( {emitters} )\nlet vce_run_v = 0", 1)


def run(folder, limits=None, spike=1.0, **values):
    deck = folder / "toy.sp"
    values["spike"] = spike
    deck.write_text(TOY.format(values=" ".join(f"{name}={value}" for name, value in values.items()),
                               limits=limits or limits_block()))
    found = ngspice.measured(ngspice.run(deck, folder / "toy.log", minutes=2))
    return found["vce_start_v"], found["vce_run_v"], found["vce_ramp_v"], found["vce_max_v"]


def test_ramp_run_wins(folder):
    _, run_v, ramp_v, worst = run(folder, run_a=1.3, run_b=1.1, ramp_a=1.2, ramp_b=1.5)
    assert run_v == pytest.approx(1.3, abs=0.01)
    assert ramp_v == pytest.approx(1.5, abs=0.01)
    assert worst == pytest.approx(1.5, abs=0.01)


def test_clocked_run_wins(folder):
    _, run_v, ramp_v, worst = run(folder, run_a=1.1, run_b=1.7, ramp_a=1.4, ramp_b=1.2)
    assert run_v == pytest.approx(1.7, abs=0.01)
    assert ramp_v == pytest.approx(1.4, abs=0.01)
    assert worst == pytest.approx(1.7, abs=0.01)


def test_start_wins_and_stays_out_of_the_settled_run(folder):
    start, run_v, _, worst = run(folder, spike=1.9, run_a=1.3, run_b=1.1, ramp_a=1.2, ramp_b=1.5)
    assert start == pytest.approx(1.9, abs=0.01)
    assert run_v == pytest.approx(1.3, abs=0.01)
    assert worst == pytest.approx(1.9, abs=0.01)


def test_emitter_side_is_subtracted(folder):
    _, _, _, worst = run(folder, limits_block("a e", "e b"), run_a=1.3, run_b=0.6, ramp_a=1.2, ramp_b=0.5)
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


TOP_TOY = """* divider top-frequency measures on known clocks
vsp srcp 0 pulse(0 1 0 10p 10p {{0.5/ftop-10p}} {{1/ftop}})
vsn srcn 0 pulse(1 0 0 10p 10p {{0.5/ftop-10p}} {{1/ftop}})
vi1 i1p 0 pulse(0 1 3p 10p 10p {{0.5/f1-10p}} {{1/f1}})
vi2 i2p 0 pulse(0 1 5p 10p 10p {{0.5/f2-10p}} {{1/f2}})
vi3 i3p 0 pulse(0 1 7p 10p 10p {{0.5/f3-10p}} {{1/f3}})
vref i1n 0 0.5
r2 i2n i1n 1
r3 i3n i1n 1
.param ftop={ftop} f1={f1} f2={f2} f3={f3}
.control
tran 1p 9n 0 2p
{block}
.endc
.end
"""


def top(folder, ftop, f1, f2, f3):
    text = DECK.read_text()
    start = text.index("* TOP FREQUENCY")
    end = text.index("\n", text.index("print top_clock_ghz", start))
    deck = folder / "top.sp"
    deck.write_text(TOP_TOY.format(ftop=ftop, f1=f1, f2=f2, f3=f3, block=text[start:end]))
    found = ngspice.measured(ngspice.run(deck, folder / "top.log", minutes=2))
    return found["top_clock_ghz"], found["top_div1_ghz"], found["top_div2_ghz"], found["top_div3_ghz"], found["top_error_pct"]


def test_top_frequency_of_known_clocks(folder):
    clock, div1, div2, div3, error = top(folder, 13.8e9, 6.9e9, 3.45e9, 1.725e9)
    assert (clock, div1, div2, div3) == pytest.approx((13.8, 6.9, 3.45, 1.725), rel=1e-3)
    assert error < 0.05


def test_top_error_is_the_worst_divider_in_either_order(folder):
    assert top(folder, 13.8e9, 6.9e9, 3.45e9 * 1.006, 1.725e9 * 1.003)[4] == pytest.approx(0.6, abs=0.05)
    assert top(folder, 13.8e9, 6.9e9, 3.45e9 * 1.003, 1.725e9 * 1.006)[4] == pytest.approx(0.6, abs=0.05)


def test_a_divider_at_the_wrong_ratio_fails(folder):
    with pytest.raises(RuntimeError):
        top(folder, 13.8e9, 6.9e9, 3.45e9, 3.45e9)


def test_a_divider_stopped_at_the_top_fails(folder):
    with pytest.raises(RuntimeError):
        top(folder, 13.8e9, 6.9e9, 0.4e9, 1.725e9)


# Known edges: the clock at the loads 8 ps after the source, then each stage's
# own delay after the crossing that launches it. The I clock falls at 75.5 ps
# and every 125 ps after.
DELAY_TOY = """* divider delay measures on known edges
vsp inp 0 pulse(0 1 0 10p 10p 52.5p 125p)
vsn inn 0 pulse(1 0 0 10p 10p 52.5p 125p)
vckp ckp 0 pulse(0 1 8p 10p 10p 52.5p 125p)
vckn ckn 0 pulse(1 0 8p 10p 10p 52.5p 125p)
vi1p i1p 0 pulse(0 1 {{8p+d1}} 10p 10p 115p 250p)
vi1n i1n 0 pulse(1 0 {{8p+d1}} 10p 10p 115p 250p)
vq1p q1p 0 pulse(0 1 {{70.5p+dq}} 10p 10p 115p 250p)
vq1n q1n 0 pulse(1 0 {{70.5p+dq}} 10p 10p 115p 250p)
vi2p i2p 0 pulse(0 1 {{8p+d1+d2}} 10p 10p 240p 500p)
vi2n i2n 0 pulse(1 0 {{8p+d1+d2}} 10p 10p 240p 500p)
vi3p i3p 0 pulse(0 1 {{8p+d1+d2+d3}} 10p 10p 490p 1000p)
vi3n i3n 0 pulse(1 0 {{8p+d1+d2+d3}} 10p 10p 490p 1000p)
vm3p m3p 0 pulse(0 1 {{8p+d1+d2+dtap}} 10p 10p 490p 1000p)
vm3n m3n 0 pulse(1 0 {{8p+d1+d2+dtap}} 10p 10p 490p 1000p)
.param d1={d1} dq={dq} d2={d2} d3={d3} dtap={dtap}
.control
tran 1p 7.5n 0 2p
{block}
.endc
.end
"""


def delays(folder, **values):
    text = DECK.read_text()
    start = text.index("* CLOCK TO OUTPUT DELAYS")
    end = text.index("\n", text.index("print buf_delay_ps", start))
    deck = folder / "delays.sp"
    deck.write_text(DELAY_TOY.format(block=text[start:end], **values))
    return ngspice.measured(ngspice.run(deck, folder / "delays.log", minutes=2))


def test_delays_of_known_edges(folder):
    found = delays(folder, d1="30p", dq="20p", d2="50p", d3="52p", dtap="25p")
    assert found["buf_delay_ps"] == pytest.approx(8, abs=0.5)
    assert found["div1_i_delay_ps"] == pytest.approx(30, abs=0.5)
    assert found["div1_q_delay_ps"] == pytest.approx(20, abs=0.5)
    assert found["div2_i_delay_ps"] == pytest.approx(50, abs=0.5)
    assert found["div3_i_delay_ps"] == pytest.approx(52, abs=0.5)
    assert found["div3_tap_delay_ps"] == pytest.approx(25, abs=0.5)
    assert found["tap_delay_ps"] == pytest.approx(105, abs=1)
    assert found["chain_delay_ps"] == pytest.approx(140, abs=1)
    assert found["tap_setup_ps"] == pytest.approx(82.5, abs=1)


def test_tap_delay_follows_the_tap_not_the_output(folder):
    found = delays(folder, d1="30p", dq="20p", d2="50p", d3="25p", dtap="60p")
    assert found["div3_tap_delay_ps"] == pytest.approx(60, abs=0.5)
    assert found["tap_delay_ps"] == pytest.approx(140, abs=1)
    assert found["tap_setup_ps"] == pytest.approx(47.5, abs=1)
