import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import coarsesim  # noqa: E402
from coarsesim import LSB, SLICES, THRESHOLD_LSB  # noqa: E402
from coarsetrim import (RAW_SEARCH, RESIDUAL_SEARCH, find_trips, reach_margins, trim_all,  # noqa: E402
                        trip_errors, trip_errors_at_code)

STEP = 0.002


class FakeCoarse:
    """Three coarse slices: slice n reads 1 when its input exceeds its threshold
    plus raw[n] plus (code - 32) steps (a higher code raises the trip point, as
    in the trim DAC), or plus cal_raw[n] with CAL high, where the threshold is
    zero."""

    def __init__(self, raw, cal_raw=None):
        self.raw = raw
        self.cal_raw = cal_raw or raw
        self.state = {"x": dict.fromkeys(SLICES, 0.0), "cal": False, "codes": dict.fromkeys(SLICES, 32)}
        self.samples = 0
        self.cal_samples = 0

    def set(self, xs=None, cal=None, codes=None):
        self.state["x"].update(xs or {})
        if cal is not None:
            self.state["cal"] = bool(cal)
        self.state["codes"].update(codes or {})

    def read(self, xs=None, cal=None, codes=None):
        self.set(xs, cal, codes)
        self.samples += 1
        self.cal_samples += self.state["cal"]
        out = {}
        for name in SLICES:
            shift = (self.state["codes"][name] - 32) * STEP
            if self.state["cal"]:
                point = self.cal_raw[name] + shift
            else:
                point = THRESHOLD_LSB[name] * LSB + self.raw[name] + shift
            out[name] = self.state["x"][name] > point
        return out


def test_raw_errors_known_answer():
    raw = {"c0": -0.0213, "c1": 0.0382, "c2": 0.0051}
    found = trip_errors(FakeCoarse(raw), RAW_SEARCH)
    for name in SLICES:
        # a last interval of 2 mV: 1 mV either way
        assert found[name] == pytest.approx(raw[name], abs=1.0e-3)


def test_thresholds_have_their_signs():
    # a slice at -16 LSB trips 200 mV below zero, not above
    assert THRESHOLD_LSB == {"c0": -16, "c1": 0, "c2": 16}
    sim = FakeCoarse(dict.fromkeys(SLICES, 0.0))
    found = trip_errors(sim, RESIDUAL_SEARCH)
    assert all(abs(value) < 0.25e-3 for value in found.values())


def test_trips_outside_the_window_move_out():
    # 70.3 mV is beyond the 64 mV window; -9 mV beyond the residual's 4 mV
    raw = {"c0": 0.0703, "c1": -0.009, "c2": 0.0}
    found = trip_errors(FakeCoarse(raw), RAW_SEARCH)
    assert found["c0"] == pytest.approx(0.0703, abs=1.0e-3)
    found = trip_errors(FakeCoarse(raw), RESIDUAL_SEARCH)
    assert found["c1"] == pytest.approx(-0.009, abs=0.13e-3)
    assert found["c2"] == pytest.approx(0.0, abs=0.13e-3)


def test_trip_beyond_every_window_fails():
    with pytest.raises(ValueError):
        trip_errors(FakeCoarse({"c0": 0.0, "c1": 1.0, "c2": 0.0}), RESIDUAL_SEARCH)


def test_trim_runs_in_cal_state_and_cancels_each_offset():
    # cal offsets differ from the conversion ones, so a search in the wrong
    # state would land elsewhere
    raw = {"c0": 0.010, "c1": -0.020, "c2": 0.030}
    cal_raw = {"c0": 0.0161, "c1": -0.0311, "c2": 0.0405}
    sim = FakeCoarse(raw, cal_raw)
    codes = trim_all(sim)
    assert sim.cal_samples == 6
    # the highest code below 32 - offset / step, where the slice still reads 1
    assert codes == {"c0": 23, "c1": 47, "c2": 11}
    assert sim.state["cal"] is False and sim.state["codes"] == codes


def test_trim_rails_when_the_offset_is_beyond_the_range():
    codes = trim_all(FakeCoarse({"c0": 0.0, "c1": 0.0, "c2": 0.0}, {"c0": 0.080, "c1": -0.080, "c2": 0.0}))
    assert codes == {"c0": 0, "c1": 63, "c2": 31}


def test_find_trips_swapped_decision_fails():
    # a slice that reads 1 below its trip (a swapped edge) is never found inside
    def swapped(xs):
        return {name: x < 0.0 for name, x in xs.items()}
    with pytest.raises(ValueError):
        find_trips(swapped, dict.fromkeys(SLICES, 0.0), 0.004, 5)


class Printer(coarsesim.CoarseSim):
    """A CoarseSim without ngspice: each command batch gets a fixed answer."""

    def __init__(self, text, now=9.6e-09):
        self.vdd = 1.2
        self.vddd = 1.2
        self.text = text
        self.time = now
        self.clock = 1e-9

    def command(self, lines):
        joined = "\n".join(lines)
        if "cklast" in joined:
            return "cklast = 6.1e-09\n"
        if "tnow" in joined:
            return f"tnow = {self.time!r}\n"
        return self.text


def test_decisions_need_every_slice_printed():
    sim = Printer("c0v = 1.19\nc1v = 0.01\nc2v = 1.2\n")
    assert sim.sample() == {"c0": True, "c1": False, "c2": True}
    with pytest.raises(RuntimeError):
        Printer("c0v = 1.19\nc2v = 1.2\n").sample()


def test_read_phase_is_checked():
    # paused 4.3 ns after the clock rather than 3.5 ns
    with pytest.raises(RuntimeError, match="after the last coarse latch clock"):
        Printer("c0v = 1.19\nc1v = 0.01\nc2v = 1.2\n", now=10.4e-09).sample()


def test_trim_pins_start_at_code_32():
    pins = re.findall(r"(?m)^vd(c\d)_(\d) \S+ 0 (\S+)$", coarsesim.TRIM_PINS)
    assert len(pins) == 18
    for name, bit, value in pins:
        assert value == ("{vddd}" if bit == "5" else "0")


def test_trips_at_the_end_codes_known_answer():
    # 32 steps of 2 mV either way: code 0 trips 64 mV lower, code 63 62 mV higher
    raw = {"c0": -0.0213, "c1": 0.0382, "c2": 0.0051}
    sim = FakeCoarse(raw)
    low = trip_errors_at_code(sim, 0, {name: raw[name] - 0.060 for name in SLICES})
    high = trip_errors_at_code(sim, 63, {name: raw[name] + 0.060 for name in SLICES})
    for name in SLICES:
        assert low[name] == pytest.approx(raw[name] - 0.064, abs=0.6e-3)
        assert high[name] == pytest.approx(raw[name] + 0.062, abs=0.6e-3)
    assert sim.state["cal"] is False and sim.state["codes"] == dict.fromkeys(SLICES, 63)


def test_reach_margins_known_answer_and_sign():
    # c1's offset of +57 mV with 1.5 mV steps: code 0 leaves it 9 mV above the
    # threshold, so its trim cannot reach; c0 reaches 20 mV down and 30 mV up
    low = {"c0": -0.020, "c1": 0.009, "c2": -0.045}
    high = {"c0": 0.030, "c1": 0.102, "c2": 0.051}
    margins = reach_margins(low, high)
    assert margins["c0"] == pytest.approx(0.020)
    assert margins["c1"] == pytest.approx(-0.009)
    assert margins["c2"] == pytest.approx(0.045)
    # the same figures with the sides of c0 exchanged pick the other side
    assert reach_margins({**low, "c0": -0.030}, {**high, "c0": 0.020})["c0"] == pytest.approx(0.020)


def test_reach_margins_refuse_swapped_or_missing_slices():
    low = {"c0": -0.020, "c1": -0.030, "c2": -0.045}
    high = {"c0": 0.030, "c1": 0.040, "c2": 0.051}
    with pytest.raises(ValueError):
        reach_margins(high, low)
    with pytest.raises(ValueError):
        reach_margins({"c0": -0.02, "c1": -0.03}, high)


def test_planted_offset_sits_in_series_with_one_input(tmp_path, monkeypatch):
    monkeypatch.setattr(coarsesim.ClockedSession, "__init__", lambda self, deck, log: None)
    monkeypatch.setattr(coarsesim.CoarseSim, "command", lambda self, lines: "")
    for key, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.32",
                       "SIGNOFF_VDDD": "1.32"}.items():
        monkeypatch.setenv(key, value)
    with pytest.raises(RuntimeError):
        coarsesim.CoarseSim(tmp_path, planted={"c1": 0.057})
    deck = (tmp_path / "coarse_tb.sp").read_text()
    # the source lowers the slice's input by 57 mV, so its trip point rises by 57 mV
    assert "vplant1 line1p plant1p 0.057\n" in deck
    assert "\nxslicec1 plant1p line1n " in deck
    assert "\nxslicec0 line0p line0n " in deck and "vplant0" not in deck
    with pytest.raises(ValueError):
        coarsesim.CoarseSim(tmp_path, planted={"c3": 0.057})
