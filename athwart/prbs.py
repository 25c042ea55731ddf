import numpy as np

TAPS = {7: 6, 31: 28}  # x^order + x^tap + 1


def sequence(order, count, seed=1):
    """PRBS bits as a numpy uint8 array of length count.

    order 7 is x^7 + x^6 + 1 and order 31 is x^31 + x^28 + 1. The register is
    shifted towards its top bit and takes in the sum of its two tapped bits,
    which is also the bit sent (Verilog: state <= {state[order-2:0], fb}). So
    bits[n] == bits[n - order] ^ bits[n - tap], the rule that a
    self-synchronising checker applies, and the seed is the register state
    before the first bit.
    """
    if order not in TAPS:
        raise ValueError(f"PRBS order {order} is not 7 or 31")
    seed = int(seed)
    if seed <= 0 or seed >= 1 << order:
        raise ValueError(f"PRBS{order} seed {seed} must be a nonzero {order}-bit state")
    count = int(count)
    if count < 0:
        raise ValueError(f"bit count {count} is negative")
    tap = TAPS[order]

    # seed bits, oldest first
    bits = np.zeros(order + count, dtype=np.uint8)
    bits[:order] = [(seed >> (order - 1 - n)) & 1 for n in range(order)]

    # blocks of tap bits depend on earlier bits only
    for start in range(order, order + count, tap):
        stop = min(start + tap, order + count)
        bits[start:stop] = bits[start - order:stop - order] ^ bits[start - tap:stop - tap]
    return bits[order:]
