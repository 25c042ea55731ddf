import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from athwart import limits, ngspice
from ibis import make_ibis

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 8e9
SWEEP_LOW, SWEEP_HIGH, SWEEP_STEP = -2.75, 5.5, 0.01   # -vcc to 2 vcc of the table at every corner's vcc
RECORD = "pad_corner.json"

# C_comp of the slow corners sits in max and that of ff_cold in min (the
# generator checks the order), and ss_cold shares ss_hot's process and
# capacitor corners, so it is judged against the same column.
COLUMN = {"tt": "typ", "ss_hot": "max", "ss_cold": "max", "ff_cold": "min"}


class Corner:
    """The run's conditions, as signoff sets them."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_VCC", "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"ibis: {', '.join(missing)} not set; run it through signoff sim")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise SystemExit(f"ibis: no file {path}")


# MEASUREMENT

def capacitance(frequency, current, voltage):
    """Capacitance of a pin from its admittance, Im(I / V) / (2 pi f).

    current flows into the pin and voltage is the pin's, both complex. A
    resistive termination adds only to the real part, so it drops out.
    """
    current, voltage = complex(current), complex(voltage)
    if not (frequency > 0 and abs(voltage) > 0 and math.isfinite(abs(current))):
        raise ValueError(f"no admittance from {current} A and {voltage} V at {frequency} Hz")
    return (current / voltage).imag / (2 * math.pi * frequency)


def error_pct(model, simulated):
    if not simulated > 0:
        raise ValueError(f"simulated capacitance of {simulated} F")
    return abs(model - simulated) / simulated * 100


# DECKS

def circuit(corner):
    """Bias, pad and the first CTLE stage loaded by the second, as in the lane."""
    return "\n".join([
        f'.include "{corner.header}"', f'.include "{corner.netlist}"',
        "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}",
        "xbias ibias vtcm vcc vdd 0 rx_bias",
        "xpad padp padn inp inn vtcm vcc 0 rx_pad",
        "xctle1 inp inn c1p c1n ibias vcc 0 ctle_stage",
        "xctle2 c1p c1n c2p c2n ibias vcc 0 ctle_stage lsil=13u lppd=3.2u wce=16u lload=3.6u",
        ""])


def admittance_deck(corner):
    """Pads at rest, then a differential AC drive at 8 GHz.

    8 GHz is the Nyquist frequency of the lane, where the return loss is
    judged and the pad's load costs the eye most. The ESD junctions and the
    rsil bodies are not lumped, so their capacitance moves with frequency.
    Each pad is driven against the centre tap, in antiphase, so the tap
    stays still and every pin sees what a differential channel sees.
    """
    return "\n".join([
        "ibis_pad: pin admittance under differential drive",
        circuit(corner),
        "vsp padp vtcm dc 0 ac 1",
        "vsn padn vtcm dc 0 ac 1 180",
        ".control",
        "set num_threads=1",
        "op",
        "let vtcm_rest = v(vtcm)",
        'echo "vtcm_v = $&vtcm_rest"',
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let ipin = -i(vsp)",
        "let ipin_re = real(ipin)", "let ipin_im = imag(ipin)",
        "let vpin_re = real(v(padp))", "let vpin_im = imag(v(padp))",
        'echo "ipin_re = $&ipin_re"', 'echo "ipin_im = $&ipin_im"',
        'echo "vpin_re = $&vpin_re"', 'echo "vpin_im = $&vpin_im"',
        ".endc",
        ".end", ""])


def sweep_deck(corner, vtcm):
    """DC sweep of padp with the centre tap held at its rest voltage.

    The rx_bias divider alone would let the tap follow the swept pin, and
    a differential signal never moves it.
    """
    return "\n".join([
        "ibis_pad: pin sweep for the clamp tables",
        circuit(corner),
        f"vhold vtcm 0 dc {vtcm:.6f}",
        "vpin padp 0 dc 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vpin {SWEEP_LOW} {SWEEP_HIGH} {SWEEP_STEP}",
        "let ipin = -i(vpin)",
        "wrdata sweep.txt ipin",
        ".endc",
        ".end", ""])


def simulate(corner):
    """{vtcm_v, c_comp_f, sweep_volts, sweep_amps} of the corner."""
    folder = corner.folder
    deck = folder / "admittance.sp"
    deck.write_text(admittance_deck(corner))
    text = ngspice.run(deck, folder / "admittance.log", minutes=5,
                       measures=("vtcm_v", "ipin_re", "ipin_im", "vpin_re", "vpin_im"))
    found = ngspice.measured(text)
    current = complex(found["ipin_re"], found["ipin_im"])
    voltage = complex(found["vpin_re"], found["vpin_im"])
    c_comp = capacitance(FREQUENCY, current, voltage)

    deck = folder / "sweep.sp"
    deck.write_text(sweep_deck(corner, found["vtcm_v"]))
    (folder / "sweep.txt").unlink(missing_ok=True)
    ngspice.run(deck, folder / "sweep.log", minutes=5)
    table = ngspice.read_wrdata(folder / "sweep.txt", ["ipin"])
    volts = next(iter(table.values()))
    expected = int(round((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP)) + 1
    if len(volts) != expected:
        raise RuntimeError(f"the pin sweep gave {len(volts)} points, not {expected}")
    return {"vtcm_v": found["vtcm_v"], "c_comp_f": c_comp,
            "sweep_volts": [round(float(value), 6) for value in volts],
            "sweep_amps": [float(value) for value in table["ipin"]]}


def main():
    start = time.process_time()
    corner = Corner()

    # DEVICE LIMITS AT REST
    violations = limits.check(circuit(corner), corner.folder / "limits", "vvcc", "vvdd")
    print(f"limit_violations = {len(violations)}")
    for stress in violations[:5]:
        print(f"  {stress}")

    # SIMULATION
    record = {"corner": corner.name, "vcc": corner.vcc, "temp": corner.temp, **simulate(corner)}
    (corner.folder / RECORD).write_text(json.dumps(record))
    resistance, open_volts = make_ibis.termination(record["sweep_volts"], record["sweep_amps"], corner.vcc)
    print(f"vtcm_v = {record['vtcm_v']:.4f}")
    print(f"termination_ohm = {resistance:.2f}")
    print(f"c_sim_ff = {record['c_comp_f'] * 1e15:.2f}")

    # IBIS FILE
    column = COLUMN.get(corner.name)
    if column is None:
        raise SystemExit(f"ibis: no C_comp column for corner {corner.name}")
    try:
        model = make_ibis.read(make_ibis.IBIS_FILE)
    except make_ibis.IbisError as error:
        print(f"ibis: {error}", file=sys.stderr)
        sys.exit(1)
    c_model = model["c_comp"][("typ", "min", "max").index(column)]
    print(f"c_ibis_ff = {c_model * 1e15:.2f}")
    print(f"C_comp column for {corner.name}: {column}")
    print(f"ccomp_error_pct = {error_pct(c_model, record['c_comp_f']):.2f}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
