import math
import resource
import time
from pathlib import Path

import numpy as np

from athwart import codes, driver, loads, measure, ngspice, prbs, ring

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
MAX_STEP = "4p"          # as the lane runs
RING_SWING = 0.3         # single-ended, the ring's 0.6 Vppd
LEAD_BITS = 32           # channel and slaves settle within about 24 UI of the start
READ_DELAY = 1.25        # UI after its clock crossing that a slave output is read
PATTERN_SEED = 0x55

RING_WIRE = "8f"         # ring to clock buffer, as in lane_clock

# NEXT STAGES AND CLOCK LOADS
# Every input that the bench leaves out hangs on its net as a capacitor of its
# own input capacitance, measured at the corner. Counts are {units: inputs}.
DATA_HZ = 4e9            # a slave output toggling every bit
CLOCK_HZ = 8e9
D_NEXT = {2: 2}          # demux12's two input latches
E_NEXT = {1: 1}          # one decimator capture latch of one unit
I_CLOCK_LATCHES = {1: 3}   # the decimator's three one-unit retiming latches on I
I_CLOCK_DIVIDERS = 1             # and the first divider

# Nodes that the detector's pairs switch on: one data follower a side and the edge inputs.
DETECTOR_INPUTS = {
    "d0": ("xsampler.xpd.f0",),
    "e0": ("xsampler.xpd.g0p", "xsampler.xpd.g0n"),
    "d1": ("xsampler.xpd.f1",),
    "e1": ("xsampler.xpd.g1p", "xsampler.xpd.g1n"),
}
DETECTOR_PROBES = [net for nets in DETECTOR_INPUTS.values() for net in nets]

# The zero lay 0.07 to 0.12 UI after the median crossing in Q clock phase over
# the corners and both patterns, the edge latches' own 0.07 to 0.11 UI of
# aperture included, so the sweep is centred in that range.
CENTRE_LAG = 0.095       # UI from the centring run's median crossing to the Q clock crossing
CENTRE_BITS = 32         # and one period of the pattern
SLIDE_BITS = 8
GAIN_REACH = 0.04        # UI either side of the zero for the gain fit
SPAN = 0.24              # UI swept, centred on the estimate
WINDOWS = 2              # pattern periods in the sweep, so a window spans 0.12 UI of phase

# SHORT RUN FOR THE MODEL
# The buffer alone drives the latches, so every transition crosses at the same
# phase and the run needs neither the channel nor a centring run.
SHORT_LEAD_BITS = 16
SHORT_WINDOWS = 4
SHORT_SPAN = 0.4         # UI, brackets the zero against the guess below
SHORT_SLIDE_BITS = 2
SHORT_EDGE_GUESS = 0.77  # UI after a bit boundary where the bench clock's I edge puts the E latches on the crossing
RESPONSE_REACH = 3.0     # UI searched for the detector's delay
RESPONSE_STEP = 0.25e-12
RESPONSE_LIKENESS = 0.3  # least correlation of the current with the votes


# MEASUREMENT


def _series(name, values, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} must be a 1-D array of at least {least} values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _positive(name, value):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} = {value} must be positive")
    return float(value)


def circular_median(times, ui):
    """Median of times modulo ui, in seconds within 0..ui.

    The phases are unwrapped around their circular mean first, so a spread
    that straddles a multiple of ui has the same median as one that does not.
    """
    times = _series("times", times)
    ui = _positive("ui", ui)
    phase = np.mod(times, ui)
    centre = np.angle(np.mean(np.exp(2j * np.pi * phase / ui))) / (2 * np.pi) * ui
    unwrapped = centre + np.mod(phase - centre + ui / 2, ui) - ui / 2
    return float(np.mod(np.median(unwrapped), ui))


def wrap(phase_ui):
    """A phase in UI brought into -0.5..0.5."""
    return float(np.mod(phase_ui + 0.5, 1.0) - 0.5)


def window_mean(t, v, start, stop):
    """Time average of v over start..stop, trapezoids on the given points."""
    t, v = _series("t", t, 2), _series("v", v, 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points and v has {v.size}")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the waveform {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def votes(t, data, clock, held, start, stop, ui, direction, read_delay=READ_DELAY):
    """Edge samples at data transitions: (data crossing after clock crossing in s, late).

    clock is the differential clock at the edge latch; its crossings in
    `direction` (+1 rising, -1 falling) between start and stop are the
    latch's sampling edges. held is the latch's retiming slave output, read
    read_delay UI after each edge. An edge whose nearest data crossing lies
    within half a UI is a transition, and its sample is late when it equals
    the bit after the crossing (read half a UI after it).
    """
    ui = _positive("ui", ui)
    edges = measure.crossings(t, clock, 0.0, direction)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size and edges[-1] + read_delay * ui > t[-1]:
        raise ValueError("the waveform ends before the last edge's sample can be read")
    crossings = measure.crossings(t, data)
    after, late = [], []
    if crossings.size == 0:
        return np.array(after), np.array(late, dtype=bool)
    index = np.clip(np.searchsorted(crossings, edges), 1, crossings.size - 1) if crossings.size > 1 else np.zeros(edges.size, int)
    for edge, k in zip(edges, index):
        near = crossings[max(k - 1, 0):k + 1]
        nearest = near[np.argmin(np.abs(near - edge))]
        if abs(nearest - edge) >= ui / 2 or nearest + ui / 2 > t[-1]:
            continue
        new_bit = measure.sample(t, data, [nearest + ui / 2])[0] > 0
        sample = measure.sample(t, held, [edge + read_delay * ui])[0] > 0
        after.append(nearest - edge)
        late.append(sample == new_bit)
    return np.array(after), np.array(late, dtype=bool)


def slave_delay(t, output, clock, direction, start):
    """Median delay (s) from each clock crossing in direction to the output's next crossing after start.

    Only output crossings within one clock period of a clock crossing count,
    so a held bit that does not change is skipped.
    """
    edges = measure.crossings(t, clock, 0.0, direction)
    edges = edges[edges > start]
    changes = measure.crossings(t, output)
    if edges.size < 2 or changes.size == 0:
        raise ValueError("no clock edge or no output change to time")
    period = float(np.median(np.diff(edges)))
    index = np.searchsorted(changes, edges)
    delays = [changes[k] - edge for k, edge in zip(index, edges) if k < changes.size and changes[k] - edge < period]
    if not delays:
        raise ValueError("the output never changes within a clock period of its edge")
    return float(np.median(delays))


def input_times(t, inputs, clock, start, single=()):
    """Median switching time (s) of each detector input after the I clock's rising crossing, and that period.

    inputs holds one waveform a name, differential and crossing zero, or,
    for the names in single, one side of a follower, which crosses midway
    between its high and low levels. Each crossing after start is timed
    from the latest rising clock crossing before it, modulo the period.
    """
    t = _series("t", t, 2)
    edges = measure.crossings(t, _series("clock", clock, 2), 0.0, 1)
    edges = edges[edges > start]
    if edges.size < 3:
        raise ValueError("fewer than three rising clock crossings to time the detector inputs from")
    period = float(np.median(np.diff(edges)))
    times = {}
    for name, wave in inputs.items():
        wave = _series(name, wave, 2)
        if wave.size != t.size:
            raise ValueError(f"input {name} does not match the time points")
        level = 0.0
        if name in single:
            settled = wave[t > start]
            high, low = settled[settled > settled.mean()], settled[settled <= settled.mean()]
            if not (high.size and low.size):
                raise ValueError(f"input {name} never switches")
            level = (np.median(high) + np.median(low)) / 2
        changes = measure.crossings(t, wave, level)
        changes = changes[changes > edges[0]]
        if changes.size == 0:
            raise ValueError(f"input {name} never switches")
        after = changes - edges[np.searchsorted(edges, changes) - 1]
        times[name] = circular_median(after, period)
    return times, period


def input_gaps(times, period):
    """Gaps (s) between the detector inputs in the order d0, e0, d1, e1 and back to d0 a period on."""
    order = ("d0", "e0", "d1", "e1")
    missing = [name for name in order if name not in times]
    if missing:
        raise ValueError(f"no switching time for {', '.join(missing)}")
    period = _positive("period", period)
    return {f"{first}-{second}": float(np.mod(times[second] - times[first], period))
            for first, second in zip(order, order[1:] + order[:1])}


def response_delay(t, slaves, current, start, ui=UI, reach=RESPONSE_REACH, step=RESPONSE_STEP):
    """Delay (s) from the retiming slaves' outputs to the detector's late current.

    slaves holds the differential outputs d0, e0, d1 and e1. Their signs give
    the vote that the detector should form at every instant,
    (E0 - E1)(D1 - D0) / 4, late positive, and the delay is the lag within
    reach UI at which the current after start, less its mean, best follows
    that vote.
    """
    t = _series("t", t, 2)
    names = ("d0", "e0", "d1", "e1")
    missing = [name for name in names if name not in slaves]
    if missing:
        raise ValueError(f"no slave output {', '.join(missing)}")
    for name in names:
        if np.asarray(slaves[name]).shape != t.shape:
            raise ValueError(f"slave {name} does not match the time points")
    current = _series("current", current, 2)
    if current.size != t.size:
        raise ValueError(f"{t.size} time points and {current.size} current points")
    lags = int(round(reach * ui / step))
    grid = np.arange(start, t[-1], step)
    if grid.size < 4 * lags:
        raise ValueError("the waveform is too short after start for the detector's delay")
    signs = {name: np.sign(np.interp(grid, t, _series(name, slaves[name], 2))) for name in names}
    vote = (signs["e0"] - signs["e1"]) * (signs["d1"] - signs["d0"]) / 4
    if not vote.any():
        raise ValueError("the slaves never form a vote")
    response = np.interp(grid, t, current)
    response -= response.mean()
    # correlation by FFT, as a loop of dot products crawls on a shared multi-threaded BLAS
    size = 1 << int(np.ceil(np.log2(2 * grid.size)))
    match = np.fft.irfft(np.conj(np.fft.rfft(vote, size)) * np.fft.rfft(response, size), size)[:lags + 1]
    best = int(np.argmax(match))
    likeness = match[best] / np.sqrt(np.sum(vote ** 2) * np.sum(response ** 2))
    if not likeness > RESPONSE_LIKENESS:
        raise ValueError(f"the detector's current follows the slaves' votes only {likeness:.2f} of the way")
    return best * step


def vote_latency(slave_s, aperture_ui, response_s, ui=UI):
    """UI from an edge latch's sampling instant to the change of the late current.

    The vote waits half a UI for the next data sample, whose slave passes it
    on slave_s after its clock crossing (the sample itself was taken
    aperture_ui after that crossing), and the detector answers response_s
    later.
    """
    for name, value in (("slave delay", slave_s), ("aperture", aperture_ui), ("response", response_s)):
        if not math.isfinite(value):
            raise ValueError(f"{name} {value} is not finite")
    if slave_s <= 0 or response_s < 0:
        raise ValueError(f"slave delay {slave_s:g} s must be positive and response {response_s:g} s not negative")
    latency = 0.5 + slave_s / ui - aperture_ui + response_s / ui
    if latency <= 0.5:
        raise ValueError(f"a latency of {latency:.3f} UI leaves the vote ahead of its own data sample")
    return latency


def _bracketed(after, late):
    """after and late as arrays, checked to be of one length with late and early votes both present."""
    after = _series("after", after, 2)
    late = np.asarray(late, dtype=bool)
    if late.shape != after.shape:
        raise ValueError(f"{after.size} crossings and {late.size} votes")
    if late.all() or not late.any():
        raise ValueError("the votes are all late or all early, so the sampling instant is not bracketed")
    return after, late


def aperture(after, late):
    """Delay from the clock crossing to the latch's effective sampling instant, in s.

    after[i] is how long the data crossed after the clock at transition i and
    late[i] whether the latch took the new bit. A latch sampling tau after its
    clock is late exactly where after < tau, so tau is the threshold that
    misclassifies the fewest transitions, the middle of the best range.
    """
    after, late = _bracketed(after, late)
    order = np.argsort(after)
    values, ordered = after[order], late[order]
    # threshold between values[k - 1] and values[k]: late ones at or after k and early ones before k are wrong
    wrong = np.concatenate([[0], np.cumsum(~ordered)]) + np.concatenate([np.cumsum(ordered[::-1])[::-1], [0]])
    best = np.nonzero(wrong == wrong.min())[0]
    edges = np.concatenate([[values[0]], (values[1:] + values[:-1]) / 2, [values[-1]]])
    return float((edges[best[0]] + edges[best[-1]]) / 2)


def sampling_instant(after, late):
    """Delay from the clock crossing to the latch's sampling instant, in s, midway through its disagreeing votes.

    after and late are as for aperture. On PRBS the instant moves with the
    bit history, so late votes reach past early ones by up to 0.055 UI (ss_hot).
    The instant is taken midway between the latest late vote and the earliest
    early one, which is also the middle of the gap when they do not overlap.
    At ss_hot the threshold with fewest misfits moved by 0.052 UI between
    sweeps of 0.24 and 0.7 UI and this middle by 0.011 UI.
    """
    after, late = _bracketed(after, late)
    return float((after[late].max() + after[~late].min()) / 2)


def zero(phases, outputs, reach=GAIN_REACH):
    """Zero of a characteristic (phase in UI, output late positive) and its gain there.

    The stable zero is where the output rises through zero as the phase grows.
    It is found by linear interpolation between the two phases that bracket
    it, the one nearest phase 0 when there are several. The gain is the
    least-squares slope of the points within reach UI of the zero, and of
    the two bracketing points when no more lie that close. Raises when the
    phases are not increasing or no rising zero lies between them.
    """
    phases, outputs = _series("phases", phases, 2), _series("outputs", outputs, 2)
    if phases.size != outputs.size:
        raise ValueError(f"{phases.size} phases and {outputs.size} outputs")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("the phases must increase")
    rising = np.nonzero((outputs[:-1] < 0) & (outputs[1:] >= 0))[0]
    if rising.size == 0:
        raise ValueError("the characteristic has no rising zero between its phases")
    found = []
    for k in rising:
        slope = (outputs[k + 1] - outputs[k]) / (phases[k + 1] - phases[k])
        found.append((phases[k] - outputs[k] / slope, k))
    offset, k = min(found, key=lambda pair: abs(pair[0]))
    near = np.abs(phases - offset) <= reach
    near[k:k + 2] = True
    gain = np.polyfit(phases[near], outputs[near], 1)[0]
    return float(offset), float(gain)


def plateau_zero(phases, outputs, reach=GAIN_REACH):
    """(offset, gain, middle) of a characteristic whose zero is taken midway between its two plateaus.

    The plateaus are the least and greatest outputs, and middle is the level
    halfway between them, which zero then finds as it finds zero.
    """
    outputs = _series("outputs", outputs, 2)
    middle = float((outputs.min() + outputs.max()) / 2)
    offset, gain = zero(phases, outputs - middle, reach)
    return offset, gain, middle


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = _series("errors", errors)
    return float(errors[np.argmax(np.abs(errors))])


# PATTERNS


def sparse_pattern():
    """Runs of 3 to 10 equal bits, every length once at each level, 104 bits.

    The zeros take the lengths in one order and the ones in another, so no
    run length is always followed by the same one.
    """
    zeros = (3, 7, 4, 8, 5, 9, 6, 10)
    ones = (10, 5, 8, 3, 9, 6, 4, 7)
    lengths = [length for pair in zip(zeros, ones) for length in pair]
    return np.concatenate([np.full(length, k % 2, dtype=np.uint8) for k, length in enumerate(lengths)])


def short_pattern():
    """One period of PRBS5 (x^5 + x^3 + 1), runs of one to five bits."""
    state = [1, 0, 0, 0, 0]
    bits = []
    for _ in range(31):
        bit = state[4] ^ state[2]
        bits.append(bit)
        state = [bit] + state[:4]
    return np.array(bits, dtype=np.uint8)


PATTERNS = {
    "prbs": lambda: prbs.sequence(7, 127, PATTERN_SEED),
    "sparse": sparse_pattern,
}


# DECK


def sweep(pattern, span, windows, lead=LEAD_BITS):
    """Bits sent and the clock's drift for one swept run.

    The pattern repeats throughout. After lead bits the clock's phase moves
    by span UI over windows whole periods of the pattern. Returns (bits,
    first, drift): the bits, the first bit of the sweep and the drift in UI
    per UI.
    """
    pattern = np.asarray(pattern, dtype=np.uint8)
    if windows < 1 or not span >= 0:
        raise ValueError(f"a sweep of {span} UI over {windows} windows")
    length = pattern.size * windows
    total = lead + length + 8
    bits = np.tile(pattern, total // pattern.size + 1)[:total]
    return bits, lead, span / length


def clock_sources(name, plus, minus, vcc, edge, drift, quadrature):
    """A sine clock at the ring's level, whose differential rises at edge (s) and then every 2 UI.

    With drift the period is 2 UI (1 + drift), so the clock slides later by
    drift UI for every UI. Q lags I by half a UI.
    """
    period = 2 * UI * (1 + drift)
    shift = period / 4 if quadrature else 0.0
    degrees = float(np.mod(-360.0 * (edge + shift) / period, 360.0))
    middle, amplitude = vcc - RING_SWING / 2, RING_SWING / 2
    return [f"v{name}p {name}p_src 0 SIN({middle:.6g} {amplitude:g} {1 / period:.9g} 0 0 {degrees:.6f})",
            f"v{name}n {name}n_src 0 SIN({middle:.6g} {amplitude:g} {1 / period:.9g} 0 0 {np.mod(degrees + 180, 360):.6f})",
            f"r{name}p {name}p_src {plus} 50", f"r{name}n {name}n_src {minus} 50"]


def deck_text(header, netlist, vcc, vtcm, bits, edge, drift, stop, name, loaded, buffer_cm=None):
    """Front end, clock buffers, samplers with their slaves and the detector on a swept bench clock.

    loaded holds the capacitance (F) of the inputs that the bench leaves out
    on each net, as load_sums gives it. With buffer_cm the bench driver
    feeds the CML buffer alone at that common mode, in place of the trace
    and the whole front end.
    """
    files = [header, netlist, ROOT / "circuits" / "lane_top.sp", ROOT / "channel" / "trace.sp"]
    lines = [f"* detector characteristic, {name}"] + [f'.include "{path}"' for path in files]
    lines += [
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "xbias ibias vtcm vcc vdd 0 rx_bias",
    ]
    lines += codes.sources("os", 0, 6, "vdd", "0", signed=True).strip().split("\n")

    # DATA
    if buffer_cm is None:
        lines += driver.driver_lines(bits, vtcm, offset=0.0, outp="txp", outn="txn").strip().split("\n")
        lines += ["xtrace txp txn padp padn trace",
                  "xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc vdd 0 lane_front"]
    else:
        lines += driver.driver_lines(bits, buffer_cm, offset=0.0, outp="bufp", outn="bufn").strip().split("\n")
        lines += ["xbuf bufp bufn lip lin os5 os4 os3 os2 os1 os0 ibias vcc vdd 0 cml_buffer",
                  "xw_lip lip 0 cparasitic c=15f", "xw_lin lin 0 cparasitic c=15f"]

    # CLOCKS
    # A sine at the ring's level and swing drives the lane's own clock buffers.
    lines += clock_sources("ri", "rip", "rin", vcc, edge, drift, False)
    lines += clock_sources("rq", "rqp", "rqn", vcc, edge, drift, True)
    lines += [f"xw_{net} {net} 0 cparasitic c={RING_WIRE}" for net in ("rip", "rin", "rqp", "rqn")]
    lines += ["xbuf_i rip rin cip cin ibias vcc 0 clk_buffer",
              "xbuf_q rqp rqn cqp cqn ibias vcc 0 clk_buffer",
              "xw_cip cip 0 cparasitic c=22f", "xw_cin cin 0 cparasitic c=22f",
              "xw_cqp cqp 0 cparasitic c=15f", "xw_cqn cqn 0 cparasitic c=15f"]

    # SAMPLERS AND DETECTOR
    lines += ["xsampler lip lin cip cin cqp cqn d0p d0n d1p d1n e0p e0n e1p e1n ipp ipn ibias vcc 0 lane_sampler",
              "vmeter_p vcc ipp_load 0", "vmeter_n vcc ipn_load 0",
              "xrl_p ipp_load ipp 0 rppd w=1u l=2.3u", "xrl_n ipn_load ipn 0 rppd w=1u l=2.3u"]

    # NEXT STAGES AND CLOCK INPUTS
    lines += [loads.capacitor(net, farads, f"next_{net}") for net, farads in loaded.items()]

    probes = " ".join(f"v({net})" for net in DETECTOR_PROBES)
    lines += [f".tran 1p {stop:.6g} 0 {MAX_STEP}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt v(lip) v(lin) v(cqp) v(cqn) v(cip) v(cin) v(e0p) v(e0n) v(e1p) v(e1n) "
              f"v(d0p) v(d0n) v(d1p) v(d1n) i(vmeter_p) i(vmeter_n) {probes}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def load_inputs():
    """{key: (Input, frequency)} of every input that the bench puts on its nets as a capacitor."""
    entries = {("data", units): (loads.latch_data(units), DATA_HZ) for units in {**D_NEXT, **E_NEXT}}
    entries.update({("clock", units): (loads.latch_clock(units, "clock_8g"), CLOCK_HZ) for units in I_CLOCK_LATCHES})
    entries["divider"] = (ring.divider_clock(), CLOCK_HZ)
    return entries


def load_sums(side):
    """Capacitance (F) that the bench hangs on each net, {net: F}.

    side(key) gives one input's capacitance a side for a key of load_inputs.
    The slave outputs carry their next stages, and I the clock inputs that
    the bench leaves out.
    """
    next_d = sum(count * side(("data", units)) for units, count in D_NEXT.items())
    next_e = sum(count * side(("data", units)) for units, count in E_NEXT.items())
    extra_i = sum(count * side(("clock", units)) for units, count in I_CLOCK_LATCHES.items())
    extra_i += I_CLOCK_DIVIDERS * side("divider")
    loaded = {net: next_d for net in ("d0p", "d0n", "d1p", "d1n")}
    loaded.update({net: next_e for net in ("e0p", "e0n", "e1p", "e1n")})
    loaded.update(cip=extra_i, cin=extra_i)
    return loaded


def measure_loads(folder, header, netlist):
    """(load_sums, loads table) from AC runs of each input at the corner (athwart.loads), the larger side of each."""
    entries = load_inputs()
    found = loads.Loads(Path(folder) / "loads", header, netlist, entries.values())
    return load_sums(lambda key: found.side(*entries[key])), found.table()


def common_mode(folder, header, netlist):
    """vtcm at the corner from an operating point of the bias cell."""
    deck = Path(folder) / "detector_vtcm.sp"
    deck.write_text("\n".join([
        "* termination common mode", f'.include "{header}"', f'.include "{netlist}"',
        "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "xbias ibias vtcm vcc vdd 0 rx_bias",
        ".control", "op", "print v(vtcm)", ".endc", ".end", ""]))
    log = ngspice.run(deck, Path(folder) / "detector_vtcm.log", minutes=5)
    values = ngspice.measured(log.replace("v(vtcm)", "vtcm"))
    if "vtcm" not in values:
        raise RuntimeError("the bias run printed no v(vtcm)")
    return values["vtcm"]


def centre(folder, header, netlist, vcc, vtcm, pattern, loaded, bits=CENTRE_BITS):
    """Bench-clock edge (s) that puts the Q clock's crossing CENTRE_LAG UI after the median crossing.

    A short run of the whole bench on a clock that does not drift gives the
    median data crossing at the latch input and the clock buffers' delay,
    both modulo a UI. Capacitors in place of the samplers moved the median
    by 0.06 to 0.12 UI from that of the swept run, so the samplers stay.
    """
    bits += len(pattern) + 4
    sent = np.tile(pattern, bits // len(pattern) + 1)[:bits]
    stop = (bits - 4) * UI
    text = deck_text(header, netlist, vcc, vtcm, sent, 2 * UI, 0.0, stop, "detector_centre", loaded)
    deck = Path(folder) / "detector_centre.sp"
    deck.write_text(text)
    (Path(folder) / "detector_centre.txt").unlink(missing_ok=True)
    ngspice.run(deck, Path(folder) / "detector_centre.log", minutes=20)
    table = ngspice.read_wrdata(Path(folder) / "detector_centre.txt", ["lip", "lin", "cqp", "cqn"])
    t = table["time"]
    settled = t > (bits - 4 - len(pattern)) * UI
    data = measure.crossings(t[settled], (table["lip"] - table["lin"])[settled])
    clock = measure.crossings(t[settled], (table["cqp"] - table["cqn"])[settled])
    delay = circular_median(clock, UI) - UI / 2 - 2 * UI
    return float(np.mod(circular_median(data, UI) - UI / 2 - delay + CENTRE_LAG * UI, UI)) + 2 * UI


def whole_periods(times, start, period, count):
    """The times within count whole periods from start.

    At tt PRBS7 crosses the latch input in two clusters 0.11 UI apart, after
    single bits and after longer runs, with exactly half its crossings in
    each. Its median lies between the clusters only when every crossing of
    the pattern counts equally, so it is never taken over part of a period.
    """
    times = np.asarray(times, dtype=float)
    if count < 1 or not period > 0:
        raise ValueError(f"{count} periods of {period:g} s")
    stop = start + count * period
    inside = times[(times >= start) & (times < stop)]
    if inside.size == 0:
        raise ValueError("no crossing within the whole periods")
    return inside


def run_pattern(folder, header, netlist, vcc, vtcm, pattern, span, windows, edge, name, loaded, slide=SLIDE_BITS,
                lead=LEAD_BITS, buffer_cm=None, response=False):
    """One swept run: the late current, clock phase and votes in windows of one pattern period.

    The windows slide by slide bits, and each holds every crossing of the
    pattern once. The clock's sweep starts span / 2 UI before edge. With
    response the detector's delay after its slaves is measured too.
    """
    bits, first, drift = sweep(pattern, span, windows, lead)
    start_edge = edge - (span / 2 + drift * first) * UI
    stop = (first + len(pattern) * windows) * UI + 2 * UI
    text = deck_text(header, netlist, vcc, vtcm, bits, start_edge, drift, stop, name, loaded, buffer_cm=buffer_cm)
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    (Path(folder) / f"{name}.txt").unlink(missing_ok=True)
    ngspice.run(deck, Path(folder) / f"{name}.log", minutes=60)
    names = ["lip", "lin", "cqp", "cqn", "cip", "cin", "e0p", "e0n", "e1p", "e1n", "d0p", "d0n", "d1p", "d1n",
             "i(vmeter_p)", "i(vmeter_n)"] + DETECTOR_PROBES
    table = ngspice.read_wrdata(Path(folder) / f"{name}.txt", names)
    t = table["time"]
    data = table["lip"] - table["lin"]
    clock = table["cqp"] - table["cqn"]
    late_current = table["i(vmeter_p)"] - table["i(vmeter_n)"]
    clock_times = measure.crossings(t, clock)
    starts = np.arange(first, first + len(pattern) * (windows - 1) + 1, slide) * UI
    windows_s = [(begin, begin + len(pattern) * UI) for begin in starts]

    # votes of both edge latches over the whole sweep
    sweep_end = (first + len(pattern) * windows) * UI
    after, late = [], []
    for direction, positive, negative in ((1, "e0p", "e0n"), (-1, "e1p", "e1n")):
        a, v = votes(t, data, clock, table[positive] - table[negative], first * UI, sweep_end, UI, direction)
        after.append(a)
        late.append(v)
    after, late = np.concatenate(after), np.concatenate(late)

    means, phases = [], []
    for begin, end in windows_s:
        means.append(window_mean(t, late_current, begin, end))
        phases.append(circular_median(clock_times[(clock_times > begin) & (clock_times < end)], UI))
    data_times = whole_periods(measure.crossings(t, data), first * UI, len(pattern) * UI, windows)
    clock_i = table["cip"] - table["cin"]
    delays = {"d0": slave_delay(t, table["d0p"] - table["d0n"], clock_i, 1, first * UI),
              "d1": slave_delay(t, table["d1p"] - table["d1n"], clock_i, -1, first * UI),
              "e0": slave_delay(t, table["e0p"] - table["e0n"], clock, 1, first * UI),
              "e1": slave_delay(t, table["e1p"] - table["e1n"], clock, -1, first * UI)}
    inputs = {name: table[nets[0]] - (table[nets[1]] if len(nets) > 1 else 0.0) for name, nets in DETECTOR_INPUTS.items()}
    single = [name for name, nets in DETECTOR_INPUTS.items() if len(nets) == 1]
    switching, period = input_times(t, inputs, clock_i, first * UI, single)
    rising_i = measure.crossings(t, clock_i, 0.0, 1)
    rising_i = rising_i[rising_i > first * UI]
    rising_q = measure.crossings(t, clock, 0.0, 1)
    quadrature = float(np.median(rising_q[np.clip(np.searchsorted(rising_q, rising_i), 0, rising_q.size - 1)] - rising_i))
    delay = None
    if response:
        slaves = {name: table[f"{name}p"] - table[f"{name}n"] for name in ("d0", "e0", "d1", "e1")}
        delay = response_delay(t, slaves, late_current, first * UI)
    return dict(means=np.array(means), clock_phases=np.array(phases), crossings=data_times, after=after, late=late,
                windows=windows_s, drift=drift, delays=delays, quadrature=quadrature, response=delay,
                inputs=switching, gaps=input_gaps(switching, period))


def characteristic(folder, header, netlist, vcc, patterns=("prbs",), span=SPAN, windows=WINDOWS, vtcm=None):
    """Gain and offset of the detector at a corner, from one swept run a pattern.

    The phase of a window is the Q clock's median crossing at the edge
    latches plus their aperture delay, fitted from their own decisions, less
    the median data crossing at the latch input. A detector that balances
    its edge latches' votes therefore has its zero at phase 0 whatever the
    aperture. Returns {pattern: result}, where result holds gain (A per UI
    at the zero), offset (UI), aperture (UI), the characteristic (phases,
    means), the number of edge samples at transitions, the slaves' delays
    after their clocks (s), the Q clock's lag behind I (UI), the
    latency (UI), the detector inputs' switching times after I rises and
    the gaps between them (s), the CPU seconds of all the runs under
    "cpu_s" and the measured loads, (input, Hz, p side F, n side F), under
    "loads".

    The latency runs from an edge latch's sampling instant to the middle of
    the UI in which its cell sees both of its neighbours: half a UI to the
    next data sample, that slave's delay, and half a UI.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    start = _cpu()
    if vtcm is None:
        vtcm = common_mode(folder, header, netlist)
    loaded, table = measure_loads(folder, header, netlist)
    for name in patterns:
        pattern = PATTERNS[name]()
        edge = centre(folder, header, netlist, vcc, vtcm, pattern, loaded)
        run = run_pattern(folder, header, netlist, vcc, vtcm, pattern, span, windows, edge, f"detector_{name}", loaded)
        median = circular_median(run["crossings"], UI) / UI
        tau = sampling_instant(run["after"], run["late"]) / UI
        phase = np.array([wrap(clock / UI + tau - median) for clock in run["clock_phases"]])
        order = np.argsort(phase)
        offset, gain = zero(phase[order], run["means"][order])
        latency = 0.5 + (run["delays"]["d0"] + run["delays"]["d1"]) / 2 / UI - tau + 0.5
        results[name] = dict(gain=gain, offset=offset, aperture=tau, phases=phase[order], means=run["means"][order],
                             transitions=int(run["late"].size), delays=run["delays"], quadrature=run["quadrature"] / UI,
                             latency=latency, inputs=run["inputs"], gaps=run["gaps"])
    results["cpu_s"] = _cpu() - start
    results["loads"] = table
    return results


def _cpu():
    own = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own + children.ru_utime + children.ru_stime


# SHORT RUN FOR THE MODEL

def front_levels(folder, header, netlist):
    """(vtcm, common mode of the CML buffer's input) at the corner, pads at rest through 50 ohm (operating point)."""
    files = [header, netlist, ROOT / "circuits" / "lane_top.sp"]
    deck = Path(folder) / "detector_levels.sp"
    deck.write_text("\n".join(
        ["* front-end levels"] + [f'.include "{path}"' for path in files]
        + ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "xbias ibias vtcm vcc vdd 0 rx_bias", "rpadp padp vtcm 50",
           "rpadn padn vtcm 50", "xfront padp padn lip lin os5 os4 os3 os2 os1 os0 ibias vtcm vcc vdd 0 lane_front"]
        + codes.sources("os", 0, 6, "vdd", "0", signed=True).strip().split("\n")
        + [".control", "op", "let tcm = v(vtcm)", "let bcm = (v(xfront.c2p) + v(xfront.c2n)) / 2",
           "echo \"levels $&tcm $&bcm\"", ".endc", ".end", ""]))
    log = ngspice.run(deck, Path(folder) / "detector_levels.log", minutes=5)
    rows = [line.split()[1:] for line in log.split("\n") if line.split()[:1] == ["levels"]]
    if len(rows) != 1 or len(rows[0]) != 2:
        raise RuntimeError("the front-end levels run printed no levels")
    try:
        return float(rows[0][0]), float(rows[0][1])
    except ValueError:
        raise RuntimeError(f"garbled levels line: {' '.join(rows[0])}") from None


def short_characteristic(folder, header, netlist, vcc, span=SHORT_SPAN, windows=SHORT_WINDOWS):
    """Offset, gain and latency of the detector from one short run on the CML buffer alone.

    The bench driver feeds the lane's CML buffer at its common mode in the
    front end, so each transition reaches the latches at the same phase and
    the zero found is the detector's own, which the model then applies to
    its crossings. With no trace a short pattern serves, and the run costs
    about a quarter of one swept run of characteristic. The zero is taken
    midway between the early and late plateaus, where the votes turn over.
    The ring's proportional steps, measured on their own, already carry the
    detector's current at balance (returned as balance, A) and its late and
    early currents, so the model needs only that phase. The phase and offset follow characteristic. The latency
    runs from an edge latch's sampling instant to the change of the late
    current: half a UI to the next data sample, that slave's delay after its
    clock, and the detector's own delay from the slaves' outputs to the
    current. Returns a dict of offset and latency (UI), gain (A per UI),
    aperture (UI), delays (s) of the slaves and the detector (response),
    the transitions counted and cpu_s.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = _cpu()
    vtcm, buffer_cm = front_levels(folder, header, netlist)
    loaded, _ = measure_loads(folder, header, netlist)
    pattern = short_pattern()
    edge = (SHORT_LEAD_BITS + SHORT_EDGE_GUESS) * UI

    # a guess that misses the zero is moved onto it for one more run
    for attempt in range(2):
        run = run_pattern(folder, header, netlist, vcc, vtcm, pattern, span, windows, edge, f"detector_short{attempt}",
                          loaded, slide=SHORT_SLIDE_BITS, lead=SHORT_LEAD_BITS, buffer_cm=buffer_cm, response=True)
        median = circular_median(run["crossings"], UI) / UI
        tau = aperture(run["after"], run["late"]) / UI
        phase = np.array([wrap(clock / UI + tau - median) for clock in run["clock_phases"]])
        order = np.argsort(phase)
        means = run["means"][order]
        try:
            offset, gain, middle = plateau_zero(phase[order], means)
            break
        except ValueError:
            if attempt:
                raise
            edge -= float(phase[phase.size // 2]) * UI
    latency = vote_latency((run["delays"]["d0"] + run["delays"]["d1"]) / 2, tau, run["response"])
    return dict(offset=offset, gain=gain, latency=latency, aperture=tau, delays=dict(run["delays"], response=run["response"]),
                transitions=int(run["late"].size), phases=phase[order], means=means, balance=middle,
                cpu_s=_cpu() - start)
