import numpy as np
import pytest

from acquisition import falling_edges, held_errors


def clock(time, period=5e-9, high=1e-9, start=0.5e-9):
    """1 V pulses, high from start for high seconds in every period, 10 ps edges."""
    phase = (time - start) % period
    return np.clip(np.minimum(phase / 10e-12, (high + 10e-12 - phase) / 10e-12), 0, 1)


def test_falling_edges_of_a_pulse_train():
    time = np.linspace(0, 20e-9, 20001)
    edges = falling_edges(time, clock(time), 0.5)
    assert edges == pytest.approx([1.505e-9 + k * 5e-9 for k in range(4)], abs=2e-12)


def test_known_gain_error_and_sign():
    time = np.linspace(0, 30e-9, 30001)
    source = 0.2 * np.sign(np.sin(2 * np.pi * time / 10e-9 + 0.3))
    held = 1.02 * source
    errors = held_errors(time, clock(time), source, held, 0.5, 1e-9)
    assert len(errors) == 5
    for value, error in errors:
        assert error == pytest.approx(0.02 * value, abs=1e-6)


def test_held_value_is_read_after_the_delay():
    time = np.linspace(0, 20e-9, 20001)
    source = np.full_like(time, 0.1)
    # the hold node moves by 5 mV 2 ns after each instant; a read at 1 ns must miss it, at 3 ns catch it
    held = 0.1 + 0.005 * (((time - 1.505e-9) % 5e-9) > 2e-9)
    early = held_errors(time, clock(time), source, held, 0.5, 1e-9)
    late = held_errors(time, clock(time), source, held, 0.5, 3e-9)
    assert all(abs(error) < 1e-9 for _, error in early)
    assert all(error == pytest.approx(0.005, abs=1e-6) for _, error in late)


def test_first_instant_is_skipped():
    time = np.linspace(0, 20e-9, 20001)
    source = np.where(time < 5e-9, 0.3, 0.1)
    errors = held_errors(time, clock(time), source, source, 0.5, 1e-9)
    assert [value for value, _ in errors] == pytest.approx([0.1, 0.1, 0.1])


def test_empty_or_unequal_waves_fail():
    time = np.linspace(0, 20e-9, 101)
    with pytest.raises(ValueError):
        held_errors(time, clock(time), time[:-1], time, 0.5, 1e-9)
    with pytest.raises(ValueError):
        held_errors(time[:1], time[:1], time[:1], time[:1], 0.5, 1e-9)


def test_no_instant_fails():
    time = np.linspace(0, 20e-9, 101)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        held_errors(time, flat, flat, flat, 0.5, 1e-9)
