"""SNDR of the model against the tone's amplitude at tt and at the corner with the lowest SNDR."""

import argparse
from pathlib import Path

import numpy as np

from sdm import datasheet_plots, model, model_bench, spectrum

AMPLITUDES_DBFS = np.arange(-60, 1, 6)


def sweep(parameters, output):
    """SNDR at every amplitude with one parameter file, written to a CSV."""
    folder = output.parent / output.stem
    folder.mkdir(parents=True, exist_ok=True)
    params = model.read_parameters(parameters)
    rows = []
    for level in AMPLITUDES_DBFS:
        amplitude = params["vref_v"] * 10 ** (level / 20)
        record = model.tone(model_bench.RECORD, model_bench.TONE_BIN, amplitude, model_bench.PHASE_RAD)
        bits, _ = model.run(folder, params, record, name="sweep")
        sndr = spectrum.sndr_db(2.0 * bits - 1, model_bench.BAND_FRACTION, tone_bin=model_bench.TONE_BIN)
        print(f"{output.stem}: {level:4.0f} dBFS gives {sndr:.2f} dB", flush=True)
        rows.append((level, sndr))
    np.savetxt(output, rows, fmt="%.2f", delimiter=",", header="amplitude_dbfs,sndr_db")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="output folder of signoff sim ... model")
    parser.add_argument("output", type=Path, help="folder for one CSV a corner")
    options = parser.parse_args()
    options.output.mkdir(parents=True, exist_ok=True)

    # typical corner, and the corner whose tone came out lowest
    worst = datasheet_plots.worst_model_corner(options.runs)
    chosen = {"tt": options.runs / "spec" / "model" / "tt", worst.name: worst}
    for corner, folder in chosen.items():
        sweep(folder / "tone_parameters.txt", options.output / f"{corner}.csv")


if __name__ == "__main__":
    main()
