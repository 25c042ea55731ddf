import re
from pathlib import Path

import numpy as np

from athwart import measure, ngspice, prbs

# STREAM AND CLOCK TIMING
UI = 250e-12                  # 4 Gb/s into each demux14
WORD_BITS = 8
EDGE = 20e-12
SOURCE_OHMS = 50
START = 2e-9                  # first bit sent
RAMP = 1e-9                   # supplies and levels rise from zero
DATA_SWING = 0.3              # single-ended, high at vcc
CLOCK_MID = 1.4
CLOCK_SWING = 0.3
CK1_DELAY = 62e-12            # ck1 edge after ck2p rises, as from cml_div2
EDGE_STREAM_DELAY = 100e-12   # edge triple changes after ck1p rises

# PRODUCT COUNTS
DEMUX14_COUNT = 4
SHIFTER_COUNT = 19            # 16 data streams and the edge triple
SLICE_COUNT = 19
DATA_SLICES = 4
EDGE_STREAMS = 3

# LOADS OF THE SLICES NOT SIMULATED
LATCH_CLOCK_F = 10e-15        # one cml_latch clock input, a side
DESER_CLOCK_F = 1.5e-15       # one deser18 clock input
CML_CLOCK_WIRE_F = 30e-15     # 200 um of 1 and 2 GHz clock wire, a side
CMOS_CLOCK_WIRE_F = 75e-15    # 500 um along the 19 slices
STREAM_WIRE_F = 15e-15        # demux14 output to its shifter
SHIFTER_WIRE_F = 10e-15       # shifter to its slice
WORD_LOAD_F = 20e-15          # word bit to the logic

# COMPARISON
VALID_FROM = START + 16e-9    # earliest capture whose word holds only bits sent
THRESHOLD = 0.5               # of vdd
SHIFT_CLOCK = "v(xdeser0.cks)"  # flop clock inside the first deser18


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


def stream_bits(slice_index, count):
    """PRBS7 bits of one 4 Gb/s stream (data slices) or 1 Gb/s stream."""
    return prbs.sequence(7, count, seed=1 + 17 * slice_index % 127)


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


def _data_source(name, positive, negative, bits, start, period):
    pwl_p, pwl_n = pwl_pair(bits, start, period, DATA_SWING)
    return "\n".join([
        f"v{name}_p {name}_sp vcc pwl({pwl_p})",
        f"v{name}_n {name}_sn vcc pwl({pwl_n})",
        f"r{name}_p {name}_sp {positive} {SOURCE_OHMS}",
        f"r{name}_n {name}_sn {negative} {SOURCE_OHMS}",
    ])


def _clock_source(name, positive, negative, period, rise_at, low, high):
    """Differential clock whose positive side rises at rise_at (mod period)."""
    delay = rise_at % period
    width = period / 2 - EDGE
    middle, half = (low + high) / 2, (high - low) / 2
    return "\n".join([
        f"v{name}_cm {name}_cm 0 {ramp(middle)}",
        f"v{name}_p {name}_sp {name}_cm pulse({-half:.4f} {half:.4f} {delay:.5e} {EDGE:.3e} {EDGE:.3e} {width:.5e} {period:.5e})",
        f"v{name}_n {name}_sn {name}_cm pulse({half:.4f} {-half:.4f} {delay:.5e} {EDGE:.3e} {EDGE:.3e} {width:.5e} {period:.5e})",
        f"r{name}_p {name}_sp {positive} {SOURCE_OHMS}",
        f"r{name}_n {name}_sn {negative} {SOURCE_OHMS}",
    ])


def ck1_rise():
    """Time at which ck1p rises: bits 0 and 1 of each group are then held."""
    return START + 1.5 * UI + CK1_DELAY


def slice_deck(kind, slice_index, header, netlist, stop):
    """Deck text of one slice and the bits each of its streams is sent.

    kind "data": one demux14 fed at 4 Gb/s, its four shifters and four
    deser18. kind "edge": three shifters and deser18 fed at 1 Gb/s (the edge
    triple). Both have the clock's shifter and the divide-by-8 and carry the
    clock loads of the slices not simulated. Each block has its own supply
    ammeter. Returns (deck, sent, period) where sent[s] are the bits of
    stream s and period their bit period.
    """
    lines = [f"deserialiser {kind} slice {slice_index}", f".include {header}", f".include {netlist}", ""]

    # SUPPLIES
    # every run starts from zero because the held latches defeat the operating point
    lines += ["* SUPPLIES", f"vcc vcc 0 {ramp('vcc')}", f"vdd vdd 0 {ramp('vdd')}"]
    for meter, supply in [("demux", "vcc"), ("shift_h", "vcc"), ("clock_h", "vcc"), ("shift_l", "vdd"),
                          ("clock_l", "vdd"), ("deser", "vdd"), ("divider", "vdd")]:
        lines.append(f"vm_{meter} {supply} s_{meter} 0")
    lines += ["xbias ibias vtcm vcc vdd 0 rx_bias", ""]

    # CLOCKS
    ck2_period, ck1_period = 2 * UI, 4 * UI
    low, high = CLOCK_MID - CLOCK_SWING / 2, CLOCK_MID + CLOCK_SWING / 2
    lines += ["* CLOCKS"]
    if kind == "data":
        lines.append(_clock_source("ck2", "ck2p", "ck2n", ck2_period, START - 0.5 * UI, low, high))
        lines.append(_clock_source("ck1", "ck1p", "ck1n", ck1_period, ck1_rise(), low, high))
        for net in ("ck2p", "ck2n"):
            lines.append(f"c_{net} {net} 0 {3 * (DEMUX14_COUNT - 1) * LATCH_CLOCK_F:.4e}")
            lines.append(f"xw_{net} {net} 0 cparasitic c={CML_CLOCK_WIRE_F * 1e15:g}f")
        for net in ("ck1p", "ck1n"):
            lines.append(f"c_{net} {net} 0 {6 * (DEMUX14_COUNT - 1) * LATCH_CLOCK_F:.4e}")
            lines.append(f"xw_{net} {net} 0 cparasitic c={CML_CLOCK_WIRE_F * 1e15:g}f")

    # the clock's shifter takes ck1 at data level; ck1g rises when ck1p falls
    vcc_low = -DATA_SWING
    delay = (ck1_rise() + ck1_period / 2) % ck1_period
    width = ck1_period / 2 - EDGE
    lines.append(f"vck1d_p ck1d_sp vcc pulse({vcc_low} 0 {delay:.5e} {EDGE:.3e} {EDGE:.3e} {width:.5e} {ck1_period:.5e})")
    lines.append(f"vck1d_n ck1d_sn vcc pulse(0 {vcc_low} {delay:.5e} {EDGE:.3e} {EDGE:.3e} {width:.5e} {ck1_period:.5e})")
    lines += [f"rck1d_p ck1d_sp ck1dp {SOURCE_OHMS}", f"rck1d_n ck1d_sn ck1dn {SOURCE_OHMS}",
              "xclock_shift ck1dp ck1dn ck1g ibias s_clock_h s_clock_l 0 cml2cmos", ""]

    # DIVIDE BY 8
    lines += ["* DIVIDE BY 8",
              "xdiv1 div1b ck1g div1 div1b s_divider 0 cmos_dff",
              "xdiv2 div2b div1b div2 div2b s_divider 0 cmos_dff",
              "xdiv3 div3b div2b clk_word div3b s_divider 0 cmos_dff", ""]

    # STREAMS
    lines.append("* STREAMS")
    sent = []
    if kind == "data":
        count = int(np.ceil((stop - START) / UI)) + 8
        bits = stream_bits(slice_index, count)
        sent = [bits]
        period = UI
        lines.append(_data_source("din", "dp", "dn", bits, START, UI))
        lines.append("xdemux dp dn ck2p ck2n ck1p ck1n q0p q0n q1p q1n q2p q2n q3p q3n ibias s_demux 0 demux14")
        streams = 4
        for stream in range(streams):
            lines.append(f"xws{stream}p q{stream}p 0 cparasitic c={STREAM_WIRE_F * 1e15:g}f")
            lines.append(f"xws{stream}n q{stream}n 0 cparasitic c={STREAM_WIRE_F * 1e15:g}f")
            lines.append(f"xshift{stream} q{stream}p q{stream}n d{stream} ibias s_shift_h s_shift_l 0 cml2cmos")
    elif kind == "edge":
        period = 4 * UI
        count = int(np.ceil((stop - START) / period)) + 8
        streams = EDGE_STREAMS
        for stream in range(streams):
            bits = stream_bits(slice_index * 8 + stream, count)
            sent.append(bits)
            lines.append(_data_source(f"e{stream}", f"e{stream}p", f"e{stream}n", bits,
                                      ck1_rise() + EDGE_STREAM_DELAY, period))
            lines.append(f"xshift{stream} e{stream}p e{stream}n d{stream} ibias s_shift_h s_shift_l 0 cml2cmos")
    else:
        raise ValueError(f"slice kind {kind} is not data or edge")

    # SLICES
    lines.append("")
    lines.append("* CMOS 1:8")
    for stream in range(streams):
        words = " ".join(f"w{stream}_{bit}" for bit in reversed(range(WORD_BITS)))
        lines.append(f"xws_d{stream} d{stream} 0 cparasitic c={SHIFTER_WIRE_F * 1e15:g}f")
        lines.append(f"xdeser{stream} d{stream} ck1g {words} clk_word s_deser 0 deser18")
        for bit in range(WORD_BITS):
            lines.append(f"c_w{stream}_{bit} w{stream}_{bit} 0 {WORD_LOAD_F:.3e}")
    others = SLICE_COUNT - streams
    for net in ("ck1g", "clk_word"):
        lines.append(f"c_{net} {net} 0 {others * DESER_CLOCK_F:.4e}")
        lines.append(f"xw_{net} {net} 0 cparasitic c={CMOS_CLOCK_WIRE_F * 1e15:g}f")

    # RUN
    vectors = " ".join(["v(clk_word)", "v(ck1g)", SHIFT_CLOCK] + [f"v(d{s})" for s in range(streams)]
                       + [f"v(w{s}_{b})" for s in range(streams) for b in range(WORD_BITS)])
    meters = ["demux", "shift_h", "clock_h", "shift_l", "clock_l", "deser", "divider"]
    lines += ["", ".tran 50p {:.4e} uic".format(stop), ".control", "run", "rusage all"]
    for meter in meters:
        lines.append(f"meas tran i_{meter} avg i(vm_{meter}) from={stop / 4:.4e} to={stop:.4e}")
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata words.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines), sent, period


# WORDS


def read_words(path, streams, vdd):
    """Word bits at each falling edge of clk_word after VALID_FROM.

    Returns an array [edge, stream, bit]. Raises ValueError when the file
    is missing or garbled or when clk_word does not fall after VALID_FROM.
    """
    names = ["v(clk_word)"] + [f"v(w{s}_{b})" for s in range(streams) for b in range(WORD_BITS)]
    table = ngspice.read_wrdata(path, names)
    time = table["time"]
    falling = measure.crossings(time, table["v(clk_word)"], THRESHOLD * vdd, direction=-1)
    falling = falling[falling >= VALID_FROM]
    if falling.size == 0:
        raise ValueError(f"{path}: clk_word never falls after {VALID_FROM * 1e9:g} ns")
    words = np.zeros((falling.size, streams, WORD_BITS), dtype=np.uint8)
    for s in range(streams):
        for b in range(WORD_BITS):
            values = measure.sample(time, table[f"v(w{s}_{b})"], falling)
            words[:, s, b] = values > THRESHOLD * vdd
    return words


def serial_from_words(words):
    """Bits in the order sent, from words[edge, stream, bit] of a demux14 slice.

    Stream s carries every fourth bit, word bit 0 being the earliest, so bit
    (8 w + b) of stream s is bit 4 (8 w + b) + s of the 4 Gb/s stream.
    """
    words = np.asarray(words)
    if words.ndim != 3 or words.shape[2] != WORD_BITS:
        raise ValueError(f"words have shape {words.shape}, not (edges, streams, {WORD_BITS})")
    return words.transpose(0, 2, 1).reshape(-1)


def check_slice(kind, words, sent):
    """(errors, bits compared) of one slice after a latency search."""
    words = np.asarray(words)
    if words.ndim != 3 or words.shape[0] == 0:
        raise ValueError("no word left to compare")
    if kind == "data":
        received = serial_from_words(words)
        pairs = [(received, sent[0])]
    else:
        pairs = [(words[:, s, :].reshape(-1), sent[s]) for s in range(words.shape[1])]
    errors, compared = 0, 0
    for received, bits in pairs:
        shift = bits.size - received.size
        if shift < 0:
            raise ValueError(f"{received.size} bits received and only {bits.size} sent")
        wrong, _, count = measure.best_alignment(received, bits, shift)
        errors, compared = errors + wrong, compared + count
    return errors, compared


def sampling_margins(path, streams, vdd, clock="v(ck1g)"):
    """Least setup and hold (s) of the shifted streams at the rising clock.

    The clock is ck1g at the slice inputs unless another vector is named
    (SHIFT_CLOCK is the one the shift register flops see, behind the
    deser18 clock buffer). Both are taken at half vdd on the slice inputs,
    after VALID_FROM less a word, from the last change of any stream before
    each rising edge and the first change after it. Raises ValueError when
    a stream never changes.
    """
    names = [clock] + [f"v(d{s})" for s in range(streams)]
    table = ngspice.read_wrdata(path, names)
    time = table["time"]
    start = VALID_FROM - 8e-9
    edges = measure.crossings(time, table[clock], THRESHOLD * vdd, direction=1)
    edges = edges[edges >= start]
    changes = [measure.crossings(time, table[f"v(d{s})"], THRESHOLD * vdd) for s in range(streams)]
    if edges.size < 2 or any(change.size == 0 for change in changes):
        raise ValueError(f"{path}: no clock edge or a stream that never changes")
    changes = np.sort(np.concatenate(changes))
    setup, hold = np.inf, np.inf
    for edge in edges:
        before, after = changes[changes <= edge], changes[changes > edge]
        if before.size and before[-1] >= start:
            setup = min(setup, edge - before[-1])
        if after.size:
            hold = min(hold, after[0] - edge)
    return float(setup), float(hold)


def clock_to_output(path, streams, vdd):
    """Longest delay (s) from clk_word rising to a word bit change.

    Both at half vdd, each change matched to the last rising edge before it.
    Raises ValueError when clk_word never rises or no word bit changes.
    """
    names = ["v(clk_word)"] + [f"v(w{s}_{b})" for s in range(streams) for b in range(WORD_BITS)]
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
    for meter in ["demux", "shift_h", "clock_h", "shift_l", "clock_l", "deser", "divider"]:
        name = f"i_{meter}"
        if name not in values:
            raise ValueError(f"the log has no {name}")
        currents[meter] = values[name]
    return currents


def deserialiser_power(slices, vcc, vdd):
    """Power (W) of the whole deserialiser scaled from simulated slices.

    slices is a list of (kind, streams, currents). The demux14 current is
    the mean of the data slices, each shifter and each deser18 the mean of
    every stream simulated, and the clock's shifter and the divider the mean
    of all slices. Returns (watts, {block: amperes from its supply}).
    """
    if not slices:
        raise ValueError("no slice to scale from")
    data = [currents for kind, _, currents in slices if kind == "data"]
    if not data:
        raise ValueError("power needs at least one demux14 slice")
    streams = sum(count for _, count, _ in slices)
    blocks = {
        "demux14_vcc": DEMUX14_COUNT * np.mean([c["demux"] for c in data]),
        "shifters_vcc": SHIFTER_COUNT * sum(c["shift_h"] for _, _, c in slices) / streams,
        "shifters_vdd": SHIFTER_COUNT * sum(c["shift_l"] for _, _, c in slices) / streams,
        "clock_shifter_vcc": np.mean([c["clock_h"] for _, _, c in slices]),
        "clock_shifter_vdd": np.mean([c["clock_l"] for _, _, c in slices]),
        "deser18_vdd": SLICE_COUNT * sum(c["deser"] for _, _, c in slices) / streams,
        "divider_vdd": np.mean([c["divider"] for _, _, c in slices]),
    }
    watts = sum(value * (vcc if name.endswith("_vcc") else vdd) for name, value in blocks.items())
    return float(watts), {name: float(value) for name, value in blocks.items()}


def analysis_seconds(log):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not match:
        raise ValueError("the log shows no analysis time")
    return float(match[1])


def simulate_slice(kind, slice_index, folder, header, netlist, stop, minutes=20):
    """Write and run one slice deck in folder; returns (log, sent, streams)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, sent, period = slice_deck(kind, slice_index, header, netlist, stop)
    path = folder / "slice.sp"
    path.write_text(deck)
    meters = [f"i_{m}" for m in ["demux", "shift_h", "clock_h", "shift_l", "clock_l", "deser", "divider"]]
    log = ngspice.run(path, folder / "slice.log", minutes=minutes, measures=meters)
    streams = len(sent) * 4 if kind == "data" else len(sent)
    return log, sent, streams


def run_slice(kind, slice_index, folder, header, netlist, stop, vdd, minutes=20):
    """Simulate one slice and compare its words; returns a result dict."""
    log, sent, streams = simulate_slice(kind, slice_index, folder, header, netlist, stop, minutes)
    words = read_words(Path(folder) / "words.txt", streams, vdd)
    errors, compared = check_slice(kind, words, sent)
    setup, hold = sampling_margins(Path(folder) / "words.txt", streams, vdd)
    flop_setup, flop_hold = sampling_margins(Path(folder) / "words.txt", streams, vdd, SHIFT_CLOCK)
    delay = clock_to_output(Path(folder) / "words.txt", streams, vdd)
    return {"kind": kind, "index": slice_index, "streams": streams, "errors": errors, "bits": compared,
            "setup_s": setup, "hold_s": hold, "flop_setup_s": flop_setup, "flop_hold_s": flop_hold,
            "clock_to_output_s": delay,
            "currents": slice_currents(log), "analysis_s": analysis_seconds(log)}


def power_at_corner(folder, header, netlist, vcc, vdd, stop=24e-9):
    """Deserialiser power at the corner from one short demux14 slice.

    For benches that need the figure without the whole deser bench; 24 ns
    take about three CPU minutes. The edge triple is taken to draw what a
    data stream draws. Returns (watts, {block: amperes}) as
    deserialiser_power, and raises RuntimeError when the run fails.
    """
    log, _, streams = simulate_slice("data", 0, folder, header, netlist, stop)
    return deserialiser_power([("data", streams, slice_currents(log))], vcc, vdd)
