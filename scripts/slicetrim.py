"""Trim and trip-point measurements shared by the slice benches."""
from slicemeas import find_trip, trim_search
from slicesim import LSB

THRESHOLDS = (-2, 0, 16, 17, 33)


def trip(sim, threshold, centre, half_width, steps):
    """Trip point in volts near centre, with the reference set to threshold (LSB)."""
    sim.set_static(threshold=threshold, cal=False)
    return find_trip(sim.reads_one, centre, half_width, steps)


def trim(sim):
    """Successive-approximation trim as the converter runs it: zero input in the
    calibration state and clocked decisions, each after a period of the same input."""
    if not sim.clocked:
        sim.set_clocked(True)
    sim.set_static(x=0.0, cal=True)

    def reads_one(code):
        sim.set_static(code=code)
        return sim.reads_one(0.0)

    code = trim_search(reads_one)
    sim.set_static(code=code, cal=False)
    return code


def offsets(sim, centre, guesses, half_widths, steps):
    """Trip point error (volts) at every threshold.

    The search at threshold 0 starts from centre. guesses maps every threshold
    to an earlier error, and each other threshold then expects the error found
    at 0 plus the change that guesses shows. half_widths and steps give the
    search at 0 and at the others.
    """
    errors = {0: trip(sim, 0, centre, half_widths[0], steps[0])}
    for threshold in THRESHOLDS:
        if threshold:
            expected = errors[0] + guesses[threshold] - guesses[0]
            errors[threshold] = trip(sim, threshold, threshold * LSB + expected, half_widths[1], steps[1]) - threshold * LSB
    return errors
