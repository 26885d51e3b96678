"""Wake settling of bias currents and OTA outputs."""

import os
import sys
from pathlib import Path

import numpy as np

from sdm import settling, waveform

SIGNALS = ["i(vib1)", "i(vib2)", "i(vibr)", "v(u1p)", "v(u1n)", "v(u2p)", "v(u2n)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    enable = float(sys.argv[1])
    print(f"reading {folder / 'wake.txt'}")
    time, (clock, *records) = waveform.read_wrdata(folder / "wake.txt", 1 + len(SIGNALS))

    # Sample every signal where each p1 ends, when the sampling capacitors have been off the summing
    # nodes for a whole phase, so the kicks of the reference charge do not count
    edges = waveform.rising_edges(time, vdd - clock, vdd / 2)
    sampled = [np.interp(edges, time, record) for record in records]
    for name, record in zip(SIGNALS, sampled):
        print(f"{name} settles at {settling.settle_time(edges, record, 0.01) * 1e6:.3f} us")
    print(f"settle_us = {(settling.worst_settle_time(edges, sampled, 0.01) - enable) * 1e6:.4f}")


if __name__ == "__main__":
    main()
