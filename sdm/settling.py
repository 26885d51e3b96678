"""Settling time of sampled waveforms."""

import numpy as np


def settle_time(times, values, fraction, final_samples=10):
    """Time of the first sample after which every sample stays within fraction of the final value.

    The final value is the mean of the last final_samples samples.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or times.size <= final_samples:
        raise ValueError(f"settling needs matching 1-D records longer than {final_samples} samples")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(times))):
        raise ValueError("a record holds a value that is not a number")
    final = values[-final_samples:].mean()
    if final == 0:
        raise ValueError("a final value of zero has no relative band")
    outside = np.flatnonzero(np.abs(values / final - 1) > fraction)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] >= times.size - final_samples:
        raise ValueError("the record is still outside its band among its final samples")
    return float(times[outside[-1] + 1])


def worst_settle_time(times, records, fraction, final_samples=10):
    """The latest settling time over several records that share sample times."""
    if not records:
        raise ValueError("no record to settle")
    return max(settle_time(times, record, fraction, final_samples) for record in records)
