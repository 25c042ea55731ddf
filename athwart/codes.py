import numpy as np


def bits_of(code, width, signed=False):
    """Bits of a code, most significant first, as a list of 0 and 1.

    A signed code is two's complement, so -1 in 6 bits is 111111 and the top
    bit is the sign. A code outside the range of the width raises ValueError.
    """
    code, width = int(code), int(width)
    if width < 1:
        raise ValueError(f"width {width} must be at least 1")
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= code <= high:
        raise ValueError(f"code {code} lies outside {low}..{high}")
    word = code & ((1 << width) - 1)
    return [(word >> (width - 1 - n)) & 1 for n in range(width)]


def sources(prefix, code, width, high, ground, signed=False):
    """Netlist lines holding a code's pins at 0 or at the parameter `high`.

    The pins are named prefix plus the bit number (os5 .. os0), as the
    subcircuits name them.
    """
    lines = []
    for bit, level in zip(range(width - 1, -1, -1), bits_of(code, width, signed)):
        volts = f"{{{high}}}" if level else "0"
        lines.append(f"v{prefix}{bit} {prefix}{bit} {ground} {volts}")
    return "\n".join(lines) + "\n"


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
