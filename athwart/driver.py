import math
import pathlib
import re

import numpy as np

UI = 62.5e-12
RISE = 20e-12  # 0 to 100 percent, linear, so 16 ps from 10 to 90 percent
SWING = 1.6  # open-circuit Vppd, 800 mVppd into 100 ohm
SOURCE_OHMS = 50.0  # a side
TERMINATION_OHMS = 100.0  # differential, at the pads
PADS_OFFSET = 12e-3  # differential DC offset wanted at the pads

TRACE = pathlib.Path(__file__).resolve().parent.parent / "channel" / "trace.sp"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def pwl(bits, ui=UI, rise=RISE, high=1.0, low=0.0, delay=0.0):
    """Return the PWL(...) text of one leg for a bit sequence.

    Bit k occupies delay + k * ui to delay + (k + 1) * ui. Every change of
    level is a linear ramp of `rise` seconds (0 to 100 percent) centred on the
    boundary, so the 50 percent crossings fall exactly on the bit boundaries.
    The level of the first bit is held from time zero. Only changes of level
    make points, and the text is split into ngspice continuation lines.
    """
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    if not (0 < rise <= ui) or delay < 0:
        raise ValueError("need 0 < rise <= ui and delay >= 0")

    def level(bit):
        return high if bit else low

    points = [(0.0, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = delay + k * ui
            points.append((boundary - rise / 2, level(bits[k - 1])))
            points.append((boundary + rise / 2, level(bits[k])))

    pairs = [f"{time:.9g} {value:.6g}" for time, value in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def parse_value(text):
    """Parse a SPICE number with an optional scale suffix (1.5n, 2meg, 50)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def channel_ohms(deck=TRACE, subckt="trace", start="inp", end="outp"):
    """DC resistance from `start` to `end` of a subcircuit of R, L, C and T elements.

    Inductors and T lines are shorts and capacitors are open at DC. Any other
    line inside the subcircuit raises, as does a missing subcircuit or an open
    path.
    """
    lines = pathlib.Path(deck).read_text().splitlines()
    inside = False
    found = False
    resistors = []
    shorts = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = found = True
            ports = [word.lower() for word in words[2:]]
            continue
        if not inside:
            continue
        if head == ".ends":
            inside = False
            continue
        kind = head[0]
        if kind == "r" and len(words) == 4:
            value = parse_value(words[3])
            if value <= 0:
                raise ValueError(f"resistor not positive: {line!r}")
            resistors.append((words[1].lower(), words[2].lower(), value))
        elif kind == "l" and len(words) == 4:
            parse_value(words[3])
            shorts.append((words[1].lower(), words[2].lower()))
        elif kind == "c" and len(words) == 4:
            parse_value(words[3])
        elif kind == "t" and len(words) >= 5:
            shorts.append((words[1].lower(), words[3].lower()))
            shorts.append((words[2].lower(), words[4].lower()))
        else:
            raise ValueError(f"unparsed line in {subckt}: {line!r}")
    if not found or inside:
        raise ValueError(f"no complete subcircuit {subckt} in {deck}")
    if start not in ports or end not in ports:
        raise ValueError(f"{start} or {end} is not a port of {subckt}")

    # MERGE SHORTED NODES
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in shorts:
        parent[root(a)] = root(b)
    if root(start) == root(end):
        return 0.0
    joined = dict(parent)
    for a, b, _ in resistors:
        parent[root(a)] = root(b)
    if root(start) != root(end):
        raise ValueError(f"no DC path from {start} to {end} in {subckt}")
    component = root(start)
    resistors = [resistor for resistor in resistors if root(resistor[0]) == component]
    parent = joined

    # NODAL SOLVE
    nodes = sorted({root(a) for a, _, _ in resistors} | {root(b) for _, b, _ in resistors} | {root(start), root(end)})
    index = {node: i for i, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        i, j = index[root(a)], index[root(b)]
        if i == j:
            continue
        laplacian[i, i] += 1 / value
        laplacian[j, j] += 1 / value
        laplacian[i, j] -= 1 / value
        laplacian[j, i] -= 1 / value
    current = np.zeros(len(nodes))
    current[index[root(start)]] = 1.0
    current[index[root(end)]] = -1.0
    keep = [i for i in range(len(nodes)) if i != index[root(end)]]
    try:
        voltage = np.linalg.solve(laplacian[np.ix_(keep, keep)], current[keep])
    except np.linalg.LinAlgError:
        raise ValueError(f"no DC path from {start} to {end} in {subckt}") from None
    ohms = float(voltage[keep.index(index[root(start)])])
    if not math.isfinite(ohms) or ohms < 0:
        raise ValueError(f"no DC path from {start} to {end} in {subckt}")
    return ohms


def dc_loss_db(channel=None, source=SOURCE_OHMS, termination=TERMINATION_OHMS):
    """DC differential insertion loss of the channel in dB (positive), driver to termination."""
    channel = channel_ohms() if channel is None else channel
    return 20 * math.log10((2 * source + 2 * channel + termination) / (2 * source + termination))


def offset_for_pads(pads=PADS_OFFSET, channel=None, source=SOURCE_OHMS, termination=TERMINATION_OHMS):
    """Open-circuit differential DC offset of the driver that puts `pads` at the pads.

    The divider is the driver's 2 x `source`, the channel's 2 x `channel` (DC
    resistance of a leg, read from the trace when not given) and the
    differential `termination`. The sign follows `pads`.
    """
    channel = channel_ohms() if channel is None else channel
    if channel < 0 or source < 0 or termination <= 0:
        raise ValueError("resistances must be positive")
    return pads * (2 * source + 2 * channel + termination) / termination


def driver_lines(bits, vcm, offset=None, outp="drvp", outn="drvn", name="drv",
                 ui=UI, rise=RISE, swing=SWING, delay=0.0):
    """Netlist lines of the bench driver: two PWL sources behind 50 ohm a side.

    `swing` is the open-circuit differential peak to peak, `vcm` the common
    mode (the receiver's vtcm) and `offset` the open-circuit differential DC
    offset, by default the one that gives PADS_OFFSET at the pads. A one bit
    drives `outp` above `outn`.
    """
    offset = offset_for_pads() if offset is None else offset
    half = swing / 4
    positive = pwl(bits, ui, rise, vcm + offset / 2 + half, vcm + offset / 2 - half, delay)
    negative = pwl(bits, ui, rise, vcm - offset / 2 - half, vcm - offset / 2 + half, delay)
    return "\n".join([
        f"v{name}p {name}p_src 0 {positive}",
        f"v{name}n {name}n_src 0 {negative}",
        f"r{name}p {name}p_src {outp} {SOURCE_OHMS:g}",
        f"r{name}n {name}n_src {outn} {SOURCE_OHMS:g}",
    ]) + "\n"
