import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("fine_window_run", ROOT / "benches/fine_window/run.py")
window = importlib.util.module_from_spec(spec)
spec.loader.exec_module(window)

BATCH = """ngspice 10012 -> meas tran tread when v(ckd)=0.54 rise=2 td=1.106e-08
tread               =  1.638738e-08
tckf                =  1.501880e-08
Error: measure  tresp  when(WHEN) : out of interval
 meas tran tresp when latch=0.972 rise=1 td=1.50188e-08 failed!
tresn               =  1.580694e-08
"""


def test_values_are_read_by_name():
    assert window.required(BATCH, "tread", "tckf") == {"tread": pytest.approx(16.38738e-9),
                                                       "tckf": pytest.approx(15.0188e-9)}
    assert window.value(BATCH, "tresp") is None
    assert window.value("qv = 1.0\nqv = 2.0e-3\n", "qv") == pytest.approx(2e-3)


def test_the_command_line_is_no_value():
    assert window.value("ngspice 10012 -> meas tran tp1 when v(p1)=0.6 rise=1\n", "tp1") is None


def test_missing_or_garbled_value_fails():
    with pytest.raises(RuntimeError, match="no tp1"):
        window.required(BATCH, "tread", "tp1")
    with pytest.raises(ValueError):
        window.required("tp1 = garbled\n", "tp1")


def test_earliest_takes_the_time_that_was_measured():
    assert window.earliest(BATCH, "tresp", "tresn") == pytest.approx(15.80694e-9)
    assert window.earliest("a = 2e-9\nb = 1e-9\n", "a", "b") == pytest.approx(1e-9)
    assert window.earliest("a = 1e-9\nb = 2e-9\n", "a", "b") == pytest.approx(1e-9)
    with pytest.raises(RuntimeError, match="none of"):
        window.earliest(BATCH, "tmoveup", "tmovedown")


def test_wrong_counts_differing_decisions():
    assert window.wrong([(True, True), (False, False)]) == 0
    assert window.wrong([(True, False), (True, True), (True, False), (False, True)]) == 3


def test_longest_keeps_the_worst_in_either_order():
    assert window.longest([0.33e-9, 0.79e-9]) == pytest.approx(0.79e-9)
    assert window.longest([0.79e-9, 0.33e-9]) == pytest.approx(0.79e-9)


def test_longest_of_nothing_or_a_missing_time_fails():
    with pytest.raises(ValueError):
        window.longest([])
    with pytest.raises(ValueError):
        window.longest([0.3e-9, None])
    with pytest.raises(ValueError):
        window.longest([0.3e-9, 0.0])


def test_fine_slice_is_wired_as_f18_in_the_converter():
    deck = window.DECK.format(header="h", netlist="n", root="r", fine=0.65)
    converter = (ROOT / "design/ancsub.sp").read_text()
    mux = re.search(r"(?m)^xmuxf18 (.*) vdda vss refmux$", converter)[1]
    select = re.search(r"(?m)^xselfine (.*) vdda vss muxdrive$", converter)[1]
    assert f"xmuxf18 {mux} vdda 0 refmux" in deck
    assert f"xselfine {select} vdda 0 muxdrive" in deck
    assert re.search(r"(?m)^xf18 finep finen rf18p rf18n rstf ckf ", deck)
