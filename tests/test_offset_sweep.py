import math
import subprocess
import sys
from pathlib import Path

import pytest

from offset_sweep import coarse_summary, gain_error_percent, parse, parse_coarse, summary

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "offset_sweep.py"
LOG = """raw_error_0_mv = {raw}
residual_error_0_mv = {at0}
raw_error_33_mv = {raw}
residual_error_33_mv = {at33}
trim_code = {code}
dac_step_mv = {step}
raw_offset_mv = {worst}
residual_offset_mv = {residual}
"""
COARSE = """coarse_raw_error_c0_mv = {raw0}
coarse_residual_error_c0_mv = {res0}
coarse_trim_code_c0 = {code0}
coarse_raw_error_c1_mv = {raw1}
coarse_residual_error_c1_mv = 0.2
coarse_trim_code_c1 = 30
coarse_raw_error_c2_mv = -1.0
coarse_residual_error_c2_mv = -0.4
coarse_trim_code_c2 = 33
"""


def coarse_log(raw0=10.0, res0=0.5, code0=27, raw1=2.0):
    return COARSE.format(raw0=raw0, res0=res0, code0=code0, raw1=raw1)


def log(raw, step=1.0, code=32, worst=None, residual=0.5, at0=0.1, at33=0.1):
    return LOG.format(raw=raw, step=step, code=code, worst=raw if worst is None else worst, residual=residual,
                      at0=at0, at33=at33)


def run(*args, **kwargs):
    return parse(log(*args, **kwargs))


def test_parse_reads_every_figure():
    found = run(-8.5, step=1.16, code=40, worst=-12.0, residual=-1.5, at0=-0.3, at33=-1.5)
    assert found == {"raw_error_0_mv": -8.5, "residual_error_0_mv": -0.3, "residual_error_33_mv": -1.5,
                     "raw_offset_mv": -12.0, "residual_offset_mv": -1.5, "dac_step_mv": 1.16, "trim_code": 40}


@pytest.mark.parametrize("text", ["", "raw_error_0_mv = 3\n", log(raw="nan")])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        parse(text)


@pytest.mark.parametrize("line", ["residual_error_0_mv", "residual_error_33_mv"])
@pytest.mark.parametrize("bad", [None, "inf", "-1.2x", ""])
def test_missing_or_garbled_residual_fails(line, bad):
    lines = log(1.0).splitlines()
    kept = [text for text in lines if not text.startswith(line + " ")]
    if bad is not None:
        kept.append(f"{line} = {bad}")
    with pytest.raises(ValueError):
        parse("\n".join(kept) + "\n")


def test_known_rms_and_range():
    s = summary([run(6.0), run(-8.0, step=0.5)])
    assert s["raw_rms_mv"] == pytest.approx(math.sqrt(50))
    assert s["step_least_mv"] == pytest.approx(0.5)
    assert s["range_sigma"] == pytest.approx(32 * 0.5 / math.sqrt(50))


@pytest.mark.parametrize("at0, at33, percent", [(0.0, 1.2375, 0.3), (0.0, -1.2375, -0.3), (-0.5, 0.7375, 0.3),
                                                (1.0, 1.0, 0.0)])
def test_known_gain_error(at0, at33, percent):
    assert gain_error_percent(run(1.0, at0=at0, at33=at33)) == pytest.approx(percent, abs=1e-9)


def test_known_gain_rms_and_three_sigma():
    s = summary([run(1.0, at0=0.0, at33=1.2375), run(1.0, at0=0.2, at33=-0.2125)])
    assert s["gain_rms_percent"] == pytest.approx(math.sqrt((0.3**2 + 0.1**2) / 2))
    assert s["gain_3sigma_percent"] == pytest.approx(3 * math.sqrt((0.3**2 + 0.1**2) / 2))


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


def sweep(folder):
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


def test_table_has_the_gain_columns(tmp_path):
    for sample, at33 in ((1, 1.2375), (2, -1.2375)):
        (tmp_path / f"tt_sample_{sample}").mkdir()
        (tmp_path / f"tt_sample_{sample}" / "command.log").write_text(log(5.0, at0=0.0, at33=at33) + coarse_log())
    result = sweep(tmp_path)
    assert result.returncode == 0, result.stderr
    fine = [line for line in result.stdout.splitlines() if line.startswith("| tt |")]
    assert fine[0].endswith("| 0.300 % | 0.900 % |")


def test_sample_without_its_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "command.log").write_text(log(5.0) + coarse_log())
    (tmp_path / "tt_sample_2").mkdir()
    result = sweep(tmp_path)
    assert result.returncode != 0
    assert "tt_sample_2" in result.stderr


def test_coarse_figures_known_answer():
    found = parse_coarse(coarse_log(raw0=-21.0, res0=-1.1, code0=53))
    assert found["c0"] == {"coarse_raw_error": -21.0, "coarse_residual_error": -1.1, "coarse_trim_code": 53}
    s = coarse_summary([found, parse_coarse(coarse_log(raw0=38.0, res0=6.9, code0=0, raw1=-5.0))])
    raws = [-21.0, 2.0, -1.0, 38.0, -5.0, -1.0]
    rms = math.sqrt(sum(value * value for value in raws) / 6)
    assert s["slices"] == 6
    assert s["raw_rms_mv"] == pytest.approx(rms)
    assert s["range_sigma"] == pytest.approx(60.8 / rms)
    assert s["railed"] == 1 and s["residual_over"] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_coarse_worst_keeps_its_sign_in_either_order(order):
    runs = [parse_coarse(coarse_log(raw0=30.0, res0=-3.3)), parse_coarse(coarse_log(raw0=-40.0, res0=2.9))]
    s = coarse_summary([runs[i] for i in order])
    assert s["raw_worst_mv"] == -40.0
    assert s["residual_worst_mv"] == -3.3


@pytest.mark.parametrize("bad", ["", "coarse_raw_error_c0_mv = 3\n", coarse_log(raw0="nan"),
                                 coarse_log().replace("coarse_trim_code_c1 = 30", "coarse_trim_code_c1 = x")])
def test_missing_or_garbled_coarse_figures_fail(bad):
    with pytest.raises(ValueError):
        parse_coarse(bad)


def test_sample_without_coarse_figures_fails(tmp_path):
    for sample in (1, 2):
        (tmp_path / f"tt_sample_{sample}").mkdir()
        (tmp_path / f"tt_sample_{sample}" / "command.log").write_text(log(5.0))
    result = sweep(tmp_path)
    assert result.returncode != 0
    assert "coarse_raw_error_c0_mv is missing" in result.stderr
