"""Spectrum plot of the transistor tone record."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sdm import spectrum


def main():
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    records = sorted(folder.rglob("tone_record.txt"))
    if not records:
        raise SystemExit(f"no tone_record.txt under {folder}")
    bits = np.loadtxt(records[0])
    print(f"plotting {records[0]}")
    level = spectrum.spectrum_dbfs(bits)
    frequency = np.arange(level.size) / bits.size * 100
    sndr = spectrum.sndr_db(bits, 0.02, tone_bin=5)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.8)
    axes.axvline(2, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(f"Transistor-level tone, extracted integrator1, tt: SNDR {sndr:.1f} dB in 2 MHz", fontsize=9)
    axes.set_ylim(-120, 5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
