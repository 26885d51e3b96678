"""Model benches: block benches at the corner give the parameters, then the model runs with the controller."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from sdm import density, loop, model, model_params, spectrum

RECORD = 2 ** 16
TONE_BIN = 331
AMPLITUDE_V = 0.3
PHASE_RAD = 0.0
BAND_FRACTION = 0.02
OFFSET_RECORD = 8191
SETTLE_CYCLES = 100

# blocks each bench simulates at its corner; the rest of the model stays ideal
TONE_PARTS = {"transfer", "settle", "trim", "comparator", "noise", "wake"}
OFFSET_PARTS = {"transfer", "trim", "comparator", "noise"}


def parameters(folder, parts):
    """The model's parameters: measured where parts name them, ideal elsewhere."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = model_params.measure(folder, parts)
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime
    params = model.ideal_parameters()
    params.update({key: value for key, value in measured.items() if key in model.MODEL_KEYS})
    ideal = sorted(set(model.MODEL_KEYS) - set(measured))
    print(f"block benches took {cpu:.1f} s of CPU")
    print("ideal model parameters: " + (", ".join(ideal) if ideal else "none"))
    return params


def seed():
    return 1 + int(os.environ.get("SIGNOFF_SEED", "0") or 0)


def tone_bench(folder):
    params = parameters(folder, TONE_PARTS)
    record = model.tone(RECORD, TONE_BIN, AMPLITUDE_V, PHASE_RAD)
    bits, figures = model.run(folder, params, record, seed=seed(), name="tone")
    print(f"trim_code = {figures['trim_code']:.0f}")
    print(f"saturated = {figures['saturated']:.0f}")
    print(f"enable_to_ready_us = {figures['enable_to_ready_ns'] / 1000:.3f}")
    print(f"sndr_db = {spectrum.sndr_db(2.0 * bits - 1, BAND_FRACTION, tone_bin=TONE_BIN):.2f}")
    ideal = loop.modulate(record / params['vref_v'])
    print(f"ideal_sndr_db = {spectrum.sndr_db(ideal, BAND_FRACTION, tone_bin=TONE_BIN):.2f}")
    print("noise is an estimate from .noise")


def offset_mv(bits, vref):
    """Input-referred offset of a record at a shorted input, from its sinc2 density, in mV."""
    return (2 * density.ones_density(bits) - 1) * vref * 1000


def offset_bench(folder):
    params = parameters(folder, OFFSET_PARTS)
    shorted = np.zeros(OFFSET_RECORD)
    bits, figures = model.run(folder, params, shorted, seed=seed(), name="trimmed")
    trimmed = offset_mv(bits, params["vref_v"])
    print(f"trim_code = {figures['trim_code']:.0f}")
    print(f"saturated = {figures['saturated']:.0f}")
    bits, _ = model.run(folder, params, np.zeros(SETTLE_CYCLES + OFFSET_RECORD), mode="fixed", code=32,
                        seed=seed(), name="untrimmed")
    untrimmed = offset_mv(bits[SETTLE_CYCLES:], params["vref_v"])
    print(f"offset_trimmed_signed_mv = {trimmed:.4f}")
    print(f"offset_trimmed_mv = {abs(trimmed):.4f}")
    print(f"offset_untrimmed_mv = {abs(untrimmed):.4f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("tone", "offset"):
        raise SystemExit("usage: python3 -m sdm.model_bench tone|offset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if sys.argv[1] == "tone":
        tone_bench(folder)
    else:
        offset_bench(folder)


if __name__ == "__main__":
    main()
