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

## Results

The figures below come from one `signoff run signoff/modulator.toml` (the CI run of `.ci/run` on a clean
clone, 8 cores), on the schematic netlists with junction areas and estimated wire loads. Nothing is drawn or
extracted yet, and the model is not written, so no figure comes from either. The worst value over the four
corners (tt, ss_hot, ss_cold, ff_cold) is given with its corner. The run ends `SIGNOFF OPEN`.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| `tone_typical`: SNDR in 2 MHz, -6 dBFS tone, 1024 cycles | at least 45 dB | 51.5 dB (tt; the ideal loop on the same record gives 53.6 dB) | met |
| `power` at 1.8 V, 27 C | at most 9 mW | 1.79 mW (tt) | met |
| `powerdown_current` at 105 C | at most 5 uA | 0.26 uA (ff, 1.98 V) | met |
| `dc_transfer`: sinc2 density against the ideal transfer | at most 2% FS | 3.41% FS (ss_cold, +0.25 V); 0.34% at tt | open |
| `int1_settling`: error 4 ns into the integration phase | at most 1% | 32.9% (ss_cold); 4.1% at tt, 0.56% at ff_cold | open |
| `ota1_phase_margin`, `ota2_phase_margin` | at least 60 deg | 81.7 and 77.4 deg (ff_cold) | met |
| `ota1_cm_phase_margin`, `ota2_cm_phase_margin` | at least 45 deg | 83.7 and 84.6 deg (ff_cold) | met |
| `trim_range`: signed span from the centre | at least 24 mV | 30.4 mV (ff_cold) | met |
| `trim_reference_phase_margin` | at least 45 deg | 80.1 deg (ss_cold) | met |
| `wake_settling`: bias currents and OTA outputs to 1% | at most 1 us | 1.16 us (ss_cold); 0.67 us at tt | open |
| `bias_startup`: core current 1 us after enable | at least 1 uA | 6.7 uA (ss_cold) | met |
| `trim_sign` (project): density change from code 0 to 63 | at least 48 mV | 73.2 mV (tt) | met |
| `trim_step` (project) | 0.85 to 1.15 mV | 1.28 mV (ss_cold); 1.01 mV at tt | open |
| `trim_bit_weights` (project) | at most 0.5 LSB | 0.74 LSB (ss_cold); 0.28 LSB at tt | open |
| `ota1_gain_over_swing`, `ota2_gain_over_swing` (project) | at least 50 and 45 dB | 50.3 dB (ss_hot), 51.6 dB (ss_cold) | met |
| `ota1_cm_control`, `ota2_cm_control` (project) | at most 30 mV | 9.5 and 12.7 mV (ss_hot) | met |
| clock generator gaps (project) | see `signoff/modulator.toml` | non-overlap 0.23 to 0.53 ns, gated gap 0.17 ns (ff_cold) | met |
| `comparator_decision` (project), 1 mV input | at most 2 ns | 1.30 ns (ss_cold), no wrong decision | met |
| `sndr`, `enable_to_ready`, `offset_trimmed`, `density_agreement` | | not measured, the model is not built | open |
| logic and flow rows | | not measured, the controller is not built | open |

![Spectrum of the transistor-level tone at tt](doc/tone_spectrum.png)

The spectrum above is the `tone` testbench record of the same run (schematic, tt, 1024 points, Hann window),
plotted by `python3 -m sdm.plot_tone`.

The planted circuit fault `tests/faults/trim_bits_swapped.patch` swaps trim bits 4 and 0 in the core. It is
aimed at `trim_bit_weights`, which still misses at ss_cold without the fault, so the fault check is open too.

The shortest bench of each block has not yet been run at the crossings of the supply and temperature ranges
(slow and cold, fast and hot at low supply, passives against transistors). That waits for the corner work.

## Blocks

Every block is a hand-written SPICE subcircuit in `circuits/`, on the PDK's devices. `sdm_core.spice` only wires
the blocks, joins each integrator's feedback plate (FB) to its output and each OTA's common-mode loop (CMO to
CMI), and is included by the testbenches.

| Cell | Contents |
|---|---|
| `bias` | constant-gm core of nfet_01v8_lvt with a res_high_po resistor, start-up, power-down; 20, 10 and 10 uA out |
| `ota` | OTA2: folded cascode, lvt input pair, resistive-capacitive common-mode sense, CMO/CMI brought out |
| `integrator1` | OTA1 (`ota1`, a larger folded cascode whose inputs sit near VREFP), Cs1 = 5 and Ci1 = 10 MIM units of 50 fF a side, PMOS top-plate switches to VREFP, PMOS and NMOS reference switches, input transmission gates, reset of the summing nodes to VREFP; drawn in `layout/integrator1.tcl` |
| `integrator2` | OTA2, Cs2 = 2 and Ci2 = 4 units a side, transmission gates, reset across Ci2 |
| `comparator` | StrongARM latch, isolation inverters, NAND SR latch, output buffers |
| `clockgen` | cross-coupled NAND non-overlap generator, delayed and gated phases, CLKD from an RC delay |
| `trimref` | amplifier forcing VREFP - VREFN across R_T (res_high_po), 1:8 PMOS mirror to the DAC |
| `trimdac` | six binary-weighted self-cascoded sinks of I_u, each steered to OUTP or OUTN, and a matched source returning 31.5 I_u into each output |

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

Raising the trim code by one lowers the input-referred offset by one step (about 1 mV). The DAC's differential
current is (2c - 63) I_u, so it has no zero code and its centre lies between codes 31 and 32.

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

You need ngspice, Magic, the sky130A PDK under `$PDK_ROOT`, `signoff` (which also runs KLayout and Netgen), GNU
make and Python 3 with numpy, scipy, pytest and matplotlib (`.ci/run` installs the Python packages).

| Command | What it does |
|---|---|
| `make layout` | runs `layout/integrator1.tcl` in Magic and writes `build/layout/integrator1.gds` |
| `make extract` | extracts integrator1 with `signoff extract` and merges its fingers into `build/extracted/integrator1_merged.spice` |
| `make layout-png` | writes `doc/integrator1_layout.png` from the GDS |
| `make crossings` | runs each block's shortest testbench at the three crossings of `sweeps/crossings.toml` (outside CI) |
| `make tone` | runs the modulator on the -6 dBFS tone at tt and writes `doc/tone_spectrum.png` |
| `make check` | runs the Python tests, prints `signoff/pending` and runs `signoff run` on every configuration |
| `signoff sim signoff/modulator.toml BENCH --corner tt` | runs one testbench at one corner |

The measurement code is in `sdm/`: the in-band SNDR (`spectrum.py`), the sinc2-weighted ones-density
(`density.py`), the ideal loop (`loop.py`), waveform sampling and settling, and the post scripts of the
testbenches. `tests/` holds its tests, with their inputs in `tests/cases/` and the planted faults in
`tests/faults/`.

## Simulation time

The whole modulator holds about 340 MOSFETs and 42 MIM units. With KLU, a 0.2 ns largest step and only the
needed nodes saved, its transient took about 1.1 CPU-minutes per simulated microsecond in a short run at tt, and about 1.3 in the
tone testbench under the load of a full sign-off run. In the CI run above, the tone testbench (11.1 us)
took 14.5 minutes and each DC run (5.8 us) 6.3 to 10.5 minutes, 7.0 to 7.1 minutes at tt, just over the
7-minute aim there.

| CI run (`.ci/run`, clean clone) | Wall time | CPU time |
|---|---|---|
| 8 cores | 26 minutes | 161 minutes |
| 2 cores (estimate from the CPU time) | about 85 minutes | 161 minutes |

On 2 cores CI misses the 30-minute aim. The 2-core figure is an estimate and was not run.

## Not built yet

The real-number SystemVerilog model, the controller (`rtl/sdm_ctrl.sv`) with its bench and flow, and the layout
of integrator1 are not written yet. The rows that depend on them (SNDR at every corner, enable to ready,
trimmed offset, model agreement, the logic and flow rows) stand in `signoff/pending`.
