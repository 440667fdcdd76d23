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

FULL_SCALE_LSB = 32
# Each search starts 6 LSB either side of the threshold and ends within 0.1 LSB.
HALF_WIDTH_LSB = 6
STEPS = 7

DECK = """* coarse_step: coarse slices after a full-scale step
.include {header}
.include {netlist}
.include {root}/design/slice.sp
.options method=gear reltol=1e-4 klu
.param xprev=0 xnext=0 lsb=0.00625

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
iref vdda ibias 20u
xbias ibias vbn vbp vdda 0 bias

* 800 MHz clock, 50 ps edges through 50 ohm
vclk clks 0 pulse(0 {{vddd}} 0.2n 50p 50p 575p 1.25n)
rclk clks clk4x 50
vcal cal 0 0
xclock clk4x cal p1 p1t p2 p3 p4 ckc ckf rstc rstf ckd vddd 0 clockgen

* xprev for the first sample, xnext from 2 ns, in the hold before the second
vsp sp 0 pwl(0 {{0.21+xprev*lsb}} 2n {{0.21+xprev*lsb}} 2.1n {{0.21+xnext*lsb}})
vsn sn 0 pwl(0 {{0.21-xprev*lsb}} 2n {{0.21-xprev*lsb}} 2.1n {{0.21-xnext*lsb}})
rsp sp vinp 50
rsn sn vinn 50

* ladder taps through their source resistance, tap followers and coarse MUXes
vt17 t17 0 {{0.00375 + 17 * 0.00625}}
vt33 t33 0 {{0.00375 + 33 * 0.00625}}
vt49 t49 0 {{0.00375 + 49 * 0.00625}}
rt17 t17 tap17 800
rt33 t33 tap33 800
rt49 t49 tap49 800
xr17 tap17 r17 vbp vdda 0 follower m=1
xr33 tap33 r33 vbp vdda 0 follower m=1
xr49 tap49 r49 vbp vdda 0 follower m=1
vhigh high 0 {{vdd}}
xselect high 0 cal csel0 csel0b csel1 csel1b cselc cselcb vdda 0 muxdrive
xmuxc0 r17 r49 r17 r49 r33 csel0 csel0b csel1 csel1b cselc cselcb rc0p rc0n vdda 0 refmux
xmuxc1 r33 r33 r33 r33 r33 csel0 csel0b csel1 csel1b cselc cselcb rc1p rc1n vdda 0 refmux
xmuxc2 r49 r17 r49 r17 r33 csel0 csel0b csel1 csel1b cselc cselcb rc2p rc2n vdda 0 refmux

* T/H, signal followers, the coarse bank at trim code 32, swap enable and swap
xth vinp vinn holdp holdn p1t cal tap33 vdda 0 th
xfollowp holdp linep vbp vdda 0 follower m=16
xfollown holdn linen vbp vdda 0 follower m=16
vtrimlo tlo 0 0
vtrimhi thi 0 {{vdd}}
xc0 linep linen rc0p rc0n rstc ckc tlo tlo tlo tlo tlo thi cal c0 c0p c0n vbn vdda 0 slice coarse=1
xc1 linep linen rc1p rc1n rstc ckc tlo tlo tlo tlo tlo thi cal c1 c1p c1n vbn vdda 0 slice coarse=1
xc2 linep linen rc2p rc2n rstc ckc tlo tlo tlo tlo tlo thi cal c2 c2p c2n vbn vdda 0 slice coarse=1
xswe c0p c0n c1p c1n c2p c2n p1 cal swen vdda 0 swenable
xswap linep linen finep finen c1 swen p1 cal vdda 0 swap

* estimates: wire on the lines, the 20 fine slices on the fine lines, and the
* clock loads of the blocks left out
xcwlinep linep 0 cparasitic c=40f
xcwlinen linen 0 cparasitic c=40f
xcwfinep finep 0 cparasitic c=120f
xcwfinen finen 0 cparasitic c=120f
xcfinep finep 0 cparasitic c=300f
xcfinen finen 0 cparasitic c=300f
xcwvbn vbn 0 cparasitic c=200f
xcwc0 c0 0 cparasitic c=20f
xcwc1 c1 0 cparasitic c=20f
xcwc2 c2 0 cparasitic c=20f
xlckf ckf 0 cparasitic c=400f
xlrstf rstf 0 cparasitic c=200f
xlp2 p2 0 cparasitic c=30f
xlp3 p3 0 cparasitic c=30f
xlp4 p4 0 cparasitic c=30f
xlckd ckd 0 cparasitic c=50f

* counter, flip-flops and latches from a defined state
.ic v(xclock.a)=0 v(xclock.b)=0 v(xclock.fm)={{vddd}} v(xclock.fs)=0 v(xclock.gm)={{vddd}} v(xclock.gs)=0
.ic v(c0)=0 v(xc0.qb)={{vdd}} v(c1)=0 v(xc1.qb)={{vdd}} v(c2)=0 v(xc2.qb)={{vdd}}
.end
"""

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
