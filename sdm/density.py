"""Sinc2-weighted ones-density of a bitstream."""

import numpy as np

# full scale is the reference difference VREFP - VREFN
FULL_SCALE_V = 0.6


def sinc2_weights(length):
    """Triangular weights of two cascaded boxcars of length `length`, 2 * length - 1 taps."""
    if length < 1:
        raise ValueError("a sinc2 filter needs a boxcar length of at least 1")
    ramp = np.arange(1, length + 1, dtype=float)
    return np.concatenate([ramp, ramp[-2::-1]])


def ones_density(bits, length=None):
    """Density of ones over the last 2 * length - 1 bits, weighted by a sinc2 window.

    bits hold 0 and 1 only. length defaults to the longest that the record allows.
    """
    stream = np.asarray(bits)
    if stream.ndim != 1 or stream.size == 0:
        raise ValueError("a density needs a 1-D bitstream")
    if not np.isin(stream, (0, 1)).all():
        raise ValueError("a bitstream holds 0 and 1 only")
    if length is None:
        length = (stream.size + 1) // 2
    weights = sinc2_weights(length)
    if weights.size > stream.size:
        raise ValueError(f"{stream.size} bits are fewer than the {weights.size} taps of a sinc2 filter of length {length}")
    return float(np.dot(weights, stream[-weights.size:]) / weights.sum())


def ideal_density(vin):
    """Ones-density of an ideal single-bit loop at a differential DC input vin (volts)."""
    return 0.5 * (1 + vin / FULL_SCALE_V)


def transfer_error_pct_fs(density, vin):
    """Input-referred error of a measured density, in percent of full scale (0.6 V)."""
    return abs((2 * density - 1) * FULL_SCALE_V - vin) / FULL_SCALE_V * 100


def agreement_pct_fs(first, second):
    """Difference of two densities, input-referred, in percent of full scale."""
    for value in (first, second):
        if not 0.0 <= value <= 1.0:
            raise ValueError(f"a density lies between 0 and 1, got {value}")
    return abs(first - second) * 2 * 100
