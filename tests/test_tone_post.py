"""Tone record figures."""

import numpy as np
import pytest

from sdm import tone_post

EDGES = 57.5e-9 + 10e-9 * np.arange(tone_post.SETTLE + 8192 + 4)
FREQUENCY = 488.28125e3


def test_tone_bin_scales_with_the_record():
    assert tone_post.tone_bin(EDGES, FREQUENCY) == 5
    assert tone_post.tone_bin(EDGES, FREQUENCY, 8192) == 40
    assert tone_post.tone_bin(EDGES[::2], FREQUENCY) == 10


def test_phases_start_at_phase_zero_and_spread():
    figures = tone_post.ideal_over_phases(EDGES, FREQUENCY, 1024, phases=4)
    assert figures[0] == pytest.approx(tone_post.ideal_sndr_db(EDGES, 0.0, FREQUENCY, 1024))
    assert figures[2] == pytest.approx(tone_post.ideal_sndr_db(EDGES, 180.0, FREQUENCY, 1024))
    assert figures.max() - figures.min() > 0.1


def test_short_record_fails(tmp_path):
    path = tmp_path / "tone_bits.txt"
    time = np.arange(0, 200e-9, 0.5e-9)
    clock = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    np.savetxt(path, np.column_stack([time, np.zeros_like(time), time, clock]))
    with pytest.raises(ValueError):
        tone_post.record_bits(path, 1.8, 0.0, 1024)
