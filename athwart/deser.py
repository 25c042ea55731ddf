import functools
import re
from pathlib import Path

import numpy as np

from athwart import limits, loads, measure, ngspice, prbs

# STREAM AND CLOCK TIMING
CLOCK_PERIOD = 125e-12        # 8 GHz into the lane's divider chain
BIT = 125e-12                 # 8 Gb/s into the retiming latch
DEMUX12_WAYS = 2              # demux12 passes every other bit to the simulated demux14
WORD_BITS = 8
WORD_SPAN = 64                # bits sent for one word of one deser18
EDGE = 20e-12
SOURCE_OHMS = 50
START = 2e-9                  # first bit sent
RAMP = 1e-9                   # supplies rise from zero with the clock running
SWING = 0.3                   # single-ended, high at vcc
PRBS_SEED = 1

# The retiming latch closes on every rising crossing of cip, a buffer delay
# after the source's, and its input changes between those crossings, as the
# sampler's output does in the lane.
DATA_DELAY = 105e-12

# PRODUCT COUNTS
DEMUX14_COUNT = 4
SHIFTER_COUNT = 9             # eight 2 Gb/s pairs and the edge stream
SPLIT_COUNT = 8               # CMOS 1:2, one a pair
SLICE_COUNT = 17
PAIRS = 2                     # 2 Gb/s pairs of a demux14, each with its shifter and CMOS 1:2
STREAMS = 4                   # 1 Gb/s streams of a demux14 into deser18

# HIERARCHY
# The slice is stream 2 of the product. Its retiming latch and demux12 are
# lane_top's xr_d1 and xdm1, whose outputs q2 and q3 are deser_top's d2 and
# d3. Every other input on the slice's nets is a measured capacitor.
CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
STREAM_INDEX = 2
LANE_PARTS = {"xsampler.xr_d1": "s_chain", "xback.xdm1": "s_chain"}
DESER_PARTS = {"xdemux2": "s_demux", "xshift2a": "shift", "xshift2b": "shift", "xsplit2a": "split",
               "xsplit2b": "split", "xdeser20": "s_deser", "xclock": "clock"}
SUPPLIES = {"s_chain": {"vcc": "s_chain"}, "s_demux": {"vcc": "s_demux"}, "s_deser": {"vdd": "s_deser"},
            "split": {"vdd": "s_split"}, "shift": {"vcc": "s_shift_h", "vdd": "s_shift_l"},
            "clock": {"vcc": "s_clock_h", "vdd": "s_clock_l"}}
# deser_top's names on the slice, in lane_top's names
DESER_NETS = {"d2p": "q2p", "d2n": "q2n", "d3p": "q3p", "d3n": "q3n", "ck2p": "k2ip", "ck2n": "k2in",
              "ck1p": "k1ip", "ck1n": "k1in", "ck1dp": "k1dp", "ck1dn": "k1dn"}
SIMULATED = ("xclock.xbuf_i", "xclock.xdivider", *LANE_PARTS, *DESER_PARTS)
# frequency and driver of the inputs hung on each shared net
SHARED_NETS = {
    ("cip", "cin"): (8e9, "clock_8g"),
    ("k4ip", "k4in"): (4e9, "clock"),
    ("k4qp", "k4qn"): (4e9, "clock"),
    ("k2ip", "k2in"): (2e9, "clock"),
    ("k1ip", "k1in"): (1e9, "clock"),
    ("k1dp", "k1dn"): (1e9, "tap"),
    ("d1p", "d1n"): (4e9, "data"),
    ("q2p", "q2n"): (2e9, "data"),
    ("q3p", "q3n"): (2e9, "data"),
    ("ck1g",): (1e9, None),
    ("ck1s",): (1e9, None),
    ("clk_word",): (125e6, None),
    **{(f"b2{output}",): (0.5e9, None) for output in range(STREAMS)},
    **{(f"h2{pair}p", f"h2{pair}n"): (1e9, "data") for pair in "ab"},
    **{(f"c2{pair}",): (1e9, None) for pair in "ab"},
    **{(f"word{16 * bit + STREAM_INDEX}",): (125e6, None) for bit in range(WORD_BITS)},
}
MEASURED_PINS = {"cml_latch": {"dp": "data", "dn": "data", "ckp": "clock", "ckn": "clock"},
                 "cml2cmos": {"inp": "shifter", "inn": "shifter"},
                 "cmos_demux12": {"d": "split_d", "ck": "split_ck"},
                 "deser18": {"d": "d", "ck1g": "ck1g", "clk_word": "clk_word"}}
I_CLOCK_WIRE = ("cip", "cin", 22e-15)     # lane_clock's I wire, which lane_divider leaves out

# DEVICE LIMITS
SETTLE = 3e-9                 # still slice after its supply ramp, for the operating point's start
BURST = (1.5e-9, 8)           # start and periods of the settle run's clock burst
LIMIT_RAMPS = (100e-9, 1e-6)  # both slow against every block
LIMIT_STEPS = 250

# SLICE STEP LIMITS
# The clock shifter's input follower stops gear steps of up to 10 ps with a
# NaN in its self-heating (at 17.5 ns at fast_hbt_slow_passives, and at
# 4.3 ns at tt once the slice carried its measured loads), while 8 ps ran
# through at the same cost. A slice that stops is run again on 5 ps.
SLICE_STEPS = ("8p", "5p")

# COMPARISON
SAMPLED_FROM = START + 8e-9   # the divider chain and the 1:4 have started
MIN_WORDS = 2                 # complementary words, so every word bit is seen at 0 and at 1
PIPELINE = 1.5e-9             # from a running k1 or the first bit sent to the shifted streams
STOP = 30e-9                  # two whole words at every locked corner, the second captured at 27.0 to 28.8 ns
THRESHOLD = 0.5               # of vdd
SHIFT_CLOCK = "v(xdeser20.cks)"  # flop clock inside the simulated deser18
WORD_CLOCK = "v(xdeser20.ckw)"   # word register clock inside the simulated deser18
SHIFT_STATE = [f"v(xdeser20.s{bit})" for bit in range(WORD_BITS)]
METERS = {"chain": "vcc", "demux": "vcc", "shift_h": "vcc", "clock_h": "vcc", "shift_l": "vdd",
          "split": "vdd", "clock_l": "vdd", "deser": "vdd"}
CK2 = ("v(k2ip)", "v(k2in)")
CK1 = ("v(k1ip)", "v(k1in)")
STREAM = ("v(q2p)", "v(q2n)")
HALF_RATE = [(f"v(h{STREAM_INDEX}{pair}p)", f"v(h{STREAM_INDEX}{pair}n)") for pair in "ab"]
SLAVE_OUT = ("v(d1p)", "v(d1n)")
SHIFTED = [f"v(b{STREAM_INDEX}{output})" for output in range(STREAMS)]
PAIR_SHIFTED = [f"v(c{STREAM_INDEX}{pair})" for pair in "ab"]
# flop input of each CMOS 1:2, with the clocks of its early and late flops
PAIR_FLOPS = {f"v(xsplit{STREAM_INDEX}{pair}.db)": (f"v(xsplit{STREAM_INDEX}{pair}.cki)", f"v(xsplit{STREAM_INDEX}{pair}.ckf)")
              for pair in "ab"}
PAIR_BIT = 500e-12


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
    """8 Gb/s bits: 64 PRBS7 bits, then their complement, over and over.

    Any two words that follow each other on a deser18 are then complementary
    in every bit, whichever of the eight ways the dividers start in.
    """
    half = prbs.sequence(7, WORD_SPAN, seed=PRBS_SEED)
    period = np.concatenate([half, 1 - half])
    return np.resize(period, count).astype(np.uint8)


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


def _wire(net, farads, name=None):
    return f"xw_{name or net} {net} 0 cparasitic c={farads * 1e15:g}f"


# HIERARCHY


def subcircuits(text):
    """{name: (ports, default parameters, cards as word lists)} of every .subckt in text."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], defaults, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][2].append(words)
    return found


@functools.lru_cache(maxsize=1)
def hierarchy():
    """subcircuits of every file in circuits/, read once a process."""
    return subcircuits("\n".join(path.read_text() for path in sorted(CIRCUITS.glob("*.sp"))))


def _instance(words):
    """(nodes, cell, parameters) of an instance card."""
    positional = [word for word in words if "=" not in word]
    return positional[1:-1], positional[-1], dict(word.split("=", 1) for word in words if "=" in word)


def fanout(cells, name, net, path=""):
    """(path, cell, pin kind, units or farads) of every input on net inside subcircuit name.

    Goes down through every subcircuit but the measured cells. A wire
    (cparasitic) gives its capacitance, any other leaf a pin kind of None.
    """
    if name not in cells:
        raise ValueError(f"no subcircuit {name}")
    found = []
    for words in cells[name][2]:
        nodes, cell, values = _instance(words)
        if net not in nodes:
            continue
        where = path + words[0].lower()
        if cell == "cparasitic":
            found.append((where, cell, "wire", ngspice_value(values["c"])))
        elif cell in MEASURED_PINS:
            ports, defaults, _ = cells[cell]
            units = float(values.get("units", defaults.get("units", "1")))
            found += [(where, cell, MEASURED_PINS[cell][port], units) for port, node in zip(ports, nodes)
                      if node == net and port in MEASURED_PINS[cell]]
        elif cell in cells:
            found += [item for port, node in zip(cells[cell][0], nodes) if node == net
                      for item in fanout(cells, cell, port, where + ".")]
        else:
            found.append((where, cell, None, None))
    return found


def ngspice_value(text):
    """A number with an ngspice scale suffix (15f, 2.5p, 1e-15)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match[1]) * scale.get(match[2], 1.0)


def resolved_card(cells, top, path):
    """Words of the instance at path (xa.xb) in top, its nodes in top's names.

    A node inside the path that is no port of its parent is named as in
    ngspice's flattening (xa.node).
    """
    names, current, mapping = path.split("."), top, None
    for depth, name in enumerate(names):
        words = next((words for words in cells[current][2] if words[0].lower() == name), None)
        if words is None:
            raise ValueError(f"no instance {name} in {current}")
        nodes, cell, _ = _instance(words)
        prefix = ".".join(names[:depth])
        outer = [mapping.get(node, f"{prefix}.{node}") if mapping is not None else node for node in nodes]
        if depth == len(names) - 1:
            return [words[0]] + outer + words[1 + len(nodes):]
        mapping = dict(zip(cells[cell][0], outer))
        current = cell


def shared_loads(cells):
    """{bench net: [(path, cell, pin kind, units or farads)]} that the slice does not simulate."""
    loads = {}
    deser_names = {bench: deser for deser, bench in DESER_NETS.items()}
    lane_nets, deser_nets = _nets(cells, "lane_top"), _nets(cells, "deser_top")
    for nets in SHARED_NETS:
        for net in nets:
            found = fanout(cells, "lane_top", net) if net in lane_nets else []
            # a lane_top net meets deser_top only through DESER_NETS
            deser_net = deser_names.get(net, None if net in lane_nets else net)
            if deser_net in deser_nets:
                found += [(f"deser.{path}", *rest) for path, *rest in fanout(cells, "deser_top", deser_net)]
            loads[net] = [item for item in found if not item[0].split("deser.")[-1].startswith(SIMULATED)]
    return loads


def _nets(cells, name):
    return {node for words in cells[name][2] for node in _instance(words)[0]}


def load_inputs():
    """(Input, frequency) entries that the shared loads need, for loads.Loads."""
    entries = {}
    shared = shared_loads(hierarchy())
    for nets, (frequency, driver) in SHARED_NETS.items():
        for item in shared[nets[0]]:
            entry = _input(item, frequency, driver)
            if entry is not None:
                entries[(entry.name, frequency)] = (entry, frequency)
    return list(entries.values())


def _input(item, frequency, driver):
    _, cell, kind, units = item
    if kind == "clock":
        return loads.latch_clock(units, driver)
    if kind == "data":
        return loads.latch_data(units, driver)
    if kind == "shifter":
        return loads.shifter(units)
    if kind in ("d", "ck1g", "clk_word"):
        return loads.deser18_input(kind)
    if kind in ("split_d", "split_ck"):
        return loads.cmos_demux12_input(kind.split("_")[1])
    return None


def net_loads(table):
    """({net: farads of measured inputs}, {net: farads of wires}, [unmeasured leaves]) on the shared nets.

    table is a loads.Loads, or any object with side(Input, frequency).
    """
    cells = hierarchy()
    measured, wires, unmeasured = {}, {}, []
    shared = shared_loads(cells)
    for nets, (frequency, driver) in SHARED_NETS.items():
        for net, items in ((net, shared[net]) for net in nets):
            measured[net], wires[net] = 0.0, 0.0
            for item in items:
                entry = _input(item, frequency, driver)
                if item[2] == "wire":
                    wires[net] += item[3]
                elif entry is not None:
                    measured[net] += table.side(entry, frequency)
                else:
                    unmeasured.append(f"{net}: {item[0]} ({item[1]})")
    wires["cip"] += I_CLOCK_WIRE[2]
    wires["cin"] += I_CLOCK_WIRE[2]
    return measured, wires, unmeasured


def _slice_cards(cells):
    """Cards of the slice's blocks, copied from lane_top and deser_top."""
    lines = []
    for path, supply in LANE_PARTS.items():
        words = resolved_card(cells, "lane_top", path)
        rename = {"xsampler.s1p": "datap", "xsampler.s1n": "datan", "gnd": "0", **SUPPLIES[supply]}
        lines.append(" ".join(rename.get(word, word) for word in words))
    for path, supply in DESER_PARTS.items():
        words = resolved_card(cells, "deser_top", path)
        rename = {**DESER_NETS, "gnd": "0", **SUPPLIES[supply]}
        lines.append(" ".join(rename.get(word, word) for word in words))
    return lines


def word_nets(cells=None):
    """Nets of the simulated deser18's word bits 0 to 7 (bit 0 the earliest)."""
    words = resolved_card(cells or hierarchy(), "deser_top", "xdeser20")
    nodes, _, _ = _instance(words)
    return list(reversed(nodes[2:2 + WORD_BITS]))


def burst_pair():
    """PWL lists (positive, negative) of the settle run's clock: BURST periods, then held as when still."""
    start, periods = BURST
    points = [(0.0, 0)]
    for half in range(2 * periods):
        time = start + half * CLOCK_PERIOD / 2
        points += [(time, half % 2), (time + 2 * EDGE, 1 - half % 2)]
    positive = " ".join(f"{time:.5e} {(level - 1) * SWING:.4f}" for time, level in points)
    negative = " ".join(f"{time:.5e} {-level * SWING:.4f}" for time, level in points)
    return positive, negative


def circuit(header, netlist, table, bits=None, ramped=True, burst=False):
    """Cards of the slice without analysis: models, cells, sources and blocks.

    The 8 GHz clock drives the lane's clk_buffer and its lane_divider. An
    8 Gb/s stream goes through the lane's retiming latch on the I clock and
    its demux12 on the 4 GHz clock, and one of its outputs through the
    product's demux14, two shifters, two CMOS 1:2, one deser18 and the word
    clock.
    Every other input on these nets is a capacitor of the figure measured
    in table at the corner, and every wire of a block not simulated is
    drawn. Each block has its own supply ammeter. Without bits the clock and
    stream sources hold still, and without ramped the supplies are DC, for
    the device-limit check. With burst the still clock first runs a few
    periods, so that every latch and divider leaves its balanced state.
    """
    static = bits is None
    cells = hierarchy()
    lines = [f".include {header}", f".include {netlist}", f".include {CIRCUITS / 'lane_top.sp'}",
             f".include {CIRCUITS / 'deser_top.sp'}", ""]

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
    # A sine at data level under vcc, as the two-stage ring gives it. Its
    # positive side rises through the middle EDGE / 2 into each period. A
    # trapezoid with 20 ps edges cost a third more time steps.
    lines.append("* 8 GHZ CLOCK")
    phase = -360 * (EDGE / 2) / CLOCK_PERIOD
    held = dict(zip("pn", burst_pair())) if burst else {}
    for side, (low, amplitude) in (("p", (-SWING, SWING / 2)), ("n", (0, -SWING / 2))):
        source = f"sin({-SWING / 2} {amplitude} {1 / CLOCK_PERIOD:.6e} 0 0 {phase:.2f})"
        if static:
            source = f"pwl({held[side]})" if burst else f"dc {low}"
        lines += [f"vclock_{side} clock_s{side} vcc {source}",
                  f"rclock_{side} clock_s{side} ring{side} {SOURCE_OHMS}",
                  _wire(f"ring{side}", 8e-15)]
    lines += ["xbuffer ringp ringn cip cin ibias s_chain 0 clk_buffer",
              "xdivider cip cin k4ip k4in k4qp k4qn k2ip k2in k2qp k2qn k1ip k1in k1qp k1qn k1dp k1dn ibias s_chain 0 "
              "lane_divider", ""]

    # STREAM
    lines.append("* STREAM")
    if static:
        pwl_p, pwl_n = "dc 0", f"dc {-SWING}"
    else:
        pwl_p, pwl_n = (f"pwl({text})" for text in pwl_pair(bits, START + DATA_DELAY, BIT, SWING))
    lines += [f"vdata_p data_sp vcc {pwl_p}", f"vdata_n data_sn vcc {pwl_n}",
              f"rdata_p data_sp datap {SOURCE_OHMS}", f"rdata_n data_sn datan {SOURCE_OHMS}", ""]

    # SLICE
    lines += ["* SLICE", *_slice_cards(cells), ""]

    # LOADS
    # measured inputs of the blocks not simulated, and their wires
    measured, wires, _ = table if isinstance(table, tuple) else net_loads(table)
    lines.append("* LOADS")
    for net in measured:
        if measured[net] > 0:
            lines.append(loads.capacitor(net, measured[net], f"in_{net}"))
        if wires[net] > 0:
            lines.append(_wire(net, wires[net]))
    return lines


def word_vectors():
    return [f"v({net})" for net in word_nets()]


def slice_deck(header, netlist, table, stop, max_step=SLICE_STEPS[0]):
    """Deck text of the slice and the 8 Gb/s bits it is sent."""
    count = int(np.ceil((stop - START) / BIT)) + 8
    bits = stream_bits(count)
    lines = ["deserialiser slice on the lane's divider chain"] + circuit(header, netlist, table, bits)

    # RUN
    waves = [*STREAM, *CK2, *CK1, *SLAVE_OUT] + [name for pair in HALF_RATE for name in pair]
    flops = [name for data, clocks in PAIR_FLOPS.items() for name in (data, *clocks)]
    vectors = ["v(clk_word)", "v(ck1g)", "v(ck1s)", SHIFT_CLOCK, WORD_CLOCK] + \
        SHIFTED + word_vectors() + SHIFT_STATE + PAIR_SHIFTED + flops + waves
    # the clock shifter's follower stopped with a time step too small on
    # trapezoidal steps at tt and on steps of up to 20 ps at ss_hot
    lines += ["", ".option method=gear", ngspice.KLU, f".tran 50p {stop:.4e} 0 {max_step} uic", ".control", "run",
              "rusage all"]
    for meter in METERS:
        lines.append(f"meas tran i_{meter} avg i(vm_{meter}) from={stop / 4:.4e} to={stop:.4e}")
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata words.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines), bits


def limits_deck(header, netlist, table):
    """Circuit text for limits.check: DC supplies, sources held still."""
    return "\n".join(circuit(header, netlist, table, ramped=False)) + "\n"


def settle_deck(header, netlist, table):
    """Deck of the still slice from its supply ramp to SETTLE, every vector written.

    Without a clock burst the divider latches stayed balanced at their
    unstable point, and the operating point of the limit check found them
    there, which hid the 1.37 V of a follower sink at tt.
    """
    lines = ["still deserialiser slice"] + circuit(header, netlist, table, burst=True)
    # KLU kept the divider latches balanced at their unstable point here, so
    # the operating point of the limit check found them there too
    # the clock burst stopped the clock shifter's follower with a NaN on 20 ps
    # steps at ff_cold, so the settle run takes the slice's step limit
    lines += ["", ".option method=gear", f".tran 20p {SETTLE:.4e} 0 {SLICE_STEPS[0]} uic", ".control", "run",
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
    settings = [f"v({name})={float(value):.6g}" for name, value in zip(names[1:], rows[-1][1:])
                if "#" not in name and name != "time"]
    if not settings:
        raise ValueError(f"{path} holds no node voltage")
    return "".join(".nodeset " + " ".join(settings[start:start + 10]) + "\n" for start in range(0, len(settings), 10))


# WORDS


def running_from(time, signal, period=8 * CLOCK_PERIOD, tolerance=0.1):
    """First rising zero crossing of signal after which every period is within tolerance of period.

    Raises ValueError when the signal never settles into that period.
    """
    rising = measure.crossings(time, signal, 0.0, direction=1)
    wrong = np.nonzero(np.abs(np.diff(rising) - period) > tolerance * period)[0]
    first = wrong[-1] + 1 if wrong.size else 0
    if rising.size - first < 3:
        raise ValueError(f"the divided clock never runs at {period * 1e9:g} ns")
    return float(rising[first])


def valid_captures(time, word_clock, shift_clock, captures, valid_from, vdd):
    """Captures whose word was loaded from eight shift edges, all at or after valid_from.

    A word captured when clk_word falls was loaded at the word register
    clock's last rising edge before it, and holds the bits of the shift
    clock's last eight rising edges before that.
    """
    loads = measure.crossings(time, word_clock, THRESHOLD * vdd, direction=1)
    shifts = measure.crossings(time, shift_clock, THRESHOLD * vdd, direction=1)
    kept = []
    for capture in captures:
        load = loads[loads < capture]
        if load.size == 0:
            continue
        before = shifts[shifts < load[-1]]
        if before.size >= WORD_BITS and before[-WORD_BITS] >= valid_from:
            kept.append(capture)
    return np.array(kept)


def read_words(path, vdd):
    """Word bits of the simulated deser18 at each falling edge of clk_word whose word holds only bits sent.

    The stream into the 1:4 is taken as valid PIPELINE after both the first
    bit sent and the start of a steady k1. Returns an array [edge, bit].
    Raises ValueError when the file is missing or garbled or holds fewer
    than MIN_WORDS such words.
    """
    names = ["v(clk_word)", WORD_CLOCK, SHIFT_CLOCK, *CK1] + word_vectors()
    table = ngspice.read_wrdata(path, names)
    time = table["time"]
    valid_from = max(START + DATA_DELAY, running_from(time, table[CK1[0]] - table[CK1[1]])) + PIPELINE
    falling = measure.crossings(time, table["v(clk_word)"], THRESHOLD * vdd, direction=-1)
    falling = valid_captures(time, table[WORD_CLOCK], table[SHIFT_CLOCK], falling, valid_from, vdd)
    if falling.size < MIN_WORDS:
        raise ValueError(f"{path}: {falling.size} whole words after {valid_from * 1e9:.2f} ns, "
                         f"fewer than {MIN_WORDS}")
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
    names = [clock] + SHIFTED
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

    Follows each demux14 pair through its shifter and CMOS 1:2 to its
    deser18 and checks that word bit 16 b + 4 j + s holds bit b of output j
    of stream s, where outputs 0 and 2 are the early and late bits of pair b
    and outputs 1 and 3 those of pair a. Word 128 + k must hold slot k of
    the edge stream e. A word bit that is missing, doubled or placed
    elsewhere counts as one.
    """
    text = re.sub(r"\s\$.*", "", text)
    cards = [[word for word in card.strip().lower().split() if "=" not in word]
             for card in re.sub(r"\n\+", " ", text).split("\n") if card.strip() and not card.startswith("*")]
    pairs = {"ep": ("edge", None)}
    for words in cards:
        if words[-1] == "demux14":
            stream = re.fullmatch(r"d(\d)p", words[1])
            if not stream:
                raise ValueError(f"cannot read the stream of {words[0]}")
            pairs[words[5]] = (int(stream[1]), "a")
            pairs[words[7]] = (int(stream[1]), "b")
    shifted = {words[3]: pairs[words[1]] for words in cards if words[-1] == "cml2cmos" and words[1] in pairs}
    outputs = {"a": (1, 3), "b": (0, 2)}
    sources = {}
    for words in cards:
        if words[-1] == "cmos_demux12" and words[1] in shifted and shifted[words[1]][0] != "edge":
            stream, pair = shifted[words[1]]
            for net, output in zip(words[3:5], outputs[pair]):
                sources.setdefault(net, []).append((stream, output))
    sources.update({net: [origin] for net, origin in shifted.items() if origin[0] == "edge"})
    expected, found = {}, {}
    origins = [(stream, output) for stream in range(DEMUX14_COUNT) for output in range(STREAMS)] + [("edge", None)]
    for origin in origins:
        for bit in range(WORD_BITS):
            index = 128 + bit if origin[0] == "edge" else 16 * bit + 4 * origin[1] + origin[0]
            expected[f"word{index}"] = (origin, bit)
    for words in cards:
        if words[-1] == "deser18" and words[1] in sources:
            for position, word in enumerate(words[3:3 + WORD_BITS]):
                for origin in sources[words[1]]:
                    found.setdefault(word, []).append((origin, WORD_BITS - 1 - position))
    if not found:
        raise ValueError("no demux14, cml2cmos, cmos_demux12 and deser18 chain in the netlist")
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
    names = [clock] + SHIFTED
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


def split_margins(path, vdd):
    """Least setup and hold (s) of the CMOS 1:2 flop inputs at their clocks.

    Each 1:2 takes its buffered pair in one flop on the rising edge of its
    cki and in another on the rising edge of its ckf, so every rising edge
    of either samples. All at half vdd, from SAMPLED_FROM on. Raises ValueError
    when an input never changes or a clock never rises.
    """
    names = list(dict.fromkeys(name for data, clocks in PAIR_FLOPS.items() for name in (data, *clocks)))
    table = ngspice.read_wrdata(path, names)
    time = table["time"]
    setups, holds = [], []
    for shifted, clocks in PAIR_FLOPS.items():
        edges = np.concatenate([measure.crossings(time, table[clock], THRESHOLD * vdd, direction=1)
                                for clock in clocks])
        changes = measure.crossings(time, table[shifted], THRESHOLD * vdd)
        if changes.size == 0:
            raise ValueError(f"{path}: {shifted} never changes")
        setup, hold = window_margins(edges, changes, SAMPLED_FROM)
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds)


def pulses(time, signal, vdd, start=SAMPLED_FROM):
    """(20 to 80% edge times, high times, low times) in seconds of a CMOS signal after start.

    High and low times are taken at half vdd between successive crossings.
    Raises ValueError when the signal does not both rise and fall after start.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    keep = time >= start
    time, signal = time[keep], signal[keep]
    rising = measure.crossings(time, signal, THRESHOLD * vdd, direction=1)
    falling = measure.crossings(time, signal, THRESHOLD * vdd, direction=-1)
    if rising.size == 0 or falling.size == 0:
        raise ValueError("the signal does not both rise and fall")
    edges = []
    for direction, low, high in ((1, 0.2, 0.8), (-1, 0.8, 0.2)):
        begins = measure.crossings(time, signal, low * vdd, direction=direction)
        ends = measure.crossings(time, signal, high * vdd, direction=direction)
        edges += [end - begins[begins < end][-1] for end in ends if np.any(begins < end)]
    highs = [after[0] - rise for rise in rising if (after := falling[falling > rise]).size]
    lows = [after[0] - fall for fall in falling if (after := rising[rising > fall]).size]
    if not highs or not lows or not edges:
        raise ValueError("no whole pulse")
    return np.array(edges), np.array(highs), np.array(lows)


def pair_edges(path, vdd):
    """Worst (edge time, shortest high, shortest low) in seconds of the shifted 2 Gb/s pairs.

    A single bit lasts PAIR_BIT, so the shortest high and low times show the
    duty error of the shifter.
    """
    names = list(PAIR_SHIFTED)
    table = ngspice.read_wrdata(path, names)
    edge, high, low = 0.0, np.inf, np.inf
    for name in names:
        try:
            edges, highs, lows = pulses(table["time"], table[name], vdd)
        except ValueError as problem:
            raise ValueError(f"{path}: {name}: {problem}") from None
        edge, high, low = max(edge, float(np.max(edges))), min(high, float(np.min(highs))), min(low, float(np.min(lows)))
    return edge, high, low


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

    The slice holds one demux14, two shifters, two CMOS 1:2 and one
    deser18. Each shifter, CMOS 1:2 and deser18 of the product draws what a
    simulated one draws, and the word clock is shared. The edge stream's
    shifter is counted as a two-unit one, which is a little more than its
    one unit draws. The divider chain, the retiming latch and demux12
    belong to the lane and are left out. Returns (watts, {block: amperes
    from its supply}).
    """
    missing = [meter for meter in METERS if meter not in currents]
    if missing:
        raise ValueError(f"no current for {', '.join(missing)}")
    blocks = {
        "demux14_vcc": DEMUX14_COUNT * currents["demux"],
        "shifters_vcc": SHIFTER_COUNT * currents["shift_h"] / PAIRS,
        "shifters_vdd": SHIFTER_COUNT * currents["shift_l"] / PAIRS,
        "cmos_demux12_vdd": SPLIT_COUNT * currents["split"] / PAIRS,
        "word_clock_vcc": currents["clock_h"],
        "word_clock_vdd": currents["clock_l"],
        "deser18_vdd": SLICE_COUNT * currents["deser"],
    }
    watts = sum(value * (vcc if name.endswith("_vcc") else vdd) for name, value in blocks.items())
    return float(watts), {name: float(value) for name, value in blocks.items()}


def analysis_seconds(log):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not match:
        raise ValueError("the log shows no analysis time")
    return float(match[1])


# RUNS


def measure_loads(folder, header, netlist):
    """loads.Loads of every input the slice hangs on its shared nets, at the corner."""
    return loads.Loads(folder, header, netlist, load_inputs())


def simulate_slice(folder, header, netlist, table, stop, minutes=20):
    """Write and run the slice deck in folder; returns (log, bits sent, retries).

    A deck that stops with "timestep too small" is run again on each
    smaller step limit of SLICE_STEPS, in a deck and log of its own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for number, max_step in enumerate(SLICE_STEPS):
        name = "slice" if number == 0 else f"slice_{max_step}"
        deck, bits = slice_deck(header, netlist, table, stop, max_step)
        path = folder / f"{name}.sp"
        path.write_text(deck)
        try:
            log = ngspice.run(path, folder / f"{name}.log", minutes=minutes, measures=[f"i_{m}" for m in METERS])
            return log, bits, number
        except RuntimeError:
            stopped = "timestep too small" in (folder / f"{name}.log").read_text(errors="replace").lower()
            if not stopped or number == len(SLICE_STEPS) - 1:
                raise
            print(f"slice stopped on a {max_step} step limit, see {name}.log; run again on {SLICE_STEPS[number + 1]}")


def transitions(streams):
    """Raise ValueError unless every stream column both rises and falls."""
    streams = np.asarray(streams).astype(int)
    for column in range(streams.shape[1]):
        steps = np.diff(streams[:, column])
        if not (np.any(steps > 0) and np.any(steps < 0)):
            raise ValueError(f"shifted stream {column} does not both rise and fall in the compared window")


def run_slice(folder, header, netlist, table, stop, vdd, minutes=20):
    """Simulate the slice and compare its streams and words; returns a result dict."""
    log, bits, retries = simulate_slice(folder, header, netlist, table, stop, minutes)
    path = Path(folder) / "words.txt"
    streams = read_streams(path, vdd)
    transitions(streams)
    return {"streams": check_streams(streams, bits),
            "words": check_words(read_words(path, vdd), bits),
            "input_margins_s": differential_margins(path, CK2, [STREAM]),
            "split_margins_s": split_margins(path, vdd),
            "pair_edges": pair_edges(path, vdd),
            "shift_margins_s": sampling_margins(path, vdd),
            "flop_margins_s": sampling_margins(path, vdd, SHIFT_CLOCK),
            "word_margins_s": word_margins(path, vdd),
            "clock_to_output_s": clock_to_output(path, vdd),
            "slave_edge_s": edge_time(path, SLAVE_OUT),
            "currents": slice_currents(log), "analysis_s": analysis_seconds(log), "retries": retries}


def edge_time(path, pair):
    """Median 20 to 80% time (s) of the differential pair's edges after SAMPLED_FROM, both ways.

    The swing is taken from the pair's own extremes in that window.
    """
    table = ngspice.read_wrdata(path, list(pair))
    keep = table["time"] >= SAMPLED_FROM
    time, signal = table["time"][keep], (table[pair[0]] - table[pair[1]])[keep]
    if signal.size < 2 or np.max(signal) <= np.min(signal):
        raise ValueError(f"{path}: {pair[0]} never moves")
    middle, half = (np.max(signal) + np.min(signal)) / 2, (np.max(signal) - np.min(signal)) / 2
    times = []
    for direction in (1, -1):
        start = measure.crossings(time, signal, middle - direction * 0.6 * half, direction=direction)
        end = measure.crossings(time, signal, middle + direction * 0.6 * half, direction=direction)
        times += [finish - start[start < finish][-1] for finish in end if np.any(start < finish)]
    if not times:
        raise ValueError(f"{path}: no whole edge of {pair[0]}")
    return float(np.median(times))


def device_stresses(folder, header, netlist, table, minutes=20):
    """limits.stresses of the slice's blocks at the operating point and through a vcc ramp.

    Returns (stresses, ramp in seconds, retries). At ss_hot the operating
    point of the whole slice did not converge from zero (the HBT self-heating
    met NaN), so it starts from the node voltages of a short settled run, and
    at tt that op still met NaN while the ramp ran through, so the op is taken
    from the ramp's end where it fails. The ramp stopped with a time step too small at ss_hot on 100 ns in 0.1 ns
    steps and at ff_cold on 1 us in 1 ns steps, so each of LIMIT_RAMPS is
    tried in turn and the first that runs through is kept. The clock and
    stream sources ramp with the supplies. Raises RuntimeError when none runs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "settle.sp"
    deck.write_text(settle_deck(header, netlist, table))
    (folder / "settle.txt").unlink(missing_ok=True)
    ngspice.run(deck, folder / "settle.log", minutes=minutes)
    text = limits_deck(header, netlist, table) + ".option method=gear\n" + nodesets(folder / "settle.txt")
    sources = ["vclock_p", "vclock_n", "vdata_p", "vdata_n"]
    problems = []
    for number, ramp_s in enumerate(LIMIT_RAMPS):
        try:
            return limits.stresses(text, folder / f"ramp_{ramp_s * 1e9:g}ns", "vcc", "vdd", also=sources,
                                   ramp=ramp_s, steps=LIMIT_STEPS, minutes=minutes, settled_op=True), ramp_s, number
        except RuntimeError as problem:
            problems.append(f"{ramp_s * 1e9:g} ns ramp: {problem}")
    raise RuntimeError("; ".join(problems))


def power_at_corner(folder, header, netlist, vcc, vdd, stop=24e-9):
    """Deserialiser power at the corner from one short slice run, its loads measured first.

    For benches that need the figure without the whole deser bench. Returns
    (watts, {block: amperes}) as deserialiser_power, and raises
    RuntimeError when the run fails.
    """
    folder = Path(folder)
    table = measure_loads(folder / "loads", header, netlist)
    log, _, _ = simulate_slice(folder, header, netlist, table, stop)
    return deserialiser_power(slice_currents(log), vcc, vdd)
