Design notes
============

Each entry is a failure met while the blocks were designed, with its cause and the fix. Every figure comes from
the schematic, none from the model or an extracted layout. Block figures come from that block's testbench in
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

First integrator settling
   The settling testbench measures the worst step 4 ns after p2 rises against the end of a 25 ns p2. Recorded
   attempts at tt: regular gates 3/6 um, 10.7%; twice the OTA1 bias current, 5.2%; lvt gates 4/8 um, 4.1% (33% at
   ss_cold); lvt gates 8/16 um, 3.4% (36% at ss_cold, so 4/8 um was kept). Neither the reference impedance, the
   trim DAC nor bypassing the OTA bias lines changed the result. The tail of the step has a time constant of about
   1.3 ns, which barely moves with the OTA current, so OTA1 needs its large-signal response reworked. The row
   stays open.

Trim bit weights off by 1.8 LSB at ss_cold
   At ss_cold the constant-gm bias runs in weak inversion, where its current follows absolute temperature, so
   OTA1 carries a third less current while I_u drops 7%. At code 0 the whole DAC current is sunk from one folding
   node, the input pair must unbalance by about 40% of its current to absorb it, and the folding branch runs
   short. The offset then compresses near codes 0 and 63, which the bit-weight row reads as a weight error
   (1.8 LSB, 0.74 LSB once the integrator switches were fixed), and the mean step reads 1.28 mV. Both rows stay
   open for the corner work.
