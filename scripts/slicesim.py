"""Testbench of one fine slice in an interactive ngspice sim.

The slice sits behind its reference MUX, the tap followers that feed it and
two signal followers, with bias from the bias cell. Static decisions change the
DC sources with alter, which keeps the operating point and the mismatch draw.
"""
import os
import re
from pathlib import Path

from ngsession import NgspiceSession

LSB = 0.0125
HOLD = 0.21
ROOT = Path(__file__).resolve().parents[1]

DECK = """* fine slice testbench
.include {header}
.include {netlist}
.include {root}/design/slice.sp
.param x0=0 x1=0 code=32 thr=0 cal=0 period=5n dynamic=0 p2=0.05n
* Direct Newton converges from scratch in about 170 iterations but fails after
* an alter, and the gmin stepping that follows costs 500. Going straight to
* gmin stepping takes about 200 every time.
.options itl1=300 noopiter
.param b0={{vdd*(floor(code/1)%2)}} b1={{vdd*(floor(code/2)%2)}} b2={{vdd*(floor(code/4)%2)}}
.param b3={{vdd*(floor(code/8)%2)}} b4={{vdd*(floor(code/16)%2)}} b5={{vdd*(floor(code/32)%2)}}

vdd vdda 0 {{vdd}}
ib vdda ibias 20u
* compliance of the reference current, which keeps gmin stepping in range
dcomply ibias vdda dcomply
.model dcomply d(is=1e-15)
xbias ibias vbn vbp vdda 0 bias

* hold levels: static part (alter) plus a step at the second period
vhp hp hs {{0.21+x0/2}}
vhn hn hsn {{0.21-x0/2}}
vstp hs 0 pwl(0 0 {{p2+period-1.25n}} 0 {{p2+period-0.95n}} {{(x1-x0)/2}})
vstn hsn 0 pwl(0 0 {{p2+period-1.25n}} 0 {{p2+period-0.95n}} {{(x0-x1)/2}})
* T/H in track: 50 ohm source and 25 ohm switch into the 0.8 pF hold capacitor.
* A resistive gate drive of the follower rings with the line capacitance, so
* the hold node must be a capacitor as in the converter.
rhp hp holdp 75
rhn hn holdn 75
chp holdp 0 0.8p
chn holdn 0 0.8p
* 0.3 pF of fine line
xfolp holdp sigp vbp vdda 0 follower m=16
xfoln holdn sign vbp vdda 0 follower m=16
clinep sigp 0 0.3p
clinen sign 0 0.3p

* ladder taps, each through its own tap follower
vt0p tap0p 0 {{0.00375+(33+thr)*6.25m}}
vt0n tap0n 0 {{0.00375+(33-thr)*6.25m}}
vt1p tap1p 0 {{0.00375+(33+16+thr)*6.25m}}
vt1n tap1n 0 {{0.00375+(33-16-thr)*6.25m}}
vrcm vrcm 0 0.21
xft0p tap0p ftap0p vbp vdda 0 follower m=1
xft0n tap0n ftap0n vbp vdda 0 follower m=1
xft1p tap1p ftap1p vbp vdda 0 follower m=1
xft1n tap1n ftap1n vbp vdda 0 follower m=1
xftcm vrcm fvrcm vbp vdda 0 follower m=1
vc0 c0 0 {{vdd}}
vc2 c2 0 0
vcal calin 0 {{cal*vdd}}
xselect c0 c2 calin sel0 sel0b sel1 sel1b selc selcb vdda 0 muxdrive
xmux ftap0p ftap0n ftap1p ftap1n fvrcm sel0 sel0b sel1 sel1b selc selcb refp refn vdda 0 refmux

* clocks: static decisions take one clk edge at 0.1 ns, dynamic ones run
* the fine-slice phases as the clock generator makes them at tt: rst as rstf
* for 2.88 ns, and clk 3.65 ns after rst rises, high for 2.34 ns.
* The operating point stands for the p1 of a steady input, so the first
* period starts at p2.
vrst rst 0 pulse(0 {{dynamic*vdd}} {{p2}} 50p 50p 2.88n {{period}})
vclk clk 0 pulse(0 {{vdd}} {{dynamic ? p2+3.65n : 0.1n}} 50p 50p {{dynamic ? 2.34n : 20n}} {{dynamic ? period : 40n}})

vd0 d0 0 {{b0}}
vd1 d1 0 {{b1}}
vd2 d2 0 {{b2}}
vd3 d3 0 {{b3}}
vd4 d4 0 {{b4}}
vd5 d5 0 {{b5}}
xslice sigp sign refp refn rst clk d0 d1 d2 d3 d4 d5 calin q latp latn vbn vdda 0 slice
.ic v(q)=0 v(xslice.qb)={vdd_ic}
.end
"""


class SliceSim(NgspiceSession):
    """One ngspice process holding the slice testbench; one mismatch draw."""

    def __init__(self, folder):
        folder = Path(folder)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        deck = folder / "slice_tb.sp"
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                    root=ROOT, vdd_ic=self.vdd))
        super().__init__(deck, "slice_tb.log")
        self.command(["save v(q)"])
        self.decisions = 0
        self.clocked = False
        self.state = {"x": 0.0, "threshold": 0, "code": 32, "cal": False}

    def value(self, text, name):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not found:
            raise RuntimeError(f"ngspice gave no {name}")
        return float(found[-1])

    def set_static(self, x=None, threshold=None, code=None, cal=None):
        if code is not None and not 0 <= code <= 63:
            raise ValueError(f"trim code {code} out of range")
        changes = {"x": x, "threshold": threshold, "code": code, "cal": cal}
        self.state.update({key: value for key, value in changes.items() if value is not None})
        self.command(self.alters(**changes))

    def alters(self, x=None, threshold=None, code=None, cal=None):
        lines = []
        if x is not None:
            lines += [f"alter vhp dc = {HOLD + x / 2!r}", f"alter vhn dc = {HOLD - x / 2!r}"]
        if threshold is not None:
            for name, tap in (("vt0p", 33 + threshold), ("vt0n", 33 - threshold)):
                lines.append(f"alter {name} dc = {0.00375 + tap * 0.00625!r}")
        if code is not None:
            lines += [f"alter vd{bit} dc = {self.vdd * (code >> bit & 1)!r}" for bit in range(6)]
        if cal is not None:
            lines.append(f"alter vcal dc = {self.vdd * bool(cal)!r}")
        return lines

    def set_clocked(self, clocked):
        """Static decisions take one latch edge on the DC operating point. Clocked
        ones run one period with the fine-slice reset and latch phases."""
        # reset rebuilds the circuit from the deck, which drops every alter
        self.command([f"alterparam dynamic = {int(clocked)}", "alterparam x0 = 0", "alterparam x1 = 0", "reset",
                      "save v(q)"] + self.alters(**self.state))
        self.clocked = clocked

    def reads_one(self, x):
        """Decision at input x (volts, differential, at the hold level).

        A clocked decision is read 1.35 ns after clk rises, where the register
        edge (CKD) takes it in the converter at tt; at ss_cold a latch 1 mV from
        its trip point is still regenerating 0.8 ns after clk.
        """
        if self.clocked is None:
            raise RuntimeError("decision mode unknown after a two-period run")
        self.set_static(x=x)
        if self.clocked:
            text = self.command(["tran 20p 5.1n 0 50p", "meas tran qv find v(q) at=5.0n"])
        else:
            text = self.command(["tran 20p 0.9n", "meas tran qv find v(q) at=0.85n"])
        self.decisions += 1
        return self.value(text, "qv") > self.vdd / 2

    def dynamic(self, code, threshold, previous, x):
        """Decision at x in the second period after an input of previous in the first.

        This leaves the sim in an unknown mode, so set_clocked must follow
        before any further reads_one.
        """
        self.clocked = None
        text = self.command([f"alterparam code = {code}", f"alterparam thr = {threshold}", f"alterparam x0 = {previous!r}",
                             f"alterparam x1 = {x!r}", "alterparam dynamic = 1", "reset", "save v(q)", "tran 20p 10.1n 0 50p",
                             "meas tran qfirst find v(q) at=5.0n", "meas tran qv find v(q) at=10.0n"])
        self.decisions += 2
        return self.value(text, "qfirst") > self.vdd / 2, self.value(text, "qv") > self.vdd / 2
