import math

import numpy as np
from scipy import signal, special

UI = 62.5e-12
PER_UI = 32              # model time points a UI
TARGET_BER = 1e-12


def q_inverse(rate):
    """Gaussian tail point: Q(x) = rate."""
    if not 0 < rate < 0.5:
        raise ValueError(f"rate {rate} must lie between 0 and 0.5")
    return float(math.sqrt(2) * special.erfcinv(2 * rate))


def _bits(name, bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0 or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must be a non-empty sequence of 0 and 1")
    return array.astype(float)


# PULSE RESPONSE

def pulse_response(t, v, bits, taps, per_ui=PER_UI, ui=UI, skip=0):
    """Least-squares pulse response of a waveform driven by a bit sequence.

    Bit k is sent over [k ui, (k + 1) ui), the first bit is held before
    time zero, and v(t) = level + sum over k of bits[k] p(t - k ui). Each of
    the per_ui phases of a UI is fitted apart. The first skip taps, before
    the response arrives, are held at zero. Returns (p, level, rms) with
    p[l, m] the response at (l + m / per_ui) ui after a bit starts (skip +
    taps rows), level[m] the all-zero level and rms the worst fit residual
    in volts.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    a = _bits("bits", bits)
    if t.ndim != 1 or t.size != v.size or t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise ValueError("t must rise and match v, and v must be finite")
    if skip < 0 or taps < 1:
        raise ValueError("skip must not be negative and taps must be positive")
    count = min(a.size, int(t[-1] / ui))
    if count < 3 * (taps + 1) + skip:
        raise ValueError(f"{count} bits are too few for {taps} taps")
    history = np.concatenate([np.full(skip + taps - 1, a[0]), a[:count]])
    design = np.lib.stride_tricks.sliding_window_view(history, skip + taps)[:, ::-1][:, skip:]
    design = np.hstack([np.ones((count, 1)), design])
    p = np.zeros((skip + taps, per_ui))
    level = np.zeros(per_ui)
    worst = 0.0
    for m in range(per_ui):
        samples = np.interp((np.arange(count) + m / per_ui) * ui, t, v)
        solution, *_ = np.linalg.lstsq(design, samples, rcond=None)
        level[m], p[skip:, m] = solution[0], solution[1:]
        worst = max(worst, float(np.sqrt(np.mean((design @ solution - samples) ** 2))))
    return p, level, worst


def linear_waveform(p, level, bits):
    """Waveform on the model grid (per_ui points a UI from time zero) for bits, first bit held before."""
    a = _bits("bits", bits)
    taps, per_ui = p.shape
    history = np.concatenate([np.full(taps - 1, a[0]), a])
    out = np.empty((a.size, per_ui))
    for m in range(per_ui):
        out[:, m] = level[m] + np.convolve(history, p[:, m], mode="valid")
    return out.reshape(-1)


# BUFFER

class Curve:
    """Monotone DC transfer curve, held flat beyond its ends."""

    def __init__(self, inputs, outputs):
        inputs = np.asarray(inputs, dtype=float)
        outputs = np.asarray(outputs, dtype=float)
        if inputs.ndim != 1 or inputs.size < 2 or inputs.size != outputs.size:
            raise ValueError("a curve needs at least two points of input and output")
        if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
            raise ValueError("the curve holds a value that is not finite")
        order = np.argsort(inputs)
        self.inputs, self.outputs = inputs[order], outputs[order]
        if np.any(np.diff(self.inputs) <= 0):
            raise ValueError("the curve's inputs repeat")
        if np.any(np.diff(self.outputs) < 0):
            raise ValueError("the curve does not rise")

    def __call__(self, x):
        return np.interp(x, self.inputs, self.outputs)

    def inverse(self, y):
        """Input that gives y, between the points where the curve rises."""
        rising = np.concatenate([[True], np.diff(self.outputs) > 0])
        if not self.outputs[0] <= y <= self.outputs[-1]:
            raise ValueError(f"{y} lies outside the curve's range")
        return float(np.interp(y, self.outputs[rising], self.inputs[rising]))

    def slope(self, x):
        """Small-signal slope at x from the neighbouring points."""
        index = int(np.clip(np.searchsorted(self.inputs, x), 1, self.inputs.size - 1))
        return float((self.outputs[index] - self.outputs[index - 1]) / (self.inputs[index] - self.inputs[index - 1]))


def output_pole(u, tau, step):
    """First-order low pass of unit DC gain on a uniform grid, starting settled at u[0]."""
    if not (tau > 0 and step > 0):
        raise ValueError("tau and step must be positive")
    alpha = math.exp(-step / tau)
    out, _ = signal.lfilter([1 - alpha], [1, -alpha], u, zi=[u[0] * alpha])
    return out


def fit_output_pole(times, buffer_input, latch, curve, after, step):
    """Pole and delay of the buffer's output that best carry curve(buffer_input) onto the latch input.

    Both waveforms are resampled on a uniform grid of step; only points
    after `after` count. Returns (tau, delay, rms) in seconds and volts.
    """
    grid = np.arange(times[0], times[-1], step)
    u = curve(np.interp(grid, times, buffer_input))
    y = np.interp(grid, times, latch)
    keep = grid > after
    if keep.sum() < 100:
        raise ValueError("too few points after the settling time to fit the buffer's pole")
    best = None
    for tau in np.arange(1e-12, 60e-12, 1e-12):
        filtered = output_pole(u, tau, step)
        for delay in np.arange(-5e-12, 10.5e-12, 0.5e-12):
            error = np.interp(grid - delay, grid, filtered) - y
            rms = float(np.sqrt(np.mean(error[keep] ** 2)))
            if best is None or rms < best[2]:
                best = (float(tau), float(delay), rms)
    return best


# FRONT END MODEL

class FrontEnd:
    """Driver, trace and front end as a linear response to the buffer input, the buffer's curve and its output pole.

    Offsets are differential volts at the pads. dac_v[code + 32] is the
    offset that a code adds, with the front end's own offset at code 0, so
    the latch input crosses zero where pads + dac_v = 0.
    """

    def __init__(self, pulse, level, buffer_gain, curve, tau, delay, dac_v, per_ui=PER_UI, ui=UI):
        self.pulse = np.asarray(pulse, dtype=float)
        self.level = np.asarray(level, dtype=float)
        if self.pulse.ndim != 2 or self.pulse.shape[1] != per_ui or self.level.shape != (per_ui,):
            raise ValueError("pulse must be taps by per_ui and level per_ui long")
        if not buffer_gain > 0:
            raise ValueError("the gain from the pads to the buffer input must be positive")
        self.buffer_gain = float(buffer_gain)
        self.curve = curve
        self.tau = float(tau)
        self.delay = float(delay)
        self.dac_v = [float(value) for value in dac_v]
        if len(self.dac_v) != 64:
            raise ValueError("dac_v must hold 64 codes")
        self.per_ui = per_ui
        self.ui = ui
        self.step = ui / per_ui

    def dac(self, code):
        if not -32 <= code < 32:
            raise ValueError(f"DAC code {code} is out of range")
        return self.dac_v[code + 32]

    def waveform(self, bits, offset_v):
        """(times, latch input) on the model grid for bits and a total offset at the pads (pads + DAC)."""
        buffer_input = linear_waveform(self.pulse, self.level, bits)
        buffer_input = buffer_input + self.buffer_gain * (offset_v - self.dac_v[32])
        latch = output_pole(self.curve(buffer_input), self.tau, self.step)
        times = np.arange(latch.size) * self.step + self.delay
        return times, latch

    def latch_input(self, bits, times, offset_code, pad_offset_v, start=0.0):
        """Latch input in volts at times (s) for bits sent from start, one UI each."""
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise ValueError("times must be a finite 1-D array")
        grid, latch = self.waveform(bits, pad_offset_v + self.dac(offset_code))
        local = times - start
        if local.size and (local.min() < 0 or local.max() > grid[-1]):
            raise ValueError(f"times {times.min():g} to {times.max():g} s lie outside the bits sent")
        return np.interp(local, grid, latch)


# CROSSINGS

def crossings(times, values, threshold=0.0):
    """(times, directions, slopes) of every crossing of threshold, linear between points."""
    times = np.asarray(times, dtype=float)
    shifted = np.asarray(values, dtype=float) - threshold
    if times.size != shifted.size or times.size < 2:
        raise ValueError("times and values must match and hold two points")
    above = shifted >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    low, high = shifted[index], shifted[index + 1]
    share = -low / (high - low)
    rate = (high - low) / (times[index + 1] - times[index])
    return times[index] + share * (times[index + 1] - times[index]), np.sign(rate).astype(int), np.abs(rate)


def boundary_crossings(times, values, bits, delay, ui=UI, threshold=0.0):
    """Crossing of each bit boundary at the latch, in UI after the boundary's nominal time.

    Boundary n lies between bits n - 1 and n, nominally at n ui + delay.
    For each boundary with a transition the crossing of the right direction
    nearest to it within half a UI is taken. Returns (offsets, slopes) over
    boundaries, nan where there is no transition or the waveform ends;
    ValueError when a transition has no crossing, as the eye is then shut.
    """
    a = _bits("bits", bits)
    found, direction, rate = crossings(times, values, threshold)
    offsets = np.full(a.size, np.nan)
    slopes = np.full(a.size, np.nan)
    nominal = np.arange(a.size) * ui + delay
    low = np.searchsorted(found, nominal - ui / 2)
    high = np.searchsorted(found, nominal + ui / 2)
    for n in range(1, a.size):
        if a[n] == a[n - 1] or nominal[n] + ui / 2 > times[-1] or nominal[n] - ui / 2 < times[0]:
            continue
        wanted = 1 if a[n] > a[n - 1] else -1
        near = [index for index in range(low[n], high[n]) if direction[index] == wanted]
        if not near:
            raise ValueError(f"boundary {n} has a transition but no crossing within half a UI")
        best = min(near, key=lambda index: abs(found[index] - nominal[n]))
        offsets[n] = (found[best] - nominal[n]) / ui
        slopes[n] = rate[best] * ui
    return offsets, slopes


def crossing_table(offsets, slopes, bits, size, after, gain):
    """Mean crossing (UI) and slope (V/UI at the pads) for each pattern of size bits around a boundary.

    A pattern is read oldest bit first, its boundary between the bits
    after + 1 and after counted from the newest. Patterns without a
    transition hold nan; ValueError when a pattern with one never occurs.
    """
    a = np.asarray(bits).astype(int)
    total = np.zeros(1 << size)
    rate = np.zeros(1 << size)
    count = np.zeros(1 << size)
    for n in range(size - after - 1, a.size - after):
        if not np.isfinite(offsets[n]):
            continue
        pattern = 0
        for position in range(size - 1, -1, -1):
            pattern = (pattern << 1) | a[n + after - position]
        total[pattern] += offsets[n]
        rate[pattern] += slopes[n]
        count[pattern] += 1
    crossing, slope = [], []
    for pattern in range(1 << size):
        moving = ((pattern >> after) ^ (pattern >> (after + 1))) & 1
        if moving and count[pattern] == 0:
            raise ValueError(f"pattern {pattern:0{size}b} never occurs")
        crossing.append(float(total[pattern] / count[pattern]) if moving else math.nan)
        slope.append(float(rate[pattern] / count[pattern] / gain) if moving else math.nan)
    return crossing, slope


# PEAK DISTORTION

def peak_distortion(front, phases, offset_v=0.0, recent=6, following=2):
    """Worst-case inner eye at the latch input at each sampling phase.

    phases are times in UI after a bit starts. The buffer limits and its
    output pole remembers the last crossing, so the bit sampled, the recent
    bits before it and the following bits are tried in every combination
    through the whole model. Every older or later bit is set from the
    linear pulse response at the buffer input, where its cursor pulls the
    sample the wrong way (peak distortion). Returns (worst one, worst zero)
    arrays in volts; the eye is their difference where the one lies above
    zero and the zero below.
    """
    taps = front.pulse.shape[0]
    ones, zeros = [], []
    for phase in np.atleast_1d(phases):
        main, m = divmod(int(round(phase * front.per_ui)), front.per_ui)
        if not following <= main < taps - recent:
            raise ValueError(f"phase {phase} UI lies outside the pulse response")
        cursors = front.pulse[:, m]
        free = list(range(main - following, main + recent + 1))
        worst = {1: math.inf, 0: -math.inf}
        for value in (1, 0):
            # cursor l meets the bit sent l UI before the newest one, which ends the sequence
            base = ((cursors < 0) if value else (cursors > 0)).astype(int)
            for word in range(1 << len(free)):
                pattern = base.copy()
                for position, cursor in enumerate(free):
                    pattern[cursor] = (word >> position) & 1
                if pattern[main] != value:
                    continue
                times, latch = front.waveform(pattern[::-1], offset_v)
                sample = float(np.interp((taps - 1 + m / front.per_ui) * front.ui, times, latch))
                worst[value] = min(worst[value], sample) if value else max(worst[value], sample)
        ones.append(worst[1])
        zeros.append(worst[0])
    return np.array(ones), np.array(zeros)


def eye_opening(ones, zeros, phases):
    """(best height, its phase, width in UI) of an eye sampled on a uniform phase grid.

    The width is the longest run of phases where the worst one lies above
    zero and the worst zero below.
    """
    ones, zeros, phases = (np.asarray(values, dtype=float) for values in (ones, zeros, phases))
    if not (ones.size == zeros.size == phases.size) or ones.size < 2:
        raise ValueError("ones, zeros and phases must match and hold two points")
    height = ones - zeros
    best = int(np.argmax(height))
    open_ = (ones > 0) & (zeros < 0)
    run = longest = 0
    for flag in open_:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return float(height[best]), float(phases[best]), float(longest * (phases[1] - phases[0]))


def inner_eye(values, bits):
    """Least one minus greatest zero of latch-input samples, with the bit each sample holds."""
    values = np.asarray(values, dtype=float)
    a = _bits("bits", bits)
    if values.size != a.size:
        raise ValueError(f"{values.size} samples and {a.size} bits")
    if a.all() or not a.any():
        raise ValueError("the eye needs both ones and zeros")
    return float(values[a == 1].min() - values[a == 0].max())


# BANG-BANG LOOP

class Loop:
    """The clock recovery loop in UI steps: Alexander votes, proportional step, latency, integral path.

    Phase theta is the edge clock's position after the nominal boundary in
    UI; a late edge sample (after the crossing) votes late, which raises the
    ring and pulls theta back.
    """

    def __init__(self, ring_hz, late_hz, early_hz, latency_ui, detector_offset_ui=0.0, quadrature_error_ui=0.0,
                 random_jitter_ui=0.0, fine_step_hz=0.0, integral_votes=32, frequency_error_hz=0.0,
                 kvcc_hz_per_v=0.0, die_ripple_vpp=0.0, ripple_hz=200e6, ring_walk_ui=0.0, ui=UI):
        if not (ring_hz > 0 and late_hz > 0 > early_hz and latency_ui >= 0 and random_jitter_ui >= 0
                and ring_walk_ui >= 0):
            raise ValueError("the loop needs a ring frequency, late > 0 > early and no negative latency or jitter")
        self.ring_hz, self.late_hz, self.early_hz = ring_hz, late_hz, early_hz
        self.latency = int(round(latency_ui))
        self.detector_offset = detector_offset_ui
        self.quadrature_error = quadrature_error_ui
        self.sigma = random_jitter_ui
        self.walk = ring_walk_ui
        self.fine_step_hz = fine_step_hz
        self.integral_votes = integral_votes
        self.frequency_error_hz = frequency_error_hz
        self.kvcc, self.ripple_vpp, self.ripple_hz = kvcc_hz_per_v, die_ripple_vpp, ripple_hz
        self.ui = ui

    def supply_jitter_uipp(self):
        """Peak-to-peak phase that supply pushing gives under the die ripple, untracked."""
        amplitude = abs(self.kvcc) * self.ripple_vpp / 2
        return 2 * amplitude / (self.ring_hz * 2 * math.pi * self.ripple_hz * self.ui)

    def dither_ui(self):
        """Phase the proportional step moves over the loop latency."""
        return max(self.late_hz, -self.early_hz) / self.ring_hz * max(self.latency, 1)

    def run(self, edge_crossings, jitter_ui=None, seed=1):
        """Edge-clock phase at every boundary.

        edge_crossings holds each boundary's crossing at the edge latches in
        UI (nan without a transition); jitter_ui, where given, moves every
        crossing (sinusoidal jitter on the data). The ring's phase walks by
        a normal step each UI, and the random jitter is drawn afresh at each
        sample. Returns theta over the boundaries.
        """
        crossings = np.asarray(edge_crossings, dtype=float)
        count = crossings.size
        moves = np.zeros(count) if jitter_ui is None else np.asarray(jitter_ui, dtype=float)
        if moves.size != count:
            raise ValueError("jitter must hold one value a boundary")
        noise = np.random.default_rng(seed).normal(0.0, self.sigma, count) if self.sigma > 0 else np.zeros(count)
        walk = np.random.default_rng([seed, 1]).normal(0.0, self.walk, count) if self.walk > 0 else np.zeros(count)
        n_time = np.arange(count)
        supply = self.kvcc * self.ripple_vpp / 2 * np.sin(2 * math.pi * self.ripple_hz * n_time * self.ui + 0.3)
        moving = np.isfinite(crossings).tolist()

        # plain lists and locals, because the loop runs once a bit in Python
        targets = (crossings + moves).tolist()
        noise, walk, supply = noise.tolist(), walk.tolist(), supply.tolist()
        theta = [0.0] * count
        votes = [0] * count
        steps = {1: self.late_hz / 2, -1: self.early_hz / 2, 0: 0.0}
        detector, latency, ring_hz = self.detector_offset, self.latency, self.ring_hz
        frequency_error, fine_step, integral_votes = self.frequency_error_hz, self.fine_step_hz, self.integral_votes
        phase = 0.0
        fine_hz = -frequency_error
        tally = 0
        for n in range(count):
            theta[n] = phase
            if moving[n]:
                sample = phase - detector + noise[n]
                vote = 1 if sample > targets[n] else -1
                votes[n] = vote
                if n % 16 == 0:
                    tally += vote
                    if abs(tally) >= integral_votes:
                        fine_hz += math.copysign(fine_step, tally)
                        tally = 0
            late = n - latency
            proportional = (steps[votes[late]] if late >= 0 else 0.0) + (steps[votes[late - 1]] if late >= 1 else 0.0)
            phase -= (proportional + fine_hz + frequency_error + supply[n]) / ring_hz - walk[n]
        return np.array(theta)

    def data_instants(self, theta):
        """Data sampling instant of the bit after each boundary, in UI after that boundary."""
        return np.asarray(theta) + 0.5 - self.quadrature_error


def bathtub(instants, data_crossings, sigma_ui, shifts, jitter_ui=None):
    """Estimated error rate of the data samples when every instant is moved by each shift (UI).

    Bit n is wrong when its sampling instant falls before its own left
    crossing or after the next boundary's crossing; each crossing carries
    the Gaussian random jitter sigma_ui. Rates count every bit.
    """
    instants = np.asarray(instants, dtype=float)
    crossings = np.asarray(data_crossings, dtype=float)
    if instants.size != crossings.size or instants.size < 2:
        raise ValueError("instants and crossings must match")
    if not sigma_ui > 0:
        raise ValueError("the bathtub needs a random jitter above zero")
    if jitter_ui is not None:
        crossings = crossings + np.asarray(jitter_ui, dtype=float)
    left = np.isfinite(crossings[:-1])
    right = np.isfinite(crossings[1:])
    bits = instants.size - 1
    rates = []
    for shift in np.atleast_1d(shifts):
        sample = instants[:-1] + shift
        early = special.erfc((sample[left] - crossings[:-1][left]) / sigma_ui / math.sqrt(2)) / 2
        late = special.erfc((1 + crossings[1:][right] - sample[right]) / sigma_ui / math.sqrt(2)) / 2
        rates.append((early.sum() + late.sum()) / bits)
    return np.array(rates)


def margin_from_bathtub(shifts, rates, target=TARGET_BER):
    """Twice the lesser distance from shift zero to the edges where the rate reaches target.

    shifts must be a rising grid holding zero. The edges are interpolated
    on the logarithm of the rate. A sampling instant outside the open
    region gives minus twice its distance to the nearer open point; no
    open point at all gives minus the grid's span.
    """
    shifts = np.asarray(shifts, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if shifts.size != rates.size or shifts.size < 3 or np.any(np.diff(shifts) <= 0):
        raise ValueError("shifts must rise and match the rates")
    if not shifts[0] < 0 < shifts[-1]:
        raise ValueError("the shifts must hold zero inside the grid")
    logs = np.log10(np.maximum(rates, 1e-300))
    goal = math.log10(target)
    centre = int(np.argmin(np.abs(shifts)))
    open_ = logs <= goal
    if not open_[centre]:
        if not open_.any():
            return -float(shifts[-1] - shifts[0])
        return -2 * float(np.min(np.abs(shifts[open_])))

    def edge(indices):
        previous = centre
        for index in indices:
            if not open_[index]:
                a, b = logs[previous], logs[index]
                share = (goal - a) / (b - a) if b != a else 0.0
                return float(shifts[previous] + share * (shifts[index] - shifts[previous]))
            previous = index
        return float(shifts[previous])

    left = edge(range(centre - 1, -1, -1))
    right = edge(range(centre + 1, shifts.size))
    return 2 * min(-left, right)


# THE MODEL OF ONE CORNER

class Model:
    """Front end, crossings and loop of one corner, with the LaneParameters that the logic reads.

    delay is the time from a bit boundary at the driver to the median
    crossing at the latch input.
    """

    def __init__(self, front, parameters, delay, loop_settings, notes=None):
        self.front = front
        self.parameters = parameters
        self.delay = float(delay)
        self.loop_settings = dict(loop_settings)
        self.notes = dict(notes or {})

    def latch_input(self, bits, times, offset_code, pad_offset_v, start=0.0):
        """Differential latch input in volts at times, for bits sent from start (bit k over k to k + 1 UI)."""
        return self.front.latch_input(bits, times, offset_code, pad_offset_v, start)

    def bit_at(self, instants, start=0.0):
        """Index of the bit that each sampling instant falls in, at the latch."""
        return np.floor((np.asarray(instants, dtype=float) - start - self.delay) / self.front.ui).astype(int)

    def eye_height(self, bits, instants, offset_code, pad_offset_v, start=0.0):
        """Inner eye of the model's latch input at the given sampling instants, in volts."""
        a = _bits("bits", bits)
        index = self.bit_at(instants, start)
        if index.size == 0 or index.min() < 0 or index.max() >= a.size:
            raise ValueError("a sampling instant falls outside the bits sent")
        values = self.latch_input(a, instants, offset_code, pad_offset_v, start)
        return inner_eye(values, a[index])

    def loop(self, **changes):
        return Loop(**{**self.loop_settings, **changes})

    def edges(self, bits, offset_code, pad_offset_v):
        """Data and edge crossings (UI after each nominal boundary) of a bit sequence."""
        p = self.parameters
        times, latch = self.front.waveform(bits, pad_offset_v + self.front.dac(offset_code))
        gain = p.front_gain
        data, _ = boundary_crossings(times, latch, bits, self.delay, self.front.ui, -gain * p.data_offset_v)
        edge, _ = boundary_crossings(times, latch, bits, self.delay, self.front.ui, -gain * p.edge_offset_v)
        return data, edge

    def pda_eye(self, offset_v=0.0, points=None):
        """Peak-distortion eye over one UI from the median crossing: (phases after it, worst ones, worst zeros)."""
        points = points or self.front.per_ui
        start = self.delay / self.front.ui
        phases = start + np.arange(points + 1) / points
        ones, zeros = peak_distortion(self.front, phases, offset_v)
        return phases - start, ones, zeros

    def sampling_phase(self):
        """Data sampling instant after the median crossing where the loop settles, in UI."""
        p = self.parameters
        return 0.5 + p.detector_offset_ui - p.quadrature_error_ui
