#!/usr/bin/env python3
"""th_acquisition: held differential error against the source after large steps,
with the converter's clock generator, front end and line loads."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

from acquisition import held_errors  # noqa: E402
from slicemeas import worst_signed  # noqa: E402

LSB = 0.0125
PERIOD = 5e-9
# Full-scale steps of both signs, steps across the sub-range boundary, small
# inputs after large ones and one full-scale reversal.
LEVELS = [0, -31.5, 15.5, -30.5, 14.5, 31.5, -15.5, 30.5, -0.5, 16.5, -1.5, 0.5, -31.5, 31.5]
# Levels change 3 ns into each period, in the hold phase.
FIRST_STEP = 3.0e-9
STEP_EDGE = 0.1e-9
# The held value is read where the fine reset ends, after the swap has closed
# and its kick through the follower has died out.
READ_DELAY = 3.3e-9
WAVES = ["p1", "sp", "sn", "holdp", "holdn"]

DECK = """* th_acquisition: T/H with the converter's clocks and line loads
.include {header}
.include {netlist}
.include {root}/design/slice.sp
.options method=gear reltol=1e-4 klu

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
iref vdda ibias 20u
xbias ibias vbn vbp vdda 0 bias

* 800 MHz clock, 50 ps edges through 50 ohm
vclk clks 0 pulse(0 {{vddd}} 0.2n 50p 50p 575p 1.25n)
rclk clks clk4x 50
vcal cal 0 0
xclock clk4x cal p1 p1t p2 p3 p4 ckc ckf rstc rstf ckd vddd 0 clockgen

* input through 50 ohm
vsp sp 0 pwl({plus})
vsn sn 0 pwl({minus})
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

.control
set num_threads=1
save {waves}
tran 5p {stop:.4e}
linearize
wrdata waves.txt {waves}
.endc
.end
"""


def fail(message):
    print(f"th_acquisition: {message}", file=sys.stderr)
    sys.exit(1)


def pwl(sign):
    points = [(0.0, LEVELS[0])]
    for index, level in enumerate(LEVELS[1:]):
        start = FIRST_STEP + index * PERIOD
        points += [(start, points[-1][1]), (start + STEP_EDGE, level)]
    return " ".join(f"{time:.4e} {0.21 + sign * level * LSB / 2:.6f}" for time, level in points)


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"missing {name}; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = FIRST_STEP + len(LEVELS) * PERIOD
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       plus=pwl(+1), minus=pwl(-1), waves=" ".join(WAVES), stop=stop)
    Path(folder, "th_acquisition.sp").write_text(deck)
    with open(Path(folder, "th_acquisition.log"), "w") as output:
        done = subprocess.run(["ngspice", "-b", "th_acquisition.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        fail(f"ngspice exited with {done.returncode}; see th_acquisition.log")
    try:
        data = np.loadtxt(Path(folder, "waves.txt"), ndmin=2)
    except (OSError, ValueError) as problem:
        fail(f"can't read waves.txt: {problem}")
    if data.shape[1] != 2 * len(WAVES):
        fail(f"waves.txt has {data.shape[1]} columns, not {2 * len(WAVES)}")
    time = data[:, 0]
    wave = {name: data[:, 2 * i + 1] for i, name in enumerate(WAVES)}
    try:
        # the first sample follows the operating point and is left out
        errors = held_errors(time, wave["p1"], wave["sp"] - wave["sn"], wave["holdp"] - wave["holdn"], vdd / 2, READ_DELAY)
    except ValueError as problem:
        fail(str(problem))
    if len(errors) < len(LEVELS) - 2:
        fail(f"only {len(errors)} sampling instants were found")
    for source, error in errors:
        print(f"held error at {source * 1e3:+.1f} mV: {error * 1e3:+.3f} mV")
    print(f"held_error_mv = {worst_signed(error for _, error in errors) * 1e3:.3f}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
