import math
import re
from dataclasses import dataclass
from pathlib import Path

from athwart import ngspice

# DRIVERS
# Each driver is the block that feeds the input in the product, held in one
# state. The input under test sits at the mean of the driver's two outputs,
# which is the level its differential signal crosses at.
DRIVERS = {
    "clock": ("cml_div2 follower", [
        "vdrive_ckp drive_ckp 0 {vcc-1.0}",
        "vdrive_ckn drive_ckn 0 {vcc-1.3}",
        "xdriver drive_ckp drive_ckn drive_p drive_n drive_qp drive_qn drive_tp drive_tn ibias vcc 0 cml_div2",
    ], "drive_p", "drive_n"),
    "clock_8g": ("clk_buffer follower", [
        "vdrive_inp drive_inp 0 {vcc-0.1}",
        "vdrive_inn drive_inn 0 {vcc-0.4}",
        "xdriver drive_inp drive_inn drive_p drive_n ibias vcc 0 clk_buffer",
    ], "drive_p", "drive_n"),
    "tap": ("cml_div2 master tap", [
        "vdrive_ckp drive_ckp 0 {vcc-1.0}",
        "vdrive_ckn drive_ckn 0 {vcc-1.3}",
        "xdriver drive_ckp drive_ckn drive_ip drive_in drive_qp drive_qn drive_p drive_n ibias vcc 0 cml_div2",
    ], "drive_p", "drive_n"),
    "data": ("cml_latch output", [
        "vdrive_dp drive_dp 0 {vcc}",
        "vdrive_dn drive_dn 0 {vcc-0.3}",
        "vdrive_ckp drive_ckp 0 {vcc-1.0}",
        "vdrive_ckn drive_ckn 0 {vcc-1.3}",
        "xdriver drive_dp drive_dn drive_ckp drive_ckn drive_p drive_n ibias vcc 0 cml_latch units=1",
    ], "drive_p", "drive_n"),
}

# CMOS inputs sit at a rail except while they switch, so they are measured
# at both rails and the two figures are averaged.
RAILS = ("0", "{vdd}")

@dataclass(frozen=True)
class Input:
    """An input of a cell in its product surroundings.

    cards are the cell and its loads inside a subcircuit whose ports are
    inp, inn, ibias, vcc, vdd and the level of every driver (clock_level,
    data_level and so on). A differential input is driven in antiphase, so
    each side sees the Miller share of what couples the two. An input
    without a driver is measured at each rail.
    """
    name: str
    cards: tuple
    driver: str = ""
    differential: bool = True
    needs: tuple = ()
    biased: bool = True


def _level_cards(name):
    """Cards of a driver and of the level source that copies its crossing level."""
    _, cards, positive, negative = DRIVERS[name]
    tag = f"{name}_drive"
    lines = [card.replace("drive", tag) for card in cards]
    positive, negative = positive.replace("drive", tag), negative.replace("drive", tag)
    return lines + [f"blevel_{name} {name}_level 0 v={{(v({positive})+v({negative}))/2}}"]


def latch_clock(units, driver="clock"):
    """Clock input of a cml_latch, data balanced, loaded by a latch of its own size.

    driver is clock for a divider output and clock_8g for the clk_buffer.
    """
    return Input(f"cml_latch clock, units={units:g}, from {DRIVERS[driver][0]}", (
        f"xcell data_level data_level inp inn qp qn ibias vcc 0 cml_latch units={units:g}",
        f"xload qp qn clock_level clock_level lqp lqn ibias vcc 0 cml_latch units={units:g}",
    ), driver, needs=("data", "clock"))


def latch_data(units, driver="data"):
    """Data input of a cml_latch, clock balanced, loaded by a latch of its own size.

    driver is data for a latch output and tap for the divider's master tap.
    """
    return Input(f"cml_latch data, units={units:g}, from {DRIVERS[driver][0]}", (
        f"xcell inp inn clock_level clock_level qp qn ibias vcc 0 cml_latch units={units:g}",
        f"xload qp qn clock_level clock_level lqp lqn ibias vcc 0 cml_latch units={units:g}",
    ), driver, needs=("clock",))


def shifter(units):
    """cml2cmos input; the clock's shifter (units=3) takes the divider's master tap."""
    return Input(f"cml2cmos, units={units:g}", (
        f"xcell inp inn out ibias vcc vdd 0 cml2cmos units={units:g}",
        "xw_out out 0 cparasitic c=10f",
    ), "tap" if units > 1 else "data")


def deser18_input(port):
    """deser18 input d, ck1g or clk_word, word wires on the outputs.

    d is taken with ck1g low, its master transparent, which is the heavier
    of its two states. clk_word is held high otherwise, because with both
    clocks low every slave and word flop holds, and the operating point took
    half a minute of gmin and source stepping.
    """
    nets = {"d": "low", "ck1g": "low" if port == "d" else "high", "clk_word": "high"}
    nets[port] = "inp"
    words = " ".join(f"q{bit}" for bit in reversed(range(8)))
    loads = tuple(f"xw_q{bit} q{bit} 0 cparasitic c=20f" for bit in range(8))
    return Input(f"deser18 {port}", (
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
        f"xcell {nets['d']} {nets['ck1g']} {words} {nets['clk_word']} vdd 0 deser18",
    ) + loads, differential=False, biased=False)


def cmos_demux12_input(port):
    """cmos_demux12 input d or ck, each output loaded as a deser18 input wire.

    The other input is held low.
    """
    nets = {"d": "low", "ck": "low"}
    if port not in nets:
        raise ValueError(f"cmos_demux12 has no input {port}")
    nets[port] = "inp"
    return Input(f"cmos_demux12 {port}", (
        "vlow low 0 0",
        f"xcell {nets['d']} {nets['ck']} q0 q1 vdd 0 cmos_demux12",
        "xw_q0 q0 0 cparasitic c=10f",
        "xw_q1 q1 0 cparasitic c=10f",
    ), differential=False, biased=False)


def _instances(entries):
    """(entry index, item, frequency, level net) of every cell instance in the deck."""
    instances = []
    for index, (item, frequency) in enumerate(entries):
        if item.driver:
            instances.append((index, item, frequency, f"{item.driver}_level"))
        else:
            instances += [(index, item, frequency, f"rail{number}") for number in range(len(RAILS))]
    return instances


def deck(header, netlist, entries):
    """AC deck that prints c<k>p (and c<k>n) in farads for every cell instance k.

    entries are (Input, frequency) pairs. Each input sits in its own
    subcircuit, so that nets of one never meet another. The probes of all
    instances are driven in every AC run, which is harmless because the
    cells share only ideal supplies, ideal levels and the decoupled ibias.
    """
    instances = _instances(entries)
    if not instances:
        raise ValueError("no input to measure")
    lines = ["input loads", f".include {header}", f".include {netlist}", "",
             "* SUPPLIES AND BIAS", "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}"]
    if any(item.biased for item, _ in entries):
        lines.append("xbias ibias vtcm vcc vdd 0 rx_bias")
    else:
        lines.append("rbias ibias 0 1")
    lines.append("")

    # LEVELS
    lines.append("* LEVELS")
    drivers = [name for item, _ in entries for name in ([item.driver] if item.driver else []) + list(item.needs)]
    for name in dict.fromkeys(drivers):
        lines += _level_cards(name)
    lines += [f"vrail{number} rail{number} 0 {rail}" for number, rail in enumerate(RAILS)]
    levels = " ".join(f"{name}_level" for name in DRIVERS)
    lines += [f"r_{name}_level {name}_level 0 1g" for name in DRIVERS if name not in drivers]
    lines.append("")

    # CELLS
    for index, (item, _) in enumerate(entries):
        lines += [f"* {item.name.upper()}", f".subckt input{index} inp inn ibias vcc vdd {levels}", *item.cards,
                  f".ends input{index}"]
    lines.append("")

    # PROBES
    lines.append("* PROBES")
    for number, (index, item, _, level) in enumerate(instances):
        if item.differential:
            lines += [f"vac{number}p in{number}p {level} dc 0 ac 0.5", f"vac{number}n in{number}n {level} dc 0 ac 0.5 180"]
        else:
            lines += [f"vac{number}p in{number}p {level} dc 0 ac 1", f"rfloat{number} in{number}n 0 1g"]
        lines.append(f"xinput{number} in{number}p in{number}n ibias vcc vdd {levels} input{index}")
    lines.append("")

    # ANALYSIS
    lines.append(".control")
    for frequency in dict.fromkeys(frequency for _, _, frequency, _ in instances):
        lines.append(f"ac lin 1 {frequency:.6e} {frequency:.6e}")
        for number, (_, item, at, _) in enumerate(instances):
            if at != frequency:
                continue
            sides = "pn" if item.differential else "p"
            for side in sides:
                lines += [f"let c{number}{side} = imag(-i(vac{number}{side})/v(in{number}{side}))/(2*pi*real(frequency))",
                          f"print c{number}{side}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_capacitances(log, names):
    """{name: farads} of the printed names; ValueError on a missing, garbled or non-positive one."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
        if not match:
            raise ValueError(f"the log prints no {name}")
        if not re.fullmatch(ngspice.NUMBER, match[1]):
            raise ValueError(f"{name} is garbled: {match[1]}")
        value = float(match[1])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value:g} is no capacitance")
        found[name] = value
    return found


def measure_all(folder, header, netlist, entries, minutes=5):
    """Capacitance (F) of each side, (p, n), of every (Input, frequency) entry.

    Each entry runs in a deck of its own, because one operating point of
    many balanced latches took minutes where each alone takes a second. An
    input without a driver (a CMOS input) gives the mean of its figures at
    both rails on each side.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = []
    for number, entry in enumerate(entries):
        path = folder / f"load{number}.sp"
        path.write_text(deck(header, netlist, [entry]))
        log = ngspice.run(path, path.with_suffix(".log"), minutes=minutes)
        instances = _instances([entry])
        names = [f"c{index}{side}" for index, (_, item, _, _) in enumerate(instances)
                 for side in ("pn" if item.differential else "p")]
        values = read_capacitances(log, names)
        positive = [values[f"c{index}p"] for index in range(len(instances))]
        negative = [values.get(f"c{index}n", values[f"c{index}p"]) for index in range(len(instances))]
        figures.append((sum(positive) / len(positive), sum(negative) / len(negative)))
    return figures


def measure(folder, header, netlist, item, frequency, minutes=5):
    """Capacitance (F) of each side, (p, n), of one input."""
    return measure_all(folder, header, netlist, [(item, frequency)], minutes)[0]


class Loads:
    """Input loads of a set of (Input, frequency) entries, measured together in one deck."""

    def __init__(self, folder, header, netlist, entries):
        entries = list(entries)
        figures = measure_all(folder, header, netlist, entries)
        self.figures = {(item.name, frequency): sides for (item, frequency), sides in zip(entries, figures)}

    def side(self, item, frequency):
        """Larger of the two sides' capacitance (F) of an input at frequency."""
        key = (item.name, frequency)
        if key not in self.figures:
            raise KeyError(f"{item.name} at {frequency / 1e9:g} GHz was not measured")
        return max(self.figures[key])

    def table(self):
        """Rows (input, frequency in Hz, p side F, n side F) in the order measured."""
        return [(name, frequency, *sides) for (name, frequency), sides in self.figures.items()]


def capacitor(net, farads, name=None):
    """Capacitor card that stands in for measured input loads on net."""
    if not math.isfinite(farads) or farads < 0:
        raise ValueError(f"load of {farads:g} F on {net}")
    return f"c_{name or net} {net} 0 {farads:.4e}"


def load_cards(nets, farads, count=1, name=None):
    """One capacitor a net for count inputs of farads each side."""
    if count < 0:
        raise ValueError(f"{count} inputs on {' '.join(nets)}")
    return [capacitor(net, count * farads, f"{name}_{net}" if name else None) for net in nets]
