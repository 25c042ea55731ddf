from dataclasses import dataclass

import numpy as np

from . import measure


def _positive(name, value):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} = {value} must be positive")
    return float(value)


# RING

def frequency(t, clock, start, stop, least_periods=4):
    """Mean frequency of a differential clock from its rising crossings in start..stop."""
    rising = measure.crossings(t, clock, 0.0, 1)
    rising = rising[(rising > start) & (rising < stop)]
    if rising.size < least_periods + 1:
        raise ValueError(f"only {max(rising.size - 1, 0)} whole periods between {start:g} and {stop:g} s")
    return (rising.size - 1) / (rising[-1] - rising[0])


# PHASE

def arrival(t, data, after):
    """Time of the first data crossing after `after`, when the data reaches the latches."""
    times = measure.crossings(t, data)
    times = times[times > after]
    if times.size == 0:
        raise ValueError(f"no data crossing after {after:g} s")
    return float(times[0])


def crossing_phase(t, data, start, ui):
    """Circular mean phase of the data's zero crossings after start, in seconds after a multiple of ui."""
    ui = _positive("ui", ui)
    times = measure.crossings(t, data)
    times = times[times > start]
    if times.size == 0:
        raise ValueError(f"no crossing after {start:g} s")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (times % ui) / ui)))
    return (angle % (2 * np.pi)) / (2 * np.pi) * ui


def phase_errors(t, data, clock, start, ui):
    """Phase error in UI at each crossing of the edge clock after start.

    For each crossing of the clock (both directions) the nearest data crossing
    within half a UI gives (t_data - t_clock) / ui, positive when the data
    crosses after the clock. Instants with no data crossing that close get
    nan. Returns (instants, phase).
    """
    ui = _positive("ui", ui)
    instants = measure.crossings(t, clock)
    instants = instants[instants > start]
    times = measure.crossings(t, data)
    phase = np.full(instants.size, np.nan)
    if times.size == 0:
        return instants, phase
    nearest = np.searchsorted(times, instants)
    for n, instant in enumerate(instants):
        offset = times[max(nearest[n] - 1, 0):nearest[n] + 1] - instant
        close = offset[np.abs(offset) < ui / 2]
        if close.size:
            phase[n] = close[np.argmin(np.abs(close))] / ui
    return instants, phase


def lock_index(phase_ui, window, tolerance, hold, spread=None):
    """Index of the first bit from which the clock counts as locked.

    phase_ui[n] is the phase error in UI measured at bit n (nan where the
    bit has no transition). Over every stretch of `hold` bits from lock on,
    the spread (standard deviation) of the last `window` transitions stays
    within `spread` (by default `tolerance`) and their mean moves by no more
    than `tolerance`. A static phase offset, such as a latch's aperture
    delay, is allowed. A slipping clock fails on the moving mean, and one
    that slips fast on the spread. Returns None when the run never locks.
    """
    phase = np.asarray(phase_ui, dtype=float)
    if phase.ndim != 1 or phase.size == 0:
        raise ValueError("phase_ui must be a non-empty 1-D array")
    spread_limit = tolerance if spread is None else spread
    if window < 2 or hold < 1 or not tolerance > 0 or not spread_limit > 0:
        raise ValueError("window must be at least 2, hold at least 1 and the tolerances positive")
    known = np.nonzero(np.isfinite(phase))[0]
    if known.size < window:
        return None

    # mean and spread over the last `window` transitions, held between them
    values = np.lib.stride_tricks.sliding_window_view(phase[known], window)
    mean = np.full(phase.size, np.nan)
    spread = np.full(phase.size, np.nan)
    mean[known[window - 1:]] = values.mean(axis=1)
    spread[known[window - 1:]] = values.std(axis=1)
    for series in (mean, spread):
        last = np.nan
        for n in range(phase.size):
            if np.isfinite(series[n]):
                last = series[n]
            series[n] = last

    for first in range(phase.size - hold + 1):
        stretch = slice(first, first + hold)
        if not np.all(np.isfinite(spread[stretch])):
            continue
        if spread[stretch].max() <= spread_limit and np.ptp(mean[stretch]) <= tolerance:
            return first
    return None


# STREAMS

def sampled_bits(t, signal, clock, start, stop, period, phases=16):
    """Bits of a stream read once a clock period, at the phase where the stream is most open.

    The rising crossings of the clock in start..stop - period are tried at
    `phases` offsets over one period, and the offset whose least |signal| is
    largest wins. Returns (bits, least |signal| at that offset).
    """
    period = _positive("period", period)
    edges = measure.crossings(t, clock, 0.0, 1)
    edges = edges[(edges > start) & (edges < stop - period)]
    if edges.size == 0:
        raise ValueError(f"the clock has no rising edge between {start:g} and {stop - period:g} s")
    best = None
    for step in range(phases):
        values = measure.sample(t, signal, edges + step * period / phases)
        opening = float(np.min(np.abs(values)))
        if best is None or opening > best[0]:
            best = (opening, values)
    return (best[1] > 0).astype(np.uint8), best[0]


# OFFSET

def edge_split(t, data, clock, edge_rising, edge_falling, start, ui, least=20):
    """Share of ones among the edge samples taken at data transitions.

    edge_rising is the output of the edge latch that holds from each rising
    crossing of the clock, edge_falling that of the latch that holds from
    each falling one. Each latch is read 0.75 UI into its hold. The bits on
    either side of an edge are read from the data half a UI away, where the
    eye is open, as the data samplers would give them. Raises when fewer than
    `least` transitions were seen.
    """
    ui = _positive("ui", ui)
    ones = transitions = 0
    for direction, held_signal in ((1, edge_rising), (-1, edge_falling)):
        edges = measure.crossings(t, clock, 0.0, direction)
        edges = edges[(edges > start) & (edges < t[-1] - 2 * ui)]
        if edges.size == 0:
            continue
        held = measure.sample(t, held_signal, edges + 0.75 * ui)
        left = measure.sample(t, data, edges - ui / 2) > 0
        right = measure.sample(t, data, edges + ui / 2) > 0
        moving = left != right
        ones += int(np.count_nonzero(held[moving] > 0))
        transitions += int(np.count_nonzero(moving))
    if transitions < least:
        raise ValueError(f"only {transitions} transitions reached the edge samplers")
    return ones / transitions


def crossing_slope(t, data, start, stop):
    """Median rate of the data at its zero crossings in start..stop, in V/s (positive)."""
    t, data = np.asarray(t, dtype=float), np.asarray(data, dtype=float)
    times = measure.crossings(t, data)
    times = times[(times > start) & (times < stop)]
    if times.size == 0:
        raise ValueError(f"no data crossing between {start:g} and {stop:g} s")
    rate = np.gradient(data, t)
    return float(np.median(np.abs(np.interp(times, t, rate))))


# SAME-BIT COMPARISON

@dataclass(frozen=True)
class EdgeSamples:
    """One edge latch's sampling instants (its clock crossings) and its decisions there."""

    instants: np.ndarray
    decisions: np.ndarray


@dataclass(frozen=True)
class SameBit:
    """An edge latch's decisions at transitions against a reference of its input.

    A lean counts the decisions of 1 where the reference gave 0, less those
    of 0 where it gave 1. An offset leans rising and falling transitions the
    same way; a sampling instant away from the reference's leans them
    opposite ways.
    """

    rising: int
    falling: int
    rising_lean: int
    falling_lean: int
    differing: int
    aperture: float     # latch's sampling delay after its clock crossing, s
    skew: float         # half the gap between the rising and falling thresholds, s; positive favours ones

    @property
    def same_way(self):
        """The lesser lean when both directions lean the same way, else 0."""
        if self.rising_lean * self.falling_lean > 0:
            return min(abs(self.rising_lean), abs(self.falling_lean))
        return 0


def edge_decisions(t, clock, output, direction, start, stop, ui, read=0.75):
    """An edge latch that holds from each crossing of clock in direction, read `read` UI into its hold."""
    ui = _positive("ui", ui)
    instants = measure.crossings(t, clock, 0.0, direction)
    instants = instants[(instants > start) & (instants < min(stop, t[-1]) - 2 * ui)]
    if instants.size == 0:
        raise ValueError(f"the clock has no crossing between {start:g} and {stop:g} s")
    decisions = (measure.sample(t, output, instants + read * ui) > 0).astype(np.uint8)
    return EdgeSamples(instants, decisions)


def threshold(delays, new):
    """Delay below which the decisions take the new bit, fitted to transitions.

    delays[k] is the data crossing of transition k after the latch's clock
    crossing and new[k] whether the latch decided the bit after the
    transition. The threshold with the fewest misfits wins, the middle of
    the range when several do.
    """
    delays = np.asarray(delays, dtype=float)
    new = np.asarray(new, dtype=bool)
    if delays.size == 0 or delays.size != new.size:
        raise ValueError("the threshold needs transitions with a decision each")
    order = np.argsort(delays)
    delays, new = delays[order], new[order]
    # candidate k puts the threshold between delays[k - 1] and delays[k]
    misfits = np.array([np.count_nonzero(~new[:k]) + np.count_nonzero(new[k:]) for k in range(delays.size + 1)])
    best = np.nonzero(misfits == misfits.min())[0]
    span = np.concatenate([[delays[0] - 1e-12], delays, [delays[-1] + 1e-12]])
    lowest = 0.5 * (span[best[0]] + span[best[0] + 1])
    highest = 0.5 * (span[best[-1]] + span[best[-1] + 1])
    return 0.5 * (lowest + highest)


def same_bit(t, data, samples, ui, reference=None, aperture=None, least=8):
    """An edge latch's decisions at every transition against a reference of its input.

    A transition is an edge instant where the data half a UI before and half
    a UI after differ in sign. The reference is the sign of the data
    waveform, or of reference(times) where given (a model's latch input),
    taken at the clock crossing plus the latch's aperture. The aperture is
    the mean of the rising and falling thresholds fitted to the decisions,
    unless given, so that only an offset (which parts the two thresholds)
    leans both directions the same way. Raises when either direction has
    fewer than `least` transitions.
    """
    ui = _positive("ui", ui)
    instants = np.asarray(samples.instants, dtype=float)
    decisions = np.asarray(samples.decisions).astype(bool)
    if instants.size != decisions.size or instants.size == 0:
        raise ValueError("edge instants and decisions differ in number or are empty")
    before = measure.sample(t, data, instants - ui / 2) > 0
    after = measure.sample(t, data, instants + ui / 2) > 0
    moving = before != after
    times = measure.crossings(t, data)
    delays = np.full(instants.size, np.nan)
    for index in np.nonzero(moving)[0]:
        near = times[np.abs(times - instants[index]) < ui / 2]
        if near.size:
            delays[index] = near[np.argmin(np.abs(near - instants[index]))] - instants[index]
    moving &= np.isfinite(delays)
    rising, falling = moving & after, moving & ~after
    if min(np.count_nonzero(rising), np.count_nonzero(falling)) < least:
        raise ValueError(f"only {np.count_nonzero(rising)} rising and {np.count_nonzero(falling)} falling transitions, "
                         f"{least} of each needed")
    new = decisions == after
    rising_threshold = threshold(delays[rising], new[rising])
    falling_threshold = threshold(delays[falling], new[falling])
    skew = 0.5 * (rising_threshold - falling_threshold)
    if aperture is None:
        aperture = 0.5 * (rising_threshold + falling_threshold)
    values = reference(instants + aperture) if reference is not None else measure.sample(t, data, instants + aperture)
    values = np.asarray(values, dtype=float)
    if values.shape != instants.shape or not np.all(np.isfinite(values)):
        raise ValueError("the reference gave no finite value for every instant")
    expected = values > 0
    ones = decisions & ~expected
    zeros = ~decisions & expected
    lean = {name: int(np.count_nonzero(ones & chosen)) - int(np.count_nonzero(zeros & chosen))
            for name, chosen in (("rising", rising), ("falling", falling))}
    return SameBit(int(np.count_nonzero(rising)), int(np.count_nonzero(falling)), lean["rising"], lean["falling"],
                   int(np.count_nonzero((ones | zeros) & moving)), float(aperture), float(skew))


# DECIMATOR CLOCK

@dataclass(frozen=True)
class CaptureMargin:
    before: float   # least time from an input change to the capture edge, s
    after: float    # least time from the capture edge to an input change, s


def capture_margin(t, clock, inputs, start, stop, period):
    """Room around the rising crossings of clock left by the changes of the inputs.

    Only changes within one period of `period` either side of a capture edge
    count, since the inputs move on a grid of that period and anything
    further away (a select that turns half a capture cycle later) cannot
    reach the edge. Raises when the window holds no capture edge or no change
    near one.
    """
    period = _positive("period", period)
    captures = measure.crossings(t, clock, 0.0, 1)
    captures = captures[(captures > start + period) & (captures < stop - period)]
    if captures.size == 0:
        raise ValueError(f"no capture edge between {start:g} and {stop:g} s")
    changes = np.sort(np.concatenate([measure.crossings(t, signal) for signal in inputs])) if len(inputs) else np.array([])
    before, after = [], []
    for capture in captures:
        near = changes[np.abs(changes - capture) < period] - capture
        before += list(-near[near <= 0])
        after += list(near[near > 0])
    if not before or not after:
        raise ValueError("no input change lies within a period of a capture edge")
    return CaptureMargin(before=float(min(before)), after=float(min(after)))


def delay_after(t, reference, clock, start, stop, reference_direction, clock_direction, period):
    """Median delay from each crossing of reference to the next crossing of clock, modulo period."""
    period = _positive("period", period)
    marks = measure.crossings(t, reference, 0.0, reference_direction)
    edges = measure.crossings(t, clock, 0.0, clock_direction)
    edges = edges[(edges > start) & (edges < stop)]
    marks = marks[marks < stop]
    if edges.size == 0 or marks.size == 0:
        raise ValueError(f"no crossing of the clock or the reference between {start:g} and {stop:g} s")
    index = np.searchsorted(marks, edges) - 1
    if np.any(index < 0):
        raise ValueError("a clock edge comes before every reference crossing")
    return float(np.median((edges - marks[index]) % period))


def own_frequency(locked_hz, detector_v, balanced_v, hz_per_volt):
    """The ring's frequency at its codes with the detector balanced, inferred from a locked run.

    In lock the ring runs at locked_hz because the detector's mean output
    detector_v (ipp - ipn) has moved it by hz_per_volt times its distance
    from balanced_v, the output with the detector held balanced.
    """
    for name, value in (("locked_hz", locked_hz), ("detector_v", detector_v), ("balanced_v", balanced_v),
                        ("hz_per_volt", hz_per_volt)):
        if not np.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
    if hz_per_volt == 0:
        raise ValueError("the proportional path has no gain")
    return float(locked_hz - hz_per_volt * (detector_v - balanced_v))
