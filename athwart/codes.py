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
