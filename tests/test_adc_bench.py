import importlib.util
from pathlib import Path

import numpy as np
import pytest

import linearity
import staircase

spec = importlib.util.spec_from_file_location("adc_run", Path(__file__).resolve().parents[1] / "benches/adc/run.py")
adc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc)

VDD = 1.2
STEP = 10e-12


def ideal_code(x):
    return int(np.clip(np.floor(x + 32), 0, 63))


def synthetic(codes, lag=2, cal_fall=100e-9, shift=0.0, convert=ideal_code):
    """Waves of a converter that registers sample n at the lag-th register edge after it."""
    count = adc.FIRST_STAIR_SAMPLE + len(codes) + 4
    stop = adc.nominal_sample(count)
    time = np.arange(0, stop, STEP)
    samples = [adc.nominal_sample(k) + shift for k in range(count)]
    edges = [instant + 0.2e-9 for instant in samples]
    ckd = np.zeros_like(time)
    p1 = np.zeros_like(time)
    for instant, edge in zip(samples, edges):
        p1[(time > instant - 1.0e-9) & (time <= instant)] = VDD
        ckd[(time > edge) & (time <= edge + 1.25e-9)] = VDD
    cal = np.where(time < cal_fall, VDD, 0.0)
    code = np.zeros_like(time, dtype=int)
    for index, sample_code in enumerate(codes):
        k = adc.FIRST_STAIR_SAMPLE + index
        code[time > edges[k + lag - 1]] = convert(staircase.centre(sample_code))
    waves = {"ckd": ckd, "xdut.p1": p1, "cal": cal}
    waves |= {f"code{bit}": ((code >> bit) & 1) * VDD for bit in range(6)}
    return time, waves


def test_ideal_converter_gives_every_code_on_the_line():
    codes = staircase.order()
    record = adc.conversions(*synthetic(codes), VDD, VDD, codes)
    assert [code for _, code in record] == codes
    assert linearity.end_point_error(record) == 0
    assert linearity.missing_codes(record) == 0


def test_a_register_one_period_late_is_caught():
    codes = staircase.order()
    record = adc.conversions(*synthetic(codes, lag=3), VDD, VDD, codes)
    assert linearity.end_point_error(record) > 10


def test_a_gain_of_half_is_caught():
    codes = staircase.order()
    halved = lambda x: ideal_code(x / 2)  # noqa: E731
    record = adc.conversions(*synthetic(codes, convert=halved), VDD, VDD, codes)
    assert linearity.missing_codes(record) == 32


def test_cal_that_never_falls_fails():
    codes = staircase.order()
    with pytest.raises(ValueError, match="CAL"):
        adc.conversions(*synthetic(codes, cal_fall=1.0), VDD, VDD, codes)


def test_a_clock_in_another_phase_fails():
    codes = staircase.order()
    with pytest.raises(ValueError, match="sampling instant"):
        adc.conversions(*synthetic(codes, shift=2.5e-9), VDD, VDD, codes)


def test_pwl_steps_fall_between_samples():
    codes = staircase.order()
    points = adc.input_points(codes)
    for index, code in enumerate(codes):
        instant = adc.nominal_sample(adc.FIRST_STAIR_SAMPLE + index)
        level = np.interp(instant, [t for t, _ in points], [v for _, v in points])
        assert level == pytest.approx(staircase.centre(code) * adc.LSB)
        assert min(abs(t - instant) for t, _ in points) > 1.0e-9


def test_a_collapsed_time_step_is_found():
    log = "Note: foo\ndoAnalyses: TRAN:  Timestep too small; time = 5.26174e-08, timestep = 1.25e-22: cause unrecorded.\n"
    assert "5.26174e-08" in adc.collapsed(log)
    assert "op failed" in adc.collapsed("Note: Transient op started\nError: Transient op failed, timestep too small\n")
    assert adc.collapsed("Error: incomplete or empty netlist\n") is None
    assert adc.collapsed("") is None


def test_the_deck_takes_the_bench_tolerances():
    deck = adc.deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, [(0.0, -0.4)], 1e-7, 1e-8, adc.RELTOL, adc.TRTOL)
    assert ".options reltol=0.0007" in deck and "set xtrtol=7" in deck and "cshunt" not in deck
    other = adc.deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, [(0.0, -0.4)], 1e-7, 1e-8, 1e-4, 7)
    assert ".options reltol=0.0001" in other and "set xtrtol=7" in other
