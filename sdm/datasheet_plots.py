"""Datasheet curves from the runs that `make datasheet` leaves under build/."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sdm import density, model, model_bench, spectrum, waveform

FIGURE_LINE = re.compile(r"(?m)^(\w+) = (\S+)$")
SIZE = (6, 3.5)


def figures(log):
    """Every 'name = number' line of a run log."""
    if not log.is_file():
        raise SystemExit(f"missing run log {log}")
    return {name: float(value) for name, value in FIGURE_LINE.findall(log.read_text())}


def corner_folders(runs, bench):
    folders = sorted(path for path in (runs / "spec" / bench).iterdir() if path.is_dir())
    if not folders:
        raise SystemExit(f"no runs of {bench} under {runs}")
    return folders


def worst_model_corner(runs):
    """The corner folder of the model runs with the lowest SNDR."""
    scored = [(figures(folder / "command.log")["sndr_db"], folder) for folder in corner_folders(runs, "model")]
    return min(scored)[1]


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")


def plot_model_spectrum(runs, output):
    folder = worst_model_corner(runs)
    bits = 2.0 * np.loadtxt(folder / "tone_bits.txt") - 1
    level = spectrum.spectrum_dbfs(bits)
    frequency = np.arange(level.size) / bits.size * 100
    sndr = spectrum.sndr_db(bits, model_bench.BAND_FRACTION, tone_bin=model_bench.TONE_BIN)
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvline(2, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(f"Model at {folder.name}, -6 dBFS at 505 kHz, 2^16 points: SNDR {sndr:.1f} dB in 2 MHz", fontsize=9)
    axes.set_ylim(-140, 5)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, output)


def plot_sweep(sweeps, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    files = sorted(sweeps.glob("*.csv"))
    if not files:
        raise SystemExit(f"no sweep results under {sweeps}")
    for path in files:
        rows = np.loadtxt(path, delimiter=",", ndmin=2)
        axes.plot(rows[:, 0], rows[:, 1], marker="o", markersize=3, label=path.stem)
    axes.axhline(48, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 2 MHz (dB)")
    axes.set_title("Model, 505 kHz tone, 2^16 points, after trim", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, output)


def plot_dc(runs, output):
    inputs, transistors, modelled = [], [], []
    for folder in corner_folders(runs, "dc"):
        found = re.search(r"vin_(-?[\d.]+)", folder.name)
        if not found:
            raise SystemExit(f"no input in run folder name {folder.name}")
        values = figures(folder / "command.log")
        inputs.append(float(found.group(1)))
        transistors.append(values["density"])
        modelled.append(values["model_density"])
    order = np.argsort(inputs)
    inputs = np.array(inputs)[order]
    line = np.linspace(-0.6, 0.6, 3)
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.plot(line, density.ideal_density(line), color="grey", linewidth=0.8, label="ideal")
    axes.plot(inputs, np.array(transistors)[order], "o", label="transistors (extracted integrator1)")
    axes.plot(inputs, np.array(modelled)[order], "x", markersize=8, label="model")
    axes.set_xlabel("Differential DC input (V)")
    axes.set_ylabel("sinc2 ones-density, 500 cycles")
    axes.set_title("DC transfer at tt", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, output)


def plot_trim(runs, output):
    folder = next(folder for folder in corner_folders(runs, "model") if folder.name == "tt")
    table = np.array(model.read_parameters(folder / "tone_parameters.txt")["trim_offset_v"]) * 1000
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.plot(np.arange(64), table, marker=".", linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Input-referred offset (mV)")
    axes.set_title("Trim transfer at tt, bias, extracted integrator1, trim reference and DAC", fontsize=9)
    axes.grid(True, linewidth=0.3)
    save(figure, output)


def plot_settling(runs, output):
    folder = corner_folders(runs, "int1_settle")[0]
    time, (out, phase) = waveform.read_wrdata(folder / "int1_settle_step.txt", 2)
    rises = waveform.rising_edges(time, phase, phase.max() / 2)
    if rises.size == 0:
        raise SystemExit(f"no p2 edge in {folder / 'int1_settle_step.txt'}")
    start = rises[-1] - 2e-9
    chosen = (time > start) & (time < rises[-1] + 10e-9)
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.plot((time[chosen] - start) * 1e9, out[chosen], label="output difference (V)")
    axes.plot((time[chosen] - start) * 1e9, phase[chosen] / phase.max() * np.abs(out[chosen]).max(), linestyle="--",
              linewidth=0.8, label="p2 (scaled)")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"First integrator, worst step, {folder.name}, extracted", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, output)


def plot_loop(runs, output):
    folder = corner_folders(runs, "ota1_loop")[0]
    frequency, (gain_db, phase_deg) = waveform.read_wrdata(folder / "ota1_loop_gain.txt", 2)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.semilogx(frequency, gain_db)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("Loop gain (dB)")
    top.set_title(f"OTA1 differential loop with its integration-phase load, {folder.name}, extracted", fontsize=9)
    bottom.semilogx(frequency, phase_deg)
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path)
    parser.add_argument("doc", type=Path)
    options = parser.parse_args()
    runs = options.build / "datasheet"
    plot_model_spectrum(options.build / "model", options.doc / "model_spectrum.png")
    plot_sweep(options.build / "sweep", options.doc / "sndr_sweep.png")
    plot_dc(runs / "dc", options.doc / "dc_transfer.png")
    plot_trim(options.build / "model", options.doc / "trim_transfer.png")
    plot_settling(runs / "int1_settle", options.doc / "int1_settling.png")
    plot_loop(runs / "ota1_loop", options.doc / "ota1_loop.png")


if __name__ == "__main__":
    main()
