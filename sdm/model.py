"""Running the real-number model of the modulator in Icarus."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from sdm import density

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILES = ["sdm_parameters.sv", "integrator.sv", "comparator.sv", "trimdac.sv", "input_noise.sv", "sdm_model.sv"]
FULL_SCALE_V = density.FULL_SCALE_V
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")

# keys the model reads, with their value counts (None: a table of two or more)
MODEL_KEYS = {
    "vref_v": 1, "wake_s": 1,
    "cs1_f": 1, "ci1_f": 1, "cs2_f": 1, "ci2_f": 1,
    "ota1_vout": None, "ota1_vin": None, "ota2_vout": None, "ota2_vin": None,
    "settle1_out_step_v": None, "settle1_error": None, "settle2_out_step_v": None, "settle2_error": None,
    "trim_offset_v": 64,
    "comparator_offset_v": 1, "comparator_hysteresis_v": 1,
    "noise_p1_v": 1, "noise_p2_v": 1,
}


def model_files():
    """The model's sources, package first, then the controller's RTL."""
    return [ROOT / "model" / name for name in MODEL_FILES] + [ROOT / "rtl" / "sdm_ctrl.sv"]


def ideal_parameters():
    """An ideal loop: half-gain integrators, unlimited OTAs, no settling error, offset or noise."""
    return {
        "vref_v": FULL_SCALE_V, "wake_s": 0.0,
        "cs1_f": 250e-15, "ci1_f": 500e-15, "cs2_f": 100e-15, "ci2_f": 200e-15,
        "ota1_vout": [-10.0, 10.0], "ota1_vin": [0.0, 0.0],
        "ota2_vout": [-10.0, 10.0], "ota2_vin": [0.0, 0.0],
        "settle1_out_step_v": [0.1, 1.0], "settle1_error": [0.0, 0.0],
        "settle2_out_step_v": [0.1, 1.0], "settle2_error": [0.0, 0.0],
        "trim_offset_v": [0.0] * 64,
        "comparator_offset_v": 0.0, "comparator_hysteresis_v": 0.0,
        "noise_p1_v": 0.0, "noise_p2_v": 0.0,
    }


def write_parameters(path, params):
    """Write every model key as 'key n v1 ... vn'; a missing, short or non-finite value fails."""
    lines = []
    for key, size in MODEL_KEYS.items():
        if key not in params:
            raise ValueError(f"model parameter {key} is missing")
        values = np.atleast_1d(np.asarray(params[key], dtype=float))
        if values.ndim != 1 or (size is None and values.size < 2) or (size is not None and values.size != size):
            raise ValueError(f"model parameter {key} holds {values.size} values")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"model parameter {key} holds a value that is not finite")
        lines.append(f"{key} {values.size} " + " ".join(f"{value:.17g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    """Compile the model bench with the controller into folder/model.vvp."""
    image = Path(folder) / "model.vvp"
    sources = [ROOT / "tb" / "model_tb.sv"] + model_files()
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def run(folder, params, inputs, mode="calibrate", code=32, release=4, seed=1, name="model"):
    """Run the model on one input sample a cycle and return (bits as 0/1, printed figures).

    mode "calibrate" lets the controller wake and trim the model and records the retimed bitstream
    from READY; mode "fixed" holds the code, opens CAL and releases the reset after `release` cycles.
    """
    parameter_file = Path(folder) / f"{name}_parameters.txt"
    write_parameters(parameter_file, params)
    return run_file(folder, parameter_file, inputs, mode, code, release, seed, name)


def run_file(folder, parameter_file, inputs, mode="calibrate", code=32, release=4, seed=1, name="model"):
    """Run the model with a parameter file as it stands."""
    folder = Path(folder).resolve()
    parameter_file = Path(parameter_file).resolve()
    image = compile_model(folder)
    input_file = folder / f"{name}_input.txt"
    output_file = folder / f"{name}_bits.txt"
    np.savetxt(input_file, np.asarray(inputs, dtype=float), fmt="%.17g")
    output_file.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+params={parameter_file}", f"+seed={seed}", f"+mode={mode}",
               f"+code={code}", f"+release={release}", f"+input={input_file}", f"+output={output_file}",
               f"+cycles={len(inputs)}"]
    print(f"running the model ({mode}, {len(inputs)} cycles)", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "cycles_written" not in done.stdout:
        raise SystemExit(f"the model failed; see {folder / (name + '.log')}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    figures = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    bits = np.loadtxt(output_file, dtype=int, ndmin=1)
    if bits.size != len(inputs) or not np.isin(bits, (0, 1)).all():
        raise SystemExit(f"{output_file}: {bits.size} decisions of 0 and 1 expected {len(inputs)}")
    return bits, figures


def tone(count, bin_index, amplitude_v, phase_rad=0.0):
    """A coherent tone of count samples, in volts differential."""
    return amplitude_v * np.sin(2 * math.pi * bin_index * np.arange(count) / count + phase_rad)


def read_parameters(path):
    """Read a parameter file written by write_parameters back into a dict."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            count = int(words[1])
            values = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: not 'key n v1 ... vn'") from None
        if len(values) != count:
            raise ValueError(f"{path}:{number}: {words[0]} says {count} values and holds {len(values)}")
        params[words[0]] = values[0] if MODEL_KEYS.get(words[0]) == 1 else values
    missing = set(MODEL_KEYS) - set(params)
    if missing:
        raise ValueError(f"{path}: missing {', '.join(sorted(missing))}")
    return params
