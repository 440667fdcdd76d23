import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from slicesim import LSB  # noqa: E402
from slicetrim import THRESHOLDS, offsets, trim  # noqa: E402

STEP = 0.00116


class FakeSim:
    """Slice whose trip point is threshold + error(threshold) + (code - 32) steps,
    with an extra error in the calibration state."""

    def __init__(self, errors, cal_error=0.0):
        self.errors = errors
        self.cal_error = cal_error
        self.clocked = False
        self.state = {"x": 0.0, "threshold": 0, "code": 32, "cal": False}
        self.cal_decisions = 0
        self.static_decisions = 0

    def set_clocked(self, clocked):
        self.clocked = clocked

    def set_static(self, **changes):
        self.state.update({key: value for key, value in changes.items() if value is not None})

    def reads_one(self, x):
        state = self.state
        if not self.clocked:
            self.static_decisions += 1
        if state["cal"]:
            self.cal_decisions += 1
            point = self.errors[0] + self.cal_error
        else:
            point = state["threshold"] * LSB + self.errors[state["threshold"]]
        return x > point + (state["code"] - 32) * STEP


def test_offsets_known_errors():
    errors = {-2: 0.0031, 0: 0.0025, 16: 0.0012, 17: 0.0009, 33: -0.0004}
    found = offsets(FakeSim(errors), 0.0, dict.fromkeys(THRESHOLDS, 0.0), (0.045, 0.003), (9, 4))
    for threshold, error in errors.items():
        assert found[threshold] == pytest.approx(error, abs=0.4e-3)


def test_offsets_follow_guesses_and_move_out():
    # the errors change by 6 mV from threshold 0 to 33, twice the window
    errors = {-2: -0.0101, 0: -0.010, 16: -0.013, 17: -0.0132, 33: -0.016}
    found = offsets(FakeSim(errors), -0.010, dict.fromkeys(THRESHOLDS, 0.0), (0.002, 0.002), (5, 5))
    for threshold, error in errors.items():
        assert found[threshold] == pytest.approx(error, abs=0.07e-3)
    guessed = offsets(FakeSim(errors), 0.0, errors, (0.045, 0.002), (10, 5))
    assert guessed[33] == pytest.approx(-0.016, abs=0.07e-3)


def test_trim_searches_clocked_in_cal_state():
    sim = FakeSim({threshold: -0.0105 for threshold in THRESHOLDS})
    code = trim(sim)
    # trip at code c is -10.5 mV + (c - 32) steps: code 41 is the last below zero
    assert code == 41
    assert sim.clocked
    assert sim.static_decisions == 0
    assert sim.cal_decisions == 6
    assert sim.state["cal"] is False and sim.state["code"] == 41


def test_trim_residual_lies_below_zero_by_up_to_a_step():
    for offset in (-0.0105, -0.0003, 0.0002, 0.0111):
        sim = FakeSim({threshold: offset for threshold in THRESHOLDS})
        code = trim(sim)
        residual = offset + (code - 32) * STEP
        assert -STEP <= residual < 0


def test_trim_cal_shift_centres_residual():
    # half a step lower in the calibration state centres what remains
    for offset in (-0.0105, -0.0003, 0.0002, 0.0111):
        sim = FakeSim({threshold: offset for threshold in THRESHOLDS}, cal_error=-STEP / 2)
        code = trim(sim)
        assert abs(offset + (code - 32) * STEP) <= STEP / 2
