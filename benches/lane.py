import ctypes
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

from athwart import cdr, codes, driver, measure, ngspice, prbs

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
RATE = 1 / UI
RAMP = 1e-9              # raised-cosine rise of every supply, the codes and the driver's common mode
# The DAC references settle about 11 ns after the ramp and the ring's HBTs keep
# heating after that, so the driver holds still for a while before its first bit.
IDLE = 14e-9
FREE_RUN = 4e-9          # the free ring is read over the last 4 ns of the idle time
LANE_BITS = 960          # 400 UI of settling, 500 compared, pipeline margin
SETTLE_UI = 400
PRBS_SEED = 0x2B3C4D5E
TERMINATION = 92.0       # ohm differential at tt, the pad's rsil; the pad offset is rescaled at each corner
STREAM_LOAD = "8f"       # next stage's input, one demux14 latch pair
TRIPLE_LOAD = "6f"       # one cml2cmos input
LOCK_SPREAD = 0.2        # UI rms of the crossings against the edge clock; ISI alone gave 0.15 at ss_hot, a slip 0.29
RING_KICK = 5e-3         # .ic on the ring's I outputs, either side of zero
STEP_LIMIT = 4e-12       # a 10 ps limit ran the HBT thermal model into NaN at ss_hot
# The lane integrates with the trapezoidal rule, as the model's ring runs do.
# Gear integration at this step ran the ring 0.54% slow at ss_hot, past the
# proportional path's reach from the model's table.

LANE_PORTS = ("padp padn os5 os4 os3 os2 os1 os0 band4 band3 band2 band1 band0 "
              "fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 "
              "q0p q0n q1p q1n q2p q2n q3p q3n elp eln ep en erp ern k4ip k4in k1ip k1in vcc_die vdd_die gnd_die")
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

def stream_loads():
    """Each output's next stage as a capacitor: a demux14 input for a stream, a level shifter for a triple."""
    loads = "".join(f"xload_{net} {net} gnd_die cparasitic c={STREAM_LOAD}\n"
                    for net in ("q0p", "q0n", "q1p", "q1n", "q2p", "q2n", "q3p", "q3n"))
    return loads + "".join(f"xload_{net} {net} gnd_die cparasitic c={TRIPLE_LOAD}\n"
                           for net in ("elp", "eln", "ep", "en", "erp", "ern"))


PROBES = ("padp padn q0p q0n q1p q1n q2p q2n q3p q3n elp eln ep en erp ern k4ip k4in k1ip k1in xpackage.board "
          "xlane.lip xlane.lin xlane.cip xlane.cin xlane.cqp xlane.cqn xlane.ipp xlane.ipn "
          "xlane.xsampler.t0p xlane.xsampler.t0n xlane.xsampler.t1p xlane.xsampler.t1n "
          "xlane.xback.xdec.alp xlane.xback.xdec.aln xlane.xback.xdec.aep xlane.xback.xdec.aen "
          "xlane.xback.xdec.mrp xlane.xback.xdec.mrn xlane.xback.xdec.ck1p xlane.xback.xdec.ck1n").split()


def lane_deck(corner, hierarchy, meters, vtcm, bits, drive, chosen, stop):
    """The whole lane from the driver, started from its supplies with uic."""
    ring = "xlane.xclock."
    currents = ["i(vvdd)", "i(v.xpackage.vboard_ramp)"] + [f"i(v.xlane.{path})" for _, _, path, _ in meters]
    return (head(corner, "lane from driver to the four streams", hierarchy) + supplies(corner)
            + driver_lines(bits, vtcm, drive) + "xtrace txp txn padp padn trace\n"
            + code_lines("os", chosen.offset_plus, 6, corner, signed=True)
            + code_lines("band", chosen.band, 5, corner)
            + code_lines("fine", chosen.fine, 8, corner)
            + f"xlane {LANE_PORTS} lane_top\n"
            + stream_loads()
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
    vtcm = common_mode(corner) if vtcm is None else vtcm
    figures = {}

    # RESIDUALS AT REST
    found, pad_ratio = residuals(corner, vtcm, chosen.offset_plus, chosen.offset_minus)
    figures["residual_plus_mv"] = abs(found["plus"][0]) * 1e3
    figures["residual_plus_signed_mv"] = found["plus"][0] * 1e3
    figures["residual_minus_mv"] = abs(found["minus"][0]) * 1e3
    figures["residual_minus_signed_mv"] = found["minus"][0] * 1e3
    figures["front_gain"] = found["plus"][1]

    # LANE
    drive = driver.PADS_OFFSET / pad_ratio
    hierarchy, meters = metered_hierarchy(corner.folder)
    bits = lane_bits()
    stop = IDLE + LANE_BITS * UI
    simulate(corner, "lane", lane_deck(corner, hierarchy, meters, vtcm, bits, drive, chosen, stop), minutes=70)
    columns = [name for name in PROBES] + ["i(vvdd)", "i(v.xpackage.vboard_ramp)"] + [
        f"i(v.xlane.{path})" for _, _, path, _ in meters]
    table = ngspice.read_wrdata(corner.folder / "lane.txt", columns)
    figures.update(lane_figures(corner, table, bits, meters, chosen, model))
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
    late_hz, early_hz, hz_per_volt, balanced = proportional_path(corner, chosen)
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
    start = max(arrival + SETTLE_UI * UI, lock_time)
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

    # EDGE TRIPLES
    clock_1 = differential(table, "xlane.xback.xdec.ck1")
    left, _ = cdr.sampled_bits(t, differential(table, "el"), clock_1, start, stop, 16 * UI)
    edge, _ = cdr.sampled_bits(t, differential(table, "e"), clock_1, start, stop, 16 * UI)
    right, _ = cdr.sampled_bits(t, differential(table, "er"), clock_1, start, stop, 16 * UI)
    size = min(left.size, edge.size, right.size)
    figures["triple_errors"], figures["triples"], _ = measure.triple_errors(left[:size], edge[:size], right[:size],
                                                                            bits, 16, reach)

    # DECIMATOR CLOCK
    captures = [differential(table, f"xlane.xback.xdec.{name}") for name in ("al", "ae", "mr")]
    margin = cdr.capture_margin(t, clock_1, captures, start, stop, 2 * UI)
    figures["decimator_setup_ps"] = margin.before * 1e12
    figures["decimator_hold_ps"] = margin.after * 1e12
    figures["decimator_margin_ps"] = min(margin.before, margin.after) * 1e12
    figures["decimator_clock_ps"] = cdr.delay_after(t, clock_i, clock_1, start, stop, -1, 1, 2 * UI) * 1e12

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
    board = measure.average_power(t[window], -table["i(v.xpackage.vboard_ramp)"][window], table["xpackage.board"][window])
    core = measure.average_power(t[window], -table["i(vvdd)"][window], corner.vdd)
    figures["board_power_mw"], figures["core_power_mw"] = board * 1e3, core * 1e3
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
    from athwart import ring
    from benches import osc

    lines = [f"* proportional path at band {chosen.band}, fine {chosen.fine}"]
    lines += [f'.include "{path}"' for path in (corner.header, corner.netlist)]
    lines += ring.code_sources(chosen.band, chosen.fine)
    lines.append(osc.fragment(Path(corner.netlist).read_text()))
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


# IBIS-AMI MODEL
AMI_FOLDER = ROOT / "build" / "ami"
AMI_LIBRARY = "athwart_rx_x86_64.so"
AMI_PARAMETERS = "athwart_rx.ami"
AMI_PER_UI = 32
AMI_CHANNEL_POINTS = 8192   # 16 ns of response, 62.5 MHz apart up to 256 GHz


def ami_channel(corner, vtcm, per_ui=AMI_PER_UI, points=AMI_CHANNEL_POINTS):
    """Impulse taps of driver, trace and package into the pads' load, for a bit stream of +-1 held per_ui samples.

    An AC run from the driver to the pads, with the front end at its rest
    point as their load, gives the transfer at every bin of a transform of
    points samples. The driver's swing and its edges, ramps of driver.RISE
    centred on the boundaries, are applied to it before the inverse.
    Returns the taps in volts a sample.
    """
    step = UI / per_ui
    bins = points // 2
    spacing = 1 / (points * step)
    text = (head(corner, "channel small-signal response") + "xpackage vcc_die gnd_die package\nvvdd vdd_die gnd_die {vdd}\n"
            + "".join(f"vos{bit} os{bit} gnd_die 0\n" for bit in range(6))
            + "xbias ibias vtcm vcc_die vdd_die gnd_die rx_bias\n"
            + "xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc_die vdd_die gnd_die lane_front\n"
            + f"vdrvp drvp_src 0 dc {vtcm:.6f} ac 0.5\nvdrvn drvn_src 0 dc {vtcm:.6f} ac 0.5 180\n"
            + f"rdrvp drvp_src txp {driver.SOURCE_OHMS:g}\nrdrvn drvn_src txn {driver.SOURCE_OHMS:g}\n"
            + "xtrace txp txn padp padn trace\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"ac lin 1 {spacing / 1000:g} {spacing / 1000:g}\n"
            + "let gain = (v(padp)-v(padn))/(v(drvp_src)-v(drvn_src))\n"
            + "let gain_re = real(gain)\nlet gain_im = imag(gain)\necho \"dc $&gain_re $&gain_im\"\n"
            + f"ac lin {bins} {spacing:g} {bins * spacing:g}\n"
            + "let gain = (v(padp)-v(padn))/(v(drvp_src)-v(drvn_src))\n"
            + "let gain_re = real(gain)\nlet gain_im = imag(gain)\n"
            + "wrdata ami_channel.txt gain_re gain_im\n.endc\n")
    (corner.folder / "ami_channel.txt").unlink(missing_ok=True)
    log = simulate(corner, "ami_channel", text, minutes=5)
    rows = [line.split()[1:] for line in log.split("\n") if line.startswith("dc ")]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise RuntimeError("the channel's AC run printed no DC gain")
    table = ngspice.read_wrdata(corner.folder / "ami_channel.txt", ["gain_re", "gain_im"])
    frequency = table["frequency"]
    if frequency.size != bins or not np.allclose(frequency, spacing * np.arange(1, bins + 1), rtol=1e-6):
        raise RuntimeError(f"the channel's AC run gave {frequency.size} points off the {spacing / 1e6:g} MHz grid")
    gain = np.concatenate([[float(rows[0][0])], table["gain_re"] + 1j * table["gain_im"]])
    edges = np.sinc(spacing * np.arange(bins + 1) * driver.RISE)
    return np.fft.irfft(gain * edges * driver.SWING / 2, n=points)


def ami_wave(channel, bits, per_ui=AMI_PER_UI):
    """Waveform at the pads for bits driven as +-1, sample n at n / per_ui UI, the first bit held before."""
    levels = np.repeat(2.0 * np.asarray(bits, dtype=float) - 1.0, per_ui)
    held = np.concatenate([np.full(len(channel), levels[0]), levels])
    return np.convolve(held, channel)[len(channel):len(channel) + levels.size]


def ami_eye(step, wave, clock_times, bits, bit_time, delay, first, count):
    """Inner eye of a GetWave output at its clock times over bits first to first + count - 1.

    The clock times end at the first negative value, and each one is half
    a UI ahead of its data sample. A sample belongs to the bit whose eye
    (from delay after the bit's start to delay after the next start) holds
    it. Every chosen bit must have exactly one sample, as a clock that slips
    gives a bit two samples or none. Returns the height in volts.
    """
    wave = np.asarray(wave, dtype=float)
    clocks = np.asarray(clock_times, dtype=float)
    bits = np.asarray(bits)
    if wave.ndim != 1 or wave.size < 2 or not np.all(np.isfinite(wave)):
        raise ValueError("the GetWave output must be a finite waveform")
    if clocks.ndim != 1 or not np.all(np.isfinite(clocks)):
        raise ValueError("the clock times must be finite")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the bits must be 0 and 1")
    if not (step > 0 and bit_time > 0 and 0 <= first and count >= 2 and first + count <= bits.size):
        raise ValueError(f"bits {first} to {first + count - 1} of {bits.size} cannot be compared")
    ended = np.nonzero(clocks < 0)[0]
    clocks = clocks[:ended[0]] if ended.size else clocks
    if clocks.size < 2 or np.any(np.diff(clocks) <= 0):
        raise ValueError("the clock times must rise")
    instants = clocks + bit_time / 2
    instants = instants[instants <= (wave.size - 1) * step]
    index = np.floor((instants - delay) / bit_time).astype(int)
    chosen = (index >= first) & (index < first + count)
    if not np.array_equal(index[chosen], np.arange(first, first + count)):
        raise ValueError(f"the clock gave {np.count_nonzero(chosen)} samples to bits {first} to {first + count - 1}, "
                         "not one each")
    values = np.interp(instants[chosen], np.arange(wave.size) * step, wave)
    sent = bits[index[chosen]]
    if sent.all() or not sent.any():
        raise ValueError("the compared bits need both ones and zeros")
    return float(values[sent == 1].min() - values[sent == 0].max())


def ami_run(folder, channel, wave, bit_time, step):
    """Init and GetWave of the built model through pyibis-ami: (Init output, GetWave output, clock times, message)."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel, AMIModelInitializer

    library = Path(folder) / AMI_LIBRARY
    parameters = Path(folder) / AMI_PARAMETERS
    for path in (library, parameters):
        if not path.is_file():
            raise RuntimeError(f"no {path}; run make ami")
    configuration = AMIParamConfigurator(parameters.read_text())
    if configuration.ami_parsing_errors:
        raise RuntimeError(f"{parameters}: {configuration.ami_parsing_errors[0]}")
    initializer = AMIModelInitializer(configuration.input_ami_params, info_params=configuration.info_ami_params,
                                      bit_time=ctypes.c_double(bit_time), sample_interval=ctypes.c_double(step))
    initializer.channel_response = list(np.asarray(channel) / step)
    receiver = AMIModel(str(library))
    receiver.initialize(initializer)
    # pyibis-ami drops Init's return value, so the handle that a failed Init leaves empty tells the two apart
    if not receiver._ami_mem_handle:
        raise RuntimeError(f"AMI_Init failed: {receiver.msg.decode(errors='replace') if receiver.msg else 'no message'}")
    message = receiver.msg.decode(errors="replace")
    output, clocks, _ = receiver.getWave(np.asarray(wave, dtype=float), bits_per_call=len(wave) // AMI_PER_UI)
    return np.array(receiver.initOut) * step, output, clocks, message


def ami_figures(corner, built, figures):
    """The IBIS-AMI model's eye over the lane's compared bits, into figures; the problem as text when it fails."""
    from athwart import blocks

    if "eye_bits" not in figures or "eye_height_mv" not in figures:
        return "the lane gave no eye to compare with"
    try:
        channel = ami_channel(corner, built.notes["vtcm"])
        pulse = ngspice.read_wrdata(corner.folder / "model" / "front_pulse.txt", ["pads"])
        pads = ami_wave(channel, blocks.pulse_bits())
        grid = np.arange(pads.size) * UI / AMI_PER_UI
        settled = (grid > (blocks.PULSE_IDLE_BITS + 4) * UI) & (grid < pulse["time"][-1])
        rms = float(np.sqrt(np.mean((pads - np.interp(grid, pulse["time"], pulse["pads"]))[settled] ** 2)))
        bits = lane_bits()
        step = UI / AMI_PER_UI
        wave = ami_wave(channel, bits)
        _, output, clocks, message = ami_run(AMI_FOLDER, channel, wave, UI, step)
        first, count = figures["eye_bits"]
        height = ami_eye(step, output, clocks, bits, UI, built.delay, first, count)
        figures["ami_eye_height_mv"] = height * 1e3
        figures["ami_eye_error_pct"] = measure.agreement_pct(height * 1e3, figures["eye_height_mv"])
    except (OSError, RuntimeError, ValueError) as problem:
        return str(problem)
    print(f"{message}; channel from an AC run of driver, trace and front end, {rms * 1e3:.2f} mV rms from the pads "
          "of the model's front-end transient")
    return None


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
    text = json.dumps({"corner": corner.name, "codes": dataclasses.asdict(chosen), "idle_s": IDLE, "settle_ui": SETTLE_UI,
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
        energy(corner, figures)
        ami_problem = ami_figures(corner, built, figures)
    figures["cpu_model_s"] = model_cpu
    figures["cpu_lane_s"] = cpu_seconds() - before - model_cpu
    report(corner, chosen, figures)
    record(corner, chosen, figures)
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
