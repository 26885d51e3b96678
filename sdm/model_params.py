"""Block benches for the model's parameters."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from sdm import density, settling, waveform

PARTS = ("transfer", "settle", "trim", "comparator", "noise", "wake")
FAILED = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small")
FALLBACK = re.compile(r"(?i)transient op started")
PRINTED = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
LEAST_BIAS_A = 1e-6
BOLTZMANN = 1.380649e-23

# Ports that carry each integrator's capacitors, side a and side b
CAPACITOR_NETS = {
    "sampling": ({"topa", "bota"}, {"topb", "botb"}),
    "integrating": ({"suma", "fbp"}, {"sumb", "fbn"}),
}

# Phase lines of integrator1 and integrator2, in port order
INTEGRATOR1_PHASES = ("p1", "p1b", "p2", "p2b", "p1din", "p1dinb", "p1dcal", "p1dcalb",
                      "p2dp", "p2dpb", "p2dn", "p2dnb", "rst")
INTEGRATOR2_PHASES = ("p1", "p1b", "p2", "p2b", "p1d", "p1db", "p2dp", "p2dpb", "p2dn", "p2dnb", "rst")
SAMPLING_PHASE = {"p1", "p2b", "p1din", "p1d", "p1dcalb", "p2dpb", "p2dnb"}
INTEGRATION_PHASE = {"p1b", "p2", "p1dinb", "p1db", "p1dcalb", "p2dp", "p2dnb"}

TRANSFER_OUT_V = 0.9
TRANSFER_GRID_V = 0.075
TRANSFER_WAKE = 1.5e-6
TRANSFER_SLOT = 150e-9
TRANSFER_LOOKBACK = 20e-9
TRANSFER_DRIFT_V = 2e-6
TRANSFER_LEAST_SPAN_V = 0.3
TRANSFER_LEAST_GAIN = 20
# Differential input and decision of each long integration phase. The first four give the first
# integrator steps of 0.15, 0.3, 0.6 and 0.9 V at its input, and the rest walk the first
# integrator's output so the second one takes steps of about 0.1 to 0.6 V, both ways.
SETTLE_STEPS = ((-0.45, 0), (0.3, 1), (0.0, 0), (-0.3, 1), (0.25, 1), (0.4, 0), (0.5, 1), (0.5, 0), (-0.4, 0))
SETTLE_LONG_P2 = 20e-9
SETTLE_MERGE_V = 0.01
TRIM_WAKE = 1.5e-6
TRIM_SLOT = 100e-9
TRIM_LOOKBACK = 20e-9
# The model needs each code's offset to about 1% of a step (10 uV). A first OTA on half its
# current still drifts by 2 to 3 uV over the last 20 ns of a slot, and a slot half as long
# again barely reduces it, so the limit is that 1% rather than the trim testbench's 2 uV.
TRIM_DRIFT_V = 10e-6
COMPARATOR_RANGE_V = 0.1
COMPARATOR_TRIALS = 12
NOISE_BAND = ("1k", "100g")
WAKE_ENABLE = 21e-9
WAKE_STOP = 3e-6
WAKE_SAMPLE = 10e-9

cpu_seconds = {}


def environment():
    """The run's corner as signoff gives it, with the header and netlist checked."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"the model parameters need {', '.join(missing)} set")
    found = {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise SystemExit(f"{found[key]} is missing")
    return found


def read_values(text, names, source="ngspice output"):
    """The figures printed as 'name = number', each present and finite."""
    printed = {}
    for name, word in PRINTED.findall(text):
        printed[name.lower()] = word
    values = {}
    for name in names:
        if name.lower() not in printed:
            raise SystemExit(f"{source} has no value for {name}")
        try:
            value = float(printed[name.lower()])
        except ValueError:
            raise SystemExit(f"{source}: {name} reads {printed[name.lower()]}, not a number") from None
        if not math.isfinite(value):
            raise SystemExit(f"{source}: {name} reads {value}, not a finite number")
        values[name] = value
    return values


def read_table(path, columns):
    """The columns of a wrdata file, every value finite."""
    try:
        sweep, records = waveform.read_wrdata(path, columns)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    if not all(np.all(np.isfinite(record)) for record in [sweep, *records]):
        raise SystemExit(f"{path} holds a value that is not finite")
    return sweep, records


# Capacitances from the netlist

def subcircuit(text, name):
    """The element lines of one subcircuit, continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.split(" $")[0].strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    body = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise SystemExit(f"the netlist has no complete subcircuit {name}")


def mim_units(parameters):
    """Instance count, width and length (um) of one MIM device."""
    try:
        width = float(parameters["w"])
        length = float(parameters["l"])
        count = float(parameters.get("m", 1))
    except (KeyError, ValueError):
        raise SystemExit(f"a MIM device has no numeric w and l: {parameters}") from None
    return count, width, length


def integrator_capacitors(text, name, area, dw):
    """Per-side sampling and integrating capacitance of one integrator, with unit counts."""
    body = [line.split() for line in subcircuit(text, name)]
    found = {}
    for role, sides in CAPACITOR_NETS.items():
        totals = []
        for nets in sides:
            total, units = 0.0, 0.0
            for words in body:
                if len(words) < 4 or words[3].lower() != MIM:
                    continue
                if {words[1].lower(), words[2].lower()} != nets:
                    continue
                # The kit's mult scales only the mismatch of a MIM device, so m alone counts.
                parameters = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
                count, width, length = mim_units(parameters)
                total += count * area * (width + dw) * (length + dw)
                units += count
            totals.append((total, units))
        (side_a, units_a), (side_b, units_b) = totals
        if side_a <= 0 or side_b <= 0:
            raise SystemExit(f"{name} has no {role} MIM devices on {' and '.join(sorted(sides[0]))}")
        if abs(side_a - side_b) > 1e-6 * side_a:
            raise SystemExit(f"{name}: the {role} capacitors differ between the sides "
                             f"({side_a * 1e15:.2f} and {side_b * 1e15:.2f} fF)")
        found[role] = (side_a, units_a)
    return found


def mim_sizing(header):
    """Area capacitance (F/um2) and width offset (um) of the MIM devices at the header's corner."""
    if not Path(header).is_file():
        raise SystemExit(f"{header} is missing")
    text = Path(header).read_text()
    factor = re.search(r"(?im)^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)", text)
    included = re.search(r"(?im)^\.include\s+(\S*parameters_cap_\w+\.spice)", text)
    if not factor or not included:
        raise SystemExit(f"{header} names no capacitor parameters or corner factor")
    path = Path(included.group(1))
    if not path.is_absolute():
        path = Path(header).parent / path
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    parameters = path.read_text()
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"(?im)^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*"
                          r"([-+0-9.eE]+)\s*\}", parameters)
        if not found:
            raise SystemExit(f"{path} has no {name}")
        values.append(float(found.group(1)) + float(factor.group(1)) * float(found.group(2)))
    area, dw = values
    return area, dw * 1e6


def capacitances(netlist, header):
    """cs1_f, ci1_f, cs2_f and ci2_f from the MIM devices of the netlist, per side."""
    area, dw = mim_sizing(header)
    if not Path(netlist).is_file():
        raise SystemExit(f"{netlist} is missing")
    text = Path(netlist).read_text()
    first = integrator_capacitors(text, "integrator1", area, dw)
    second = integrator_capacitors(text, "integrator2", area, dw)
    extracted = re.search(r"(?im)^\*\s*integrator1,\s*extracted", text)
    units = "{:g} and {:g} units a side"
    return {
        "cs1_f": first["sampling"][0],
        "ci1_f": first["integrating"][0],
        "cs2_f": second["sampling"][0],
        "ci2_f": second["integrating"][0],
        "capacitor_source": (f"integrator1 {'extracted' if extracted else 'schematic'}, "
                             + units.format(first["sampling"][1], first["integrating"][1])
                             + "; integrator2 schematic, "
                             + units.format(second["sampling"][1], second["integrating"][1])),
    }


# Decks and runs

def preamble(title, kit, cells=()):
    """Title, the corner's header and netlist, and the bench references."""
    text = kit["netlist"].read_text()
    for cell in cells:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            raise SystemExit(f"{kit['netlist']} holds no {cell}; list it in the bench's cell list")
    return f"""* {title}
.include {kit['header']}
.include {kit['netlist']}
.param vcm={{vdd/2}}

* supplies and bench references
vdd vdd 0 {{vdd}}
vrefp refp_s 0 {{vcm+0.3}}
rrefp refp_s vrefp 20
crefp vrefp 0 100p
vrefn refn_s 0 {{vcm-0.3}}
rrefn refn_s vrefn 20
crefn vrefn 0 100p
vcm cm_s 0 {{vcm}}
rcm cm_s vcm 20
ccm vcm 0 100p
"""


def phase_levels(phases, active):
    """Port list of phase lines, each tied to the shared high or low node."""
    return " ".join("high" if phase in active else "low" for phase in phases)


def staircase(points, scale=1.0, offset=0.0, edge=0.1e-9):
    """PWL text for levels given as (time, level), each change taking one edge."""
    words = []
    for index, (time, level) in enumerate(points):
        value = offset + scale * level
        if index:
            words.append(f"{time:.5g} {previous:.6g}")
            time += edge
        words.append(f"{time:.5g} {value:.6g}")
        previous = value
    return "pwl(" + " ".join(words) + ")"


def simulate(folder, name, deck):
    """Run one deck in ngspice and return its output, failing on any error or fallback."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    print(f"simulating {path}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("ngspice is not installed") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = done.stdout + done.stderr
    log.write_text(output)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    cpu_seconds[name] = cpu_seconds.get(name, 0.0) + cpu
    print(f"{name}: {cpu:.1f} s of CPU", flush=True)
    if done.returncode != 0 or FAILED.search(output):
        raise SystemExit(f"ngspice failed on {path}; see {log}")
    if FALLBACK.search(output):
        raise SystemExit(f"an operating point in {path} converged only by ngspice's transient fallback; see {log}")
    return done.stdout


def check_bias(folder, currents, where):
    """Fail where a bias line carries less than a microampere."""
    for name, record in currents.items():
        least = float(np.min(np.abs(record)))
        if least < LEAST_BIAS_A:
            raise SystemExit(f"{where}: the bias line {name} carries {least * 1e6:.3f} uA, "
                             "so the bias core is off; see " + str(folder))


# Static transfers of both OTAs

def transfer_plan():
    """Output targets held one slot each after the wake, and the time each slot ends.

    The targets run one grid step past each end of the output grid and lie 0.5% beyond their
    grid points, because an OTA in unity feedback falls short of its target by the input it
    needs and by its offset. The grid is then read by interpolation.
    """
    span = TRANSFER_OUT_V + TRANSFER_GRID_V
    targets = 1.005 * np.round(np.arange(-span, span + 1e-9, TRANSFER_GRID_V), 9)
    starts = TRANSFER_WAKE + np.arange(targets.size) * TRANSFER_SLOT
    ends = starts + TRANSFER_SLOT - 2e-9

    # the first target is a long way from zero, so it is set in the second half of the wake
    starts[0] = 0.75 * TRANSFER_WAKE
    return targets, starts, ends


def wake_fixture(wake):
    """Enable from power-down, reset released at half the wake, phase levels and a shorted input."""
    return f"""* enable after 20 ns of power-down, reset released at half the wake
ven en_s 0 pwl(0 0 20n 0 21n {{vdd}})
ren en_s en 1k
vrst rst_s 0 pwl(0 {{vdd}} {wake / 2:.4g} {{vdd}} {wake / 2 + 1e-9:.4g} 0)
rrst rst_s rst 1k

* integration phase: p2 and p2d_p high, every p1 phase low
vhigh high_s 0 {{vdd}}
rhigh high_s high 100
vlow low_s 0 0
rlow low_s low 100
rinp inp vcm 100
rinn inn vcm 100
"""


def transfer_deck(kit):
    """Both integrators in the integration phase, each OTA in unity feedback with an added target."""
    first = phase_levels(INTEGRATOR1_PHASES[:-1], INTEGRATION_PHASE)
    second = phase_levels(INTEGRATOR2_PHASES[:-1], INTEGRATION_PHASE)
    targets, starts, ends = transfer_plan()
    target = staircase([(0.0, 0.0)] + list(zip(starts, targets)), edge=1e-9)
    return preamble("OTA static transfers inside the integrators", kit) + f"""
* The transfers come from a transient that wakes the blocks and then holds each output target
* for {TRANSFER_SLOT * 1e9:.0f} ns. A DC sweep needs gmin stepping at every point, and at ss_cold some
* mismatch samples left points to ngspice's transient fallback. Even the powered-down operating
* point fell back in some samples, so the transient starts from zero volts (uic) instead.

{wake_fixture(TRANSFER_WAKE)}
* bias with ammeters, trim reference and trim DAC at code 32 on the folding nodes
xbias vdd 0 en ib1 ib2 ibr bg bias
vib1 ib1 ib1m 0
vib2 ib2 ib2m 0
xtrimref vdd 0 en vrefp vrefn ibr iref trimref
xtrimdac vdd 0 en iref high low low low low low foldp foldn trimdac

* both integrators as sdm_core wires them
xint1 vdd 0 en inp inn vcm vrefp vrefn {first} rst
+ u1p u1n u1p u1n cm1 cm1 foldp foldn ib1m integrator1
xint2 vdd 0 en u1p u1n vcm vrefp vrefn {second} rst
+ u2p u2n u2p u2n cm2 cm2 ib2m integrator2

* Servo each summing node to its sampling level plus its own output's excursion from VCM, and
* split the target between the two sides. Each OTA is then in unity feedback, its output
* difference follows the target, and its input difference is what holds that output.
vtarget target 0 {target}
bsum1b sum1b_s 0 v = v(vrefp) + v(u1n) - v(vcm) + v(target)/2
bsum1a sum1a_s 0 v = v(vrefp) + v(u1p) - v(vcm) - v(target)/2
rsum1b sum1b_s xint1.sumb 10k
rsum1a sum1a_s xint1.suma 10k
bsum2b sum2b_s 0 v = v(vrefp) + v(u2n) - v(vcm) + v(target)/2
bsum2a sum2a_s 0 v = v(vrefp) + v(u2p) - v(vcm) - v(target)/2
rsum2b sum2b_s xint2.sumb 10k
rsum2a sum2a_s xint2.suma 10k

.option klu
.control
set num_threads=1
save u1p u1n u2p u2n xint1.suma xint1.sumb xint2.suma xint2.sumb vib1#branch vib2#branch
tran 2n {ends[-1] + 2e-9:.5g} uic

* each OTA's INP is its integrator's SUMB and its INN is SUMA
let out1 = v(u1p) - v(u1n)
let in1 = v(xint1.sumb) - v(xint1.suma)
let out2 = v(u2p) - v(u2n)
let in2 = v(xint2.sumb) - v(xint2.suma)
let bias1 = i(vib1)
let bias2 = i(vib2)
set wr_singlescale
wrdata transfer.txt out1 in1 out2 in2 bias1 bias2
.endc
.end
"""


def one_transfer(time, output, vin, name):
    """The input that holds each output of the grid, with the input at zero output taken off."""
    _, _, ends = transfer_plan()
    reached = np.interp(ends, time, output)
    needed = np.interp(ends, time, vin)
    drift = np.abs(needed - np.interp(ends - TRANSFER_LOOKBACK, time, vin))

    # Keep the points about zero output over which the OTA keeps its gain and settles.
    gains = np.diff(reached) / np.diff(needed)
    settled = drift <= TRANSFER_DRIFT_V
    middle = int(np.argmin(np.abs(reached)))
    low, high = middle, middle
    while low > 0 and gains[low - 1] > TRANSFER_LEAST_GAIN and settled[low - 1]:
        low -= 1
    while high < reached.size - 1 and gains[high] > TRANSFER_LEAST_GAIN and settled[high + 1]:
        high += 1
    reached, needed, drift = reached[low:high + 1], needed[low:high + 1], drift[low:high + 1]
    if drift.max() > TRANSFER_DRIFT_V:
        raise SystemExit(f"transfer: the input of {name} still moves by {drift.max() * 1e6:.2f} uV "
                         f"at the end of the {reached[drift.argmax()]:.3f} V slot")
    grid = np.round(np.arange(-TRANSFER_OUT_V, TRANSFER_OUT_V + 1e-9, TRANSFER_GRID_V), 9) + 0.0
    grid = grid[(grid >= reached[0]) & (grid <= reached[-1])]
    # An OTA that holds its gain over less than the swing is a result, not a failure: the model
    # clips the integrator at the table's ends. Less than +-0.3 V leaves too little to model.
    if not (grid[0] <= -TRANSFER_LEAST_SPAN_V and grid[-1] >= TRANSFER_LEAST_SPAN_V):
        raise SystemExit(f"{name} holds its gain only from {reached[0]:.3f} to {reached[-1]:.3f} V, "
                         f"{grid.size} points of the output grid")
    inputs = np.interp(grid, reached, needed)
    centre = float(np.interp(0.0, reached, needed))
    inputs -= centre
    print(f"{name}: input at zero output {centre * 1e3:.4f} mV, outputs {grid[0]:.3f} to {grid[-1]:.3f} V, "
          f"gain to the ends {grid[0] / inputs[0]:.0f} and {grid[-1] / inputs[-1]:.0f}, "
          f"largest drift {drift.max() * 1e6:.3f} uV")
    return list(map(float, grid)), list(map(float, inputs))


def transfer(folder, kit):
    simulate(folder, "transfer", transfer_deck(kit))
    time, (out1, in1, out2, in2, bias1, bias2) = read_table(folder / "transfer.txt", 6)
    _, _, ends = transfer_plan()
    if time[-1] < ends[-1]:
        raise SystemExit(f"transfer: the transient stops at {time[-1] * 1e6:.3f} us, before the last target")
    awake = time > TRANSFER_WAKE
    check_bias(folder, {"IB_OTA1": bias1[awake], "IB_OTA2": bias2[awake]}, "transfer")
    ota1_vout, ota1_vin = one_transfer(time, out1, in1, "OTA1")
    ota2_vout, ota2_vin = one_transfer(time, out2, in2, "OTA2")
    return {"ota1_vout": ota1_vout, "ota1_vin": ota1_vin, "ota2_vout": ota2_vout, "ota2_vin": ota2_vin}


# Settling of both integrators over the step size

def settle_plan(steps):
    """Clock, input and decision waveforms with one long integration phase per step.

    Each step is a differential input and a decision bit. Times are in seconds, the clock and
    decision in logic levels.
    """
    edge = 0.1e-9
    clock = [(0.0, 0)]
    inputs, decisions, longs = [], [], []
    time = 2.5e-9

    def phase(level, length):
        nonlocal time
        clock.extend([(time, 1 - level), (time + edge, level)])
        time += length

    # three cycles in reset from the operating point
    for _ in range(3):
        phase(1, 5e-9)
        phase(0, 5e-9)
    release = time + 2.5e-9

    # Each step's input and decision change early in the p1 that samples it, the decision
    # 1.5 ns after p1 rises as the comparator's would.
    for index, (vin, decision) in enumerate(steps):
        inputs.append((time + 0.2e-9 if index else 0.0, vin))
        decisions.append((time + 1.5e-9 if index else 0.0, decision))
        longs.append(time + 5e-9)
        phase(1, 5e-9)
        phase(0, SETTLE_LONG_P2)
    phase(1, 1e-9)
    return clock, inputs, decisions, release, longs, time


def settle_table(sizes, errors):
    """Error against step size, sizes rising; steps closer than SETTLE_MERGE_V are averaged."""
    groups = []
    for index in np.argsort(sizes):
        if groups and sizes[index] - sizes[groups[-1][0]] <= SETTLE_MERGE_V:
            groups[-1].append(index)
        else:
            groups.append([index])
    table_sizes = [float(np.mean([sizes[item] for item in group])) for group in groups]
    table_errors = [float(np.mean([errors[item] for item in group])) for group in groups]
    if len(table_sizes) < 2:
        raise SystemExit("settle: fewer than two step sizes")
    return table_sizes, table_errors


def settle_deck(kit, steps):
    clock, inputs, decisions, release, _, stop = settle_plan(steps)
    clock_text = "pwl(" + " ".join(f"{time:.5g} {level * kit['vdd']:.4g}" for time, level in clock) + ")"
    return preamble("Integrator settling over the step size", kit, ["clockgen"]) + f"""
* Start in p2 with EN high and the integrators in reset, run three cycles, release the reset
* in the next p1, then give each step one long integration phase
vclk clk_s 0 {clock_text}
rclk clk_s clk 100
ven en_s 0 {{vdd}}
ren en_s en 1k
vrst rst_s 0 pwl(0 {{vdd}} {release:.5g} {{vdd}} {release + 0.1e-9:.5g} 0)
rrst rst_s rst 1k
vcal cal 0 0
vhigh high_s 0 {{vdd}}
rhigh high_s high 1k

* input and decision of each step
vd d_s 0 {staircase(decisions, scale=kit['vdd'])}
rd d_s d 1k
vinp inp_s 0 {staircase(inputs, scale=0.5, offset=kit['vdd'] / 2)}
rinp inp_s inp 100
vinn inn_s 0 {staircase(inputs, scale=-0.5, offset=kit['vdd'] / 2)}
rinn inn_s inn 100

* integrator 1 in its place, loaded by integrator 2 and the comparator, an ammeter in its bias line
xbias vdd 0 en ib1 ib2 ibr bg bias
vib1 ib1 ib1m 0
xtrimref vdd 0 en vrefp vrefn ibr iref trimref
xtrimdac vdd 0 en iref high 0 0 0 0 0 foldp foldn trimdac
xclock vdd 0 clk d cal p1 p1b p2 p2b p1d p1db p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb clkd clockgen
xint1 vdd 0 en inp inn vcm vrefp vrefn p1 p1b p2 p2b p1din p1dinb p1dcal p1dcalb p2dp p2dpb p2dn p2dnb rst
+ u1p u1n u1p u1n cm1 cm1 foldp foldn ib1m integrator1
xint2 vdd 0 en u1p u1n vcm vrefp vrefn p1 p1b p2 p2b p1d p1db p2dp p2dpb p2dn p2dnb rst
+ u2p u2n u2p u2n cm2 cm2 ib2 integrator2
xcomp vdd 0 u2p u2n p1 dq dqb comparator

* Operating point aids, as in the int1_settle testbench
* The constant-gm core also has a zero-current solution, so its nodes and the phase lines
* start from their working levels. The comparator's SR latch is held for the operating point,
* and a gmin of 1e-10 lets the logic's floating nodes converge at -40 C.
.nodeset v(xbias.vn)=0.62 v(xbias.vp)=0.5 v(ib1)=0.7 v(ib2)=0.7 v(ibr)=0.75
.nodeset v(p1)=0 v(p1b)={{vdd}} v(p2)={{vdd}} v(p2b)=0 v(p1d)=0 v(p1db)={{vdd}} v(p1din)=0 v(p1dinb)={{vdd}}
+ v(p1dcal)=0 v(p1dcalb)={{vdd}}
.ic v(xcomp.q)=0 v(xcomp.qb)={{vdd}}
.option gmin=1e-10

.control
set num_threads=1
save v(p2) v(u1p) v(u1n) v(u2p) v(u2n) i(vib1)
tran 50p {stop:.4g}
let out1 = v(u1p) - v(u1n)
let out2 = v(u2p) - v(u2n)
let bias1 = i(vib1)
set wr_singlescale
wrdata settle.txt v(p2) out1 out2 bias1
.endc
.end
"""


def settle(folder, kit, capacitors):
    """Each integrator's error at the end of a normal integration phase, against its step size.

    The end of a normal phase is when the top plates open and the comparator takes the held
    second-stage output, so the error read there is the one the next decision sees.
    """
    steps = SETTLE_STEPS
    _, _, _, release, longs, _ = settle_plan(steps)
    simulate(folder, "settle", settle_deck(kit, steps))
    time, (p2, out1, out2, bias1) = read_table(folder / "settle.txt", 4)
    check_bias(folder, {"IB_OTA1": bias1[:1]}, "settle")
    half = kit["vdd"] / 2
    rises = waveform.rising_edges(time, p2, half)
    falls = waveform.rising_edges(time, -p2, -half)

    # normal integration phase length, from the reset cycles
    normal = [fall - rise for rise in rises for fall in falls if 2e-9 < fall - rise < 6e-9 and rise < release]
    if not normal:
        raise SystemExit("settle: no normal integration phase before the reset release")
    length = float(np.median(normal))
    ratios = (capacitors["cs1_f"] / capacitors["ci1_f"], capacitors["cs2_f"] / capacitors["ci2_f"])
    sizes, errors = ([], []), ([], [])
    for (vin, decision), nominal in zip(steps, longs):
        rise = rises[np.argmin(np.abs(rises - nominal))]
        later = falls[falls > rise]
        if abs(rise - nominal) > 2.5e-9 or later.size == 0:
            raise SystemExit(f"settle: no long integration phase near {nominal * 1e9:.1f} ns")
        feedback = density.FULL_SCALE_V if decision else -density.FULL_SCALE_V

        # The second stage's input is the first stage's output as it sampled it in p1.
        held_input = np.interp(rise - 0.2e-9, time, out1)
        for stage, (out, step_in) in enumerate(((out1, vin - feedback), (out2, held_input - feedback))):
            # The settled value is read 1 ns before the long phase ends, clear of the kick that
            # the clock edges give the output as p2 falls. The start only sets the direction.
            start = np.interp(rise - 0.2e-9, time, out)
            at_end = np.interp(rise + length, time, out)
            final = np.interp(later[0] - 1e-9, time, out)
            ideal = ratios[stage] * abs(step_in)
            direction = np.sign(final - start)
            error = (final - at_end) * direction / ideal
            print(f"stage {stage + 1}, input {step_in:+.3f} V: ideal step {ideal:.4f} V, "
                  f"settled {final - start:+.4f} V, error {error * 100:.4f}% at p2 falling ({length * 1e9:.2f} ns)")
            if abs(final - start) < 0.5 * ideal:
                raise SystemExit(f"settle: a {ideal:.3f} V step of stage {stage + 1} moved its output "
                                 f"by {final - start:.4f} V only")
            sizes[stage].append(float(ideal))
            errors[stage].append(float(error))
    values = {}
    for stage in range(2):
        table_sizes, table_errors = settle_table(sizes[stage], errors[stage])
        values[f"settle{stage + 1}_out_step_v"] = table_sizes
        values[f"settle{stage + 1}_error"] = table_errors
    return values


# Trim table at every code

def trim_plan():
    """Bit waveforms stepping the code from 0 to 63 after the wake, and the time each code's slot ends."""
    bits = {}
    for bit in range(6):
        points = [(0.0, 0)]
        for code in range(1, 64):
            level = (code >> bit) & 1
            if level != points[-1][1]:
                points.append((TRIM_WAKE + code * TRIM_SLOT, level))
        bits[bit] = points
    ends = TRIM_WAKE + (np.arange(64) + 1) * TRIM_SLOT - 2e-9
    return bits, ends


def trim_deck(kit):
    first = phase_levels(INTEGRATOR1_PHASES[:-1], INTEGRATION_PHASE)
    bit_waves, ends = trim_plan()
    bits = "\n".join(f"vt{bit} t{bit}_s 0 {staircase(bit_waves[bit], scale=kit['vdd'], edge=1e-9)}\n"
                     f"rt{bit} t{bit}_s trim{bit} 1k" for bit in range(5, -1, -1))
    return preamble("Trim offset at every code on the bias, integrator 1 and the trim blocks", kit) + f"""
* The offsets come from a transient that wakes the blocks and then holds each code for
* {TRIM_SLOT * 1e9:.0f} ns. An operating point per code needs gmin stepping, and at ss_cold some
* mismatch samples left codes to ngspice's transient fallback.

{wake_fixture(TRIM_WAKE)}
* codes 0 to 63, code 0 through the wake, each bit through 1 kohm
{bits}

* bias with an ammeter, the OTA2 line into a diode, trim reference and trim DAC
xbias vdd 0 en ib1 ib2 ibr bg bias
vib1 ib1 ib1m 0
xdiode2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtrimref vdd 0 en vrefp vrefn ibr iref trimref
xtrimdac vdd 0 en iref trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn trimdac
xint1 vdd 0 en inp inn vcm vrefp vrefn {first} rst
+ u1p u1n u1p u1n cm1 cm1 foldp foldn ib1m integrator1

* Servo each summing node to VREFP plus its output's excursion from VCM, as the trim testbench
* does. OTA1 is then in unity feedback with its inputs near VREFP, and the output difference is
* its input-referred offset with the trim current.
esrvp srvp vrefp u1p vcm 1
esrvn srvn vrefp u1n vcm 1
rsrvp srvp xint1.suma 10k
rsrvn srvn xint1.sumb 10k

.option klu
.control
set num_threads=1
save u1p u1n vib1#branch
tran 2n {ends[-1] + 2e-9:.5g}
let offset = v(u1p) - v(u1n)
let bias1 = i(vib1)
set wr_singlescale
wrdata trim.txt offset bias1
.endc
.end
"""


def trim(folder, kit):
    simulate(folder, "trim", trim_deck(kit))
    time, (offset, bias1) = read_table(folder / "trim.txt", 2)
    _, ends = trim_plan()
    if time[-1] < ends[-1]:
        raise SystemExit(f"trim: the transient stops at {time[-1] * 1e6:.3f} us, before the last code")
    check_bias(folder, {"IB_OTA1": bias1[time > TRIM_WAKE]}, "trim")

    # Take each code at the end of its slot, and fail where it still moves.
    values = np.interp(ends, time, offset)
    drift = np.abs(values - np.interp(ends - TRIM_LOOKBACK, time, offset))
    print(f"trim: largest drift over the last {TRIM_LOOKBACK * 1e9:.0f} ns of a slot {drift.max() * 1e6:.3f} uV "
          f"(code {drift.argmax()})")
    if drift.max() > TRIM_DRIFT_V:
        raise SystemExit(f"trim: code {drift.argmax()} still moves by {drift.max() * 1e6:.2f} uV at the end of its slot")
    step_mv = (values[0] - values[63]) / 63 * 1e3
    print(f"trim: code 0 {values[0] * 1e3:.4f} mV, 63 {values[63] * 1e3:.4f} mV, mean step {step_mv:.4f} mV")
    print("trim offsets (mV) at codes 0 1 2 4 8 16 31 32 63: "
          + " ".join(f"{values[code] * 1e3:.4f}" for code in (0, 1, 2, 4, 8, 16, 31, 32, 63)))
    if not values[0] > values[63]:
        raise SystemExit("trim: the offset does not fall from code 0 to code 63")
    return {"trim_offset_v": list(map(float, values))}


# Comparator offset and hysteresis

def comparator_deck(kit):
    half = kit["vdd"] / 2
    return preamble("Comparator offset and hysteresis", kit, ["comparator"]) + f"""vaux aux 0 {{vdd}}

* bench clock, 100 MHz, 100 ps edges through 100 ohm
vclk clk_s 0 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
rclk clk_s clk 100

* The first decision is forced by 50 mV of either sign, and the trial level follows in the
* reset phase, so the second decision starts from the state the first one left.
vfirst first 0 pwl(0 1 7n 1 7.1n 0)
vsign sign 0 0.05
vtrial trial 0 0
bdiff diff 0 v = v(first)*v(sign) + (1 - v(first))*v(trial)
einp inp_s vcm diff 0 0.5
einn inn_s vcm diff 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k

xdut vdd 0 inp inn clk d db comparator

* output loads as in the comparator testbench, about 30 fF each
.subckt comparator_bench_gate a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comparator_bench_gate
xld1 d aux 0 comparator_bench_gate
xld2 d aux 0 comparator_bench_gate
xld3 d aux 0 comparator_bench_gate
xld4 d aux 0 comparator_bench_gate
xldb1 db aux 0 comparator_bench_gate
xldb2 db aux 0 comparator_bench_gate
xldb3 db aux 0 comparator_bench_gate
xldb4 db aux 0 comparator_bench_gate
cwd d 0 10f
cwdb db 0 10f

.control
set num_threads=1
save d

* Bisect the level at which the second decision turns, after a high and after a low first decision.
* A decision is read 4 ns after the second clock edge, and a measure that did not run stops the search.
foreach first 0.05 -0.05
  alter vsign dc = $first
  set low = -{COMPARATOR_RANGE_V}
  set high = {COMPARATOR_RANGE_V}
  repeat {COMPARATOR_TRIALS}
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vtrial dc = $middle
    tran 50p 15n
    let decision = -1
    meas tran decision find v(d) at=14.5n
    if decision < -0.5
      echo "error: no decision read at trial level $middle"
      quit 1
    end
    if decision > {half}
      set high = "$middle"
    else
      set low = "$middle"
    end
    destroy all
  end
  let threshold = ($low + $high) / 2
  if $first > 0
    let after_high = threshold
    set after_high = "$&after_high"
  else
    let after_low = threshold
    set after_low = "$&after_low"
  end
end
let threshold_after_high = $after_high
let threshold_after_low = $after_low
print threshold_after_high threshold_after_low
.endc
.end
"""


def comparator(folder, kit):
    output = simulate(folder, "comparator", comparator_deck(kit))
    values = read_values(output, ["threshold_after_high", "threshold_after_low"], "comparator")
    after_high, after_low = values["threshold_after_high"], values["threshold_after_low"]
    resolution = 2 * COMPARATOR_RANGE_V / 2 ** COMPARATOR_TRIALS
    for value in (after_high, after_low):
        if abs(value) > COMPARATOR_RANGE_V - 2 * resolution:
            raise SystemExit(f"comparator: a threshold of {value * 1e3:.2f} mV lies at the edge of the "
                             f"+-{COMPARATOR_RANGE_V * 1e3:.0f} mV search")
    # D is high above the threshold, so the offset is the input difference at which D turns.
    offset = (after_high + after_low) / 2
    hysteresis = after_low - after_high
    print(f"comparator: threshold {after_high * 1e3:.4f} mV after a high decision, {after_low * 1e3:.4f} mV "
          f"after a low one, resolution {resolution * 1e6:.1f} uV")
    print(f"comparator: measured hysteresis {hysteresis * 1e6:.1f} uV")
    if abs(hysteresis) < 2 * resolution:
        hysteresis = 0.0
    return {"comparator_offset_v": offset, "comparator_hysteresis_v": hysteresis}


# Noise held on the capacitors in each phase

def noise_deck(kit):
    sources = []
    for phase in INTEGRATOR1_PHASES:
        level = "{vdd}" if phase in SAMPLING_PHASE else "0"
        sources.append(f"vph_{phase} {phase}_s 0 {level}\nrph_{phase} {phase}_s {phase} 100 noisy=0")
    ports = " ".join(INTEGRATOR1_PHASES)
    to_integration = "\n".join(
        f"alter vph_{phase} dc = {kit['vdd'] if phase in INTEGRATION_PHASE else 0}" for phase in INTEGRATOR1_PHASES)
    return preamble("Noise held on the first integrator's capacitors", kit) + f"""ven en_s 0 {{vdd}}
ren en_s en 1k noisy=0

* Phase lines held by DC levels through 100 ohm, first in the sampling phase. The bench's
* resistors are noiseless, so only the IP's devices make noise.
{chr(10).join(sources)}

* input at VCM through the source resistance
vinp inp_s 0 {{vcm}} ac 1
rinp inp_s inp 100 noisy=0
vinn inn_s 0 {{vcm}}
rinn inn_s inn 100 noisy=0

* bias, trim reference and trim DAC at code 32 on the folding nodes
xbias vdd 0 en ib1 ib2 ibr bg bias
xdiode2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtrimref vdd 0 en vrefp vrefn ibr iref trimref
vt5 t5_s 0 {{vdd}}
rt5 t5_s t5 1k noisy=0
vt0 t0_s 0 0
rt0 t0_s t0 1k noisy=0
xtrimdac vdd 0 en iref t5 t0 t0 t0 t0 t0 foldp foldn trimdac
xint1 vdd 0 en inp inn vcm vrefp vrefn {ports}
+ u1p u1n u1p u1n cm1 cm1 foldp foldn ib1 integrator1

* next stage: the open input switches of integrator 2 and 15 fF of wire
xsw2np u1p low vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2pp u1p high vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2nn u1n low vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw2pn u1n high vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcwp u1p 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
xcwn u1n 0 sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74
vhigh high_s 0 {{vdd}}
rhigh high_s high 100 noisy=0
vlow low_s 0 0
rlow low_s low 100 noisy=0

* The summing nodes have no DC path. Each is servoed through a noiseless 1 Gohm to VREFP plus
* its own side's output excursion, which acts only below 1 kHz.
bservop servop 0 v = v(vrefp) + v(u1p) - v(vcm)
bservon servon 0 v = v(vrefp) + v(u1n) - v(vcm)
rservop servop xint1.suma 1g noisy=0
rservon servon xint1.sumb 1g noisy=0

* voltage across Cs1 and the charge on Ci1 over Ci1, both differential
bsampled sampled 0 v = v(xint1.topa) - v(xint1.bota) - v(xint1.topb) + v(xint1.botb)
bheld held 0 v = v(u1p) - v(xint1.suma) - v(u1n) + v(xint1.sumb)

.control
set num_threads=1
noise v(sampled) vinp dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]}
let sampled_rms = onoise_total
set sampled_rms = "$&sampled_rms"
{to_integration}
noise v(held) vinp dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]}
let held_rms = onoise_total
let sampled_rms = $sampled_rms
print sampled_rms held_rms
.endc
.end
"""


def noise(folder, kit, capacitors):
    output = simulate(folder, "noise", noise_deck(kit))
    values = read_values(output, ["sampled_rms", "held_rms"], "noise")
    kelvin = kit["temp"] + 273.15
    expected = math.sqrt(2 * BOLTZMANN * kelvin / capacitors["cs1_f"])
    sampled = values["sampled_rms"]
    held = values["held_rms"] * capacitors["ci1_f"] / capacitors["cs1_f"]
    print(f"noise: sampling phase {sampled * 1e6:.1f} uV rms across Cs1 (kT/C of both sides {expected * 1e6:.1f} uV), "
          f"integration phase {values['held_rms'] * 1e6:.1f} uV rms held on Ci1, {held * 1e6:.1f} uV at the input")
    if not 0.5 * expected < sampled < 3 * expected:
        raise SystemExit(f"noise: {sampled * 1e6:.1f} uV sampled is far from kT/C ({expected * 1e6:.1f} uV)")
    return {"noise_p1_v": sampled, "noise_p2_v": held, "noise_note": "estimate from .noise"}


# Wake from power-down

def wake_deck(kit):
    first = phase_levels(INTEGRATOR1_PHASES, (SAMPLING_PHASE | {"p1dinb", "p1dcal", "rst"}) - {"p1din", "p1dcalb"})
    second = phase_levels(INTEGRATOR2_PHASES, SAMPLING_PHASE | {"rst"})
    return preamble("Wake of the bias and both OTAs from power-down", kit) + f"""
* enable after 20 ns of power-down
ven en_s 0 pwl(0 0 20n 0 21n {{vdd}})
ren en_s en 1k

* clock held in p1 with CAL and RST high, the integrators in reset
vhigh high_s 0 {{vdd}}
rhigh high_s high 100
vlow low_s 0 0
rlow low_s low 100
rinp inp vcm 100
rinn inn vcm 100

* bias with ammeters, trim reference and trim DAC at code 32
xbias vdd 0 en ib1 ib2 ibr bg bias
vib1 ib1 ib1m 0
vib2 ib2 ib2m 0
vibr ibr ibrm 0
xtrimref vdd 0 en vrefp vrefn ibrm iref trimref
xtrimdac vdd 0 en iref high low low low low low foldp foldn trimdac
xint1 vdd 0 en inp inn vcm vrefp vrefn {first}
+ u1p u1n u1p u1n cm1 cm1 foldp foldn ib1m integrator1
xint2 vdd 0 en u1p u1n vcm vrefp vrefn {second}
+ u2p u2n u2p u2n cm2 cm2 ib2m integrator2

.control
set num_threads=1
save i(vib1) i(vib2) i(vibr) v(u1p) v(u1n) v(u2p) v(u2n)
tran 1n {WAKE_STOP:.4g}
linearize i(vib1) i(vib2) i(vibr) v(u1p) v(u1n) v(u2p) v(u2n)
set wr_singlescale
wrdata wake.txt i(vib1) i(vib2) i(vibr) v(u1p) v(u1n) v(u2p) v(u2n)
.endc
.end
"""


def wake(folder, kit):
    simulate(folder, "wake", wake_deck(kit))
    time, records = read_table(folder / "wake.txt", 7)
    samples = np.arange(WAKE_ENABLE, time[-1], WAKE_SAMPLE)
    names = ["IB_OTA1", "IB_OTA2", "IB_REF", "U1P", "U1N", "U2P", "U2N"]
    sampled = [np.interp(samples, time, record) for record in records]
    check_bias(folder, {name: record[-10:] for name, record in zip(names[:3], sampled)}, "wake")
    times = []
    for name, record in zip(names, sampled):
        try:
            moment = settling.settle_time(samples, record, 0.01)
        except ValueError as error:
            raise SystemExit(f"wake: {name} {error}") from None
        times.append(moment - WAKE_ENABLE)
        print(f"wake: {name} within 1% from {(moment - WAKE_ENABLE) * 1e6:.3f} us")
    return {"wake_s": float(max(times))}


# Entry points

def measure(folder, parts):
    """Run the block benches of the named parts in folder and return their figures."""
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise SystemExit(f"unknown parts {', '.join(sorted(unknown))}; the parts are {', '.join(PARTS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = environment()
    print(f"model parameters at {kit['corner']}" + (f", mismatch seed {kit['seed']}" if kit["seed"] else ""))
    capacitors = capacitances(kit["netlist"], kit["header"])
    print(f"capacitors: {capacitors['capacitor_source']}")
    values = dict(capacitors)
    benches = {
        "transfer": lambda: transfer(folder, kit),
        "settle": lambda: settle(folder, kit, capacitors),
        "trim": lambda: trim(folder, kit),
        "comparator": lambda: comparator(folder, kit),
        "noise": lambda: noise(folder, kit, capacitors),
        "wake": lambda: wake(folder, kit),
    }
    for part in PARTS:
        if part in parts:
            values.update(benches[part]())
    return values


def main():
    parts = set(sys.argv[1:])
    if not parts:
        raise SystemExit(f"usage: python3 -m sdm.model_params PART ... (parts: {', '.join(PARTS)})")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = measure(folder, parts)
    for name, value in values.items():
        if isinstance(value, list):
            print(f"{name}: " + " ".join(f"{item:.6g}" for item in value))
        elif isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name}: {value:.6g}")
    for name, seconds in cpu_seconds.items():
        print(f"cpu {name}: {seconds:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
