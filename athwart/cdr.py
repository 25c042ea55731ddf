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


def lock_index(phase_ui, window, tolerance, hold):
    """Index of the first bit from which the clock counts as locked.

    phase_ui[n] is the phase error in UI measured at bit n (nan where the
    bit has no transition). Over every stretch of `hold` bits from lock on,
    the spread (standard deviation) of the last `window` transitions stays
    within `tolerance` and their mean moves by no more than `tolerance`. A
    static phase offset, such as a latch's aperture delay, is allowed. A
    slipping clock fails on the moving mean. Returns None when the run
    never locks.
    """
    phase = np.asarray(phase_ui, dtype=float)
    if phase.ndim != 1 or phase.size == 0:
        raise ValueError("phase_ui must be a non-empty 1-D array")
    if window < 2 or hold < 1 or not tolerance > 0:
        raise ValueError("window must be at least 2, hold at least 1 and tolerance positive")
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
        if spread[stretch].max() <= tolerance and np.ptp(mean[stretch]) <= tolerance:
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
