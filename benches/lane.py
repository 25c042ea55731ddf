import dataclasses
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from athwart import ami_compare, cdr, codes, driver, measure, ngspice, prbs, ring

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
RATE = 1 / UI
RAMP = 1e-9              # raised-cosine rise of every supply, the codes and the driver's common mode
# The DAC references settle about 11 ns after the ramp and the ring's HBTs keep
# heating after that, so the driver holds still for a while before its first bit.
IDLE = 14e-9
FREE_RUN = 4e-9          # the free ring is read over the last 4 ns of the idle time
# Comparison starts once the lock test passes. The lane locked 63 to 74 UI after
# the first bit reached the latches at the four corners (124 UI at ss_hot with
# every deserialiser input as transistors), so the run leaves 200 UI for lock,
# 520 compared and the channel's delay.
LANE_BITS = 740
# The ring is still settling when the data arrives. At ss_cold it ran up to
# 16 MHz slow of the data from 16 to 24 ns with the detector near the end of
# its reach, and the crossings drifted by 17 ps against I after the lock test
# had passed, which closed the compared eye. Comparison therefore never starts
# before 400 UI, which leaves the lane 176 UI of data for lock.
COMPARE_FROM = 400 * UI
PRBS_SEED = 0x2B3C4D5E
TERMINATION = 92.0       # ohm differential at tt, the pad's rsil; the pad offset is rescaled at each corner
LOCK_SPREAD = 0.2        # UI rms of the crossings against the edge clock; ISI alone gave 0.15 at ss_hot, a slip 0.29
RING_KICK = 5e-3         # .ic on the ring's I outputs, either side of zero
STEP_LIMIT = 4e-12       # a 10 ps limit ran the HBT thermal model into NaN at ss_hot
# The lane integrates with the trapezoidal rule, as the model's ring runs do.
# Gear integration at this step ran the ring 0.54% slow at ss_hot, past the
# proportional path's reach from the model's table.

LANE_PORTS = ("padp padn os5 os4 os3 os2 os1 os0 band4 band3 band2 band1 band0 "
              "fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 "
              "q0p q0n q1p q1n q2p q2n q3p q3n ep en k4ip k4in k2ip k2in k1ip k1in k1dp k1dn ibias "
              "vcc_die vdd_die gnd_die")
HIERARCHY = ("lane_front", "lane_divider", "lane_clock", "lane_sampler", "lane_back", "lane_top")
INSTANCES = {"lane_front": "xfront", "lane_divider": "xclock.xdivider", "lane_clock": "xclock", "lane_sampler": "xsampler",
             "lane_back": "xback", "lane_top": ""}


# CODES

@dataclasses.dataclass(frozen=True)
class Codes:
    band: int
    fine: int
    offset_plus: int      # for +12 mV at the pads
    offset_minus: int     # for -12 mV at the pads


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


def simulate(corner, name, text, minutes=60):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text + ".end\n")
    return ngspice.run(deck, corner.folder / f"{name}.log", minutes=minutes)


def head(corner, title, hierarchy=None):
    files = [corner.header, corner.netlist, hierarchy or ROOT / "circuits" / "lane_top.sp", ROOT / "channel" / "trace.sp",
             ROOT / "channel" / "package.sp"]
    return f"* {title}\n" + "".join(f'.include "{path}"\n' for path in files)


def printed(log, name):
    """The number that a log prints as 'name = value'; a missing one raises."""
    match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*({ngspice.NUMBER})", log)
    if not match:
        raise RuntimeError(f"the log printed no {name}")
    return float(match[1])


# SUPPLY RAMP

def rise(level, points=16):
    """PWL text of a raised-cosine rise from 0 to level over RAMP, held afterwards.

    A straight ramp stopped with "timestep too small" in the followers at ss_cold.
    """
    pairs = []
    for n in range(points + 1):
        fraction = 0.5 - 0.5 * math.cos(math.pi * n / points)
        pairs.append(f"{RAMP * n / points:.6g} {level * fraction:.6g}")
    return "PWL(" + " ".join(pairs) + ")"


def package_ramped():
    """The package with its board source split into a ramp and the ripple, which starts once the ramp is done."""
    text = (ROOT / "channel" / "package.sp").read_text()
    source = re.compile(r"(?m)^vboard board 0 dc \{supply\} sin\(\{supply\} \{ripple/2\} \{fripple\}\)$")
    if not source.search(text):
        raise RuntimeError("channel/package.sp has no board source of the form the ramp replaces")
    text = text.replace(".subckt package ", ".subckt package_ramped ")
    text = text.replace(".ends package", ".ends package_ramped")
    pairs = rise(1.0)[len("PWL("):-1].split()
    scaled = " ".join(f"{pairs[n]} {{supply*{pairs[n + 1]}}}" for n in range(0, len(pairs), 2))
    return source.sub(f"vboard_ramp board_ramp 0 PWL({scaled})\nvripple board board_ramp sin(0 {{ripple/2}} {{fripple}} {RAMP:g})",
                      text)


def supplies(corner):
    return (package_ramped() + "xpackage vcc_die gnd_die package_ramped\n"
            + f"vvdd vdd_die gnd_die {rise(corner.vdd)}\n")


def code_lines(prefix, code, width, corner, ground="gnd_die", signed=False):
    """A code's pins at 0 or at vdd, rising with vdd."""
    lines = []
    for bit, level in zip(range(width - 1, -1, -1), codes.bits_of(code, width, signed)):
        lines.append(f"v{prefix}{bit} {prefix}{bit} {ground} {rise(corner.vdd) if level else '0'}\n")
    return "".join(lines)


def driver_lines(bits, vtcm, offset):
    """The bench driver behind 50 ohm a side, its common mode and levels rising with the supplies.

    Bit k occupies k UI to (k + 1) UI, as in athwart/driver.py, and the first
    bits must be idle zeros that cover the ramp.
    """
    half = driver.SWING / 4
    first = int(math.ceil(RAMP / UI)) + 1
    if np.any(np.asarray(bits[:first]) != 0):
        raise ValueError(f"the first {first} bits must be zeros while the supplies rise")
    lines = [f"vdrv_cm drv_cm 0 {rise(vtcm)}"]
    for leg, high, low in (("p", offset / 2 + half, offset / 2 - half), ("n", -offset / 2 - half, -offset / 2 + half)):
        pairs = [word for word in driver.pwl(bits, UI, driver.RISE, high=high, low=low)[len("PWL("):-1].split() if word != "+"]
        pairs = rise(low)[len("PWL("):-1].split() + pairs[2:]
        rows = [" ".join(pairs[n:n + 12]) for n in range(0, len(pairs), 12)]
        lines.append(f"vdrv{leg} drv{leg}_src drv_cm PWL(" + "\n+ ".join(rows) + ")")
        lines.append(f"rdrv{leg} drv{leg}_src tx{leg} {driver.SOURCE_OHMS:g}")
    return "\n".join(lines) + "\n"


# SUPPLY METERS

def metered_hierarchy(folder):
    """A copy of lane_top.sp with a 0 V meter in every block's vcc and vdd. Returns (path, meters).

    meters lists (instance, supply, meter source path below xlane).
    """
    text = (ROOT / "circuits" / "lane_top.sp").read_text()
    lines, meters = [], []
    subckt = None
    for line in text.split("\n"):
        bare = line.split(" $ ")[0].rstrip()
        words = bare.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        if (words and words[0].lower().startswith("x") and not words[0].startswith(("xw_", "xdecap"))
                and words[-1] not in HIERARCHY):
            name = words[0]
            for supply in ("vcc", "vdd"):
                if supply in words[1:-1]:
                    meter = f"{supply}_{name}"
                    words = [meter if word == supply else word for word in words]
                    meters.append((name, supply, meter, subckt))
            bare = " ".join(words)
        lines.append(bare)
    metered = "\n".join(lines)
    for subckt in HIERARCHY:
        added = "".join(f"vmeter_{meter} {supply} {meter} 0\n" for name, supply, meter, inside in meters if inside == subckt)
        metered = metered.replace(f".ends {subckt}", added + f".ends {subckt}")
    path = Path(folder) / "lane_metered.sp"
    path.write_text(metered)
    found = []
    for name, supply, meter, inside in meters:
        where = INSTANCES[inside]
        found.append((name, supply, f"{where}.vmeter_{meter}".lstrip("."), instance_cell(metered, name)))
    if not found:
        raise RuntimeError("no block instance with a supply found in lane_top.sp")
    return path, found


def instance_cell(text, name):
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] == name:
            return [word for word in words if "=" not in word][-1]
    raise RuntimeError(f"no instance {name} in the hierarchy")


# TERMINATION COMMON MODE

def common_mode(corner):
    """vtcm at the corner with steady supplies, so that the driver's common mode matches it."""
    text = head(corner, "termination common mode") + (
        "xpackage vcc_die gnd_die package\n"
        "vvdd vdd_die gnd_die {vdd}\n"
        "xbias ibias vtcm vcc_die vdd_die gnd_die rx_bias\n"
        ".control\nop\nlet vtcm_v = v(vtcm) - v(gnd_die)\nprint vtcm_v\n.endc\n")
    return printed(simulate(corner, "common_mode", text, minutes=5), "vtcm_v")


# LATCH-INPUT RESIDUAL

def front_end_deck(corner, vtcm, runs):
    """The front end with the driver at rest, one operating point for each (code, driver offset)."""
    lines = [head(corner, "front end at rest"),
             "xpackage vcc_die gnd_die package\n",
             "vvdd vdd_die gnd_die {vdd}\n",
             ".param drive=0 " + " ".join(f"os_{bit}=0" for bit in range(6)) + "\n",
             "vdrvp drvp_src 0 {%.6g + drive/2}\nvdrvn drvn_src 0 {%.6g - drive/2}\n" % (vtcm, vtcm),
             "rdrvp drvp_src txp 50\nrdrvn drvn_src txn 50\n",
             "xtrace txp txn padp padn trace\n",
             "".join(f"vos{bit} os{bit} gnd_die {{os_{bit}*vdd}}\n" for bit in range(6)),
             "xbias ibias vtcm vcc_die vdd_die gnd_die rx_bias\n",
             "xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc_die vdd_die gnd_die lane_front\n",
             ".control\n"]
    for index, (code, drive) in enumerate(runs):
        levels = codes.bits_of(code, 6, signed=True)
        lines += [f"alterparam os_{5 - n}={level}\n" for n, level in enumerate(levels)]
        lines.append(f"alterparam drive={drive:.6g}\nreset\nop\n")
        lines.append(f"let pads_{index} = v(padp) - v(padn)\nlet latch_{index} = v(lip) - v(lin)\n"
                     f"print pads_{index} latch_{index}\n")
    lines.append(".endc\n")
    return "".join(lines)


def residuals(corner, vtcm, offset_plus, offset_minus):
    """Latch-input residuals, referred to the pads, with +-12 mV at the pads and their offset codes.

    Each code is run with the driver's offset for about +12 mV and -12 mV at
    the pads. The latch input is linear over that span, so the gain and the
    latch input at exactly +-12 mV follow from the two points.
    """
    drive = driver.offset_for_pads(driver.PADS_OFFSET, termination=TERMINATION)
    runs = [(offset_plus, drive), (offset_plus, -drive), (offset_minus, drive), (offset_minus, -drive)]
    log = simulate(corner, "residual", front_end_deck(corner, vtcm, runs), minutes=10)
    pads = [printed(log, f"pads_{index}") for index in range(4)]
    latch = [printed(log, f"latch_{index}") for index in range(4)]
    result = {}
    for name, first, target in (("plus", 0, driver.PADS_OFFSET), ("minus", 2, -driver.PADS_OFFSET)):
        high, low = pads[first], pads[first + 1]
        if not high - low > driver.PADS_OFFSET:
            raise RuntimeError(f"the pads moved only {(high - low) * 1e3:.2f} mV between the two driver offsets")
        gain = (latch[first] - latch[first + 1]) / (high - low)
        if not gain > 0:
            raise RuntimeError(f"the pad-to-latch gain is {gain:.3f}")
        at_target = latch[first + 1] + gain * (target - low)
        result[name] = (at_target / gain, gain)
    return result, pads[0] / drive


# LANE RUN

# DESERIALISER LOADS

DIE_NETS = {"vcc": "vcc_die", "vdd": "vdd_die", "gnd": "gnd_die"}
LOAD_METER = "i(v.xdeser.vmeter_vcc)"   # the first rank is all the deserialiser draws in the lane deck


def spice_cards(path):
    """(subcircuits, lines) of a SPICE file: {name: (ports, cards)} and the cards outside any subcircuit.

    Continuation lines are joined and end-of-line comments dropped. A card is a
    list of words.
    """
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found, outside, current = {}, [], None
    for line in text.split("\n"):
        words = line.split(" $ ")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current:
            found[current][1].append(words)
        else:
            outside.append(words)
    return found, outside


def instance_nets(card):
    """(nets, cell) of an instance card, its parameters left out."""
    plain = [word for word in card if "=" not in word]
    return plain[1:-1], plain[-1]


# Rate of the signal on each deserialiser input, at which its load is measured
INPUT_HZ = {"ck2": 2e9, "ck1": 1e9, "ck1d": 1e9, "e": 0.5e9, "rank": 1e9}


def input_hz(port):
    """Frequency of a deser_top port (or of a first-rank output, 'rank') for its load."""
    base = port if port == "rank" else port[:-1]
    if base not in INPUT_HZ:
        raise RuntimeError(f"no rate is known for the deserialiser input {port}")
    return INPUT_HZ[base]


def units_of(card, default=None):
    for word in card:
        if word.startswith("units="):
            return float(word.split("=", 1)[1])
    if default is None:
        raise RuntimeError(f"{card[0]} gives no units")
    return default


def opened(cells, name):
    """(ports, cards) of a subcircuit with the instances of the file's other subcircuits opened in place.

    An opened instance's inner nets and device names take the instance's name
    as a prefix, so the cards read as the product's.
    """
    ports, cards = cells[name]
    flat = []
    for card in cards:
        if not card[0].lower().startswith("x") or instance_nets(card)[1] not in cells:
            flat.append(card)
            continue
        nets, child = instance_nets(card)
        inner_ports, inner_cards = opened(cells, child)
        if len(nets) != len(inner_ports):
            raise RuntimeError(f"{card[0]} gives {len(nets)} nets to {child}, which has {len(inner_ports)} ports")
        mapping = dict(zip(inner_ports, nets))
        for inner in inner_cards:
            if not inner[0].lower().startswith("x"):
                raise RuntimeError(f"{child} holds {inner[0]}, which the lane's loads cannot open")
            inner_nets, cell = instance_nets(inner)
            renamed = [mapping.get(net, net if net in ("gnd", "vcc", "vdd") else f"{card[0]}_{net}") for net in inner_nets]
            words = [f"x{card[0][1:]}_{inner[0][1:]}", *renamed, cell, *[word for word in inner if "=" in word]]
            flat.append(words)
    return ports, flat


def first_rank():
    """demux14 split for the lane's loads: (ports, rank cards, next-stage data inputs, clock inputs).

    The rank is every latch that takes demux14's own input. Its next stage is
    given as (net, units) for each data input on a rank output, and every
    latch off the rank as (clock port, units) for each of its two clock pins.
    """
    cells, _ = spice_cards(ROOT / "circuits" / "demux14.sp")
    if "demux14" not in cells:
        raise RuntimeError("demux14.sp has no subcircuit demux14")
    ports, cards = cells["demux14"]
    latches = [card for card in cards if card[0].lower().startswith("x") and instance_nets(card)[1] == "cml_latch"]
    rank = [card for card in latches if instance_nets(card)[0][:2] == [ports[0], ports[1]]]
    if not rank:
        raise RuntimeError("no latch of demux14 takes its input")
    outputs = {net for card in rank for net in instance_nets(card)[0][4:6]}
    following, clocks = [], []
    for card in latches:
        if card in rank:
            continue
        nets = instance_nets(card)[0]
        units = units_of(card, 4)
        following += [(net, units) for net in nets[:2] if net in outputs]
        for net in nets[2:4]:
            if net not in ports:
                raise RuntimeError(f"{card[0]} in demux14 is clocked from {net}, not a port")
            clocks.append((net, units))
    return ports, rank, following, clocks


def deser_inputs(measured):
    """The deserialiser's inputs on the lane's nets, with a meter in vcc.

    Returns (subcircuit text, {deser_top port: deck net}). The first rank of
    every demux14 stays as transistors, and every other input on those nets
    (the rank's next stage, the other latches' clock pins, the level
    shifters) is a capacitor of the figure that measured(kind, units, hz)
    returns for one input a side, kind being latch_data, latch_clock or
    shifter. deser_top's wire estimates on those nets stay. The deck nets
    are those that rx_top connects to deser_top.
    """
    product, _ = spice_cards(ROOT / "circuits" / "rx_top.sp")
    deser, _ = spice_cards(ROOT / "circuits" / "deser_top.sp")
    if "rx_top" not in product or "deser_top" not in deser:
        raise RuntimeError("rx_top.sp or deser_top.sp lacks its subcircuit")
    ports, cards = opened(deser, "deser_top")
    chosen = [card for card in product["rx_top"][1] if instance_nets(card)[1] == "deser_top"]
    if len(chosen) != 1 or len(instance_nets(chosen[0])[0]) != len(ports):
        raise RuntimeError("rx_top does not instantiate deser_top once with every port")
    connected = {port: DIE_NETS.get(net, net) for port, net in zip(ports, instance_nets(chosen[0])[0])}
    rank_ports, rank, following, clocks = first_rank()

    # FIRST RANK
    lines = [f".subckt demux14_rank {' '.join(rank_ports)}"]
    lines += [" ".join(card) for card in rank]
    for number, (net, units) in enumerate(following):
        lines.append(f"c_next{number} {net} gnd {measured('latch_data', units, input_hz('rank')):.4e}")
    for number, (net, units) in enumerate(clocks):
        lines.append(f"c_clock{number} {net} gnd {measured('latch_clock', units, input_hz(net)):.4e}")
    lines += [".ends demux14_rank", ""]

    # DESERIALISER INPUTS
    body, used = [], set()
    for card in cards:
        if not card[0].lower().startswith("x") or instance_nets(card)[1] == "cparasitic":
            continue
        nets, cell = instance_nets(card)
        if cell == "demux14":
            body.append(" ".join({"demux14": "demux14_rank", "vcc": "vcc_meter"}.get(word, word) for word in card))
            used |= set(nets) & set(ports)
        elif cell == "cml2cmos" and nets[0] in ports and nets[1] in ports:
            for net in nets[:2]:
                body.append(f"c_{card[0]}_{net} {net} gnd {measured('shifter', units_of(card, 1), input_hz(net)):.4e}")
            used |= set(nets[:2]) | {"gnd"}
    if not body:
        raise RuntimeError("deser_top has no cell on the lane's nets")
    body += [" ".join(card) for card in cards if instance_nets(card)[1] == "cparasitic" and card[1] in used]
    outer = [port for port in ports if port in used]
    lines += [f".subckt deser_inputs {' '.join(outer)}", *body, "vmeter_vcc vcc vcc_meter 0", ".ends deser_inputs", ""]
    return "\n".join(lines), {port: connected[port] for port in outer}


def deser_loads(measured):
    """Cards that load the lane's shared nets as the product does: rx_top's wires and the deserialiser's inputs."""
    product, _ = spice_cards(ROOT / "circuits" / "rx_top.sp")
    wires = [" ".join(DIE_NETS.get(word, word) for word in card) for card in product["rx_top"][1]
             if card[0].startswith("xw_")]
    text, connected = deser_inputs(measured)
    return (text + "\n".join(wires) + "\n"
            + f"xdeser {' '.join(connected.values())} deser_inputs\n")


def measured_inputs(corner):
    """measured(kind, units, hz) for deser_inputs, from AC runs of each input at the corner.

    Each kind, units and rate is run once; the larger side is used.
    """
    from athwart import loads

    kinds = {"latch_data": loads.latch_data, "latch_clock": loads.latch_clock, "shifter": loads.shifter}
    wanted = {}

    def collect(kind, units, hz):
        wanted[(kind, units, hz)] = kinds[kind](units)
        return 0.0

    deser_inputs(collect)
    entries = [(item, hz) for (_, _, hz), item in wanted.items()]
    found = loads.Loads(corner.folder / "loads", corner.header, corner.netlist, entries)
    figures = {key: found.side(item, key[2]) for key, item in wanted.items()}
    for (kind, units, hz), farads in figures.items():
        print(f"deserialiser input {kind}, units={units:g}, at {hz / 1e9:g} GHz: {farads * 1e15:.2f} fF a side")
    return lambda kind, units, hz: figures[(kind, units, hz)]


PROBES = ("padp padn q0p q0n q1p q1n q2p q2n q3p q3n ep en k4ip k4in k2ip k2in k1ip k1in k1dp k1dn "
          "xpackage.board "
          "xlane.lip xlane.lin xlane.cip xlane.cin xlane.cqp xlane.cqn xlane.ipp xlane.ipn "
          "xlane.xsampler.t0p xlane.xsampler.t0n xlane.xsampler.t1p xlane.xsampler.t1n "
          "xlane.e0p xlane.e0n xlane.e1p xlane.e1n "
          "xlane.xback.xdec.ck0p xlane.xback.xdec.ck0n xlane.xback.xdec.ck1p xlane.xback.xdec.ck1n").split()


def lane_deck(corner, hierarchy, meters, vtcm, bits, drive, chosen, stop, measured):
    """The whole lane from the driver, started from its supplies with uic."""
    ring = "xlane.xclock."
    currents = ["i(vvdd)", "i(v.xpackage.vboard_ramp)", LOAD_METER] + [f"i(v.xlane.{path})" for _, _, path, _ in meters]
    return (head(corner, "lane from driver to the four streams", hierarchy) + supplies(corner)
            + driver_lines(bits, vtcm, drive) + "xtrace txp txn padp padn trace\n"
            + code_lines("os", chosen.offset_plus, 6, corner, signed=True)
            + code_lines("band", chosen.band, 5, corner)
            + code_lines("fine", chosen.fine, 8, corner)
            + f"xlane {LANE_PORTS} lane_top\n"
            + deser_loads(measured)
            + f".ic v({ring}rip)={RING_KICK:g} v({ring}rin)={-RING_KICK:g} v({ring}rqp)=0 v({ring}rqn)=0\n"
            + f"{ngspice.KLU}\n"
            + f".tran 1p {stop:.6g} 0 {STEP_LIMIT:g} uic\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "save " + " ".join(f"v({name})" for name in PROBES) + " " + " ".join(currents) + "\n"
            + "run\n"
            + "wrdata lane.txt " + " ".join(f"v({name})" for name in PROBES) + " " + " ".join(currents) + "\n"
            + ".endc\n")


def lane_bits():
    idle = np.zeros(int(round(IDLE / UI)), dtype=np.uint8)
    return np.concatenate([idle, prbs.sequence(31, LANE_BITS + 256, PRBS_SEED)])


def run_lane(corner, chosen, model=None, vtcm=None):
    """The transistor lane at fixed codes, with every figure it prints: {name: value}.

    model, where given, is the model of the same corner: its ring table is
    used for the ring check, its latch input for the same-bit comparison and
    its eye height for the agreement figure.
    """
    mark = cpu_seconds()
    vtcm = common_mode(corner) if vtcm is None else vtcm
    figures = {}

    # RESIDUALS AT REST
    found, pad_ratio = residuals(corner, vtcm, chosen.offset_plus, chosen.offset_minus)
    figures["residual_plus_mv"] = abs(found["plus"][0]) * 1e3
    figures["residual_plus_signed_mv"] = found["plus"][0] * 1e3
    figures["residual_minus_mv"] = abs(found["minus"][0]) * 1e3
    figures["residual_minus_signed_mv"] = found["minus"][0] * 1e3
    figures["front_gain"] = found["plus"][1]
    figures["cpu_residual_s"], mark = cpu_seconds() - mark, cpu_seconds()

    # LANE
    drive = driver.PADS_OFFSET / pad_ratio
    hierarchy, meters = metered_hierarchy(corner.folder)
    bits = lane_bits()
    stop = IDLE + LANE_BITS * UI
    measured = measured_inputs(corner)
    figures["cpu_loads_s"], mark = cpu_seconds() - mark, cpu_seconds()
    simulate(corner, "lane", lane_deck(corner, hierarchy, meters, vtcm, bits, drive, chosen, stop, measured), minutes=70)
    figures["cpu_transient_s"], mark = cpu_seconds() - mark, cpu_seconds()
    columns = [name for name in PROBES] + ["i(vvdd)", "i(v.xpackage.vboard_ramp)", LOAD_METER] + [
        f"i(v.xlane.{path})" for _, _, path, _ in meters]
    table = ngspice.read_wrdata(corner.folder / "lane.txt", columns)
    figures.update(lane_figures(corner, table, bits, meters, chosen, model))
    figures["cpu_figures_s"] = cpu_seconds() - mark
    return figures


def differential(table, name):
    return table[f"{name}p"] - table[f"{name}n"]


def lane_figures(corner, table, bits, meters, chosen, model=None):
    t = table["time"]
    data = differential(table, "xlane.li")
    clock_i = differential(table, "xlane.ci")
    clock_q = differential(table, "xlane.cq")
    figures = {}

    # RING AGAINST ITS TABLE
    free = cdr.frequency(t, clock_i, IDLE - FREE_RUN, IDLE)
    early = cdr.frequency(t, clock_i, IDLE - 2 * FREE_RUN, IDLE - FREE_RUN)
    table_hz = None if model is None else model.parameters.ring_frequency(chosen.band, chosen.fine)
    mark = cpu_seconds()
    late_hz, early_hz, hz_per_volt, balanced = proportional_path(corner, chosen)
    figures["cpu_proportional_s"] = cpu_seconds() - mark
    if model is not None:
        late_hz, early_hz = model.parameters.proportional_late_hz, model.parameters.proportional_early_hz
    step = min(late_hz, -early_hz)
    figures["ring_free_ghz"] = free / 1e9
    figures["ring_drift_mhz"] = (free - early) / 1e6
    figures["ring_step_mhz"] = step / 1e6
    if table_hz is not None:
        figures["ring_table_ghz"] = table_hz / 1e9
        figures["ring_free_error_mhz"] = (free - table_hz) / 1e6

    # LOCK
    arrival = cdr.arrival(t, data, IDLE)
    instants, phase = cdr.phase_errors(t, data, clock_q, arrival, UI)
    locked = cdr.lock_index(phase, window=32, tolerance=0.12, hold=64, spread=LOCK_SPREAD)
    if locked is None:
        figures["locked"] = 0
        return figures
    lock_time = float(instants[locked])
    start = max(lock_time, COMPARE_FROM)
    stop = t[-1]
    figures["locked"] = 1
    figures["lock_ns"] = (lock_time - arrival) * 1e9
    figures["compare_from_ns"] = start * 1e9
    window = t >= start
    locked_hz = cdr.frequency(t, clock_i, start, stop)
    detector = float(np.mean(table["xlane.ipp"][window] - table["xlane.ipn"][window]))
    figures["ring_lock_ghz"] = locked_hz / 1e9
    figures["detector_mv"] = (detector - balanced) * 1e3
    own = cdr.own_frequency(locked_hz, detector, balanced, hz_per_volt)
    figures["ring_own_ghz"] = own / 1e9
    if table_hz is None:
        print("no model was given, so ring_error_steps is not printed", file=sys.stderr)
    else:
        figures["ring_error_mhz"] = (own - table_hz) / 1e6
        figures["ring_error_steps"] = abs(own - table_hz) / step

    # STREAMS
    streams = []
    for index in range(4):
        received, _ = cdr.sampled_bits(t, differential(table, f"q{index}"), differential(table, "k4i"), start, stop, 4 * UI)
        streams.append(received)
    count = min(stream.size for stream in streams)
    reach = int(start / UI) + 16
    errors, compared, shifts = measure.compare_streams([stream[:count] for stream in streams], bits, 4, reach)
    figures["errors"], figures["bits"] = errors, compared

    # QUADRATURE
    figures["quadrature_lag_ui"] = cdr.delay_after(t, clock_i, clock_q, start, stop, 1, 1, 2 * UI) / UI

    # EDGE SAMPLES
    # The delivered sample is checked against the two bits sent around it
    # wherever they are equal, at the place found for each slot parity.
    clock_0 = differential(table, "xlane.xback.xdec.ck0")
    clock_1 = differential(table, "xlane.xback.xdec.ck1")
    edge, _ = cdr.sampled_bits(t, differential(table, "e"), clock_0, start, stop, 16 * UI)
    found = measure.edge_alignment(edge, bits, 16, reach)
    figures["triple_errors"], figures["edge_samples"], figures["edge_equal_pairs"] = found[:3]
    figures["edge_place"], figures["edge_odd_offset"] = found[3:]

    # DECIMATOR CAPTURE
    # E0 is taken as ck0 rises and E1 as ck1 rises, each against its own changes.
    for name, clock, direction in (("e0", clock_0, -1), ("e1", clock_1, 1)):
        margin = cdr.capture_margin(t, clock, [differential(table, f"xlane.{name}")], start, stop, 2 * UI)
        figures[f"decimator_{name}_setup_ps"] = margin.before * 1e12
        figures[f"decimator_{name}_hold_ps"] = margin.after * 1e12
        figures[f"decimator_{name}_clock_ps"] = cdr.delay_after(t, clock_i, clock, start, stop, direction, 1,
                                                                2 * UI) * 1e12
    figures["decimator_margin_ps"] = min(figures[f"decimator_{name}_{side}_ps"] for name in ("e0", "e1")
                                         for side in ("setup", "hold"))

    # The decimator's first retiming latch closes on the falling edge of I, so
    # the data-level tap must stay clear of those edges.
    tap = cdr.capture_margin(t, -clock_i, [differential(table, "k1d")], start, stop, 2 * UI)
    figures["tap_setup_ps"], figures["tap_hold_ps"] = tap.before * 1e12, tap.after * 1e12

    # SAME-BIT COMPARISON
    reference = None
    if model is not None:
        def reference(times):
            return model.latch_input(bits, times, chosen.offset_plus, driver.PADS_OFFSET)
    worst = 0
    for name, direction in (("e0", 1), ("e1", -1)):
        sampled = cdr.edge_decisions(t, clock_q, differential(table, f"xlane.xsampler.t{name[1]}"), direction,
                                     start, stop, UI)
        result = cdr.same_bit(t, data, sampled, UI)
        figures[f"{name}_aperture_ps"] = result.aperture * 1e12
        figures[f"{name}_skew_ps"] = result.skew * 1e12
        figures[f"{name}_transitions"] = result.rising + result.falling
        figures[f"{name}_rising_lean"] = result.rising_lean
        figures[f"{name}_falling_lean"] = result.falling_lean
        figures[f"{name}_offset_mv"] = result.skew * cdr.crossing_slope(t, data, start, stop) * 1e3
        worst = max(worst, result.same_way)
        if reference is not None:
            modelled = cdr.same_bit(t, data, sampled, UI, reference=reference, aperture=result.aperture)
            figures[f"{name}_model_rising_lean"] = modelled.rising_lean
            figures[f"{name}_model_falling_lean"] = modelled.falling_lean
            figures["model_same_bit_lean"] = max(figures.get("model_same_bit_lean", 0), modelled.same_way)
    figures["same_bit_lean"] = worst
    figures["crossing_slope_mv_per_ps"] = cdr.crossing_slope(t, data, start, stop) * 1e-9

    # EYE AT THE LATCH INPUT
    # The latch decides at its clock crossing plus its aperture, taken as the
    # mean of the two edge latches' (same cell, same buffer), so the height is
    # read there. The width is the crossing-free part of the UI folded on the
    # recovered clock, wherever the instant sits in it.
    aperture = 0.5 * (figures["e0_aperture_ps"] + figures["e1_aperture_ps"]) * 1e-12
    data_instants = measure.crossings(t, clock_i)
    data_instants = data_instants[(data_instants > start) & (data_instants < stop - 2 * UI)]
    decisions = (measure.sample(t, data, data_instants + aperture) > 0).astype(np.uint8)
    _, shift, _ = measure.best_alignment(decisions, bits, reach)
    sent = bits[shift:shift + decisions.size]
    figures["eye_bits"] = (shift, decisions.size)
    height, _ = measure.eye(t, data, data_instants + aperture, sent, UI)
    at_clock, _ = measure.eye(t, data, data_instants, sent, UI)
    width, centre = measure.eye_opening(t, data, data_instants, UI)
    figures["eye_height_mv"], figures["eye_width_ui"] = height * 1e3, width
    figures["eye_height_at_clock_mv"] = at_clock * 1e3
    figures["eye_centre_ui"] = centre
    figures["instant_from_centre_ui"] = (aperture / UI - centre + 0.5) % 1.0 - 0.5
    figures["data_aperture_ui"] = aperture / UI
    if model is not None:
        modelled = model.eye_height(bits, data_instants + aperture, chosen.offset_plus, driver.PADS_OFFSET)
        figures["model_eye_height_mv"] = modelled * 1e3
        if height > 0:
            figures["eye_height_error_pct"] = measure.agreement_pct(modelled, height)
        else:
            print("the transistor eye is shut, so eye_height_error_pct is not printed", file=sys.stderr)

    # POWER
    window = t >= start
    # The deserialiser's first rank draws from the lane's package, so its
    # share is taken out; the energy counts the deserialiser from its own slice.
    board = measure.average_power(t[window], -table["i(v.xpackage.vboard_ramp)"][window], table["xpackage.board"][window])
    core = measure.average_power(t[window], -table["i(vvdd)"][window], corner.vdd)
    load = measure.average_power(t[window], table[LOAD_METER][window], table["xpackage.board"][window])
    figures["deser_rank_power_mw"] = load * 1e3
    figures["board_power_mw"], figures["core_power_mw"] = (board - load) * 1e3, core * 1e3
    blocks = {}
    for name, supply, path, cell in meters:
        amperes = measure.average_power(t[window], table[f"i(v.xlane.{path})"][window], 1.0)
        vcc_ma, vdd_ma = blocks.get(cell, (0.0, 0.0))
        blocks[cell] = (vcc_ma + amperes * 1e3, vdd_ma) if supply == "vcc" else (vcc_ma, vdd_ma + amperes * 1e3)
    figures["blocks"] = blocks
    figures["stream_shifts"] = shifts
    return figures


def proportional_path(corner, chosen):
    """The proportional path from the ring, fine DAC and detector alone, with the detector held.

    Returns (late Hz, early Hz, Hz per volt of ipp - ipn, ipp - ipn balanced).
    """
    lines = [f"* proportional path at band {chosen.band}, fine {chosen.fine}"]
    lines += [f'.include "{path}"' for path in (corner.header, corner.netlist)]
    lines += ring.code_sources(chosen.band, chosen.fine)
    lines.append(ring.fragment(Path(corner.netlist).read_text()))
    lines.append(".ic v(rip)={vcc-0.145} v(rin)={vcc-0.155} v(rqp)={vcc-0.15} v(rqn)={vcc-0.15}")
    lines.append(".control")
    states = (0, 1, -1)
    for index, state in enumerate(states):
        lines += [f"alterparam pd_state={state}", "reset", "tran 1p 1.2n 0 4p", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata held_{index}.txt v(rip) v(rin) v(ipp) v(ipn)", "destroy all"]
    lines.append(".endc")
    simulate(corner, "held", "\n".join(lines) + "\n", minutes=10)
    found = []
    for index in range(len(states)):
        table = ngspice.read_wrdata(corner.folder / f"held_{index}.txt", ["rip", "rin", "ipp", "ipn"])
        late = table["time"] > ring.SETTLE
        found.append((ring.frequency(table["time"], table["rip"] - table["rin"]),
                      float(np.mean(table["ipp"][late] - table["ipn"][late]))))
    (balanced, detector), (late, late_v), (early, early_v) = found
    if late <= balanced or early >= balanced:
        raise RuntimeError(f"the proportional path has the wrong sign: {(late - balanced) / 1e6:+.1f} MHz late, "
                           f"{(early - balanced) / 1e6:+.1f} MHz early")
    return late - balanced, early - balanced, (late - early) / (late_v - early_v), detector


def energy(corner, figures):
    """Energy per bit at tt, with the deserialiser's power from its own slice."""
    from athwart import deser

    (corner.folder / "deser").mkdir(exist_ok=True)
    watts, _ = deser.power_at_corner(corner.folder / "deser", corner.header, corner.netlist, corner.vcc, corner.vdd)
    figures["deser_power_mw"] = watts * 1e3
    total = (figures["board_power_mw"] + figures["core_power_mw"]) * 1e-3 + watts
    figures["energy_pj_per_bit"] = measure.energy_pj_per_bit(total, RATE)


# FIGURE SOURCES
# Every printed figure is from the transistor lane unless listed here.
MODEL_FIGURES = ("model_eye_height_mv", "ami_eye_height_mv", "model_same_bit_lean", "e0_model_rising_lean", "e0_model_falling_lean",
                 "e1_model_rising_lean", "e1_model_falling_lean", "ring_table_ghz", "ring_step_mhz")
COMPARED_FIGURES = ("eye_height_error_pct", "ami_eye_error_pct", "ring_error_mhz", "ring_error_steps", "ring_free_error_mhz")
LOGIC_FIGURES = ("band", "fine", "offset_code_plus", "offset_code_minus", "lock_time_us", "offset_timeouts")
SKIPPED = ("blocks", "stream_shifts", "locked", "eye_bits")


def source_of(name):
    if name in LOGIC_FIGURES:
        return "logic on the model"
    if name in MODEL_FIGURES:
        return "model"
    if name in COMPARED_FIGURES:
        return "transistors against the model"
    if name.startswith("cpu_"):
        return "this run"
    return "transistors"


def report(corner, chosen, figures):
    print(f"lane at {corner.name}, schematic with the extracted ring core, from ramped supplies, at the codes that the logic found on the model")
    print(f"codes: band {chosen.band}, fine {chosen.fine}, offset {chosen.offset_plus:+d} for +12 mV "
          f"and {chosen.offset_minus:+d} for -12 mV at the pads; stream shifts {figures.get('stream_shifts')}")
    if "blocks" in figures:
        print("block currents over the compared window, mA from vcc and vdd (schematic with the extracted ring core)")
        for block, (vcc_ma, vdd_ma) in sorted(figures["blocks"].items()):
            print(f"  {block:16s} {vcc_ma:8.3f} {vdd_ma:8.3f}")
    names = [name for name in figures if name not in SKIPPED]
    for heading in ("logic on the model", "model", "transistors", "transistors against the model", "this run"):
        chosen_names = [name for name in names if source_of(name) == heading]
        if not chosen_names:
            continue
        print(f"figures from the {heading}:" if heading != "this run" else "CPU time:")
        for name in chosen_names:
            value = figures[name]
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def record(corner, chosen, figures):
    """The run's codes and figures as JSON beside its waveforms, for the eye plot."""
    kept = {name: value for name, value in figures.items() if isinstance(value, (int, float))}
    text = json.dumps({"corner": corner.name, "codes": dataclasses.asdict(chosen), "idle_s": IDLE,
                       "figures": kept}, indent=1)
    (corner.folder / "lane_figures.json").write_text(text + "\n")


# THE MODEL HALF

def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def model_half(corner):
    """The model of the corner and the logic's training on it with +12 mV and -12 mV at the pads.

    Returns (model, {"plus": result, "minus": result}).
    """
    from athwart import training
    from benches import model as model_bench

    built = model_bench.build(corner)
    trained = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        folder = corner.folder / f"training_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        trained[name] = training.train(built.parameters, sign * driver.PADS_OFFSET, folder)
    return built, trained


def codes_from(trained):
    """The lane's codes from the two trainings, band and fine from the one at +12 mV."""
    plus, minus = trained["plus"], trained["minus"]
    return Codes(band=int(plus["band"]), fine=int(plus["fine"]), offset_plus=int(plus["offset_code"]),
                 offset_minus=int(minus["offset_code"]))


def training_faults(trained):
    """Why the logic's trainings cannot give the lane its codes, one line each; empty when they can."""
    faults = []
    for name, result in trained.items():
        raised = [flag for flag, value in result["flags"].items() if value]
        if raised:
            faults.append(f"the training at {name} 12 mV ended with {', '.join(raised)} flagged")
        if result["lock_time_us"] is None:
            faults.append(f"the training at {name} 12 mV never reached phase lock")
    return faults


def main():
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    before = cpu_seconds()
    built, trained = model_half(corner)
    model_cpu = cpu_seconds() - before
    for name, result in trained.items():
        lock = "no lock" if result["lock_time_us"] is None else f"lock {result['lock_time_us']:.1f} us"
        print(f"training at {name} 12 mV (logic on the model): band {result['band']} fine {result['fine']} "
              f"offset {result['offset_code']:+d}, {lock}, flags {result['flags']}, cpu {result['cpu_s']:.0f} s")
    chosen = codes_from(trained)
    faults = training_faults(trained)
    if trained["minus"]["band"] != chosen.band or trained["minus"]["fine"] != chosen.fine:
        print(f"the training at minus 12 mV found band {trained['minus']['band']} fine {trained['minus']['fine']}; "
              f"the lane runs at those of plus 12 mV")
    if faults:
        print(f"cpu_model_s = {model_cpu:.0f}")
        for fault in faults:
            print(f"lane: {fault}", file=sys.stderr)
        return 1

    figures = {"band": chosen.band, "fine": chosen.fine, "offset_code_plus": chosen.offset_plus,
               "offset_code_minus": chosen.offset_minus, "lock_time_us": float(trained["plus"]["lock_time_us"])}
    figures.update(run_lane(corner, chosen, built, vtcm=built.notes["vtcm"]))
    ami_problem = None
    if corner.name == "tt" and figures["locked"]:
        mark = cpu_seconds()
        energy(corner, figures)
        figures["cpu_energy_s"], mark = cpu_seconds() - mark, cpu_seconds()
        ami_problem = ami_compare.compare(corner.folder, head(corner, "channel small-signal response"),
                                          built.notes["vtcm"], built.delay, lane_bits(), figures)
        figures["cpu_ami_s"] = cpu_seconds() - mark
    figures["cpu_model_s"] = model_cpu
    figures["cpu_lane_s"] = cpu_seconds() - before - model_cpu
    report(corner, chosen, figures)
    record(corner, chosen, figures)
    # the lane's own decks are never run again, so every retry is the model half's
    print(f"retries = {built.notes['retries'] + ring.retries()}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    if not figures["locked"]:
        print("lane: the lane never locked", file=sys.stderr)
        return 1
    if ami_problem:
        print(f"lane: IBIS-AMI model: {ami_problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError) as problem:
        print(f"lane: {problem}", file=sys.stderr)
        sys.exit(1)
