# Second-order delta-sigma modulator for SKY130

This IP is the receive converter of an ultrasonic flow and level sensor channel. It is a fully differential,
second-order, single-bit switched-capacitor delta-sigma modulator in SKY130, clocked at 100 MHz with an
oversampling ratio of 25, so its signal band is 2 MHz. The loop is the Boser-Wooley structure with two delaying
half-gain integrators, sampled on the bottom plate with delayed clock phases. Full scale is ±0.6 V differential
(VREFP - VREFN), with the common mode at VDD/2. At wake the input is shorted and a 6-bit current DAC in the first
OTA's folding nodes trims the offset before the bitstream is flagged valid.

```
 INP/INN -+-[in/cal sw]-> INTEGRATOR 1 --u1--> INTEGRATOR 2 --u2--> STRONGARM --> SR latch --> D -+--> DOUT
          |   (Cs1 250f, Ci1 500f, ^ FOLDP/N   (Cs2 100f, Ci2 200f) (evaluates in p1)             |
 VCM -----+    OTA1, CT CMFB)    |                                                               |
 VREFP/N ----- feedback: bottom plates of Cs1 and Cs2 to VREFP or VREFN in p2d, chosen by D <-----+
 VREFP/N --> TRIM REFERENCE (0.6 V across R_T) --> TRIM DAC (6 bit, into OTA1 folding nodes) <-- TRIM[5:0]
 CLK -----> CLOCK GENERATOR --> p1 p1d p2 and gated p1d_in/p1d_cal, p2d_p/p2d_n, CLKD
 EN ------> CONSTANT-GM BIAS (start-up, power-down) --> OTA1, OTA2, trim reference
```

The user guide, with the pins, operating conditions, the wake and calibration sequence and the curves, is
`doc/datasheet.rst`.

## Results

The figures below come from one `.ci/run` on a clean clone of commit 6884872 with an empty HOME (8 cores, 25.9
minutes), which ends SIGNOFF PASS for both configurations with every fault caught. integrator1 is simulated from
its extracted layout (capacitance only, parallel fingers merged), and every other block from its schematic with
junction areas and estimated wire loads. The model's figures take their parameters from block testbenches on the
same netlists at the same corner and sample. The worst value over the four corners (tt, ss_hot, ss_cold, ff_cold)
is given with its corner. The datasheet's results table and curves predate this run and were not redrawn.

| Row | Limit | Worst (corner) | Netlist | Status |
|---|---|---|---|---|
| `sndr`: SNDR in 2 MHz, -6 dBFS at 505 kHz, 2^16 points, after trim | at least 48 dB | 49.64 dB (ff_cold), up to 49.85 dB; the ideal loop on the same record gives 49.62 dB | model (noise an estimate from .noise) | met |
| `sndr_stretch` | at least 52 dB | 49.64 dB (ff_cold) | model | missed, gates nothing |
| `enable_to_ready` | at most 20 us | 17.65 us (every corner) | model with the controller RTL | met |
| `offset_trimmed`, 8 samples at every corner | at most 1 mV | 0.44 mV (ss_cold, sample 8) | model with the controller RTL | met |
| `offset_untrimmed` (reported), 8 samples at every corner | | up to 5.90 mV | model | reported |
| `density_agreement`: model against transistors | at most 1% FS | 0.61% FS (ff_cold, -0.3 V) | model, extracted integrator1 | met |
| `tone_typical`: SNDR in 2 MHz, -6 dBFS tone, 1024 cycles | at least 45 dB | 52.4 dB (tt) | extracted integrator1 | met |
| `power` at 1.8 V, 27 C | at most 9 mW | 4.46 mW (tt) | extracted integrator1 | met |
| `powerdown_current` at 105 C, clock held low and high | at most 5 uA | 0.29 uA (ff_cold), analog transistors only | extracted integrator1 | met |
| `dc_transfer`: sinc2 density against the ideal transfer | at most 2% FS | 0.66% FS (ff_cold, +0.25 V) | extracted integrator1 | met |
| `int1_settling`: error 4 ns into the integration phase, worse of the step from reset and the step to the swing edge | at most 1% | 0.77% (ss_hot), 0.60% at ss_cold | extracted | met |
| `int1_settling_mismatch` (project), 8 samples at ss_cold and ss_hot | at most 1% | 0.80% (ss_hot, sample 2) | extracted | met |
| `int2_settling` (project): error 4 ns into p2, steps up to 0.71 V | at most 2% | 0.83% (ss_cold) | schematic integrator2, extracted integrator1 | met |
| `int2_settling_decision` (project): error at the comparator's decision | at most 2% | 1.45% (ss_cold) | schematic integrator2, extracted integrator1 | met |
| `ota1_phase_margin`, `ota2_phase_margin` | at least 60 deg | 70.4 deg (ff_cold), 68.2 deg (ff_cold) | extracted, schematic | met |
| `ota1_cm_phase_margin`, `ota2_cm_phase_margin` | at least 45 deg | 97.5 and 86.8 deg (ff_cold) | extracted, schematic | met |
| `trim_range`: signed span from the centre, of OTA1's offset in DC unity feedback | at least 24 mV | 30.8 mV (ff_cold) | extracted integrator1 | met |
| `trim_reference_phase_margin` | at least 45 deg | 84.2 deg (ss_cold) | schematic | met |
| `wake_settling`: bias currents and OTA outputs to 1% | at most 1 us | 0.76 us (ss_cold) | extracted integrator1 | met |
| `bias_startup`: core current 1 us after enable | at least 1 uA | 7.5 uA (ss_cold) | schematic | met |
| `bias_restart_*` (project): core current, settling and bias good after a 10 us VDD ramp and a 1 us dip to 1.3 V | at least 1 uA, at most 1 us, at most 1 us | 7.5 uA (ss_cold); 0.20 us (ramp, ss_hot) and 0.44 us (dip, ss_cold); bias good high before VDD is back | extracted integrator1 | met |
| `trim_sign` (project): density change from code 0 to 63 | at least 48 mV | 84.8 mV (tt) | extracted integrator1 | met |
| `trim_step` (project): OTA1's offset step in DC unity feedback | 0.85 to 1.15 mV | 0.98 mV (ff_cold) to 1.04 mV (ss_cold) | extracted integrator1 | met |
| `trim_bit_weights` (project) | at most 0.5 LSB | 0.26 LSB (ss_cold) | extracted integrator1 | met |
| `trim_range_mismatch` (project), 8 samples at tt and ss_cold | at least 24 mV | 29.3 mV (tt, sample 6) | extracted integrator1 | met |
| `trim_bit_weights_mismatch` (project), 8 samples | at most 0.5 LSB | 0.37 LSB (ss_cold, sample 4) | extracted integrator1 | met |
| `offset_untrimmed_core` (project): OTA1's offset in DC unity feedback at the centre code, 8 samples | at most 20 mV | 3.9 mV (ss_cold, sample 6) | extracted integrator1 | met |
| `ota1_gain_over_swing`, `ota2_gain_over_swing` (project) | at least 50 and 45 dB | 50.3 dB (ss_hot), 53.5 dB (ss_cold) | schematic OTAs | met |
| `ota1_cm_control`, `ota2_cm_control` (project) | at most 30 mV | 17.5 mV (ss_hot), 15.5 mV (ss_hot) | schematic OTAs | met |
| `ota1_cm_with_dac` (project), codes 0, 32, 63 | at most 20 mV | 17.0 mV (ss_hot) | extracted integrator1 | met |
| clock generator gaps (project) | see `signoff/modulator.toml` | non-overlap 0.24 to 0.55 ns, gated gap 0.17 ns (ff_cold) | schematic | met |
| `comparator_decision` (project), 1 mV input | at most 2 ns | 1.30 ns (ss_cold), no wrong decision | schematic | met |
| `int1_phase_margin` (`signoff/integrator1.toml`), integrator1 alone | at least 60 deg | met at every corner, with zero DRC errors and an LVS match | extracted | met |
| `logic_bench`: failures of the self-checking testbench | 0 | 0 (17 cases) | controller RTL around the model | met |
| `logic_reset`: outputs unknown after reset with the clock held | 0 | 0 | controller RTL | met |
| flow, worst slack with a 5% derate | at least 0 ns | setup 0.63 ns and hold 0.29 ns at ss_100C_1v60, setup 4.90 ns and hold 0.10 ns at ff_n40C_1v95 | routed sky130hd controller | met |
| `flow_route`: detailed router's violations | 0 | 0 | routed sky130hd controller | met |
| controller setup at ss_n40C_1v60 (the ss_cold corner), not a flow row | at least 0 ns | missed on the paths into floor_code, lower_wins and kept_sum | routed sky130hd controller | missed, in `signoff/pending` |

The powered-down current counts the analog transistors only. The routed controller's leakage is not in these rows
yet, and its setup miss at the slow cold library is under Open items. The ideal figure of a 1024-point record
spreads about 5 dB with the tone's phase, so only the model's 2^16-point figure is read as the SNDR. The
8192-cycle transistor tones of `make long-tone` give 49.36 dB at tt and 49.95 dB at ss_cold against the ideal
loop's means over 16 phases of 49.80 and 49.40 dB (run on the circuits of 17526ee, see `doc/design_notes.rst`).

All five planted faults were caught in that run: `trim_bits_swapped` by `trim_bit_weights` (15.3 LSB),
`ota1_bias_unit_missing` by `sndr` (44.95 dB at ss_cold), `bias_startup_one_shot` by `bias_restart` (no core
current and no bias good after the ramp at tt, ss_cold and ff_cold; at ss_hot leakage starts the core),
`bracket_keeps_larger` by `logic_bench` (10 failures) and `ci_unit_unwired` by integrator1's LVS.

The whole wake and trim search on transistors (`make calibrate`, outside CI) was last run before the bias core
was enlarged and has not been repeated on these circuits.

The crossings of the supply, temperature and passive ranges that the four corners miss were run with
`make crossings` on commit 4953e72, outside CI. Their table is in `doc/design_notes.rst`. Two rows miss there and
stand in `signoff/pending`.

## Blocks

Every block is a hand-written SPICE subcircuit in `circuits/`, on the PDK's devices. `sdm_core.spice` only wires
the blocks, joins each integrator's feedback plate (FB) to its output and each OTA's common-mode loop (CMO to
CMI), and is included by the testbenches.

| Cell | Contents |
|---|---|
| `bias` | constant-gm core of nfet_01v8_lvt (K = 16) with a res_high_po resistor, a start-up that fires whenever the core is off, bias good, power-down; 25, 10 and 10 uA out |
| `ota` | OTA2: folded cascode whose inputs sit near VREFP, lvt input pair, resistive-capacitive common-mode sense, CMO/CMI brought out |
| `integrator1` | OTA1 (`ota1`, a larger folded cascode whose inputs sit near VREFP), Cs1 = 5 and Ci1 = 10 MIM units of 50 fF a side, PMOS top-plate switches to VREFP, PMOS and NMOS reference switches, input transmission gates, reset of the summing nodes to VREFP; drawn in `layout/integrator1.tcl` |
| `integrator2` | OTA2, Cs2 = 2 and Ci2 = 4 units a side, PMOS top-plate switches to VREFP, PMOS and NMOS reference switches, reset of the summing nodes to VREFP |
| `comparator` | StrongARM latch, isolation inverters, NAND SR latch, output buffers |
| `clockgen` | cross-coupled NAND non-overlap generator, delayed and gated phases, CLKD from an RC delay |
| `trimref` | amplifier forcing VREFP - VREFN across R_T (res_high_po), 1:10 PMOS mirror to the DAC |
| `trimdac` | six binary-weighted self-cascoded sinks of I_u, each steered to OUTP or OUTN, and a matched source returning 31.5 I_u into each output |
| `sdm_ctrl` (`rtl/sdm_ctrl.sv`) | the controller: reset synchronizer, wake count, six-trial search with sinc2-weighted sums, bracket, READY |

| `sdm_core` port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | in | differential input, ±0.6 V full scale around VCM |
| VCM, VREFP, VREFN | in | references: VDD/2 and VCM ± 0.3 V |
| CLK | in | 100 MHz clock, p1 while high |
| EN | in | enable, low powers down |
| CAL | in | shorts the input to VCM |
| RST | in | closes the reset switches across Ci1 and Ci2 |
| TRIM5 to TRIM0 | in | trim code; a higher code lowers the ones-density |
| D | out | comparator decision, valid from 1.5 ns after p1 rises to the next p1 |
| CLKD | out | clock for the controller, in the middle of p2 |
| BG | out | bias good: the bias core carries more than half its current; clears the controller with EN |

Raising the trim code by one lowers the offset at the modulator's input by about 1.35 mV (`trim_sign`, 84.8 mV
from code 0 to code 63 at tt), so the span at the input is about ±42 mV and the offset left after an exact search
is up to about 0.67 mV. The `trim` testbench and the model's trim table measure OTA1's own offset in DC unity
feedback, where a code is about 1 mV (`trim_step`), so the rows of that testbench (`trim_range`, `trim_step`,
`trim_bit_weights`, `offset_untrimmed_core` and their mismatch rows) are in those units, and the model reads the
offset after trim (`offset_trimmed`) on that smaller step. The DAC's differential current is (2c - 63) I_u, so it
has no zero code and its centre lies between codes 31 and 32.

The real-number model in `model/` (one SystemVerilog module a block) runs in Icarus with the controller RTL and
carries the long records: the 2^16-point tone, the trim search under mismatch and the DC density beside the
transistors. Its parameters are measured at the corner and sample being judged by `sdm/model_params.py`, on small
netlists of the listed cells: each OTA's static transfer as loaded in the core, each integrator's settling error
against the step size, read at the end of a normal integration phase, OTA1's offset in DC unity feedback at
all 64 trim codes, the comparator's offset and hysteresis, the noise of both phases (an estimate from
.noise) and the wake time. Figures from the model are marked so.

## Sign-off

The project needs the `signoff` command, which runs the testbenches at the corners of the specification and
holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then a run
ends `SIGNOFF OPEN` with every open item listed in `signoff/pending`, which CI prints.

The configuration is `signoff/modulator.toml`. It includes `signoff/modulator.limits.toml`, the locked rows of
the specification, and adds the project's own rows from the design review (`doc/design_review.rst`): the trim
polarity, step and bit weights, each OTA's gain over its swing and common-mode control, the clock generator's
gaps and the comparator's decision time, OTA1's output common mode with the trim DAC attached, the trim rows
under fixed-seed mismatch (8 samples at tt and ss_cold), the second integrator's settling 4 ns into p2 and at the
comparator's decision (`int2_settle`), the first integrator's settling in 8 fixed-seed samples at ss_cold and
ss_hot, the bias core's restart after a supply ramp and a dip with bias good (`bias_restart`), and the supply
current of the operating point that the whole-modulator testbenches start from.

The model testbenches are `model` (SNDR and enable to READY at every corner) and `model_offset` (the trimmed and
untrimmed offset, 8 fixed-seed samples at every corner), and `dc` adds the model's density beside the transistors'.
The controller has `logic_bench` (a self-checking testbench around the model), `logic_reset` (every output known
after a reset with the clock held) and `flow` (`flow/run.py`, the PDK's stock OpenROAD flow for sky130hd with the
worst slack at the slow and fast corners and the detailed router's violations). Five faults are planted, each a
patch in `tests/faults/`: three in circuits (`trim_bits_swapped`, caught by `trim_bit_weights`,
`ota1_bias_unit_missing`, one of OTA1's two bias units left out, caught by the model's `sndr`, and
`bias_startup_one_shot`, the first release's start-up that fires only at EN rising, caught by `bias_restart`), one in the layout
(`ci_unit_unwired`, caught by integrator1's LVS) and one in the controller (`bracket_keeps_larger`, caught by
`logic_bench`).

integrator1 is drawn, so `signoff/integrator1.toml` (kind analog) holds it to zero DRC errors in KLayout's deck and
Magic's rules, an LVS match and its own loop phase margin, and plants the layout fault
`tests/faults/ci_unit_unwired.patch` (one Ci1 unit with its top plate unwired), which LVS catches. The layout key
in `signoff/modulator.toml` makes every modulator testbench simulate integrator1's extracted netlist (capacitance
only). Magic extracts every finger as a device, which made the whole-modulator runs about twice as slow, so
`make extract` merges the parallel fingers (`sdm/merge_fingers.py`) and that netlist is the one simulated. It keeps
every extracted capacitor.

![Layout of integrator1](doc/integrator1_layout.png)

The plot is made by `make layout-png` from the GDS that `make layout` writes. The capacitor array (top) holds the
30 units of Cs1 and Ci1 in a common-centroid 5 by 7 core with dummy units in the spare places and a ring of dummies
around it. OTA1 and the switches sit below, with the common-mode sense resistors at the bottom.

## Using it

You need ngspice, Magic, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the
sky130A PDK under `$PDK_ROOT`, `signoff` (which also runs KLayout and Netgen), GNU make and Python 3. `make check`
and `make tone` install the Python packages of `requirements.txt` (numpy, scipy, pytest, matplotlib) first.

| Command | What it does |
|---|---|
| `make layout` | runs `layout/integrator1.tcl` in Magic and writes `build/layout/integrator1.gds` |
| `make extract` | extracts integrator1 with `signoff extract` and merges its fingers into `build/extracted/integrator1_merged.spice` |
| `make layout-png` | writes `doc/integrator1_layout.png` from the GDS |
| `make crossings` | runs each block's shortest testbench at the three crossings of `sweeps/crossings.toml` (outside CI) |
| `make long-tone` | runs the tone on an 8192-cycle record at tt and ss_cold with the ideal loop's figure over 16 phases, about 90 minutes (outside CI) |
| `make tone` | runs the modulator on the -6 dBFS tone at tt and writes `doc/tone_spectrum.png` |
| `make check` | installs the Python packages, runs the Python tests, prints `signoff/pending` and runs `signoff run` on every configuration |
| `make sweep` | runs the model at every corner, then SNDR against amplitude at tt and at the corner with the lowest SNDR (outside CI) |
| `make datasheet` | `make sweep`, typical runs of `dc`, `int1_settle` and `ota1_loop`, then the datasheet's plots in `doc/` (outside CI) |
| `make calibrate` | the whole wake and search on transistors at tt with the controller RTL through d_cosim, about 50 minutes (outside CI) |
| `signoff sim signoff/modulator.toml BENCH --corner tt` | runs one testbench at one corner |

The measurement code is in `sdm/`: the in-band SNDR (`spectrum.py`), the sinc2-weighted ones-density
(`density.py`), the ideal loop (`loop.py`), waveform sampling and settling, the post scripts of the
testbenches, the model's parameter testbenches (`model_params.py`) and its runner (`model.py`, `model_bench.py`),
and `model_budget.py`, which reruns the model with one non-ideality at a time. `tests/` holds its tests, with their inputs in `tests/cases/` and the planted faults in
`tests/faults/`.

## Simulation time

The whole modulator holds about 340 MOSFETs and 42 MIM units in its schematic, and the extracted integrator1 adds
775 wiring capacitors. The whole-modulator testbenches start from an operating point with EN high and RST high, so
only the wake testbench simulates the wake. Each prints the supply current of that operating point, and a bias
core at zero current fails it. The CI run above took 25.9 minutes of wall time on 8 cores, about 183 CPU-minutes,
with nothing else on the machine. Each ngspice run is one thread, so its CPU time is its wall time. The flow runs
OpenROAD on two threads.

| Testbench | Limit | Runs | Wall time, all runs | Longest run |
|---|---|---|---|---|
| `dc` (transistors, then the model's parameters and density) | 20 min | 12 | 82.0 min | 9.2 min (ff_cold, -0.3 V) |
| `wake` | 15 min | 4 | 16.1 min | 4.6 min (ff_cold) |
| `int1_settle` (with 16 mismatch runs) | 10 min | 20 | 13.9 min | 0.8 min |
| `model_offset` (8 samples at each corner) | 5 min | 32 | 13.1 min | 0.5 min |
| `tone` | 20 min | 1 | 10.9 min | 10.9 min (tt) |
| `int2_settle` | 10 min | 4 | 8.7 min | 2.3 min (ff_cold) |
| `trim` (with 16 mismatch runs) | 5 min | 20 | 6.7 min | 0.4 min |
| `trim_sign` | 15 min | 1 | 6.5 min | 6.5 min (tt) |
| `model` | 10 min | 4 | 5.3 min | 1.4 min (ff_cold) |
| `clock_gaps` | 5 min | 4 | 4.4 min | 1.1 min |
| `flow` | 15 min | 1 | 3.8 min | 3.8 min |
| `bias_restart` | 20 min | 4 | 1.7 min | 0.4 min (ff_cold) |
| `powerdown`, `ota1_loop`, `ota2_loop`, `comparator`, `trimref_loop` | 5 min | 20 | 2.1 min | 0.2 min |
| `logic_bench`, `logic_reset` | 5 min | 2 | 0.1 min | 0.1 min |
| planted faults of `signoff/modulator.toml` | | 4 | 2.6 min wall | |
| `signoff/integrator1.toml` (DRC, LVS, extraction, its row and fault) | | | under 1 min | |

The times are read from the file times of that run's folders. Every run but the tone finished within half of its
limit. The tone took 10.9 minutes against its 20-minute limit while the other runs shared the machine, and 10.7
minutes alone on the same machine (`signoff sim signoff/modulator.toml tone --corner tt` on the same clone), so
it misses the aim of half its limit by 0.7 minutes. A larger truncation or relative tolerance would cut it by a
quarter but changes the settling that the record sees (`doc/design_notes.rst`), so it was not taken. On 2 cores the 183 CPU-minutes would take about 95 minutes, an estimate
that was not run.

## Open items

Every row of `signoff/modulator.toml` and `signoff/integrator1.toml` is met. At the slow cold library
(ss_n40C_1v60, the ss_cold corner) the routed controller misses setup at 100 MHz, on the paths into floor_code,
lower_wins and kept_sum. The flow rows time setup at ss_100C_1v60 alone. This miss is not mended and stands in
`signoff/pending`. Two rows miss at the crossings (`make crossings`, outside CI) and stand in `signoff/pending`:
OTA1's gain over its swing at ff_hot_lowv (49.0 dB against 50 dB) and OTA1's output common mode with the trim DAC
at ss_cold_rclow (20.5 mV against 20 mV). The stretch row `sndr_stretch` (52 dB) is missed by the loop itself,
whose ideal figure on the same record is 49.6 dB, and gates nothing. The `make calibrate` run and the datasheet's
results table and curves were made before this release's circuits and have not been repeated.
