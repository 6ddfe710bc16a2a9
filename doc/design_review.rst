Design review
=============

The plan was reviewed before any design work, by reading it against the specification, and a second
reading added four cases later. Each row gives the failing case, its severity, the fix taken into the
design and the test or run that covers it. A covering run that does not exist yet is marked
"not built yet", and its row stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single-device booster on a resistor load has I2·R2 = vdd − Vgs1 − Vgs2, so its gain follows
       the supply and both thresholds. A sizing with 50 Ω at typical gives about 118 Ω at
       ss_125C_1v71 and 22 to 26 Ω at ff_n40C_1v89.
     - serious
     - The booster of ``rx_rgc`` is a differential pair with its tail from the constant-gm bias and
       kit poly loads, comparing ``in`` with ``vref``. The fallback is a poly series resistor in front
       of a strong RGC.
     - Locked rows ``rin_low`` and ``rin_high`` at every corner (bench ``rin``). Rin at ±0.5 mA of DC
       input at both slow corners is not built yet.
   * - R2
     - The input device leaves saturation at the signal peak. The headroom sum left out RD, and with
       2 mA of bias and 250 Ω the drain fell 0.2 to 0.4 V into triode at ss_125C_1v71.
     - serious
     - ±0.5 mA of TX current on 1 mA of RGC bias, a PMOS bleed that takes part of the DC from RD, and
       headroom budgeted at the peak at both slow corners.
     - Project row ``rgc_headroom`` (bench ``rin``, figure ``headroom_mv``, at least 150 mV at
       ss_125C_1v71 and ss_n40C_1v71).
   * - R3
     - The receive words had no clock. 8 bits at 250 MHz met RTL on the 125 MHz word clock, so every
       other byte was dropped and every lane would end in ``train_fail``.
     - serious
     - ``rx_deser`` takes each slicer 1:8 and delivers 16 bits at the lane's own word clock.
     - The transistor lane compares bits at the 16-bit output of ``rx_deser`` (bench ``lane``).
   * - R4
     - Calibration with only the last LA stage's outputs shorted learned the residual of the stage
       before across the switch, 19 to 36 mV against a 12 mV row.
     - serious
     - ``cal`` turns off the tail of the stage before the last, so both inputs of the last stage sit
       at vdd. The output short is gone too (case 4 below).
     - Offset bench with ``cal`` through the last LA stage, mismatch run at every corner (locked row
       ``offset_trimmed``). Not built yet.
   * - R5
     - A delay range of about one UI splits the eye across the ends of the range, and the search then
       centres on a half eye 0.12 to 0.18 UI off.
     - moderate
     - Range at least 1.8 UI at ff_n40C_1v89 at both rates. The search takes the longest error-free
       run with errors on both sides.
     - Deskew bench at both rates and a logic case with a split eye. Not built yet.
   * - R6
     - Untrimmed offset in the clock path moves the crossings of the nearly sinusoidal 1 GHz clock,
       0.07 to 0.14 UI of duty-cycle error against 0.05 UI. The same offset in the data path gives
       pulse-width distortion that no budget line held.
     - moderate
     - The clock path is AC-coupled after ``rx_sdc2`` (``rx_acc``, kit MIM and poly, about 20 MHz),
       and the timing budget carries a line for pulse-width distortion.
     - Duty-cycle error at the slicer clocks in a 16-sample mismatch run of the clock path. Not built
       yet.
   * - R7
     - A delay-code change with an edge between taps emits a runt pulse, which can upset the
       dividers and the count handshake.
     - moderate
     - Code and ``range`` changes are retimed inside ``rx_dline`` onto the clock's low phase, and the
       receive logic is held in reset for 4 words after a rate change.
     - Transient that steps the code across a coarse boundary and toggles ``range``, reporting the
       shortest pulse at the divider input. Not built yet.
   * - R8
     - The wake rows could not fail for an analog reason, and a stuck input read as error-free in a
       self-synchronising PRBS check.
     - moderate
     - Transistor wake run of ``bias_gen`` with a lumped 16-lane load gives the model its settling
       time. The checker counts a word with no transition as an error.
     - Wake settling row at both slow corners, locked wake rows, logic case with a stuck input. Not
       built yet.
   * - R9
     - Trims trained on a model lane with a random offset went to offset-free transistor slicers.
     - moderate
     - The model lane whose codes go to the transistor deck carries the transistor slicer's own
       offset.
     - Locked rows ``prbs_corners`` and ``agreement`` with the codes printed by the lane bench. The
       model is not built yet, so the lane bench takes its codes from its own stated procedure.
   * - R10
     - The signal budget ignored how the constant-gm bias moves. At ss_n40C_1v71 the TX current is
       0.57 of typical and the LA swing falls to about 0.5 V.
     - moderate
     - Budget columns for each slow corner, LA loads sized for ss_n40C_1v71.
     - Locked rows ``eye_width`` and ``eye_height`` at both slow corners (bench ``lane``).
   * - R11
     - The CI budget left out the delay table, the mismatch run, the flow and the planted faults.
     - moderate
     - Sampled delay table, separate lane and model benches, capped flow threads, and a CPU table
       that lists every job.
     - CI's wall time, recorded in the README for each run that sets a figure.
   * - R12
     - The model's pulse came from a matched S21, so the echo of the receive-end mismatch and the
       reflected near-end crosstalk were missing.
     - moderate
     - The model builds its responses from the full coupled S-matrix with the real ends.
     - Channel test of the model's terminated pulse response against an ngspice transient. Not built
       yet; the channel's own test compares the matched pulse response with its S21.

Second review
-------------

These cases came from a second reading of the plan. Each was worked by hand, and none has been
simulated yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A 1.8 UI range does not guarantee an error-free run with errors on both sides. At ff_n40C_1v89
       and 1 Gb/s, with a 0.9 UI eye and code 0 sampling 60 ps after a crossing, both error-free runs
       touch an end of the sweep, and the chosen code is undefined. The guarantee holds only for eyes
       narrower than the range less one UI.
     - moderate
     - When no run has errors on both sides, the search takes the centre of the longest error-free
       run.
     - Logic cases that step the clock skew through 2 UI at both rates. Not built yet.
   * - S2
     - The far die's current can use up the RGC input bias when the two dies differ. With die A's poly
       15 % low and die B's 15 % high, the driver gives ±0.69 mA into an input bias of 0.76 mA, so
       the input device keeps 0.07 mA at one peak and Rin rises far above 65 Ω.
     - serious
     - The RGC input bias and headroom must be sized for the largest far-die current over all corners.
       Open in the first cut.
     - Lane and large-signal Rin runs with the two dies at opposite resistor and process corners. Not
       built yet.
   * - S3
     - Retiming onto the low phase cannot prevent a runt pulse on a large code jump. At
       ff_n40C_1v89 the jump from code 127 to code 25 moves the edge by 723 ps, and the divider can
       see a 77 ps pulse whatever the switching instant.
     - moderate
     - The logic moves the applied code one step at a time to every new target, and ``rx_dline``
       retimes the code bits together.
     - Shortest pulse over every single step and over a full-range move done in steps. Not built yet.
   * - S4
     - Calibration with the last LA stage's outputs shorted hides that stage's own mismatch from the
       trim. 10 mV of mismatch at a gain of 3 returns as 30 mV at the slicers when ``cal`` falls.
     - serious
     - The last stage is never shorted. ``cal`` only turns off the stage before it, and the trim range
       is sized for the combined offset of the last stage and the slicer.
     - Offset bench through the last LA stage in the mismatch run (locked row ``offset_trimmed``).
       Not built yet.
