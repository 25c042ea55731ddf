import ctypes
import math
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from athwart import parameters as lane_parameters
from athwart import prbs

DATA_RATE = 16e9
TARGET_HZ = DATA_RATE / 2        # half-rate ring
WORD_BITS = 128
SLOTS = 8
SLOT_BITS = 16                   # one edge in sixteen, E0 and E1 in turn
WORD_WIDTH = WORD_BITS + SLOTS
LOCK_REACH = 1.5                 # per-bit loop within this many proportional steps of the data rate

# EDGE PLACES
# A place is the data bit before an edge sample, counted from the first bit
# of the slot before the edge's own, so 0 to 47 reach from one slot before
# it to one slot after it. E0 follows an even bit and E1, one UI later in
# its own slot, the odd bit after, so E1's place is E0's plus one.
PLACES = 3 * SLOT_BITS
# The lane and deserialiser runs put E0 at place 40 at tt, ss_cold and ff_cold
# and at 42 at ss_hot, where the decimator's first retiming latch takes the
# 1 GHz tap one I period later (athwart/place.py).
DEFAULT_PLACE = 2 * SLOT_BITS + 8
MODELLED_PLACES = range(-SLOT_BITS, PLACES + SLOT_BITS - 1, 2)   # E0's places the lane can give, beyond the search too
TOGGLE_STATES = 2
DIVIDER_STATES = 8               # the CMOS divide-by-8 that makes the word
CHAIN_STATES = 8                 # the three divide-by-2 stages, 2 UI apart

# IDLE AND SPARSE TRAFFIC
# Runs of two or more bits only, so the two edges the decimator takes out of a
# 16-bit period never both carry a transition.
IDLE_WORD = 0b0000111100111100
IDLE_BITS = 16
SPARSE_HOLD = 4                  # PRBS7 bits held for four UI
PATTERNS = ("prbs31", "prbs7", "idle", "sparse")


# TRAFFIC

TRAFFIC_BITS = 1 << 14           # PRBS bits made at a time


def _sequence(order, count, seed):
    """prbs.sequence(order, count, seed), made by the kernel."""
    if order not in prbs.TAPS or not 0 < seed < 1 << order:
        raise ValueError(f"PRBS{order} seed {seed} must be a nonzero {order}-bit state")
    bits = np.zeros(order + count, dtype=np.uint8)
    bits[:order] = [(seed >> (order - 1 - n)) & 1 for n in range(order)]
    _kernel_function("prbs_fill")(bits.ctypes.data, order, prbs.TAPS[order], count)
    return bits[order:]


class Traffic:
    """Bits sent from bit index start on; earlier indices repeat the first bit."""

    def __init__(self, pattern, seed=1, start=0, phase=0):
        if pattern not in PATTERNS:
            raise ValueError(f"pattern {pattern!r} is not one of {', '.join(PATTERNS)}")
        self.pattern = pattern
        self.start = int(start)
        self.phase = int(phase)
        self.seed = int(seed)
        if pattern in ("prbs31", "prbs7"):
            self.order = 31 if pattern == "prbs31" else 7
            self.state = 1 + (self.seed * 0x2545F491) % ((1 << self.order) - 1)   # nonzero, spread over seeds
            self.buffer = np.zeros(0, dtype=np.uint8)
            self.buffer_start = self.start
        elif pattern == "sparse":
            self.period = prbs.sequence(7, 127, seed=1 + self.seed % 127)

    def _extend(self, first, stop):
        while self.buffer_start + self.buffer.size < stop:
            fresh = _sequence(self.order, TRAFFIC_BITS, self.state)
            self.state = int("".join(str(int(bit)) for bit in fresh[-self.order:]), 2)
            self.buffer = np.concatenate([self.buffer, fresh])
        drop = first - 1024 - self.buffer_start
        if drop > 1 << 14:
            self.buffer = self.buffer[drop:]
            self.buffer_start += drop

    def bits(self, first, stop):
        """Bits first .. stop - 1 as uint8."""
        if self.pattern in ("prbs31", "prbs7") and self.start <= first < stop:
            if first < self.buffer_start:
                raise ValueError(f"bit {first} has left the traffic's buffer")
            self._extend(first, stop)
            return self.buffer[first - self.buffer_start:stop - self.buffer_start]
        local = np.maximum(np.arange(first, stop), self.start) - self.start
        if self.pattern == "idle":
            local = local + self.phase
            return ((IDLE_WORD >> (IDLE_BITS - 1 - local % IDLE_BITS)) & 1).astype(np.uint8)
        if self.pattern == "sparse":
            return self.period[(local // SPARSE_HOLD) % 127].astype(np.uint8)
        index = local + self.start
        if index.min() < self.buffer_start:
            raise ValueError(f"bit {int(index.min())} has left the traffic's buffer")
        self._extend(int(index.min()), int(index.max()) + 1)
        return self.buffer[index - self.buffer_start]


class Mixed:
    """Traffic that changes pattern at the start of each later part."""

    def __init__(self, first):
        self.parts = [first]

    def switch(self, traffic):
        if traffic.start <= self.parts[-1].start:
            raise ValueError("a later traffic must start after the one before it")
        self.parts.append(traffic)

    def bits(self, first, stop):
        result = np.zeros(stop - first, dtype=np.uint8)
        for number, part in enumerate(self.parts):
            low = first if number == 0 else max(first, part.start)
            high = stop if number == len(self.parts) - 1 else min(stop, self.parts[number + 1].start)
            if low < high:
                result[low - first:high - first] = part.bits(low, high)
        return result


# CROSSINGS

def _windows(lane, bits, first, count):
    """Crossing pattern index of count boundaries from bits[first] on (boundary n lies before bit n)."""
    before = lane.crossing_bits - lane.crossing_after - 1
    start = first - before
    if start < 0 or start + count + lane.crossing_bits - 1 > bits.size:
        raise ValueError("the bits do not cover the crossing patterns")
    chunk = bits[start:start + count + lane.crossing_bits - 1].astype(np.int64)
    index = np.zeros(count, dtype=np.int64)
    for place in range(lane.crossing_bits):
        index = (index << 1) | chunk[place:place + count]
    return index


def crossings(lane, bits, first, count, offset_v):
    """Zero crossing of count boundaries from bits[first] on, in UI after each, nan where the bits do not change.

    A positive offset lifts the latch input, so a rising transition crosses
    earlier and a falling one later, each by the offset over its slope.
    """
    index = _windows(lane, bits, first, count)
    direction = bits[first:first + count].astype(int) - bits[first - 1:first + count - 1].astype(int)
    with np.errstate(invalid="ignore"):
        return (np.asarray(lane.crossing_ui, dtype=float)[index]
                - direction * offset_v / np.asarray(lane.slope_v_per_ui, dtype=float)[index])


def _transitions(lane, pattern, seed, count):
    """(crossing at zero offset, slope, direction) of the transitions in count bits of traffic.

    PRBS31 holds every pattern of the table equally often, so its table
    stands for it exactly.
    """
    if pattern == "prbs31":
        index = np.arange(1 << lane.crossing_bits)
        shift = lane.crossing_after
        direction = ((index >> shift) & 1) - ((index >> (shift + 1)) & 1)
        moving = direction != 0
        return (np.asarray(lane.crossing_ui, dtype=float)[moving],
                np.asarray(lane.slope_v_per_ui, dtype=float)[moving], direction[moving])
    bits = Traffic(pattern, seed).bits(0, count)
    first = lane.crossing_bits
    size = count - first - lane.crossing_after - 1
    index = _windows(lane, bits, first, size)
    direction = bits[first:first + size].astype(int) - bits[first - 1:first + size - 1].astype(int)
    moving = direction != 0
    if not (direction > 0).any() or not (direction < 0).any():
        raise ValueError(f"pattern {pattern} lacks transitions of one direction")
    index, direction = index[moving], direction[moving]
    return (np.asarray(lane.crossing_ui, dtype=float)[index], np.asarray(lane.slope_v_per_ui, dtype=float)[index],
            direction)


def centre_ui(lane):
    """Median crossing of the table's transitions, each pattern once, as on PRBS31.

    The lane's samples are placed against it, so a table whose crossings lie
    half a UI or more after their boundaries still samples each bit in its
    own eye.
    """
    values = np.asarray(_checked(lane).crossing_ui, dtype=float)
    return float(np.median(values[np.isfinite(values)]))


def dither_ui(lane):
    """Rms phase of the bang-bang limit cycle: the proportional step held over the detector's latency."""
    step = max(lane.proportional_late_hz, -lane.proportional_early_hz) / TARGET_HZ
    return max(1.0, lane.detector_latency_ui) * step / math.sqrt(3.0)


def _shares(crossing, slope, direction, offset_v, spread):
    # imported here, so that the simulator's Python, which never calls it, starts without scipy
    from scipy.special import ndtr

    times = crossing - direction * offset_v / slope
    low, high = float(times.min()) - 5 * spread, float(times.max()) + 5 * spread
    for _ in range(24):
        middle = 0.5 * (low + high)
        if np.mean(ndtr((middle - times) / spread)) < 0.5:
            low = middle
        else:
            high = middle
    late = ndtr((0.5 * (low + high) - times) / spread)
    return float(np.mean(late[direction > 0])), float(np.mean(1.0 - late[direction < 0]))


def edge_shares(lane, offset_v, pattern="prbs31", seed=1, count=1 << 16, spread_ui=None):
    """Expected share of ones among edge samples at (rising, falling) transitions at lock.

    The integral path settles where the decimated votes balance, so the edge
    sampling instant is where half of all transitions have crossed. Each
    transition's sample is smoothed by a normal spread, by default the
    random jitter and the bang-bang dither together. Patterns are weighted
    as they occur in count bits of the traffic.
    """
    lane = _checked(lane)
    spread = math.hypot(lane.random_jitter_ui, dither_ui(lane)) if spread_ui is None else spread_ui
    if not spread > 0:
        raise ValueError(f"spread {spread} must be positive")
    return _shares(*_transitions(lane, pattern, seed, count), float(offset_v), spread)


def even_code(lane, pad_offset_v, pattern="prbs31", seed=1, count=1 << 16):
    """DAC code at which the edge samples at transitions split most evenly."""
    lane = _checked(lane)
    spread = math.hypot(lane.random_jitter_ui, dither_ui(lane))
    transitions = _transitions(lane, pattern, seed, count)
    best, best_lean = None, math.inf
    for code in range(-lane_parameters.DAC_CODES // 2, lane_parameters.DAC_CODES // 2):
        rising, falling = _shares(*transitions, pad_offset_v + lane.dac(code) + lane.edge_offset_v, spread)
        lean = abs(rising + falling - 1.0)
        if lean < best_lean:
            best, best_lean = code, lean
    return best


def _checked(lane):
    if not isinstance(lane, lane_parameters.LaneParameters):
        raise ValueError(f"{type(lane).__name__} is not LaneParameters")
    return lane_parameters.check(lane)


# KERNEL
# The per-bit loop near lock, the word's packing and the PRBS traffic are C,
# which runs the plant about four times as fast as the Python it replaced and
# gives the same words. The library is compiled once a process, and
# training.simulate hands it to the simulator through KERNEL_VARIABLE.

KERNEL_SOURCE = Path(__file__).with_name("plant_track.c")
KERNEL_VARIABLE = "ATHWART_PLANT_KERNEL"
TRACK_SETTINGS = 9
WORD_BYTES = (WORD_WIDTH + 7) // 8
HISTORY_WORDS = 3
_kernel = {}


def kernel_path():
    """The tracking kernel's library: the one named by ATHWART_PLANT_KERNEL, or one compiled now for this process."""
    named = os.environ.get(KERNEL_VARIABLE)
    if named:
        if not Path(named).is_file():
            raise RuntimeError(f"{KERNEL_VARIABLE} names {named}, which does not exist")
        return Path(named)
    if "path" not in _kernel:
        folder = tempfile.TemporaryDirectory(prefix="athwart_plant_")
        library = Path(folder.name) / "plant_track.so"
        try:
            done = subprocess.run(["cc", "-O2", "-fPIC", "-shared", "-ffp-contract=off", "-o", str(library),
                                   str(KERNEL_SOURCE), "-lm"], capture_output=True, text=True)
        except OSError as problem:
            raise RuntimeError(f"the plant's tracking kernel cannot be compiled: {problem}") from None
        if done.returncode or not library.is_file():
            raise RuntimeError(f"the plant's tracking kernel did not compile: {done.stderr.strip()}")
        _kernel.update(folder=folder, path=library)
    return _kernel["path"]


def _kernel_function(name):
    if not _kernel.get("functions"):
        library = ctypes.CDLL(str(kernel_path()))
        pointer, double, whole = ctypes.c_void_p, ctypes.POINTER(ctypes.c_double), ctypes.POINTER(ctypes.c_long)
        words, places = ctypes.c_ubyte * WORD_BYTES, ctypes.c_long * 2
        library.track_word.argtypes = [ctypes.c_double * TRACK_SETTINGS, ctypes.c_long, ctypes.c_long, double,
                                       pointer, pointer, pointer, pointer, ctypes.c_long, pointer, whole, pointer,
                                       whole, pointer, pointer, pointer, places, ctypes.c_long * 5, words,
                                       ctypes.c_long * 4]
        library.track_word.restype = ctypes.c_int
        library.pack_word.argtypes = [pointer, pointer, places, words, ctypes.c_long * 4]
        library.pack_word.restype = None
        library.prbs_fill.argtypes = [pointer, ctypes.c_long, ctypes.c_long, ctypes.c_long]
        library.prbs_fill.restype = None
        _kernel["functions"] = {name: getattr(library, name) for name in ("track_word", "pack_word", "prbs_fill")}
    return _kernel["functions"][name]


# LANE

BLOCK_BITS = 4096                # bits whose crossings are worked out together


def slot_places(place, toggle, divider):
    """Places of the edges in (even, odd) slots of the word.

    The decimator's toggle and the divide-by-8 each move E0 by a slot when
    they start in their other or next state, so together they choose the
    slot parity that holds E0.
    """
    for name, value, states in (("toggle", toggle, TOGGLE_STATES), ("divider", divider, DIVIDER_STATES)):
        if value not in range(states):
            raise ValueError(f"{name} state {value!r} is not one of 0 to {states - 1}")
    if place not in MODELLED_PLACES:
        raise ValueError(f"E0's place {place!r} is not an even place from {MODELLED_PLACES.start} to "
                         f"{MODELLED_PLACES.stop - 1}")
    e0_parity = (toggle + divider) % 2
    return (place, place + 1) if e0_parity == 0 else (place + 1, place)


class Lane:
    """The lane as the logic sees it: one word and one clk_word period at a time.

    The word sent lags the samples by one word, so an edge's neighbours can
    lie in the word before or after its own. The divider chain's and the
    divide-by-8's start states move the word's first bit along the bits
    sent, 2 UI a chain state and a slot a divider state.
    """

    def __init__(self, lane, pad_offset_v, seed=1, pattern="prbs31", place=DEFAULT_PLACE, toggle=0, divider=0,
                 chain=0):
        self.lane = _checked(lane)
        self.pad_offset_v = float(pad_offset_v)
        if not math.isfinite(self.pad_offset_v):
            raise ValueError(f"pad offset {pad_offset_v} is not finite")
        if chain not in range(CHAIN_STATES):
            raise ValueError(f"chain state {chain!r} is not one of 0 to {CHAIN_STATES - 1}")
        self.places = slot_places(place, toggle, divider)
        self.e0_place = place
        self.slot_places = (ctypes.c_long * 2)(*self.places)
        self.rng = np.random.default_rng(seed)
        self.traffic = Mixed(Traffic(pattern, seed))
        start = 2 * chain + SLOT_BITS * divider
        self.position = float(self.rng.uniform(8.0, 9.0)) + start   # edge sample of the next word, in UI
        self.time = 0.0
        self.samples = 0
        self.latency = max(1, int(round(self.lane.detector_latency_ui)))
        self.dropping = False                                # a divider that drops every other word
        self.words = 0
        self.locked_words = 0
        self.bit_errors = 0
        self.edge_ones = {1: 0, -1: 0}                      # decimated, as the logic sees them
        self.edge_counts = {1: 0, -1: 0}
        self.split_ones = {1: 0, -1: 0}                     # every edge sample at a transition
        self.split_counts = {1: 0, -1: 0}
        self.compared_bits = 0
        self.centre = centre_ui(self.lane)
        self.crossing_table = np.asarray(self.lane.crossing_ui, dtype=float)
        self.slope_table = np.asarray(self.lane.slope_v_per_ui, dtype=float)
        self.block_start = None
        self.block_code = None
        self.jitter = np.zeros(0)                            # drawn ahead, used from the end
        self.jitter_left = ctypes.c_long(0)
        self.warming = None                                  # (start s, duration s, temperatures C, changes)
        self.walk = np.zeros(0)                              # the ring's phase steps, one a UI, from the end
        self.walk_left = ctypes.c_long(0)
        self.settings = (ctypes.c_double * TRACK_SETTINGS)(
            0.0, 0.5 * self.lane.die_ripple_vpp * self.lane.kvcc_hz_per_v, 2 * math.pi * self.lane.ripple_hz / DATA_RATE,
            self.lane.detector_offset_ui, 0.5 + self.lane.quadrature_error_ui, DATA_RATE / 2, self.centre,
            self.lane.proportional_late_hz, self.lane.proportional_early_hz)   # the ring, first, is set each word
        self.counts = (ctypes.c_long * 5)()
        self.slot_counts = (ctypes.c_long * 4)()
        self.packed = (ctypes.c_ubyte * WORD_BYTES)()
        self.data = np.zeros(HISTORY_WORDS * WORD_BITS, dtype=np.uint8)     # samples of the last three words
        self.edge = np.zeros(HISTORY_WORDS * WORD_BITS, dtype=np.uint8)
        self.votes = np.zeros(WORD_BITS + self.latency, dtype=np.int8)   # those on their way to the ring first
        self.addresses = {name: getattr(self, name).ctypes.data for name in ("data", "edge", "votes")}

    def clear_counts(self):
        """Start the bit errors and both edge splits afresh, for example when the logic reaches tracking."""
        self.bit_errors = 0
        self.compared_bits = 0
        for counts in (self.edge_ones, self.edge_counts, self.split_ones, self.split_counts):
            counts.update({1: 0, -1: 0})

    def split(self):
        """Share of ones among every edge sample at (rising, falling) transitions since the counts were cleared."""
        if not self.split_counts[1] or not self.split_counts[-1]:
            raise ValueError("no edge samples at transitions of both directions have been counted")
        return (self.split_ones[1] / self.split_counts[1], self.split_ones[-1] / self.split_counts[-1])

    # RING
    def ring_hz(self, band, fine, time):
        """Ring frequency before the detector's step: the table, moved by the warming and pushed by the die ripple."""
        ripple = 0.5 * self.lane.die_ripple_vpp * math.sin(2 * math.pi * self.lane.ripple_hz * time)
        return self.held_hz(band, fine, time) + self.lane.kvcc_hz_per_v * ripple

    def held_hz(self, band, fine, time):
        """The table's frequency at the codes, moved by the warming's drift at held codes."""
        return self.lane.ring_frequency(band, fine) * (1.0 + self.drift(time))

    # WARMING
    def warm(self, temperatures_c, changes, duration_s):
        """Warm the die from now on, its temperature rising at a constant rate through temperatures_c over duration_s.

        changes holds the ring's relative change at held codes at each
        temperature, from the table's own temperature, which is the first.
        """
        temperatures = [float(value) for value in temperatures_c]
        changes = [float(value) for value in changes]
        if len(temperatures) < 2 or len(changes) != len(temperatures):
            raise ValueError("the warming needs a change at each of two or more temperatures")
        if not all(map(math.isfinite, temperatures + changes)) or any(b <= a for a, b in zip(temperatures,
                                                                                              temperatures[1:])):
            raise ValueError(f"temperatures {temperatures} must be finite and rise")
        if changes[0] != 0 or any(abs(change) >= 0.5 for change in changes):
            raise ValueError(f"changes {changes} must start at 0 and stay within 50%")
        if not float(duration_s) > 0:
            raise ValueError(f"warming time {duration_s} must be positive")
        self.warming = (self.time, float(duration_s), temperatures, changes)

    def temperature(self, time):
        """Die temperature in C at lane time, None without a warming."""
        if self.warming is None:
            return None
        start, duration, temperatures, _ = self.warming
        share = min(1.0, max(0.0, (time - start) / duration))
        return temperatures[0] + share * (temperatures[-1] - temperatures[0])

    def drift(self, time):
        """Relative change of the ring at held codes at lane time, 0 without a warming."""
        if self.warming is None:
            return 0.0
        _, _, temperatures, changes = self.warming
        return float(np.interp(self.temperature(time), temperatures, changes))

    def offsets(self, code):
        """Offsets at the pads seen by the edge and the data latches."""
        common = self.pad_offset_v + self.lane.dac(code)
        return common + self.lane.edge_offset_v, common + self.lane.data_offset_v

    def switch(self, pattern, seed=1, boundary=None):
        """Change the traffic within the next word.

        For the idle word, boundary names the idle word's boundary (between
        its bits boundary - 1 and boundary, bit 0 sent first) that E0 takes
        from then on. E0 comes every 32 UI after the sample whose place it
        has, so every E0 takes the same boundary of the 16-bit idle word.
        """
        start = int(self.position) + 4
        phase = 0
        if boundary is not None:
            first = self.e0_place % SLOT_BITS
            phase = (int(boundary) - (int(round(self.position + first - self.centre)) - start)) % IDLE_BITS
        self.traffic.switch(Traffic(pattern, seed, start=start, phase=phase))
        self.block_start = None

    # ONE WORD
    def word(self, band, fine, code):
        """(word as an int of 136 bits, clk_word period in s) for the codes the logic drives."""
        if self.dropping:
            self._word(band, fine, code)
            first_period = self.period
        word = self._word(band, fine, code)
        period = self.period + (first_period if self.dropping else 0.0)
        return word, period

    def _word(self, band, fine, code):
        lane = self.lane
        nominal = self.held_hz(band, fine, self.time)
        reach = LOCK_REACH * max(lane.proportional_late_hz, -lane.proportional_early_hz)
        self.slot_counts[:] = (0, 0, 0, 0)
        if abs(nominal - TARGET_HZ) > reach:
            data, edge = self._slipping(self.ring_hz(band, fine, self.time))
            self.data[:-WORD_BITS] = self.data[WORD_BITS:]
            self.edge[:-WORD_BITS] = self.edge[WORD_BITS:]
            self.data[-WORD_BITS:] = data
            self.edge[-WORD_BITS:] = edge
            _kernel_function("pack_word")(self.data.ctypes.data, self.edge.ctypes.data, self.slot_places, self.packed,
                                          self.slot_counts)
        else:
            self._tracking(nominal, code)
        rising, falling, rising_ones, falling_ones = self.slot_counts
        self.edge_counts[1] += rising
        self.edge_counts[-1] += falling
        self.edge_ones[1] += rising_ones
        self.edge_ones[-1] += falling_ones
        self.words += 1
        self.samples += WORD_BITS
        return int.from_bytes(self.packed, "little")

    def _slipping(self, frequency):
        """Away from lock: the phase runs past the data and the detector's votes average out."""
        step = DATA_RATE / (2 * frequency)
        positions = self.position + step * np.arange(WORD_BITS)
        first = int(positions[0]) - 2
        bits = self.traffic.bits(first, int(positions[-1]) + 4)
        shifted = positions - self.centre
        data = np.ascontiguousarray(bits[np.floor(shifted - 0.5 - self.lane.quadrature_error_ui).astype(int) - first],
                                    dtype=np.uint8)
        edge = np.ascontiguousarray(bits[np.floor(shifted).astype(int) - first], dtype=np.uint8)
        self.position += step * WORD_BITS
        self.period = WORD_BITS / (2 * frequency)
        self.time += self.period
        self.votes[:] = 0
        return data, edge

    def _block(self, first, code):
        """Bits and crossings of the block that holds the boundaries first .. first + 160."""
        lane = self.lane
        if self.block_start is None or not self.block_start + 8 <= first <= self.block_start + BLOCK_BITS - 200:
            before = lane.crossing_bits - lane.crossing_after - 1
            self.block_start = first - 8
            base = self.block_start - before - 2
            bits = self.traffic.bits(base, self.block_start + BLOCK_BITS + lane.crossing_after + 2)
            index = _windows(lane, bits, self.block_start - base, BLOCK_BITS)
            head = self.block_start - base
            self.block_direction = bits[head:head + BLOCK_BITS].astype(int) - bits[head - 1:head + BLOCK_BITS - 1]
            self.block_crossing = self.crossing_table[index]
            self.block_slope = self.slope_table[index]
            self.block_moving = np.ascontiguousarray(self.block_direction, dtype=np.int8)
            # [i + 1] is bit block_start + i
            self.block_sent = np.ascontiguousarray(bits[head - 1:head + BLOCK_BITS + 1], dtype=np.uint8)
            self.block_code = None
        if code != self.block_code:
            edge_offset, data_offset = self.offsets(code)
            with np.errstate(invalid="ignore"):
                self.edge_times = np.ascontiguousarray(self.block_crossing - self.block_direction * edge_offset
                                                       / self.block_slope, dtype=float)
                self.data_times = np.ascontiguousarray(self.block_crossing - self.block_direction * data_offset
                                                       / self.block_slope, dtype=float)
            self.block_code = code
            self.addresses.update(edge_times=self.edge_times.ctypes.data, data_times=self.data_times.ctypes.data,
                                  moving=self.block_moving.ctypes.data, sent=self.block_sent.ctypes.data)

    def _tracking(self, nominal, code):
        """Near lock: every bit, with the proportional path closed through the detector's latency."""
        lane = self.lane
        self._block(int(self.position) - 4, code)
        if self.jitter_left.value < 2 * WORD_BITS:
            self.jitter = self.rng.normal(0.0, lane.random_jitter_ui, 64 * WORD_BITS)
            self.jitter_left.value = self.jitter.size
            self.addresses["jitter"] = self.jitter.ctypes.data
        walking = lane.ring_walk_ui > 0
        if walking and self.walk_left.value < WORD_BITS:
            self.walk = self.rng.normal(0.0, lane.ring_walk_ui, 32 * WORD_BITS)
            self.walk_left.value = self.walk.size
            self.addresses["walk"] = self.walk.ctypes.data

        settings = self.settings
        settings[0] = nominal
        counts = self.counts
        start = self.position - self.block_start
        position = ctypes.c_double(start)
        at = self.addresses
        failed = _kernel_function("track_word")(
            settings, self.samples, self.latency, ctypes.byref(position), at["edge_times"], at["data_times"],
            at["moving"], at["sent"], BLOCK_BITS, at["jitter"], ctypes.byref(self.jitter_left),
            at["walk"] if walking else None, ctypes.byref(self.walk_left) if walking else None,
            at["votes"], at["data"], at["edge"], self.slot_places, counts, self.packed, self.slot_counts)
        if failed:
            raise RuntimeError(f"a sample near {self.position:.1f} UI left the block of bits from {self.block_start}")

        errors, rising, falling, rising_ones, falling_ones = counts
        self.split_counts[1] += rising
        self.split_counts[-1] += falling
        self.split_ones[1] += rising_ones
        self.split_ones[-1] += falling_ones
        self.position = position.value + self.block_start
        self.period = (position.value - start) / DATA_RATE
        self.time += self.period
        self.locked_words += 1
        self.bit_errors += errors
        self.compared_bits += WORD_BITS


def unpack(word):
    """(data bits, edge sample of each slot) from a 136-bit word."""
    word = int(word)
    if word < 0 or word >> WORD_WIDTH:
        raise ValueError(f"word {word:#x} is not {WORD_WIDTH} bits")
    data = [(word >> k) & 1 for k in range(WORD_BITS)]
    edges = [(word >> (WORD_BITS + slot)) & 1 for slot in range(SLOTS)]
    return data, edges


def pairs(words, places, checked=True):
    """(left, edge, right) of every slot of the words but the first and last, paired at (even, odd) places.

    As the logic pairs them: an edge's neighbours may lie in the word
    before or after its own. Unchecked, places may lie up to a slot beyond
    the logic's.
    """
    allowed = range(PLACES) if checked else range(-SLOT_BITS, PLACES + SLOT_BITS)
    if len(places) != 2 or any(place not in allowed for place in places):
        raise ValueError(f"places {places!r} are not two places from {allowed.start} to {allowed.stop - 1}")
    unpacked = [unpack(word) for word in words]
    if len(unpacked) < 3:
        raise ValueError("pairing needs the words on both sides of each word")
    stream = [bit for data, _ in unpacked for bit in data]
    found = []
    for number in range(1, len(unpacked) - 1):
        for slot, edge in enumerate(unpacked[number][1]):
            at = WORD_BITS * number + SLOT_BITS * (slot - 1) + places[slot % 2]
            found.append((stream[at], edge, stream[at + 1]))
    return found
