"""SNDR of the model with one non-ideality at a time, from a parameter file of a model run."""

import argparse
import math
from pathlib import Path

from sdm import model, model_bench, spectrum

GROUPS = {
    "capacitor ratios": ["cs1_f", "ci1_f", "cs2_f", "ci2_f"],
    "OTA1 static transfer": ["ota1_vout", "ota1_vin"],
    "OTA2 static transfer": ["ota2_vout", "ota2_vin"],
    "first integrator settling": ["settle1_out_step_v", "settle1_error"],
    "second integrator settling": ["settle2_out_step_v", "settle2_error"],
    "noise (estimate from .noise)": ["noise_p1_v", "noise_p2_v"],
    "comparator offset and hysteresis": ["comparator_offset_v", "comparator_hysteresis_v"],
    "trim table": ["trim_offset_v"],
}


def tone_sndr(folder, params, name):
    record = model.tone(model_bench.RECORD, model_bench.TONE_BIN, model_bench.AMPLITUDE_V, model_bench.PHASE_RAD)
    bits, _ = model.run(folder, params, record, name=name)
    return spectrum.sndr_db(2.0 * bits - 1, model_bench.BAND_FRACTION, tone_bin=model_bench.TONE_BIN)


def added_dbc(sndr, reference):
    """Power that a result adds to the reference's noise and distortion, in dBc."""
    extra = 10 ** (-sndr / 10) - 10 ** (-reference / 10)
    return 10 * math.log10(extra) if extra > 0 else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path)
    parser.add_argument("folder", type=Path)
    options = parser.parse_args()
    options.folder.mkdir(parents=True, exist_ok=True)
    measured = model.read_parameters(options.parameters)

    # reference: the same controller and record with every parameter ideal
    ideal = model.ideal_parameters()
    ideal["vref_v"] = measured["vref_v"]
    ideal["trim_offset_v"] = [0.0] * 64
    reference = tone_sndr(options.folder, ideal, "ideal")
    print(f"every parameter ideal: {reference:.2f} dB")

    rows = []
    for group, keys in GROUPS.items():
        params = dict(ideal)
        params.update({key: measured[key] for key in keys})
        sndr = tone_sndr(options.folder, params, "budget")
        rows.append((group, sndr, added_dbc(sndr, reference)))
        print(f"{group}: {sndr:.2f} dB")
    sndr = tone_sndr(options.folder, measured, "budget")
    rows.append(("all together", sndr, added_dbc(sndr, reference)))

    print(f"{'non-ideality':36s} {'SNDR dB':>8s} {'added dBc':>10s}")
    for group, sndr, added in rows:
        shown = f"{added:10.1f}" if added is not None else f"{'below':>10s}"
        print(f"{group:36s} {sndr:8.2f} {shown}")


if __name__ == "__main__":
    main()
