import math
import re
import sys
from pathlib import Path

import numpy as np

from athwart import codes, driver, measure, ngspice, ring

ROOT = Path(__file__).resolve().parent.parent
UI = driver.UI
DAC_CODES = 64

# FRONT END RUNS
NOOPITER = ".options noopiter"
SWEEP_SOURCE_V = np.concatenate([-np.geomspace(1.6, 0.002, 24), [0.0], np.geomspace(0.002, 1.6, 24)])
PULSE_IDLE_BITS = 8      # even, to keep the samplers' clock phase; the trace's 1 ns delay adds 16 more
PULSE_BITS = 160
PULSE_SEED = 0x5A5A5
PULSE_STEP = 1e-12
PULSE_MAX_STEP = 4e-12    # as the lane runs
CLOCK_LOW, CLOCK_HIGH = 1.25, 1.55   # bench clock of the sampler loads at the latches' clock level

# RING RUNS
RING_PROBES = ("cip", "cin", "cqp", "cqn")
RING_CORE = ("lane_clock_rip", "lane_clock_rin", "lane_clock_rqp", "lane_clock_rqn")
CLOCK_PORTS = ("cip", "cin", "cqp", "cqn", "band4", "band3", "band2", "band1", "band0", "fine7", "fine6", "fine5",
               "fine4", "fine3", "fine2", "fine1", "fine0", "ipp", "ipn", "ibias")
KICK = "PULSE(0 20u 0 2p 2p 10p 1)"   # about 4 mV across the ring's I outputs
RING_SETTLE = 0.2e-9     # the ring reaches full swing within one period of its kick
RING_CYCLES = 2          # whole periods timed on each of the four crossings
STOP_MARGIN = 1.03       # on an estimated period, which errs long or within 1%
FIRST_GUESS_HZ = 7e9     # below band 0 at fine 0 at every corner
BAND_SLOWING = 0.03      # a band code of one slows the period by less than this share
STEP_PERIODS = 5         # five rising edges after the osc bench's settling time
STEP_MARGIN = 1.1        # the osc bench's fragment runs up to 4% off the lane's ring
FIT_BANDS = (0, 1, 2, 4, 8, 16)
FINE_POINTS = [0, 64, 128, 192, 255]   # carries of the two top bits; between them the DAC is within 8 MHz of linear at tt
MIDDLE = 128             # the band search holds the fine code here
TARGET_HZ = 8.0e9
VCC_STEP = 0.05          # supply pushing over +-50 mV at the board
RIPPLE_VPP = 40e-3
RIPPLE_HZ = 200e6
LATCH_CLOCKS = {"cip": 5, "cin": 5, "cqp": 4, "cqn": 4}   # latch clock inputs on each net in the lane
EDGE_PROBES = ("lane_clock_rip", "lane_clock_rin", "cip", "cin")   # ring core I, then its clock buffer

# RING NOISE RUN
NOISE_START_HZ = 100e6   # slower noise is the loop's to track
NOISE_STOP_HZ = 1e12
NOISE_POINTS = 20        # a decade
LOAD_OHMS = 220.0        # ring stage load, for the balancing steps only
BALANCE_STEPS = 6
BALANCE_LIMIT_V = 1e-3
BALANCE_DONE_V = 1e-5
CROSSINGS_PER_PERIOD = 4  # two stages, each crossing twice


class Runner:
    """Decks of one corner in their own folder, with the CPU time of each kind of run."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.retries = 0

    def includes(self):
        files = [self.corner.header, self.corner.netlist, ROOT / "circuits" / "lane_top.sp",
                 ROOT / "channel" / "trace.sp", ROOT / "channel" / "package.sp"]
        missing = [str(path) for path in files if not Path(path).is_file()]
        if missing:
            raise RuntimeError(f"missing {', '.join(missing)}")
        return [str(Path(path).resolve()) for path in files]

    def head(self, title):
        return f"* {title}\n" + "".join(f'.include "{path}"\n' for path in self.includes())

    def run(self, name, text, minutes=20, kind=None):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text if text.rstrip().endswith(".end") else text + ".end\n")
        start = _children_cpu()
        try:
            return ngspice.run(deck, self.folder / f"{name}.log", minutes=minutes)
        finally:
            kind = kind or name
            self.cpu[kind] = self.cpu.get(kind, 0.0) + _children_cpu() - start


def _children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def echoed(log, tag):
    """Rows of numbers that a deck echoed after tag, in order."""
    rows = []
    for line in log.split("\n"):
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise RuntimeError(f"garbled {tag} line: {line.strip()}") from None
    return rows


# TERMINATION COMMON MODE

def common_mode(runner):
    """vtcm at the corner, behind the package, for the pads at rest and the driver's common mode."""
    text = runner.head("termination common mode") + (
        "xpackage vcc_die gnd_die package ripple=0\nvvdd vdd_die gnd_die {vdd}\n"
        "xbias ibias vtcm vcc_die vdd_die gnd_die rx_bias\n"
        ".control\nop\nlet tcm = v(vtcm)\necho \"vtcm $&tcm\"\n.endc\n")
    rows = echoed(runner.run("common_mode", text, minutes=5), "vtcm")
    if len(rows) != 1 or len(rows[0]) != 1:
        raise RuntimeError("the common-mode run printed no vtcm")
    return rows[0][0]


# FRONT END

def front_lines(vdd, code=0):
    """Package, bias and lane_front, with the offset code held by sources that the control block can alter."""
    lines = ["xpackage vcc_die gnd_die package ripple=0", "vvdd vdd_die gnd_die {vdd}",
             "xbias ibias vtcm vcc_die vdd_die gnd_die rx_bias",
             "xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc_die vdd_die gnd_die lane_front"]
    lines += codes.sources("os", code, 6, "vdd", "gnd_die", signed=True).strip().split("\n")
    return "\n".join(lines) + "\n"


def code_alters(code, vdd):
    bits = codes.bits_of(code, 6, signed=True)
    return "".join(f"alter vos{5 - n} dc={vdd * bit:g}\n" for n, bit in enumerate(bits))


def front_dc(runner, vtcm):
    """DC curves of the front end: a sweep of the pads at code 0, then every code with the pads at rest.

    The pads are driven through 50 ohm a side from vtcm plus and minus half
    the swept source. Returns (sweep, codes): sweep is an array of rows
    (pads, buffer input, latch input) in volts differential, codes an array
    of rows (code, buffer input, latch input) for codes -32 to 31.
    """
    vdd = runner.corner.vdd
    text = runner.head("front end DC curves") + front_lines(vdd)
    text += f"vpadp padp_src 0 {vtcm:.6f}\nvpadn padn_src 0 {vtcm:.6f}\nrpadp padp_src padp 50\nrpadn padn_src padn 50\n"
    # Skip the plain Newton attempt. It failed at every one of these operating points at tt and ff_cold, and
    # the gmin stepping that noopiter starts at once converged each time, in half the CPU time.
    text += f"{NOOPITER}\n.control\n"
    measures = ("let pads = v(padp)-v(padn)\nlet buffer = v(xfront.c2p)-v(xfront.c2n)\nlet latch = v(lip)-v(lin)\n")
    for source in SWEEP_SOURCE_V:
        text += f"alter vpadp dc={vtcm + source / 2:.6f}\nalter vpadn dc={vtcm - source / 2:.6f}\nop\n"
        text += measures + "echo \"sweep $&pads $&buffer $&latch\"\n"
    text += f"alter vpadp dc={vtcm:.6f}\nalter vpadn dc={vtcm:.6f}\n"
    for code in range(-DAC_CODES // 2, DAC_CODES // 2):
        text += code_alters(code, vdd) + "op\n" + measures + f"echo \"code {code} $&buffer $&latch\"\n"
    text += ".endc\n"
    log = runner.run("front_dc", text, minutes=10)
    sweep = np.array(echoed(log, "sweep"))
    table = np.array(echoed(log, "code"))
    if sweep.shape != (SWEEP_SOURCE_V.size, 3) or table.shape != (DAC_CODES, 3):
        raise RuntimeError(f"the front-end DC run printed {sweep.shape} sweep rows and {table.shape} code rows")
    if list(table[:, 0]) != list(range(-DAC_CODES // 2, DAC_CODES // 2)):
        raise RuntimeError("the front-end DC run printed its codes out of order")
    return sweep, table


def pulse_bits():
    from athwart import prbs
    return np.concatenate([np.zeros(PULSE_IDLE_BITS, dtype=np.uint8), prbs.sequence(7, PULSE_BITS, PULSE_SEED & 0x7F)])


def sampler_loads(edge_phase):
    """The four samplers on the latch input, clocked from a bench clock through 50 ohm, as in the lane."""
    def clock(name, positive, negative, first):
        delay = max(first, 0.0)
        return (f"v{name}p {name}p_src gnd_die PULSE({CLOCK_LOW} {CLOCK_HIGH} {delay:.6g} 20p 20p {UI - 20e-12:.6g} {2 * UI:.6g})\n"
                f"v{name}n {name}n_src gnd_die PULSE({CLOCK_HIGH} {CLOCK_LOW} {delay:.6g} 20p 20p {UI - 20e-12:.6g} {2 * UI:.6g})\n"
                f"r{name}p {name}p_src {positive} 50\nr{name}n {name}n_src {negative} 50\n")
    text = clock("cke", "cqp", "cqn", edge_phase) + clock("ckd", "cip", "cin", edge_phase + UI / 2)
    text += ("xs_d0 lip lin cin cip s0p s0n ibias vcc_die gnd_die cml_sampler\n"
             "xs_d1 lip lin cip cin s1p s1n ibias vcc_die gnd_die cml_sampler\n"
             "xs_e0 lip lin cqn cqp t0p t0n ibias vcc_die gnd_die cml_sampler\n"
             "xs_e1 lip lin cqp cqn t1p t1n ibias vcc_die gnd_die cml_sampler\n")
    for net in ("s0p", "s0n", "s1p", "s1n", "t0p", "t0n", "t1p", "t1n"):
        text += f"xload_{net} {net} gnd_die cparasitic c=10f\n"
    return text


def front_pulse(runner, vtcm, bits, edge_phase=0.0):
    """Transient of driver, trace and front end at code 0 with no offset at the pads.

    Returns {time, pads, buffer, latch} with the buffer input and latch
    input differential, bit k sent over [k UI, (k + 1) UI).
    """
    stop = (len(bits) - 2) * UI
    text = runner.head("front end pulse response") + front_lines(runner.corner.vdd)
    text += driver.driver_lines(bits, vtcm, offset=0.0, outp="txp", outn="txn") + "xtrace txp txn padp padn trace\n"
    text += sampler_loads(edge_phase)
    text += (f"{ngspice.KLU}\n.tran {PULSE_STEP:g} {stop:.6g} 0 {PULSE_MAX_STEP:g}\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
             "let pads = v(padp)-v(padn)\nlet buffer = v(xfront.c2p)-v(xfront.c2n)\nlet latch = v(lip)-v(lin)\n"
             "wrdata front_pulse.txt pads buffer latch\n.endc\n")
    (runner.folder / "front_pulse.txt").unlink(missing_ok=True)
    runner.run("front_pulse", text, minutes=20)
    return ngspice.read_wrdata(runner.folder / "front_pulse.txt", ["pads", "buffer", "latch"])


# FRONT END FOR THE IBIS-AMI MODEL
AMI_STEP = UI / 32       # the model's grid and the AMI table's sample interval
AMI_POINTS = 4096        # 8 ns of response, 125 MHz apart up to 256 GHz
AMI_TAPS = 2048          # 4 ns, by when the taps sum to the DC gain within 0.1%


def front_response(runner, vtcm):
    """Small-signal response from the pads to the buffer input, as impulse taps on AMI_STEP.

    An AC run at the pads' rest point gives the transfer at every bin of an
    AMI_POINTS transform, and its inverse is the impulse response in volts
    a sample for one volt a sample at the pads. The pads are driven through
    50 ohm a side, and the ratio of buffer input to pads takes the source
    out. Returns the first AMI_TAPS taps.
    """
    bins = AMI_POINTS // 2
    spacing = 1 / (AMI_POINTS * AMI_STEP)
    text = runner.head("front end small-signal response") + front_lines(runner.corner.vdd)
    text += (f"vpadp padp_src 0 dc {vtcm:.6f} ac 0.5\nvpadn padn_src 0 dc {vtcm:.6f} ac 0.5 180\n"
             "rpadp padp_src padp 50\nrpadn padn_src padn 50\n")
    text += (".control\nset wr_singlescale\nset wr_vecnames\n"
             f"ac lin 1 {spacing / 1000:g} {spacing / 1000:g}\n"
             "let gain = (v(xfront.c2p)-v(xfront.c2n))/(v(padp)-v(padn))\n"
             "let gain_re = real(gain)\nlet gain_im = imag(gain)\necho \"dc $&gain_re $&gain_im\"\n"
             f"ac lin {bins} {spacing:g} {bins * spacing:g}\n"
             "let gain = (v(xfront.c2p)-v(xfront.c2n))/(v(padp)-v(padn))\n"
             "let gain_re = real(gain)\nlet gain_im = imag(gain)\n"
             "wrdata front_ac.txt gain_re gain_im\n.endc\n")
    (runner.folder / "front_ac.txt").unlink(missing_ok=True)
    rows = echoed(runner.run("front_ac", text, minutes=5), "dc")
    if len(rows) != 1 or len(rows[0]) != 2:
        raise RuntimeError("the front-end AC run printed no DC gain")
    table = ngspice.read_wrdata(runner.folder / "front_ac.txt", ["gain_re", "gain_im"])
    frequency = table["frequency"]
    if frequency.size != bins or not np.allclose(frequency, spacing * np.arange(1, bins + 1), rtol=1e-6):
        raise RuntimeError(f"the front-end AC run gave {frequency.size} points off the {spacing / 1e6:g} MHz grid")
    gain = np.concatenate([[rows[0][0]], table["gain_re"] + 1j * table["gain_im"]])

    # The front end still passes 0.1 at 256 GHz, and a transfer cut off there
    # rings at the Nyquist rate through the taps. It is tapered to zero over
    # the top half of the band, where the pads carry nothing.
    share = np.arange(bins + 1) / bins
    taper = np.where(share < 0.5, 1.0, 0.5 + 0.5 * np.cos(np.pi * (share - 0.5) / 0.5))
    return np.fft.irfft(gain * taper, n=AMI_POINTS)[:AMI_TAPS]


# RING

def hierarchy_lines(subckt, prefixes=("x",), ports=None):
    """Instance lines of a subcircuit of lane_top.sp whose names start with prefixes, on top-level nets.

    vcc, vdd and gnd become the die nets, a port listed in ports becomes its
    top-level net, and every other net takes the subcircuit's name as a
    prefix. The ring runs copy the lane's decap and clocking this way, so
    that the ring's own nodes can be reached from the top level.
    """
    text = (ROOT / "circuits" / "lane_top.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{subckt}\s+(.*?)$(.*?)^\.ends", joined)
    if not match:
        raise RuntimeError(f"lane_top.sp has no subcircuit {subckt}")
    nets = {"vcc": "vcc_die", "vdd": "vdd_die", "gnd": "gnd_die"}
    for port in ports or ():
        if port not in match[1].split():
            raise RuntimeError(f"{port} is not a port of {subckt}")
        nets[port] = port
    lines = []
    for line in match[2].split("\n"):
        line = line.split(" $ ")[0].strip()
        words = line.split()
        if words and words[0].lower().startswith(prefixes):
            plain = [word for word in words if "=" not in word]
            settings = [word for word in words if "=" in word]
            renamed = [plain[0]] + [nets.get(net, f"{subckt}_{net}") for net in plain[1:-1]] + [plain[-1]] + settings
            lines.append(" ".join(renamed))
    if not lines:
        raise RuntimeError(f"no {', '.join(prefixes)} instance in {subckt}")
    return "\n".join(lines) + "\n"


def ring_fragment(vtcm, ripple=0.0, supply="{vcc}"):
    """Clocking, samplers and detector of the lane with its front end at rest, bias, decap and package.

    The pads sit at vtcm through 50 ohm, so the data latches hold and the
    detector sees no transition. The demultiplexers and decimator are left
    out; the ring sees them only through the clock buffers and dividers.
    """
    return (f"xpackage vcc_die gnd_die package supply={supply} ripple={ripple:g}\n"
            "vvdd vdd_die gnd_die {vdd}\n"
            f"vpadp padp_src 0 {vtcm:.6f}\nvpadn padn_src 0 {vtcm - 0.002:.6f}\n"
            "rpadp padp_src padp 50\nrpadn padn_src padn 50\n"
            + codes.sources("os", 0, 6, "vdd", "gnd_die", signed=True)
            + "xbias ibias vtcm vcc_die vdd_die gnd_die rx_bias\n"
            "xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc_die vdd_die gnd_die lane_front\n"
            + hierarchy_lines("lane_clock", ports=CLOCK_PORTS) +
            "xsampler lip lin cip cin cqp cqn d0p d0n d1p d1n e0p e0n e1p e1n ipp ipn ibias vcc_die gnd_die lane_sampler\n"
            + hierarchy_lines("lane_top", ("xdecap", "xr_damp")))


def ring_start():
    """Lines that kick the ring off the transient's operating point.

    Each run starts from its own operating point, which settles the HBTs'
    self-heating that a ramped start leaves 10 to 20 ns from settled. The
    ring sits there at its balanced point until a 10 ps current pulse across
    its I outputs starts it. An .ic on those nodes instead needed true gmin
    stepping at ss_hot, and .nodeset lines from an earlier operating point
    slowed every run fourfold.
    """
    return f"ikick {RING_CORE[0]} {RING_CORE[1]} {KICK}\n"


def stop_time(period, cycles=RING_CYCLES):
    """Length of a ring run that holds cycles whole periods of every crossing after settling, on a 10 ps grid.

    The first crossing of each kind can fall up to a period after settling,
    and the period is an estimate, hence the margin. A stop time that was
    not on a round grid ended in "timestep too small" at its very last point
    at ss_cold.
    """
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period} must be positive")
    return math.ceil((RING_SETTLE + (cycles + 1) * STOP_MARGIN * period) / 10e-12) * 10e-12


def settled_frequency(t, in_phase, quadrature, settle=RING_SETTLE, cycles=RING_CYCLES, least_swing=ring.LEAST_SWING):
    """(Hz, degrees that Q lags I) from the first cycles whole periods after settle.

    Rising and falling crossings of I and of Q are timed apart, and the
    frequency is the mean of the four. Both outputs must swing by
    least_swing volts after settling, so a ring that stops is never given
    a frequency.
    """
    t = np.asarray(t, dtype=float)
    waves = [np.asarray(in_phase, dtype=float), np.asarray(quadrature, dtype=float)]
    if t.ndim != 1 or t.size < 3 or any(wave.shape != t.shape for wave in waves) or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise and match both waveforms")
    if not all(np.all(np.isfinite(wave)) for wave in waves):
        raise ValueError("a waveform holds a value that is not finite")
    late = t >= settle
    if not late.any():
        raise ValueError(f"the waveform ends at {t[-1]:g} s, before the settling time {settle:g} s")
    edges = {}
    for name, wave in zip("iq", waves):
        swing = np.ptp(wave[late])
        if swing < least_swing:
            raise ValueError(f"swing {swing:.3f} V of {name.upper()} after settling is below {least_swing} V")
        for direction in (1, -1):
            found = measure.crossings(t, wave, 0.0, direction)
            found = found[found >= settle]
            if found.size < cycles + 1:
                raise ValueError(f"{found.size} crossings of {name.upper()} after settling, {cycles + 1} needed")
            edges[name, direction] = found[:cycles + 1]
    period = float(np.mean([(found[-1] - found[0]) / cycles for found in edges.values()]))

    # Q lag after each timed rising crossing of I
    timed = edges["i", 1][:cycles]
    rising_q = measure.crossings(t, waves[1], 0.0, 1)
    index = np.searchsorted(rising_q, timed)
    if index[-1] >= rising_q.size:
        raise ValueError("Q has no rising crossing after the last timed one of I")
    lag = float(np.mean((rising_q[index] - timed) / period * 360.0 % 360.0))
    return 1.0 / period, lag


def ring_runs(runner, fragment, initial, runs, name, probes=RING_PROBES, cycles=RING_CYCLES):
    """Frequency and quadrature lag of each run (dicts of band, fine, stop and fragment parameters).

    A deck that fails is run again with every stop 10 ps later, first with
    the shunt, then with the default sparse solver, then with both, because
    a failure at the last time point depends on where that point falls and
    the self-heating of rx_bias's reference went to NaN under KLU at some
    codes. Each such run counts in runner.retries. Returns the runs with
    f_hz and lag_deg added; run k leaves ring_k.txt in the runner's folder.
    """
    start = _children_cpu()
    folder = runner.folder
    text = ring.deck(fragment, runs, runner.includes(), probes=probes, initial=initial)
    later = ring.deck(fragment, [dict(run, stop=run["stop"] + 10e-12) for run in runs], runner.includes(), probes=probes,
                      initial=initial)
    attempts = [(name, text)]
    for suffix, solver, shunt in ring.RETRIES:
        changed = later if solver else later.replace(f"{ngspice.KLU}\n", "", 1)
        if shunt:
            changed = changed.replace(".control", f"{ngspice.SHUNT}\n.control", 1)
        attempts.append((f"{name}_{suffix}", changed))
    failures = []
    try:
        for deck_name, deck_text in attempts:
            for index in range(len(runs)):
                (folder / f"ring_{index}.txt").unlink(missing_ok=True)
            deck = folder / f"{deck_name}.sp"
            deck.write_text(deck_text)
            try:
                ngspice.run(deck, folder / f"{deck_name}.log")
                break
            except RuntimeError as problem:
                # a time-out would only take as long again
                if "longer than" in str(problem):
                    raise
                failures.append(str(problem))
                if len(failures) == len(attempts):
                    raise RuntimeError(f"{name}: every retry failed: {problem}") from None
                runner.retries += 1
                print(f"{name}: ngspice failed, see {deck_name}.log; running it again", file=sys.stderr)
    finally:
        runner.cpu["ring"] = runner.cpu.get("ring", 0.0) + _children_cpu() - start
    results = []
    for index, run in enumerate(runs):
        data = ngspice.read_wrdata(folder / f"ring_{index}.txt", ["ring_i", "ring_q"])
        try:
            f_hz, lag = settled_frequency(data["time"], data["ring_i"], data["ring_q"], cycles=cycles)
        except ValueError as problem:
            raise ValueError(f"{name} run {index} {run}: {problem}") from None
        results.append(dict(run, f_hz=f_hz, lag_deg=lag))
    return results


def ring_table(runner, vtcm):
    """Ring frequency at every band and the fine points, with the runs that made it.

    The period is affine in the switched capacitance, so the FIT_BANDS at
    fine code 0 give every band's slowest point, and band 16 at the top
    fine code gives the fine range. The logic's band search holds the fine
    code at MIDDLE, finds the two neighbouring bands on either side of
    8 GHz there and keeps the nearer, so from the fit's guess bands are run
    at MIDDLE until two neighbours straddle 8 GHz. The nearer is run at the
    fine points below MIDDLE and at the one above it, which with MIDDLE
    enclose the logic's central window and so every fine code that it
    trains to. The fine DAC changes the tails' current, which moves the
    frequency by about the same ratio whatever the band's capacitance, so
    every band takes that ratio through its run at MIDDLE, or else through
    its slowest point, and the top fine point takes band 16's range. The
    fit is made again with the runs at MIDDLE for the other bands. Returns
    a dict: table[band] a list over FINE_POINTS in Hz, simulated {(band,
    fine): Hz}, near (bands run at MIDDLE), chosen, lag_deg, fitted (the
    bands of the second fit), worst_fit (its worst error, zero when it
    rests on six bands), fragment and initial.
    """
    fragment = ring_fragment(vtcm)
    initial = ring_start()
    simulated, lags = {}, []

    def measure_points(points, name, period_of):
        runs = [dict(band=band, fine=fine, stop=stop_time(period_of(band, fine))) for band, fine in points]
        for result in ring_runs(runner, fragment, initial, runs, name):
            simulated[result["band"], result["fine"]] = result["f_hz"]
            lags.append(result["lag_deg"])

    # SLOWEST POINT OF EVERY BAND
    measure_points([(0, 0)], "ring_first", lambda band, fine: 1 / FIRST_GUESS_HZ)
    period = 1 / simulated[0, 0]
    measure_points([(band, 0) for band in FIT_BANDS if band] + [(16, FINE_POINTS[-1])], "ring_fit",
                   lambda band, fine: period * (1 + BAND_SLOWING * band))
    slowest, _ = ring.fit_bands({band: simulated[band, 0] for band in FIT_BANDS})
    reach = simulated[16, FINE_POINTS[-1]] / simulated[16, 0]

    def estimate(band, fine):
        return slowest(band) * (1 + (reach - 1) * fine / FINE_POINTS[-1])

    # BANDS ON EITHER SIDE OF 8 GHZ AT MID-CODE
    # A higher band code switches in more capacitance, so it runs slower.
    band = min(range(ring.BANDS), key=lambda code: abs(estimate(code, MIDDLE) - TARGET_HZ))
    while True:
        if (band, MIDDLE) not in simulated:
            measure_points([(band, MIDDLE)], f"ring_middle{band}", lambda code, fine: 1 / estimate(code, fine))
        above = simulated[band, MIDDLE] >= TARGET_HZ
        other = band + 1 if above else band - 1
        if not 0 <= other < ring.BANDS:
            raise RuntimeError(f"no two bands straddle 8 GHz at fine {MIDDLE}; band {band} is the last")
        if (other, MIDDLE) not in simulated:
            measure_points([(other, MIDDLE)], f"ring_middle{other}", lambda code, fine: 1 / estimate(code, fine))
        if (simulated[other, MIDDLE] >= TARGET_HZ) != above:
            break
        band = other
    near = sorted(code for code, fine in simulated if fine == MIDDLE)
    chosen = min((band, other), key=lambda code: abs(simulated[code, MIDDLE] - TARGET_HZ))

    # ITS FINE RANGE
    run = FINE_POINTS[:-1]
    scale = simulated[chosen, MIDDLE] / estimate(chosen, MIDDLE)
    measure_points([(chosen, fine) for fine in run if (chosen, fine) not in simulated], "ring_near",
                   lambda code, fine: 1 / (scale * estimate(code, fine)))
    ratio = np.array([simulated[chosen, fine] for fine in run] + [simulated[chosen, 0] * reach]) / simulated[chosen, MIDDLE]

    # TABLE
    lowest = {code: simulated[code, 0] for code in FIT_BANDS}
    lowest.update({code: simulated[code, MIDDLE] * ratio[0] for code in near if code not in lowest})
    slowest, worst_fit = ring.fit_bands(lowest)
    fitted = sorted(lowest)
    table = []
    for code in range(ring.BANDS):
        anchor = simulated.get((code, MIDDLE), simulated.get((code, 0), slowest(code)) / ratio[0])
        table.append([float(simulated.get((code, fine), anchor * ratio[index])) for index, fine in enumerate(FINE_POINTS)])
    for code, row in enumerate(table):
        if any(b <= a for a, b in zip(row, row[1:])):
            raise RuntimeError(f"ring band {code} does not rise with the fine code: {row}")
    middle = [row[FINE_POINTS.index(MIDDLE)] for row in table]
    if any(b >= a for a, b in zip(middle, middle[1:])):
        raise RuntimeError(f"the ring table does not fall with the band code at fine {MIDDLE}: {middle}")
    return dict(table=table, simulated=simulated, near=near, chosen=chosen, lag_deg=float(np.mean(lags)),
                fitted=fitted, worst_fit=float(worst_fit), fragment=fragment, initial=initial)


def supply_pushing(runner, vtcm, initial, band, fine, period):
    """Ring frequency change per volt of the board supply at the given codes, over +-VCC_STEP, and the edges.

    The supply is written into each run's package instance, because
    alterparam does not reach a subcircuit instance's parameters. The runs
    probe the ring core's I outputs and the I clock buffer's outputs, and
    the mean of both runs gives the edges at the nominal supply. period is
    the ring's estimated period at the codes. Returns (Hz per V, edges) with
    edges a dict of core_slope and clock_slope in V/s at their zero
    crossings, core_amplitude in V and period in s.
    """
    found, measured = [], []
    for sign in (-1, 1):
        supply = runner.corner.vcc + sign * VCC_STEP
        runs = [dict(band=band, fine=fine, stop=stop_time(period))]
        result = ring_runs(runner, ring_fragment(vtcm, supply=f"{supply:.4f}"), initial, runs, f"ring_supply{sign + 1}",
                           probes=EDGE_PROBES)
        found.append(result[0]["f_hz"])
        waves = ngspice.read_wrdata(runner.folder / "ring_0.txt", ["ring_i", "ring_q"])
        core_slope, core_amplitude = edge_slope(waves["time"], waves["ring_i"], RING_SETTLE)
        clock_slope, _ = edge_slope(waves["time"], waves["ring_q"], RING_SETTLE)
        measured.append((core_slope, clock_slope, core_amplitude, 1 / result[0]["f_hz"]))
    core_slope, clock_slope, core_amplitude, period = np.mean(measured, axis=0)
    edges = dict(core_slope=float(core_slope), clock_slope=float(clock_slope), core_amplitude=float(core_amplitude),
                 period=float(period))
    return (found[1] - found[0]) / (2 * VCC_STEP), edges


def die_ripple(runner, fragment):
    """Peak-to-peak ripple across the die supply for the package's 40 mVpp at 200 MHz (AC run)."""
    text = (runner.head("die ripple through the package") + "\n".join(ring.code_sources(16, ring.FINE_MID)) + "\n"
            + fragment + ".control\nalter @v.xpackage.vboard[acmag]=1\n"
            + f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}\n"
            + "let die = mag(v(vcc_die)-v(gnd_die))\necho \"die $&die\"\n.endc\n")
    rows = echoed(runner.run("die_ripple", text, minutes=10), "die")
    if len(rows) != 1 or len(rows[0]) != 1:
        raise RuntimeError("the die-ripple run printed no transfer")
    return RIPPLE_VPP * rows[0][0]


def proportional_step(runner, band, fine, period):
    """(late, early, balanced) ring frequencies in Hz from the ring, fine DAC and detector of the osc bench.

    The runs last long enough for five rising edges after the osc bench's
    settling time at the estimated period. A failed deck is run once more
    10 ps longer and counts in runner.retries.
    """
    netlist = Path(runner.corner.netlist).read_text(errors="replace")
    includes = [runner.corner.header, runner.corner.netlist]
    stop = min(math.ceil((ring.SETTLE + STEP_PERIODS * STEP_MARGIN * period) / 10e-12) * 10e-12, ring.STOP)
    start = _children_cpu()
    try:
        try:
            late, early, balanced = ring.proportional_step(ring.fragment(netlist), band, fine, runner.folder, includes,
                                                           probes=ring.FRAGMENT_PROBES, stop=stop)
        except RuntimeError:
            runner.retries += 1
            print(f"proportional step at band {band} fine {fine} failed, see its decks' logs; running it again 10 ps longer",
                  file=sys.stderr)
            late, early, balanced = ring.proportional_step(ring.fragment(netlist), band, fine, runner.folder, includes,
                                                           probes=ring.FRAGMENT_PROBES, stop=stop + 10e-12)
    finally:
        runner.cpu["step"] = runner.cpu.get("step", 0.0) + _children_cpu() - start
    return late, early, balanced


# RING JITTER

def edge_slope(t, values, settle=0.0):
    """(median rate in V/s at the zero crossings after settle, half the peak-to-peak swing) of a clock.

    Both directions count. Each rate is the chord across the two points that
    straddle the crossing.
    """
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.size != values.size or t.size < 3 or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise and match the waveform")
    if not np.all(np.isfinite(values)):
        raise ValueError("the waveform holds a value that is not finite")
    late = t >= settle
    above = values[late] >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size < 4:
        raise ValueError(f"{index.size} zero crossings after {settle:g} s, at least 4 needed")
    times, level = t[late], values[late]
    rates = np.abs(np.diff(level)[index] / np.diff(times)[index])
    return float(np.median(rates)), float(np.ptp(level) / 2)


def integrated_noise(frequency, density, start=NOISE_START_HZ, stop=NOISE_STOP_HZ):
    """Rms volts of a noise density (V per root Hz) over start to stop, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size != density.size or frequency.size < 2:
        raise ValueError("frequency and density must match and hold two points")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)) or np.any(np.diff(frequency) <= 0):
        raise ValueError("the density must be finite and not negative, on rising frequencies")
    if frequency[0] > start * (1 + 1e-6) or frequency[-1] < stop * (1 - 1e-6):
        raise ValueError(f"the density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {start:g} to {stop:g} Hz")
    inside = (frequency >= start * (1 - 1e-6)) & (frequency <= stop * (1 + 1e-6))
    power = density[inside] ** 2 * frequency[inside]
    logs = np.log(frequency[inside])
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(logs)) / 2))


def ring_jitter(core_noise_v, core_slope, clock_noise_v, clock_slope, period, ui=UI,
                crossings=CROSSINGS_PER_PERIOD):
    """Jitter of the ring and its clock from noise voltages at the crossings and the edges' slopes.

    Each crossing of the core moves by its noise over its slope, and the move
    stays in the ring's phase, so the phase walks by that much at every
    crossing. A sampling instant moves by the clock buffer's output noise
    over its slope, which holds the core's own crossing once more. Returns
    a dict: core_crossing_s, cycle_s (one period), walk_ui (rms step of the
    phase each UI) and sample_ui (rms at each sampling instant).
    """
    for name, value in (("core noise", core_noise_v), ("clock noise", clock_noise_v)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} {value} V must be finite and not negative")
    for name, value in (("core slope", core_slope), ("clock slope", clock_slope), ("period", period), ("UI", ui)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value} must be positive")
    core = core_noise_v / core_slope
    per_ui = crossings * ui / period
    return dict(core_crossing_s=core, cycle_s=core * math.sqrt(crossings), walk_ui=core * math.sqrt(per_ui) / ui,
                sample_ui=clock_noise_v / clock_slope / ui)


def opened_ring():
    """The schematic ring_osc as ring_osc_open, the bases of every input and cross pair on ports of their own.

    Returns (text, ports) with ports {instance: port}. The instance lines
    read "x<name> collector base emitter substrate npn13G2 ...".
    """
    text = (ROOT / "circuits" / "ring_osc.sp").read_text()
    ports = {}
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and re.fullmatch(r"xq[ab]_[iq]\d", words[0]) and len(words) > 5 and words[5] == "npn13G2":
            ports[words[0]] = f"base_{words[0][1:]}"
            words[2] = ports[words[0]]
            line = " ".join(words)
        lines.append(line)
    text = "\n".join(lines)
    if len(ports) != 8 or not re.search(r"(?m)^\.subckt ring_osc ", text):
        raise RuntimeError(f"ring_osc.sp gave {len(ports)} pair transistors, not the 8 of two stages")
    text = re.sub(r"(?m)^(\.subckt ring_osc)( .*)$", lambda match: f"{match[1]}_open{match[2]} " + " ".join(ports.values()),
                  text, count=1)
    return text, ports


def base_levels(amplitude):
    """Offsets from the stages' common mode for each pair's bases, with I at its crossing and Q at its peak.

    The I stage's input pair sees Q at its peak and its cross pair sits
    balanced; the Q stage's input pair sees I balanced and its cross pair
    holds Q at its peak.
    """
    half = amplitude / 2
    return {"xqa_i1": -half, "xqa_i2": half, "xqb_i1": 0.0, "xqb_i2": 0.0,
            "xqa_q1": 0.0, "xqa_q2": 0.0, "xqb_q1": half, "xqb_q2": -half}


def ring_noise(runner, band, fine, amplitude):
    """Noise densities at a ring stage's crossing and at its clock buffer's output (.noise).

    The noise analysis leaves its integrated plot current, so the deck steps
    back to the densities before writing them.

    A stage of the schematic ring is held at the operating point of its
    zero crossing: the input pair steered by the other stage at its peak,
    the cross pair balanced with its bases on the outputs' common mode, and
    a bench current that stands in for the displacement current of the
    output nodes at the crossing. The bases are held apart from the outputs,
    so the stage's positive feedback is open and the operating point is
    stable. The ring keeps its fine DAC, detector, bias, clock buffers and
    their loads as in the osc bench. Returns (frequency, core density,
    clock density, imbalance left in V).
    """
    subckt, ports = opened_ring()
    netlist = Path(runner.corner.netlist).read_text(errors="replace")
    fragment = ring.fragment(netlist)
    instance = re.search(r"(?m)^xring (.*) ring_osc$", fragment)
    if not instance:
        raise RuntimeError("the osc bench's fragment has no xring line")
    fragment = fragment.replace(instance[0], f"xring {instance[1]} {' '.join(ports.values())} ring_osc_open")
    levels = base_levels(amplitude)
    files = [runner.corner.header, runner.corner.netlist]
    lines = ["* ring stage noise at its crossing"] + [f'.include "{Path(path).resolve()}"' for path in files]
    lines += [subckt] + ring.code_sources(band, fine) + [fragment]
    lines += ["vcommon base_common 0 dc {vcc-0.3} ac 1", "ifix rin rip dc 0"]
    lines += [f"v{port} {port} base_common dc {levels[name]:.6g}" for name, port in ports.items()]

    # CROSSING OPERATING POINT
    # The noise analysis runs without KLU, which breaks it.
    # The first step takes the load's slope and later ones the secant of the last two, because the load's
    # slope overshot at ss_hot. The loop stops once the imbalance is well inside its limit.
    lines += [".control", "let fix = 0", "let common = 0", "let imbalance = 0", f"let slope = {1 / (2 * LOAD_OHMS):g}",
              "let last_fix = 0", "let last_imbalance = 0", "let steps = 0", "op",
              "let common = (v(rip) + v(rin)) / 2", f"repeat {BALANCE_STEPS + 1}",
              "alter vcommon dc = $&common", "alter ifix dc = $&fix", "op",
              "let imbalance = v(rip) - v(rin)", f"if abs(imbalance) < {BALANCE_DONE_V:g}", "break", "end",
              "if steps > 0", "let slope = (fix - last_fix) / (imbalance - last_imbalance)", "end",
              "let last_fix = fix", "let last_imbalance = imbalance", "let fix = fix - imbalance * slope",
              "let common = (v(rip) + v(rin)) / 2", "let steps = steps + 1", "end",
              "echo \"crossing $&imbalance $&common $&fix\"", "set wr_singlescale", "set wr_vecnames"]
    for name, output in (("core", "v(rip,rin)"), ("clock", "v(cip,cin)")):
        (runner.folder / f"noise_{name}.txt").unlink(missing_ok=True)
        lines += [f"noise {output} vcommon dec {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                  "setplot previous", f"wrdata noise_{name}.txt onoise_spectrum"]
    lines += [".endc", ".end", ""]
    log = runner.run("ring_noise", "\n".join(lines), minutes=10, kind="noise")
    rows = echoed(log, "crossing")
    if len(rows) != 1 or len(rows[0]) != 3:
        raise RuntimeError("the ring noise run printed no crossing operating point")
    imbalance = rows[0][0]
    if abs(imbalance) > BALANCE_LIMIT_V:
        raise RuntimeError(f"the ring stage stayed {imbalance * 1e3:.2f} mV off its crossing")
    core = ngspice.read_wrdata(runner.folder / "noise_core.txt", ["onoise_spectrum"])
    clock = ngspice.read_wrdata(runner.folder / "noise_clock.txt", ["onoise_spectrum"])
    if core["frequency"].size != clock["frequency"].size or np.any(core["frequency"] != clock["frequency"]):
        raise RuntimeError("the two noise runs differ in frequency")
    return core["frequency"], core["onoise_spectrum"], clock["onoise_spectrum"], imbalance
