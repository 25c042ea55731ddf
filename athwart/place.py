from dataclasses import dataclass

import numpy as np

from . import measure

PERIOD = 1e-9                  # k1 period, one slot of the word
STREAM_BIT = 250e-12           # bit of a 4 Gb/s lane stream
SLOT_BITS = 16
DESER_INPUT = {0: 0, 2: 1, 1: 2, 3: 3}   # lane stream q to deser_top input s, as rx_top connects them


def _phase(times, reference, period):
    """Mean phase of times after reference, folded into one period."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no crossing to take a phase from")
    turns = np.exp(2j * np.pi * (times - reference) / period)
    return float(np.angle(turns.mean()) / (2 * np.pi) % 1 * period)


# DESER SIDE


@dataclass
class Capture:
    k2_edge: float    # first-rank clock edge after the k1 rising edge
    output: int       # demux14 output j that carries the bit
    latency: float    # from that k2 edge to the shift clock edge that takes the bit


@dataclass
class Deser:
    captures: list    # one Capture for each k2 edge of a k1 period
    shift_clock: float  # shift clock rising edge after the k1 rising edge, within one period
    stream_start: float = 0.0  # bit start of the simulated stream after the k1 rising edge, within 250 ps


def deser_timing(time, k1, k2, shift_clock, stream, outputs, vdd, start):
    """Deser timing from a slice run: which k2 edge and shift edge take each 4 Gb/s bit.

    k1, k2 and stream are differential, shift_clock and outputs (the four
    1 Gb/s outputs of the simulated demux14, j = 0 to 3) at CMOS level.
    The outputs read at each shift edge are lined up with the stream's bits
    and must agree with them everywhere.
    """
    rising = measure.crossings(time, k1, 0.0, 1)
    rising = rising[rising > start]
    if rising.size < 3:
        raise ValueError("k1 has fewer than three rising edges after the start")
    reference = rising[0]
    edges = measure.crossings(time, k2, 0.0)
    edges = edges[edges > reference]
    shifts = measure.crossings(time, shift_clock, vdd / 2, 1)
    shifts = shifts[(shifts > reference) & (shifts < time[-1])]
    changes = measure.crossings(time, stream, 0.0)
    changes = changes[changes > start]
    if edges.size < 4 or shifts.size < 4:
        raise ValueError("k2 or the shift clock has too few edges after the start")

    first = reference + _phase(changes, reference, STREAM_BIT)
    windows = first + STREAM_BIT * np.arange(int((time[-1] - first) / STREAM_BIT) - 1)
    sent = (measure.sample(time, stream, windows + STREAM_BIT / 2) > 0).astype(np.uint8)
    taken = np.stack([measure.sample(time, output, shifts) > vdd / 2 for output in outputs], axis=1)
    taken = taken.reshape(-1).astype(np.uint8)

    # line up the shift register's bits with the stream
    best = None
    for lag in range(-taken.size, windows.size):
        index = np.arange(taken.size) + lag
        inside = (index >= 0) & (index < windows.size)
        if np.count_nonzero(inside) < 32:
            continue
        wrong = int(np.count_nonzero(taken[inside] != sent[index[inside]]))
        if best is None or wrong < best[0]:
            best = (wrong, lag)
    if best is None:
        raise ValueError("fewer than 32 bits of the outputs overlap the stream")
    if best[0]:
        raise ValueError(f"the outputs differ from the stream in {best[0]} bits at their best alignment")

    found = {}
    for position in range(taken.size):
        window = position + best[1]
        if not 0 <= window < windows.size:
            continue
        edge = edges[(edges > windows[window]) & (edges < windows[window] + STREAM_BIT)]
        if edge.size != 1:
            raise ValueError(f"the bit at {windows[window]:.4e} s holds {edge.size} k2 edges")
        phase = (edge[0] - reference) % PERIOD
        key = int(round(phase / STREAM_BIT)) % 4
        entry = (phase, position % len(outputs), shifts[position // len(outputs)] - edge[0])
        found.setdefault(key, []).append(entry)
    if len(found) != 4:
        raise ValueError(f"only {len(found)} of the four k2 edges took a bit")
    captures = []
    for key in sorted(found):
        rows = np.array(found[key])
        if len(set(rows[:, 1].astype(int))) != 1:
            raise ValueError("one k2 edge feeds more than one output")
        captures.append(Capture(float(rows[:, 0].mean()), int(rows[0, 1]), float(rows[:, 2].mean())))
    return Deser(captures, (shifts[0] - reference) % PERIOD, (first - reference) % STREAM_BIT)


# LANE SIDE


@dataclass
class Neighbour:
    start: float      # window start on its stream, after the k1 rising edge
    stream: int       # lane stream q


@dataclass
class Edge:
    change: float     # edge sample change on e, after the k1 rising edge
    left: Neighbour
    right: Neighbour


def lane_edges(time, streams, edge, k1, sent, start):
    """{"E0": Edge, "E1": Edge} of a lane run, relative to k1's rising edges.

    streams are the four differential lane streams q0 to q3 and edge the
    differential edge stream. Each stream's bits and the edge samples are
    lined up with the bits sent, and E0 is the sample whose left neighbour
    is a D0 bit (q0 or q1).
    """
    if len(streams) != 4:
        raise ValueError(f"{len(streams)} lane streams, not 4")
    rising = measure.crossings(time, k1, 0.0, 1)
    rising = rising[rising > start]
    if rising.size < 3:
        raise ValueError("k1 has fewer than three rising edges after the start")
    reference = rising[0]
    stop = time[-1] - 1.5 * PERIOD
    sent = np.asarray(sent)

    found = {}
    for stream, wave in enumerate(streams):
        changes = measure.crossings(time, wave, 0.0)
        first = reference + _phase(changes[changes > start], reference, STREAM_BIT)
        windows = first + STREAM_BIT * np.arange(int((stop - first) / STREAM_BIT))
        bits = (measure.sample(time, wave, windows + STREAM_BIT / 2) > 0).astype(np.uint8)
        wrong = [np.count_nonzero(sent[lag:lag + 4 * bits.size:4] != bits) for lag in range(sent.size - 4 * bits.size)]
        if not wrong:
            raise ValueError(f"fewer bits sent than q{stream} holds")
        lag = int(np.argmin(wrong))
        if wrong[lag]:
            raise ValueError(f"q{stream} differs from the bits sent in {wrong[lag]} bits")
        for index, window in enumerate(windows):
            found[lag + 4 * index] = Neighbour(float((window - reference) % PERIOD), stream)

    changes = measure.crossings(time, edge, 0.0)
    first = reference + _phase(changes[changes > start], reference, PERIOD)
    windows = first + PERIOD * np.arange(int((stop - first) / PERIOD))
    samples = (measure.sample(time, edge, windows + PERIOD / 2) > 0).astype(np.uint8)
    errors, _, _, lag, offset = measure.edge_alignment(samples, sent, SLOT_BITS,
                                                       sent.size - SLOT_BITS * samples.size - 2)
    if errors:
        raise ValueError(f"{errors} edge samples differ from the equal bits around them")
    edges = {}
    for slot in (0, 1):
        left = lag + SLOT_BITS * slot + offset * slot
        if left not in found or left + 1 not in found:
            raise ValueError(f"the neighbours of slot {slot} lie outside the streams read")
        name = "E0" if found[left].stream in (0, 1) else "E1"
        edges[name] = Edge(float(first - reference), found[left], found[left + 1])
    if set(edges) != {"E0", "E1"}:
        raise ValueError("the two slot parities carry the same kind of edge sample")
    return edges


# EDGE SHIFTER


def shifter_deck(header, netlist, circuits, time, positive, negative, title="edge shifter delay"):
    """Deck of the edge's cml2cmos (units=1) into a deser18, driven by a lane run's ep and en.

    time, positive and negative are the lane's waveform, already moved to
    start after a 2 ns settle. The supplies are DC, and ck1g and clk_word
    are ideal pulses, because only the shifter's delay is read.
    """
    def pwl(values):
        return " ".join(f"{point:.5e} {value:.5f}" for point, value in zip([0.0, *time], [values[0], *values]))

    return "\n".join([
        title, f".include {header}", f".include {netlist}", f".include {circuits}/lane_top.sp",
        f".include {circuits}/deser_top.sp", "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
        f"vep ep 0 pwl({pwl(positive)})", f"ven en 0 pwl({pwl(negative)})",
        "vck ck1g 0 pulse(0 {vdd} 0.3n 20p 20p 480p 1n)", "vcw clk_word 0 pulse(0 {vdd} 0.8n 20p 20p 3.98n 8n)",
        "xshift ep en be ibias vcc vdd 0 cml2cmos",
        "xd be ck1g q7 q6 q5 q4 q3 q2 q1 q0 clk_word vdd 0 deser18",
        ".option method=gear", f".tran 2p {time[-1]:.4e} 0 4p", ".control", "set num_threads=1", "run",
        "set wr_singlescale", "set wr_vecnames", "wrdata shift.txt v(ep) v(en) v(be)", ".endc", ".end", ""])


def shifter_delays(time, edge, shifted, vdd, start):
    """Delays from each change of the differential edge stream to the shifted stream's next crossing of vdd / 2."""
    changes = measure.crossings(time, edge, 0.0)
    changes = changes[changes > start]
    outputs = measure.crossings(time, shifted, vdd / 2)
    delays = []
    for change in changes:
        later = outputs[outputs > change]
        if later.size == 0 or later[0] - change > PERIOD:
            raise ValueError(f"the shifted stream does not follow the change at {change:.4e} s")
        delays.append(later[0] - change)
    if not delays:
        raise ValueError("the edge stream does not change after the start")
    return np.array(delays)


# PLACE


@dataclass
class Place:
    place: int
    edge_before: float   # from the shifted edge sample to the shift edge that takes it
    edge_after: float    # from the shift edge before it to the shifted edge sample
    data_before: float   # from the left bit's start to its k2 edge
    data_after: float    # from that k2 edge to the left bit's end


def _data_capture(neighbour, deser):
    """(shift edge time after the k1 edge, word position 4 j + s, k2 edge distances) of one bit."""
    if neighbour.stream not in DESER_INPUT:
        raise ValueError(f"stream q{neighbour.stream} does not exist")
    for capture in deser.captures:
        after = (capture.k2_edge - neighbour.start) % PERIOD
        if after < STREAM_BIT:
            edge = neighbour.start + after
            return edge + capture.latency, 4 * capture.output + DESER_INPUT[neighbour.stream], (after, STREAM_BIT - after)
    raise ValueError(f"no k2 edge falls in the bit starting {neighbour.start:.4e} s after k1")


def place(edge, deser, shifter_delay):
    """Place of an edge sample, 0 to 47, with its timing margins.

    The place counts word bits from the first bit of the slot before the
    edge's own slot to the data bit just before the edge. The edge sample is
    taken by the first shift edge after it leaves its shifter. The right
    neighbour must land just after the left one in the word.
    """
    if not deser.captures:
        raise ValueError("no deser capture was given")
    arrival = edge.change + shifter_delay
    edge_take = arrival + (deser.shift_clock - arrival) % PERIOD
    left_take, left_position, (before, after) = _data_capture(edge.left, deser)
    right_take, right_position, _ = _data_capture(edge.right, deser)
    left = SLOT_BITS * round((left_take - edge_take) / PERIOD) + left_position
    right = SLOT_BITS * round((right_take - edge_take) / PERIOD) + right_position
    if right != left + 1:
        raise ValueError(f"the right neighbour lands at {right + SLOT_BITS}, not just after the left at {left + SLOT_BITS}")
    return Place(left + SLOT_BITS, edge_take - arrival, PERIOD - (edge_take - arrival), before, after)


# COMMAND


def main(arguments=None):
    import argparse

    from . import ngspice

    parser = argparse.ArgumentParser(prog="python3 -m athwart.place")
    parser.add_argument("lane", help="lane.txt of a lane bench run")
    parser.add_argument("words", help="words.txt of a deser bench run at the same corner")
    parser.add_argument("--shifter-ps", type=float, required=True, help="delay of the edge's shifter, ep to be")
    options = parser.parse_args(arguments)

    from benches import lane
    sent = lane.lane_bits()
    names = [f"v(q{stream}{side})" for stream in range(4) for side in "pn"] + \
        ["v(ep)", "v(en)", "v(k1ip)", "v(k1in)"]
    table = ngspice.read_wrdata(options.lane, names)
    pair = lambda name: table[f"v({name}p)"] - table[f"v({name}n)"]
    edges = lane_edges(table["time"], [pair(f"q{stream}") for stream in range(4)], pair("e"), pair("k1i"),
                       sent, lane.COMPARE_FROM)

    outputs = [f"v(b2{output})" for output in range(4)]
    names = ["v(k1ip)", "v(k1in)", "v(k2ip)", "v(k2in)", "v(q2p)", "v(q2n)", "v(xdeser20.cks)"] + outputs
    table = ngspice.read_wrdata(options.words, names)
    vdd = float(np.max(table["v(xdeser20.cks)"]))
    deser = deser_timing(table["time"], pair("k1i"), pair("k2i"), table["v(xdeser20.cks)"], pair("q2"),
                         [table[name] for name in outputs], vdd, 12e-9)
    print(f"shift clock at k1 + {deser.shift_clock * 1e12:.0f} ps; " + "; ".join(
        f"k2 edge at k1 + {capture.k2_edge * 1e12:.0f} ps to output {capture.output}, "
        f"shift edge {capture.latency * 1e12:.0f} ps later" for capture in deser.captures))
    for name in ("E0", "E1"):
        edge = edges[name]
        found = place(edge, deser, options.shifter_ps * 1e-12)
        print(f"{name}: e changes at k1 + {edge.change * 1e12:.0f} ps, left bit on q{edge.left.stream} from "
              f"k1 + {edge.left.start * 1e12:.0f} ps, right bit on q{edge.right.stream} from "
              f"k1 + {edge.right.start * 1e12:.0f} ps")
        print(f"{name.lower()}_place = {found.place}")
        print(f"{name.lower()}_edge_setup_ps = {found.edge_before * 1e12:.1f}")
        print(f"{name.lower()}_edge_hold_ps = {found.edge_after * 1e12:.1f}")
        print(f"{name.lower()}_data_k2_after_start_ps = {found.data_before * 1e12:.1f}")
        print(f"{name.lower()}_data_k2_before_end_ps = {found.data_after * 1e12:.1f}")
        late = (edge.left.start - deser.stream_start + STREAM_BIT / 2) % STREAM_BIT - STREAM_BIT / 2
        print(f"{name.lower()}_left_after_slice_stream_ps = {late * 1e12:.1f}")


if __name__ == "__main__":
    main()
