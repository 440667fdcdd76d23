"""Testbench of one fine slice clocked by the converter's clock generator.

The slice, its reference MUX, the tap followers, the fine select driver, the
signal followers and the bias cell are the lines of the static fine-slice deck
(scripts/slicesim.py), in the same order, so the slice keeps the mismatch draw
of that deck. Its reset and latch clock are the converter's rstf and ckf, from
the clock generator, whose delay sink takes the slice's vbn through the delay
filter as in the converter, with CAL on the clock generator as on the slice. The other 19 fine slices and the 3 coarse slices
load vbn with the gates that they hang on it, as still devices. The whole
measurement is one transient that pauses after every fine latch clock to read
the slice's SR latch and to alter the input, the threshold, CAL and the trim.
"""
import os
import re
from pathlib import Path

from ngsession import ClockedSession
from slicesim import HOLD

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 5e-9

DECK = """* fine slice testbench with the converter's clock generator
.include {header}
.include {netlist}
.include {root}/design/slice.sp
.options method=gear reltol=1e-4 klu

vdd vdda 0 {{vdd}}
ib vdda ibias 20u
* compliance of the reference current, which keeps gmin stepping in range
dcomply ibias vdda dcomply
.model dcomply d(is=1e-15)
xbias ibias vbn vbp vdda 0 bias

* held levels into the T/H's 0.8 pF hold capacitors through source and switch
vhp hp 0 {hold}
vhn hn 0 {hold}
rhp hp holdp 75
rhn hn holdn 75
chp holdp 0 0.8p
chn holdn 0 0.8p
* 0.3 pF of fine line
xfolp holdp sigp vbp vdda 0 follower m=16
xfoln holdn sign vbp vdda 0 follower m=16
clinep sigp 0 0.3p
clinen sign 0 0.3p

* ladder taps, each through its own tap follower; threshold 0 until altered
vt0p tap0p 0 {tap33}
vt0n tap0n 0 {tap33}
vt1p tap1p 0 {tap49}
vt1n tap1n 0 {tap17}
vrcm vrcm 0 {hold}
xft0p tap0p ftap0p vbp vdda 0 follower m=1
xft0n tap0n ftap0n vbp vdda 0 follower m=1
xft1p tap1p ftap1p vbp vdda 0 follower m=1
xft1n tap1n ftap1n vbp vdda 0 follower m=1
xftcm vrcm fvrcm vbp vdda 0 follower m=1
vc0 c0 0 {{vdd}}
vc2 c2 0 0
vcal calin 0 0
xselect c0 c2 calin sel0 sel0b sel1 sel1b selc selcb vdda 0 muxdrive
xmux ftap0p ftap0n ftap1p ftap1n fvrcm sel0 sel0b sel1 sel1b selc selcb refp refn vdda 0 refmux

* trim pins at code 32 until the search alters them
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {{vdd}}
xslice sigp sign refp refn rstf ckf d0 d1 d2 d3 d4 d5 calin q latp latn vbn vdda 0 slice

* the converter's clock generator from an 800 MHz CLK4X, 50 ps edges through
* 50 ohm, on the slice's CAL, its delay sink on the slice's vbn through the
* delay filter as in the converter; its lines come after the slice's, so the
* slice keeps its draw
vddd vddd 0 {{vddd}}
vclk clks 0 pulse(0 {{vddd}} 0.2n 50p 50p 575p 1.25n)
rclk clks clk4x 50
xclock clk4x calin p1 p1t p2 p3 p4 ckc ckf rstc rstf ckd vbd vddd 0 clockgen
xdelayfilter vbn vbd 0 delayfilter

* The bias gates of the other 19 fine and 3 coarse slices on vbn (preamplifier
* half tails, stage-2 tail, reference and trim DAC sinks), still, their drains
* held at 0.3 V, where they stay saturated
vstill still 0 0.3
xlfine1 still vbn 0 0 sg13_lv_nmos w=32u l=2u ng=4 m=76
xlfine2 still vbn 0 0 sg13_lv_nmos w=61u l=1u ng=8 m=19
xlfine3 still vbn 0 0 sg13_lv_nmos w=1.6u l=2u ng=2 m=38
xlcoarse1 still vbn 0 0 sg13_lv_nmos w=45.85u l=1u ng=6 m=12
xlcoarse2 still vbn 0 0 sg13_lv_nmos w=61u l=1u ng=8 m=3
xlcoarse3 still vbn 0 0 sg13_lv_nmos w=1.6u l=2u ng=2 m=6

* the converter's wire estimates, and the clock loads of the blocks left out:
* 19 fine latch clocks and resets, 3 coarse latch clocks and resets, the swap
* enable, the swap and the controller
xcwvbn vbn 0 cparasitic c=200f
xcwvbp vbp 0 cparasitic c=100f
xlckf ckf 0 cparasitic c=380f
xlrstf rstf 0 cparasitic c=190f
xlckc ckc 0 cparasitic c=60f
xlrstc rstc 0 cparasitic c=50f
xlp1 p1 0 cparasitic c=30f
xlp2 p2 0 cparasitic c=30f
xlp3 p3 0 cparasitic c=30f
xlp4 p4 0 cparasitic c=30f
xlckd ckd 0 cparasitic c=50f

* counter, flip-flops and latch from a defined state
.ic v(xclock.a)=0 v(xclock.b)=0 v(xclock.fm)={{vddd}} v(xclock.fs)=0 v(xclock.gm)={{vddd}} v(xclock.gs)=0
.ic v(q)=0 v(xslice.qb)={{vdd}}
.end
"""

# The decision is read, and the next input, threshold, CAL or trim code
# applied, 1.35 ns after the fine latch clock rises: where the register edge
# (CKD) takes it in the converter at tt, just before the next fine reset. A
# decision needs its latch clock within 0.25 ns of that phase.
READ_AFTER = 1.35e-9
PHASE_TOLERANCE = 0.25e-9
# Samples thrown away after a change: a new threshold steps the tap followers
# by up to 0.2 V, and CAL swaps both MUX inputs to VRCM and moves the coarse
# latch clock.
SETTLE = {"threshold": 1, "cal": 2}
# vbn is read over this many whole periods, one period after the last change
RIPPLE_PERIODS = 2


def taps(threshold):
    """Levels of the threshold's tap pair (volts), t33 +- threshold LSB."""
    return 0.00375 + (33 + threshold) * 0.00625, 0.00375 + (33 - threshold) * 0.00625


class FineSim(ClockedSession):
    """One ngspice process holding the clocked fine-slice testbench; one mismatch draw.

    It offers the calls of SliceSim that the trim and trip searches use
    (set_static, reads_one, set_clocked), always clocked.
    """

    CLOCK = "ckf"
    LATCH = "fine"
    LOG = "fine_tb.log"
    READ_AFTER = READ_AFTER
    PHASE_TOLERANCE = PHASE_TOLERANCE

    def __init__(self, folder):
        folder = Path(folder)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddd = float(os.environ["SIGNOFF_VDDD"])
        tap33, _ = taps(0)
        deck = folder / "fine_tb.sp"
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                    root=ROOT, hold=HOLD, tap33=tap33, tap49=taps(16)[0], tap17=taps(16)[1]))
        super().__init__(deck, self.LOG)
        self.decisions = 0
        self.clocked = True
        self.pending = 0
        self.state = {"x": 0.0, "threshold": 0, "code": 32, "cal": False}
        # the first sample decides on the operating point's input; it is not used
        self.command(["save ckf q vbn", "stop when time > 6.5n", "tran 100p 20u 0 100p"])
        self.clock = self.last_clock()
        target = self.clock + READ_AFTER
        if target <= self.now():
            target += PERIOD
        self.step(target)
        self.clock = self.last_clock()
        self.align()

    def sample(self):
        """Run to the read phase of the next latch clock and return the decision."""
        self.step(self.clock + PERIOD + READ_AFTER)
        self.clock = self.last_clock()
        self.align()
        text = self.command(["let qv = v(q)[length(time) - 1]", "print qv"])
        found = re.findall(r"(?m)^qv\s*=\s*(\S+)", text)
        if not found:
            raise RuntimeError("ngspice gave no decision; see fine_tb.log")
        return float(found[-1]) > self.vdd / 2

    def set_clocked(self, clocked):
        if not clocked:
            raise ValueError("the clocked fine-slice deck makes clocked decisions only")

    def set_static(self, x=None, threshold=None, code=None, cal=None):
        """Apply the input (volts, differential), threshold (LSB), trim code and
        CAL now; the changes that need it throw away samples before the next read."""
        if code is not None and not 0 <= code <= 63:
            raise ValueError(f"trim code {code} out of range")
        lines = []
        if x is not None and x != self.state["x"]:
            lines += [f"alter vhp dc = {HOLD + x / 2!r}", f"alter vhn dc = {HOLD - x / 2!r}"]
            self.state["x"] = float(x)
        if threshold is not None and threshold != self.state["threshold"]:
            high, low = taps(threshold)
            lines += [f"alter vt0p dc = {high!r}", f"alter vt0n dc = {low!r}"]
            self.state["threshold"] = threshold
            self.pending = max(self.pending, SETTLE["threshold"])
        if code is not None and code != self.state["code"]:
            lines += [f"alter vd{bit} dc = {self.vdd * (code >> bit & 1)!r}" for bit in range(6)]
            self.state["code"] = int(code)
        if cal is not None and bool(cal) != self.state["cal"]:
            lines.append(f"alter vcal dc = {self.vdd * bool(cal)!r}")
            self.state["cal"] = bool(cal)
            self.pending = max(self.pending, SETTLE["cal"])
        if lines:
            self.command(lines)

    def settle(self):
        for _ in range(self.pending):
            self.sample()
        self.pending = 0

    def reads_one(self, x):
        """Decision at input x (volts, differential, at the hold level)."""
        self.set_static(x=x)
        self.settle()
        self.decisions += 1
        return self.sample()

    def ripple(self):
        """Peak-to-peak vbn (volts) over RIPPLE_PERIODS periods that follow one
        period at the present input."""
        self.settle()
        self.sample()
        start = self.clock + READ_AFTER
        for _ in range(RIPPLE_PERIODS):
            self.sample()
        stop = self.clock + READ_AFTER
        text = self.command([f"meas tran vbnmax max v(vbn) from={start!r} to={stop!r}",
                             f"meas tran vbnmin min v(vbn) from={start!r} to={stop!r}"])
        values = {}
        for name in ("vbnmax", "vbnmin"):
            found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
            if not found:
                raise RuntimeError(f"ngspice gave no {name}; see fine_tb.log")
            values[name] = float(found[-1])
        if not values["vbnmax"] >= values["vbnmin"]:
            raise RuntimeError(f"vbn maximum {values['vbnmax']} below its minimum {values['vbnmin']}")
        return values["vbnmax"] - values["vbnmin"]
