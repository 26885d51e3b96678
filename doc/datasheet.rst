Second-order delta-sigma modulator for SKY130
=============================================

The modulator converts the differential receive signal of an ultrasonic sensor channel into a single-bit stream
at 100 MHz. It is a fully differential, second-order, switched-capacitor loop of the Boser-Wooley kind, with two
delaying half-gain integrators sampled on the bottom plate. At an oversampling ratio of 25 its signal band is
2 MHz. Each time you enable it, it wakes from power-down, trims its own input offset with a 6-bit current DAC and
raises READY, all within 20 us, so the channel can be duty-cycled between bursts.

The IP is two parts that you place together: the analog core ``sdm_core`` (``circuits/``, with the first
integrator drawn in ``layout/integrator1.tcl``) and the controller ``sdm_ctrl`` (``rtl/sdm_ctrl.sv``), which you
synthesise with the rest of your logic.

.. code-block:: text

    INP/INN -+-[in/cal sw]-> INTEGRATOR 1 --u1--> INTEGRATOR 2 --u2--> STRONGARM --> SR latch --> D --+
             |   (Cs1 250f, Ci1 500f) ^ FOLDP/N  (Cs2 100f, Ci2 200f)  (decides as p1 rises)         |
    VCM -----+                        |                                                             |
    VREFP/N ----- feedback: bottom plates of Cs1 and Cs2 to VREFP or VREFN in p2d, chosen by D <----+
    VREFP/N --> TRIM REFERENCE --> TRIM DAC (6 bit, into the OTA1 folding nodes) <-- TRIM[5:0] --+
    CLK ------> CLOCK GENERATOR --> switch phases, CLKD ------------------------------+          |
    EN -------> CONSTANT-GM BIAS (start-up, power-down)                                |          |
                                                                                       v          |
    EN, D ----------------------------------------------------------------> SDM_CTRL (on CLKD) ---+
                                                              CAL, RST, TRIM, READY, BITSTREAM, SATURATED

Pins
----

.. list-table:: ``sdm_core``
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - in
     - differential input, full scale +-0.6 V (VREFP - VREFN) about VCM
   * - VCM
     - in
     - common mode, VDD/2
   * - VREFP, VREFN
     - in
     - references, VCM + 0.3 V and VCM - 0.3 V
   * - CLK
     - in
     - 100 MHz clock, p1 while high
   * - EN
     - in
     - enable; low powers the core down
   * - CAL
     - in
     - from the controller: shorts the input to VCM
   * - RST
     - in
     - from the controller: holds both integrators at zero
   * - TRIM5 to TRIM0
     - in
     - from the controller: trim code; a higher code lowers the ones-density
   * - D
     - out
     - decision, valid from 1.5 ns after CLK rises until the next rising edge
   * - CLKD
     - out
     - controller clock, rising in the middle of p2
   * - BG
     - out
     - bias good: the bias core carries more than half its current; low while EN is low

.. list-table:: ``sdm_ctrl``
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - CLKD
   * - en
     - in
     - 1
     - EN; low resets every register at once
   * - bias_good
     - in
     - 1
     - BG; low resets every register at once, as EN does
   * - dout
     - in
     - 1
     - D
   * - cal, rst, trim
     - out
     - 1, 1, 6
     - to CAL, RST and TRIM5 to TRIM0
   * - ready
     - out
     - 1
     - the bitstream is valid
   * - bitstream
     - out
     - 1
     - D retimed on CLKD, the converter's output
   * - saturated
     - out
     - 1
     - the offset lay beyond the trim range, and the code stopped at 0 or 63

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
   * - supply VDD
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 105 C
   * - clock
     - 100 MHz, 50% duty cycle, edges of 100 ps, through at most 100 ohm
   * - references
     - VREFP and VREFN at VCM +- 0.3 V and VCM at VDD/2, each through at most 20 ohm and decoupled with 100 pF
   * - input
     - +-0.6 V differential full scale, from a source of at most 100 ohm a side; keep a DC input within
       +-0.3 V and a tone within -6 dBFS, where the first integrator stays in its +-0.45 V swing
   * - EN
     - asserted again after every power-up and after every supply event below 1.62 V, which the chip's
       supervisor reports

The figures below were simulated with these source impedances and decouplings. The trim DAC's unit current comes
from VREFP - VREFN across an on-chip resistor, so the trim step follows the reference difference. At the
modulator's input one code is worth about 1.35 mV (``trim_sign``: 84.8 mV from code 0 to code 63 at tt, extracted
integrator1, CI run of commit 6884872), so the trim spans about +-42 mV at the input and the offset left after an
exact search is up to about 0.67 mV. The ``trim`` testbench and the model's trim table measure OTA1's own offset in
DC unity feedback, where a code is about 1 mV, and the model reads the offset after trim on that smaller step.

Wake and calibration
--------------------

When EN rises the bias core starts, and the bias currents and both OTA outputs settle within 1 us. The controller
leaves reset two CLKD cycles later and holds RST and CAL for 128 cycles while the core wakes. It then runs six
trials of a binary search on TRIM from the most significant bit, with the input shorted to VCM. Each trial lets the
loop settle for 16 cycles on the trial code and then weighs 255 decisions with triangular (sinc2) weights. A
positive sum keeps the trial bit. The kept and the rejected codes that bracket zero are compared by the size of
their sums, and the smaller wins. CAL then opens, TRIM takes its final code two cycles later, and READY rises
8 cycles after CAL. Take the bitstream from ``bitstream`` while ``ready`` is high.

.. code-block:: text

    cycle (CLKD)  0   2         130                                       1756 1758    1764
    EN          __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    RST         ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________________________________
    CAL         ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________
    TRIM        32 .............| 32 | 16/48 | ... six trials of 271 cycles |  ..  | final ...
    READY       ____________________________________________________________________/‾‾‾‾‾
                 sync  wake 128        16 settle + 255 weighed, six times     CAL   READY

EN low resets the controller at once, whatever the clock does, and powers the core down to under 5 uA. Raising
EN again starts a new wake and calibration.

The bias core restarts by itself whenever it is enabled and carries less than half its current, so a supply that
ramps up with EN already high, or one that dips, leaves no core stalled at zero current. BG reports the core's
state through a 100 ns filter and clears the controller together with EN, so READY cannot rise on a dead core
and falls if the core stops. With VDD below 1.62 V, BG can read high while the core is still short of its
current, and the calibration made there is not valid. Such a supply is the chip's supervisor's to report, and you
must assert EN again once the supply is back in range.

Results
-------

The table and the curves below are those of the first release and were not rerun on the current circuits, whose
second integrator, bias core and trim reference have changed. The current figures, from the CI run of commit
6884872, are in ``README.md``.

Every figure comes from a run of ``.ci/run`` on a clean clone (``signoff run`` of ``signoff/modulator.toml``):
the transistor rows from the run after the bias core's devices were enlarged, in which every row passed, and the
model and controller rows from the final run recorded in ``README.md``. The first integrator is simulated from
its extracted layout and the other blocks from their schematics. The model measures its parameters on those
netlists at the corner and sample it judges. The worst value over tt, ss_hot (1.62 V, 105 C), ss_cold (1.62 V,
-40 C) and ff_cold (1.98 V, -40 C) is given.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Worst
     - Corner
     - From
   * - SNDR in 2 MHz, -6 dBFS at 505 kHz, after trim
     - at least 48 dB
     - 49.38 dB
     - tt
     - model (noise an estimate from .noise)
   * - SNDR, stretch
     - at least 52 dB
     - 49.38 dB (missed, gates nothing)
     - tt
     - model
   * - enable to READY
     - at most 20 us
     - 17.65 us
     - every corner
     - model with the controller RTL
   * - input offset after trim, 8 samples
     - at most 1 mV
     - 0.41 mV
     - ff_cold, sample 6
     - model with the controller RTL
   * - input offset before trim, 8 samples
     - reported
     - 4.50 mV
     -
     - model
   * - model against transistors, sinc2 density
     - at most 1% FS
     - 0.58% FS
     - ff_cold, -0.3 V
     - model and extracted integrator1
   * - DC transfer, sinc2 density over 500 cycles
     - at most 2% FS
     - 0.67% FS
     - ff_cold, +0.25 V
     - extracted integrator1
   * - SNDR of a 1024-cycle tone on transistors
     - at least 45 dB
     - 52.31 dB
     - tt
     - extracted integrator1
   * - first integrator settling at 4 ns
     - at most 1%
     - 0.94%
     - ss_cold
     - extracted integrator1
   * - OTA1 phase margin
     - at least 60 deg
     - 69.7 deg
     - ff_cold
     - extracted integrator1
   * - OTA2 phase margin
     - at least 60 deg
     - 77.4 deg
     - ff_cold
     - schematic
   * - trim range, smaller side, OTA1's offset in DC unity feedback
     - at least 24 mV
     - 28.2 mV
     - ff_cold
     - extracted integrator1
   * - wake, bias and OTA outputs to 1%
     - at most 1 us
     - 0.93 us
     - ss_cold
     - extracted integrator1
   * - power at 1.8 V, 27 C
     - at most 9 mW
     - 3.37 mW
     - tt
     - extracted integrator1
   * - power-down current at 105 C
     - at most 5 uA
     - 0.27 uA
     - ff_cold
     - extracted integrator1
   * - controller slack with a 5% derate, timed at ss_100C_1v60 and ff_n40C_1v95
     - at least 0 ns
     - 0.09 ns (hold); the current RTL misses setup at ss_n40C_1v60, which the flow does not time
     - ff_n40C_1v95; ss_n40C_1v60 for the miss
     - routed sky130hd controller

The amplitude sweep of the ``make datasheet`` run gives, at tt, 49.7 dB at -6 dBFS, 45.0 dB at -12 dBFS and
about 0 dB near -58 dBFS, so the dynamic range in 2 MHz is about 56 dB. At 0 dBFS the loop overloads (30.7 dB),
as a second-order single-bit loop does above about -3 dBFS. The corner with the lowest SNDR in that run
(ff_cold) gives the same curve within 1 dB.

Curves
------

The curves are made by ``make datasheet``, which runs the model at every corner, sweeps the tone's amplitude at tt
and at the corner with the lowest SNDR, and runs the transistor testbenches at tt. The plots are drawn by
``sdm/datasheet_plots.py`` from those runs. The curves in this copy come from one ``make datasheet`` run made before the bias core's
devices were enlarged, and the spectrum is that of the corner with the lowest SNDR in that run.

.. figure:: model_spectrum.png

   Output spectrum of the model at the corner with the lowest SNDR, -6 dBFS at 505 kHz, 2^16 points, after trim.

.. figure:: sndr_sweep.png

   SNDR in 2 MHz against the tone's amplitude, from the model at tt and at the corner with the lowest SNDR.

.. figure:: dc_transfer.png

   Sinc2-weighted ones-density over 500 cycles at the three DC inputs at tt, on transistors (extracted
   integrator1) and from the model.

.. figure:: trim_transfer.png

   OTA1's offset in DC unity feedback against the trim code at tt, from the model's parameter testbench on the
   bias, the extracted integrator1, the trim reference and the DAC. The axis label of this copy reads
   input-referred offset; at the modulator's input a code is worth about a third more.

.. figure:: int1_settling.png

   First integrator's output for the worst step at tt, extracted integrator1 (``int1_settle``).

.. figure:: ota1_loop.png

   OTA1's differential loop gain and phase with its integration-phase feedback and load at tt, extracted
   integrator1 (``ota1_loop``).

.. figure:: integrator1_layout.png

   Layout of the first integrator (``make layout-png``).

Integration notes
-----------------

- Route CLKD to the controller's clock and D to its ``dout`` with short wires. The controller registers D once
  (the bitstream) and weighs that register, so D needs only to meet one flop's setup at the next CLKD edge.
- Drive CAL, RST and TRIM from the controller's registers. They change just after CLKD, in the middle of p2,
  where the switch phases do not glitch.
- The controller's flow constrains ``en`` and ``bias_good`` as asynchronous resets with no hold check. Connect
  ``bias_good`` to BG.
- ``saturated`` high after READY means that the input offset lies beyond the trim range, about +-42 mV at the
  input at tt, and the converter then carries the rest as an offset.
- The controller's RTL misses setup at 100 MHz at the slow cold library (sky130_fd_sc_hd__ss_n40C_1v60, the
  ss_cold corner), on the paths into floor_code, lower_wins and kept_sum. The flow repairs and times setup at
  ss_100C_1v60 alone, so time the controller at the cold library in your own flow. The miss is not mended.
