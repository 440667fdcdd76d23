import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from slicemeas import TripOutside, bisect_trip, dac_step_error, find_trip, trim_search, worst_signed  # noqa: E402


def test_bisect_finds_known_trip():
    assert bisect_trip(lambda x: x > 0.0123, -0.04, 0.04, 20) == pytest.approx(0.0123, abs=1e-6)


def test_bisect_rejects_swapped_sense():
    with pytest.raises(ValueError):
        bisect_trip(lambda x: x < 0.01, -0.04, 0.04, 10)


def test_bisect_rejects_trip_outside():
    with pytest.raises(ValueError, match="high end"):
        bisect_trip(lambda x: x > 0.05, -0.04, 0.04, 10)
    with pytest.raises(ValueError, match="low end"):
        bisect_trip(lambda x: x > -0.05, -0.04, 0.04, 10)


def test_bisect_decides_ends_only_when_needed():
    calls = []

    def decide(x):
        calls.append(x)
        return x > 0.0123

    bisect_trip(decide, -0.04, 0.04, 6)
    assert len(calls) == 6
    calls.clear()
    # trip in the top interval: the high end is checked once more
    assert bisect_trip(decide, -0.04, 0.0125, 6) == pytest.approx(0.0121, abs=5e-4)
    assert len(calls) == 7 and calls[-1] == 0.0125


def test_bisect_miss_gives_side():
    with pytest.raises(TripOutside) as below:
        bisect_trip(lambda x: x > -0.05, -0.04, 0.04, 10)
    assert below.value.side == -1
    with pytest.raises(TripOutside) as above:
        bisect_trip(lambda x: x > 0.05, -0.04, 0.04, 10)
    assert above.value.side == 1


def test_find_trip_inside_takes_the_given_steps():
    calls = []

    def decide(x):
        calls.append(x)
        return x > 0.0013

    assert find_trip(decide, 0.0, 0.002, 5) == pytest.approx(0.0013, abs=0.07e-3)
    assert len(calls) == 5


def test_find_trip_moves_out_on_either_side():
    # below the window: the next interval is [-0.006, -0.002]
    assert find_trip(lambda x: x > -0.0041, 0.0, 0.002, 5) == pytest.approx(-0.0041, abs=0.07e-3)
    # above it, two moves: [0.002, 0.006] and then [0.006, 0.014]
    assert find_trip(lambda x: x > 0.0101, 0.0, 0.002, 5) == pytest.approx(0.0101, abs=0.07e-3)


def test_find_trip_gives_up():
    with pytest.raises(TripOutside, match="high end"):
        find_trip(lambda x: x > 1.0, 0.0, 0.002, 5, moves=2)
    with pytest.raises(TripOutside, match="low end"):
        find_trip(lambda x: True, 0.0, 0.002, 5, moves=2)


def test_bisect_rejects_bad_interval():
    with pytest.raises(ValueError):
        bisect_trip(lambda x: x > 0, 0.04, -0.04, 10)


def test_trim_search_finds_code():
    # trip = (code - 32) * 1 mV + offset; reads 1 at zero input while trip < 0
    offset = -0.0105
    code = trim_search(lambda c: (c - 32) * 0.001 + offset < 0)
    assert code == 42


def test_trim_search_rails():
    assert trim_search(lambda c: True) == 63
    assert trim_search(lambda c: False) == 0


def test_worst_signed_both_orders():
    assert worst_signed([0.5, -1.5, 1.0]) == -1.5
    assert worst_signed([1.0, -1.5, 0.5]) == -1.5
    assert worst_signed([-0.5, 2.0]) == 2.0
    assert worst_signed([2.0, -0.5]) == 2.0


def test_worst_signed_rejects_missing():
    with pytest.raises(ValueError):
        worst_signed([])
    with pytest.raises(ValueError):
        worst_signed([1.0, math.nan])


def test_dac_step_error_known():
    trips = {0: -32.0, 31: -1.0, 32: 0.5, 63: 31.0}  # mean step 1.0, carry step 1.5
    assert dac_step_error(trips) == pytest.approx(0.5)
    trips = {0: -32.0, 31: -1.0, 32: -0.6, 63: 31.0}  # carry step 0.4
    assert dac_step_error(trips) == pytest.approx(-0.6)


def test_dac_step_error_rejects_falling_or_garbled():
    with pytest.raises(ValueError):
        dac_step_error({0: 32.0, 31: 1.0, 32: 0.0, 63: -31.0})
    with pytest.raises(ValueError):
        dac_step_error({0: -32.0, 63: 31.0})
    with pytest.raises(ValueError):
        dac_step_error({0: -32.0, 10: 0.0, 63: 31.0})
