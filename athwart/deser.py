import re
from pathlib import Path

import numpy as np

from athwart import limits, measure, ngspice, prbs

# STREAM AND CLOCK TIMING
CLOCK_PERIOD = 125e-12        # 8 GHz into the lane's divider chain
BIT = 125e-12                 # 8 Gb/s into demux12
DEMUX12_WAYS = 2              # demux12 passes every other bit to the simulated demux14
WORD_BITS = 8
EDGE = 20e-12
SOURCE_OHMS = 50
START = 2e-9                  # first bit sent
RAMP = 1e-9                   # supplies rise from zero with the clock running
SWING = 0.3                   # single-ended, high at vcc
PRBS_SEED = 1

# The demux12 samples on every rising crossing of the 8 GHz source, delayed by
# clk_buffer and the first cml_div2 (about 45 ps at tt). Its 8 Gb/s input then
# changes half a bit later, as the lane's retimed stream does.
DATA_DELAY = 105e-12

# PRODUCT COUNTS
DEMUX14_COUNT = 4
SHIFTER_COUNT = 19            # 16 data streams and the edge triple
SLICE_COUNT = 19
STREAMS = 4                   # demux14 outputs, each with its shifter

# LOADS OF THE BLOCKS NOT SIMULATED
LATCH_CLOCK_F = 10e-15        # one cml_latch clock input, a side
LATCH_DATA_F = 20e-15         # the two latch inputs of a demux14, a side
DESER_CLOCK_F = 1.5e-15       # one deser18 clock input
FLOP_INPUT_F = 1e-15          # the first cmos_dff of a deser18, two pass gates
I_CLOCK_LATCHES = 9           # samplers, retiming slaves and decimator on the 8 GHz I clock
K4_LATCHES = 5                # the other demux12
K2_LATCHES = 5 * (DEMUX14_COUNT - 1)      # three demux14, five latches each on the 2 GHz clock
K1_LATCHES = 6 * (DEMUX14_COUNT - 1) + 8   # three demux14 and the edge decimator
CML_CLOCK_WIRE_F = 30e-15     # 200 um of 1 and 2 GHz clock wire, a side
TAP_WIRE_F = 15e-15           # 100 um from the last divider to the clock's shifter
CMOS_CLOCK_WIRE_F = 75e-15    # 500 um along the 19 slices
STREAM_WIRE_F = 15e-15        # demux12 to demux14 and demux14 to its shifter
SHIFTER_WIRE_F = 10e-15       # shifter to its slice
WORD_LOAD_F = 20e-15          # word bit to the logic

# DEVICE LIMITS
SETTLE = 3e-9                 # still slice after its supply ramp, for the operating point's start
LIMIT_RAMPS = (100e-9, 1e-6)  # both slow against every block
LIMIT_STEPS = 1000

# SLICE STEP LIMITS
# Gear steps of up to 10 ps run the slice at the locked corners. The clock
# shifter's input follower stopped them at 17.5 ns at fast_hbt_slow_passives,
# where 5 ps ran through, so a slice that stops is run again on 5 ps.
SLICE_STEPS = ("10p", "5p")

# COMPARISON
VALID_FROM = START + 16e-9    # earliest capture whose word holds only bits sent
SAMPLED_FROM = START + 8e-9   # the divider chain and the 1:4 have started
THRESHOLD = 0.5               # of vdd
SHIFT_CLOCK = "v(xdeser0.cks)"  # flop clock inside the first deser18
WORD_CLOCK = "v(xdeser0.ckw)"   # word register clock inside the first deser18
SHIFT_STATE = [f"v(xdeser0.s{bit})" for bit in range(WORD_BITS)]
METERS = {"chain": "vcc", "demux": "vcc", "shift_h": "vcc", "clock_h": "vcc", "shift_l": "vdd",
          "clock_l": "vdd", "deser": "vdd", "divider": "vdd"}
CK2 = ("v(k2ip)", "v(k2in)")
CK1 = ("v(k1ip)", "v(k1in)")
STREAM = ("v(s0p)", "v(s0n)")
HELD = [("v(xdemux.ap)", "v(xdemux.an)"), ("v(xdemux.bp)", "v(xdemux.bn)")]


def ramp(final):
    """PWL that rises from 0 to final (a number or a parameter name) over RAMP.

    The rise is a raised cosine. A straight ramp stops the HBT followers of
    the shifters with a time step too small where it ends, at -40 C.
    """
    points = []
    for step in range(9):
        share = 0.5 - 0.5 * np.cos(np.pi * step / 8)
        level = f"{{{final}*{share:.5f}}}" if isinstance(final, str) else f"{final * share:.5f}"
        points.append(f"{RAMP * step / 8:.4e} {level}")
    return f"pwl({' '.join(points)})"


def stream_bits(count):
    """PRBS7 bits of the 8 Gb/s stream."""
    return prbs.sequence(7, count, seed=PRBS_SEED)


def pwl_pair(bits, start, period, swing, edge=EDGE):
    """PWL lists (positive, negative) that step between 0 and -swing."""
    bits = np.asarray(bits).astype(int)
    if bits.size == 0:
        raise ValueError("no bits to send")
    points = [(0.0, int(bits[0]))]
    for index in range(1, bits.size):
        if bits[index] != bits[index - 1]:
            time = start + index * period
            points += [(time, bits[index - 1]), (time + edge, bits[index])]
    positive = " ".join(f"{time:.5e} {(level - 1) * swing:.4f}" for time, level in points)
    negative = " ".join(f"{time:.5e} {-level * swing:.4f}" for time, level in points)
    return positive, negative


def _load(net, farads):
    return f"c_{net} {net} 0 {farads:.4e}"


def _wire(net, farads):
    return f"xw_{net} {net} 0 cparasitic c={farads * 1e15:g}f"


# n and p device of each inverter width in deser_top, in um, with its junction geometry
INVERTER_DEVICES = {
    0.3: ("w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u",
          "w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u"),
    0.6: ("w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u",
          "w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u"),
    3: ("w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u",
        "w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u"),
}


def _inverter(name, input_net, output_net, width):
    """Cards of a word clock inverter on the divider's supply, as deser_top draws it."""
    nmos, pmos = INVERTER_DEVICES[width]
    return "\n".join([f"xm_{name}n {output_net} {input_net} 0 0 sg13_lv_nmos {nmos}",
                      f"xm_{name}p {output_net} {input_net} s_divider s_divider sg13_lv_pmos {pmos}"])


def circuit(header, netlist, bits=None, ramped=True):
    """Cards of the slice without analysis: models, cells, sources and blocks.

    The 8 GHz clock drives the lane's clk_buffer and its three cml_div2 as
    lane_clock builds them. An 8 Gb/s stream goes through demux12 on the
    4 GHz clock, and one of its outputs through demux14 on the 2 and 1 GHz
    clocks and four shifters. One deser18 takes the first shifted stream,
    and the other three shifters see its input. The clock's shifter takes the
    last divider's data-level tap, and the CMOS divide-by-8 makes clk_word.
    Each block has its own supply ammeter. Without bits the clock and
    stream sources hold still, and without ramped the supplies are DC, for
    the device-limit check.
    """
    static = bits is None
    lines = [f".include {header}", f".include {netlist}", ""]

    # SUPPLIES
    # every run starts from zero because the held latches defeat the operating point
    lines.append("* SUPPLIES")
    if ramped:
        lines += [f"vcc vcc 0 {ramp('vcc')}", f"vdd vdd 0 {ramp('vdd')}"]
    else:
        lines += ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}"]
    lines += [f"vm_{meter} {supply} s_{meter} 0" for meter, supply in METERS.items()]
    lines += ["xbias ibias vtcm vcc vdd 0 rx_bias", ""]

    # 8 GHZ CLOCK
    # data level under vcc, as the ring gives it
    lines.append("* 8 GHZ CLOCK")
    width = CLOCK_PERIOD / 2 - EDGE
    for side, (low, high) in (("p", (-SWING, 0)), ("n", (0, -SWING))):
        source = f"dc {low}" if static else \
            f"pulse({low} {high} 0 {EDGE:.3e} {EDGE:.3e} {width:.5e} {CLOCK_PERIOD:.5e})"
        lines += [f"vclock_{side} clock_s{side} vcc {source}",
                  f"rclock_{side} clock_s{side} ring{side} {SOURCE_OHMS}",
                  _wire(f"ring{side}", 8e-15)]
    lines.append("xbuffer ringp ringn cip cin ibias s_chain 0 clk_buffer")
    for net in ("cip", "cin"):
        lines += [_load(net, I_CLOCK_LATCHES * LATCH_CLOCK_F), _wire(net, 22e-15)]
    lines.append("")

    # DIVIDER CHAIN
    lines += ["* DIVIDER CHAIN",
              "xdiv4 cip cin k4ip k4in k4qp k4qn k4dp k4dn ibias s_chain 0 cml_div2",
              "xdiv2 k4ip k4in k2ip k2in k2qp k2qn k2dp k2dn ibias s_chain 0 cml_div2 follow_q=0.25",
              "xdiv1 k2ip k2in k1ip k1in k1qp k1qn k1dp k1dn ibias s_chain 0 cml_div2 follow_q=0.25"]
    for side in ("p", "n"):
        lines += [_wire(f"k4i{side}", 15e-15), _load(f"k4q{side}", K4_LATCHES * LATCH_CLOCK_F),
                  _wire(f"k2i{side}", 15e-15 + CML_CLOCK_WIRE_F), _load(f"k2i{side}", K2_LATCHES * LATCH_CLOCK_F),
                  _wire(f"k1i{side}", 15e-15 + CML_CLOCK_WIRE_F), _load(f"k1i{side}", K1_LATCHES * LATCH_CLOCK_F),
                  _wire(f"k1d{side}", TAP_WIRE_F)]
    lines.append("")

    # STREAM
    # demux12 launches on the falling edge of k4ip, half a 4 GHz period from the
    # k2ip edges at which demux14 samples
    lines.append("* STREAM")
    if static:
        pwl_p, pwl_n = "dc 0", f"dc {-SWING}"
    else:
        pwl_p, pwl_n = (f"pwl({text})" for text in pwl_pair(bits, START + DATA_DELAY, BIT, SWING))
    lines += [f"vdata_p data_sp vcc {pwl_p}", f"vdata_n data_sn vcc {pwl_n}",
              f"rdata_p data_sp datap {SOURCE_OHMS}", f"rdata_n data_sn datan {SOURCE_OHMS}",
              "xdemux12 datap datan k4in k4ip s0p s0n s1p s1n ibias s_chain 0 demux12"]
    for net in ("s0p", "s0n", "s1p", "s1n"):
        lines.append(_wire(net, STREAM_WIRE_F))
    lines += [_load("s1p", LATCH_DATA_F), _load("s1n", LATCH_DATA_F), ""]

    # CML 1:4
    outputs = " ".join(f"q{stream}p q{stream}n" for stream in range(STREAMS))
    lines += ["* CML 1:4", f"xdemux s0p s0n k2ip k2in k1ip k1in {outputs} ibias s_demux 0 demux14"]
    for stream in range(STREAMS):
        lines += [_wire(f"q{stream}p", STREAM_WIRE_F), _wire(f"q{stream}n", STREAM_WIRE_F),
                  f"xshift{stream} q{stream}p q{stream}n d{stream} ibias s_shift_h s_shift_l 0 cml2cmos"]
    lines.append("")

    # CLOCK SHIFTER, DIVIDE BY 8 AND WORD CLOCK RETIME
    # ck1g rises when k1ip falls, inside the window where the four demux14 outputs hold
    lines += ["* CMOS CLOCKS",
              "xclock_shift k1dn k1dp ck1g ibias s_clock_h s_clock_l 0 cml2cmos units=3",
              "xdiv8_1 div1b ck1g div1 div1b s_divider 0 cmos_dff",
              "xdiv8_2 div2b div1b div2 div2b s_divider 0 cmos_dff",
              "xdiv8_3 div3b div2b div3 div3b s_divider 0 cmos_dff",
              "xret1 div3 ck1g ret1 ret1b s_divider 0 cmos_dff",
              _inverter("ri", "ck1g", "ck1gb", 0.3),
              "xret2 ret1 ck1gb ret2 ret2b s_divider 0 cmos_dff",
              _inverter("c1", "ret2", "cwn", 0.6),
              _inverter("c2", "cwn", "clk_word", 3)]
    others = SLICE_COUNT - 1
    for net in ("ck1g", "clk_word"):
        lines += [_load(net, others * DESER_CLOCK_F), _wire(net, CMOS_CLOCK_WIRE_F)]
    lines.append("")

    # CMOS 1:8
    # stream 0 only, the other shifters see a deser18 input
    words = " ".join(f"w0_{bit}" for bit in reversed(range(WORD_BITS)))
    lines += ["* CMOS 1:8", f"xdeser0 d0 ck1g {words} clk_word s_deser 0 deser18"]
    lines += [_load(f"w0_{bit}", WORD_LOAD_F) for bit in range(WORD_BITS)]
    for stream in range(STREAMS):
        lines.append(_wire(f"d{stream}", SHIFTER_WIRE_F))
        if stream:
            lines.append(_load(f"d{stream}", FLOP_INPUT_F))
    return lines


def word_vectors():
    return [f"v(w0_{bit})" for bit in range(WORD_BITS)]


def slice_deck(header, netlist, stop, max_step=SLICE_STEPS[0]):
    """Deck text of the slice and the 8 Gb/s bits it is sent."""
    count = int(np.ceil((stop - START) / BIT)) + 8
    bits = stream_bits(count)
    lines = ["deserialiser slice on the lane's divider chain"] + circuit(header, netlist, bits)

    # RUN
    waves = [*STREAM, *CK2, *CK1] + [name for pair in HELD for name in pair]
    vectors = ["v(clk_word)", "v(ck1g)", SHIFT_CLOCK, WORD_CLOCK] + [f"v(d{stream})" for stream in range(STREAMS)] + \
        word_vectors() + SHIFT_STATE + waves
    # the clock shifter's follower stopped with a time step too small on
    # trapezoidal steps at tt and on steps of up to 20 ps at ss_hot
    lines += ["", ".option method=gear", f".tran 50p {stop:.4e} 0 {max_step} uic", ".control", "run", "rusage all"]
    for meter in METERS:
        lines.append(f"meas tran i_{meter} avg i(vm_{meter}) from={stop / 4:.4e} to={stop:.4e}")
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata words.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines), bits


def limits_deck(header, netlist):
    """Circuit text for limits.check: DC supplies, sources held still."""
    return "\n".join(circuit(header, netlist, ramped=False)) + "\n"


def settle_deck(header, netlist):
    """Deck of the still slice from its supply ramp to SETTLE, every vector written."""
    lines = ["still deserialiser slice"] + circuit(header, netlist)
    lines += ["", ".option method=gear", f".tran 20p {SETTLE:.4e} 0 20p uic", ".control", "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata settle.txt all", ".endc", ".end", ""]
    return "\n".join(lines)


def nodesets(path):
    """.nodeset cards of every node voltage in the last row of a wrdata file.

    Branch currents and the scale are left out. Raises ValueError on a
    missing, empty or garbled file.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file {path}")
    rows = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(rows) < 2 or len(rows[-1]) != len(rows[0]) or not all(re.fullmatch(ngspice.NUMBER, word) for word in rows[-1]):
        raise ValueError(f"{path} is empty or its last line is garbled")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in rows[0]]
    settings = [f"v({name})={float(value):.6g}" for name, value in zip(names[1:], rows[-1][1:]) if "#" not in name]
    if not settings:
        raise ValueError(f"{path} holds no node voltage")
    return "".join(".nodeset " + " ".join(settings[start:start + 10]) + "\n" for start in range(0, len(settings), 10))


# WORDS


def read_words(path, vdd):
    """Word bits of the simulated deser18 at each falling edge of clk_word after VALID_FROM.

    Returns an array [edge, bit]. Raises ValueError when the file is missing
    or garbled or when clk_word does not fall after VALID_FROM.
    """
    table = ngspice.read_wrdata(path, ["v(clk_word)"] + word_vectors())
    time = table["time"]
    falling = measure.crossings(time, table["v(clk_word)"], THRESHOLD * vdd, direction=-1)
    falling = falling[falling >= VALID_FROM]
    if falling.size == 0:
        raise ValueError(f"{path}: clk_word never falls after {VALID_FROM * 1e9:g} ns")
    words = np.zeros((falling.size, WORD_BITS), dtype=np.uint8)
    for bit, name in enumerate(word_vectors()):
        words[:, bit] = measure.sample(time, table[name], falling) > THRESHOLD * vdd
    return words


def read_streams(path, vdd, clock=SHIFT_CLOCK):
    """Bits of the four shifted streams at each rising edge of the shift clock.

    Taken at half vdd from SAMPLED_FROM on. Returns an array [edge, stream].
    Raises ValueError when the file is missing or garbled or when the clock
    does not rise.
    """
    names = [clock] + [f"v(d{stream})" for stream in range(STREAMS)]
    table = ngspice.read_wrdata(path, names)
    time = table["time"]
    rising = measure.crossings(time, table[clock], THRESHOLD * vdd, direction=1)
    rising = rising[rising >= SAMPLED_FROM]
    if rising.size == 0:
        raise ValueError(f"{path}: the shift clock never rises after {SAMPLED_FROM * 1e9:g} ns")
    streams = np.zeros((rising.size, STREAMS), dtype=np.uint8)
    for stream in range(STREAMS):
        streams[:, stream] = measure.sample(time, table[names[1 + stream]], rising) > THRESHOLD * vdd
    return streams


def check_bits(received, sent, ways):
    """(errors, bits compared) of received bits against every ways-th bit sent.

    The offset among the ways is decided by where the dividers start, so
    every offset is tried with a latency search and the one with the fewest
    errors is kept.
    """
    received = np.asarray(received).reshape(-1)
    if received.size == 0:
        raise ValueError("no bit left to compare")
    best = None
    for offset in range(ways):
        bits = np.asarray(sent)[offset::ways]
        shift = bits.size - received.size
        if shift < 0:
            raise ValueError(f"{received.size} bits received and only {bits.size} sent on offset {offset}")
        wrong, _, count = measure.best_alignment(received, bits, shift)
        if best is None or wrong < best[0]:
            best = (wrong, count)
    return best


def check_streams(streams, sent):
    """(errors, bits) of the shifted streams[edge, stream] against the 8 Gb/s bits sent.

    Output j of demux14 holds bit 4 k + j of its 4 Gb/s input at the k-th
    edge, and that input carries every other bit sent.
    """
    streams = np.asarray(streams)
    if streams.ndim != 2 or streams.shape[1] != STREAMS:
        raise ValueError(f"streams have shape {streams.shape}, not (edges, {STREAMS})")
    return check_bits(streams.reshape(-1), sent, DEMUX12_WAYS)


def check_words(words, sent):
    """(errors, bits) of the deser18 words[edge, bit] against the 8 Gb/s bits sent.

    Word bit 0 is the earliest, and one demux14 output carries every eighth bit sent.
    """
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_BITS:
        raise ValueError(f"words have shape {words.shape}, not (edges, {WORD_BITS})")
    return check_bits(words.reshape(-1), sent, DEMUX12_WAYS * STREAMS)


# WORD ORDER OF DESER_TOP


def word_order(text):
    """(misplaced, checked) word bits of the deser_top netlist text.

    Follows each demux14 output through its shifter to its deser18 and
    checks that word bit 16 b + 4 j + s holds bit b of output j of stream s,
    and that word 128 + 8 k + b holds bit b of edge stream k (el, e, er).
    A word bit that is missing, doubled or placed elsewhere counts as one.
    """
    text = re.sub(r"\s\$.*", "", text)
    cards = [card.strip().lower() for card in re.sub(r"\n\+", " ", text).split("\n")
             if card.strip() and not card.startswith("*")]
    sources = {"elp": ("edge", 0), "ep": ("edge", 1), "erp": ("edge", 2)}
    for card in cards:
        words = card.split()
        if words[-1] == "demux14":
            stream = re.fullmatch(r"d(\d)p", words[1])
            if not stream:
                raise ValueError(f"cannot read the stream of {words[0]}")
            for output in range(STREAMS):
                sources[words[7 + 2 * output]] = (int(stream[1]), output)
    shifted = {}
    for card in cards:
        words = card.split()
        if words[-1] == "cml2cmos" and words[1] in sources:
            shifted[words[3]] = sources[words[1]]
    expected, found = {}, {}
    for origin in shifted.values():
        for bit in range(WORD_BITS):
            index = 128 + 8 * origin[1] + bit if origin[0] == "edge" else 16 * bit + 4 * origin[1] + origin[0]
            expected[f"word{index}"] = (origin, bit)
    for card in cards:
        words = card.split()
        if words[-1] == "deser18" and words[1] in shifted:
            for position, word in enumerate(words[3:3 + WORD_BITS]):
                found.setdefault(word, []).append((shifted[words[1]], WORD_BITS - 1 - position))
    if not expected:
        raise ValueError("no demux14, cml2cmos and deser18 chain in the netlist")
    misplaced = sum(found.get(word) != [place] for word, place in expected.items())
    misplaced += sum(len(places) for word, places in found.items() if word not in expected)
    return misplaced, len(expected)


# TIMING


def window_margins(edges, changes, start):
    """Least setup and hold (s) of changes around sampling edges after start.

    Setup is taken from the last change before each edge (when that change
    is itself after start) and hold from the first change after it. Raises
    ValueError when no edge or no change is given.
    """
    edges, changes = np.sort(np.asarray(edges, dtype=float)), np.sort(np.asarray(changes, dtype=float))
    edges = edges[edges >= start]
    if edges.size < 2 or changes.size == 0:
        raise ValueError("no sampling edge or no change to time")
    setup, hold = np.inf, np.inf
    for edge in edges:
        before, after = changes[changes <= edge], changes[changes > edge]
        if before.size and before[-1] >= start:
            setup = min(setup, edge - before[-1])
        if after.size:
            hold = min(hold, after[0] - edge)
    if not np.isfinite(setup) or not np.isfinite(hold):
        raise ValueError("no change on one side of the sampling edges")
    return float(setup), float(hold)


def sampling_margins(path, vdd, clock="v(ck1g)"):
    """Least setup and hold (s) of the four shifted streams at the rising clock.

    The clock is ck1g at the slice inputs unless another vector is named
    (SHIFT_CLOCK is the one the shift register flops see, behind the
    deser18 clock buffer). Both are taken at half vdd on the slice inputs,
    from SAMPLED_FROM on. Raises ValueError when a stream never changes.
    """
    names = [clock] + [f"v(d{stream})" for stream in range(STREAMS)]
    table = ngspice.read_wrdata(path, names)
    time = table["time"]
    edges = measure.crossings(time, table[clock], THRESHOLD * vdd, direction=1)
    changes = [measure.crossings(time, table[name], THRESHOLD * vdd) for name in names[1:]]
    if any(change.size == 0 for change in changes):
        raise ValueError(f"{path}: a stream never changes")
    return window_margins(edges, np.concatenate(changes), SAMPLED_FROM)


def differential_margins(path, clock, signals):
    """Least setup and hold (s) of differential signals at both clock crossings.

    clock is a (positive, negative) pair of vectors, signals a list of such
    pairs, all at CML levels. Every zero crossing of the clock samples, as in
    demux14, and every zero crossing of a signal is a change.
    """
    names = [*clock] + [name for pair in signals for name in pair]
    table = ngspice.read_wrdata(path, names)
    time = table["time"]
    edges = measure.crossings(time, table[clock[0]] - table[clock[1]])
    changes = [measure.crossings(time, table[p] - table[n]) for p, n in signals]
    if any(change.size == 0 for change in changes):
        raise ValueError(f"{path}: a signal never changes")
    return window_margins(edges, np.concatenate(changes), SAMPLED_FROM)


def word_margins(path, vdd):
    """Least setup and hold (s) of the shift register's state at the word register's clock.

    Both inside the first deser18 at half vdd, from SAMPLED_FROM on. The
    word register must load in the middle of a state, so the two should be
    near half a 1 GHz period each. Raises ValueError when the clock never
    rises or a state bit never changes.
    """
    names = [WORD_CLOCK] + SHIFT_STATE
    table = ngspice.read_wrdata(path, names)
    time = table["time"]
    edges = measure.crossings(time, table[WORD_CLOCK], THRESHOLD * vdd, direction=1)
    changes = [measure.crossings(time, table[name], THRESHOLD * vdd) for name in SHIFT_STATE]
    if any(change.size == 0 for change in changes):
        raise ValueError(f"{path}: a shift register bit never changes")
    return window_margins(edges, np.concatenate(changes), SAMPLED_FROM)


def clock_to_output(path, vdd):
    """Longest delay (s) from clk_word rising to a word bit change.

    Both at half vdd, each change matched to the last rising edge before it.
    Raises ValueError when clk_word never rises or no word bit changes.
    """
    names = ["v(clk_word)"] + word_vectors()
    table = ngspice.read_wrdata(path, names)
    time = table["time"]
    rising = measure.crossings(time, table["v(clk_word)"], THRESHOLD * vdd, direction=1)
    changes = np.concatenate([measure.crossings(time, table[name], THRESHOLD * vdd) for name in names[1:]])
    changes = changes[changes > rising[0]] if rising.size else changes[:0]
    if changes.size == 0:
        raise ValueError(f"{path}: clk_word never rises or no word bit changes after it")
    launch = rising[np.searchsorted(rising, changes, side="right") - 1]
    return float(np.max(changes - launch))


# POWER


def slice_currents(log):
    """Mean supply currents (A) of a slice run, by ammeter (positive into the block)."""
    values = ngspice.measured(log)
    currents = {}
    for meter in METERS:
        name = f"i_{meter}"
        if name not in values:
            raise ValueError(f"the log has no {name}")
        currents[meter] = values[name]
    return currents


def deserialiser_power(currents, vcc, vdd):
    """Power (W) of the whole deserialiser scaled from the simulated slice.

    The slice holds one demux14, four shifters and one deser18. Each
    shifter and deser18 of the product, the edge triple's included, draws
    what a simulated one draws, and the clock's shifter and the divide-by-8
    are shared.
    The divider chain and demux12 belong to the lane and are left out.
    Returns (watts, {block: amperes from its supply}).
    """
    missing = [meter for meter in METERS if meter not in currents]
    if missing:
        raise ValueError(f"no current for {', '.join(missing)}")
    blocks = {
        "demux14_vcc": DEMUX14_COUNT * currents["demux"],
        "shifters_vcc": SHIFTER_COUNT * currents["shift_h"] / STREAMS,
        "shifters_vdd": SHIFTER_COUNT * currents["shift_l"] / STREAMS,
        "clock_shifter_vcc": currents["clock_h"],
        "clock_shifter_vdd": currents["clock_l"],
        "deser18_vdd": SLICE_COUNT * currents["deser"],
        "divider_vdd": currents["divider"],
    }
    watts = sum(value * (vcc if name.endswith("_vcc") else vdd) for name, value in blocks.items())
    return float(watts), {name: float(value) for name, value in blocks.items()}


def analysis_seconds(log):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not match:
        raise ValueError("the log shows no analysis time")
    return float(match[1])


# RUNS


def simulate_slice(folder, header, netlist, stop, minutes=20):
    """Write and run the slice deck in folder; returns (log, bits sent).

    A deck that stops with "timestep too small" is run again on each
    smaller step limit of SLICE_STEPS, in a deck and log of its own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for number, max_step in enumerate(SLICE_STEPS):
        name = "slice" if number == 0 else f"slice_{max_step}"
        deck, bits = slice_deck(header, netlist, stop, max_step)
        path = folder / f"{name}.sp"
        path.write_text(deck)
        try:
            return ngspice.run(path, folder / f"{name}.log", minutes=minutes, measures=[f"i_{m}" for m in METERS]), bits
        except RuntimeError as problem:
            stopped = "timestep too small" in (folder / f"{name}.log").read_text(errors="replace").lower()
            if not stopped or number == len(SLICE_STEPS) - 1:
                raise
            print(f"slice stopped on a {max_step} step limit ({problem}); run again on {SLICE_STEPS[number + 1]}")


def run_slice(folder, header, netlist, stop, vdd, minutes=20):
    """Simulate the slice and compare its streams and words; returns a result dict."""
    log, bits = simulate_slice(folder, header, netlist, stop, minutes)
    path = Path(folder) / "words.txt"
    return {"streams": check_streams(read_streams(path, vdd), bits),
            "words": check_words(read_words(path, vdd), bits),
            "input_margins_s": differential_margins(path, CK2, [STREAM]),
            "held_margins_s": differential_margins(path, CK1, HELD),
            "shift_margins_s": sampling_margins(path, vdd),
            "flop_margins_s": sampling_margins(path, vdd, SHIFT_CLOCK),
            "word_margins_s": word_margins(path, vdd),
            "clock_to_output_s": clock_to_output(path, vdd),
            "currents": slice_currents(log), "analysis_s": analysis_seconds(log)}


def device_stresses(folder, header, netlist, minutes=20):
    """limits.stresses of the slice's blocks at the operating point and through a vcc ramp.

    Returns (stresses, ramp in seconds). At ss_hot the operating point of
    the whole slice did not converge from zero (the HBT self-heating met
    NaN), so it starts from the node voltages of a short settled run. The
    ramp stopped with a time step too small at ss_hot on 100 ns in 0.1 ns
    steps and at ff_cold on 1 us in 1 ns steps, so each of LIMIT_RAMPS is
    tried in turn and the first that runs through is kept. The clock and
    stream sources ramp with the supplies. Raises RuntimeError when none runs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "settle.sp"
    deck.write_text(settle_deck(header, netlist))
    (folder / "settle.txt").unlink(missing_ok=True)
    ngspice.run(deck, folder / "settle.log", minutes=minutes)
    text = limits_deck(header, netlist) + ".option method=gear\n" + nodesets(folder / "settle.txt")
    sources = ["vclock_p", "vclock_n", "vdata_p", "vdata_n"]
    problems = []
    for ramp_s in LIMIT_RAMPS:
        try:
            return limits.stresses(text, folder / f"ramp_{ramp_s * 1e9:g}ns", "vcc", "vdd", also=sources,
                                   ramp=ramp_s, steps=LIMIT_STEPS, minutes=minutes), ramp_s
        except RuntimeError as problem:
            problems.append(f"{ramp_s * 1e9:g} ns ramp: {problem}")
    raise RuntimeError("; ".join(problems))


def power_at_corner(folder, header, netlist, vcc, vdd, stop=24e-9):
    """Deserialiser power at the corner from one short slice run.

    For benches that need the figure without the whole deser bench. Returns
    (watts, {block: amperes}) as deserialiser_power, and raises
    RuntimeError when the run fails.
    """
    log, _ = simulate_slice(folder, header, netlist, stop)
    return deserialiser_power(slice_currents(log), vcc, vdd)
