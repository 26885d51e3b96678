"""Settling time with known answers."""

import numpy as np
import pytest

from sdm import settling


def exponential(tau, final=2.0, step=1e-9, count=3000):
    times = np.arange(count) * step
    return times, final * (1 - np.exp(-times / tau))


def test_exponential_settles_at_4_6_tau():
    print("exponential of tau 100 ns to 1%")
    times, values = exponential(100e-9)
    assert settling.settle_time(times, values, 0.01) == pytest.approx(100e-9 * np.log(100), abs=2e-9)


def test_falling_exponential():
    times, values = exponential(100e-9)
    falling = 3.0 - values
    # from 3 V towards 1 V: outside 1% while 2 exp(-t/tau) > 0.01
    assert settling.settle_time(times, falling, 0.01) == pytest.approx(100e-9 * np.log(200), abs=2e-9)


def test_worst_of_two_in_both_orders():
    times, fast = exponential(50e-9)
    _, slow = exponential(200e-9)
    expected = 200e-9 * np.log(100)
    assert settling.worst_settle_time(times, [fast, slow], 0.01) == pytest.approx(expected, abs=2e-9)
    assert settling.worst_settle_time(times, [slow, fast], 0.01) == pytest.approx(expected, abs=2e-9)


def test_settled_from_the_start():
    times = np.arange(20.0)
    assert settling.settle_time(times, np.ones(20), 0.01) == 0.0


def test_unsettled_record_fails():
    times, values = exponential(1e-6, count=100)
    with pytest.raises(ValueError):
        settling.settle_time(times, values + np.sin(times * 1e9), 0.01)


@pytest.mark.parametrize("values", [np.full(50, np.nan), np.zeros(50), np.ones(5)])
def test_bad_record_fails(values):
    with pytest.raises(ValueError):
        settling.settle_time(np.arange(float(values.size)), values, 0.01)


def test_no_record_fails():
    with pytest.raises(ValueError):
        settling.worst_settle_time(np.arange(20.0), [], 0.01)
