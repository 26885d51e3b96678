"""Ones-density at trim codes 0 and 63 on the whole modulator."""

import os
import sys
from pathlib import Path

import numpy as np

from sdm import density, waveform

SETTLE = 20
CYCLES = 280


def window_density(edges, bits, start):
    chosen = bits[edges > start][SETTLE:SETTLE + CYCLES]
    if chosen.size < CYCLES:
        raise ValueError(f"{chosen.size} decisions after {start:.4g} s, {SETTLE + CYCLES} needed")
    return density.ones_density(chosen, (CYCLES + 1) // 2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    reset_release, switch = (float(word) for word in sys.argv[1:3])
    print(f"reading {folder / 'trim_sign_bits.txt'}")
    time, (data, clock) = waveform.read_wrdata(folder / "trim_sign_bits.txt", 2)
    edges, bits = waveform.sample_bits(time, data, clock, vdd / 2)
    low = window_density(edges, bits, reset_release)
    high = window_density(edges, bits, switch)
    print(f"density_code0 = {low:.4f}")
    print(f"density_code63 = {high:.4f}")
    # Print the span input-referred, positive where the density falls as the code rises
    print(f"span_mv = {(low - high) * 2 * density.FULL_SCALE_V * 1000:.2f}")


if __name__ == "__main__":
    main()
