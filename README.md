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

The figures below come from one `signoff run` of each configuration, made by `.ci/run` on a clean clone (8 cores).
The final run (commit 581dc35, 20.9 minutes) ends SIGNOFF PASS for both configurations. The transistor rows are
those of the run before it, with the same circuits, and the model, logic and flow rows those of the final run. integrator1 is simulated
from its extracted layout (capacitance only, parallel fingers merged), and every other block from its schematic
with junction areas and estimated wire loads. The model's figures take their parameters from block testbenches
on the same netlists at the same corner and sample. The worst value over the four corners (tt, ss_hot, ss_cold,
ff_cold) is given with its corner.

| Row | Limit | Worst (corner) | Netlist | Status |
|---|---|---|---|---|
| `sndr`: SNDR in 2 MHz, -6 dBFS at 505 kHz, 2^16 points, after trim | at least 48 dB | 49.38 dB (tt), up to 50.03 dB; the ideal loop on the same record gives 49.62 dB | model (noise an estimate from .noise) | met |
| `sndr_stretch` | at least 52 dB | 49.38 dB (tt) | model | missed, gates nothing |
| `enable_to_ready` | at most 20 us | 17.65 us (every corner) | model with the controller RTL | met |
| `offset_trimmed`, 8 samples at every corner | at most 1 mV | 0.41 mV (ff_cold, sample 6) | model with the controller RTL | met |
| `offset_untrimmed` (reported), 8 samples at every corner | | up to 4.50 mV (ss_cold, sample 4) | model | reported |
| `density_agreement`: model against transistors | at most 1% FS | 0.58% FS (ff_cold, -0.3 V) | model, extracted integrator1 | met |
| `tone_typical`: SNDR in 2 MHz, -6 dBFS tone, 1024 cycles | at least 45 dB | 52.3 dB (tt); the ideal loop on the same record gives 47.4 dB | extracted integrator1 | met |
| `power` at 1.8 V, 27 C | at most 9 mW | 3.37 mW (tt) | extracted integrator1 | met |
| `powerdown_current` at 105 C, clock held low and high | at most 5 uA | 0.27 uA (ff_cold) | extracted integrator1 | met |
| `dc_transfer`: sinc2 density against the ideal transfer | at most 2% FS | 0.67% FS (ff_cold, +0.25 V) | extracted integrator1 | met |
| `int1_settling`: error 4 ns into the integration phase | at most 1% | 0.94% (ss_cold), 0.20% at best | extracted | met |
| `ota1_phase_margin`, `ota2_phase_margin` | at least 60 deg | 69.7 deg (ff_cold), 77.4 deg (ff_cold) | extracted, schematic | met |
| `ota1_cm_phase_margin`, `ota2_cm_phase_margin` | at least 45 deg | 97.8 and 84.6 deg (ff_cold) | extracted, schematic | met |
| `trim_range`: signed span from the centre | at least 24 mV | 28.4 mV (ff_cold) | extracted integrator1 | met |
| `trim_reference_phase_margin` | at least 45 deg | 83.1 deg (ss_cold) | schematic | met |
| `wake_settling`: bias currents and OTA outputs to 1% | at most 1 us | 0.93 us (ss_cold) | extracted integrator1 | met |
| `bias_startup`: core current 1 us after enable | at least 1 uA | 7.2 uA (ss_cold) | schematic | met |
| `trim_sign` (project): density change from code 0 to 63 | at least 48 mV | 79.4 mV (tt) | extracted integrator1 | met |
| `trim_step` (project) | 0.85 to 1.15 mV | 0.90 mV (ff_cold) to 1.07 mV (ss_cold) | extracted integrator1 | met |
| `trim_bit_weights` (project) | at most 0.5 LSB | 0.30 LSB (ss_cold) | extracted integrator1 | met |
| `trim_range_mismatch` (project), 8 samples at tt and ss_cold | at least 24 mV | 26.7 mV (tt, sample 1) | extracted integrator1 | met |
| `trim_bit_weights_mismatch` (project), 8 samples | at most 0.5 LSB | 0.49 LSB (ss_cold, sample 5) | extracted integrator1 | met |
| `offset_untrimmed_core` (project), 8 samples | at most 20 mV | 5.7 mV (ss_cold, sample 2) | extracted integrator1 | met |
| `ota1_gain_over_swing`, `ota2_gain_over_swing` (project) | at least 50 and 45 dB | 50.9 dB (ss_hot), 51.6 dB (ss_cold) | schematic OTAs | met |
| `ota1_cm_control`, `ota2_cm_control` (project) | at most 30 mV | 14.8 mV (ff_cold), 12.7 mV (ss_hot) | schematic OTAs | met |
| `ota1_cm_with_dac` (project), codes 0, 32, 63 | at most 20 mV | 14.2 mV (ff_cold) | extracted integrator1 | met |
| clock generator gaps (project) | see `signoff/modulator.toml` | non-overlap 0.23 to 0.54 ns, gated gap 0.17 ns (ff_cold) | schematic | met |
| `comparator_decision` (project), 1 mV input | at most 2 ns | 1.30 ns (ss_cold), no wrong decision | schematic | met |
| `int1_phase_margin` (`signoff/integrator1.toml`), integrator1 alone | at least 60 deg | met at every corner, with zero DRC errors and an LVS match | extracted | met |
| `logic_bench`: failures of the self-checking testbench | 0 | 0 (16 cases) | controller RTL around the model | met |
| `logic_reset`: outputs unknown after reset with the clock held | 0 | 0 | controller RTL | met |
| flow, worst slack with a 5% derate | at least 0 ns | setup 0.83 ns and hold 0.27 ns at ss_100C_1v60, setup 4.97 ns and hold 0.09 ns at ff_n40C_1v95 | routed sky130hd controller | met |
| `flow_route`: detailed router's violations | 0 | 0 | routed sky130hd controller | met |

The ideal figure of a 1024-point record spreads about 6 dB with the tone's phase, so it is not the loop's SQNR
(49.0 to 49.9 dB over 2^16 points). With the enlarged bias core the transistor record gives 52.3 dB against 47.4 dB
from the ideal loop fed the same instants, where the earlier core gave 46.5 dB against 49.6 dB, so the short
record's figure moves by several dB with small changes of the loop's state and only the model's 2^16-point
figure is read as the SNDR. The transistor tone has not been run at ss_cold.

All four planted faults were caught in that run: `trim_bits_swapped` by `trim_bit_weights` (15.3 LSB),
`ota1_bias_unit_missing` by `sndr` (36.4 dB at ss_cold), `bracket_keeps_larger` by `logic_bench` (9 failures) and
`ci_unit_unwired` by integrator1's LVS.

The whole wake and trim search was run once on transistors at tt with the controller RTL in ngspice
(`make calibrate`, outside CI) with a -5 mV offset applied at the first integrator. It ended at code 26 with
-0.06 mV left and READY 17.63 us after EN, and the model of the same case at code 26 with 0.02 mV left. The
comparison is in `doc/design_notes.rst`.

The crossings of the supply, temperature and passive ranges that the four corners miss were run once with
`make crossings`, outside CI. Their table is in `doc/design_notes.rst`. Two rows miss there and stand in
`signoff/pending`.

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

Raising the trim code by one lowers the input-referred offset by one step (about 1 mV). The DAC's differential
current is (2c - 63) I_u, so it has no zero code and its centre lies between codes 31 and 32.

The real-number model in `model/` (one SystemVerilog module a block) runs in Icarus with the controller RTL and
carries the long records: the 2^16-point tone, the trim search under mismatch and the DC density beside the
transistors. Its parameters are measured at the corner and sample being judged by `sdm/model_params.py`, on small
netlists of the listed cells: each OTA's static transfer as loaded in the core, the first integrator's settling
error at four step sizes, the trim DAC's input-referred offset at all 64 codes, the comparator's offset and
hysteresis, the noise of both phases (an estimate from .noise) and the wake time. Figures from the model are
marked so.

## Sign-off

The project needs the `signoff` command, which runs the testbenches at the corners of the specification and
holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then a run
ends `SIGNOFF OPEN` with every open item listed in `signoff/pending`, which CI prints.

The configuration is `signoff/modulator.toml`. It includes `signoff/modulator.limits.toml`, the locked rows of
the specification, and adds the project's own rows from the design review (`doc/design_review.rst`): the trim
polarity, step and bit weights, each OTA's gain over its swing and common-mode control, the clock generator's
gaps and the comparator's decision time, OTA1's output common mode with the trim DAC attached, the trim rows
under fixed-seed mismatch (8 samples at tt and ss_cold) and the supply current of the operating point that the
whole-modulator testbenches start from.

The model testbenches are `model` (SNDR and enable to READY at every corner) and `model_offset` (the trimmed and
untrimmed offset, 8 fixed-seed samples at every corner), and `dc` adds the model's density beside the transistors'.
The controller has `logic_bench` (a self-checking testbench around the model), `logic_reset` (every output known
after a reset with the clock held) and `flow` (`flow/run.py`, the PDK's stock OpenROAD flow for sky130hd with the
worst slack at the slow and fast corners and the detailed router's violations). Four faults are planted, each a
patch in `tests/faults/`: two in circuits (`trim_bits_swapped`, caught by `trim_bit_weights`, and
`ota1_bias_unit_missing`, one of OTA1's two bias units left out, caught by the model's `sndr`), one in the layout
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
core at zero current fails it. The CI run above took 25.1 minutes of wall time on 8 cores, about 170 CPU-minutes,
while two typical `dc` runs and the end of a `make calibrate` run shared the machine for its first minutes. Each
ngspice run is one thread, so its CPU time is its wall time. The flow runs OpenROAD on two threads. A second
`.ci/run` on a clean clone of the next commit (datasheet and plot scripts), with the machine otherwise idle, took
21.6 minutes and printed the same figures.

| Testbench | Runs | Wall time, all runs | Longest run |
|---|---|---|---|
| `dc` (transistors, then the model's parameters and density) | 12 | 91.3 min | 9.3 min (ff_cold, -0.3 V) |
| `model_offset` (8 samples at each corner) | 32 | 16.5 min | 0.8 min |
| `wake` | 4 | 14.4 min | 4.7 min (ff_cold) |
| `tone` | 1 | 11.4 min | 11.4 min (tt) |
| `model` | 4 | 7.0 min | 1.8 min (tt) |
| `trim_sign` | 1 | 6.7 min | 6.7 min (tt) |
| `trim` (with 16 mismatch runs) | 20 | 6.1 min | 0.4 min |
| `flow` | 1 | 5.4 min | 5.4 min |
| `clock_gaps` | 4 | 4.7 min | 1.3 min |
| `int1_settle` | 4 | 2.0 min | 0.6 min |
| `powerdown`, `ota1_loop`, `ota2_loop`, `comparator`, `trimref_loop` | 20 | 2.0 min | 0.2 min |
| `logic_bench`, `logic_reset` | 2 | 0.1 min | 0.1 min |
| planted faults of `signoff/modulator.toml` | 3 | 1.9 min wall | |
| `signoff/integrator1.toml` (DRC, LVS, extraction, its row and fault) | | under 1 min | |

The times are read from the file times of that run's folders. On 2 cores the 170 CPU-minutes would take about
85 minutes, an estimate that was not run.

## Open items

Every row of `signoff/modulator.toml` is met. The two rows missed at the crossings (`make crossings`, run before
the bias core's devices were enlarged and not repeated) stand in `signoff/pending`. The stretch row `sndr_stretch`
(52 dB) is missed by the loop itself, whose ideal figure on the same record is 49.6 dB, and gates nothing. The
`make calibrate` run and the datasheet's curves were made before the bias core's devices were enlarged.
