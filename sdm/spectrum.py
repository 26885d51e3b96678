"""In-band SNDR of a modulator record."""

import numpy as np
from scipy.signal import windows

# Hann main lobe: a tone spreads over +-2 bins and DC over bins 0 and 1
TONE_HALF_WIDTH = 2
DC_BINS = 2


def sndr_db(samples, band_fraction, tone_bin=None):
    """SNDR in dB from DC to band_fraction * fs, with a Hann window.

    samples: the record (bits as +-1 or 0/1, or a real signal). tone_bin: the bin of the tone, found as the
    largest in-band bin where it is not given.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 64:
        raise ValueError(f"a spectrum needs a 1-D record of at least 64 samples, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not a number")
    count = record.size
    last_bin = int(np.floor(band_fraction * count))
    if last_bin <= DC_BINS + 2 * TONE_HALF_WIDTH:
        raise ValueError(f"a band of {band_fraction} fs holds too few bins of a {count}-sample record")

    window = windows.hann(count, sym=False)
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    if tone_bin is None:
        tone_bin = DC_BINS + int(np.argmax(power[DC_BINS:last_bin + 1]))
    if not DC_BINS + TONE_HALF_WIDTH <= tone_bin <= last_bin - TONE_HALF_WIDTH:
        raise ValueError(f"tone bin {tone_bin} lies outside the band's bins {DC_BINS + TONE_HALF_WIDTH} to {last_bin - TONE_HALF_WIDTH}")

    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    signal = power[tone].sum()
    in_band = power[DC_BINS:last_bin + 1].sum()
    noise = in_band - signal
    if noise <= 0 or signal <= 0:
        raise ValueError("the record has no in-band noise or no tone, so its SNDR is undefined")
    return 10 * np.log10(signal / noise)


def spectrum_dbfs(samples, full_scale=1.0):
    """Hann-windowed power spectrum in dB relative to a full-scale sine, for plots."""
    record = np.asarray(samples, dtype=float)
    window = windows.hann(record.size, sym=False)
    amplitude = np.abs(np.fft.rfft((record - record.mean()) * window)) / (window.sum() / 2)
    return 20 * np.log10(np.maximum(amplitude / full_scale, 1e-12))
