import dataclasses

import numpy as np

CODE_LOW, CODE_HIGH = -32, 31
MAX_MISFIT_SHARE = 0.2   # decisions on the wrong side of the fitted threshold, per slope


@dataclasses.dataclass(frozen=True)
class Threshold:
    """A latch's threshold in pad volts, from the decisions on both slopes of a triangle."""

    volts: float         # mean of the two slopes
    rising: float
    falling: float
    misfits: int
    decisions: int

    @property
    def hysteresis(self):
        return self.rising - self.falling


# DECISIONS

def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} is empty or not a single vector")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a number")
    return array


def hold_instants(time, clock, start=0.0):
    """Times after start where a latch's clock (its ckp - ckn) falls through zero, so it stops tracking."""
    time, clock = _finite("time", time), _finite("clock", clock)
    if time.size != clock.size:
        raise ValueError(f"time has {time.size} points and the clock {clock.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    index = np.nonzero((clock[:-1] > 0) & (clock[1:] <= 0))[0]
    instants = time[index] + (time[index + 1] - time[index]) * clock[index] / (clock[index] - clock[index + 1])
    instants = instants[instants >= start]
    if instants.size < 2:
        raise ValueError(f"the clock falls through zero {instants.size} times after {start:.4g} s")
    return instants


def latch_decisions(time, clock, output, level, start=0.0, read_delay=40e-12, slope_window=20e-12):
    """(levels, decisions, rising) at each instant that a clocked latch holds.

    A decision is the sign of the latch output read_delay after the hold
    begins, and its level is the pad voltage at that instant. rising tells
    whether the pad voltage was rising there, over +-slope_window. Every
    decision must be read before the waveform ends.
    """
    time, output, level = _finite("time", time), _finite("output", output), _finite("level", level)
    if not time.size == output.size == level.size:
        raise ValueError("time, output and level differ in length")
    instants = hold_instants(time, clock, start)
    instants = instants[instants + read_delay <= time[-1]]
    if instants.size < 2:
        raise ValueError("the waveform ends before two decisions are read")
    levels = np.interp(instants, time, level)
    decisions = np.interp(instants + read_delay, time, output) > 0
    slope = np.interp(instants + slope_window, time, level) - np.interp(instants - slope_window, time, level)
    return levels, decisions, slope > 0


def step_threshold(levels, decisions):
    """(threshold, misfits) of decisions taken at levels, a one being the higher side.

    The threshold splits the sorted levels so that as many decisions lie below
    it as there are zeros, midway between the two levels at the split, so a
    clean step gives the midpoint of its last zero and first one. Misfits are
    the decisions on the wrong side of it. The lowest decision must be a zero
    and the highest a one, or the threshold lies outside the levels swept.
    """
    levels = _finite("levels", levels)
    decisions = np.asarray(decisions)
    if decisions.shape != levels.shape:
        raise ValueError(f"{levels.size} levels and {decisions.size} decisions")
    if decisions.dtype != bool:
        raise ValueError("decisions must be booleans")
    order = np.argsort(levels, kind="stable")
    levels, decisions = levels[order], decisions[order]
    if decisions[0] or not decisions[-1]:
        raise ValueError(f"the threshold lies outside {levels[0] * 1e3:.3f} to {levels[-1] * 1e3:.3f} mV")
    zeros = int(np.count_nonzero(~decisions))
    misfits = int(np.count_nonzero(decisions[:zeros]) + np.count_nonzero(~decisions[zeros:]))
    return (levels[zeros - 1] + levels[zeros]) / 2, misfits


def latch_threshold(levels, decisions, rising, max_misfit_share=MAX_MISFIT_SHARE):
    """Threshold of a latch as the mean of its rising-slope and falling-slope thresholds.

    The pad-to-latch delay and any hysteresis move the two in opposite
    directions, so their mean is free of both. A slope with more than
    max_misfit_share of its decisions on the wrong side raises ValueError.
    """
    rising = np.asarray(rising, dtype=bool)
    levels, decisions = _finite("levels", levels), np.asarray(decisions)
    if rising.shape != levels.shape:
        raise ValueError("rising and levels differ in length")
    found = []
    for name, mask in (("rising", rising), ("falling", ~rising)):
        if np.count_nonzero(mask) < 4:
            raise ValueError(f"fewer than four decisions on the {name} slope")
        volts, misfits = step_threshold(levels[mask], decisions[mask])
        if misfits > max_misfit_share * np.count_nonzero(mask):
            raise ValueError(f"{misfits} decisions on the wrong side of the {name} threshold")
        found.append((volts, misfits))
    (up, up_misfits), (down, down_misfits) = found
    return Threshold((up + down) / 2, up, down, up_misfits + down_misfits, levels.size)


# DC TRANSFER

def zero_crossing(inputs, outputs):
    """(input, slope) where a DC transfer crosses zero output, by linear interpolation.

    The transfer must cross exactly once over the inputs, which must
    increase.
    """
    inputs, outputs = _finite("inputs", inputs), _finite("outputs", outputs)
    if inputs.size != outputs.size or inputs.size < 2:
        raise ValueError("a transfer needs as many outputs as inputs, at least two")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the transfer's inputs do not increase")
    sign = np.sign(outputs)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    touches = np.nonzero(sign == 0)[0]
    if changes.size + touches.size == 0:
        raise ValueError(f"the output stays between {outputs.min():.4g} and {outputs.max():.4g} V and never crosses zero")
    if changes.size + touches.size > 1 and not (changes.size == 0 and touches.size == 1):
        raise ValueError("the output crosses zero more than once")
    if changes.size == 0:
        index = int(touches[0])
        low, high = max(index - 1, 0), min(index + 1, inputs.size - 1)
        return float(inputs[index]), float((outputs[high] - outputs[low]) / (inputs[high] - inputs[low]))
    index = int(changes[0])
    slope = (outputs[index + 1] - outputs[index]) / (inputs[index + 1] - inputs[index])
    return float(inputs[index] - outputs[index] / slope), float(slope)


def sweep_legs(start, last, step):
    """DC sweeps (first, final, step) that together cover start to last on start's grid.

    Each leg begins at the grid point nearest 0, because an operating point
    far from balance can fail where the one near 0 converges. A leg runs
    from there out to each end of the side that lies beyond it, and is
    written half a step long so that rounding never drops its last point.
    """
    step = abs(float(step))
    if not step > 0 or not np.isfinite(step):
        raise ValueError(f"step {step} must be positive")
    if not np.isfinite(start) or not np.isfinite(last) or start == last:
        raise ValueError(f"a side needs two different finite ends, not {start} and {last}")
    origin = start - round(start / step) * step
    low, high = min(start, last), max(start, last)
    legs = []
    if low < origin - step / 2:
        legs.append((origin, origin - step * (round((origin - low) / step) + 0.5), -step))
    if high > origin + step / 2:
        legs.append((origin, origin + step * (round((high - origin) / step) + 0.5), step))
    return legs


def joined_legs(start, last, step, legs):
    """(sweep, {name: values}) from start to last, from the tables of the legs of sweep_legs.

    Each table holds the swept values under its first key. Points outside
    start to last are dropped and the origin's repeat is kept once. Raises
    ValueError where the legs leave a point of the side out.
    """
    step = abs(float(step))
    if not legs:
        raise ValueError("no legs")
    names = [key for key in legs[0] if key != next(iter(legs[0]))]
    sweeps, columns = [], {name: [] for name in names}
    for table in legs:
        keys = list(table)
        if keys[1:] != names:
            raise ValueError(f"the legs hold different columns ({keys[1:]} against {names})")
        sweeps.append(np.asarray(table[keys[0]], dtype=float))
        for name in names:
            columns[name].append(np.asarray(table[name], dtype=float))
    sweep = np.concatenate(sweeps)
    values = {name: np.concatenate(parts) for name, parts in columns.items()}
    low, high = min(start, last) - step / 4, max(start, last) + step / 4
    inside = (sweep >= low) & (sweep <= high)
    order = np.argsort(sweep[inside], kind="stable")
    if last < start:
        order = order[::-1]
    sweep = sweep[inside][order]
    values = {name: column[inside][order] for name, column in values.items()}
    keep = np.concatenate([[True], np.abs(np.diff(sweep)) > step / 4])
    sweep = sweep[keep]
    values = {name: column[keep] for name, column in values.items()}
    expected = int(round(abs(last - start) / step)) + 1
    if sweep.size != expected or abs(sweep[0] - start) > step / 4 or abs(sweep[-1] - last) > step / 4:
        raise ValueError(f"the legs give {sweep.size} points from {sweep[0] if sweep.size else None} "
                         f"where {expected} from {start} to {last} were wanted")
    return sweep, values


def interpolated(table, code):
    """A code's entry, or a straight line between the nearest codes either side that the table holds."""
    if code in table:
        return table[code]
    below = [known for known in table if known < code]
    above = [known for known in table if known > code]
    if not below or not above:
        raise ValueError(f"code {code} lies outside the codes {min(table, default=None)} to {max(table, default=None)}")
    low, high = max(below), min(above)
    return table[low] + (table[high] - table[low]) * (code - low) / (high - low)


def dac_range(balance):
    """The lesser reach of the DAC from code 0 either way, in the units of balance.

    balance maps each code to the pad voltage that balances the latch input,
    and must hold both ends and code 0.
    """
    missing = [code for code in (CODE_LOW, 0, CODE_HIGH) if code not in balance]
    if missing:
        raise ValueError(f"no balance at code {', '.join(map(str, missing))}")
    return min(abs(balance[CODE_HIGH] - balance[0]), abs(balance[CODE_LOW] - balance[0]))


def referred(thresholds, balance, gain, code, reference=0):
    """Pad thresholds at code, from those measured at the reference code.

    Each latch keeps its own threshold at the latch input, so its pad
    threshold moves with the front end's balance and scales with the
    inverse of the DC gain (pads to latch input) at each code.
    """
    for table, name in ((balance, "balance"), (gain, "gain")):
        for needed in (code, reference):
            if needed not in table:
                raise ValueError(f"no {name} at code {needed}")
    if gain[code] <= 0 or gain[reference] <= 0:
        raise ValueError("the front end's DC gain must be positive")
    return {name: balance[code] + (volts - balance[reference]) * gain[reference] / gain[code]
            for name, volts in thresholds.items()}


def window_legs(low, start, high, step, near=0.0):
    """DC sweeps (first, final, step) that together cover low to high on start's grid.

    A window that lies within near of 0 V is one leg up from its low end.
    Any other is swept by the legs of sweep_legs from start out to either
    end, one leg a way, each as long as the longer side needs.
    """
    step = abs(float(step))
    if not low < start < high:
        raise ValueError(f"start {start} must lie inside {low} to {high}")
    if max(abs(low), abs(high)) <= near:
        below = round((start - low) / step)
        above = round((high - start) / step)
        return [(start - below * step, start + (above + 0.5) * step, step)]
    farthest = {}
    for first, final, leg_step in sweep_legs(start, low, step) + sweep_legs(start, high, step):
        way = leg_step > 0
        if way not in farthest or abs(final - first) > abs(farthest[way][1] - farthest[way][0]):
            farthest[way] = (first, final, leg_step)
    return [farthest[way] for way in (False, True) if way in farthest]


def node_voltages(text, near=None):
    """(scale, {node: volts}) from an operating point or sweep that wrdata wrote with every vector and their names.

    The first column is the scale, and wrdata writes it again among the
    vectors, where it is left out. A sweep gives the row whose scale lies
    nearest near, and an operating point must hold exactly one row. Branch
    currents and the models' internal flows (names holding #) are left out,
    and a name written twice is read from its first place. A garbled row
    raises ValueError.
    """
    lines = [line.split() for line in text.split("\n") if line.strip()]
    if len(lines) < 2:
        raise ValueError("no row of values under the names")
    names, rows = lines[0], lines[1:]
    if near is None and len(rows) != 1:
        raise ValueError(f"an operating point has one row of values, not {len(rows)}")
    table = []
    for words in rows:
        if len(words) != len(names):
            raise ValueError(f"{len(names)} names and a row of {len(words)} values")
        try:
            table.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"a value is not a number: {' '.join(words)[:120]}") from None
    table = np.array(table)
    row = table[0] if near is None else table[int(np.argmin(np.abs(table[:, 0] - near)))]
    voltages = {}
    for name, volts in zip(names[1:], row[1:]):
        if "#" in name or name in voltages or name == names[0]:
            continue
        if not np.isfinite(volts):
            raise ValueError(f"node {name} is not a number")
        voltages[name] = float(volts)
    if not voltages:
        raise ValueError("no node among the names")
    return float(row[0]), voltages


def running_temperatures(voltages, partners, twins):
    """Thermal nodes (names ending .t) of clocked latches at their mean while the clocks run.

    At a held operating point each latch of a clock pair sits in one phase,
    tracking or holding, and each side of a holding latch's regeneration
    pair is either on or off. While the clocks run each latch spends half
    its time in either phase with balanced decisions, so each device
    starts at the mean of its own and its partner latch's temperature
    (partners maps an instance prefix to its partner's), and a device of a
    differential pair at the mean over both sides as well (twins maps a
    device name to the other side's). Returns {node: kelvin} for every
    thermal node under a partnered instance, and raises ValueError where a
    partner or twin has no thermal node.
    """
    found = {}
    for node, kelvin in voltages.items():
        parts = node.split(".")
        if len(parts) != 3 or parts[2] != "t" or parts[0] not in partners:
            continue
        instance, device = parts[0], parts[1]
        names = [device] + ([twins[device]] if device in twins else [])
        nodes = [f"{owner}.{name}.t" for owner in (instance, partners[instance]) for name in names]
        missing = [name for name in nodes if name not in voltages]
        if missing:
            raise ValueError(f"no thermal node {', '.join(missing)} to average with {node}")
        found[node] = float(np.mean([voltages[name] for name in nodes]))
    if not found:
        raise ValueError("no thermal node under the partnered instances")
    return found


# TRIM RULE

def settled_codes(edge_offset, dead_band, start=0):
    """Codes on which the offset loop's rule comes to rest, and the codes it visits.

    edge_offset(code) is the mean of the two edge latches' pad thresholds at
    a code. A positive threshold leans the edge samples at transitions
    towards zeros, and a higher code lowers every pad threshold, so the loop
    steps up while the mean lies above the dead band and down while it lies
    below. It rests on a code whose mean lies inside the band. Where two
    neighbours step back onto each other it dithers between them, and both
    are returned. A rail whose mean still lies outside is returned alone.
    """
    if not dead_band > 0:
        raise ValueError(f"dead band {dead_band} must be positive")
    if not CODE_LOW <= start <= CODE_HIGH:
        raise ValueError(f"start code {start} lies outside the DAC")
    code, visited = int(start), [int(start)]
    while True:
        mean = float(edge_offset(code))
        if not np.isfinite(mean):
            raise ValueError(f"the edge offset at code {code} is not a number")
        if abs(mean) <= dead_band:
            return (code,), visited
        following = code + 1 if mean > 0 else code - 1
        if not CODE_LOW <= following <= CODE_HIGH:
            return (code,), visited
        if len(visited) > 1 and following == visited[-2]:
            return tuple(sorted((code, following))), visited
        code = following
        visited.append(code)


def worst(thresholds):
    """(name, volts) of the threshold of largest magnitude, keeping its sign."""
    if not thresholds:
        raise ValueError("no thresholds")
    for name, volts in thresholds.items():
        if not np.isfinite(volts):
            raise ValueError(f"the threshold of {name} is not a number")
    name = max(thresholds, key=lambda key: abs(thresholds[key]))
    return name, float(thresholds[name])
