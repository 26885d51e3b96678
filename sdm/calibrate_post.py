"""Final code, READY time and trimmed offset of the transistor calibration run."""

import os
import sys
from pathlib import Path

import numpy as np

from sdm import density, waveform

SETTLE = 20
CYCLES = 280


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    enable_at = float(sys.argv[1])
    print(f"reading {folder / 'calibrate_wave.txt'}")
    time, columns = waveform.read_wrdata(folder / "calibrate_wave.txt", 10)
    data, clock, ready, saturated = columns[:4]
    code_bits = columns[4:]

    # READY and the code it comes with
    rises = waveform.rising_edges(time, ready, vdd / 2)
    if rises.size == 0:
        raise SystemExit("READY never rose")
    print(f"enable_to_ready_us = {(rises[0] - enable_at) * 1e6:.3f}")
    last = time.size - 1
    code = sum(int(bit[last] > vdd / 2) << (5 - index) for index, bit in enumerate(code_bits))
    print(f"trim_code = {code}")
    print(f"saturated = {int(saturated[last] > vdd / 2)}")

    # input-referred offset left after the trim, from the decisions after READY
    edges, bits = waveform.sample_bits(time, data, clock, vdd / 2)
    after = bits[edges > rises[0]][SETTLE:SETTLE + CYCLES]
    if after.size < CYCLES:
        raise SystemExit(f"{after.size} decisions after READY, {SETTLE + CYCLES} needed")
    residual = (2 * density.ones_density(after, (CYCLES + 1) // 2) - 1) * density.FULL_SCALE_V * 1000
    print(f"offset_trimmed_signed_mv = {residual:.3f}")


if __name__ == "__main__":
    main()
