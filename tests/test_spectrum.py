"""SNDR of records with known answers."""

import numpy as np
import pytest

from sdm import loop, spectrum


def tone_with_noise(amplitude, sigma, count=2**18, tone_bin=1331, seed=7):
    index = np.arange(count)
    noise = np.random.default_rng(seed).normal(0, sigma, count)
    return amplitude * np.sin(2 * np.pi * tone_bin * index / count + 0.3) + noise


def expected_db(amplitude, sigma, count, band_fraction):
    last_bin = int(band_fraction * count)
    noise_bins = last_bin + 1 - spectrum.DC_BINS - (2 * spectrum.TONE_HALF_WIDTH + 1)
    return 10 * np.log10(amplitude**2 / 4 * count / (sigma**2 * noise_bins))


def test_tone_in_white_noise():
    print("tone of 0.5 in noise of 1e-3 rms, 2 MHz of 100 MHz")
    measured = spectrum.sndr_db(tone_with_noise(0.5, 1e-3), 0.02)
    assert measured == pytest.approx(expected_db(0.5, 1e-3, 2**18, 0.02), abs=0.2)


def test_doubled_noise_costs_six_db():
    quiet = spectrum.sndr_db(tone_with_noise(0.5, 1e-3), 0.02)
    loud = spectrum.sndr_db(tone_with_noise(0.5, 2e-3), 0.02)
    assert quiet - loud == pytest.approx(6.02, abs=0.2)


def test_noise_out_of_band_is_not_counted():
    count = 2**18
    index = np.arange(count)
    record = tone_with_noise(0.5, 1e-3) + 0.1 * np.sin(2 * np.pi * 80000 * index / count)
    assert spectrum.sndr_db(record, 0.02) == pytest.approx(expected_db(0.5, 1e-3, count, 0.02), abs=0.2)


def test_ideal_loop_matches_its_budget():
    print("ideal second-order loop, -6 dBFS, 2^16 points")
    count = 2**16
    bits = loop.modulate(0.5 * np.sin(2 * np.pi * 331 * np.arange(count) / count))
    assert 49.2 <= spectrum.sndr_db(bits, 0.02) <= 51.0


def test_given_tone_bin_is_used():
    record = tone_with_noise(0.5, 1e-3)
    assert spectrum.sndr_db(record, 0.02, tone_bin=1331) == pytest.approx(spectrum.sndr_db(record, 0.02))
    assert spectrum.sndr_db(record, 0.02, tone_bin=2000) < 0


@pytest.mark.parametrize("record", [np.full(1024, np.nan), np.ones(10), np.zeros((32, 32))])
def test_bad_record_fails(record):
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, 0.02)


def test_tone_outside_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone_with_noise(0.5, 1e-3), 0.02, tone_bin=20000)


def test_silent_record_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(1024), 0.02)
