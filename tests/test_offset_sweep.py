import math

import pytest

from offset_sweep import parse, summary

LOG = """raw_error_0_mv = {raw}
residual_error_0_mv = 0.1
trim_code = {code}
dac_step_mv = {step}
raw_offset_mv = {worst}
residual_offset_mv = {residual}
"""


def run(raw, step=1.0, code=32, worst=None, residual=0.5):
    return parse(LOG.format(raw=raw, step=step, code=code, worst=raw if worst is None else worst, residual=residual))


def test_parse_reads_every_figure():
    found = run(-8.5, step=1.16, code=40, worst=-12.0, residual=-1.5)
    assert found == {"raw_error_0_mv": -8.5, "raw_offset_mv": -12.0, "residual_offset_mv": -1.5, "dac_step_mv": 1.16, "trim_code": 40}


@pytest.mark.parametrize("text", ["", "raw_error_0_mv = 3\n", LOG.format(raw="nan", step=1, code=32, worst=1, residual=0)])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        parse(text)


def test_known_rms_and_range():
    s = summary([run(6.0), run(-8.0, step=0.5)])
    assert s["raw_rms_mv"] == pytest.approx(math.sqrt(50))
    assert s["step_least_mv"] == pytest.approx(0.5)
    assert s["range_sigma"] == pytest.approx(32 * 0.5 / math.sqrt(50))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_keeps_its_sign_in_either_order(order):
    runs = [run(2.0, worst=3.0, residual=-2.7), run(1.0, worst=-9.0, residual=1.2)]
    s = summary([runs[i] for i in order])
    assert s["raw_worst_mv"] == -9.0
    assert s["residual_worst_mv"] == -2.7


def test_railed_trims_are_counted():
    assert summary([run(1.0, code=0), run(1.0, code=63), run(1.0, code=62)])["railed"] == 2


def test_one_run_is_no_sweep():
    with pytest.raises(ValueError):
        summary([run(1.0)])
