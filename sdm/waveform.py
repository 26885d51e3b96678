"""Reading ngspice wrdata files and sampling logic waveforms."""

from pathlib import Path

import numpy as np


def read_wrdata(path, columns):
    """The time and signal columns of a wrdata file written with wr_singlescale, as arrays.

    columns is the number of signals written. A missing, empty or garbled file raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != columns + 1:
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {columns + 1}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return table[:, 0], [table[:, index] for index in range(1, columns + 1)]


def rising_edges(time, signal, threshold):
    """Times at which the signal crosses the threshold upwards, interpolated."""
    above = signal >= threshold
    starts = np.flatnonzero(~above[:-1] & above[1:])
    low, high = signal[starts], signal[starts + 1]
    return time[starts] + (threshold - low) / (high - low) * (time[starts + 1] - time[starts])


def sample_bits(time, data, clock, threshold):
    """The logic level of data (0 or 1) at every rising edge of clock."""
    edges = rising_edges(time, clock, threshold)
    if edges.size == 0:
        raise ValueError("the clock has no rising edge")
    levels = np.interp(edges, time, data)
    return edges, (levels >= threshold).astype(int)
