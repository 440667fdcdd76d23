import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import finesim  # noqa: E402
import slicesim  # noqa: E402
from slicesim import HOLD  # noqa: E402


def kit_instances(deck):
    """Names of the subcircuit instances in deck order, which is the order of the mismatch draws."""
    names = []
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1]
            names.append((words[0], cell))
    return names


def test_slice_keeps_the_draws_of_the_static_deck():
    clocked = kit_instances(finesim.DECK)
    static = [(name, cell) for name, cell in kit_instances(slicesim.DECK) if cell != "cparasitic"]
    # every block of the static deck, in the same order, before anything else
    assert [entry for entry in clocked if entry[1] != "cparasitic"][:len(static)] == static
    after = [cell for _, cell in clocked[len(static):]]
    assert after[:2] == ["clockgen", "delayfilter"]


def test_slice_is_clocked_by_the_clock_generator():
    deck = finesim.DECK
    slice_line = next(line for line in deck.splitlines() if line.startswith("xslice "))
    assert slice_line.split()[5:7] == ["rstf", "ckf"]
    clock_line = next(line for line in deck.splitlines() if line.startswith("xclock "))
    # CAL of the slice on the clock generator, and its delay sink on vbn through the filter
    assert clock_line.split()[2] == "calin" and clock_line.split()[13] == "vbd"
    assert "\nxdelayfilter vbn vbd 0 delayfilter\n" in deck
    assert not re.search(r"(?m)^v(rst|clk) ", deck.replace("vclk clks", ""))


def test_taps_known_answer():
    high, low = finesim.taps(17)
    assert high == pytest.approx(0.00375 + 50 * 0.00625)
    assert low == pytest.approx(0.00375 + 16 * 0.00625)
    assert finesim.taps(0) == (pytest.approx(0.21), pytest.approx(0.21))


class Printer(finesim.FineSim):
    """A FineSim without ngspice: each command batch gets a fixed answer."""

    def __init__(self, text, now=7.95e-09, vbn=(0.2931, 0.2927)):
        self.vdd = 1.2
        self.vddd = 1.2
        self.text = text
        self.time = now
        self.vbn = vbn
        self.clock = 1.6e-9
        self.decisions = 0
        self.clocked = True
        self.pending = 0
        self.state = {"x": 0.0, "threshold": 0, "code": 32, "cal": False}
        self.sent = []
        self.samples = 0

    def command(self, lines):
        self.sent += lines
        joined = "\n".join(lines)
        if "cklast" in joined:
            self.samples += 1
            return f"cklast = {self.time - finesim.READ_AFTER!r}\n"
        if "tnow" in joined:
            return f"tnow = {self.time!r}\n"
        if "vbnmax" in joined:
            out = ""
            if self.vbn[0] is not None:
                out += f"vbnmax = {self.vbn[0]!r}\n"
            if self.vbn[1] is not None:
                out += f"vbnmin = {self.vbn[1]!r}\n"
            return out
        return self.text


def test_decision_is_read_and_must_be_printed():
    assert Printer("qv = 1.19\n").reads_one(0.001) is True
    assert Printer("qv = 0.02\n").reads_one(0.001) is False
    with pytest.raises(RuntimeError):
        Printer("nothing\n").reads_one(0.001)


def test_read_phase_is_checked():
    sim = Printer("qv = 1.19\n")
    sim.time = 8.6e-09
    sim.last_clock = lambda: 6.6e-09
    # paused 2.0 ns after the clock rather than 1.35 ns
    with pytest.raises(RuntimeError, match="after the last fine latch clock"):
        sim.sample()


def test_changes_alter_the_sources_and_settle():
    sim = Printer("qv = 1.19\n")
    sim.set_static(x=0.004)
    assert f"alter vhp dc = {HOLD + 0.002!r}" in sim.sent and f"alter vhn dc = {HOLD - 0.002!r}" in sim.sent
    assert sim.pending == 0
    sim.set_static(threshold=17, code=37)
    assert f"alter vt0p dc = {0.00375 + 50 * 0.00625!r}" in sim.sent
    assert "alter vd0 dc = 1.2" in sim.sent and "alter vd1 dc = 0.0" in sim.sent and "alter vd5 dc = 1.2" in sim.sent
    assert sim.pending == finesim.SETTLE["threshold"]
    sim.set_static(cal=True)
    assert "alter vcal dc = 1.2" in sim.sent and sim.pending == finesim.SETTLE["cal"]
    before = sim.samples
    sim.reads_one(0.004)
    # the CAL change throws two samples away, then one is read
    assert sim.samples - before == finesim.SETTLE["cal"] + 1 and sim.pending == 0
    with pytest.raises(ValueError):
        sim.set_static(code=64)
    with pytest.raises(ValueError):
        sim.set_clocked(False)


def test_ripple_known_answer_and_order():
    sim = Printer("qv = 1.19\n", vbn=(0.29312, 0.29270))
    assert sim.ripple() == pytest.approx(0.42e-3)
    # a maximum below the minimum (swapped measures) is refused
    with pytest.raises(RuntimeError):
        Printer("qv = 1.19\n", vbn=(0.29270, 0.29312)).ripple()
    with pytest.raises(RuntimeError):
        Printer("qv = 1.19\n", vbn=(0.29312, None)).ripple()
