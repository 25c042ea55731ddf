import os
import re
import resource
import sys
import time
from pathlib import Path

from athwart import ngspice, ring

HBT_VCE_MAX = 1.6
MOS_MAX = 1.32
LIMIT_CELLS = {"xring": "ring_osc", "xdac": "ring_dac", "xpd": "bbpd"}
LIMIT_CORNERS = ("ff_cold", "ss_hot")
WINDOW = (7.5e9, 8.5e9)
TARGET = 8.0e9
FIT_BANDS = (0, 1, 2, 4, 8, 16, 31)
VCC_STEP = 0.05          # supply pushing is taken over +-50 mV
WINDOW_PASSES = 3
FIT_STOP = 1.3e-9        # down to 4.5 GHz at ss_hot
NEAR_STOP = 0.9e-9       # six periods at 8 GHz
PERIODS = 5.5            # after settling, for a band whose frequency the fit gives
PROBES = ("rip", "rin", "rqp", "rqn")

# clock loads where a block is still a stub
BUFFER_INPUT = "12f"     # one clk_buffer input, Nx=1 base
LATCH_CLOCK = "10f"      # one latch clock input, Nx=1 base
DIVIDER_CLOCK = "20f"    # one cml_div2 clock input, two Nx=1 bases


class Corner:
    """The run's conditions, as signoff sets them."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VCC")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"osc: {', '.join(missing)} not set; run it through signoff sim")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vcc = float(os.environ["SIGNOFF_VCC"])
        self.includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if not netlist.is_file():
            raise SystemExit(f"osc: no netlist {netlist}")
        self.netlist = netlist.read_text(errors="replace")


def ready(netlist, cell):
    """True when the cell's subcircuit in the netlist holds at least one device."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", netlist)
    if not match:
        raise SystemExit(f"osc: the netlist has no subcircuit {cell}")
    return any(line.strip().lower().startswith("x") for line in match[1].split("\n"))


def fragment(netlist):
    """The ring with its fine DAC, detector, bias and the lane's clock loads."""
    lines = [
        ".param pd_state=0",
        "vcc vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vring_cc vcc vcc_ring 0",
        "vdac_dd vdd vdd_dac 0",
        "vpd_cc vcc vcc_pd 0",
        "xbias ibias vtcm vcc vdd 0 rx_bias",
        "xring rip rin rqp rqn band4 band3 band2 band1 band0 tune ipp ipn vcc_ring vdd 0 ring_osc",
        "xdac fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 tune ibias vdd_dac 0 ring_dac",
        "xpd d0p d0n e0p e0n d1p d1n e1p e1n ipp ipn ibias vcc_pd 0 bbpd",
        "xw_rip rip 0 cparasitic c=8f",
        "xw_rin rin 0 cparasitic c=8f",
        "xw_rqp rqp 0 cparasitic c=8f",
        "xw_rqn rqn 0 cparasitic c=8f",
        "xw_tune tune 0 cparasitic c=8f",
        "xw_ipp ipp 0 cparasitic c=8f",
        "xw_ipn ipn 0 cparasitic c=8f",
    ]

    # DETECTOR STATE
    # pd_state +1 is a late clock (D0 = 0, E0 = 1, D1 = 1, E1 = 0), -1 early, 0 no transition.
    # The levels hang from vcc so that they follow it through the supply ramp.
    lines += [
        "vd0p vcc d0p 0.3",
        "vd0n vcc d0n 0",
        "vd1p vcc d1p {0.3-0.3*abs(pd_state)}",
        "vd1n vcc d1n {0.3*abs(pd_state)}",
        "ve0p vcc e0p {0.3-0.3*max(pd_state,0)}",
        "ve0n vcc e0n {0.3*max(pd_state,0)}",
        "ve1p vcc e1p {0.3-0.3*max(-pd_state,0)}",
        "ve1n vcc e1n {0.3*max(-pd_state,0)}",
    ]

    # CLOCK BUFFERS AND THEIR LOADS
    if ready(netlist, "clk_buffer"):
        lines += ["xbuf_i rip rin cip cin ibias vcc 0 clk_buffer",
                  "xbuf_q rqp rqn cqp cqn ibias vcc 0 clk_buffer",
                  "xw_cip cip 0 cparasitic c=22f", "xw_cin cin 0 cparasitic c=22f",
                  "xw_cqp cqp 0 cparasitic c=15f", "xw_cqn cqn 0 cparasitic c=15f"]
        # The latch and divider clock inputs sit behind the buffers and barely move
        # the ring, so they stay estimates to keep the bench within its CPU time.
        for net in ("cip", "cin", "cqp", "cqn"):
            latches = 5 if net.startswith("ci") else 4
            lines.append(f"xl_{net} {net} 0 cparasitic c={latches * int(LATCH_CLOCK[:-1])}f")
        lines += [f"xk_cip cip 0 cparasitic c={DIVIDER_CLOCK}", f"xk_cin cin 0 cparasitic c={DIVIDER_CLOCK}"]
    else:
        lines += [f"xl_{net} {net} 0 cparasitic c={BUFFER_INPUT}" for net in ("rip", "rin", "rqp", "rqn")]
    return "\n".join(lines)


def subckt(netlist, cell):
    """(ports, device lines) of one subcircuit, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)$(.*?)^\.ends", netlist)
    if not match:
        raise SystemExit(f"osc: the netlist has no subcircuit {cell}")
    ports = [word for word in match[1].split() if "=" not in word]
    lines = []
    for line in match[2].split("\n"):
        line = line.split(" $ ")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return ports, lines


def limit_pairs(netlist, instances):
    """Terminal pairs to watch: [(device, node a, node b, limit)].

    An npn13G2 gives its collector against its emitter (at most 1.6 V); an
    sg13_lv MOS gives every pair of its four terminals (at most 1.32 V either
    way, so both orders are listed). instances maps an instance name of the
    fragment to (cell, {port: net}); nodes come back as ngspice node names.
    """
    pairs = []
    for instance, (cell, nets) in instances.items():
        ports, lines = subckt(netlist, cell)

        def node(name):
            if name in nets:
                return nets[name]
            if name not in ports:
                return f"{instance}.{name}"
            raise SystemExit(f"osc: port {name} of {cell} has no net")

        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            if words[-1] == "npn13G2":
                collector, _, emitter = words[1:4]
                pairs.append((f"{instance}.{words[0]}", node(collector), node(emitter), HBT_VCE_MAX))
            elif words[-1].startswith("sg13_lv_"):
                terminals = [node(name) for name in words[1:5]]
                for a in range(4):
                    for b in range(4):
                        if a != b and terminals[a] != terminals[b]:
                            pairs.append((f"{instance}.{words[0]}", terminals[a], terminals[b], MOS_MAX))
    if not pairs:
        raise SystemExit("osc: no device found to check")
    return pairs


def instances_of(text, netlist):
    """{instance: (cell, {port: net})} for the fragment's instances of LIMIT_CELLS."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] in LIMIT_CELLS:
            cell = LIMIT_CELLS[words[0]]
            ports, _ = subckt(netlist, cell)
            if words[-1] != cell or len(words) - 2 != len(ports):
                raise SystemExit(f"osc: instance {words[0]} does not match the ports of {cell}")
            found[words[0]] = (cell, dict(zip(ports, words[1:-1])))
    if set(found) != set(LIMIT_CELLS):
        raise SystemExit(f"osc: the fragment lacks {sorted(set(LIMIT_CELLS) - set(found))}")
    return found


def device_limits(corner, text):
    """Worst terminal voltages of the ring, DAC and detector devices.

    Three transients: the fastest code and the slowest code from the initial
    condition, and a vcc ramp in 1 ns at mid codes. The ramp starts at 0.6 V,
    below every junction's turn-on, because from 0 V the HBT model fails its
    first time point. Returns
    (worst Vce in V, its device, worst MOS terminal pair in V, its device).
    """
    pairs = limit_pairs(corner.netlist, instances_of(text, corner.netlist))
    nodes = sorted({node for _, a, b, _ in pairs for node in (a, b) if node != "0"})
    ramp = text.replace("vcc vcc 0 {vcc}", "vcc vcc 0 pwl(0 0.6 1n {vcc})")
    if ramp == text:
        raise SystemExit("osc: the fragment has no vcc source to ramp")
    cases = [(0, ring.FINE_CODES - 1, text, True), (ring.BANDS - 1, 0, text, True), (16, ring.FINE_MID, ramp, False)]
    worst = {HBT_VCE_MAX: (-1e9, ""), MOS_MAX: (-1e9, "")}
    for index, (band, fine, body, start) in enumerate(cases):
        deck = corner.folder / f"osc_limits{index}.sp"
        lines = ["* oscillator device limits"] + [f".include {Path(path).resolve()}" for path in corner.includes]
        lines += ring.code_sources(band, fine) + [body]
        if start:
            lines.append(".ic v(rip)={vcc-0.145} v(rin)={vcc-0.155} v(rqp)={vcc-0.15} v(rqn)={vcc-0.15}")
        lines += [".control", "tran 1p 1.5n 0 4p" if start else "tran 2p 1.5n", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata osc_limits{index}.txt " + " ".join(f"v({node})" for node in nodes), ".endc", ".end", ""]
        deck.write_text("\n".join(lines))
        (corner.folder / f"osc_limits{index}.txt").unlink(missing_ok=True)
        ngspice.run(deck, corner.folder / f"osc_limits{index}.log")
        data = ngspice.read_wrdata(corner.folder / f"osc_limits{index}.txt", [f"v({node})" for node in nodes])
        volts = {node: data[f"v({node})"] for node in nodes}
        for device, a, b, limit in pairs:
            across = (volts[a] if a != "0" else 0.0) - (volts[b] if b != "0" else 0.0)
            peak = float(max(across))
            if peak > worst[limit][0]:
                worst[limit] = (peak, f"{device} {a} to {b}")
    return worst[HBT_VCE_MAX] + worst[MOS_MAX]


def supply_currents(corner, text):
    """Operating point currents of each block in mA at band 16, mid fine."""
    deck = corner.folder / "osc_supply.sp"
    body = ["* oscillator supply currents"] + [f".include {Path(path).resolve()}" for path in corner.includes]
    body += ring.code_sources(16, ring.FINE_MID) + [text]
    body += [".control", "op",
             "print i(vring_cc)", "print i(vdac_dd)", "print i(vpd_cc)",
             ".endc", ".end", ""]
    deck.write_text("\n".join(body))
    log = ngspice.run(deck, corner.folder / "osc_supply.log")
    values = {}
    for name in ("i(vring_cc)", "i(vdac_dd)", "i(vpd_cc)"):
        match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*({ngspice.NUMBER})", log)
        if not match:
            raise RuntimeError(f"osc: the operating point printed no {name}")
        values[name] = float(match[1]) * 1e3
    return values["i(vring_cc)"], values["i(vdac_dd)"], values["i(vpd_cc)"]


def band_ends(corner, text, bands, table, name, stops):
    """Add the fine-end frequencies of bands to table (one deck for all)."""
    runs = [dict(band=band, fine=fine, stop=stops[band]) for band in bands for fine in (0, ring.FINE_CODES - 1)]
    results = ring.simulate(text, runs, corner.folder, corner.includes, name=name, probes=PROBES)
    for band in bands:
        low, high = (run["f_hz"] for run in results if run["band"] == band)
        table[band] = (low, high)
    return results


def main():
    start = time.process_time()
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    text = fragment(corner.netlist)
    simulated = {}

    # BAND MODEL
    # The period is affine in the switched capacitance, so band 0, each single
    # bit and band 31 give the whole table; bands near 8 GHz are then simulated.
    band_ends(corner, text, FIT_BANDS, simulated, "osc_fit", {band: FIT_STOP for band in FIT_BANDS})
    model = {}
    worst_fit = 0.0
    for end in (0, 1):
        predict, worst = ring.fit_bands({band: simulated[band][end] for band in FIT_BANDS})
        worst_fit = max(worst_fit, worst)
        for band in range(ring.BANDS):
            model.setdefault(band, [0.0, 0.0])[end] = predict(band)

    # BANDS NEAR 8 GHZ
    for attempt in range(WINDOW_PASSES):
        table = {band: tuple(model[band]) for band in model}
        table.update(simulated)
        pairs = ring.overlaps(table, WINDOW)
        wanted = sorted({band for pair in pairs for band in (pair, pair + 1)} - set(simulated))
        if not wanted:
            break
        stops = {band: ring.SETTLE + PERIODS / table[band][0] for band in wanted}
        band_ends(corner, text, wanted, simulated, f"osc_window{attempt}", stops)
    else:
        raise RuntimeError("osc: the bands near 8 GHz kept moving between passes")
    table = {band: tuple(model[band]) for band in model}
    table.update(simulated)
    pairs = ring.overlaps(table, WINDOW)
    steps = ring.band_steps(table)
    spans = {band: 100.0 * ring.fine_range(table, band) / (0.5 * sum(table[band])) for band in table}

    # CODES FOR 8 GHZ
    holding = [band for band in simulated if simulated[band][0] <= TARGET <= simulated[band][1]]
    if not holding:
        raise RuntimeError("osc: no simulated band holds 8 GHz")
    band = min(holding, key=lambda code: abs(TARGET - 0.5 * sum(simulated[code])))
    low, high = simulated[band]
    fine = min(ring.FINE_CODES - 1, max(0, round((TARGET - low) / (high - low) * (ring.FINE_CODES - 1))))
    settings = [{}, dict(pd_state=1), dict(pd_state=-1), dict(vcc=corner.vcc - VCC_STEP), dict(vcc=corner.vcc + VCC_STEP)]
    runs = [dict(band=band, fine=fine, stop=NEAR_STOP, **setting) for setting in settings]
    nominal, late, early, below, above = ring.simulate(text, runs, corner.folder, corner.includes, name="osc_codes",
                                                         probes=PROBES)
    kvcc = (above["f_hz"] - below["f_hz"]) / (2 * VCC_STEP) / 1e6

    ring_ma, dac_ma, pd_ma = supply_currents(corner, text)
    limits = device_limits(corner, text) if corner.name in LIMIT_CORNERS else None

    # FIGURES
    figures = {
        "fmin_ghz": table[ring.BANDS - 1][0] / 1e9,
        "fmax_ghz": table[0][1] / 1e9,
        "overlap_min_pct": min(pairs.values()),
        "kvcc_mhz_per_v": kvcc,
        "band_step_max_pct": max(steps.values()),
        "fine_range_min_pct": min(spans.values()),
        "band_fit_error_pct": 100.0 * worst_fit,
        "code_band": band,
        "code_fine": fine,
        "f_codes_ghz": nominal["f_hz"] / 1e9,
        "pd_step_late_mhz": (late["f_hz"] - nominal["f_hz"]) / 1e6,
        "pd_step_early_mhz": (early["f_hz"] - nominal["f_hz"]) / 1e6,
        "quadrature_lag_deg": nominal["lag_deg"],
        "ring_swing_mvppd": nominal["swing_v"] * 1e3,
        "ring_vcc_ma": ring_ma,
        "dac_vdd_ma": dac_ma,
        "bbpd_vcc_ma": pd_ma,
    }
    if limits:
        figures["hbt_vce_max_v"], figures["mos_terminal_max_v"] = limits[0], limits[2]
    print(f"osc at {corner.name}, schematic; bands {', '.join(map(str, sorted(simulated)))} simulated, "
          f"the others from the period fit")
    print("band  fine 0 GHz  fine 255 GHz  fine range %  step to next %  source")
    for code in range(ring.BANDS):
        step = f"{steps[code]:14.1f}" if code in steps else " " * 14
        source = "simulated" if code in simulated else "fitted"
        print(f"{code:4d}  {table[code][0] / 1e9:10.3f}  {table[code][1] / 1e9:12.3f}  {spans[code]:12.2f}  {step}  {source}")
    if limits:
        print(f"highest collector to emitter {limits[0]:.3f} V on {limits[1]}")
        print(f"highest MOS terminal pair {limits[2]:.3f} V on {limits[3]}")
    else:
        print(f"device limits are checked at {' and '.join(LIMIT_CORNERS)} only")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as problem:
        print(f"osc: {problem}", file=sys.stderr)
        sys.exit(1)
