"""Self-checking controller bench around the modulator model."""

import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sdm import density, model

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "logic_tb.sv"
CONTROLLER = ROOT / "rtl" / "sdm_ctrl.sv"
SEED = 1
CODES = 64
STEP_V = 1e-3
BITS = 400
READY_CYCLE = 1764
CAL_LEAD = 8
RESET_CHECKS = 21
DENSITY_TOLERANCE_V = 0.5e-3

# A sinc2 decision (M = 128) can misjudge a residual this small, so a neighbour whose magnitude is
# within it of the best code's is accepted, and so is either saturation flag at an end this close to zero.
DECISION_ERROR_V = 0.25e-3

RESULT = re.compile(r"^result code (\d+|[xzXZ]+) saturated ([01xzXZ]) ready_cycle (\d+) cal_cycle (\d+)$")
BITSTREAM = re.compile(r"^bits ?([01]*)$")
CHECKS = re.compile(r"^checks cal_relapses (\d+) held_changes (\d+) retime_mismatches (\d+) "
                    r"reset_checks (\d+) reset_mismatches (\d+)$")


@dataclass
class Case:
    name: str
    offset_v: float
    vin: float
    abort: int = 0
    drop_bias: bool = False


OFFSETS_MV = [-40, -31, -20.3, -7.6, -0.2, 0.4, 5.5, 18.9, 30.8, 40]
INPUTS_V = [0.25, -0.3, 0.02]
CASES = (
    [Case(f"offset {mv:+g} mV", mv * 1e-3, INPUTS_V[index % 3]) for index, mv in enumerate(OFFSETS_MV)]
    + [Case("best code 0", -31.2e-3, 0.02), Case("best code 1", -30.6e-3, 0.25),
       Case("best code 2", -29.8e-3, -0.3), Case("best code 62", 30.3e-3, -0.3), Case("best code 63", 31.2e-3, 0.02),
       Case("EN dropped at cycle 700", 12.7e-3, 0.25, abort=700),
       Case("bias good dropped at cycle 1200", -9.4e-3, -0.3, abort=1200, drop_bias=True)]
)


def trim_table(offset_v):
    """Input-referred offset at every code: the case's offset, falling by one step a code."""
    return np.array([offset_v + (31.5 - code) * STEP_V for code in range(CODES)])


def allowed_codes(table):
    """The code closest to zero, and a neighbour that is within the decision error of it."""
    magnitude = np.abs(table)
    best = int(np.argmin(magnitude))
    allowed = {best}
    for neighbour in (best - 1, best + 1):
        if 0 <= neighbour < CODES and magnitude[neighbour] - magnitude[best] < DECISION_ERROR_V:
            allowed.add(neighbour)
    return best, allowed


def allowed_saturation(table):
    """Saturated where the table stays on one side of zero, clear where it crosses; either near an end."""
    beyond = max(-table[0], table[-1])
    if beyond > DECISION_ERROR_V:
        return {1}
    if beyond < -DECISION_ERROR_V:
        return {0}
    return {0, 1}


def parse_run(text):
    """Figures of one testbench run; a missing or garbled line fails."""
    lines = [line.strip() for line in text.splitlines()]
    found = {}
    for key, pattern in (("result", RESULT), ("bits", BITSTREAM), ("checks", CHECKS)):
        matches = [pattern.match(line) for line in lines if line.split(" ")[0] == key]
        if len(matches) != 1 or matches[0] is None:
            raise ValueError(f"expected one readable '{key}' line, found {len(matches)}")
        found[key] = matches[0].groups()
    # an unknown code or flag reads as -1, which no check accepts
    code, saturated, ready_cycle, cal_cycle = (int(value) if value.isdigit() else -1 for value in found["result"])
    relapses, held, retime, reset_checks, reset_mismatches = (int(value) for value in found["checks"])
    return {
        "code": code, "saturated": saturated, "ready_cycle": ready_cycle, "cal_cycle": cal_cycle,
        "bits": np.array([int(bit) for bit in found["bits"][0]], dtype=int),
        "cal_relapses": relapses, "held_changes": held, "retime_mismatches": retime,
        "reset_checks": reset_checks, "reset_mismatches": reset_mismatches,
    }


def judge(case, run, vref):
    """Figures of a run as text, and the checks that failed."""
    table = trim_table(case.offset_v)
    best, allowed = allowed_codes(table)
    failed = []

    # check the code and the saturation flag
    if run["code"] not in allowed:
        failed.append("code")
    if run["saturated"] not in allowed_saturation(table):
        failed.append("saturated")

    # check READY and CAL timing
    if run["ready_cycle"] != READY_CYCLE:
        failed.append("READY")
    if run["cal_cycle"] != READY_CYCLE - CAL_LEAD or run["cal_relapses"]:
        failed.append("CAL")
    if run["held_changes"]:
        failed.append("outputs after READY")

    # check the retimed bitstream and its density
    if run["bits"].size != BITS or run["retime_mismatches"]:
        failed.append("bitstream")
        measured_v = float("nan")
    else:
        measured_v = (2 * density.ones_density(run["bits"]) - 1) * vref
    expected_v = case.vin + table[run["code"]] if 0 <= run["code"] < CODES else float("nan")
    if not abs(measured_v - expected_v) <= DENSITY_TOLERANCE_V:
        failed.append("density")

    # check the reset values while EN is low
    if case.abort and (run["reset_checks"] != RESET_CHECKS or run["reset_mismatches"]):
        failed.append("reset")

    text = (f"code {run['code']} (best {best}{'' if len(allowed) == 1 else ', neighbour allowed'}), "
            f"saturated {run['saturated']}, READY at {run['ready_cycle']}, CAL low at {run['cal_cycle']}, "
            f"retime mismatches {run['retime_mismatches']}, "
            f"input from density {measured_v * 1e3:+.3f} mV ({expected_v * 1e3:+.3f} mV)")
    if case.abort:
        text += f", outputs off reset {run['reset_mismatches']} of {run['reset_checks']}"
    return text, failed


def run_case(folder, image, case, params, index=0):
    tag = f"{index:02d}_" + re.sub(r"\W+", "_", case.name).strip("_")
    parameter_file = folder / f"{tag}_parameters.txt"
    params = dict(params, trim_offset_v=list(trim_table(case.offset_v)))
    model.write_parameters(parameter_file, params)
    command = ["vvp", "-n", str(image), f"+params={parameter_file}", f"+seed={SEED}", f"+vin={case.vin!r}",
               f"+bits={BITS}"]
    if case.abort:
        command.append(f"+abort={case.abort}")
    if case.drop_bias:
        command.append("+drop_bias")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / f"{tag}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise SystemExit(f"vvp failed on case '{case.name}'; see {log}")
    try:
        return parse_run(done.stdout)
    except ValueError as error:
        raise SystemExit(f"case '{case.name}' gave no result: {error}; see {log}")


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(tempfile.mkdtemp(prefix="logic_bench_"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"working in {folder}", flush=True)

    # compile the bench, the model and the controller
    image = folder / "logic.vvp"
    print("compiling the testbench with the model and the controller", flush=True)
    sources = [BENCH] + [path for path in model.model_files() if Path(path) != CONTROLLER] + [CONTROLLER]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + [str(path) for path in sources]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed; see {folder / 'iverilog.log'}")

    # run every case on an ideal loop with a linear trim table
    params = model.ideal_parameters()
    failures = 0
    for index, case in enumerate(CASES):
        run = run_case(folder, image, case, params, index)
        text, failed = judge(case, run, params["vref_v"])
        verdict = "pass" if not failed else "FAIL (" + ", ".join(failed) + ")"
        print(f"{case.name}, vin {case.vin:+g} V: {text}: {verdict}", flush=True)
        failures += bool(failed)

    usage = os.times()
    print(f"{len(CASES)} cases, {usage.user + usage.system + usage.children_user + usage.children_system:.1f} s of CPU")
    print(f"failures = {failures}")


if __name__ == "__main__":
    sys.exit(main())
