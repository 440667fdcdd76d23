"""Raw offset, trim search and residual offset of the three coarse slices.

The three slices have their own inputs, so each sample of the coarse testbench
serves one step of all three searches."""
from coarsesim import LSB, SLICES, THRESHOLD_LSB

# A raw search starts 64 mV either side of the threshold and finds the trip
# point to within 1 mV; a residual search starts 4 mV either side, 0.125 mV.
RAW_SEARCH = (0.064, 6)
RESIDUAL_SEARCH = (0.004, 5)
MOVES = 3


def bisect_all(decide, lows, highs, steps):
    """Bisection of every slice in lockstep. decide(xs) gives each slice's
    decision at its own input. Returns the middle of each last interval, and
    the side (-1 below, +1 above) of each slice whose trip lies outside."""
    lows, highs = dict(lows), dict(highs)
    first_lows, first_highs = dict(lows), dict(highs)
    for _ in range(steps):
        middles = {name: (lows[name] + highs[name]) / 2 for name in lows}
        reads = decide(middles)
        for name, middle in middles.items():
            if reads[name]:
                highs[name] = middle
            else:
                lows[name] = middle
    outside = {}
    # An end is decided only when the search never left it.
    low_ends = {name: lows[name] for name in lows if lows[name] == first_lows[name]}
    if low_ends:
        reads = decide(low_ends)
        outside.update({name: -1 for name in low_ends if reads[name]})
    high_ends = {name: highs[name] for name in highs if highs[name] == first_highs[name] and name not in outside}
    if high_ends:
        reads = decide(high_ends)
        outside.update({name: +1 for name in high_ends if not reads[name]})
    return {name: (lows[name] + highs[name]) / 2 for name in lows}, outside


def find_trips(decide, centres, half_width, steps, moves=MOVES):
    """bisect_all about each centre. A slice whose trip lies outside searches
    the next interval on that side, twice as wide with one more step."""
    intervals = {name: (centre - half_width, centre + half_width) for name, centre in centres.items()}
    trips = {}
    for attempt in range(moves + 1):
        found, outside = bisect_all(decide, {n: lo for n, (lo, hi) in intervals.items()},
                                    {n: hi for n, (lo, hi) in intervals.items()}, steps)
        trips.update({name: value for name, value in found.items() if name not in outside})
        if not outside:
            return trips
        if attempt == moves:
            raise ValueError(f"trip points of {sorted(outside)} outside every search interval")
        moved = {}
        for name, side in outside.items():
            low, high = intervals[name]
            width = 2 * (high - low)
            moved[name] = (low - width, low) if side < 0 else (high, high + width)
        intervals = moved
        steps += 1


def trip_errors(sim, search):
    """Trip point less the threshold (volts) of each coarse slice, CAL low."""
    half_width, steps = search
    centres = {name: THRESHOLD_LSB[name] * LSB for name in SLICES}
    trips = find_trips(lambda xs: sim.read(xs=xs, cal=False), centres, half_width, steps)
    return {name: trips[name] - centres[name] for name in SLICES}


def trim_all(sim, bits=6):
    """Successive approximation of the three trim codes at once, CAL high and
    zero input, as the converter's search runs them in parallel. A trial bit
    stays while the slice still reads 1."""
    codes = dict.fromkeys(SLICES, 0)
    zero = dict.fromkeys(SLICES, 0.0)
    for bit in reversed(range(bits)):
        trial = {name: code | (1 << bit) for name, code in codes.items()}
        reads = sim.read(xs=zero, cal=True, codes=trial)
        codes = {name: trial[name] if reads[name] else codes[name] for name in SLICES}
    sim.set(cal=False, codes=codes)
    return codes


def trip_errors_at_code(sim, code, guesses, half_width=0.032, steps=6):
    """Trip point less the threshold (volts) of each coarse slice with every
    trim at one code, CAL low; the search starts about each slice's guess."""
    sim.set(cal=False, codes=dict.fromkeys(SLICES, code))
    centres = {name: THRESHOLD_LSB[name] * LSB + guesses[name] for name in SLICES}
    trips = find_trips(lambda xs: sim.read(xs=xs, cal=False), centres, half_width, steps)
    return {name: trips[name] - THRESHOLD_LSB[name] * LSB for name in SLICES}


def reach_margins(lowest, highest):
    """How far each slice's trim reaches past its threshold (volts): the trip
    error at code 0 must lie below zero and that at code 63 above it, so the
    margin is the smaller of -lowest and highest. Negative where the trim
    cannot bring the trip point to the threshold."""
    if set(lowest) != set(SLICES) or set(highest) != set(SLICES):
        raise ValueError(f"trip errors of {sorted(lowest)} and {sorted(highest)}, not of {list(SLICES)}")
    for name in SLICES:
        if not lowest[name] < highest[name]:
            raise ValueError(f"{name}: trip at code 0 ({lowest[name]!r}) not below that at code 63 ({highest[name]!r})")
    return {name: min(-lowest[name], highest[name]) for name in SLICES}
