"""Controller reset test in Icarus."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb" / "ctrl_reset_tb.sv", ROOT / "rtl" / "sdm_ctrl.sv"]
PHASES = ["powerup", "midcal", "rearm"]
LEVELS = ["low", "high"]
OUTPUT_BITS = 11
CHECK = re.compile(r"^check (\w+) clock_(\w+) unknown (\d+) stale (\d+) outputs ([01xzXZ]+)$")


def parse_checks(text):
    """Unknown and stale output bits for every phase and clock level, from the testbench's check lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("check "):
            continue
        match = CHECK.match(line.strip())
        if not match:
            raise ValueError(f"unreadable check line: {line!r}")
        phase, level, unknown, stale, bits = match.groups()
        if phase not in PHASES or level not in LEVELS or len(bits) != OUTPUT_BITS:
            raise ValueError(f"unexpected check line: {line!r}")
        if (phase, level) in found:
            raise ValueError(f"check {phase} at clock {level} printed twice")
        found[(phase, level)] = (int(unknown), int(stale))
    missing = [f"{phase}/{level}" for phase in PHASES for level in LEVELS if (phase, level) not in found]
    if missing:
        raise ValueError(f"no result for {', '.join(missing)}")
    return found


def run(command, folder, log_name):
    print(" ".join(str(part) for part in command), flush=True)
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"{command[0]} failed with exit code {done.returncode}; see {folder / log_name}")
    return done.stdout


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        folder = Path(tempfile.mkdtemp(prefix="logic_reset_"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"working in {folder}", flush=True)

    # Compile and run
    image = folder / "ctrl_reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, *SOURCES], folder, "iverilog.log")
    output = run(["vvp", "-n", image], folder, "vvp.log")

    # Count unknown outputs
    try:
        checks = parse_checks(output)
    except ValueError as error:
        raise SystemExit(f"reset test gave no result: {error}; see {folder / 'vvp.log'}")
    for (phase, level), (unknown, stale) in checks.items():
        print(f"{phase:8s} clock held {level:4s}: {unknown} unknown, {stale} off their reset value")
    print(f"stale_outputs = {sum(stale for _, stale in checks.values())}")
    print(f"unknown_outputs = {sum(unknown for unknown, _ in checks.values())}")


if __name__ == "__main__":
    sys.exit(main())
