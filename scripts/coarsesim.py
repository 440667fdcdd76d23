"""Testbench of the three coarse slices as they sit in the converter.

The slices, their reference MUXes and the coarse select driver are the
converter's instance lines. They are fed by the ladder between 0.41625 V and
0.00375 V through the tap followers of t17, t33 (VRCM) and t49, each slice by
its own pair of signal followers from held levels at 0.21 V common mode, and
they are clocked by the converter's clock generator from an 800 MHz CLK4X. The
whole measurement is one transient that pauses after every coarse latch clock
to read the SR latches and to alter the inputs, CAL and the trim pins.
"""
import os
import re
from pathlib import Path

from frontend import CLOCKS, DELAY_FILTER
from ngsession import ClockedSession

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.0125
HOLD = 0.21
SLICES = ("c0", "c1", "c2")
THRESHOLD_LSB = {"c0": -16, "c1": 0, "c2": 16}

# each slice's held levels, hold capacitors, signal followers and line wire
INPUTS = "\n".join(f"""vh{k}p h{k}p 0 {{hold}}
vh{k}n h{k}n 0 {{hold}}
rh{k}p h{k}p hold{k}p 75
rh{k}n h{k}n hold{k}n 75
ch{k}p hold{k}p 0 0.8p
ch{k}n hold{k}n 0 0.8p
xfollow{k}p hold{k}p line{k}p vbp vdda 0 follower m=16
xfollow{k}n hold{k}n line{k}n vbp vdda 0 follower m=16
xcwline{k}p line{k}p 0 cparasitic c=40f
xcwline{k}n line{k}n 0 cparasitic c=40f""" for k in range(len(SLICES)))

# trim pins at code 32 until the search alters them
TRIM_PINS = "\n".join(
    f"vd{name}_{bit} d{name}_{bit} 0 {'{vddd}' if bit == 5 else 0}" for name in SLICES for bit in range(6))

DECK = """* coarse slices testbench
.include {header}
.include {netlist}
.include {root}/design/slice.sp
.options method=gear reltol=1e-4 klu

{clocks}xselcoarse vdda 0 cal csel0 csel0b csel1 csel1b cselc cselcb vdda 0 muxdrive

* Held levels into the T/H's 0.8 pF hold capacitors through source and
* switch. Each slice has its own pair of signal followers and lines, so that
* the three trip searches run side by side; the follower mismatch sits in the
* trim and in conversion alike, as on the converter's shared lines.
{inputs}

* the ladder and the tap followers that the coarse MUXes use
vrefp vrefp 0 0.41625
vrefn vrefn 0 0.00375
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 0 ladder
xtap17 t17 r17 vbp vdda 0 follower m=1
xtap33 t33 r33 vbp vdda 0 follower m=1
xtap49 t49 r49 vbp vdda 0 follower m=1

* the converter's coarse instance lines
xmuxc0 r17 r49 r17 r49 r33 csel0 csel0b csel1 csel1b cselc cselcb rc0p rc0n vdda 0 refmux
xslicec0 {sig0p} line0n rc0p rc0n rstc ckc dc0_0 dc0_1 dc0_2 dc0_3 dc0_4 dc0_5 cal c0 lc0p lc0n vbn vdda 0 slice coarse=1
xmuxc1 r33 r33 r33 r33 r33 csel0 csel0b csel1 csel1b cselc cselcb rc1p rc1n vdda 0 refmux
xslicec1 {sig1p} line1n rc1p rc1n rstc ckc dc1_0 dc1_1 dc1_2 dc1_3 dc1_4 dc1_5 cal c1 lc1p lc1n vbn vdda 0 slice coarse=1
xmuxc2 r49 r17 r49 r17 r33 csel0 csel0b csel1 csel1b cselc cselcb rc2p rc2n vdda 0 refmux
xslicec2 {sig2p} line2n rc2p rc2n rstc ckc dc2_0 dc2_1 dc2_2 dc2_3 dc2_4 dc2_5 cal c2 lc2p lc2n vbn vdda 0 slice coarse=1
{trims}
{plants}
* the converter's wire estimates on these nodes, and the clock loads of the
* fine bank, the swap enable and the controller
xcwvbn vbn 0 cparasitic c=200f
xcwvbp vbp 0 cparasitic c=100f
xcwc0 c0 0 cparasitic c=20f
xcwc1 c1 0 cparasitic c=20f
xcwc2 c2 0 cparasitic c=20f
xcwrstc rstc 0 cparasitic c=20f
xcwr17 r17 0 cparasitic c=20f
xcwr33 r33 0 cparasitic c=20f
xcwr49 r49 0 cparasitic c=20f
xlckf ckf 0 cparasitic c=400f
xlrstf rstf 0 cparasitic c=200f
xlp1 p1 0 cparasitic c=30f
xlp2 p2 0 cparasitic c=30f
xlp3 p3 0 cparasitic c=30f
xlp4 p4 0 cparasitic c=30f
xlckd ckd 0 cparasitic c=50f

{delay_filter}* counter, flip-flops and latches from a defined state
.ic v(xclock.a)=0 v(xclock.b)=0 v(xclock.fm)={{vddd}} v(xclock.fs)=0 v(xclock.gm)={{vddd}} v(xclock.gs)=0
.ic v(c0)=0 v(xslicec0.qb)={{vdd}} v(c1)=0 v(xslicec1.qb)={{vdd}} v(c2)=0 v(xslicec2.qb)={{vdd}}
.end
"""

# The decisions are read, and the next input or trim code applied, 3.5 ns
# after a coarse latch clock. In conversion that is 0.16 ns before the coarse
# reset starts, where the converter's T/H starts to track the next sample; with
# CAL high it is inside the longer calibration reset. The SR latches hold the
# decision until the next latch clock. A decision needs its latch clock within
# 0.25 ns of that phase.
READ_AFTER = 3.5e-9
PERIOD = 5e-9
PHASE_TOLERANCE = 0.25e-9
# An input step larger than this (a search moving to another threshold) is
# held for a sample before the decision is read, so the coarse preamplifier's
# memory of the step stays out of it. The memory is a few percent of a step, so
# the halving steps of a search need no such sample.
SETTLE_STEP = 0.05


class CoarseSim(ClockedSession):
    """One ngspice process holding the coarse testbench; one mismatch draw.

    The whole measurement is one transient: it pauses at each read, where the
    input, CAL and the trim codes change by alter before it resumes.
    """

    CLOCK = "ckc"
    LATCH = "coarse"
    LOG = "coarse_tb.log"
    READ_AFTER = READ_AFTER
    PHASE_TOLERANCE = PHASE_TOLERANCE

    def __init__(self, folder, planted=None):
        """planted maps a slice to an offset in volts, a source in series with
        its signal input that moves its trip point by that much, in calibration
        and conversion alike; a bench's stand-in for a large mismatch."""
        folder = Path(folder)
        planted = dict(planted or {})
        unknown = set(planted) - set(SLICES)
        if unknown:
            raise ValueError(f"no coarse slice {sorted(unknown)}")
        pins = {f"sig{k}p": f"plant{k}p" if name in planted else f"line{k}p" for k, name in enumerate(SLICES)}
        plants = "".join(f"vplant{k} line{k}p plant{k}p {planted[name]!r}\n"
                         for k, name in enumerate(SLICES) if name in planted)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddd = float(os.environ["SIGNOFF_VDDD"])
        deck = folder / "coarse_tb.sp"
        inputs = INPUTS.format(hold=HOLD)
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                    root=ROOT, clocks=CLOCKS.format(), inputs=inputs, trims=TRIM_PINS,
                                    plants=plants, delay_filter=DELAY_FILTER, **pins))
        super().__init__(deck, self.LOG)
        self.decisions = 0
        self.state = {"x": dict.fromkeys(SLICES, 0.0), "cal": 0, "codes": dict.fromkeys(SLICES, 32)}
        # the first sample decides on the operating point's input; it is not used
        self.command(["save ckc c0 c1 c2", "stop when time > 3n", "tran 100p 2u 0 100p"])
        self.clock = self.last_clock()
        self.step(self.clock + READ_AFTER)
        self.align()

    def sample(self):
        """Run to the read phase of the next latch clock and return the decisions."""
        self.step(self.clock + PERIOD + READ_AFTER)
        self.clock = self.last_clock()
        self.align()
        lines = ["let last = length(time) - 1"] + [f"let {name}v = v({name})[last]" for name in SLICES]
        text = self.command(lines + [f"print {name}v" for name in SLICES])
        result = {}
        for name in SLICES:
            found = re.findall(rf"(?m)^{name}v\s*=\s*(\S+)", text)
            if not found:
                raise RuntimeError(f"ngspice gave no decision of {name}; see coarse_tb.log")
            result[name] = float(found[-1]) > self.vdd / 2
        return result

    def set(self, xs=None, cal=None, codes=None):
        """Apply each slice's input (volts, differential), CAL and the trim codes
        now; returns whether the next sample must be thrown away."""
        lines, settle = [], False
        for name, x in (xs or {}).items():
            if name not in SLICES:
                raise ValueError(f"no coarse slice {name}")
            if x != self.state["x"][name]:
                settle = settle or abs(x - self.state["x"][name]) > SETTLE_STEP
                k = SLICES.index(name)
                lines += [f"alter vh{k}p dc = {HOLD + x / 2!r}", f"alter vh{k}n dc = {HOLD - x / 2!r}"]
                self.state["x"][name] = float(x)
        if cal is not None and int(bool(cal)) != self.state["cal"]:
            # CAL moves the latch clock by about half a period, and the first
            # clock after the change can come early. Two periods are thrown
            # away, and the read phase is found again from the last clock.
            self.state["cal"] = int(bool(cal))
            lines.append(f"alter vcal dc = {self.vddd * self.state['cal']!r}")
            self.command(lines)
            now = self.now() + 2 * PERIOD
            self.step(now)
            self.clock = self.last_clock()
            if self.clock + READ_AFTER <= now:
                self.clock += PERIOD
            self.step(self.clock + READ_AFTER)
            self.clock = self.last_clock()
            self.align()
            lines, settle = [], False
        for name, code in (codes or {}).items():
            if name not in SLICES or not 0 <= code <= 63:
                raise ValueError(f"bad trim code {code} for {name}")
            if code != self.state["codes"][name]:
                lines += [f"alter vd{name}_{bit} dc = {self.vddd * (code >> bit & 1)!r}" for bit in range(6)]
                self.state["codes"][name] = int(code)
        if lines:
            self.command(lines)
        return settle

    def read(self, xs=None, cal=None, codes=None):
        """The three decisions, each slice at its own input, True when high."""
        if self.set(xs, cal, codes):
            self.sample()
        self.decisions += 1
        return self.sample()
