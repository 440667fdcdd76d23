import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("coarse_step_run", Path(__file__).resolve().parents[1] / "benches/coarse_step/run.py")
coarse = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coarse)


def test_decision_reads_the_named_slice():
    text = "sampled = 5.75e-09\nc0v = 1.19e+00\nc2v = 2.0e-03\n"
    assert coarse.decision(text, "c0", 1.2) is True
    assert coarse.decision(text, "c2", 1.2) is False


def test_decision_against_half_the_supply():
    assert coarse.decision("c2v = 0.56\n", "c2", 1.08) is True
    assert coarse.decision("c2v = 0.56\n", "c2", 1.32) is False


def test_decision_missing_or_failed_run_fails():
    with pytest.raises(RuntimeError, match="no decision"):
        coarse.decision("c0v = 1.2\n", "c2", 1.2)
    with pytest.raises(ValueError):
        coarse.decision("c2v = garbled\n", "c2", 1.2)


def test_step_error_keeps_the_sign_of_the_worst():
    assert coarse.step_error({16: 14.6, -16: -15.2}) == pytest.approx(-1.4)
    assert coarse.step_error({16: 15.2, -16: -14.6}) == pytest.approx(1.4)
    assert coarse.step_error({-16: -14.6, 16: 15.2}) == pytest.approx(1.4)


def test_step_error_of_nothing_fails():
    with pytest.raises(ValueError):
        coarse.step_error({})
