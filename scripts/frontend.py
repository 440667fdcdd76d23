"""Deck text shared by the benches that run the converter's front end from its
own clock generator: coarse_step, fine_window and th_acquisition. Braces are
doubled for the benches' str.format."""

PREAMBLE = """.include {header}
.include {netlist}
.include {root}/design/slice.sp
.options method=gear reltol=1e-4 klu
"""

# supplies, bias and the clock generator from an 800 MHz CLK4X
CLOCKS = """vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
iref vdda ibias 20u
xbias ibias vbn vbp vdda 0 bias

* 800 MHz clock, 50 ps edges through 50 ohm
vclk clks 0 pulse(0 {{vddd}} 0.2n 50p 50p 575p 1.25n)
rclk clks clk4x 50
vcal cal 0 0
xclock clk4x cal p1 p1t p2 p3 p4 ckc ckf rstc rstf ckd vbd vddd 0 clockgen
"""

# the delay sink's low-pass, which every deck with CLOCKS places after its
# last block
DELAY_FILTER = """* the delay sink's low-pass from vbn, after every other block so that they
* keep their mismatch draws
xdelayfilter vbn vbd 0 delayfilter

"""

# From the input resistors on: the ladder taps, tap followers and coarse MUXes,
# the T/H, signal followers, coarse bank, swap enable and swap, the loads of the
# blocks left out, and the start state of the counter and the coarse latches.
COARSE_FRONT = """rsp sp vinp 50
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

* the delay sink's low-pass from vbn, after every other block so that they
* keep their mismatch draws
xdelayfilter vbn vbd 0 delayfilter

* counter, flip-flops and latches from a defined state
.ic v(xclock.a)=0 v(xclock.b)=0 v(xclock.fm)={{vddd}} v(xclock.fs)=0 v(xclock.gm)={{vddd}} v(xclock.gs)=0
.ic v(c0)=0 v(xc0.qb)={{vdd}} v(c1)=0 v(xc1.qb)={{vdd}} v(c2)=0 v(xc2.qb)={{vdd}}
"""
