import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from athwart import codes, limits, ngspice, offset

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 125e-12
CLOCK_LOW, CLOCK_HIGH = 1.25, 1.55   # the latches' clock level, as in lane_sampler
CLOCK_EDGE = 20e-12
FIRST_EDGE = 100e-12
SLAVE_LOAD = "16f"                   # wiring and the detector, 1:2 and decimator inputs on a retimed output
EDGE_LATCHES = ("e0", "e1")

# TRANSFER SWEEPS
WIDE_SPAN = 0.16         # driver volts either way, about 77 mV at the pads
WIDE_STEP = 0.004
END_SPAN = 0.4           # the end codes reach past 80 mV at the pads with the front end's own offset
END_STEP = 0.016         # the DAC's end codes give its range alone
NOMINAL_REACH = 0.06     # pad volts from code 0 to either end
NARROW_SPAN = 0.016      # about four DAC steps either side of a code's predicted balance
NARROW_STEP = 0.004
RAMP = 2e-9             # supply ramp of a powered-up transfer
RAMP_HOLD = 8e-9         # for the HBTs to warm up
RAMP_SWEEP = 10e-9       # each way
RAMP_SPAN = 0.15         # driver volts either side of the sweep's start
NEAR_ZERO = 0.05         # driver volts, about 24 mV at the pads, within which a sweep may begin at its low end

# TRIANGLE
# The period is 12 1/2 clock periods, so the second period places every
# latch's decisions midway between those of the first.
TRIANGLE_PERIODS = 2
TRIANGLE_PERIOD = 12.5 * CLOCK_PERIOD
TRIANGLE_START = 0.25e-9
FIRST_WIDTH = 7e-3       # pad volts either side of the balance at code 0, where every tt slope threshold lay within 3.9 mV
LEAST_WIDTH = 4e-3       # pad volts either side at a settled code
WIDTH_MARGIN = 3e-3
WIDENINGS = 2
READ_DELAY = 50e-12      # decision read shortly before the latch tracks again
SETTLE = 0.3e-9          # first decision read, after the triangle has begun
MAX_STEP = "4p"           # 8p stopped with "timestep too small" in rx_bias's reference HBT

DEAD_BAND_STEPS = 0.5    # the loop rests within half a mean DAC step of zero
RULE_RUNS = 3
CONSISTENCY = 0.5e-3     # latch-input volts between a run's operating point and the transfer sweep


class Corner:
    """The run's conditions, as signoff sets them."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_SEED") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"offset: {', '.join(missing)} not set; run it through signoff sim")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.seed = os.environ["SIGNOFF_SEED"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.includes = [Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                         ROOT / "circuits" / "lane_top.sp"]
        for path in self.includes:
            if not path.is_file():
                raise SystemExit(f"offset: no file {path}")


# DECK

def code_sources(code):
    return codes.sources("os", code, 6, "vdd", "0", signed=True)


def clock_sources(running):
    """I and Q bench clocks through 50 ohm, held at their starting levels when not running."""
    lines = []
    for name, delay in (("ci", FIRST_EDGE), ("cq", FIRST_EDGE + CLOCK_PERIOD / 4)):
        for leg, (first, second) in (("p", (CLOCK_LOW, CLOCK_HIGH)), ("n", (CLOCK_HIGH, CLOCK_LOW))):
            if running:
                wave = (f"pulse({first} {second} {delay:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} "
                        f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:.6g} {CLOCK_PERIOD:.6g})")
            else:
                wave = f"dc {first}"
            lines.append(f"v{name}{leg} {name}{leg}_src 0 {wave}")
            lines.append(f"r{name}{leg} {name}{leg}_src {name}{leg} 50")
    return "\n".join(lines) + "\n"


def raised_cosine(start, final, rise, points=8):
    """PWL points of a raised-cosine ramp from start to final over rise seconds."""
    moments = np.linspace(0, rise, points)
    return " ".join(f"{when:.6g} {start + (final - start) * (1 - np.cos(np.pi * when / rise)) / 2:.6g}" for when in moments)


def powered(text, corner):
    """The circuit's supplies, held clocks and code pins ramped from low levels, for a start with uic.

    vcc ramps from 0.6 V, because the HBT model fails its first time point
    from exactly 0 V, and every other source follows its own supply.
    """
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words[:3] == ["vvcc", "vcc", "0"]:
            line = f"vvcc vcc 0 pwl({raised_cosine(0.6, vcc, RAMP)})"
        elif words[:3] == ["vvdd", "vdd", "0"]:
            line = f"vvdd vdd 0 pwl({raised_cosine(0.0, corner.vdd, RAMP)})"
        elif len(words) == 5 and words[0].startswith(("vci", "vcq")) and words[3] == "dc":
            level = float(words[4])
            line = f"{words[0]} {words[1]} 0 pwl({raised_cosine(level * 0.6 / vcc, level, RAMP)})"
        elif len(words) == 4 and words[0].startswith("vos") and words[3] == "{vdd}":
            line = f"{words[0]} {words[1]} 0 pwl({raised_cosine(0.0, corner.vdd, RAMP)})"
        lines.append(line)
    return "\n".join(lines)


def circuit(corner, code, driver, running=True, shunt=True, start=None):
    """Bias, front end and the four samplers with their slaves, wired as in lane_sampler.

    start names a file of .nodeset cards that begins the operating point.
    """
    return ("".join(f".include {path}\n" for path in corner.includes)
            + (f".include {start}\n" if start else "")

            # the shunt lets an operating point converge where the DAC is at an end
            + f"{ngspice.SHUNT}\n" * shunt
            + "vvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}\n"
            + "xbias ibias vtcm vcc vdd 0 rx_bias\n"
            + "xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc vdd 0 lane_front\n"
            + code_sources(code)

            # DRIVER
            # One source between the legs, 50 ohm a side, so its common mode is the termination's own.
            + f"vdrv drvp drvn {driver}\n"
            + "rdrvp drvp padp 50\nrdrvn drvn padn 50\n"

            # CLOCKS
            + clock_sources(running)
            + "xw_cip cip 0 cparasitic c=22f\nxw_cin cin 0 cparasitic c=22f\n"
            + "xw_cqp cqp 0 cparasitic c=15f\nxw_cqn cqn 0 cparasitic c=15f\n"

            # SAMPLERS AND SLAVES
            + "xs_d0 lip lin cin cip s0p s0n ibias vcc 0 cml_sampler\n"
            + "xs_d1 lip lin cip cin s1p s1n ibias vcc 0 cml_sampler\n"
            + "xs_e0 lip lin cqn cqp t0p t0n ibias vcc 0 cml_sampler\n"
            + "xs_e1 lip lin cqp cqn t1p t1n ibias vcc 0 cml_sampler\n"
            + "xr_d0 s0p s0n cip cin d0p d0n ibias vcc 0 cml_latch units=2\n"
            + "xr_d1 s1p s1n cin cip d1p d1n ibias vcc 0 cml_latch units=2\n"
            + "xr_e0 t0p t0n cqp cqn e0p e0n ibias vcc 0 cml_latch units=2\n"
            + "xr_e1 t1p t1n cqn cqp e1p e1n ibias vcc 0 cml_latch units=2\n"
            + "".join(f"xw_{net} {net} 0 cparasitic c={SLAVE_LOAD}\n"
                      for net in ("d0p", "d0n", "d1p", "d1n", "e0p", "e0n", "e1p", "e1n")))


# Each sampler's clock as ckp - ckn, and its output.
SAMPLERS = {"d0": ("cin", "cip", "s0"), "d1": ("cip", "cin", "s1"), "e0": ("cqn", "cqp", "t0"), "e1": ("cqp", "cqn", "t1")}

# Latches on opposite phases of one clock, and the two sides of each pair in
# cml_sampler (four input instances a side) and cml_latch (one)
PARTNERS = {f"{rank}_{kind}{number}": f"{rank}_{kind}{1 - number}" for rank in ("xs", "xr") for kind in "de" for number in (0, 1)}
TWINS = {"xq_rp": "xq_rn", "xq_rn": "xq_rp", "xq_ip": "xq_in", "xq_in": "xq_ip"}
TWINS.update({f"xq_i{side}{unit}": f"xq_i{other}{unit}" for side, other in ("pn", "np") for unit in range(1, 5)})
SINGLES = {"xq_ckp", "xq_ckn", "xq_tail"}


def simulate(corner, name, text, minutes=20):
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"* offset bench, {name}\n{text}.end\n")
    return ngspice.run(deck, corner.folder / f"{name}.log", minutes=minutes)


# DC TRANSFER

class Transfer:
    """Swept DC transfers of the front end, pads to latch input, by code."""

    def __init__(self):
        self.balance = {}    # pad volts that balance the latch input
        self.gain = {}       # pads to latch input at the balance
        self.driver = {}     # driver volts at the balance
        self.curves = {}     # (driver volts, latch-input volts)
        self.attenuation = None
        self.runs = 0
        self.retries = 0     # decks run again after a failure
        self.shunt = True    # whether a deck is first tried with the shunt
        self.points = {}     # files of every node voltage along each code's sweeps
        self.seconds = 0.0   # CPU seconds of its decks

    def attempt(self, corner, name, deck):
        """Run deck(shunt), then once more with the shunt the other way; whether either ran.

        Later decks first try the way that ran last, because an operating
        point that fails takes minutes to give up and one sample's failures
        come in groups. The second attempt keeps its own deck and log.
        """
        for retry, shunt in enumerate((self.shunt, not self.shunt)):
            self.retries += retry
            before = cpu_seconds()
            try:
                simulate(corner, f"{name}_retry" if retry else name, deck(shunt))
                self.shunt = shunt
                return True
            except RuntimeError as problem:
                print(f"{name} failed {'with' if shunt else 'without'} the shunt: {problem}")
            finally:
                self.seconds += cpu_seconds() - before
        return False

    def begin(self, corner):
        """Operating point at code 0 with the driver at 0 V, the nodeset of the sweeps at code 0.

        A solution from scratch takes about 1000 Newton iterations and one
        from a solution nearby about ten. A nodeset from another code
        slows the solution down instead, because the latches' states and
        temperatures differ, so only decks at the same code take one.
        """
        control = ".control\nset wr_singlescale\nset wr_vecnames\nop\nwrdata start_all.txt all\n.endc\n"
        if self.attempt(corner, "start", lambda shunt: circuit(corner, 0, "dc 0", running=False, shunt=shunt) + control):
            self.points[0] = [corner.folder / "start_all.txt"]
        else:
            print("no operating point at code 0 to start from")

    def nodeset(self, corner, code, drive, running=False):
        """A file of .nodeset cards from the swept point at code nearest drive, or None where none was swept.

        For a run with its clocks running, the latches' thermal nodes also
        get .ic cards at their running mean, because the held operating
        point heats one side of every pair and the HBTs' thermal time
        constant of about 5 ns carries that offset through a whole run.
        """
        if not self.points.get(code):
            return None
        rows = [offset.node_voltages(path.read_text(), near=drive) for path in self.points[code]]
        _, voltages = min(rows, key=lambda row: abs(row[0] - drive))
        cards = [f".nodeset v({node})={volts:.12g}" for node, volts in voltages.items()]
        if running:
            devices = {node.split(".")[1] for node in voltages if node.split(".")[0] in PARTNERS and node.endswith(".t")}
            if devices != set(TWINS) | SINGLES:
                raise RuntimeError(f"the latches hold the HBTs {sorted(devices)}, and the bench pairs {sorted(set(TWINS) | SINGLES)}")
            temperatures = offset.running_temperatures(voltages, PARTNERS, TWINS)
            cards += [f".ic v({node})={kelvin:.9g}" for node, kelvin in temperatures.items()]
        path = corner.folder / f"nodeset_{code - offset.CODE_LOW}{'_running' * running}.sp"
        path.write_text("\n".join(cards) + "\n")
        return path

    def sweep(self, corner, windows):
        """Sweep each code over (low, start, high, step) in driver volts; return the codes that never balanced.

        Each code is swept in one deck. Its legs begin at the grid point
        nearest 0 V unless the whole window lies near 0 V, because the
        operating point that begins a sweep often failed far from balance
        (a NaN in the HBTs' self-heating, then "timestep too small"). A deck
        that fails both ways is replaced by a powered-up transient.
        """
        missed = []
        for code, (low, start, high, step) in windows.items():
            self.runs += 1
            name = f"transfer_{self.runs}"
            legs = offset.window_legs(low, start, high, step, NEAR_ZERO)
            control = [".control", "set wr_singlescale", "set wr_vecnames"]
            for number, (first, final, leg_step) in enumerate(legs):
                control += [f"dc vdrv {first:.6g} {final:.6g} {leg_step:.6g}", f"wrdata {name}_{number}_all.txt all",
                            "let pad = v(padp) - v(padn)", "let latch = v(lip) - v(lin)", f"wrdata {name}_{number}.txt pad latch"]
            control = "\n".join(control + [".endc"]) + "\n"
            start_file = self.nodeset(corner, code, 0.0)
            ran = self.attempt(corner, name, lambda shunt: circuit(corner, code, "dc 0", running=False, shunt=shunt,
                                                                   start=start_file) + control)
            if not ran:
                self.retries += 1
                if self.ramped(corner, code, max(low, start - RAMP_SPAN), min(high, start + RAMP_SPAN)):
                    missed.append(code)
                continue
            self.points[code] = self.points.get(code, []) + [corner.folder / f"{name}_{number}_all.txt"
                                                             for number in range(len(legs))]

            # each side from start outward, the lower reversed, then the upper without its repeated start
            read = [ngspice.read_wrdata(corner.folder / f"{name}_{number}.txt", ["pad", "latch"]) for number in range(len(legs))]
            (lower, below), (upper, above) = (offset.joined_legs(start, last, step, read) for last in (low, high))
            sweep = np.concatenate([lower[::-1], upper[1:]])
            table = {key: np.concatenate([below[key][::-1], above[key][1:]]) for key in ("pad", "latch")}
            try:
                self.balance[code], self.gain[code] = offset.zero_crossing(table["pad"], table["latch"])
                self.driver[code], _ = offset.zero_crossing(sweep, table["latch"])
            except ValueError:
                missed.append(code)
                continue
            self.curves[code] = (sweep, table["latch"])
            if self.attenuation is None:
                self.attenuation = float(np.polyfit(sweep, table["pad"], 1)[0])
        return missed

    def ramped(self, corner, code, low, high):
        """Balance at a code from a transient that powers up with uic and ramps the driver up and down.

        It stands in where no operating point of the code converges. The two
        ramps cross the balance late by the same delay in opposite directions,
        so their mean is taken. Returns True when the latch input never
        crosses zero.
        """
        self.runs += 1
        name = f"transfer_{self.runs}"
        hold, ramp = RAMP + RAMP_HOLD, RAMP_SWEEP
        driver = f"pwl(0 {low:.6g} {hold:.6g} {low:.6g} {hold + ramp:.6g} {high:.6g} {hold + 2 * ramp:.6g} {low:.6g})"
        text = (powered(circuit(corner, code, driver, running=False), corner)
                + f".control\nset wr_singlescale\nset wr_vecnames\ntran 10p {hold + 2 * ramp:.6g} 0 50p uic\n"
                + f"let pad = v(padp) - v(padn)\nlet latch = v(lip) - v(lin)\nlet drive = v(drvp) - v(drvn)\n"
                + f"wrdata {name}.txt pad latch drive\n.endc\n")
        print(f"transfer at code {code} taken from a powered-up transient instead")
        before = cpu_seconds()
        try:
            simulate(corner, name, text)
        finally:
            self.seconds += cpu_seconds() - before
        table = ngspice.read_wrdata(corner.folder / f"{name}.txt", ["pad", "latch", "drive"])
        moments = table["time"]
        found = []
        for first, last in ((hold, hold + ramp), (hold + ramp, hold + 2 * ramp)):
            inside = (moments >= first) & (moments <= last)
            order = np.argsort(table["drive"][inside], kind="stable")
            order = order[np.concatenate([[True], np.diff(table["drive"][inside][order]) > 0])]
            drive, pad, latch = (table[key][inside][order] for key in ("drive", "pad", "latch"))
            try:
                zero, slope = offset.zero_crossing(drive, latch)
            except ValueError:
                return True
            found.append((zero, float(np.interp(zero, drive, pad)), slope / float(np.polyfit(drive, pad, 1)[0])))
        self.driver[code], self.balance[code], self.gain[code] = (float(np.mean(values)) for values in zip(*found))
        print(f"code {code}: balance {found[0][1] * 1e3:+.3f} mV rising and {found[1][1] * 1e3:+.3f} mV falling")
        return False

    def refine(self, corner, wanted):
        """Sweep codes near their predicted balance, widely where that misses."""
        wanted = [code for code in wanted if code not in self.balance]
        if not wanted:
            return
        windows = {}
        for code in wanted:
            middle = offset.interpolated(self.driver, code)
            windows[code] = (middle - NARROW_SPAN, middle, middle + NARROW_SPAN, NARROW_STEP)
        missed = self.sweep(corner, windows)
        if missed and self.sweep(corner, {code: (-WIDE_SPAN, 0.0, WIDE_SPAN, WIDE_STEP) for code in missed}):
            raise RuntimeError(f"the front end never balances at codes {missed}")

    def at(self, code):
        """(balance, gain) at a code, interpolated between swept codes."""
        return offset.interpolated(self.balance, code), offset.interpolated(self.gain, code)


# THRESHOLDS BY DECISIONS

def triangle(center, width):
    """Driver PWL: TRIANGLE_PERIODS periods of a triangle about center, width volts either way.

    It starts and ends at center, so the operating point finds every
    latch near its balance.
    """
    points = [(0.0, center), (TRIANGLE_START, center)]
    moment = TRIANGLE_START
    for _ in range(TRIANGLE_PERIODS):
        points += [(moment + TRIANGLE_PERIOD / 4, center + width), (moment + 3 * TRIANGLE_PERIOD / 4, center - width),
                   (moment + TRIANGLE_PERIOD, center)]
        moment += TRIANGLE_PERIOD
    return "pwl(" + " ".join(f"{when:.6g} {volts:.6g}" for when, volts in points) + ")", moment


def thresholds(corner, code, center, width, transfer, name):
    """Pad threshold of each sampler at a code, with the triangle in driver volts."""
    wave, stop = triangle(center, width)
    nets = ["padp", "padn", "lip", "lin", "cip", "cin", "cqp", "cqn"]
    nets += [f"{out}{leg}" for _, _, out in SAMPLERS.values() for leg in "pn"]
    nodeset = transfer.nodeset(corner, code, center, running=True)
    if nodeset is None:
        print(f"{name}: no swept point at code {code}, so its latches start at the temperatures of a held operating point")
    text = (circuit(corner, code, wave, start=nodeset)
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"save {' '.join(f'v({net})' for net in nets)}\n"
            + f"tran 1p {stop:.6g} 0 {MAX_STEP}\n"
            + f"wrdata {name}.txt {' '.join(f'v({net})' for net in nets)}\n.endc\n")
    simulate(corner, name, text)
    table = ngspice.read_wrdata(corner.folder / f"{name}.txt", nets)
    if table["time"][0] != 0:
        raise RuntimeError(f"{name} begins at {table['time'][0]:.4g} s, not at its operating point")

    # the same draw of mismatch as the transfer sweep, from the operating point at time 0
    sweep, latch = transfer.curves.get(code, (np.zeros(1), np.zeros(1)))
    checked = code in transfer.curves and sweep[0] <= center <= sweep[-1]
    if checked:
        start = table["lip"][0] - table["lin"][0]
        expected = float(np.interp(center, sweep, latch))
        if abs(start - expected) > CONSISTENCY:
            raise RuntimeError(f"{name} starts at {start * 1e3:.3f} mV at the latch input against "
                               f"{expected * 1e3:.3f} mV in the transfer sweep, so the mismatch was drawn differently")

    pad = table["padp"] - table["padn"]
    found = {}
    for latch_name, (positive, negative, out) in SAMPLERS.items():
        levels, decisions, rising = offset.latch_decisions(
            table["time"], table[positive] - table[negative], table[f"{out}p"] - table[f"{out}n"], pad,
            start=SETTLE, read_delay=READ_DELAY)
        found[latch_name] = offset.latch_threshold(levels, decisions, rising)
    return found, checked


def measured(corner, code, pad_center, pad_width, transfer, name):
    """Thresholds at a code, the triangle widened while a threshold lies outside it."""
    for widening in range(WIDENINGS + 1):
        width = pad_width * 2 ** widening
        center = transfer.driver[code] + (pad_center - transfer.balance[code]) / transfer.attenuation
        try:
            return thresholds(corner, code, center, width / transfer.attenuation, transfer, f"{name}_{widening}")
        except ValueError as problem:
            if widening == WIDENINGS:
                raise
            print(f"{name}: {problem}; widening the triangle")


# DEVICE LIMITS

def device_limits(corner, code, shunt=True):
    """(stresses, retries) at the operating point and through the ramp, run again with the shunt the other way when the check fails.

    Its operating point failed at ss_hot as the transfer sweeps' do, so it
    first takes the shunt setting that ran last there. It starts from
    scratch, because its ramp begins with every source at 0 V.
    """
    also = [f"v{name}{leg}" for name in ("ci", "cq") for leg in "pn"] + [f"vos{bit}" for bit in range(6)]
    try:
        return limits.stresses(circuit(corner, code, "dc 0", running=False, shunt=shunt), corner.folder / "limits",
                               "vvcc", "vvdd", also=also), 0
    except RuntimeError as problem:
        print(f"device-limit check failed {'with' if shunt else 'without'} the shunt: {problem}")
    return limits.stresses(circuit(corner, code, "dc 0", running=False, shunt=not shunt), corner.folder / "limits",
                           "vvcc", "vvdd", also=also), 1


# MAIN

def cpu_seconds():
    """CPU seconds of this process and its finished simulations."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def main():
    corner = Corner()

    # FRONT END
    transfer = Transfer()
    transfer.begin(corner)
    missed = transfer.sweep(corner, {0: (-WIDE_SPAN, 0.0, WIDE_SPAN, WIDE_STEP)})

    # The end codes are swept from 0 V out past their expected balance, the
    # DAC's nominal reach from code 0, on that side alone.
    ends = {}
    for code, sign in ((offset.CODE_LOW, 1), (offset.CODE_HIGH, -1)):
        if 0 in transfer.driver:
            start = END_STEP * round((transfer.driver[0] + sign * NOMINAL_REACH / transfer.attenuation) / END_STEP)
            ends[code] = (0.0, start, END_SPAN, END_STEP) if start > 0 else (-END_SPAN, start, 0.0, END_STEP)
    missed += transfer.sweep(corner, ends)
    if missed:
        raise RuntimeError(f"the front end never balances over its sweep at codes {missed}")
    span = offset.dac_range(transfer.balance)
    mean_step = abs(transfer.balance[offset.CODE_HIGH] - transfer.balance[offset.CODE_LOW]) / (offset.CODE_HIGH - offset.CODE_LOW)
    dead_band = DEAD_BAND_STEPS * mean_step

    # BEFORE TRIM
    before, checked = measured(corner, 0, transfer.balance[0], FIRST_WIDTH, transfer, "code_0")
    if not checked:
        raise RuntimeError("the run at code 0 started outside its transfer sweep, so its mismatch was not compared")
    pretrim = {name: found.volts for name, found in before.items()}

    # SETTLED CODE
    # The rule walks on thresholds referred from the last measured code, on
    # balances interpolated between the swept codes. The balance is swept
    # at every code it rests on, each such code is then measured, and the
    # walk starts again from there until the measured thresholds hold it.
    known = {0: pretrim}
    details = {0: before}
    paths = []
    start = 0
    for attempt in range(RULE_RUNS):
        def edge_offset(code):
            if code in known:
                table = known[code]
            else:
                balance, gain = {}, {}
                for needed in (code, start):
                    balance[needed], gain[needed] = transfer.at(needed)
                table = offset.referred(known[start], balance, gain, code, start)
            return np.mean([table[name] for name in EDGE_LATCHES])

        while True:
            settled, path = offset.settled_codes(edge_offset, dead_band, start)
            if set(settled) <= set(transfer.balance):
                break
            transfer.refine(corner, sorted(settled))
        paths.append(path)

        unmeasured = [code for code in settled if code not in known]
        if not unmeasured:
            break
        for code in unmeasured:
            balance, gain = {}, {}
            for needed in (code, start):
                balance[needed], gain[needed] = transfer.at(needed)
            predicted = offset.referred(known[start], balance, gain, code, start)
            low, high = min(predicted.values()), max(predicted.values())
            split = max(abs(found.hysteresis) for found in details[start].values()) / 2
            width = max(LEAST_WIDTH, (high - low) / 2 + split + WIDTH_MARGIN)
            details[code], _ = measured(corner, code, (low + high) / 2, width, transfer, f"code_{code - offset.CODE_LOW}")
            known[code] = {name: found.volts for name, found in details[code].items()}
        start = unmeasured[0]
    else:
        raise RuntimeError(f"the rule did not rest on measured codes after {RULE_RUNS} runs (paths {paths})")

    residuals = {f"{name} at code {code}": volts for code in settled for name, volts in known[code].items()}
    worst_name, worst_residual = offset.worst(residuals)
    pretrim_name, pretrim_worst = offset.worst(pretrim)

    # DEVICE LIMITS
    searched = cpu_seconds()
    stresses, retried = device_limits(corner, settled[0], transfer.shunt)
    violations = [stress for stress in stresses if stress.violated]
    hbt = [stress for stress in stresses if stress.model == "npn13G2"]
    mos = [stress for stress in stresses if stress.model.startswith("sg13_lv")]
    if not hbt or not mos:
        raise RuntimeError("the device-limit check found no npn13G2 or no sg13_lv device")

    # REPORT
    balance = transfer.balance
    print(f"offset at {corner.name}, sample seed {corner.seed}, schematic")
    print(f"front end: balance {balance[0] * 1e3:+.3f} mV at the pads at code 0, DC gain {transfer.gain[0]:.3f}, "
          f"DAC {balance[offset.CODE_LOW] * 1e3:+.2f} to {balance[offset.CODE_HIGH] * 1e3:+.2f} mV, "
          f"mean step {mean_step * 1e3:.3f} mV, dead band {dead_band * 1e3:.3f} mV")
    print("code  balance mV  gain")
    for code in sorted(balance):
        print(f"{code:4d}  {balance[code] * 1e3:10.3f}  {transfer.gain[code]:.3f}")
    print("latch  code  threshold mV  rising mV  falling mV  misfits  decisions")
    for code, table in sorted(details.items()):
        for name, found in table.items():
            print(f"{name:5s}  {code:4d}  {found.volts * 1e3:12.3f}  {found.rising * 1e3:9.3f}  "
                  f"{found.falling * 1e3:10.3f}  {found.misfits:7d}  {found.decisions:9d}")
    for path in paths:
        print(f"rule path {' '.join(map(str, path))}")
    print(f"settled on {' and '.join(map(str, settled))}; worst before trim {pretrim_name}, after trim {worst_name}")
    print(f"least margin of npn13G2: {hbt[0]}")
    print(f"least margin of sg13_lv: {mos[0]}")
    for stress in violations:
        print(f"device limit violated: {stress}")

    figures = {
        "pretrim_mv": abs(pretrim_worst) * 1e3,
        "residual_mv": abs(worst_residual) * 1e3,
        "dac_range_mv": span * 1e3,
        "settled_code": settled[0],
        "edge_mean_mv": abs(np.mean([known[settled[0]][name] for name in EDGE_LATCHES])) * 1e3,
        "gain_dc": transfer.gain[0],
        "hbt_vce_max_v": hbt[0].volts,
        "mos_terminal_max_v": mos[0].volts,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"CPU s by part: transfer sweeps {transfer.seconds:.1f}, thresholds {searched - transfer.seconds:.1f}, "
          f"device limits {cpu_seconds() - searched:.1f}")
    print(f"retries = {transfer.retries + retried}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if violations:
        raise RuntimeError(f"{len(violations)} device limits violated")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as problem:
        print(f"offset: {problem}", file=sys.stderr)
        sys.exit(1)
