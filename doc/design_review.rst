Design review
=============

The plan was reviewed before design against the requirements alone, and again later from a reading of the plan.
Each finding below was worked through a concrete case. The first twelve come from behavioural Python models of
the loop, the settling and the calibration search, and the last three from a reading of the plan. The fix column
says what changed, and the last column names the row or run that covers the case and whether it runs yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The ideal loop gives 49.2 to 51.0 dB at -6 dBFS depending on the tone. With non-idealities at -52 dBc
       the worst tone lands at 47.3 to 47.9 dB, under the 48 dB row.
     - high
     - Non-idealities budgeted at -57 dBc in total. The SNDR bench fixes one tone and prints the ideal figure of
       that record beside the result.
     - ``sndr`` (model, every corner, 505 kHz tone on 2^16 points at a fixed phase), ``ideal_sndr_db`` printed
       beside it. Runs.
   * - R2
     - The ideal loop over a 1024-point record gives 46.4 to 55.7 dB depending on bin and phase, so the 45 dB
       transistor row has no budget unless the record is fixed.
     - medium
     - 5 cycles in 1024 (488 kHz, HD3 in band) at a fixed phase. The post script prints ``ideal_sndr_db`` of
       that record from the ideal loop fed the same instants.
     - ``tone_typical`` (schematic, tt). Runs.
   * - R3
     - At ss_cold the charge moves only from gated p2d rising, the output first steps the wrong way through Ci
       (5.3 tau) and a 60 degree loop rings. At 350 MHz the error at 4 ns is 1.3 to 1.5%.
     - high
     - Window budgeted from gated p2d rising, OTA1 at least 480 MHz with its full integration load at both
       slow corners, 65 degrees design margin.
     - ``int1_settling`` at every corner (schematic now, extracted once drawn). Runs.
   * - R4
     - A common-mode probe at FB would measure a loop that never crosses over, because the CMFB loop closes
       inside the OTA.
     - medium
     - The OTA brings out CMO and CMI, the core joins them, and the common-mode Tian probe sits there.
     - ``ota1_cm_phase_margin``, ``ota2_cm_phase_margin``. Run.
   * - R5
     - Differential-difference CMFB sensing at ss_cold, 1.62 V loses control beyond about 0.1 V per output while
       the outputs swing 0.37 to 1.25 V.
     - medium
     - Resistive sensing with parallel capacitors, whose load counts in the OTA budget.
     - Project rows ``ota1_cm_control`` and ``ota2_cm_control`` (common-mode error over a +-0.45 V per-output
       sweep, every corner). Run.
   * - R6
     - At ff_cold, 1.98 V the CAL-gated p1d lines pass one more gate and can still conduct when p2 closes.
     - low
     - The cross-coupling feedback is taken from the gated delayed outputs after their drivers, with at least
       0.15 ns from a gated phase falling to the opposite phase rising.
     - Project row ``clock_gated_gap`` on the ``clock_gaps`` bench, every corner. Runs.
   * - R7
     - A trim DAC wired to the wrong folding node sends the search to code 63 (about 33 mV off) while an
       unsigned range row stays green.
     - high
     - ``trim_range`` is signed, on the core operating point. A whole-modulator run shows the density falling
       from code 0 to code 63. The model will take its trim sign and weights from the trim bench.
     - ``trim_range`` (every corner) and the project row ``trim_sign`` (tt). Run. The model measures its
       64-code table on the transistors at each corner and sample, so a wrong sign moves ``offset_trimmed``.
   * - R8
     - With every trial kept there is no rejected sum, and a register left at 0 wins the bracket, so code 64
       wraps to 0.
     - medium
     - An absent sum counts as larger than any measured one; the search stops at 63 or 0 and sets
       ``saturated``. Code 0 is measured in the last trial when every earlier one was rejected, so ``saturated``
       at the low end means an offset beyond the table (see the design notes).
     - ``logic_bench`` cases at best codes 0, 1, 62, 63 and beyond both ends. Runs. The planted fault
       ``bracket_keeps_larger`` is caught by it.
   * - R9
     - A synchronous reset never acts with the clock held, so ``saturated``, the bitstream and the sums can stay
       stale and READY high into the next wake.
     - medium
     - EN low resets every register asynchronously, and a two-stage synchronizer releases it.
     - ``logic_reset`` with the clock held low and high while EN is low, at power-up and in the middle of a
       calibration. Runs.
   * - R10
     - At a 0.4 V DC test input the first integrator reaches 0.47 V per side, beyond the 0.45 V that OTA1 is
       built for.
     - low
     - DC inputs at -0.3, +0.02 and +0.25 V, inside the envelope of the -6 dBFS tone.
     - ``dc_transfer`` and ``density_agreement`` (every corner). Run.
   * - R11
     - A unit current tied to the constant-gm bias scales the trim step by 2.2 from -40 C to 105 C, and the
       residual reaches 1.19 mV.
     - medium
     - The unit current is VREFP - VREFN across R_T, ratioed to the bias resistor, so the step follows R_B/R_T.
     - ``trim_range``, project row ``trim_step`` (every corner), ``trim_reference_phase_margin``,
       ``offset_trimmed`` (model, every corner, 8 samples). Run.
   * - R12
     - The blocks add up to about 280 MOSFETs, so whole-modulator runs dominate CI: about 25 minutes on 8
       cores and 85 to 95 minutes on 2.
     - medium
     - CPU time per microsecond measured on the tone deck and recorded in the README, with a ``minutes``
       limit on every bench.
     - README, CI run times. Recorded.
   * - S1
     - Codes 0, 31, 32 and 63 all hold T[4:0] equal, so the trim bench sees only the sum of the five lower
       weights. With T4 and T0 swapped the search leaves about 4 mV of offset while every row passes.
     - medium
     - The trim bench also measures codes 1, 2, 4, 8 and 16 and prints the largest bit-weight error. The
       model will take each measured weight.
     - Project row ``trim_bit_weights`` (every corner). Runs. The model takes the offset at all 64 codes.
   * - S2
     - Loop benches are AC at the balanced point, so a gain that drops with swing (HD3 near -52 dBc at
       ss_cold) passes every row while the model, on the balanced gain, still reports over 48 dB.
     - medium
     - The loop benches sweep each OTA's static transfer over its budgeted swing and print its lowest gain.
       The model will use that curve, and its SNDR tone will sit below 667 kHz so HD3 stays in band.
     - Project rows ``ota1_gain_over_swing`` and ``ota2_gain_over_swing`` (every corner). Run. The model reads
       each OTA's static transfer over +-0.9 V differential, loaded as in the core, and its tone sits at 505 kHz.
   * - S3
     - Against the end of a normal p2, or the held value, the settling bench would read about 0.4% where the
       true error at 4 ns is 2%, because charge not moved by the end of p2 is lost.
     - medium
     - The settling bench stretches p2 of the measured step to 25 ns and takes the final value at its end.
     - ``int1_settling``. Runs.

Review of the landed circuit
----------------------------

The first landed circuit was reviewed from its netlists and from probe runs of ``int1_settle`` and
``ota1_loop`` with more nodes saved and the real trim reference and DAC in place. The findings below were worked
on schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - OTA1 slewed for most of the integration window. At tt the output slewed until about 2.7 ns and then
       settled with a time constant near 1 ns (4.1% at 4 ns). At ss_cold the tail device sat at 0.12 to 0.20 V,
       out of saturation, and the step was 33% short at 4 ns. The top-plate and reference switches added about
       4 kohm in series with Cs1 at ss_cold.
     - high
     - OTA1 is its own cell with a larger tail, folding and sink current and less compensation. The top plates
       sample VREFP, so the input pair works near 1.1 V with tail headroom and the top-plate switches are PMOS
       with about 1.1 V of gate drive. The reference switches are PMOS to VREFP and NMOS to VREFN. The reset ties
       the summing nodes to VREFP and shorts the feedback plates. The settling budget is in the design notes.
     - ``int1_settling`` (every corner), ``ota1_phase_margin``, ``ota1_gain_over_swing``.
   * - F2
     - The trim DAC sank its whole 63 I_u of common-mode current from OTA1's folding nodes. The output common
       mode sat 47 mV under VCM at tt and 64 mV at ss_cold, and ``ota1_loop`` did not see it because it put
       20 fF capacitors in place of the DAC.
     - high
     - A source matched to the 63 DAC units returns 31.5 I_u into each folding node. ``ota1_loop`` carries the
       real trim reference and DAC at the centre code for every row it prints.
     - Project row ``ota1_cm_with_dac`` (codes 0, 32 and 63, every corner), ``ota1_cm_control``.
   * - F3
     - The trim testbench's operating point converged only through ngspice's transient fallback, so its rows
       rested on an unsettled state.
     - medium
     - The trim testbench holds the clock low and measures OTA1 in unity feedback through a bench servo, on a
       true operating point.
     - ``trim_range``, ``trim_step``, ``trim_bit_weights`` (every corner), with no fallback note.
   * - F4
     - A 1024-point record's ideal figure spreads about 6 dB with the tone's phase, so the ideal figure quoted
       beside the transistor tone was a favourable record and not the loop's SQNR (49.0 to 49.9 dB over 2^16
       points).
     - medium
     - The README and the design notes say so where the figure is quoted, and the gap between the transistor
       record and its ideal figure is read as the circuit's share.
     - ``tone_typical`` with its ideal figure, and ``sndr`` (model) with the ideal figure of its own 2^16-point
       record.
   * - F5
     - CI took 161 CPU-minutes and the tone 14.5 minutes, and the extracted integrator1 and the model benches
       still had to fit in 30 minutes on 8 cores.
     - high
     - The whole-modulator testbenches start from an operating point with EN high and cut the wake they do not
       measure. Each prints the supply current of that operating point, so a bias core left at zero current
       fails. Every ``minutes`` limit is 15 or less.
     - Project rows ``tone_operating_point`` and ``trim_sign_operating_point``, the DC testbench's own check,
       and the wall and CPU time per testbench in the README.
   * - F6
     - The power-down testbench held the clock low only, while the specification holds it at either level.
     - low
     - The testbench also holds the clock high after a real rising edge and reports the worse of the two.
     - ``powerdown_current`` (every corner, 105 C).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R13
     - Top-plate and reference switches of about 2 kohm each at ss_cold put a 1.0 ns pole in series with Cs1,
       so an OTA built exactly to its own rows still leaves about 7% at 3.7 ns.
     - high
     - The series resistance in p2 is budgeted at 1.4 kohm per side at ss_cold, and the settling is budgeted
       with both poles.
     - ``int1_settling`` at every corner, on the extracted integrator1 once it is drawn.
   * - R14
     - Trim weights taken at code 0, where OTA1 carries the whole imbalance, misplace the centre codes by 0.25
       to 1.4 mV, so the model's trimmed offset could pass while the transistors fail.
     - medium
     - The model takes OTA1's offset in DC unity feedback at all 64 codes, one transient sweep per corner and sample
       on the bias, the extracted integrator1, the trim reference and the DAC.
     - ``offset_trimmed`` (model, every corner, 8 samples). Runs.
   * - R15
     - At 2^14 points and bin 83 the ideal loop gives 48.7 to 50.6 dB over the tone's phase, so with the
       budgeted non-idealities the worst corner would be decided by the record.
     - medium
     - The SNDR record is 2^16 points with the tone at bin 331 (505 kHz) at a fixed phase, and the ideal loop's
       figure for the same record is printed beside it. Non-idealities are budgeted at -60 dBc, -57 dBc at most.
     - ``sndr`` (model, every corner) with ``ideal_sndr_db``, and the budget table in the design notes. Runs.
   * - R16
     - Ideal wire capacitors in the drawn cell and in the OTA it instantiates fail LVS, and five units a side
       have no exact common centroid in a 30-unit array.
     - medium
     - OTA1 is its own subcircuit in the integrator1 file with no estimated loads, while OTA2 keeps the shared
       ``ota`` cell and its loads. The 30 units sit in an odd-by-odd array with dummies in the spare places.
     - integrator1 LVS in ``signoff/integrator1.toml``.
   * - R17
     - At 161 CPU-minutes CI had no room for the extracted integrator1 and the model's 32 offset runs.
     - high
     - Testbenches start from an operating point, the tone keeps within 15 minutes, and the model benches make
       their parameters on small netlists (about 35 CPU-seconds a run, 15 under mismatch).
     - CI wall and CPU time per testbench in the README.

Review of the controller
------------------------

The controller departs from the plan in three places, each described in the design notes: the last trial
measures code 0 when every earlier trial was rejected, the sums take the retimed decision, and the bracket is
settled in the two cycles after CAL opens. The first two rows below were found by the controller's own
testbench and flow. The three changes were then reviewed against the plan with a cycle-exact Python copy of
the RTL (checked against Icarus on 30 runs) and with Icarus runs, and no failing case was found.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The six trials measure codes 1 to 63 only. An offset of -30.6 mV, just inside the range, ended at code 0
       with ``saturated`` set and 0.9 mV left where code 1 leaves 0.1 mV.
     - medium
     - When the first five trials are rejected the last one measures code 0, and code 1's sum is taken as the
       mean of the sums at codes 0 and 2.
     - ``logic_bench`` cases with best codes 0, 1 and 2 and beyond the low end. Runs.
   * - C2
     - At ss_100C_1v60 the path from D through the sum's adder, the bracket compares and the final code missed
       setup by 6.8 ns.
     - high
     - The sums take the retimed decision, the keep decision reads the registered sum, and the bracket is settled
       after CAL opens.
     - ``flow_setup_slow`` and the other flow rows. Run.
   * - C3
     - Review of the three changes: 681 offsets from -34 to +34 mV in Icarus and 6801 in the Python copy, the
       worked case at -30.6 mV, 270 runs with 445 uV of noise near the low end, the trim tables of the tt and
       ss_cold model runs shifted to put zero near codes 0, 1, 2, 31, 62 and 63, and EN dropped at 41 points
       of the sequence. No failing case. The kept and rejected codes of a normal bracket differ by one, every
       sum stays within 16 bits, and TRIM moves at most two steps after CAL opens, which the loop recovers
       from within the 6 cycles before READY.
     - none
     - No change. The interpolated code 1 assumes that bits 0 and 1 are weighted in proportion, and a bit-0
       weight error e adds about e/2 to the worst offset left.
     - ``logic_bench``, ``offset_trimmed`` (model, every corner, 8 samples).

Review of the first release
---------------------------

The first release met every row at the nominal sample of each corner. Its review read the netlists, reran CI on
a clean clone and simulated integrator 2 with long integration phases at ss_cold. The findings below are those
that concern the analog core. Five more (the controller's timing at the cold slow library, its leakage in the
powered-down current, READY against a finished calibration, the trim table's source and the offset agreement)
and the documents' currency are not mended yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R18
     - At ss_cold integrator 2 left 15% of a 0.09 V step and 40% of a 0.48 V step at the end of the real 4.47 ns
       p2, with OTA2's tail node at 0.173 V and its sinks at 0.126 V because its inputs sat at VCM. No row saw
       it, and the model's second stage settled at once.
     - high
     - Integrator 2 samples VREFP on its top plates, OTA2 is sized on the first stage's budget scaled by Cs2 and
       Ci2 (18 x IBIAS tail, no compensation capacitor), its reset ties the summing nodes to VREFP and shorts
       FBP to FBN, and ``ota2_loop`` holds the summing nodes at that level. The model's second stage takes its
       own settling table, read at the end of a normal p2.
     - ``int2_settling`` and ``int2_settling_decision`` (project rows, 2%, every corner); the model's ``sndr``;
       ``make long-tone``. Runs.
   * - R19
     - int1_settling read 0.94% at ss_cold on the nominal sample. OTA1's bias spread about 9% per sigma, and 8
       fixed-seed samples at ss_cold gave 0.56 to 2.84%. A step that ends at the swing edge settles 10 to 25%
       worse than the step from reset.
     - high
     - Bias core at K = 16 with R_B doubled, PMOS mirrors of four times the area, OTA1's line at 2.5 core units
       (25 uA at tt), the trim reference mirror at 1:10 and wider DAC return units to keep the trim step and
       OTA1's gain. The bench adds a step to the swing edge. The spread is 2.6% per sigma at ss_cold, and a run
       with OTA1's current at -3 sigma gives 0.69%.
     - ``int1_settling`` (every corner) and ``int1_settling_mismatch`` (project row, 8 samples at ss_cold and
       ss_hot); the -3 sigma run and the wake and trim step under 8 samples in the design notes. Runs.
   * - R20
     - The start-up fired only at EN rising, so a power-up with EN high or a supply dip could leave the core at
       zero current while the controller raised READY. A power-up with EN high could start the controller in
       an unused state.
     - high
     - A detector compares half the core current with a degenerated unit and kicks VP whenever EN is high and the
       core is below half its current. Bias good (the detector through a 100 ns filter) clears the controller
       with EN, and unused controller states return to the wake.
     - ``bias_restart`` rows (ramp and dip, every corner); planted fault ``bias_startup_one_shot``;
       ``logic_bench`` case with bias good dropped during the search. Runs.
   * - R27
     - The tone took 11.4 to 13.7 minutes against a 15-minute limit and timed out on a loaded machine, and the
       transient-fallback note stood on ``ota1_loop``, ``ota2_loop`` and ``trim``. At ss_cold that fallback gave
       ``ota1_loop`` an operating point whose loop crossed at 303 MHz where the true one crosses at 217 MHz.
     - medium
     - Limits of 20 minutes for the longest runs, each run within half of its limit. ``ota1_loop`` powers its
       static-transfer copy down at the operating point, ``ota2_loop`` servos its summing nodes through 10 Mohm,
       and ``trim`` wakes the core in a transient from 0 V.
     - The README's run-time table; the sign-off output. Runs.
   * - R29
     - A held-out 8192-cycle transistor tone read 48.11 dB at tt against the ideal loop's mean of 49.81 dB over
       phases, with the excess in shaped noise near the band edge, the signature of a comparator deciding on an
       unsettled u2.
     - high
     - u2 is read at the comparator's decision in ``int2_settle``, and the model carries the second stage's
       settling. The open-loop agreement bench between the model and the transistors is not built yet.
     - ``int2_settling_decision``; ``make long-tone`` records in the design notes. Runs, outside CI for the tone.
   * - R30
     - The documents called the ``trim`` testbench's step input-referred; at the input a code is 1.35 mV
       (``trim_sign``). The controller misses setup at ss_n40C_1v60, which the flow does not time.
     - medium
     - Documents corrected; setup not mended.
     - ``trim_sign`` (runs); ``signoff/pending``.
