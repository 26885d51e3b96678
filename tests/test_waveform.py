"""wrdata reading and bit sampling."""

from pathlib import Path

import numpy as np
import pytest

from sdm import waveform

CASES = Path(__file__).parent / "cases"


def test_bits_at_clock_edges():
    time, (data, clock) = waveform.read_wrdata(CASES / "clock_and_data.txt", 2)
    edges, bits = waveform.sample_bits(time, data, clock, 0.9)
    assert edges == pytest.approx([0.5e-9, 4.5e-9, 8.5e-9])
    assert list(bits) == [0, 0, 1]


def test_edges_are_rising_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert list(waveform.rising_edges(time, np.array([1.0, 0.0, 1.0, 0.0, 0.0]), 0.5)) == [1.5]
    assert list(waveform.rising_edges(time, np.array([0.0, 1.0, 0.0, 1.0, 1.0]), 0.5)) == [0.5, 2.5]


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_row_wrdata.txt", "absent.txt"])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        waveform.read_wrdata(CASES / name, 2)


def test_wrong_column_count_fails():
    with pytest.raises(ValueError):
        waveform.read_wrdata(CASES / "clock_and_data.txt", 3)


def test_clock_without_edges_fails():
    time = np.linspace(0, 1, 10)
    with pytest.raises(ValueError):
        waveform.sample_bits(time, np.ones(10), np.zeros(10), 0.5)
