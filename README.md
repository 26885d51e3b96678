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

RESULTS

## Blocks

Every block is a hand-written SPICE subcircuit in `circuits/`, on the PDK's devices. `sdm_core.spice` only wires
the blocks, joins each integrator's feedback plate (FB) to its output and each OTA's common-mode loop (CMO to
CMI), and is included by the testbenches.

| Cell | Contents |
|---|---|
| `bias` | constant-gm core of nfet_01v8_lvt with a res_high_po resistor, start-up, power-down; 20, 10 and 10 uA out |
| `ota` | folded cascode, lvt input pair, resistive-capacitive common-mode sense, FOLDP/FOLDN and CMO/CMI brought out |
| `integrator1` | OTA1, Cs1 = 5 and Ci1 = 10 MIM units of 50 fF a side, transmission gates, reset across Ci1 |
| `integrator2` | OTA2, Cs2 = 2 and Ci2 = 4 units a side, transmission gates, reset across Ci2 |
| `comparator` | StrongARM latch, isolation inverters, NAND SR latch, output buffers |
| `clockgen` | cross-coupled NAND non-overlap generator, delayed and gated phases, CLKD from an RC delay |
| `trimref` | amplifier forcing VREFP - VREFN across R_T (res_high_po), 1:8 PMOS mirror to the DAC |
| `trimdac` | six binary-weighted self-cascoded sinks of I_u, each steered to OUTP or OUTN |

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
gaps and the comparator's decision time.

## Using it

You need ngspice, the sky130A PDK under `$PDK_ROOT`, `signoff`, GNU make and Python 3 with numpy, scipy,
pytest and matplotlib (`.ci/run` installs the Python packages).

| Command | What it does |
|---|---|
| `make tone` | runs the modulator on the -6 dBFS tone at tt and writes `doc/tone_spectrum.png` |
| `make check` | runs the Python tests, prints `signoff/pending` and runs `signoff run` on every configuration |
| `signoff sim signoff/modulator.toml BENCH --corner tt` | runs one testbench at one corner |

The measurement code is in `sdm/`: the in-band SNDR (`spectrum.py`), the sinc2-weighted ones-density
(`density.py`), the ideal loop (`loop.py`), waveform sampling and settling, and the post scripts of the
testbenches. `tests/` holds its tests, with their inputs in `tests/cases/` and the planted faults in
`tests/faults/`.

## Simulation time

SIMTIME

## Not built yet

The real-number SystemVerilog model, the controller (`rtl/sdm_ctrl.sv`) with its bench and flow, and the layout
of integrator1 are not written yet. The rows that depend on them (SNDR at every corner, enable to ready,
trimmed offset, model agreement, the logic and flow rows) stand in `signoff/pending`.
