"""Held differential error of the T/H against its source, one value a sample."""
import numpy as np


def falling_edges(time, wave, level):
    """Times where wave falls through level, linearly interpolated."""
    below = wave < level
    edges = np.nonzero(~below[:-1] & below[1:])[0]
    return [time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]) for i in edges]


def held_errors(time, clock, source, held, level, delay, skip=1):
    """(source, held - source) for every sampling instant (clock falling through
    level) after the first skip, the source taken at the instant and the held
    value delay seconds later."""
    if not (len(time) == len(clock) == len(source) == len(held)) or len(time) < 2:
        raise ValueError("the waves are empty or of unequal length")
    instants = falling_edges(time, clock, level)[skip:]
    instants = [moment for moment in instants if moment + delay <= time[-1]]
    if not instants:
        raise ValueError("no sampling instant with its read time inside the run")
    return [(float(np.interp(moment, time, source)), float(np.interp(moment + delay, time, held) - np.interp(moment, time, source)))
            for moment in instants]
