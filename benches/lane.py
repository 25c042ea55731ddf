import os
import resource
import sys
from pathlib import Path

import numpy as np

from athwart import cdr, codes, driver, measure, ngspice, prbs

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
RATE = 1 / UI
IDLE = 2e-9              # driver holds still while the free ring is measured
LANE_BITS = 960          # 400 UI of settling, 500 compared, pipeline margin
SETTLE_UI = 400
TRIM_BITS = 192
TRIM_IDLE = 0.5e-9
PRBS_SEED = 0x2B3C4D5E
CLOCK_LOW, CLOCK_HIGH = 1.25, 1.55   # bench clock at the latches' clock level
TERMINATION = 92.0       # ohm differential at tt, the pad's rsil
STREAM_LOAD = "8f"       # next stage's input, one demux14 latch pair
TRIPLE_LOAD = "6f"       # one cml2cmos input

LANE_PORTS = ("padp padn os5 os4 os3 os2 os1 os0 band4 band3 band2 band1 band0 "
              "fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 "
              "q0p q0n q1p q1n q2p q2n q3p q3n elp eln ep en erp ern k4ip k4in k1ip k1in vcc_die vdd_die gnd_die")


class Corner:
    """The run's conditions, as signoff sets them."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_VCC") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"lane: {', '.join(missing)} not set; run it through signoff sim")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])


def head(corner, title):
    files = [corner.header, corner.netlist, ROOT / "circuits" / "lane_top.sp", ROOT / "channel" / "trace.sp",
             ROOT / "channel" / "package.sp"]
    return f"* {title}\n" + "".join(f'.include "{path}"\n' for path in files)


def supplies():
    return ("xpackage vcc_die gnd_die package\n"
            "vvdd vdd_die gnd_die {vdd}\n")


def simulate(corner, name, text, minutes=60):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text + ".end\n")
    return ngspice.run(deck, corner.folder / f"{name}.log", minutes=minutes)


def waveforms(corner, name, columns):
    return ngspice.read_wrdata(corner.folder / f"{name}.txt", columns)


def differential(table, positive, negative):
    return table[positive] - table[negative]


# TERMINATION COMMON MODE

def common_mode(corner):
    """vtcm at the corner, so that the driver's common mode matches it."""
    text = head(corner, "termination common mode") + supplies() + (
        "xbias ibias vtcm vcc_die vdd_die gnd_die rx_bias\n"
        ".control\nop\nprint v(vtcm)-v(gnd_die)\n.endc\n")
    log = simulate(corner, "common_mode", text, minutes=5)
    for line in log.split("\n"):
        if line.strip().startswith("v(vtcm)-v(gnd_die) ="):
            return float(line.split("=")[1])
    raise RuntimeError("the common-mode run printed no v(vtcm)")


# OFFSET TRIM

def dac_sign(corner, vtcm):
    """Latch-input offset in volts at codes -16 and +16, pads held at vtcm.

    A DAC of the wrong sign would run the offset loop to a rail on silicon,
    and a trim search with no sign would still find a code, so the lane
    checks the sign on its own.
    """
    found = []
    for code in (-16, 16):
        text = (head(corner, f"offset DAC sign, code {code}") + supplies()
                + "rpadp padp hold 50\nrpadn padn hold 50\nvhold hold 0 {0}\n".format(vtcm)
                + codes.sources("os", code, 6, "vdd", "gnd_die", signed=True)
                + "xbias ibias vtcm vcc_die vdd_die gnd_die rx_bias\n"
                + "xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc_die vdd_die gnd_die lane_front\n"
                + ".control\nop\nprint v(lip)-v(lin)\n.endc\n")
        log = simulate(corner, f"dac_sign_{code + 32}", text, minutes=5)
        values = [line.split("=")[1] for line in log.split("\n") if line.strip().startswith("v(lip)-v(lin) =")]
        if not values:
            raise RuntimeError(f"the DAC sign run at code {code} printed no latch input")
        found.append(float(values[0]))
    return found


def bench_clock(name, positive, negative, first_edge, ground):
    """An 8 GHz bench clock through 50 ohm whose positive leg rises at first_edge + n * 2 UI."""
    delay = max(first_edge - 10e-12, 0)
    return (f"v{name}p {name}p_src {ground} PULSE({CLOCK_LOW} {CLOCK_HIGH} {delay:.6g} 20p 20p {UI - 20e-12:.6g} {2 * UI:.6g})\n"
            f"v{name}n {name}n_src {ground} PULSE({CLOCK_HIGH} {CLOCK_LOW} {delay:.6g} 20p 20p {UI - 20e-12:.6g} {2 * UI:.6g})\n"
            f"r{name}p {name}p_src {positive} 50\nr{name}n {name}n_src {negative} 50\n")


def trim_deck(corner, vtcm, bits, code, edge_phase, name):
    """Front end with the four samplers on a bench clock whose edge clock sits on the data crossings."""
    first_edge = TRIM_IDLE + edge_phase
    return (head(corner, f"offset trim run, code {code}") + supplies()
            + driver.driver_lines(bits, vtcm, offset=driver.offset_for_pads(termination=TERMINATION), outp="txp", outn="txn") + "xtrace txp txn padp padn trace\n"
            + codes.sources("os", code, 6, "vdd", "gnd_die", signed=True)
            + "xbias ibias vtcm vcc_die vdd_die gnd_die rx_bias\n"
            + "xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc_die vdd_die gnd_die lane_front\n"
            + bench_clock("cke", "cep", "cen", first_edge, "gnd_die")
            + bench_clock("ckd", "cdp", "cdn", first_edge + UI / 2, "gnd_die")
            + "xe0 lip lin cen cep e0p e0n ibias vcc_die gnd_die cml_latch\n"
            + "xe1 lip lin cep cen e1p e1n ibias vcc_die gnd_die cml_latch\n"
            + "xd0 lip lin cdn cdp d0p d0n ibias vcc_die gnd_die cml_latch\n"
            + "xd1 lip lin cdp cdn d1p d1n ibias vcc_die gnd_die cml_latch\n"
            + "".join(f"xload_{net} {net} gnd_die cparasitic c={STREAM_LOAD}\n"
                      for net in ("e0p", "e0n", "e1p", "e1n", "d0p", "d0n", "d1p", "d1n"))
            + f".tran 1p {(len(bits) - 4) * UI:.6g}\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            + f"wrdata {name}.txt v(lip) v(lin) v(cep) v(cen) v(e0p) v(e0n) v(e1p) v(e1n)\n.endc\n")


def trim_offset(corner, vtcm):
    """Offset code by the offset loop's rule, on the front end and samplers.

    A first run finds where the data crosses at the latch input. Then the code
    is bisected on the share of ones among the edge samples at transitions,
    which an offset leans one way whatever the transition's direction, and
    the code whose split is nearest even is kept.
    """
    bits = np.concatenate([np.zeros(int(round(TRIM_IDLE / UI)), dtype=np.uint8), prbs.sequence(31, TRIM_BITS, PRBS_SEED)])
    settle = TRIM_IDLE + 1.3e-9
    simulate(corner, "trim_phase", trim_deck(corner, vtcm, bits, 0, 0.0, "trim_phase"))
    table = waveforms(corner, "trim_phase", ["lip", "lin"])
    phase = cdr.crossing_phase(table["time"], differential(table, "lip", "lin"), settle, UI)

    splits = {}

    def split(code):
        if code not in splits:
            simulate(corner, f"trim_{code + 32}", trim_deck(corner, vtcm, bits, code, phase, f"trim_{code + 32}"))
            table = waveforms(corner, f"trim_{code + 32}", ["lip", "lin", "cep", "cen", "e0p", "e0n", "e1p", "e1n"])
            splits[code] = cdr.edge_split(table["time"], differential(table, "lip", "lin"), differential(table, "cep", "cen"),
                                          differential(table, "e0p", "e0n"), differential(table, "e1p", "e1n"), settle, UI)
        return splits[code]

    # bisection on the split, widened to the whole DAC when the trim lands on an end
    low, high = -16, 15
    while True:
        while high - low > 1:
            middle = (low + high + 1) // 2
            if split(middle) < 0.5:
                low = middle
            else:
                high = middle
        if low == -16 and -16 not in splits:
            low, high = -32, -16
        elif high == 15 and 15 not in splits:
            low, high = 15, 31
        else:
            break
    for end, wrong in ((low, lambda share: share > 0.5), (high, lambda share: share < 0.5)):
        if end in (-32, 31) and wrong(split(end)):
            raise RuntimeError(f"the offset DAC can't even the split: {splits[end]:.2f} at code {end}")

    best = min((code for code in (low, high) if code in splits), key=lambda code: abs(splits[code] - 0.5))
    return best, splits, phase


# RING CODES

TARGET = 8.0e9
RING_PROBES = ("xlane.xclock.rip", "xlane.xclock.rin", "xlane.xclock.rqp", "xlane.xclock.rqn")


def ring_fragment(vtcm, offset_code):
    """The whole lane with its package and loads, its driver holding still, for the ring's table."""
    idle = np.zeros(8, dtype=np.uint8)
    return (supplies()
            + driver.driver_lines(idle, vtcm, offset=driver.offset_for_pads(termination=TERMINATION), outp="txp", outn="txn")
            + "xtrace txp txn padp padn trace\n"
            + codes.sources("os", offset_code, 6, "vdd", "gnd_die", signed=True)
            + f"xlane {LANE_PORTS} lane_top\n"
            + stream_loads())


def starting_point(corner, vtcm, offset_code):
    """Lines that start the lane from its operating point with the ring kicked by 10 mV.

    An .ic on the ring alone leaves ngspice no way into the lane's operating
    point, so every node of an operating-point run is given as .nodeset and
    the ring outputs get an .ic a few mV off their common mode.
    """
    from athwart import ring

    text = (head(corner, "lane operating point") + "\n".join(ring.code_sources(band=16)) + "\n"
            + ring_fragment(vtcm, offset_code) + ".control\nop\nprint all > operating_point.txt\n.endc\n")
    simulate(corner, "operating_point", text, minutes=10)
    voltages = {}
    for line in (corner.folder / "operating_point.txt").read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and "(" not in words[0]:
            voltages[words[0]] = float(words[2])
    missing = [probe for probe in RING_PROBES if probe not in voltages]
    if missing:
        raise RuntimeError(f"the operating point has no {', '.join(missing)}")
    settled = "\n".join(f".nodeset v({node})={volts:.6g}" for node, volts in voltages.items() if node not in RING_PROBES)
    ip, in_, qp, qn = RING_PROBES
    middle_i, middle_q = (voltages[ip] + voltages[in_]) / 2, (voltages[qp] + voltages[qn]) / 2
    kick = (f".ic v({ip})={middle_i + 0.005:.5f} v({in_})={middle_i - 0.005:.5f} "
            f"v({qp})={middle_q:.5f} v({qn})={middle_q:.5f}")
    return settled + "\n" + kick + "\n"


def ring_codes(corner, vtcm, offset_code, initial):
    """Band and fine codes for 8 GHz from the ring's table at this corner.

    The table is simulated on the lane itself, with its package, clock tree
    and loads and the data held still. The band is bisected with the fine
    code at mid-scale, as the logic searches it. The fine code is then
    interpolated between the two ends of that band, which the fine DAC's
    near-linear law allows, and checked with one more run. The proportional
    step comes from the ring, fine DAC and detector alone with the detector
    held late, balanced and early.
    """
    from athwart import ring
    from benches import osc

    includes = [corner.header, corner.netlist, ROOT / "circuits" / "lane_top.sp", ROOT / "channel" / "trace.sp",
                ROOT / "channel" / "package.sp"]
    fragment = ring_fragment(vtcm, offset_code)
    table = {}

    def frequency(band, fine):
        if (band, fine) not in table:
            table[band, fine] = ring.frequency_at(fragment, band, fine, corner.folder, includes, probes=RING_PROBES,
                                                  initial=initial)
        return table[band, fine]

    # bands, a higher code is slower
    low, high = 0, ring.BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle, ring.FINE_MID) > TARGET:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda code: abs(frequency(code, ring.FINE_MID) - TARGET))

    # fine code, a higher code is faster
    slow, fast = frequency(band, 0), frequency(band, ring.FINE_CODES - 1)
    if not slow < TARGET < fast:
        raise RuntimeError(f"band {band} spans {slow / 1e9:.4f} to {fast / 1e9:.4f} GHz and misses 8 GHz")
    fine = int(round((TARGET - slow) / (fast - slow) * (ring.FINE_CODES - 1)))
    for _ in range(2):
        measured = frequency(band, fine)
        slope = (fast - slow) / (ring.FINE_CODES - 1)
        step = int(round((TARGET - measured) / slope))
        if step == 0:
            break
        fine = min(max(fine + step, 0), ring.FINE_CODES - 1)
    fine = min((code for (code_band, code) in table if code_band == band), key=lambda code: abs(table[band, code] - TARGET))

    late, early, _ = ring.proportional_step(osc.fragment(Path(corner.netlist).read_text()), band, fine, corner.folder,
                                            [corner.header, corner.netlist], probes=osc.PROBES)
    if late <= 0 or early >= 0:
        raise RuntimeError(f"the proportional path has the wrong sign: {late / 1e6:+.1f} MHz late, {early / 1e6:+.1f} MHz early")
    print("ring table on the lane, band and fine code against GHz")
    for (code_band, code), hertz in sorted(table.items()):
        print(f"  band {code_band:2d}  fine {code:3d}  {hertz / 1e9:.4f}")
    return band, fine, table[band, fine] / 1e9, min(late, -early) / 1e9, len(table)


# LANE RUN

def lane_deck(corner, vtcm, bits, offset_code, band, fine, initial):
    """The whole lane from the driver, started from its operating point.

    The band and fine codes are held against the board ground, as in the
    ring's table runs. With them held against the die ground the start with
    the ring's kick fell back to source stepping at tt and did not finish.
    """
    probes = ("lip lin cip cin cqp cqn q0p q0n q1p q1n q2p q2n q3p q3n elp eln ep en erp ern k4ip k4in k1ip k1in "
              "xpackage.board")
    stop = IDLE + LANE_BITS * UI
    return (head(corner, "lane from driver to the four streams") + supplies()
            + driver.driver_lines(bits, vtcm, offset=driver.offset_for_pads(termination=TERMINATION), outp="txp", outn="txn") + "xtrace txp txn padp padn trace\n"
            + codes.sources("os", offset_code, 6, "vdd", "gnd_die", signed=True)
            + codes.sources("band", band, 5, "vdd", "0")
            + codes.sources("fine", fine, 8, "vdd", "0")
            + f"xlane {LANE_PORTS} lane_top\n"
            + stream_loads()
            + initial
            + f".tran 1p {stop:.6g} 0 4p\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "save " + " ".join(f"v({name})" for name in probes.split())
            + " v(xlane.lip) v(xlane.lin) v(xlane.cip) v(xlane.cin) v(xlane.cqp) v(xlane.cqn) i(vvdd) i(v.xpackage.vboard)\n"
            + "run\n"
            + "wrdata lane.txt " + " ".join(f"v({name})" for name in probes.split()
                                             if name not in ("lip", "lin", "cip", "cin", "cqp", "cqn"))
            + " v(xlane.lip) v(xlane.lin) v(xlane.cip) v(xlane.cin) v(xlane.cqp) v(xlane.cqn) i(vvdd) i(v.xpackage.vboard)\n"
            + ".endc\n")


def stream_loads():
    """Each output's next stage as a capacitor: a demux14 input for a stream, a level shifter for a triple."""
    loads = "".join(f"xload_{net} {net} gnd_die cparasitic c={STREAM_LOAD}\n"
                    for net in ("q0p", "q0n", "q1p", "q1n", "q2p", "q2n", "q3p", "q3n"))
    return loads + "".join(f"xload_{net} {net} gnd_die cparasitic c={TRIPLE_LOAD}\n"
                           for net in ("elp", "eln", "ep", "en", "erp", "ern"))


def block_currents(corner, vtcm, offset_code, band, fine):
    """Each block's supply current at the lane's operating point, from a copy of the hierarchy with meters."""
    text = (ROOT / "circuits" / "lane_top.sp").read_text()
    lines, meters = [], []
    for line in text.split("\n"):
        line = line.split(" $ ")[0].rstrip()
        words = line.split()
        if words and words[0].lower().startswith("x") and not words[0].startswith(("xw_", "xdecap")) and words[-1] not in (
                "lane_front", "lane_clock", "lane_sampler", "lane_back") and not line.startswith("+"):
            name = words[0]
            for supply in ("vcc", "vdd"):
                if supply in words[1:-1]:
                    meter = f"{supply}_{name}"
                    words = [meter if word == supply else word for word in words]
                    meters.append((name, supply, meter))
            line = " ".join(words)
        lines.append(line)
    census = "\n".join(lines)
    for subckt in ("lane_front", "lane_clock", "lane_sampler", "lane_back", "lane_top"):
        inside = census.split(f".subckt {subckt} ")[1].split(f".ends {subckt}")[0]
        added = "".join(f"vmeter_{meter} {supply} {meter} 0\n" for name, supply, meter in meters
                        if f"\n{name} " in "\n" + inside)
        census = census.replace(f".ends {subckt}", added + f".ends {subckt}")
    (corner.folder / "lane_census.sp").write_text(census)
    deck = head(corner, "supply census").replace(str(ROOT / "circuits" / "lane_top.sp"), str(corner.folder / "lane_census.sp"))
    deck += supplies() + "vpadp padp 0 {0}\nvpadn padn 0 {0}\n".format(vtcm)
    deck += codes.sources("os", offset_code, 6, "vdd", "gnd_die", signed=True)
    deck += codes.sources("band", band, 5, "vdd", "gnd_die") + codes.sources("fine", fine, 8, "vdd", "gnd_die")
    deck += f"xlane {LANE_PORTS} lane_top\n.control\nop\n"
    deck += "".join(f"print i(v.xlane.{path})\n" for path in meter_paths(census, meters)) + ".endc\n"
    log = simulate(corner, "census", deck, minutes=10)
    return census_values(log, census, meters)


def meter_paths(census, meters):
    paths = []
    for name, supply, meter in meters:
        for subckt, instance in (("lane_front", "xfront"), ("lane_clock", "xclock"), ("lane_sampler", "xsampler"),
                                 ("lane_back", "xback"), ("lane_top", "")):
            inside = census.split(f".subckt {subckt} ")[1].split(f".ends {subckt}")[0]
            if f"vmeter_{meter} " in inside:
                paths.append(f"{instance}.vmeter_{meter}".lstrip("."))
    return paths


def census_values(log, census, meters):
    """{block: (vcc mA, vdd mA)} from the census log, summed over instances of a cell."""
    currents = {}
    for line in log.split("\n"):
        if line.strip().startswith("i(v.xlane.") and "=" in line:
            path, value = line.split("=")
            meter = path.strip()[len("i(v.xlane."):-1].split("vmeter_")[-1]
            currents[meter] = float(value)
    blocks = {}
    for name, supply, meter in meters:
        if meter not in currents:
            raise RuntimeError(f"the census printed no current for {meter}")
        cell = instance_cell(census, name)
        vcc, vdd = blocks.get(cell, (0.0, 0.0))
        blocks[cell] = (vcc + currents[meter] * 1e3, vdd) if supply == "vcc" else (vcc, vdd + currents[meter] * 1e3)
    return blocks


def instance_cell(census, name):
    for line in census.split("\n"):
        words = line.split()
        if words and words[0] == name:
            return [word for word in words if "=" not in word][-1]
    raise RuntimeError(f"no instance {name} in the hierarchy")


def main():
    corner = Corner()
    vtcm = common_mode(corner)

    # OFFSET CODE
    low_volts, high_volts = dac_sign(corner, vtcm)
    if high_volts <= low_volts:
        print(f"the offset DAC gives {low_volts * 1e3:+.1f} mV at code -16 and {high_volts * 1e3:+.1f} mV at +16, "
              "so it has the wrong sign", file=sys.stderr)
        return 1
    offset_code, splits, edge_phase = trim_offset(corner, vtcm)
    print("offset trim, code and share of ones among edge samples at transitions")
    for code in sorted(splits):
        print(f"  code {code:+d}  {splits[code]:.3f}")

    # RING CODES
    initial = starting_point(corner, vtcm, offset_code)
    band, fine, table_ghz, step_ghz, table_runs = ring_codes(corner, vtcm, offset_code, initial)

    # LANE
    bits = np.concatenate([np.zeros(int(round(IDLE / UI)), dtype=np.uint8), prbs.sequence(31, LANE_BITS + 256, PRBS_SEED)])
    simulate(corner, "lane", lane_deck(corner, vtcm, bits, offset_code, band, fine, initial), minutes=70)
    names = ["lip", "lin", "cip", "cin", "cqp", "cqn", "q0p", "q0n", "q1p", "q1n", "q2p", "q2n", "q3p", "q3n",
             "elp", "eln", "ep", "en", "erp", "ern", "k4ip", "k4in", "k1ip", "k1in", "xpackage.board",
             "i(vvdd)", "i(v.xpackage.vboard)"]
    table = ngspice.read_wrdata(corner.folder / "lane.txt",
                                [f"xlane.{name}" if name in ("lip", "lin", "cip", "cin", "cqp", "cqn") else name for name in names])
    t = table["time"]
    data = table["xlane.lip"] - table["xlane.lin"]
    clock_i = table["xlane.cip"] - table["xlane.cin"]
    clock_q = table["xlane.cqp"] - table["xlane.cqn"]

    # RING AGAINST ITS TABLE
    arrival = cdr.arrival(t, data, IDLE)
    free_ghz = cdr.frequency(t, clock_i, 0.5e-9, arrival - 50e-12) / 1e9
    error_mhz = (free_ghz - table_ghz) * 1e3

    # LOCK
    instants, phase = cdr.phase_errors(t, data, clock_q, arrival, UI)
    locked = cdr.lock_index(phase, window=32, tolerance=0.12, hold=64)
    if locked is None:
        lock_time = None
    else:
        lock_time = instants[locked]
    start = max(arrival + SETTLE_UI * UI, lock_time or 0.0)
    stop = t[-1]

    # STREAMS
    streams, least = [], []
    for index in range(4):
        received, opening = cdr.sampled_bits(t, table[f"q{index}p"] - table[f"q{index}n"], table["k4ip"] - table["k4in"],
                                         start, stop, 4 * UI)
        streams.append(received)
        least.append(opening)
    count = min(stream.size for stream in streams)
    streams = [stream[:count] for stream in streams]
    reach = int(start / UI) + 16
    errors, compared, shifts = measure.compare_streams(streams, bits, 4, reach)

    # EDGE TRIPLES
    clock_1 = table["k1ip"] - table["k1in"]
    left, _ = cdr.sampled_bits(t, table["elp"] - table["eln"], clock_1, start, stop, 16 * UI)
    edge, _ = cdr.sampled_bits(t, table["ep"] - table["en"], clock_1, start, stop, 16 * UI)
    right, _ = cdr.sampled_bits(t, table["erp"] - table["ern"], clock_1, start, stop, 16 * UI)
    size = min(left.size, edge.size, right.size)
    triple_errors, triples, _ = measure.triple_errors(left[:size], edge[:size], right[:size], bits, 16, reach)

    # EYE AT THE LATCH INPUT
    instants_i = measure.crossings(t, clock_i)
    instants_i = instants_i[(instants_i > start) & (instants_i < stop - UI)]
    decisions = (measure.sample(t, data, instants_i) > 0).astype(np.uint8)
    _, shift, _ = measure.best_alignment(decisions, bits, reach)
    height, width = measure.eye(t, data, instants_i, bits[shift:shift + decisions.size], UI)

    # ENERGY
    window = t >= start
    board = measure.average_power(t[window], -table["i(v.xpackage.vboard)"][window], table["xpackage.board"][window])
    core = measure.average_power(t[window], -table["i(vvdd)"][window], corner.vdd)
    from athwart import deser
    (corner.folder / "deser").mkdir(exist_ok=True)
    deser_watts, _ = deser.power_at_corner(corner.folder / "deser", corner.header, corner.netlist, corner.vcc, corner.vdd)
    deser_mw = deser_watts * 1e3
    energy = measure.energy_pj_per_bit(board + core + deser_mw * 1e-3, RATE)

    # REPORT
    print("block currents at the operating point, mA from vcc and vdd")
    for block, (vcc_ma, vdd_ma) in sorted(block_currents(corner, vtcm, offset_code, band, fine).items()):
        print(f"  {block:16s} {vcc_ma:8.3f} {vdd_ma:8.3f}")
    print(f"codes: offset {offset_code:+d}, band {band}, fine {fine}; stream shifts {shifts}")
    print(f"lock at {lock_time * 1e9:.2f} ns" if lock_time else "no lock detected; comparison from 400 UI")
    print(f"offset_code = {offset_code}")
    print(f"ring_table_ghz = {table_ghz:.5f}")
    print(f"ring_step_mhz = {step_ghz * 1e3:.2f}")
    print(f"ring_table_runs = {table_runs}")
    print(f"ring_free_ghz = {free_ghz:.5f}")
    print(f"ring_error_mhz = {error_mhz:.2f}")
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"triple_errors = {triple_errors}")
    print(f"triples = {triples}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.4f}")
    print(f"board_power_mw = {board * 1e3:.2f}")
    print(f"core_power_mw = {core * 1e3:.2f}")
    print(f"deser_power_mw = {deser_mw:.2f}")
    print(f"energy_pj_per_bit = {energy:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")

    # RING OFF ITS TABLE
    if abs(error_mhz) > step_ghz * 1e3 / 2:
        print(f"the ring runs {error_mhz:.1f} MHz from its table, more than half the proportional step", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
