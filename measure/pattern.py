"""PRBS7 and the piecewise-linear stimuli built from it."""

BIT = 8e-9
EDGE = 1e-9
START = 20e-9


def prbs7(count):
    """x^7 + x^6 + 1 from an all-ones seed: a(k) = a(k-6) xor a(k-7), the seed sent first."""
    bits = [1] * 7
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def bits_for(polarity, count):
    if polarity not in (1, -1):
        raise ValueError(f"polarity {polarity} is neither 1 nor -1")
    bits = prbs7(count)
    return bits if polarity == 1 else [1 - bit for bit in bits]


def pwl_points(bits, start, one, zero, rest=None):
    """(time, level) corners of a bit stream from start, resting before it at rest
    (default: the first bit's opposite level); levels are strings, so that deck parameters can stand in."""
    level = {1: one, 0: zero}
    previous = rest if rest is not None else level[1 - bits[0]]
    points = [(start, previous)]
    if start > 0:
        points.insert(0, (0.0, previous))
    for index, bit in enumerate(bits):
        if level[bit] != previous:
            edge = start + index * BIT
            if points[-1][0] < edge:
                points.append((edge, previous))
            points.append((edge + EDGE, level[bit]))
            previous = level[bit]
    points.append((start + len(bits) * BIT, previous))
    return points


def pwl_text(points):
    words = []
    for time, level in points:
        words.append(f"{time * 1e9:.3f}n {level}")
    return "\n".join("+ " + " ".join(words[index:index + 6]) for index in range(0, len(words), 6))
