import importlib.util
from pathlib import Path

import pytest

import power_split

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAMES = ["idda", "iddd"] + [f"i_{key}" for key, _, _ in power_split.GROUPS]

spec = importlib.util.spec_from_file_location("power_split_run", ROOT / "benches/power_split/run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CELLS = """.subckt amp in out vdda vss
.ends amp
.subckt driver a b out vdda vss params: m=1
.ends driver
"""
GROUPS = [("amps", "amplifiers", r"xamp\d+"), ("driver", "driver", r"xdrive")]


def top(*lines):
    return "\n".join([".subckt chip in out vdda vss", *lines, ".ends chip"]) + "\n"


def split(text):
    return power_split.split_supply(text, power_split.subckt_pins(CELLS), top="chip", groups=GROUPS)


def test_supply_pins_move_and_a_logic_tie_stays():
    text, members, ties = split(top("xamp1 in mid vdda vss amp", "xamp2 mid x", "+ vdda vss amp",
                                    "xdrive vdda x out vdda vss driver m=2", "xcw out vss cparasitic c=5f"))
    assert members == {"amps": ["xamp1", "xamp2"], "driver": ["xdrive"]}
    assert ties == [("xdrive", "a")]
    assert "vsplit_amps vdda vdda_amps 0" in text
    assert "xamp2 mid x vdda_amps vss amp" in text
    assert "xdrive vdda x out vdda_driver vss driver m=2" in text
    assert "xcw out vss cparasitic c=5f" in text


def test_the_converter_splits_into_every_group():
    pins = {}
    for path in (ROOT / "design").glob("*.sp"):
        pins |= power_split.subckt_pins(path.read_text())
    text, members, ties = power_split.split_supply((ROOT / "design/ancsub.sp").read_text(), pins)
    counts = {key: len(names) for key, names in members.items()}
    assert counts == {"fine_slices": 20, "coarse_slices": 3, "tap_followers": 67, "signal_followers": 2, "th": 1,
                      "swap": 1, "swap_enable": 1, "fine_select": 1, "coarse_select": 1, "reference_muxes": 23,
                      "bias": 1}
    # the coarse select driver's tied inputs are the only vdda left
    assert ties and {instance for instance, _ in ties} == {"xselcoarse"}
    left = [line for line in text.splitlines() if line.startswith("x") and "vdda" in line.split()]
    assert len(left) == 1 and left[0].startswith("xselcoarse ") and "vdda_coarse_select" in left[0].split()


@pytest.mark.parametrize("line", [
    "xother in out vdda vss amp",        # in no group
    "xamp3 in vdda vss amp",             # a pin short
    "xamp4 in out vdda vss unknown",     # pins unknown
    "rleak vdda vss 1meg",               # not an instance
])
def test_an_unplaced_supply_connection_fails(line):
    with pytest.raises(ValueError):
        split(top("xamp1 in mid vdda vss amp", "xdrive a b out vdda vss driver", line))


def test_an_empty_group_fails():
    with pytest.raises(ValueError, match="driver"):
        split(top("xamp1 in mid vdda vss amp"))


def test_measures_give_the_known_split():
    values = power_split.read_measures((CASES / "power_split.log").read_text(), NAMES, 0.5e-9, 1.5e-9)
    assert values["i_fine_slices"] == pytest.approx(4.113959e-3)
    assert values["i_reference_muxes"] == 0
    parts = [values[f"i_{key}"] for key, _, _ in power_split.GROUPS]
    assert power_split.split_error(parts, -values["idda"]) == pytest.approx(0, abs=1e-5)


def test_a_garbled_or_failed_measure_fails():
    log = (CASES / "power_split_garbled.log").read_text()
    with pytest.raises(ValueError, match="i_swap"):
        power_split.read_measures(log, NAMES, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError, match="i_bias .*failed"):
        power_split.read_measures(log, ["i_bias"], 0.5e-9, 1.5e-9)


def test_a_missing_repeated_or_short_measure_fails():
    log = (CASES / "power_split.log").read_text()
    with pytest.raises(ValueError, match="i_bias"):
        power_split.read_measures(log.replace("i_bias", "i_other"), NAMES, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError, match="2 times"):
        power_split.read_measures(log + log, NAMES, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError, match="not"):
        power_split.read_measures(log, NAMES, 0.5e-9, 2.5e-9)


def test_split_error_and_changes():
    assert power_split.split_error([1.0, 2.0, 1.01], 4.0) == pytest.approx(0.0025)
    with pytest.raises(ValueError):
        power_split.split_error([], 4.0)
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 1, 0, 1, 1, 0, 0]
    assert power_split.changes(times, values, 0.5, 0.5, 5.5) == 4
    with pytest.raises(ValueError):
        power_split.changes(times, values, 0.5, 0.5, 7)


def test_the_deck_holds_no_logic_and_the_fixed_trims():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    start, stop = bench.window(16)
    points = bench.input_points(16)
    reltol, trtol = bench.adc.RELTOL, bench.adc.TRTOL
    deck = bench.split_deck(bench.adc.deck(env, points, stop, start, reltol, trtol), "split.sp", start, stop, stop,
                            trtol)
    assert '.include "split.sp"' in deck and "design/ancsub.sp" not in deck
    assert "vcal cal 0 0" in deck and f".options trtol={trtol:g}" in deck
    assert "vtrim_f7_5 trim_f7_5 0 {vdd}" in deck and "vtrim_f7_4 trim_f7_4 0 0" in deck
    assert deck.count("\nmeas tran ") == 2 + len(power_split.GROUPS)
    assert points[0][1] == pytest.approx(-0.5 * bench.adc.LSB)
    with pytest.raises(ValueError):
        bench.split_deck(deck, "split.sp", start, stop, stop, trtol)
