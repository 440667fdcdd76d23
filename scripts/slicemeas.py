"""Trip-point search, trim search and figures of the comparator slice benches."""
import math


class TripOutside(ValueError):
    """The trip point lies outside the search interval; side is -1 below, +1 above."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


def bisect_trip(decide, low, high, steps):
    """Trip point of decide(x) -> bool (True when the slice reads 1) between low and high.

    The slice must read 0 at low and 1 at high. An end is decided only when the
    search never left it, which costs no decision when the trip point lies
    inside and still catches one outside. Returns the middle of the last interval.
    """
    if not low < high or steps < 1:
        raise ValueError(f"bad search interval {low}..{high} in {steps} steps")
    first_low, first_high = low, high
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    if low == first_low and decide(low):
        raise TripOutside(f"the slice reads 1 at the low end {low}", -1)
    if high == first_high and not decide(high):
        raise TripOutside(f"the slice reads 0 at the high end {high}", +1)
    return (low + high) / 2


def find_trip(decide, centre, half_width, steps, moves=3):
    """bisect_trip about centre, moving out when the trip point lies outside.

    Each retry searches the next interval on the failing side, twice as wide
    and with one more step, so the resolution stays the same.
    """
    low, high = centre - half_width, centre + half_width
    for _ in range(moves):
        try:
            return bisect_trip(decide, low, high, steps)
        except TripOutside as miss:
            width = 2 * (high - low)
            low, high = (low - width, low) if miss.side < 0 else (high, high + width)
            steps += 1
    return bisect_trip(decide, low, high, steps)


def trim_search(reads_one, bits=6):
    """Successive approximation on the trim code at zero input.

    A higher code raises the trip point, so a trial bit is kept while the slice
    still reads 1 at zero input.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if reads_one(trial):
            code = trial
    return code


def worst_signed(errors):
    """The error of largest magnitude, with its sign."""
    values = list(errors)
    if not values or any(not math.isfinite(value) for value in values):
        raise ValueError(f"no usable errors in {values}")
    return max(values, key=abs)


def dac_step_error(trips):
    """Largest error of the measured DAC steps, in units of the mean step.

    trips maps a code to its trip point. The mean step comes from the lowest
    and highest codes given; each pair of adjacent codes gives one step.
    """
    codes = sorted(trips)
    if len(codes) < 3:
        raise ValueError("need at least two end codes and one adjacent pair")
    mean = (trips[codes[-1]] - trips[codes[0]]) / (codes[-1] - codes[0])
    if not mean > 0:
        raise ValueError(f"the trip point does not rise with the code (mean step {mean})")
    steps = [(trips[code + 1] - trips[code]) / mean - 1 for code in codes if code + 1 in trips]
    if not steps:
        raise ValueError("no adjacent codes to form a step")
    return worst_signed(steps)
