"""Whole modulator at a DC input: sinc2 density over 500 cycles on transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sdm import density, model, model_bench, waveform

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small")
OPERATING_CURRENT = re.compile(r"(?m)^op_supply_ma\s*=\s*(\S+)")
LEAST_OPERATING_MA = 0.5
SETTLE = 20
CYCLES = 500
RESET_RELEASE = 57.5e-9
PERIOD = 10e-9
TRIM_CODE = 32

# Devices are silent in an ngspice transient, so the model runs without its noise here; the
# bench starts from an operating point with EN high, so it runs without its wake too.
MODEL_PARTS = {"transfer", "settle", "trim", "comparator"}


def write_deck(folder, vin):
    stop = RESET_RELEASE + (SETTLE + CYCLES + 2) * PERIOD
    deck = folder / "dc.sp"
    deck.write_text(f"""* Modulator at a DC input
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuits/sdm_core.spice
.include {ROOT}/benches/modulator.inc
.include {ROOT}/benches/trimcode.inc
.include {ROOT}/benches/clocking.inc
.param trst={RESET_RELEASE}

* DC input through the source impedance
vinp inp_s 0 {{vcm+{vin / 2}}}
rinp inp_s inp 100
vinn inn_s 0 {{vcm-{vin / 2}}}
rinn inn_s inn 100

.save v(d) v(clkd) i(vdd)
.option klu
.tran 0.2n {stop} 0 1n
.control
set num_threads=1
run
meas tran idd_op find i(vdd) at=0
let op_supply_ma = -idd_op * 1000
print op_supply_ma
set wr_singlescale
wrdata dc_bits.txt v(d) v(clkd)
rusage totaltime
.endc
.end
""")
    return deck


def transistor_density(folder, vin, vdd):
    deck = write_deck(folder, vin)
    print(f"simulating {deck} at vin = {vin} V")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "dc.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise SystemExit(f"ngspice failed on {deck}; see {folder / 'dc.log'}")
    found = OPERATING_CURRENT.search(done.stdout)
    if not found:
        raise SystemExit(f"no operating-point supply current in {folder / 'dc.log'}")
    operating_ma = float(found.group(1))
    print(f"operating point supply current {operating_ma:.3f} mA")
    if operating_ma < LEAST_OPERATING_MA:
        raise SystemExit(f"the operating point has the bias core off ({operating_ma:.3f} mA)")
    time, (data, clock) = waveform.read_wrdata(folder / "dc_bits.txt", 2)
    edges, bits = waveform.sample_bits(time, data, clock, vdd / 2)
    after = bits[edges > RESET_RELEASE]
    if after.size < SETTLE + CYCLES:
        raise SystemExit(f"{after.size} decisions after the reset release, {SETTLE + CYCLES} needed")
    return density.ones_density(after[SETTLE:SETTLE + CYCLES], (CYCLES + 1) // 2)


def model_density(folder, vin):
    """The model's density at the same input, code and record, from the same reset release."""
    params = model_bench.parameters(folder, MODEL_PARTS)
    params.update(noise_p1_v=0.0, noise_p2_v=0.0, wake_s=0.0)
    bits, _ = model.run(folder, params, np.full(SETTLE + CYCLES, vin), mode="fixed", code=TRIM_CODE, name="dc_model")
    return density.ones_density(bits[SETTLE:SETTLE + CYCLES], (CYCLES + 1) // 2)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vin = float(os.environ["SIGNOFF_VIN"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    measured = transistor_density(folder, vin, vdd)
    print(f"density = {measured:.5f}")
    print(f"ideal_density = {density.ideal_density(vin):.5f}")
    print(f"transfer_error_pct_fs = {density.transfer_error_pct_fs(measured, vin):.3f}")
    modelled = model_density(folder, vin)
    print(f"model_density = {modelled:.5f}")
    print(f"agreement_pct_fs = {density.agreement_pct_fs(modelled, measured):.3f}")


if __name__ == "__main__":
    sys.exit(main())
