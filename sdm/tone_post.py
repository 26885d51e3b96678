"""SNDR of the transistor tone record."""

import os
import sys
from pathlib import Path

import numpy as np

from sdm import loop, spectrum, waveform

RECORD = 1024
SETTLE = 16
TONE_CYCLES = 5
AMPLITUDE = 0.5
BAND_FRACTION = 0.02


def record_bits(path, vdd, reset_release):
    """The 1024 decisions after the loop has run SETTLE cycles from the reset release, as +-1."""
    time, (data, clock) = waveform.read_wrdata(path, 2)
    edges, bits = waveform.sample_bits(time, data, clock, vdd / 2)
    after = np.flatnonzero(edges > reset_release)
    if after.size < SETTLE + RECORD:
        raise ValueError(f"{path}: {after.size} decisions after the reset release, {SETTLE + RECORD} needed")
    chosen = after[SETTLE:SETTLE + RECORD]
    return edges[after], 2.0 * bits[chosen] - 1


def ideal_sndr_db(edges, phase_deg, frequency):
    """The ideal loop fed the same tone at the same instants, from reset."""
    tone = AMPLITUDE * np.sin(2 * np.pi * frequency * edges + np.radians(phase_deg))
    return spectrum.sndr_db(loop.modulate(tone)[SETTLE:SETTLE + RECORD], BAND_FRACTION)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    reset_release, phase_deg, frequency = (float(word) for word in sys.argv[1:4])
    print(f"reading {folder / 'tone_bits.txt'}")
    edges, bits = record_bits(folder / "tone_bits.txt", vdd, reset_release)
    ones = float(np.mean(bits > 0))
    print(f"ones_fraction = {ones:.4f}")
    print(f"sndr_db = {spectrum.sndr_db(bits, BAND_FRACTION, tone_bin=TONE_CYCLES):.2f}")
    print(f"ideal_sndr_db = {ideal_sndr_db(edges, phase_deg, frequency):.2f}")
    np.savetxt(folder / "tone_record.txt", bits, fmt="%d")


if __name__ == "__main__":
    main()
