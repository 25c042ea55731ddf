import pathlib
import sys

import numpy as np
from scipy.optimize import brentq, nnls

# TARGET
Z0 = 50.0
LOSS_DB = 14.0  # differential insertion loss at LOSS_FREQ
LOSS_FREQ = 8e9
SKIN_SHARE = 0.35  # part of LOSS_DB given by the skin branches alone
DC_OHMS = 2.5  # a leg

# LADDER
SECTIONS = 5
LADDER_DELAY = 20e-12  # kept short because the T line carries the bulk delay
BULK_DELAY = 1e-9
CORNERS = np.geomspace(30e6, 30e9, 5)  # branch corner frequencies
FIT_BAND = (10e6, 40e9)

DECK = pathlib.Path(__file__).resolve().parent / "trace.sp"


def unit_branches():
    """Branch values of the unit skin and dielectric networks.

    Each skin branch is a resistor r in parallel with r / (2 pi fc), and its
    sum approximates (1 + j) sqrt(f / 1 GHz) ohm. Each dielectric branch is a
    conductance g in series with g / (2 pi fc), and its sum approximates a
    conductance of f / 1 GHz siemens.
    """
    f = np.geomspace(*FIT_BAND, 400)
    s = 1j * f[:, None] / CORNERS[None, :]
    shape = s / (1 + s)

    skin = (1 + 1j) * np.sqrt(f / 1e9)
    weighted = shape / np.abs(skin)[:, None]
    matrix = np.vstack([weighted.real, weighted.imag])
    target = np.concatenate([(skin / np.abs(skin)).real, (skin / np.abs(skin)).imag])
    skin_r, _ = nnls(matrix, target)

    conductance = f / 1e9
    dielectric_g, _ = nnls((shape / conductance[:, None]).real, np.ones_like(f))
    return skin_r, dielectric_g


def series_impedance(f, skin_scale, skin_r):
    """Series impedance of the whole ladder, one leg."""
    s = 1j * f[:, None] / CORNERS[None, :]
    skin = skin_scale * (skin_r[None, :] * s / (1 + s)).sum(axis=1)
    return DC_OHMS + skin + 2j * np.pi * f * Z0 * LADDER_DELAY


def shunt_admittance(f, dielectric_scale, dielectric_g):
    """Shunt admittance of the whole ladder, one leg."""
    s = 1j * f[:, None] / CORNERS[None, :]
    dielectric = dielectric_scale * (dielectric_g[None, :] * s / (1 + s)).sum(axis=1)
    return dielectric + 2j * np.pi * f * LADDER_DELAY / Z0


def ladder_s(f, skin_scale, dielectric_scale, branches):
    """S21 and S11 of one leg of the ladder in 50 ohm, without the bulk delay."""
    skin_r, dielectric_g = branches
    z = series_impedance(f, skin_scale, skin_r) / SECTIONS
    y = shunt_admittance(f, dielectric_scale, dielectric_g) / SECTIONS
    one = np.ones_like(z)
    zero = np.zeros_like(z)

    def series(value):
        return np.array([[one, value], [zero, one]])

    def shunt(value):
        return np.array([[one, zero], [value, one]])

    chain = series(z / 2)
    for section in range(SECTIONS):
        chain = np.einsum("ijf,jkf->ikf", chain, shunt(y))
        chain = np.einsum("ijf,jkf->ikf", chain, series(z / 2 if section == SECTIONS - 1 else z))
    a, b, c, d = chain[0, 0], chain[0, 1], chain[1, 0], chain[1, 1]
    denominator = a + b / Z0 + c * Z0 + d
    return 2 / denominator, (a + b / Z0 - c * Z0 - d) / denominator


def loss_db(f, skin_scale, dielectric_scale, branches):
    s21, _ = ladder_s(np.atleast_1d(f), skin_scale, dielectric_scale, branches)
    return -20 * np.log10(np.abs(s21))


def fit():
    """Scale the skin branches to their share, then the dielectric to the total."""
    branches = unit_branches()
    skin_scale = brentq(
        lambda k: loss_db(LOSS_FREQ, k, 0.0, branches)[0] - SKIN_SHARE * LOSS_DB, 1e-3, 1e3)
    dielectric_scale = brentq(
        lambda k: loss_db(LOSS_FREQ, skin_scale, k, branches)[0] - LOSS_DB, 0.0, 1.0)
    return skin_scale, dielectric_scale, branches


def section_lines(leg, skin_scale, dielectric_scale, branches, bulk_delay=BULK_DELAY):
    """Netlist lines of one leg: ladder into the bulk-delay T line."""
    skin_r, dielectric_g = branches
    inductance = Z0 * LADDER_DELAY / SECTIONS
    capacitance = LADDER_DELAY / Z0 / SECTIONS
    lines = []

    def series(name, start, end, fraction):
        node = f"{name}_0"
        lines.append(f"r{name}_dc {start} {node} {DC_OHMS * fraction / SECTIONS:.6g}")
        previous = node
        node = f"{name}_1"
        lines.append(f"l{name}_ext {previous} {node} {inductance * fraction:.6g}")
        for k, (r, fc) in enumerate(zip(skin_r, CORNERS)):
            resistance = skin_scale * r * fraction / SECTIONS
            if resistance == 0:
                continue
            previous = node
            node = end if k == len(skin_r) - 1 else f"{name}_{k + 2}"
            lines.append(f"r{name}_sk{k} {previous} {node} {resistance:.6g}")
            lines.append(f"l{name}_sk{k} {previous} {node} {resistance / (2 * np.pi * fc):.6g}")

    def shunt(name, node):
        lines.append(f"c{name}_ext {node} 0 {capacitance:.6g}")
        for k, (g, fc) in enumerate(zip(dielectric_g, CORNERS)):
            conductance = dielectric_scale * g / SECTIONS
            if conductance == 0:
                continue
            lines.append(f"r{name}_di{k} {node} {name}_d{k} {1 / conductance:.6g}")
            lines.append(f"c{name}_di{k} {name}_d{k} 0 {conductance / (2 * np.pi * fc):.6g}")

    start = f"in{leg}"
    for section in range(SECTIONS + 1):
        fraction = 0.5 if section in (0, SECTIONS) else 1.0
        end = f"{leg}{section}" if section < SECTIONS else f"{leg}_ladder"
        series(f"{leg}s{section}", start, end, fraction)
        if section < SECTIONS:
            shunt(f"{leg}p{section}", end)
        start = end
    lines.append(f"t{leg}_bulk {leg}_ladder 0 out{leg} 0 z0={Z0:g} td={bulk_delay:g} rel=10")
    return lines


def write_deck(skin_scale, dielectric_scale, branches, path=DECK, bulk_delay=BULK_DELAY):
    body = [".subckt trace inp inn outp outn",
            "* Generated by channel/fit_trace.py from its loss target, not edited by hand.",
            ""]
    for leg in ("p", "n"):
        body.append(f"* LEG {leg.upper()}")
        body.extend(section_lines(leg, skin_scale, dielectric_scale, branches, bulk_delay))
        body.append("")
    body.append(".ends trace")
    pathlib.Path(path).write_text("\n".join(body) + "\n")


def main():
    skin_scale, dielectric_scale, branches = fit()
    write_deck(skin_scale, dielectric_scale, branches)

    f = np.array([1.0, 4e9, 8e9, 16e9])
    loss = loss_db(f, skin_scale, dielectric_scale, branches)
    sweep = np.geomspace(10e6, 20e9, 400)
    _, s11 = ladder_s(sweep, skin_scale, dielectric_scale, branches)
    print(f"skin scale {skin_scale:.5g} ohm at 1 GHz, dielectric scale {dielectric_scale:.5g} S at 1 GHz")
    print("loss dB at DC, 4, 8, 16 GHz:", " ".join(f"{value:.3f}" for value in loss))
    print(f"worst S11 to 20 GHz {20 * np.log10(np.abs(s11).max()):.1f} dB")
    print(f"wrote {DECK}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
