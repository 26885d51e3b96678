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
     - ``sndr`` (model, every corner). Not run yet, because the model is not built.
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
     - ``trim_range`` (every corner) and the project row ``trim_sign`` (tt). Run. The model part waits for the
       model.
   * - R8
     - With every trial kept there is no rejected sum, and a register left at 0 wins the bracket, so code 64
       wraps to 0.
     - medium
     - An absent sum counts as larger than any measured one; the search stops at 63 or 0 and sets
       ``saturated``.
     - Logic bench cases at codes 0, 1, 62, 63 and beyond both ends. Not built yet (controller).
   * - R9
     - A synchronous reset never acts with the clock held, so ``saturated``, the bitstream and the sums can stay
       stale and READY high into the next wake.
     - medium
     - EN low resets every register asynchronously, and a two-stage synchronizer releases it.
     - ``logic_reset`` with the clock held while EN is low. Not built yet (controller).
   * - R10
     - At a 0.4 V DC test input the first integrator reaches 0.47 V per side, beyond the 0.45 V that OTA1 is
       built for.
     - low
     - DC inputs at -0.3, +0.02 and +0.25 V, inside the envelope of the -6 dBFS tone.
     - ``dc_transfer`` (every corner). Runs. ``density_agreement`` waits for the model.
   * - R11
     - A unit current tied to the constant-gm bias scales the trim step by 2.2 from -40 C to 105 C, and the
       residual reaches 1.19 mV.
     - medium
     - The unit current is VREFP - VREFN across R_T, ratioed to the bias resistor, so the step follows R_B/R_T.
     - ``trim_range``, project row ``trim_step`` (every corner), ``trim_reference_phase_margin``. Run.
       ``offset_trimmed`` waits for the model.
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
     - Project row ``trim_bit_weights`` (every corner). Runs. The model part waits for the model.
   * - S2
     - Loop benches are AC at the balanced point, so a gain that drops with swing (HD3 near -52 dBc at
       ss_cold) passes every row while the model, on the balanced gain, still reports over 48 dB.
     - medium
     - The loop benches sweep each OTA's static transfer over its budgeted swing and print its lowest gain.
       The model will use that curve, and its SNDR tone will sit below 667 kHz so HD3 stays in band.
     - Project rows ``ota1_gain_over_swing`` and ``ota2_gain_over_swing`` (every corner). Run. The model part
       waits for the model.
   * - S3
     - Against the end of a normal p2, or the held value, the settling bench would read about 0.4% where the
       true error at 4 ns is 2%, because charge not moved by the end of p2 is lost.
     - medium
     - The settling bench stretches p2 of the measured step to 25 ns and takes the final value at its end.
     - ``int1_settling``. Runs.
