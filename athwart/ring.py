import re
import sys
from pathlib import Path

import numpy as np

from athwart import loads, ngspice
from athwart.measure import crossings

BANDS = 32
FINE_CODES = 256
FINE_MID = 128

# the transient of one code
STOP = 1.4e-9
STEP = 1e-12
SETTLE = 0.25e-9
LEAST_CYCLES = 4
LEAST_SWING = 0.1
PROBES = ("ckip", "ckin", "ckqp", "ckqn")
# A deck that fails is run again with the shunt, then with the default sparse
# solver, then with both. The HBT self-heating of rx_bias's reference went to
# NaN in one operating point of osc's band runs at ss_hot, and of its drift
# runs at ff_cold under KLU with and without the shunt, where the sparse solver
# had run through.
RETRIES = (("shunt", True, True), ("sparse", False, False), ("sparse_shunt", False, True))
_retried = 0

# A fragment's ring can start from its balanced operating point with a kick
# of about 8 mV. An .ic on its outputs sent every operating point into true
# gmin stepping, about 1.4 s of a 3 s run, and left the ring up to 0.2% off
# the frequency it settles to after 4 ns; the kicked ring starts within 0.03%
# of it. Every operating point needed gmin stepping, so noopiter goes there
# at once.
KICK_START = "ikick rin rip pulse(0 40u 0 5p 5p 20p)\n.option noopiter"

# the lane's ring fragment
FRAGMENT_PROBES = ("rip", "rin", "rqp", "rqn")
BUFFER_INPUT = "12f"     # one clk_buffer input, Nx=1 base
LATCH_CLOCK = "10f"      # one latch clock input, Nx=1 base
DIVIDER_CLOCK = "20f"    # one cml_div2 clock input, two Nx=1 bases

# latch clock inputs of the lane by tail units, on each clock pair
I_CLOCK_LATCHES = {4: 4, 2: 6, 1: 2}   # samplers and slaves, then the edge decimator's latches
Q_CLOCK_LATCHES = {4: 4}               # samplers and slaves
CLOCK_HZ = 8e9


# WAVEFORM MEASURES


def frequency(t, differential, settle=SETTLE, least_cycles=LEAST_CYCLES, least_swing=LEAST_SWING):
    """Oscillation frequency in Hz of a differential clock waveform.

    The rising zero crossings after settle are averaged over whole periods.
    ValueError is raised when fewer than least_cycles whole periods follow
    settle or when the peak-to-peak swing after settle is below least_swing
    volts, so a ring that stops or never starts is never given a frequency.
    """
    t = np.asarray(t, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if t.size != differential.size or t.size < 3:
        raise ValueError("time and waveform differ in length or are too short")
    late = t >= settle
    if not late.any():
        raise ValueError(f"the waveform ends at {t[-1]:g} s, before the settling time {settle:g} s")
    swing = np.ptp(differential[late])
    if swing < least_swing:
        raise ValueError(f"swing {swing:.3f} V after settling is below {least_swing} V: the ring is not running")
    edges = crossings(t, differential, 0.0, 1)
    edges = edges[edges >= settle]
    if edges.size < least_cycles + 1:
        raise ValueError(f"only {max(edges.size - 1, 0)} whole periods after settling, {least_cycles} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def quadrature_lag(t, in_phase, quadrature, settle=SETTLE, least_cycles=LEAST_CYCLES):
    """Degrees by which the quadrature waveform lags the in-phase one (0 to 360)."""
    period = 1.0 / frequency(t, in_phase, settle, least_cycles)
    edges_i = crossings(t, in_phase, 0.0, 1)
    edges_q = crossings(t, quadrature, 0.0, 1)
    edges_i = edges_i[edges_i >= settle]
    edges_q = edges_q[edges_q >= edges_i[0]]
    if edges_q.size == 0:
        raise ValueError("no rising edge of the quadrature waveform after settling")
    return float((edges_q[0] - edges_i[0]) / period * 360.0 % 360.0)


# BAND TABLE


def fine_range(table, band):
    """Fine range in Hz of one band of a table {band: (f at fine 0, f at fine 255)}."""
    low, high = table[band]
    if not high > low:
        raise ValueError(f"band {band}: the fine DAC does not raise the frequency ({low:g} to {high:g} Hz)")
    return high - low


def overlaps(table, window=(7.5e9, 8.5e9)):
    """Overlap of adjacent bands reaching into window, in percent of a fine range.

    table maps band to (f at fine 0, f at fine 255); a higher band is slower.
    For bands b and b + 1 the overlap is f(b + 1, 255) - f(b, 0), taken as a
    share of the larger of their two fine ranges. Returns {b: percent} for
    every pair of which either band reaches into the window. ValueError is
    raised when a pair in the window lacks a band or no band reaches it.
    """
    reaching = [band for band in sorted(table) if table[band][0] <= window[1] and table[band][1] >= window[0]]
    if not reaching:
        raise ValueError(f"no band reaches into {window[0] / 1e9:g} to {window[1] / 1e9:g} GHz")
    pairs = sorted({band for band in reaching if band + 1 < BANDS} | {band - 1 for band in reaching if band > 0})
    result = {}
    for band in pairs:
        if band not in table or band + 1 not in table:
            raise ValueError(f"bands {band} and {band + 1} are both needed in the table")
        span = max(fine_range(table, band), fine_range(table, band + 1))
        result[band] = 100.0 * (table[band + 1][1] - table[band][0]) / span
    return result


def band_steps(table):
    """Step from each band to the next, in percent of the larger fine range.

    table maps band to (f at fine 0, f at fine 255). The step is the mean of
    the drops at the two fine ends, so no mid-scale run is needed. Only bands
    present with their successor count. Returns {band: percent}.
    """
    result = {}
    for band in sorted(table):
        if band + 1 in table:
            span = max(fine_range(table, band), fine_range(table, band + 1))
            drop = 0.5 * (table[band][0] - table[band + 1][0] + table[band][1] - table[band + 1][1])
            result[band] = 100.0 * drop / span
    if not result:
        raise ValueError("no two adjacent bands in the table")
    return result


def fit_bands(single_bits):
    """Period model of the bands from runs at band 0, each single bit and band 31.

    single_bits maps band code to frequency in Hz and must hold 0, 1, 2, 4, 8
    and 16. The period is taken as affine in the five bits (the switched MIM
    capacitance adds), fitted by least squares over every code given. Returns
    (predict, worst) where predict(band) gives Hz and worst is the largest
    relative error of the fit over the codes given.
    """
    needed = [0, 1, 2, 4, 8, 16]
    missing = [code for code in needed if code not in single_bits]
    if missing:
        raise ValueError(f"the band fit needs codes {missing}")
    codes = sorted(single_bits)
    bits = np.array([[(code >> k) & 1 for k in range(5)] for code in codes], dtype=float)
    design = np.hstack([np.ones((len(codes), 1)), bits])
    periods = np.array([1.0 / single_bits[code] for code in codes])
    weights, *_ = np.linalg.lstsq(design, periods, rcond=None)

    def predict(band):
        row = np.array([1.0] + [(band >> k) & 1 for k in range(5)])
        return 1.0 / float(row @ weights)

    worst = max(abs(predict(code) / single_bits[code] - 1.0) for code in codes)
    return predict, worst


# DRIFT AND WINDOW


def drift(frequencies):
    """Spans in Hz of the ring's frequency at held codes over a grid of conditions.

    frequencies maps (temp, vcc, vdd) to Hz and must hold every combination
    of at least two values of each. Returns a dict: total is the span over
    the whole grid, temp the largest span over temperature at one supply
    point, vcc and vdd the largest span over that supply with the other two
    conditions held.
    """
    if not frequencies:
        raise ValueError("no drift runs")
    axes = [sorted({key[axis] for key in frequencies}) for axis in range(3)]
    for name, values in zip(("temperature", "vcc", "vdd"), axes):
        if len(values) < 2:
            raise ValueError(f"the drift grid needs two values of {name}, got {values}")
    grid = [(temp, vcc, vdd) for temp in axes[0] for vcc in axes[1] for vdd in axes[2]]
    missing = [key for key in grid if key not in frequencies]
    if missing:
        raise ValueError(f"the drift grid lacks {missing[0]}")
    values = np.array([frequencies[key] for key in grid], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a drift run gave no positive frequency")

    def span(axis):
        groups = {}
        for key in grid:
            rest = tuple(value for index, value in enumerate(key) if index != axis)
            groups.setdefault(rest, []).append(frequencies[key])
        return max(float(np.ptp(group)) for group in groups.values())

    return dict(total=float(np.ptp(values)), temp=span(0), vcc=span(1), vdd=span(2))


def band_step(table, band):
    """Larger step in Hz from band to either neighbour in table, the mean of both fine ends."""
    steps = []
    for upper, lower in ((band - 1, band), (band, band + 1)):
        if upper in table and lower in table:
            steps.append(0.5 * (table[upper][0] - table[lower][0] + table[upper][1] - table[lower][1]))
    if not steps:
        raise ValueError(f"band {band} has no neighbour in the table")
    return max(steps)


def window(low, high, step, spread, codes=FINE_CODES):
    """Window margin of one band and the central fine-code window that it leaves.

    low and high are the band's frequencies at fine 0 and at the last code,
    step the band step and spread the drift at held codes, all in Hz. A fine
    code inside the window keeps spread of room at both ends of the fine
    range, and some band puts any frequency in it when the margin
    R - S - 2D is not negative. The code is taken as linear in frequency.
    Returns (margin in Hz, first code, last code); the first code exceeds
    the last when the window has negative width.
    """
    if not high > low:
        raise ValueError(f"the fine range runs from {low:g} to {high:g} Hz")
    if step <= 0 or spread < 0:
        raise ValueError(f"band step {step:g} Hz and drift {spread:g} Hz must be positive")
    span = high - low
    first = int(np.ceil((codes - 1) * spread / span - 1e-9))
    last = int(np.floor((codes - 1) * (span - spread) / span + 1e-9))
    return span - step - 2.0 * spread, first, last


# LANE FRAGMENT


def ready(netlist, cell):
    """True when the cell's subcircuit in the netlist holds at least one device."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", netlist)
    if not match:
        raise RuntimeError(f"the netlist has no subcircuit {cell}")
    return any(line.strip().lower().startswith("x") for line in match[1].split("\n"))


def divider_clock():
    """Clock input of cml_div2 from a clk_buffer follower, its outputs on the next divider's wire."""
    return loads.Input("cml_div2 clock, from clk_buffer follower", (
        "xcell inp inn ip in qp qn mp mn ibias vcc 0 cml_div2",
        "xw_ip ip 0 cparasitic c=80f",
        "xw_in in 0 cparasitic c=80f",
    ), "clock_8g")


def clock_inputs():
    """(Input, frequency) of every kind of clock input on the clock buffers' outputs."""
    units = sorted(set(I_CLOCK_LATCHES) | set(Q_CLOCK_LATCHES), reverse=True)
    return [(loads.latch_clock(unit, "clock_8g"), CLOCK_HZ) for unit in units] + [(divider_clock(), CLOCK_HZ)]


def measure_clock_loads(folder, header, netlist):
    """Measured clock input of each kind at the corner: {"latch": {units: F}, "divider": F}, larger side each."""
    measured = loads.Loads(folder, header, netlist, clock_inputs())
    units = sorted(set(I_CLOCK_LATCHES) | set(Q_CLOCK_LATCHES), reverse=True)
    return {"latch": {unit: measured.side(loads.latch_clock(unit, "clock_8g"), CLOCK_HZ) for unit in units},
            "divider": measured.side(divider_clock(), CLOCK_HZ)}


def clock_load_cards(clock_loads):
    """Capacitor cards for the lane's latch and divider clock inputs on cip, cin, cqp and cqn."""
    latch = clock_loads["latch"]
    missing = sorted((set(I_CLOCK_LATCHES) | set(Q_CLOCK_LATCHES)) - set(latch))
    if missing:
        raise ValueError(f"no measured latch clock input of {missing[0]} units")
    in_phase = sum(count * latch[unit] for unit, count in I_CLOCK_LATCHES.items()) + clock_loads["divider"]
    quadrature = sum(count * latch[unit] for unit, count in Q_CLOCK_LATCHES.items())
    return loads.load_cards(("cip", "cin"), in_phase, name="inputs") + loads.load_cards(("cqp", "cqn"), quadrature,
                                                                                         name="inputs")


def fragment(netlist, clock_loads=None):
    """The ring with its fine DAC, detector, bias and the lane's clock loads.

    clock_loads, from measure_clock_loads, replaces the estimated latch and
    divider clock inputs by the measured ones in the lane's numbers.
    """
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
        if clock_loads is not None:
            lines += clock_load_cards(clock_loads)
        else:
            for net in ("cip", "cin", "cqp", "cqn"):
                latches = 5 if net.startswith("ci") else 4
                lines.append(f"xl_{net} {net} 0 cparasitic c={latches * int(LATCH_CLOCK[:-1])}f")
            lines += [f"xk_cip cip 0 cparasitic c={DIVIDER_CLOCK}", f"xk_cin cin 0 cparasitic c={DIVIDER_CLOCK}"]
    else:
        lines += [f"xl_{net} {net} 0 cparasitic c={BUFFER_INPUT}" for net in ("rip", "rin", "rqp", "rqn")]
    return "\n".join(lines)


# SIMULATION


def _bits(code, width):
    return [(code >> k) & 1 for k in range(width)]


def code_sources(band=0, fine=FINE_MID):
    """Netlist lines driving band4..band0 and fine7..fine0 from {vdd}.

    The levels come from the parameters band_0.. and fine_0.. (0 or 1), so a
    control loop can change the code with alterparam.
    """
    if not 0 <= band < BANDS or not 0 <= fine < FINE_CODES:
        raise ValueError(f"band {band} or fine {fine} out of range")
    settings = [f"band_{k}={bit}" for k, bit in enumerate(_bits(band, 5))]
    settings += [f"fine_{k}={bit}" for k, bit in enumerate(_bits(fine, 8))]
    lines = [".param " + " ".join(settings)]
    lines += [f"vband{k} band{k} 0 {{band_{k}*vdd}}" for k in range(5)]
    lines += [f"vfine{k} fine{k} 0 {{fine_{k}*vdd}}" for k in range(8)]
    return lines


def deck(fragment, runs, includes, stop=STOP, step=STEP, probes=PROBES, initial=None):
    """ngspice deck that runs the ring once for each entry of runs.

    fragment is netlist text holding the ring, its fine DAC, its loads and
    its supplies, with the code inputs as top-level nets band4..band0 and
    fine7..fine0 and the ring outputs as the probe nets. The deck drives the
    codes from {vdd} and starts the ring from an initial condition on the
    outputs. Each run is a dict with band, fine and any further .param names
    of the fragment (for example vcc or a detector state), set by alterparam,
    and may give its own stop time and its own temp in degrees C. Run k
    writes ring_k.txt with the I and Q differential voltages.
    initial, where given, replaces the default initial condition with the
    caller's own lines (for a large fragment, .nodeset lines from an
    operating point and an .ic of a few mV on the ring outputs).
    """
    if not runs:
        raise ValueError("no runs")
    names = sorted({key for run in runs for key in run if key not in ("band", "fine", "stop", "temp")})
    for run in runs:
        if not 0 <= run["band"] < BANDS or not 0 <= run["fine"] < FINE_CODES:
            raise ValueError(f"code out of range in {run}")
    ip, in_, qp, qn = probes
    lines = ["* ring frequency runs"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += code_sources()
    lines.append(fragment)
    if initial is None:
        lines.append(f".ic v({ip})={{vcc-0.145}} v({in_})={{vcc-0.155}} v({qp})={{vcc-0.15}} v({qn})={{vcc-0.15}}")
    else:
        lines.append(initial)
    lines.append(ngspice.KLU)
    lines.append(".control")
    for index, run in enumerate(runs):
        settings = {f"band_{k}": bit for k, bit in enumerate(_bits(run["band"], 5))}
        settings.update({f"fine_{k}": bit for k, bit in enumerate(_bits(run["fine"], 8))})
        settings.update({name: run[name] for name in names if name in run})
        lines += [f"alterparam {name}={value}" for name, value in settings.items()]

        # reset brings back the header's .temp, so a run's own temperature follows it
        lines.append("reset")
        if "temp" in run:
            lines.append(f"option temp={run['temp']:g}")
        lines += [f"tran {step:g} {run.get('stop', stop):g} 0 {4 * step:g}",
                  f"let ring_i = v({ip}) - v({in_})", f"let ring_q = v({qp}) - v({qn})",
                  "set wr_singlescale", "set wr_vecnames", f"wrdata ring_{index}.txt ring_i ring_q", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def retries():
    """Failed ring decks run again since the process started, as every bench prints it."""
    return _retried


def count_retry():
    """Count one more retry of a failed deck, for a caller that runs a deck again itself."""
    global _retried
    _retried += 1


def simulate(fragment, runs, folder, includes, name="ring", settle=SETTLE, least_cycles=LEAST_CYCLES, **options):
    """Run the ring for each entry of runs and return the runs with their results.

    Each returned dict adds f_hz, swing_v (peak-to-peak differential of I
    after settling), lag_deg (Q behind I) and temp_c, the temperature that
    the log reports for the run. The deck and its log are left in folder.
    RuntimeError comes from a failed simulation or a run at another
    temperature than its own temp, and ValueError from a ring that does not
    oscillate.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(fragment, runs, includes, **options))
    for index in range(len(runs)):
        (folder / f"ring_{index}.txt").unlink(missing_ok=True)
    text = path.read_text()
    try:
        log = ngspice.run(path, folder / f"{name}.log")
    except RuntimeError as problem:
        # a time-out would only take as long again
        if "longer than" in str(problem):
            raise
        log, failures = None, [str(problem)]
        for suffix, solver, shunt in RETRIES:
            # The failed attempt keeps its deck and log. Only its name goes to the output, because the
            # figures come from the attempt that ran and the bench prints the count as retries.
            print(f"{name}: ngspice failed, see {path.stem}.log; running it again as {name}_{suffix}", file=sys.stderr)
            count_retry()
            changed = text if solver else text.replace(f"{ngspice.KLU}\n", "", 1)
            if shunt:
                changed = changed.replace(".control", f"{ngspice.SHUNT}\n.control", 1)
            path = folder / f"{name}_{suffix}.sp"
            path.write_text(changed)
            for index in range(len(runs)):
                (folder / f"ring_{index}.txt").unlink(missing_ok=True)
            try:
                log = ngspice.run(path, folder / f"{name}_{suffix}.log")
                break
            except RuntimeError as again:
                failures.append(str(again))
        if log is None:
            raise RuntimeError(f"{name}: every retry failed: {failures[-1]}")
    temperatures = analysis_temperatures(log)
    if len(temperatures) != len(runs):
        raise RuntimeError(f"{name}: the log shows {len(temperatures)} analyses for {len(runs)} runs")
    for index, (run, seen) in enumerate(zip(runs, temperatures)):
        if "temp" in run and abs(seen - run["temp"]) > 1e-6:
            raise RuntimeError(f"{name} run {index} asked for {run['temp']:g} C and ran at {seen:g} C")
    results = []
    for index, run in enumerate(runs):
        data = ngspice.read_wrdata(folder / f"ring_{index}.txt", ["ring_i", "ring_q"])
        t = data["time"]
        late = t >= settle
        try:
            f_hz = frequency(t, data["ring_i"], settle, least_cycles)
        except ValueError as problem:
            raise ValueError(f"{name} run {index} {run}: {problem}") from None
        results.append(dict(run, f_hz=f_hz, swing_v=float(np.ptp(data["ring_i"][late])), temp_c=temperatures[index],
                            lag_deg=quadrature_lag(t, data["ring_i"], data["ring_q"], settle, least_cycles)))
    return results


def analysis_temperatures(log):
    """Temperature in degrees C of each analysis that an ngspice log reports, in order."""
    return [float(value) for value in re.findall(rf"(?m)^Doing analysis at TEMP = ({ngspice.NUMBER})", log)]


def frequency_at(fragment, band, fine, folder, includes, probes=PROBES, initial=None, **settings):
    """Ring frequency in Hz at one band and fine code (one transient).

    probes names the ring outputs (I+, I-, Q+, Q-) in the fragment; settings
    are further .param values of the fragment.
    """
    runs = [dict(band=band, fine=fine, **settings)]
    return simulate(fragment, runs, folder, includes, name="ring_one", probes=probes, initial=initial)[0]["f_hz"]


def search(fragment, folder, includes, target=8.0e9, rail_margin=0.1, probes=PROBES, initial=None, **settings):
    """Band and fine codes for target Hz, as the logic searches them.

    A binary search over the 32 bands runs with fine at mid-scale and keeps
    the nearer end of the final bracket, then a binary search of the fine
    code follows. When the fine code ends within rail_margin of a rail the
    search moves one band and repeats the fine search once. Returns
    (band, fine, f_hz, runs) where runs counts the transients used.
    """
    count = 0
    measured = {}

    def at(band, fine):
        nonlocal count
        if (band, fine) not in measured:
            count += 1
            measured[band, fine] = frequency_at(fragment, band, fine, folder, includes, probes, initial=initial, **settings)
        return measured[band, fine]

    # bands, higher code slower
    low, high = 0, BANDS - 1
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle, FINE_MID) > target:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda code: abs(at(code, FINE_MID) - target))

    def fine_search(band):
        low, high = 0, FINE_CODES - 1
        while high - low > 1:
            middle = (low + high) // 2
            if at(band, middle) < target:
                low = middle
            else:
                high = middle
        return min((low, high), key=lambda code: abs(at(band, code) - target))

    fine = fine_search(band)
    edge = rail_margin * FINE_CODES
    if fine < edge and band > 0:
        band -= 1
        fine = fine_search(band)
    elif fine > FINE_CODES - 1 - edge and band < BANDS - 1:
        band += 1
        fine = fine_search(band)
    return band, fine, measured[band, fine], count


def proportional_step(fragment, band, fine, folder, includes, state="pd_state", probes=PROBES, **settings):
    """Ring frequency change in Hz for the full proportional step.

    The fragment sets its detector from the parameter named by state: +1
    sinks the whole detector current from ipp (clock late), -1 from ipn and
    0 holds the detector balanced. Returns (f_late - f_balanced,
    f_early - f_balanced, f_balanced).
    """
    runs = [dict(band=band, fine=fine, **{state: value}, **settings) for value in (0, 1, -1)]
    balanced, late, early = (run["f_hz"] for run in simulate(fragment, runs, folder, includes, name="ring_step",
                                                                 probes=probes))
    return late - balanced, early - balanced, balanced
