#!/usr/bin/env python3
"""coarse_step: trip points of the +-16 LSB coarse slices right after a
full-scale input of the other sign, with the converter's front end and clocks."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

from ngsession import NgspiceSession  # noqa: E402
from slicemeas import find_trip, worst_signed  # noqa: E402
from frontend import CLOCKS, COARSE_FRONT, PREAMBLE  # noqa: E402

FULL_SCALE_LSB = 32
# Each search starts 6 LSB either side of the threshold and ends within 0.1 LSB.
HALF_WIDTH_LSB = 6
STEPS = 7

DECK = ("* coarse_step: coarse slices after a full-scale step\n" + PREAMBLE
        + ".param xprev=0 xnext=0 lsb=0.00625\n\n" + CLOCKS + """
* xprev for the first sample, xnext from 2 ns, in the hold before the second
vsp sp 0 pwl(0 {{0.21+xprev*lsb}} 2n {{0.21+xprev*lsb}} 2.1n {{0.21+xnext*lsb}})
vsn sn 0 pwl(0 {{0.21-xprev*lsb}} 2n {{0.21-xprev*lsb}} 2.1n {{0.21-xnext*lsb}})
""" + COARSE_FRONT + ".end\n")

# The second sampling instant is the second fall of p1; the coarse latches
# fire about 0.4 ns after it and the SR latches hold until the next one.
DECIDE = [
    "tran 5p 7.6n 0 5p",
    "meas tran sampled when v(p1)=0.5 fall=2",
    "let reading = sampled + 1.4e-9",
    "meas tran c0v find v(c0) at=$&reading",
    "meas tran c2v find v(c2) at=$&reading",
]


def decision(text, slice_name, vdd):
    """The latched output of slice_name as printed by the DECIDE lines, True when high."""
    found = re.findall(rf"(?m)^{slice_name}v\s*=\s*(\S+)", text)
    if not found:
        raise RuntimeError(f"ngspice gave no decision of {slice_name}; see coarse_step.log")
    return float(found[-1]) > vdd / 2


def step_error(trips):
    """Worst trip error in LSB, signed, from a map of threshold to trip point."""
    return worst_signed(point - threshold for threshold, point in trips.items())


def fail(message):
    print(f"coarse_step: {message}", file=sys.stderr)
    sys.exit(1)


class CoarseSim(NgspiceSession):
    """The deck in one interactive ngspice; each decision is one reset and transient."""

    def __init__(self, folder):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        deck = Path(folder, "coarse_step.sp")
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT))
        super().__init__(deck, "coarse_step.log")
        self.command(["save p1 c0 c2"])

    def reads_one(self, slice_name, previous, x):
        """Decision of slice c0 or c2 on the second sample, x LSB after previous LSB."""
        text = self.command([f"alterparam xprev = {previous!r}", f"alterparam xnext = {x!r}", "reset", "save p1 c0 c2"] + DECIDE)
        return decision(text, slice_name, self.vdd)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"missing {name}; run it through signoff")
    sim = CoarseSim(os.environ["SIGNOFF_DIR"])
    try:
        # c2 (+16 LSB) after -full scale, c0 (-16 LSB) after +full scale
        trips = {threshold: find_trip(lambda x, name=name, previous=previous: sim.reads_one(name, previous, x),
                                      threshold, HALF_WIDTH_LSB, STEPS)
                 for name, threshold, previous in (("c2", 16, -FULL_SCALE_LSB), ("c0", -16, FULL_SCALE_LSB))}
    except RuntimeError as problem:
        fail(str(problem))
    finally:
        sim.close()
    for threshold, point in trips.items():
        side = "plus" if threshold > 0 else "minus"
        print(f"trip_{side}16_after_step_lsb = {point:.3f}")
    print(f"coarse_step_error_lsb = {step_error(trips):.3f}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
