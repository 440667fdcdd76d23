"""Trim and trip-point measurements shared by the slice benches."""
from slicemeas import bisect_trip, trim_search
from slicesim import LSB

THRESHOLDS = (-2, 0, 16, 17, 33)


def trip(session, threshold, centre, half_width, steps):
    """Trip point in volts near centre, with the reference set to threshold (LSB)."""
    session.set_static(threshold=threshold, cal=False)
    return bisect_trip(session.reads_one, centre - half_width, centre + half_width, steps)


def trim(session):
    """Successive-approximation trim at zero input with VRCM on both references."""
    session.set_static(x=0.0, cal=True)

    def reads_one(code):
        session.set_static(code=code)
        return session.reads_one(0.0)

    code = trim_search(reads_one)
    session.set_static(code=code, cal=False)
    return code


def offsets(session, first_half_width, near_half_width, steps_first, steps_near):
    """Trip point error (volts) at every threshold. The first threshold takes a
    wide search, the others start from its error."""
    errors = {}
    first = THRESHOLDS[1]
    errors[first] = trip(session, first, 0.0, first_half_width, steps_first)
    for threshold in THRESHOLDS:
        if threshold != first:
            errors[threshold] = trip(session, threshold, threshold * LSB + errors[first], near_half_width, steps_near) - threshold * LSB
    return errors
