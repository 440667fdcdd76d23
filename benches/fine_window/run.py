#!/usr/bin/env python3
"""fine_window: a fine slice decides 1 mV about its trip point while the next
sample's full-scale input starts tracking, with the converter's front end and clocks."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))

from ngsession import NgspiceSession  # noqa: E402
from slicemeas import find_trip  # noqa: E402
from frontend import CLOCKS, DELAY_FILTER, PREAMBLE  # noqa: E402

LSB_MV = 12.5
MARGIN_LSB = 1.0 / LSB_MV
FULL_SCALE_LSB = 32
THRESHOLD_LSB = 16
# The search starts 0.5 LSB either side of the threshold and ends within 0.016 LSB.
HALF_WIDTH_LSB = 0.5
STEPS = 6
FINE_LINE_START = 0.65

DECK = ("* fine_window: fine slice decision as the next sample starts tracking\n" + PREAMBLE
        + ".param x=16 xnext=16 tstep=10n lsb=0.00625\n\n" + CLOCKS + """
* x until tstep, then xnext
vsp sp 0 pwl(0 {{0.21+x*lsb}} {{tstep-50p}} {{0.21+x*lsb}} {{tstep}} {{0.21+xnext*lsb}})
vsn sn 0 pwl(0 {{0.21-x*lsb}} {{tstep-50p}} {{0.21-x*lsb}} {{tstep}} {{0.21-xnext*lsb}})
rsp sp vinp 50
rsn sn vinn 50

* ladder taps through their source resistance and tap followers
vt1 t1 0 {{0.00375 + 1 * 0.00625}}
vt17 t17 0 {{0.00375 + 17 * 0.00625}}
vt33 t33 0 {{0.00375 + 33 * 0.00625}}
vt49 t49 0 {{0.00375 + 49 * 0.00625}}
vt15 t15 0 {{0.00375 + 15 * 0.00625}}
vt51 t51 0 {{0.00375 + 51 * 0.00625}}
vt65 t65 0 {{0.00375 + 65 * 0.00625}}
rt1 t1 tap1 800
rt17 t17 tap17 800
rt33 t33 tap33 800
rt49 t49 tap49 800
rt15 t15 tap15 800
rt51 t51 tap51 800
rt65 t65 tap65 800
xr1 tap1 r1 vbp vdda 0 follower m=1
xr17 tap17 r17 vbp vdda 0 follower m=1
xr33 tap33 r33 vbp vdda 0 follower m=1
xr49 tap49 r49 vbp vdda 0 follower m=1
xr15 tap15 r15 vbp vdda 0 follower m=1
xr51 tap51 r51 vbp vdda 0 follower m=1
xr65 tap65 r65 vbp vdda 0 follower m=1

* coarse MUXes, b held low
vhigh high 0 {{vdd}}
xselcoarse high 0 cal csel0 csel0b csel1 csel1b cselc cselcb vdda 0 muxdrive
xmuxc0 r17 r49 r17 r49 r33 csel0 csel0b csel1 csel1b cselc cselcb rc0p rc0n vdda 0 refmux
xmuxc1 r33 r33 r33 r33 r33 csel0 csel0b csel1 csel1b cselc cselcb rc1p rc1n vdda 0 refmux
* c2 compares with +18 LSB (taps 51 and 15), not with its +16 LSB: the
* search probes f18 within 0.5 LSB of 16 LSB, where c2 at its own threshold
* and trim code 32 falls either way on its few millivolts of offset, and the
* window needs the lower sub-range (b low).
xmuxc2 r51 r15 r51 r15 r33 csel0 csel0b csel1 csel1b cselc cselcb rc2p rc2n vdda 0 refmux

* fine MUX of slice f18 (16 LSB with b low, 32 LSB with b high) and its select driver
xselfine c0 c2 cal sel0 sel0b sel1 sel1b selc selcb vdda 0 muxdrive
xmuxf18 r49 r17 r65 r1 r33 sel0 sel0b sel1 sel1b selc selcb rf18p rf18n vdda 0 refmux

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

* fine slice f18 at trim code 32
xf18 finep finen rf18p rf18n rstf ckf tlo tlo tlo tlo tlo thi cal f18 lf18p lf18n vbn vdda 0 slice

* Estimates: wire on the lines and taps, the other 19 fine slices on the fine
* lines, ckf and rstf (19/20 of the bank's 300 fF, 400 fF and 200 fF), and the
* clock loads of the blocks left out. The select lines carry only their wire,
* so the references move earlier than in the converter.
xcwlinep linep 0 cparasitic c=40f
xcwlinen linen 0 cparasitic c=40f
xcwfinep finep 0 cparasitic c=120f
xcwfinen finen 0 cparasitic c=120f
xcfinep finep 0 cparasitic c=285f
xcfinen finen 0 cparasitic c=285f
xcwvbn vbn 0 cparasitic c=200f
xcwc0 c0 0 cparasitic c=20f
xcwc1 c1 0 cparasitic c=20f
xcwc2 c2 0 cparasitic c=20f
xcwr1 r1 0 cparasitic c=20f
xcwr17 r17 0 cparasitic c=20f
xcwr33 r33 0 cparasitic c=20f
xcwr49 r49 0 cparasitic c=20f
xcwr15 r15 0 cparasitic c=20f
xcwr51 r51 0 cparasitic c=20f
xcwr65 r65 0 cparasitic c=20f
xlckf ckf 0 cparasitic c=380f
xlrstf rstf 0 cparasitic c=190f
xlp2 p2 0 cparasitic c=30f
xlp3 p3 0 cparasitic c=30f
xlp4 p4 0 cparasitic c=30f
xlckd ckd 0 cparasitic c=50f

""" + DELAY_FILTER + """* counter, flip-flops and latches from a defined state, fine lines at their
* common mode as after an earlier sample
.ic v(xclock.a)=0 v(xclock.b)=0 v(xclock.fm)={{vddd}} v(xclock.fs)=0 v(xclock.gm)={{vddd}} v(xclock.gs)=0
.ic v(c0)=0 v(xc0.qb)={{vdd}} v(c1)=0 v(xc1.qb)={{vdd}} v(c2)=0 v(xc2.qb)={{vdd}}
.ic v(f18)=0 v(xf18.qb)={{vdd}} v(finep)={fine} v(finen)={fine}
.end
""")

# Sample 1 starts from the operating point and is not used. Samples 2 and 3
# take x, the slice's decision on sample 3 is read at the controller's
# register edge, and sample 4 tracks xnext from its p1.
STOP = "16.8n"
DECIDED_SAMPLE = 3
# The input step ends this long before the p1 that tracks it, after ckf at every corner.
STEP_LEAD = 20e-12
SAVED = "save p1 ckf ckd swen c0 c2 f18 lf18p lf18n finep finen xswap.eq"


def value(text, name):
    """The number printed as 'name = number' in text; None if the measure failed."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        return None
    return float(found[-1])


def required(text, *names):
    """Values of names from one batch of ngspice output, each of which must be there."""
    values = {}
    for name in names:
        number = value(text, name)
        if number is None:
            raise RuntimeError(f"ngspice gave no {name}; see fine_window.log")
        values[name] = number
    return values


def earliest(text, *names):
    """The earliest of the times that did get measured."""
    times = [number for number in (value(text, name) for name in names) if number is not None]
    if not times:
        raise RuntimeError(f"none of {', '.join(names)} was measured; see fine_window.log")
    return min(times)


def wrong(decisions):
    """Number of (decided, expected) pairs that differ."""
    return sum(decided != expected for decided, expected in decisions)


def longest(times):
    """The largest of the times; a missing one is an error."""
    values = list(times)
    if not values or any(time is None or not time > 0 for time in values):
        raise ValueError(f"no usable times in {values}")
    return max(values)


def fail(message):
    print(f"fine_window: {message}", file=sys.stderr)
    sys.exit(1)


class WindowSim(NgspiceSession):
    """The deck in one interactive ngspice; each decision is one reset and transient."""

    def __init__(self, folder):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        deck = Path(folder, "fine_window.sp")
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                    root=ROOT, fine=FINE_LINE_START))
        super().__init__(deck, "fine_window.log")
        self.next_p1 = None

    def decide(self, x, xnext):
        """Decision and times of slice f18 on sample 3 at x LSB, sample 4 at xnext LSB."""
        if xnext != x and self.next_p1 is None:
            raise RuntimeError("the input step needs the p1 time of a steady run first")
        tstep = self.next_p1 - STEP_LEAD if xnext != x else 20e-9
        half = self.vdd / 2
        self.command([f"alterparam x = {x!r}", f"alterparam xnext = {xnext!r}", f"alterparam tstep = {tstep!r}",
                      "reset", SAVED, f"tran 5p {STOP} 0 5p"])

        text = self.command([f"meas tran tsample when v(p1)={half} fall={DECIDED_SAMPLE}"])
        start = required(text, "tsample")["tsample"]
        text = self.command([
            f"meas tran tread when v(ckd)={half} rise=2 td={start}",
            f"meas tran tckf when v(ckf)={half} rise=1 td={start}",
            f"meas tran tp1 when v(p1)={half} rise=1 td={start}",
        ])
        times = required(text, "tread", "tckf", "tp1")
        clock = times["tckf"]

        # the swap opens and the equalizer closes after the next p1
        text = self.command([
            f"meas tran tswen when v(swen)={half} fall=1 td={times['tp1']}",
            f"meas tran teq when v(xswap.eq)={half} rise=1 td={times['tp1']}",
            f"meas tran qv find v(f18) at={times['tread']}",
            f"meas tran c0v find v(c0) at={clock}",
            f"meas tran c2v find v(c2) at={clock}",
            "let fine = v(finep) - v(finen)",
            "let latch = v(lf18p) - v(lf18n)",
            f"meas tran fineckf find fine at={clock}",
        ])
        levels = required(text, "tswen", "teq", "qv", "c0v", "c2v", "fineckf")
        if not (levels["c0v"] > half and levels["c2v"] < half):
            raise RuntimeError(f"the coarse slices left the lower sub-range at {x} LSB; see fine_window.log")

        swing = 0.9 * self.vdd
        moved = levels["fineckf"]
        text = self.command([
            f"meas tran tresp when latch={swing} rise=1 td={clock}",
            f"meas tran tresn when latch={-swing} fall=1 td={clock}",
            f"meas tran tmoveup when fine={moved + 1e-3} rise=1 td={clock}",
            f"meas tran tmovedown when fine={moved - 1e-3} fall=1 td={clock}",
        ])
        self.next_p1 = times["tp1"]
        return {
            "decision": levels["qv"] > half,
            "p1": times["tp1"] - clock,
            "swen": levels["tswen"] - clock,
            "equalizer": levels["teq"] - clock,
            "resolved": earliest(text, "tresp", "tresn") - clock,
            "moved": earliest(text, "tmoveup", "tmovedown") - clock,
        }


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"missing {name}; run it through signoff")
    sim = WindowSim(os.environ["SIGNOFF_DIR"])
    try:
        # trip point with the same input in every sample
        point = find_trip(lambda x: sim.decide(x, x)["decision"], THRESHOLD_LSB, HALF_WIDTH_LSB, STEPS)

        # 1 mV either side, steady, then with each full-scale input tracking next
        decisions = []
        steady = []
        stepped = []
        for offset, expected in ((MARGIN_LSB, True), (-MARGIN_LSB, False)):
            x = point + offset
            run = sim.decide(x, x)
            if run["decision"] != expected:
                raise RuntimeError(f"the steady decision at {x:.3f} LSB is wrong; the trip point does not hold")
            steady.append(run)
            for xnext in (-FULL_SCALE_LSB, FULL_SCALE_LSB):
                run = sim.decide(x, xnext)
                stepped.append(run)
                decisions.append((run["decision"], expected))
                print(f"decision at {x:.3f} LSB before {xnext} LSB: {int(run['decision'])}, expected {int(expected)}")
        runs = steady + stepped
        figures = {
            "trip_lsb": point,
            "wrong_decisions": wrong(decisions),
            "ckf_to_p1_ns": min(run["p1"] for run in runs) * 1e9,
            "ckf_to_swen_fall_ns": min(run["swen"] for run in runs) * 1e9,
            "ckf_to_equalizer_ns": min(run["equalizer"] for run in runs) * 1e9,
            "ckf_to_fine_move_ns": min(run["moved"] for run in stepped) * 1e9,
            "ckf_to_resolved_ns": longest(run["resolved"] for run in steady) * 1e9,
        }
    except (RuntimeError, ValueError) as problem:
        fail(str(problem))
    finally:
        sim.close()
    for name, number in figures.items():
        print(f"{name} = {number}" if name == "wrong_decisions" else f"{name} = {number:.3f}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
