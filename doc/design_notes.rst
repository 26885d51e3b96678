Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix. Figures come from the
schematic unless they are marked as coming from the extracted integrator1 or from the model. Block figures come from that block's testbench in
``signoff sim signoff/modulator.toml BENCH --corner CORNER`` runs or from scratch decks of the same block.
Whole-modulator figures come from the ``tone``, ``dc``, ``trim`` and ``int1_settle`` testbenches at the corner
named, and the figures quoted as current are those of the CI sign-off run recorded in the README.

Bias and OTA
------------

Output common mode 15 to 25 mV low
   The first OTA runs were made without ngspice's ``ngbehavior=hsa``, which shifts the NMOS mirrors by 2 to 5%.
   Every block was tuned again with the setting that sign-off uses.

OTA1 phase margin of 46 degrees at ss_cold
   The switch resistance in series with Cs1 makes the feedback factor rise above 100 MHz, so the loop crossed at
   about 860 MHz near the folding pole. 175 fF of output compensation a side, a narrower PMOS cascode and a tail
   cut from 9 to 7 times IBIAS gave 64.7 degrees.

Bias core stalled at 0.6 uA at ss_cold
   The start-up discharge device did not turn on at 0.51 V, so the kick path stayed on. It is an lvt device now.

DC gain sweep fell back to gmin stepping
   A DC sweep of the OTA under ``hsa`` aborted with a singular matrix at ss_cold. The loop benches ramp a
   servo-driven OTA slowly in a transient instead.

Summing nodes without a DC path
   In p2 the summing nodes have no DC path, so the operating point of the loop benches failed or landed away
   from VCM. The benches put 1 Gohm across each Ci.

Slow wake of the OTA outputs
   A 4 Mohm sense divider made a slow pole-zero pair, and the outputs started at VSS. Power-down parks the
   outputs at VCM and the divider is 2 Mohm a side, so the outputs settle in 0.15 to 0.3 us.

OTA1 gain of 45.8 dB at ss_hot
   The output devices ran out of headroom when hot. Sinks of 3.5 instead of 5 times IBIAS, a wider cascode and a
   wider cascode-gate diode give 50.3 dB.

Clock generator and comparator
------------------------------

Comparator stuck at D = 1
   The SR latch loaded the StrongARM outputs with a capacitance that depended on the held state, a memory larger
   than 1 mV. Two isolation inverters a side removed it.

Comparator decision of 2.27 ns at ss_cold
   The regular-Vt input pair was barely on at a 0.81 V common mode. An lvt pair and lvt latch NMOS give 1.3 ns.

Non-overlap of 0.7 ns at tt
   Undersized stages on the feedback path, limited by slow PMOS rises. Stages skewed toward the critical edge
   give 0.33 ns.

CLKD after p2 fell at ss_cold
   The minimum inverters around the RC delay shifted threshold at ss_cold and both sections saw the same edge.
   Stronger inverters, opposite edges in the two sections and shorter resistors leave 1.38 ns.

Leakage of short PMOS
   pfet_01v8 at L = 0.15 leaks about 107 nA/um at ff, 105 C against 0.42 nA/um at L = 0.2. Logic PMOS in the
   clock generator and comparator use L = 0.2.

Metastable StrongARM at a held p1
   A transient that starts with CLK already high leaves the StrongARM at a metastable operating point that draws
   161 uA at ff, 105 C. The power-down bench holds CLK low.

Trim reference and DAC
----------------------

BSIM4 fatal error for a narrow long device
   A 0.42 um by 20 um nfet stops the model's parameter check at ss. The DAC unit is 0.6 um wide.

Trim reference loop gain of 22 dB at ss
   The first pass device was too weak, its gate sat at 0.48 V and the amplifier pair went into triode. A 6/4
   pass device and an lvt pair and load restored it.

Trim reference phase margin of 35 to 45 degrees
   The crossover rose to 12 to 15 MHz, near the pole at the sense node. Degenerating the pair with 100 kohm and
   a compensation capacitor give 77 to 80 degrees.

DAC leakage of 228 nA at ff, 105 C
   Minimum-length inverters. L = 0.5 brought it to 0.07 nA.

Trim step of 0.63 mV, then 0.81 mV, at tt
   I_u was first set for gm1 = 1.1 mS, and OTA1 came out at about 1.3 mS with trim and wiring loads. R_T is
   221 kohm now, for a 1.01 mV step at tt.

Whole modulator
---------------

Transient at 7.4 CPU-minutes per microsecond
   The first whole-modulator run took 15 minutes for 2 us. A 20 ps time step set the largest step, the trim DAC
   held 95 two-transistor units, and the sparse solver was used. A 0.2 ns step, one device per DAC bit with
   m = mult = 2^k (the kit scales its mismatch by 1/sqrt(mult), so each bit keeps the statistics of its units)
   and KLU bring it to about 1.1 CPU-minutes per microsecond at tt.

Integrator switches off at ss_cold
   Regular-Vt transmission gates near VCM at ss, -40 C, 1.62 V measured 55 kohm (NMOS) and 240 kohm (PMOS), so
   the integrators barely moved charge. The DC transfer error reached 25% of full scale and the settling step came
   out at a third of its size. Both integrators use lvt transmission gates now (4/0.15 and 8/0.35 in the first,
   half in the second), about 2.5 kohm at ss_cold, and the DC error there is 3.4%.

Integrator reset leaving 140 mV with the clock running
   A reset switch of 1/2 um could not pass each cycle's sampled charge, so the first integrator held a
   D-dependent output while in reset. The reset switch is 4/8 um in the first integrator and 2/4 um in the second.

First integrator settling, first landing
   The settling testbench measures the worst step 4 ns after p2 rises against the end of a 25 ns p2. Recorded
   attempts at tt: regular gates 3/6 um, 10.7%; twice the OTA1 bias current, 5.2%; lvt gates 4/8 um, 4.1% (33% at
   ss_cold); lvt gates 8/16 um, 3.4% (36% at ss_cold, so 4/8 um was kept). Probe runs then showed that the "1.3 ns
   tail" was not a fixed pole. OTA1 slewed for most of the window on half of a 140 uA tail into about 450 fF, its
   tail device left saturation at ss_cold (tail node at 0.12 to 0.20 V with the inputs at VCM), and the top-plate
   and reference switches put about 4 kohm in series with Cs1. The rework below is the fifth attempt.

Trim bit weights off by 1.8 LSB at ss_cold
   At ss_cold the constant-gm bias runs in weak inversion, where its current follows absolute temperature, so
   OTA1 carries a third less current while I_u drops 7%. At code 0 the whole DAC current is sunk from one folding
   node, the input pair must unbalance by about 40% of its current to absorb it, and the folding branch runs
   short. The offset then compresses near codes 0 and 63, which the bit-weight row reads as a weight error
   (1.8 LSB, 0.74 LSB once the integrator switches were fixed), and the mean step reads 1.28 mV. Both rows stay
   open for the corner work.

Trim step halved after the OTA1 rework
   OTA1's gm grew about 1.9 times, and the step follows I_u over gm1, so the step fell to 0.53 mV at tt. R_T is
   101 kohm now, for 0.93 mV at tt and 0.90 to 1.07 mV over the corners (``trim`` runs, schematic).

Trim DAC common-mode current on the folding nodes
   The DAC sank its whole 63 I_u from OTA1's folding nodes, and the CMFB absorbed it near the end of its range
   (output common mode 47 mV under VCM at tt, 64 mV at ss_cold). A 63-unit sink of the DAC's own unit feeds a
   PMOS mirror that returns 31.5 I_u into each folding node. The largest output common-mode error at codes 0, 32
   and 63 is now 1.9 to 14.2 mV (``ota1_cm_with_dac``, extracted integrator1).

Trim testbench on a transient fallback
   The trim testbench's operating point needed ngspice's transient fallback, because the StrongARM sat at a
   metastable point with the clock held high. The testbench now holds the clock low, keeps RST low and gives the
   summing nodes their DC path through a bench servo, so OTA1 sits in unity feedback with its inputs near VREFP.

First integrator rework
-----------------------

The top plates now sample VREFP, so OTA1's pair works near 1.1 V with room for its tail, and the top-plate
switches are PMOS with about 1.1 V of gate drive. The reference switches are PMOS to VREFP and NMOS to VREFN.
Reset ties the summing nodes to VREFP and shorts the feedback plates. OTA1 is its own subcircuit (``ota1`` in
``circuits/integrator1.spice``) with a 20 x IBIAS tail, a 48/0.35 um pair, folding sources of 1.1 times the tail
and 55 fF of compensation a side, and OTA2 keeps the shared ``ota`` cell.

The budget below was set before resizing. The simulated figures come from ``signoff sim signoff/modulator.toml
BENCH --corner CORNER`` runs of ``int1_settle`` and ``ota1_loop``. The loop and the extracted settling error are
on the extracted integrator1 (merged fingers, capacitance only). The schematic settling error, the slew current,
the tail headroom, gm1, the linear range and the switch resistance come from ``--schematic`` runs and scratch
decks of the same cell at its operating points.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Planned (ss_cold)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - OTA1 bias current (IBIAS)
     -
     - 20.4 uA
     - 20.7 uA
     - 13.4 uA
     - 21.2 uA
   * - slew current per side, half of 20 x IBIAS
     - 100 uA min
     - 201 uA
     - 203 uA
     - 129 uA
     - 208 uA
   * - tail VDS over its VDSAT
     - 1.5 min
     - 5.6
     - 3.9
     - 6.3
     - 8.0
   * - gm1
     - 1.5 mS min
     - 3.25 mS
     - 2.79 mS
     - 2.66 mS
     - 3.91 mS
   * - input pair linear range (gm at half)
     - 0.15 V min
     - 0.118 V
     - 0.139 V
     - 0.092 V
     - 0.102 V
   * - series resistance in p2 per side, top-plate plus reference switch
     - 1.4 kohm max
     - 0.60 kohm
     - 0.86 kohm
     - 0.81 kohm
     - 0.41 kohm
   * - loop crossover with the integration load (extracted)
     - about 450 MHz
     - 263 MHz
     - 223 MHz
     - 204 MHz
     - 323 MHz
   * - loop phase margin (extracted)
     - 65 deg design, 60 deg row
     - 72.3 deg
     - 75.7 deg
     - 73.5 deg
     - 69.7 deg
   * - settling error at 4 ns, schematic
     - 0.5% design
     - 0.15%
     - 0.29%
     - 0.25%
     - 0.12%
   * - settling error at 4 ns, extracted
     - 1% row
     - 0.22%
     - 0.87%
     - 1.41%
     - 0.20%
   * - settling error at 4 ns, extracted, enlarged bias core (CI)
     - 1% row
     - 
     - 
     - 0.94%
     - 0.20% lowest

The linear range misses its budget at three corners. A narrower pair widens it but costs settling and gain (at
ss_cold a 10 um pair gave 1.32% settling, and an 8 um pair with a 20 x tail 1.14% and 48.6 dB), so settling and
gain were kept. The folding pole meets 2.5 times the crossover only at its -3 dB point. The drawn wiring cuts the
loop crossover from about 300 MHz on the schematic to 204 MHz at ss_cold, mostly through the folding nodes (about
80 fF each to VDD and 50 fF to the output across the cascode), the summing nodes (about 45 fF each) and the
feedback plates, so ``int1_settling`` still missed at ss_cold on the extracted cell (1.41%) after five recorded
attempts. The bias core's larger devices (below) give OTA1 more current at ss_cold, and the row is met there now
with 0.94%.

Summing nodes off zero in reset with the clock running
   A 4 um reset switch left a third of each cycle's charge. It is 16 um now.

Output common mode 30 to 40 mV off
   Mirror devices with different finger widths and a sink at low VDS. Equal fingers, a 13 x IBIAS sink and a
   6 x IBIAS CMFB fixed it.

OTA1 gain of 44 to 49 dB at ss_hot
   Four stacked devices ran short of room at 1.62 V. Wider output devices and cascodes at L = 0.3 and 0.4 give
   50.9 dB.

Operating point at zero current at ss_cold
   The bias core's zero solution, the floating comparator latch and cold logic nodes. ``int1_settle`` gives node
   hints, holds the latch for the operating point and sets gmin to 1e-10, and it quits when the OTA1 bias current
   is under 1 uA.

Trim DAC return mirror 7 to 12% short
   The folding nodes sit only 0.15 to 0.23 V below VDD, so the PMOS return units are nearly out of saturation. A
   small amplifier holds the reference drain at the mean of the two outputs, and the residual common-mode current
   is under 1% of 63 I_u.

Trim bits 6% short at ss_hot after the R_T retune
   At 2.3 times the unit current the self-cascode's inner node rose above the switch source. The unit is 0.8/10 um,
   the cascode 2.5/0.5 um and the bit 5, 4 and 3 switches wider.

Trim testbench operating point
   A true operating point needed gmin stepping at every corner and still fell back to the transient one at ss_cold
   and ff_cold, and through 1 Gohm servos gmin and junction currents moved the offsets by up to 4%. The testbench
   now settles the core in a transient with 10 kohm servos and prints figures only when every code has stopped
   moving (within 2 uV over the last 100 ns of its slot).

Trim bit weights under mismatch at ss_cold
   Samples 5 and 8 of 8 gave 0.82 and 0.65 LSB with steps of 1.4 and 1.3 mV. The trim reference current stays
   within 1% over the samples, but the bias core runs in weak inversion at ss_cold, so its output per unit ranged
   from 4.5 to 8.7 uA and OTA1's tail from 185 to 332 uA. Two attempts had been recorded (1.8 LSB, then 0.74 LSB
   once the integrator switches were fixed, 0.82 LSB after the first integrator's rework).

   In weak inversion the core's current moves by dVth / (n Vt ln K), about 15% for each sigma of the 4/0.25 um
   pair's threshold difference, which matches the spread. The third attempt keeps K = 4 and R_B and makes every
   core device 8/0.5 um, four times the area at the same W/L, so the threshold difference and the current spread
   halve while the nominal currents stay close. The trim testbench at ss_cold then gives 0.49 LSB at worst
   (sample 5) and the row is met (``signoff sim signoff/modulator.toml trim --corner ss_cold --samples 8``,
   extracted integrator1). The longer devices also raise the core's current at ss_cold (OTA1's IBIAS from 13.4
   to 14.4 uA), which brings ``int1_settling`` there from 1.41% to 0.94%, and the wake at ss_cold grows from
   0.84 to 0.93 us.

Extracted runs twice as slow
   Magic extracts each finger as a device, 650 MOSFETs where the schematic of integrator1 has 70, and a 6 us
   whole-modulator run did not finish in 10 minutes. ``make extract`` merges equal parallel fingers
   (``sdm/merge_fingers.py``), which brings the tone back to about 8 minutes of CPU.

Merged fingers binned as one wide device
   The first merge wrote each device as one finger of the summed width, so the models binned it by that width.
   OTA1's output common mode with the trim DAC then read 22 to 36 mV where the schematic gives 2 to 14 mV. The
   merge keeps the finger count as nf now, and the extracted and schematic figures agree.

Tone record against its ideal figure
   In the CI run the 1024-cycle tone at tt gives 46.5 dB on the extracted integrator1, against 49.6 dB from the
   ideal loop fed the same instants, so the circuit adds about -49 dBc where the plan allows -57 dBc. Earlier runs
   of the same testbench gave 51.2 dB against 51.7 dB (first sizing of the rework, schematic) and 51.4 dB against
   53.2 dB (an extracted netlist whose merged fingers were binned as one wide device). The ideal figure of a
   1024-point record spreads about 6 dB with the tone's phase, so only the gap is read. Which non-ideality makes
   the gap has not been traced yet (settling at tt is 0.22%, and the extra Ci1 from the unit fringe lowers the
   first integrator's gain to about 0.47), and the tone has not been run at ss_cold.

Layout of the first integrator
------------------------------

Gate contacts left unconnected
   LVS counted 14 lvt devices against 11. With the bottom gate contact switched off, the kit's generator centres
   the device again, so the gate pads were not where the script expected them. Both contacts are drawn, and only
   the top ones are strapped.

Metal 1 at 0.08 um on narrow single fingers
   The kit's via-1 shape widens metal 1 sideways. On those fingers the via is drawn with its metals extended
   along the finger.

VSS shorted to the feedback plates
   Two capacitor rows sharing one channel had their stubs in the same columns. The row wired upward uses offset
   columns with a metal-4 jog.

Coupling between the two halves
   One channel per capacitor row and trunks at the far side gave 94 fF from SUMA to SUMB and 58 fF from FOLDP to
   FOLDN, and the loop crossed at 242 MHz at tt. Pairs of rows now share a channel, each trunk sits in the free
   slot nearest its pins, the A and B halves run at opposite ends of each channel with VSS shields beside them,
   and the couplings fell to 11, 3 and under 3 fF.

Odd finger counts in the input pair
   The common-centroid pair is split into halves, so each device needs an even number of fingers. The pair is
   4 fingers of 10 um.

Layout script that failed without failing make
   Magic returned 0 after a Tcl error in the script, and make kept the old GDS. The layout target now deletes the
   GDS first and fails when none is written.

Second integrator rework
------------------------

At ss_cold the second integrator left 15% of a 0.09 V step and 40% of a 0.48 V step at the end of p2. Its top
plates sampled VCM, so OTA2's pair worked at VCM and its tail node sat at 0.17 V with the sinks at 0.13 V. OTA2
now follows OTA1. The top plates sample VREFP through PMOS switches, the reference switches are PMOS to VREFP and
NMOS to VREFN, and the reset ties the summing nodes to VREFP and shorts FBP to FBN. The ``ota`` cell is a scaled
copy of ``ota1`` with an 18 x IBIAS tail, a 24/0.35 um pair, folding sources of 1.1 times the tail and no
compensation capacitor. It draws 487 uA at tt (0.88 mW), about 270 uA more than before.

The planned column scales the first integrator's budget by Cs2 = 100 fF and Ci2 = 200 fF (0.4 times
Cs1 and Ci1). The charge per side scales by 0.4 and the worst bottom-plate step grows from 0.45 V to
0.71 V a side, so the slew current is 100 uA x 0.4 x 0.71 / 0.45, about 60 uA. gm2 scales with the
load and the series resistance with 1/Cs2, which keeps the first integrator's time constants, and so
its crossover. The figures come from ``signoff sim signoff/modulator.toml BENCH --corner CORNER``
runs of ``ota2_loop`` and ``int2_settle`` (integrator2 schematic, integrator1 extracted), and from scratch decks of the same netlists at
their operating points (bias current, slew current, tail headroom, gm2, switch resistance, supply
current).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Planned (ss_cold)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - OTA2 bias current (IBIAS)
     -
     - 10.3 uA
     - 10.6 uA
     - 7.6 uA
     - 10.5 uA
   * - slew current per side, half of 18 x IBIAS
     - 60 uA min
     - 92 uA
     - 94 uA
     - 66 uA
     - 92 uA
   * - tail VDS over its VDSAT, inputs at VREFP
     - 1.5 min
     - 5.6
     - 3.7
     - 5.9
     - 8.2
   * - gm2
     - 0.6 mS min
     - 1.52 mS
     - 1.32 mS
     - 1.34 mS
     - 1.78 mS
   * - series resistance in p2 per side, top-plate plus PMOS reference switch
     - 3.5 kohm max
     - 1.67 kohm
     - 2.39 kohm
     - 2.25 kohm
     - 1.14 kohm
   * - loop crossover with the integration load
     - about 450 MHz
     - 365 MHz
     - 309 MHz
     - 306 MHz
     - 446 MHz
   * - loop phase margin
     - 65 deg design, 60 deg row
     - 72.0 deg
     - 76.5 deg
     - 73.6 deg
     - 68.2 deg
   * - settling error 4 ns into p2, worst of six steps
     - 1% design, 2% row
     - 0.34%
     - 0.62%
     - 0.83%
     - 0.27%
   * - error of u2 when the comparator decides, real clock
     - 2% row
     - 1.23%
     - 1.36%
     - 1.45%
     - 1.27%
   * - OTA2 supply current
     - 500 uA max at tt (0.9 mW)
     - 487 uA
     -
     -
     -

The 0.71 V step is a differential step of u2, where the bottom plates move 0.71 V a side. ``int2_settle`` runs six
steps (+0.71, -0.71, +0.62, +0.30, +0.09 and -0.09 V), each twice: once with a 15 ns p2 for the final value and
the 4 ns point, and once on the real 10 ns clock, where u2 is read when the comparator's latch outputs have parted
by 0.1 V. That is the onset of regeneration, and the decision cannot change after it.

OTA2 loop bench on the transient fallback
   At ss_cold ``ota2_loop`` converged only through the transient fallback, with the summing nodes at 0.78 V and
   the tail at 0.12 V, because junction leakage and gmin outweighed the 1 Gohm servo. The summing nodes are now
   held at VREFP plus the feedback plate's excursion from VCM through 10 Mohm, and the bench sets gmin to 1e-10.

Compensation capacitor that slowed the second stage
   With the 30 fF output capacitor of the old cell the error at ss_cold was 1.41%. Without it the loop keeps 68
   degrees or more at every corner and the error is 0.63% on the first sizing.

Error at the decision of 2.8 to 3.4% on the smallest steps
   The top-plate switch's charge at the end of p2 splits differently through the PMOS and the NMOS reference
   switch, so it depends on D, and the comparator's regeneration kicks u2 by up to 3 mV. The top-plate switches
   were narrowed from 10 to 8 um, and u2 is read at the onset of regeneration. Read when the latch outputs have
   parted by half the supply, the 0.09 V steps still give 2.7% at tt and 2.8% at ff_cold.

Reset leaving 21 mV on u2 at ss_cold
   The 2/4 um short between FBP and FBN was too weak with the clock running (138 mV peak). At 4/8 um it leaves
   4.6 mV.

Output common mode 21 mV off at ss_hot
   The CMFB pair was in moderate inversion. A 40/0.3 um pair brings the error to 15 mV.

First integrator under mismatch
-------------------------------

OTA1's tail is 20 x IBIAS, and IBIAS comes from the weak-inversion core. With K = 4 its current spread about 9%
per sigma at ss_cold (the core pair about 7%, the 4/1 um PMOS mirror 4%, R_B 2%), and 8 fixed-seed samples of
``int1_settle`` at ss_cold gave 0.56 to 2.84%. Settling falls steeply below about 14.5 uA of IBIAS (11.5 uA gives
5%). In weak inversion the core's current moves by dVth / (n Vt ln K), so the core now has K = 16 with R_B
lengthened from 4.4 to 9.1 um to keep about 10 uA at tt, and the PMOS mirror devices are 8/2 um, four times the
area at the same W/L. OTA1's line is two units of 1.25 times MP2, so OTA1 runs on 25 uA at tt. The trim step is
I_u / gm1, so the trim reference's mirror to the DAC rose from 1:8 to 1:10 with it.

The figures come from ``signoff sim signoff/modulator.toml int1_settle --corner CORNER`` runs (extracted
integrator1), with ``--samples 8`` for the mismatch columns, and from a scratch copy of the bench whose OTA1 bias
line is scaled for the -3 sigma point.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - OTA1 bias current, K = 4 and 20 uA line
     - 20.4 uA
     - 20.7 uA
     - 14.35 uA
     - 21.2 uA
   * - OTA1 bias current now
     - 25.6 uA
     - 26.4 uA
     - 18.67 uA
     - 25.8 uA
   * - settling error, step from reset
     - 0.226%
     - 0.631%
     - 0.537%
     - 0.169%
   * - settling error, step to the swing edge (the row's figure)
     - 0.270%
     - 0.771%
     - 0.597%
     - 0.204%
   * - worst of 8 samples
     - 0.285% (sample 7)
     - 0.802% (sample 2)
     - 0.652% (sample 4)
     - 0.218% (sample 7)

Over the 8 samples at ss_cold IBIAS has a sigma of 0.49 uA, 2.6% of its nominal (a 40-sample run of the bias
alone gives 3.4%, against 9.1% with K = 4). With OTA1's current scaled to its -3 sigma value of 17.19 uA (nominal
x 0.921) the error at ss_cold is 0.69%, and at the 40-sample sigma (x 0.898) 0.72%. A -3 sigma current with the
old spread (x 0.79) would give 1.08%. The design point of 0.6% at ss_cold is met with 0.597%, so that margin is
thin. Run once with 8 samples at ss_cold, the wake settles in 0.744 to 0.794 us and the trim step lies between
0.968 and 1.102 mV, and no sample misses.

Step to the swing edge 10 to 25% worse
   The bench now takes the worst 0.45 V step a second time from about 0.36 V, so the output ends near 0.80 V
   differential. With the old current this step gave 1.006% at ss_hot, because OTA1's output stage runs short of
   room 0.4 V from VCM. The 1.25 times higher current brings it to 0.771%. At 1.5 times the gain at ss_hot fell
   to 49.5 dB and the output common mode with the DAC to 22.6 mV, so 1.25 times is the most the gain row allows.

OTA1 gain of 49.92 dB at ss_hot after the trim reference went to 1:10
   The DAC's larger current loads the folding nodes through the return mirror's PMOS, which sit near triode. The
   return units are 20 um instead of 12 um, which gives 50.26 dB (16, 24 and 32 um level off near 50.3 dB).

Reading at 4 ns moved by 0.4 mV with the bench's input
   The input edge coupled through the open input switches. The input now changes 12.5 ns into the long p2.

Trim bench on the transient fallback in ss_hot samples 4 to 6
   Gmin and source stepping failed. The transient now starts from 0 V (``uic``) with EN low and the comparator
   latch set, so the core wakes as at power-up before the first code.

Bias restart and bias good
--------------------------

The first start-up charged a capacitor while EN was low and fired once at EN rising. It is replaced by a detector
and a kick. A copy of half the core current (gate VP, half of MP2) is compared with one unit of MN1 degenerated by
a resistor equal to R_B, and the copy wins once the core carries about half its final current (0.42 to 0.55 of
it while the core starts). While EN is high and the detector reads low, a NOR drives a 1/0.5 um NMOS that pulls VP
down. The detector node is held low by a long NMOS gated by VP whenever the core is off, because VP then sits at
VDD. Once the core runs, the kick is off and the detector branch carries 4 to 5 uA, a share of the core current
like an output leg. Nothing in it draws current while EN is low. A small extra copy, switched in while the flag is
high, gives the detector hysteresis (it lets go at 0.19 to 0.40 of the final current).

Bias good (BG) is the detector through two inverters, a 185 kohm and 20 x 20 um MIM filter (about 100 ns, emptied
while EN is low) and a gate with EN, so BG falls at once with EN. A 60 ns glitch of the detector leaves BG high,
and a 200 ns one drops it within 113 to 198 ns. With the supply steady BG rises 67 ns (ff_cold) to 139 ns
(ss_hot) after EN, and the core is within 1% after 65 to 95 ns. The controller's asynchronous clear is EN and BG
together.

``bias_restart`` ramps VDD from 0 to the corner's supply in 10 us with EN tied to the supply, and then dips VDD to
1.3 V for 1 us, with the integrators in place as in ``wake``. Its figures, from ``signoff sim`` runs (extracted
integrator1):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - core current 1 us after the ramp or the dip
     - 10.33 uA
     - 10.61 uA
     - 7.55 uA
     - 10.44 uA
   * - bias and OTA outputs within 1% after the ramp
     - 0.154 us
     - 0.197 us
     - 0.186 us
     - 0.122 us
   * - the same after the dip
     - 0.257 us
     - 0.256 us
     - 0.408 us
     - 0.203 us

BG is high before VDD is back in every case, so both bias-good figures read 0. On the ramp BG rises at 5.8 to
7.5 us, with VDD at 0.94 to 1.21 V, 1.2 to 1.6 us before the core reaches half its current. At that supply the
kick holds the detector's copy up while the starved core carries only nanoamperes. In the dip the core falls to 36
to 56% of its current and BG stays high through the hysteresis and the filter. Both happen only with VDD under
1.62 V, which the datasheet leaves to the chip's supervisor, and EN must be asserted again after such an event.
With the supply in range a dead core always gives BG low and a kick.

The planted fault ``bias_startup_one_shot`` puts the one-shot back. It leaves the core at 0.0007 uA or less after
the ramp at tt, ss_cold and ff_cold, where every ``bias_restart`` figure finds no value. At ss_hot leakage starts
the core at 9.45 us, before VDD is back, and the figures look normal there.

Bias stalled at 0.6 uA for 150 ns at ss_cold on a wake
   The one-shot tied VP to VN until its capacitor discharged on the stalled current. The kick pulls VP alone and
   stops when the detector trips, so the wake's bias currents settle in 0.105 us at ss_cold (0.225 us before) and
   ``wake`` reads 0.764 us there.

Detector reading good at 10% of the current on a slow ramp
   The hysteresis copy, 0.5/1 um, carried about a quarter of the main copy through narrow-width effects. At
   0.42/4 um it carries a few percent.

Slower start-up once the core took K = 16
   VP carries about four times the capacitance, and a 0.42/1 um kick needed 171 ns at ss_cold. A 1/0.5 um kick
   needs 95 ns (0.5 and 2 um were both slower). A kick into VN was slower and locked up at 17.5 uA at ff_cold.

Restart testbench of 9 to 10 minutes at ff_cold
   The clock generator takes about 17 Newton iterations a time point at -40 C against 5 at 27 C, and with the
   clock running the testbench took 9 minutes at ff_cold. trtol, reltol, abstol, gmin and slower clock edges did
   not help. The testbench now holds the clock low (p2, integrators in reset), which leaves the bias and OTA
   outputs to be judged, and all four corners take 37 s of wall time on four cores. The wake testbench keeps the
   clock running. It also sets trtol = 20, which moves the sampled outputs by under 0.05%.

Operating points and run time
-----------------------------

OTA1 loop bench on a false operating point
   At ss_cold ``ota1_loop`` converged only through the transient fallback, and that operating point gave a loop
   crossing at 303 MHz with 69.5 degrees, where the true one crosses at 217 MHz with 73.7 degrees. The cause was
   the copy of OTA1 that measures the static transfer: its servo closes a DC loop of very high gain that gmin and
   source stepping never converge. That copy is now powered down at the operating point and enabled 100 ns into
   its transient, and no run of the bench falls back.

Tone testbench near its time-out
   The 1024-cycle tone took 10.3 minutes here with other runs on the machine, against 15 minutes. Its limit is 20
   minutes now, as are those of ``dc`` and ``bias_restart``, and ``trim_sign``'s is 15. A larger truncation
   tolerance (trtol = 15) would have cut the tone by 29% and reltol = 2e-3 by 25%, but both change the integration
   accuracy. With the tone's time step (0.2 ns, at most 1 ns) the int1_settle step at ss_cold reads 0.54% where
   its own 10 ps step gives 0.94%, and with trtol = 15 as well it reads 0.18%. So the tone keeps ngspice's default
   tolerances, and its settling is seen less sharply than in ``int1_settle``, which is the row that judges it.
   In the CI run of commit 6884872 the tone took 10.9 minutes, and 10.7 minutes alone afterwards, so it still
   misses half of its 20-minute limit by 0.7 minutes.

Model parameters on the transient fallback in two mismatch samples
   With the new bias core, the static-transfer testbench of ``sdm/model_params.py`` fell back to the transient
   operating point in sample 4 at ss_hot and sample 1 at ss_cold, even though it starts powered down, so
   ``model_offset`` gave no figure there. Its transient now starts from zero volts (``uic``), as the trim
   testbench's does, and the 16 samples at ss_hot and ss_cold run.

Second stage's settling in the model
   The model's second integrator settled at once. The settle testbench of ``sdm/model_params.py`` now runs nine
   long integration phases whose inputs and decisions walk integrator 1's output so that integrator 2 takes steps
   of about 0.1 to 0.6 V in both directions, and it reads both outputs at the end of a normal p2, when the top
   plates open and the comparator takes the held u2. Each stage gets its own table of error against step size.
   At ss_cold the second stage now leaves 0.16 to 0.77% of a step there (model run of this change, after the
   rework). The first stage's table now holds steps in both directions too.

Long transistor tones
---------------------

``make long-tone`` runs the tone testbench on an 8192-cycle record (tone at bin 40, 488 kHz) at tt and ss_cold and
prints, beside the transistors' SNDR, the ideal loop's figure on the same clock instants at the testbench's phase
and over 16 evenly spaced phases. The run below was made on the circuits of commit 17526ee, except that the trim
DAC's return units were still 12 um wide instead of 20 um (extracted integrator1, the other blocks schematic).
It took 92 minutes of wall time for the two corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Ideal, same phase
     - Ideal, mean of 16 phases (least to most)
     - Gap to the mean
     - Model, 2^16 points (ideal 49.62 dB)
   * - tt
     - 49.36 dB
     - 50.50 dB
     - 49.80 dB (49.19 to 50.50)
     - 0.44 dB under
     - 49.75 dB
   * - ss_cold
     - 49.95 dB
     - 50.61 dB
     - 49.40 dB (48.90 to 50.61)
     - 0.55 dB over
     - 49.86 dB

Before the rework the same record read 48.11 dB at tt against a mean of 49.81 dB, 1.7 dB under. The gap at tt is
now within the 0.5 dB allowed, so no mend was made. The model's figures come from the ``model`` runs of the
sign-off run of commit 17526ee (made before CI, with 6 cores). ``sdm/model_budget.py`` on those runs' parameters, with one non-ideality at a
time against 49.57 dB with every parameter ideal, gives the second integrator's settling 49.15 dB at tt and
49.03 dB at ss_cold (about -59 dBc), OTA2's static transfer 49.10 and 49.05 dB (about -59 dBc), and the first
integrator's settling 49.56 and 49.33 dB (-76 and -62 dBc). The other groups add nothing that a 2^16-point record
resolves, and all together read 49.75 and 49.86 dB, because the single record's noise moves by a few tenths of a
dB with any change of the loop's state. The comparator's timing adds to the second stage's error: ``int2_settle``
reads 0.27 to 0.83% 4 ns into p2 but 1.23 to 1.45% at the decision, from the top-plate switch's charge as p2 ends
and the latch's kick. The model reads its table at the end of a normal p2 and leaves that difference out.

Crossings
---------

Each block's shortest testbench was run once at the crossings that the four sign-off corners miss, with
``make crossings`` (``signoff run sweeps/crossings.toml``, outside CI, integrator1 from its merged extracted
netlist as in the modulator configuration, the other blocks schematic). ss_cold_rclow is ss, 1.62 V, -40 C with
resistors and capacitors low, ff_hot_lowv is ff, 1.62 V, 105 C with typical passives, and ff_cold_rchigh is ff,
1.98 V, -40 C with resistors and capacitors high. The run below was made on commit 4953e72 and took 5.8 minutes of
wall time on 8 cores. Every result is listed, failures too, and the rows that miss stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_rclow
     - ff_hot_lowv
     - ff_cold_rchigh
   * - ``int1_settling``
     - at most 1 %
     - 0.249
     - 0.339
     - 0.246
   * - ``int2_settling``
     - at most 2 %
     - 0.326
     - 0.346
     - 0.321
   * - ``int2_settling_decision``
     - at most 2 %
     - 1.48
     - 1.1
     - 1.35
   * - ``ota1_phase_margin``
     - at least 60 deg
     - 74.3
     - 74.8
     - 70.9
   * - ``ota1_cm_phase_margin``
     - at least 45 deg
     - 99.3
     - 99.6
     - 95.6
   * - ``ota2_phase_margin``
     - at least 60 deg
     - 72.1
     - 73.8
     - 69.5
   * - ``ota2_cm_phase_margin``
     - at least 45 deg
     - 92.5
     - 90.7
     - 83.6
   * - ``trim_range``
     - at least 24 mV
     - 34.7
     - 30.7
     - 29
   * - ``trim_reference_phase_margin``
     - at least 45 deg
     - 84.8
     - 86
     - 84.2
   * - ``wake_settling``
     - at most 1 us
     - 0.524
     - 0.414
     - 0.604
   * - ``bias_startup``
     - at least 1 uA
     - 10.3
     - 11.4
     - 7.65
   * - ``trim_step``
     - 0.85 to 1.15 mV
     - 1.1
     - 0.974
     - 0.921
   * - ``trim_bit_weights``
     - at most 0.5 LSB
     - 0.232
     - 0.0951
     - 0.215
   * - ``ota1_gain_over_swing``
     - at least 50 dB
     - 52.2
     - 49 (missed)
     - 54
   * - ``ota2_gain_over_swing``
     - at least 45 dB
     - 53.4
     - 53.4
     - 55
   * - ``ota1_cm_control``
     - at most 30 mV
     - 21.4
     - 9.13
     - 17.1
   * - ``ota1_cm_with_dac``
     - at most 20 mV
     - 20.5 (missed)
     - 8.84
     - 16.4
   * - ``ota2_cm_control``
     - at most 30 mV
     - 18.3
     - 6.23
     - 14.4
   * - ``clock_nonoverlap_min``
     - at least 0.2 ns
     - 0.509
     - 0.363
     - 0.236
   * - ``clock_nonoverlap_max``
     - at most 0.6 ns
     - 0.546
     - 0.396
     - 0.257
   * - ``clock_gated_gap``
     - at least 0.15 ns
     - 0.361
     - 0.257
     - 0.167
   * - ``clock_p2d_delay``
     - at most 0.3 ns
     - 0.231
     - 0.167
     - 0.109
   * - ``clock_p2_high``
     - at least 4.2 ns
     - 4.52
     - 4.65
     - 4.77
   * - ``clock_clkd_after_p2d``
     - at least 1 ns
     - 1.85
     - 1.9
     - 2.09
   * - ``clock_clkd_before_p2_fall``
     - at least 1 ns
     - 2.45
     - 2.58
     - 2.56
   * - ``comparator_decision``
     - at most 2 ns
     - 1.3
     - 0.65
     - 0.427
   * - ``comparator_errors``
     - at most 0
     - 0
     - 0
     - 0

The trim step at ff_cold_rchigh, which missed in the first release's run (0.846 mV), is met now that the trim
reference's mirror rose with OTA1's current. Two rows miss.

OTA1's gain over its swing at ff_hot_lowv
   49.0 dB against 50 dB (49.8 dB in the first release's run). At 1.62 V and 105 C OTA1's stacked output devices
   run short of room at the swing edge, and the trim DAC's return units, whose current rose with the 1:10
   reference mirror, load the folding nodes near triode. A scratch run of ``ota1_loop`` at ff_hot_lowv with
   OTA1's line back at 20 uA gives 49.27 dB, so the higher OTA1 current costs only 0.27 dB of the loss. Attempts
   recorded so far, all at ss_hot where the same limit applies: the return units at 16, 20, 24 and 32 um instead
   of 12 um (20 um gives 50.26 dB, and wider ones level off near 50.3 dB) and OTA1's current at 1.5 times (49.5
   dB). OTA1's devices are drawn, and a resize of its output stage is left to the redraw of integrator1.

OTA1's output common mode with the DAC at ss_cold_rclow
   20.5 mV against 20 mV. With low resistors the trim reference's unit current is high, and the DAC's return
   mirror, which sits near triode on the folding nodes, leaves a larger common-mode current. It is new in this
   release. The same scratch run with OTA1's line at 20 uA gives 15.4 mV, so it follows the higher OTA1 current
   as much as the DAC's. No attempt to mend it has been made yet.

Real-number model
-----------------

The model in ``model/`` is one SystemVerilog module a block and runs in Icarus with the controller RTL. Both
integrators follow their difference equations with the gain of their capacitor ratio. Each OTA's input error is
read from its measured static transfer, and the charge balance on the summing node,
u[n+1] = u[n] + a (x - y) + e(u[n]) - (1 + a) e(u[n+1]), is solved by fixed-point iteration. The first
integrator then keeps the fraction of its step that its settling table gives for that step size, so slewing is
carried. The comparator has its offset and hysteresis. The trim DAC is the 64-code table of OTA1's offset in DC
unity feedback, added at the input, and the noise of both phases is one seeded Gaussian draw a cycle at the
input. With ideal parameters the model gives the ideal loop of ``sdm/loop.py`` bit for bit
(``tests/test_model.py``).

Each model testbench measures its own parameters at its corner and sample through ``sdm/model_params.py``, which
writes small decks around the listed cells (bias, extracted integrator1, integrator2, trim reference and DAC,
comparator, clock generator) and fails when a deck fails, falls back to a transient operating point or leaves a
value unsettled. The figures below come from ``signoff sim signoff/modulator.toml model`` at the four corners
(model, with integrator1 extracted).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - OTA1 gain at +-0.9 V differential output
     - 496
     - 427
     - 401
     - 513
   * - first integrator error at p2 falling, 0.9 V step
     - 0.19%
     - 0.43%
     - 0.41%
     - 0.13%
   * - trim table, code 0 and mean step
     - 29.1 mV, 0.925 mV
     - 29.3 mV, 0.932 mV
     - 33.8 mV, 1.073 mV
     - 28.4 mV, 0.902 mV
   * - noise at the input per sample, p1 and p2 (estimate from .noise)
     - 135 and 424 uV
     - 147 and 432 uV
     - 113 and 320 uV
     - 120 and 411 uV
   * - wake, bias and OTA outputs within 1%
     - 0.55 us
     - 0.69 us
     - 0.85 us
     - 0.40 us

Non-ideality budget
   The ideal loop gives 49.0 to 49.9 dB over the tone's phase on 2^16 points at -6 dBFS, so the 48 dB row
   leaves about -57 dBc for every non-ideality together (-60 dBc design). ``python3 -m sdm.model_budget`` reruns
   the model with one measured group at a time and the rest ideal, from the parameter file of a model run, and
   gives the power each group adds to the same record. The figures below are from the ss_cold and tt parameter
   files of the runs above. A group whose SNDR lands within about 0.3 dB of the ideal record is inside the
   spread that any small change of the loop's state gives the quantization noise of one record, so its added
   figure is an upper bound rather than a measurement.

.. list-table::
   :header-rows: 1

   * - Non-ideality
     - Budget
     - Estimate from the design
     - Model, tt
     - Model, ss_cold
   * - thermal noise (estimate from .noise)
     - -66 dBc
     - -67.5 dBc (445 uV per sample at the input, OSR 25)
     - -58.7 dBc
     - below resolution (50.10 dB)
   * - first integrator settling
     - -65 dBc
     - under -65 dBc
     - -57.9 dBc
     - below resolution (50.86 dB)
   * - OTA1 and OTA2 static transfer (gain and distortion)
     - -62 dBc
     - under -65 dBc
     - -63.5 and -58.4 dBc
     - -84.1 and -58.5 dBc
   * - comparator, capacitor ratios, trim table
     - 
     - negligible
     - below resolution, below, -69.5 dBc
     - below, below, -66.6 dBc
   * - all together
     - -57 dBc max, -60 dBc design
     - 
     - -63.4 dBc (49.40 dB)
     - -60.4 dBc (49.23 dB)

Model parameters from operating points that never converged
   Every DC sweep point of the transfer and trim decks needed gmin stepping, even 0.1 uV from a converged point,
   and at ss_cold the sweeps and four of eight mismatch samples fell back to ngspice's transient operating point.
   The Newton trouble sits at OTA1's CMFB mirror diode (gate on the cascode drain CMO). The transfer and trim
   parts are transients from power-down that hold each target or code until its drift over the last 20 ns is
   under a limit, and at tt they agree with true operating points within 0.8 uV.

Trim table about 1 mV low at code 0
   The first trim deck held P1DCAL high together with p2d, which shorted VCM to the references through the bottom
   plate switches. P1DCAL is held low as in p2, and the table agrees with the trim testbench within 0.001 mV at
   tt.

Settling read against a kicked output
   The output takes a 2 mV kick as p2 rises and falls, so the small steps read wrong errors. The settled value is
   read 1 ns before the long p2 ends and the error is taken against the ideal step.

Sampling noise under kT/C
   .noise gives the sampling phase 0.74 of kT/C, because the kit's switch in triode makes about 70% of 4kT/R
   (a lone switch with 250 fF gives 108 uV against 129 uV). The figure stays as .noise gives it and is marked as
   an estimate.

A weak first OTA made the parameter benches fail
   With one of the two OTA1 bias units left out, the trim deck's codes still drifted 2 to 3 uV over the last
   20 ns of a slot, against a 2 uV limit, and a slot half as long again barely reduced it. The model needs each
   offset to about 1% of a step, so the limit is 10 uV. OTA1's transfer is also kept over the range where it
   holds a gain of 20 (at least +-0.3 V), and the model clips the integrator at the table's ends, so a slow or
   weak OTA gives a figure instead of a failed run.

Controller
----------

``rtl/sdm_ctrl.sv`` follows the plan's sequence and counts (READY 1764 CLKD cycles after EN rises, of which
2 are the reset synchronizer), with three changes that its testbenches and flow forced.

Low end of the trim range
   The six trials only ever measure codes 1 to 63, so a search that rejected every trial could not tell an offset
   just inside the range from one beyond it, and offsets between -31.2 and -30.7 mV ended at code 0 with
   ``saturated`` set, up to one step off. When the first five trials are rejected, the last trial now measures
   code 0. Code 0 rejected ends at code 0 with ``saturated``. Code 0 kept leaves code 1 between codes 0 and 2;
   its sum is taken as the mean of theirs, so code 0 wins where 3 S0 + S2 <= 0 and code 2 where S0 + 3 S2 > 0.
   The logic testbench found no failure over 508 offsets from -33 to +33 mV afterwards.

Setup at the slow corner
   The first flow run missed setup by 6.8 ns at ss_100C_1v60. The path ran from the comparator decision through
   the sum's adder, the keep decision, the bracket compares and the final code into TRIM. The sums now take the
   retimed bitstream, so each tap weighs the decision of the cycle before, and the keep decision reads the
   registered sum (the last tap weighs 1, so the new sum is positive exactly when the old one is at least 0 after
   a high decision or at least 2 after a low one). The bracket is settled in the two cycles after CAL opens, and
   TRIM takes its final code 2 cycles after CAL, 6 before READY.

Input delay of D
   With D constrained 4.5 ns after CLKD, the decision's own path to the sum registers missed by 0.5 ns. With the
   retimed bitstream D reaches one register only.

Controller flow
---------------

``flow/run.py`` runs the PDK's stock OpenROAD flow for sky130hd on the controller from a copy of the RTL in its
run folder, then times the routed design at ss_100C_1v60 and ff_n40C_1v95, each alone, with a 5% derate.

Ripple adders
   The platform's adder map built ripple carries from full adders, and synthesis left -12.6 ns. ``ADDER_MAP_FILE``
   is empty, so Yosys builds prefix adders.

ABC clock target
   The flow read the SDC's 10 ns period as 10 ps for ABC. ``ABC_CLOCK_PERIOD_IN_PS`` is 10000.

Unconstrained EN
   EN is asynchronous and had no input delay. It has an unclocked input delay of 0 with a 5 ns maximum delay and no
   hold check, and the timing script stops if ``check_setup`` is not clean.

Setup at the slow cold library
   The flow repairs and times setup at ss_100C_1v60 alone. At ss_n40C_1v60 (the ss_cold corner) the routed
   controller misses setup at 100 MHz on the paths into floor_code, lower_wins and kept_sum. Not mended yet; the
   miss stands in ``signoff/pending``.

Calibration on transistors
--------------------------

``make calibrate`` (run once, before the bias core's devices were enlarged) runs the whole modulator at tt (``sweeps/calibrate.toml``, integrator1 extracted) with the
controller RTL in ngspice through d_cosim, from power-down through the wake and the search, with a fixed input
offset applied as 125 nA into one summing node of integrator 1 (the charge of a 5 mV differential input each
cycle).

Controller clock through a bridge
   The first run ended at code 63 with ``saturated`` and READY after 12.8 us, 1285 CLKD cycles. d_cosim cannot step
   Icarus back when ngspice rejects a time step, so the analog CLKD's edges reached the controller more than once.
   With an XSPICE clock at the instant CLKD rises the trials land on their planned cycles. The controller then
   reads only D and EN through bridges.

Result
   The run of ``make calibrate`` (tt, integrator1 extracted, the controller RTL in d_cosim) and the model with the
   parameters of a ``signoff sim signoff/modulator.toml model --corner tt`` run and the same -5 mV offset added to
   its trim table (the current into the P summing node lowers u1, so it acts as a negative input) give:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Transistors
        - Model
      * - final code
        - 26
        - 26
      * - ``saturated``
        - 0
        - 0
      * - EN rising to READY
        - 17.633 us
        - 17.648 us
      * - offset left after the trim
        - -0.061 mV (sinc2 over 280 cycles after READY)
        - 0.019 mV (sinc2 over 8191 cycles after READY); 0.028 mV in the trim table at code 26

   The two READY times differ by where each bench places EN within the clock period. The transistor run took
   about 51 minutes of one core.
