"""SNDR of the transistor tone record."""

import os
import sys
from pathlib import Path

import numpy as np

from sdm import loop, spectrum, waveform

RECORD = 1024
SETTLE = 16
AMPLITUDE = 0.5
BAND_FRACTION = 0.02
PHASES = 16


def record_bits(path, vdd, reset_release, record=RECORD):
    """The decisions of a record after the loop has run SETTLE cycles from the reset release, as +-1."""
    time, (data, clock) = waveform.read_wrdata(path, 2)
    edges, bits = waveform.sample_bits(time, data, clock, vdd / 2)
    after = np.flatnonzero(edges > reset_release)
    if after.size < SETTLE + record:
        raise ValueError(f"{path}: {after.size} decisions after the reset release, {SETTLE + record} needed")
    chosen = after[SETTLE:SETTLE + record]
    return edges[after], 2.0 * bits[chosen] - 1


def ideal_sndr_db(edges, phase_deg, frequency, record=RECORD):
    """The ideal loop fed the same tone at the same instants, from reset."""
    tone = AMPLITUDE * np.sin(2 * np.pi * frequency * edges + np.radians(phase_deg))
    return spectrum.sndr_db(loop.modulate(tone)[SETTLE:SETTLE + record], BAND_FRACTION)


def ideal_over_phases(edges, frequency, record=RECORD, phases=PHASES):
    """The ideal loop's figure on the same instants at evenly spaced tone phases."""
    return np.array([ideal_sndr_db(edges, 360.0 * index / phases, frequency, record) for index in range(phases)])


def tone_bin(edges, frequency, record=RECORD):
    """Bin of the tone in a record of decisions spaced as the clock edges are."""
    return int(round(frequency * record * float(np.median(np.diff(edges)))))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    reset_release, phase_deg, frequency = (float(word) for word in sys.argv[1:4])
    record = int(sys.argv[4]) if len(sys.argv) > 4 else RECORD
    print(f"reading {folder / 'tone_bits.txt'}")
    edges, bits = record_bits(folder / "tone_bits.txt", vdd, reset_release, record)
    ones = float(np.mean(bits > 0))
    print(f"ones_fraction = {ones:.4f}")
    print(f"sndr_db = {spectrum.sndr_db(bits, BAND_FRACTION, tone_bin=tone_bin(edges, frequency, record)):.2f}")
    print(f"ideal_sndr_db = {ideal_sndr_db(edges, phase_deg, frequency, record):.2f}")

    # Show the ideal figure's spread with the tone's phase on a record of this length
    ideal = ideal_over_phases(edges, frequency, record)
    print(f"ideal_phase_mean_db = {ideal.mean():.2f}")
    print(f"ideal_phase_min_db = {ideal.min():.2f}")
    print(f"ideal_phase_max_db = {ideal.max():.2f}")
    np.savetxt(folder / "tone_record.txt", bits, fmt="%d")


if __name__ == "__main__":
    main()
