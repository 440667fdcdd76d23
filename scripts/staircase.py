"""Staircase stimulus and the pairing of output codes with the samples that made them."""

import bisect

from linearity import CODES, code_centre


def order():
    """Code centres in the order that changes sub-range every sample and sign at all but one."""
    first = [code for low in range(16) for code in (low, 47 - low)]
    second = [code for high in range(16) for code in (63 - high, 16 + high)]
    return first + second


def centre(code):
    """Differential input of a code centre, in LSB."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return code_centre(code)


def rising_edges(times, values, threshold):
    """Times where values cross threshold upwards, by linear interpolation."""
    return _crossings(times, values, threshold, +1)


def falling_edges(times, values, threshold):
    return _crossings(times, values, threshold, -1)


def _crossings(times, values, threshold, direction):
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("need matching time and value records of two points or more")
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - threshold, values[i] - threshold
        if direction * before < 0 <= direction * after and before != after:
            found.append(times[i - 1] + (times[i] - times[i - 1]) * before / (before - after))
    return found


def pair_codes(register_edges, sampling_instants, read):
    """The code each sample produced, as (sampling instant, code) pairs.

    The controller registers sample n at the second register edge after its
    sampling instant, because the coarse decision of sample n comes after the
    first one. read(time) gives the output code at a time."""
    pairs = []
    for instant in sampling_instants:
        later = bisect.bisect_right(register_edges, instant)
        if later + 1 >= len(register_edges):
            break
        registered = register_edges[later + 1]
        following = register_edges[later + 2] if later + 2 < len(register_edges) else None
        reading = registered + (following - registered) / 2 if following else None
        if reading is None:
            break
        pairs.append((instant, read(reading)))
    return pairs
