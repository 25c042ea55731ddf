import argparse
import json
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
IBIS_FILE = ROOT / "ibis" / "athwart_rx.ibs"
COMPONENT = "athwart_rx"
MODEL = "athwart_rx_pad"
EXECUTABLE = "Linux_gcc_64 athwart_rx_x86_64.so athwart_rx.ami"
COLUMNS = ("typ", "min", "max")
CORNER_OF_COLUMN = {"typ": "tt", "min": "ss_hot", "max": "ff_cold"}   # I-V data, slow in min
LINE_LIMIT = 80
WRAP = 76

# The pin decides within the residual offset after trim (8 mV at the pads).
THRESHOLD = 0.008

# CLAMP SPLIT
# The termination runs from each pin to a centre tap that a differential
# signal leaves still, so the bench holds the tap at its rest voltage and
# the sweep's straight part is the termination alone. IBIS adds the two
# clamp tables at every pin voltage, so the termination is split into its
# Thevenin legs, R * vcc / (vcc - V0) to ground and R * vcc / V0 to vcc,
# which add up to R to V0. Each table then passes through zero at its own
# rail. What is left over (ESD diodes, the CTLE input, rsil's curvature)
# goes to the ground clamp below vcc / 2 and to the power clamp above it.
# Both tables run from -vcc to 2 vcc, so no simulator has to extrapolate
# one of them across the other's range.
FIT_MARGIN = 0.25        # volts inside each rail where the ESD diodes are off
TABLE_LOW, TABLE_HIGH, TABLE_STEP = -2.5, 5.0, 0.1


class IbisError(ValueError):
    pass


# CLAMP TABLES

def termination(volts, amps, vcc):
    """(resistance, open-circuit volts) of the straight part of a pin sweep."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    inside = (volts >= FIT_MARGIN) & (volts <= vcc - FIT_MARGIN)
    if inside.sum() < 5:
        raise IbisError(f"the sweep holds {inside.sum()} points between the rails")
    slope, offset = np.polyfit(volts[inside], amps[inside], 1)
    if slope <= 0:
        raise IbisError(f"the sweep's straight part has a slope of {slope:g} A/V")
    return 1 / slope, -offset / slope


def split_clamps(volts, amps, vcc):
    """Ground and power clamp currents, both as functions of the pin voltage."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if len(volts) < 10 or np.any(np.diff(volts) <= 0) or not np.all(np.isfinite(amps)):
        raise IbisError("the pin sweep is short, unordered or not finite")
    resistance, open_volts = termination(volts, amps, vcc)
    if not 0 < open_volts < vcc:
        raise IbisError(f"the termination's centre tap sits at {open_volts:.3f} V, outside the rails")
    ground_leg = resistance * vcc / (vcc - open_volts)
    power_leg = resistance * vcc / open_volts
    rest = amps - (volts - open_volts) / resistance
    low = volts < vcc / 2

    def ground(pin):
        return pin / ground_leg + np.where(pin < vcc / 2, np.interp(pin, volts[low], rest[low]), 0.0)

    def power(pin):
        return (pin - vcc) / power_leg + np.where(pin >= vcc / 2, np.interp(pin, volts[~low], rest[~low]), 0.0)

    return ground, power, resistance, open_volts


def table_volts():
    count = int(round((TABLE_HIGH - TABLE_LOW) / TABLE_STEP)) + 1
    return np.round(np.linspace(TABLE_LOW, TABLE_HIGH, count), 6)


def clamp_tables(corners):
    """{"gnd_clamp": rows, "power_clamp": rows}, each row (volts, typ, min, max).

    corners maps each column to a corner record of the bench. The ground
    clamp's volts are pin volts, the power clamp's vcc less the pin, with
    each column at its own corner's vcc.
    """
    table = table_volts()
    ground_rows, power_rows = [table], [table]
    for column in COLUMNS:
        record = corners[column]
        vcc = record["vcc"]
        ground, power, _, _ = split_clamps(record["sweep_volts"], record["sweep_amps"], vcc)
        span = (min(record["sweep_volts"]), max(record["sweep_volts"]))
        for pin in (table, vcc - table):
            if pin.min() < span[0] - 1e-9 or pin.max() > span[1] + 1e-9:
                raise IbisError(f"the {record['corner']} sweep spans {span[0]} to {span[1]} V, short of the table")
        ground_rows.append(ground(table))
        power_rows.append(power(vcc - table))
    return {"gnd_clamp": np.column_stack(ground_rows), "power_clamp": np.column_stack(power_rows)}


# FILE

def _amps(value):
    return f"{value:.4e}"


def _farads(value):
    return f"{value * 1e15:.1f}fF"


def capacitance_columns(corners):
    """C_comp as typ, min and max, from tt, ff_cold and ss_hot.

    IBIS puts the least C_comp in min and the largest in max, whichever
    corner each came from, unlike the I-V tables. The bench judges the slow
    corners against max and ff_cold against min, so the order is checked.
    """
    typical, fast, slow = (corners[column]["c_comp_f"] for column in ("typ", "max", "min"))
    if not 0 < fast <= typical <= slow:
        raise IbisError(f"C_comp is {fast:g} F at ff_cold, {typical:g} F at tt and {slow:g} F at ss_hot, "
                        "out of the order that the bench's columns assume")
    return typical, fast, slow


def render(corners, command):
    for column in COLUMNS:
        if corners[column]["corner"] != CORNER_OF_COLUMN[column]:
            raise IbisError(f"the {column} column needs the {CORNER_OF_COLUMN[column]} run, "
                            f"not {corners[column]['corner']}")
    tables = clamp_tables(corners)
    typical = corners["typ"]
    rest = typical["vtcm_v"]
    c_typ, c_min, c_max = capacitance_columns(corners)
    resistances = {column: split_clamps(corners[column]["sweep_volts"], corners[column]["sweep_amps"],
                                        corners[column]["vcc"])[2] for column in COLUMNS}
    vcc = [corners[column]["vcc"] for column in COLUMNS]
    temp = [corners[column]["temp"] for column in COLUMNS]

    lines = [
        "[IBIS Ver]      5.0",
        "[Comment Char]  |_char",
        "[File Name]     athwart_rx.ibs",
        "[File Rev]      1.0",
        f"| Generated by {command}",
        "| from the ibis bench at tt, ss_hot and ff_cold. Do not edit by hand.",
        "[Source]",
        *textwrap.wrap(
            "ngspice DC and AC runs of the pad netlist (pad metal, ESD diodes, on-die termination, link and "
            "first CTLE stage) with the kit's models at each corner: typ tt 27 C, min ss_hot 105 C, "
            "max ff_cold -40 C.", WRAP),
        "[Notes]",
        *textwrap.wrap(
            "rxp and rxn are die pads, so the package is left to the chip that carries the lane. Each pin ends "
            "in an rsil resistor to a centre tap that is held at AC by an on-die capacitor and sits at "
            f"{rest / typical['vcc']:.2f} vcc. The termination is in the clamp tables as its Thevenin legs to "
            f"ground and to vcc, for {resistances['typ']:.1f} ohm ({resistances['min']:.1f} min, "
            f"{resistances['max']:.1f} max) to {rest:.3f} V at typ. The tables hold for differential signals. "
            "The tap's own DC path is the bias cell's resistor divider, so a common-mode drive sees far more "
            "than the tables show. C_comp is taken from the pin admittance at 8 GHz under differential drive, "
            "and its min and max are the least and largest figures of the three corners. The decision "
            "threshold is the residual offset after trim at the pads.", WRAP),
        "",
        f"[Component]     {COMPONENT}",
        "[Manufacturer]  athwart-lane",
        "[Package]",
        "| variable  typ       min       max",
        "R_pkg       0         NA        NA",
        "L_pkg       0nH       NA        NA",
        "C_pkg       0pF       NA        NA",
        "",
        "[Pin]  signal_name  model_name",
        f"rxp    rxp          {MODEL}",
        f"rxn    rxn          {MODEL}",
        "vcc    vcc          POWER",
        "gnd    gnd          GND",
        "",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        f"rxp         rxn      {THRESHOLD * 1e3:.0f}mV    0ns         NA          NA",
        "",
        f"[Model]         {MODEL}",
        "Model_type      Input",
        f"Vinl = {rest - THRESHOLD / 2:.3f}V",
        f"Vinh = {rest + THRESHOLD / 2:.3f}V",
        "| variable  typ       min       max",
        f"C_comp      {_farads(c_typ):<10}{_farads(c_min):<10}{_farads(c_max)}",
        "",
        "| variable           typ       min       max",
        f"[Temperature Range] {temp[0]:<10g}{temp[1]:<10g}{temp[2]:g}",
        f"[Voltage Range]     {vcc[0]:<10g}{vcc[1]:<10g}{vcc[2]:g}",
    ]
    for keyword, name in (("gnd_clamp", "[GND Clamp]"), ("power_clamp", "[POWER Clamp]")):
        lines += ["", name, "| voltage   I(typ)        I(min)        I(max)"]
        for volts, *currents in tables[keyword]:
            lines.append(f"{volts:<10.2f}" + "".join(f"{_amps(current):<14}" for current in currents).rstrip())
    lines += [
        "",
        "[Algorithmic Model]",
        f"Executable {EXECUTABLE}",
        "[End Algorithmic Model]",
        "",
        "[End]",
        "",
    ]
    long = [line for line in lines if len(line) > LINE_LIMIT]
    if long:
        raise IbisError(f"a line is longer than {LINE_LIMIT} characters: {long[0]}")
    return "\n".join(lines)


# READING

def read(path):
    """Parse an .ibs file with pyibis-ami and check what this model must hold.

    Returns {"model": pyibisami Model, "c_comp": [typ, min, max],
    "gnd_clamp" and "power_clamp": rows of (volts, [typ, min, max]),
    "algorithmic_model": ...}. Raises IbisError on a missing file, a parse
    failure, a missing keyword or a table row without all three currents.
    """
    from pyibisami.ibis.parser import parse_ibis_file

    path = Path(path)
    if not path.is_file():
        raise IbisError(f"no IBIS file {path}")
    text = path.read_text(errors="replace")
    long = [number for number, line in enumerate(text.split("\n"), start=1) if len(line) > LINE_LIMIT]
    if long:
        raise IbisError(f"{path} line {long[0]} is longer than {LINE_LIMIT} characters")
    message, contents = parse_ibis_file(text)
    if message != "Success!":
        raise IbisError(f"{path}: {message}")

    components = contents.get("components", {})
    if COMPONENT not in components:
        raise IbisError(f"{path} has no [Component] {COMPONENT}")
    pins = components[COMPONENT].pins
    for pin in ("rxp", "rxn"):
        if pins.get(f"{pin}({pin})", (None,))[0] != MODEL:
            raise IbisError(f"{path}: pin {pin} does not use [Model] {MODEL}")
    model = contents.get("models", {}).get(MODEL)
    if model is None:
        raise IbisError(f"{path} has no [Model] {MODEL}")
    if model.mtype != "Input":
        raise IbisError(f"{path}: Model_type is {model.mtype}, not Input")

    values = model._subDict
    c_comp = values.get("c_comp")
    if not isinstance(c_comp, list) or len(c_comp) != 3 or not all(
            isinstance(value, float) and math.isfinite(value) and value > 0 for value in c_comp):
        raise IbisError(f"{path}: C_comp needs typ, min and max figures, found {c_comp}")
    if not c_comp[1] <= c_comp[0] <= c_comp[2]:
        raise IbisError(f"{path}: C_comp typ {c_comp[0]:g} lies outside min {c_comp[1]:g} and max {c_comp[2]:g}")

    result = {"model": model, "c_comp": c_comp}
    for keyword in ("gnd_clamp", "power_clamp", "voltage_range", "algorithmic_model"):
        if keyword not in values:
            raise IbisError(f"{path}: [Model] {MODEL} has no {keyword}")
    for keyword in ("gnd_clamp", "power_clamp"):
        rows = values[keyword]
        for volts, currents in rows:
            if len(currents) != 3 or any(current is None for current in currents):
                raise IbisError(f"{path}: a {keyword} row at {volts:g} V lacks a current column")
        result[keyword] = rows
    if len(values["voltage_range"]) != 3:
        raise IbisError(f"{path}: [Voltage Range] needs typ, min and max")
    executables = model.ami_executables
    if not executables or executables[0].dll != "athwart_rx_x86_64.so" or executables[0].ami != "athwart_rx.ami":
        raise IbisError(f"{path}: the [Algorithmic Model] does not name athwart_rx_x86_64.so and athwart_rx.ami")
    result["voltage_range"] = values["voltage_range"]
    return result


# COMMAND

def load_corner(path):
    path = Path(path)
    if not path.is_file():
        raise IbisError(f"no corner record {path}")
    record = json.loads(path.read_text())
    for key in ("corner", "vcc", "temp", "vtcm_v", "c_comp_f", "sweep_volts", "sweep_amps"):
        if key not in record:
            raise IbisError(f"{path} has no {key}")
    return record


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the pad's IBIS file from the ibis bench's corner records.")
    parser.add_argument("--typ", required=True, help="pad_corner.json of the tt run")
    parser.add_argument("--min", required=True, help="pad_corner.json of the ss_hot run")
    parser.add_argument("--max", required=True, help="pad_corner.json of the ff_cold run")
    parser.add_argument("--out", default=str(IBIS_FILE))
    options = parser.parse_args(arguments)

    corners = {"typ": load_corner(options.typ), "min": load_corner(options.min), "max": load_corner(options.max)}
    text = render(corners, "make ibis (python3 -m ibis.make_ibis)")
    out = Path(options.out)
    out.write_text(text)
    read(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main()
    except IbisError as error:
        sys.exit(f"make_ibis: {error}")
