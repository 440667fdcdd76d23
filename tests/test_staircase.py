import pytest

import staircase


def test_order_visits_every_code_once():
    codes = staircase.order()
    assert sorted(codes) == list(range(64))
    assert codes[:4] == [0, 47, 1, 46]
    assert codes[30:34] == [15, 32, 63, 16]
    assert codes[-2:] == [48, 31]


def test_order_changes_subrange_every_sample_and_sign_all_but_once():
    codes = staircase.order()
    magnitude_high = [abs(staircase.centre(code)) > 16 for code in codes]
    positive = [staircase.centre(code) > 0 for code in codes]
    assert all(a != b for a, b in zip(magnitude_high, magnitude_high[1:]))
    assert sum(a == b for a, b in zip(positive, positive[1:])) == 1


def test_centre_known_answers():
    assert staircase.centre(0) == -31.5
    assert staircase.centre(63) == 31.5
    assert staircase.centre(32) == 0.5
    with pytest.raises(ValueError):
        staircase.centre(64)


def test_edges_direction_and_interpolation():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert staircase.rising_edges(times, values, 0.5) == [0.5, 2.5]
    assert staircase.falling_edges(times, values, 0.5) == [1.5, 3.5]


def test_edges_reject_garbled_records():
    with pytest.raises(ValueError):
        staircase.rising_edges([0, 1], [0], 0.5)
    with pytest.raises(ValueError):
        staircase.rising_edges([], [], 0.5)


def test_pair_codes_takes_the_second_register_edge():
    edges = [1.0, 6.0, 11.0, 16.0, 21.0]
    samples = [0.9, 5.9]
    codes = {8.5: 10, 13.5: 20, 3.5: 99}
    pairs = staircase.pair_codes(edges, samples, lambda time: codes[time])
    assert pairs == [(0.9, 10), (5.9, 20)]


def test_pair_codes_stops_without_a_full_period():
    pairs = staircase.pair_codes([1.0, 6.0, 11.0], [0.9, 5.9], lambda time: 7)
    assert pairs == [(0.9, 7)]
