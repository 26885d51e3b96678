"""Controller place and route with routed timing."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
THREADS = "2"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RC_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"
CORNERS = {"slow": ("ss_100C_1v60", "max"), "fast": ("ff_n40C_1v95", "min")}
RESULTS = "results/sky130hd/sdm_ctrl/base"
LOGS = "logs/sky130hd/sdm_ctrl/base"

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?\s*$", re.M)
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


class FlowError(Exception):
    pass


def read_report(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def worst_slacks(text):
    """Setup and hold worst slack (ns) from report_worst_slack -max and -min."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise FlowError(f"worst slack {side} is reported twice")
        if not NUMBER.match(value):
            raise FlowError(f"worst slack {side} is '{value}', not a number")
        found[side] = float(value)
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst slack {side} in the timing report")
    return found["max"], found["min"]


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = list(VIOLATIONS.finditer(text))
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    last = counts[-1]
    if not last.group(1).isdigit():
        raise FlowError(f"violation count '{last.group(1)}' is not a number")
    if "Complete detail routing" not in text[last.end():]:
        raise FlowError("the detailed route log ends before routing completed")
    return int(last.group(1))


def run_logged(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} {command[-1]} failed with {result.returncode}, see {log}\n{tail}")


def run_flow(work, env):
    # Build from a copy of the RTL, because an edit of the source during the run would make
    # the next step's make start over from synthesis.
    original = ROOT / "rtl" / "sdm_ctrl.sv"
    if not original.is_file():
        raise FlowError(f"missing: {original}")
    source = work / "rtl" / "sdm_ctrl.sv"
    source.parent.mkdir(exist_ok=True)
    shutil.copy2(original, source)

    make = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", f"VERILOG_FILES={source}"]
    for step in STEPS:
        print(f"flow: {step}", flush=True)
        started = time.monotonic()
        run_logged(make + [step], work / f"make_{step}.log", env, work)
        print(f"flow: {step} done in {time.monotonic() - started:.0f} s", flush=True)


def time_corner(work, corner, env):
    library, rc = CORNERS[corner]
    pdk = Path(env["PDK_ROOT"])
    inputs = {"TIMING_ODB": work / RESULTS / "6_final.odb",
              "TIMING_LIBERTY": pdk / LIBERTY.format(library),
              "TIMING_RC_RULES": pdk / RC_RULES.format(rc),
              "TIMING_SDC": FLOW / "constraint.sdc"}
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"missing: {path}")
    timing_env = dict(env, TIMING_SPEF=str(work / f"6_final_{corner}.spef"),
                      **{name: str(path) for name, path in inputs.items()})

    print(f"timing: {corner} corner ({library}, {rc} RC)", flush=True)
    log = work / f"timing_{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", THREADS, str(FLOW / "timing.tcl")],
               log, timing_env, work)
    report = read_report(log)
    if re.search(r"^\[ERROR", report, re.M):
        raise FlowError(f"errors in {log}")
    return worst_slacks(report)


def main():
    for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    # Point TMPDIR at /tmp, because abc in Yosys can hang on another one
    env = dict(os.environ, TMPDIR="/tmp")
    started = time.monotonic()
    run_flow(work, env)

    figures = {}
    for corner in CORNERS:
        setup, hold = time_corner(work, corner, env)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    print("route: violations", flush=True)
    figures["route_violations"] = route_violations(read_report(work / LOGS / "5_2_route.log"))

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")
    print(f"flow: {time.monotonic() - started:.0f} s wall", flush=True)

    # The specification's rows judge the figures, so a miss is reported here without failing the run
    missed = [name for name, value in figures.items() if value < 0 or name == "route_violations" and value]
    if missed:
        print("flow: below the bar: " + ", ".join(missed), flush=True)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", flush=True)
        sys.exit(1)
