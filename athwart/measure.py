import numpy as np

# INPUT CHECKS


def _values(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _times(name, values):
    array = _values(name, values)
    if np.any(np.diff(array) < 0):
        raise ValueError(f"{name} is not sorted")
    return array


def _waveform(t, v):
    t, v = _times("t", t), _values("v", v)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points and v has {v.size}")
    return t, v


def _bits(name, values):
    array = _values(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds a value other than 0 and 1")
    return array.astype(np.uint8)


def _count(name, value, least=0):
    if int(value) != value or value < least:
        raise ValueError(f"{name} = {value} must be a whole number of at least {least}")
    return int(value)


# WAVEFORMS


def crossings(t, v, level=0.0, direction=0):
    """Times where v crosses level, linearly interpolated between points.

    direction is +1 for rising crossings, -1 for falling and 0 for both. A
    point exactly at level counts as above it, so a waveform that touches
    level from below and goes back is seen to rise and fall there.
    """
    t, v = _waveform(t, v)
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction {direction} is not -1, 0 or +1")
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {1: rising, -1: falling, 0: rising | falling}[direction]
    index = np.nonzero(chosen)[0]
    start, stop = v[index], v[index + 1]
    return t[index] + (level - start) / (stop - start) * (t[index + 1] - t[index])


def sample(t, v, times):
    """Values of v at times by linear interpolation; times outside t raise."""
    t, v = _waveform(t, v)
    times = _values("times", times)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sampling times {times.min():g} to {times.max():g} lie outside the waveform {t[0]:g} to {t[-1]:g}")
    return np.interp(times, t, v)


# BIT STREAMS


def alignment(received, sent, max_shift, allow_inversion=False):
    """As best_alignment, and also whether the received bits were inverted.

    Returns (errors, k, compared, inverted). Ties go to the smaller shift and
    then to the true polarity.
    """
    received, sent = _bits("received", received), _bits("sent", sent)
    max_shift = _count("max_shift", max_shift)
    if sent.size < received.size + max_shift:
        raise ValueError(f"sent has {sent.size} bits, fewer than the {received.size} received plus the {max_shift} shifts")
    windows = np.lib.stride_tricks.sliding_window_view(sent, received.size)[:max_shift + 1]
    errors = np.count_nonzero(windows != received, axis=1)
    k = int(np.argmin(errors))
    best = (int(errors[k]), k, int(received.size), False)
    if allow_inversion:
        inverted = received.size - errors
        j = int(np.argmin(inverted))
        if inverted[j] < best[0] or inverted[j] == best[0] and j < k:
            best = (int(inverted[j]), j, int(received.size), True)
    return best


def best_alignment(received, sent, max_shift, allow_inversion=False):
    """Latency search of a received bit array against the bits sent.

    received[i] is compared with sent[k + i] for every k in 0..max_shift, and
    the k with the fewest errors is kept (the smaller k on a tie). Returns
    (errors, k, compared), compared being the length of received. With
    allow_inversion the inverted received bits are tried as well, and the
    errors are those of the better polarity (alignment tells which).
    Raises ValueError on empty input or when sent is shorter than
    len(received) + max_shift.
    """
    errors, k, compared, _ = alignment(received, sent, max_shift, allow_inversion)
    return errors, k, compared


def compare_streams(streams, sent, ways, max_shift, allow_inversion=False):
    """Errors of a lane whose bits are split over streams.

    Every stream carries every ways-th bit sent, received[s][i] ==
    sent[k_s + ways * i], and k_s is found for each stream by latency search
    over 0..max_shift. Two streams with the same k_s modulo ways would check
    the same bits twice, so that raises ValueError. Returns (errors,
    compared, shifts) summed over the streams, shifts in stream order.
    """
    ways = _count("ways", ways, 1)
    max_shift = _count("max_shift", max_shift)
    sent = _bits("sent", sent)
    if len(streams) == 0:
        raise ValueError("no streams")
    if len(streams) > ways:
        raise ValueError(f"{len(streams)} streams cannot share {ways} ways")

    errors, compared, shifts = 0, 0, []
    for index, stream in enumerate(streams):
        stream = _bits(f"stream {index}", stream)
        needed = max_shift + ways * (stream.size - 1) + 1
        if sent.size < needed:
            raise ValueError(f"sent has {sent.size} bits and stream {index} needs {needed}")
        counts = [np.count_nonzero(sent[k:k + ways * stream.size:ways] != stream) for k in range(max_shift + 1)]
        if allow_inversion:
            counts = [min(count, stream.size - count) for count in counts]
        k = int(np.argmin(counts))
        errors, compared = errors + int(counts[k]), compared + stream.size
        shifts.append(k)

    phases = [k % ways for k in shifts]
    if len(set(phases)) != len(phases):
        raise ValueError(f"stream shifts {shifts} repeat modulo {ways}, so a stream is counted twice")
    return errors, compared, shifts


# EYE


def eye(t, v, sample_times, bits, ui):
    """Inner eye of a differential waveform v (volts) at its sampling instants.

    height: the least v at an instant whose sent bit is 1 minus the greatest
    v at an instant whose bit is 0, in volts, negative when the eye is closed.

    width: every zero crossing of v that lies between two sampling instants
    s_prev < t_c <= s_next is measured from both of them. The width in UI is
    min(t_c - s_prev) + min(s_next - t_c), both minima over all crossings,
    divided by ui. It is the crossing-free opening around the sampling
    instants, folded on them. With instants exactly 1 UI apart it equals
    1 - (latest crossing phase - earliest crossing phase), the phase being
    measured from the instant before the crossing. A crossing on top of an
    instant gives 0.

    bits[j] is the bit sent at sample_times[j]. Returns (height, width).
    Raises ValueError when the bits hold no 1 or no 0 or no crossing falls
    between the instants.
    """
    t, v = _waveform(t, v)
    instants = _times("sample_times", sample_times)
    bits = _bits("bits", bits)
    if instants.size != bits.size:
        raise ValueError(f"{instants.size} sampling instants and {bits.size} bits")
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"ui = {ui} must be positive")
    if bits.all() or not bits.any():
        raise ValueError("the eye needs both ones and zeros")

    # height
    values = sample(t, v, instants)
    height = values[bits == 1].min() - values[bits == 0].max()

    # width
    times = crossings(t, v)
    times = times[(times > instants[0]) & (times <= instants[-1])]
    if times.size == 0:
        raise ValueError("no zero crossing lies between the sampling instants")
    after = np.searchsorted(instants, times, side="left")
    width = (np.min(times - instants[after - 1]) + np.min(instants[after] - times)) / ui
    return float(height), float(width)


# EDGE SAMPLES


def edge_alignment(edge, sent, stride, max_shift, alternation=(1, -1)):
    """Delivered edge samples against the bits sent, with the place of each slot parity.

    Sample i lies between sent[p] and sent[p + 1] with p = k + stride * i +
    a * (i % 2). E0 follows an even bit and E1 an odd one, so the odd slots
    sit an odd number of bits off the even ones, a in alternation. A sample
    whose two neighbours are equal is wrong when it differs from them; a
    sample at a transition carries the phase and is not checked. k in
    0..max_shift and a are searched together, and the fewest wrong samples
    win (ties to the smaller k, then to the earlier a). Returns (errors,
    samples, equal, k, a), equal being the samples between equal bits at
    that place.
    """
    edge, sent = _bits("edge", edge), _bits("sent", sent)
    stride = _count("stride", stride, 1)
    max_shift = _count("max_shift", max_shift)
    offsets = [int(a) for a in alternation]
    if not offsets:
        raise ValueError("no alternating offset to try")
    count = edge.size
    odd = np.arange(count) % 2

    best = None
    for a in offsets:
        base = stride * np.arange(count) + a * odd
        needed = max_shift + int(base.max()) + 2
        if sent.size < needed:
            raise ValueError(f"sent has {sent.size} bits and the edge samples need {needed}")
        for k in range(max(0, -int(base.min())), max_shift + 1):
            first, second = sent[k + base], sent[k + base + 1]
            equal = first == second
            errors = int(np.count_nonzero(equal & (edge != first)))
            if best is None or errors < best[0] or errors == best[0] and k < best[3]:
                best = (errors, count, int(np.count_nonzero(equal)), k, a)
    if best is None:
        raise ValueError("no shift fits the alternating offsets")
    if best[2] == 0:
        raise ValueError("no edge sample lies between two equal bits, so none can be checked")
    return best


# POWER


def average_power(t, current, volts):
    """Time average of volts * current over the window t[0]..t[-1].

    The trapezoid rule runs on the given (non-uniform) time points. volts is
    one number or an array like current. Note that ngspice gives a supply
    source's current as negative when it delivers power, so pass -i(vcc).
    """
    t, current = _waveform(t, current)
    volts = np.broadcast_to(np.asarray(volts, dtype=float), current.shape)
    volts = _values("volts", volts)
    span = t[-1] - t[0]
    if span <= 0:
        raise ValueError("the window has no length")
    product = volts * current
    return float(np.sum((product[1:] + product[:-1]) * np.diff(t)) / 2 / span)


def energy_pj_per_bit(power_w, bit_rate):
    """Energy per bit in pJ of a power (W) at a bit rate (bit/s).

    A negative power raises, because it shows a current taken with the wrong
    sign.
    """
    if not (np.isfinite(power_w) and np.isfinite(bit_rate)) or bit_rate <= 0:
        raise ValueError(f"power {power_w} W and bit rate {bit_rate} must be finite and the rate positive")
    if power_w < 0:
        raise ValueError(f"power {power_w} W is negative: is the supply current's sign reversed?")
    return float(power_w / bit_rate * 1e12)


def eye_opening(t, v, sample_times, ui):
    """Crossing-free part of one UI, in UI, with every zero crossing folded on the sampling instants.

    Each crossing between the first and last instant is placed at its phase
    after the instant before it, and the widest gap between neighbouring
    phases, taken around the circle, is the opening. Unlike eye's width it
    does not need the instants to sit inside the opening. Returns (width,
    centre), the centre as a phase after the instant in UI.
    """
    t, v = _waveform(t, v)
    instants = _times("sample_times", sample_times)
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"ui = {ui} must be positive")
    times = crossings(t, v)
    times = times[(times > instants[0]) & (times <= instants[-1])]
    if times.size == 0:
        raise ValueError("no zero crossing lies between the sampling instants")
    phase = np.sort(((times - instants[np.searchsorted(instants, times, side="left") - 1]) / ui) % 1.0)
    gaps = np.diff(np.concatenate([phase, [phase[0] + 1.0]]))
    widest = int(np.argmax(gaps))
    return float(gaps[widest]), float((phase[widest] + gaps[widest] / 2) % 1.0)


def agreement_pct(modelled, reference):
    """Distance of a modelled figure from the reference figure, as a share of the reference in %.

    A reference at or below zero (a shut eye) or a value that is not finite raises.
    """
    if not (np.isfinite(modelled) and np.isfinite(reference)):
        raise ValueError(f"{modelled} and {reference} must be finite")
    if not reference > 0:
        raise ValueError(f"the reference {reference} must be positive")
    return float(abs(modelled - reference) / reference * 100)
