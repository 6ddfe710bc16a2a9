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
     - Locked rows ``rin_low`` and ``rin_high`` at every corner (bench ``rin``), and project rows
       ``rin_signal_low`` and ``rin_signal_high`` at ±0.9 mA of DC input at every corner.
   * - R2
     - The input device leaves saturation at the signal peak. The headroom sum left out RD, and with
       2 mA of bias and 250 Ω the drain fell 0.2 to 0.4 V into triode at ss_125C_1v71.
     - serious
     - ±0.5 mA of TX current on 1 mA of RGC bias, a PMOS bleed that takes part of the DC from RD, and
       headroom budgeted at the peak at both slow corners.
     - Project row ``rgc_headroom`` (bench ``rin``, figure ``headroom_mv``, at least 150 mV at
       ±0.9 mA at every corner).
   * - R3
     - The receive words had no clock. 8 bits at 250 MHz met RTL on the 125 MHz word clock, so every
       other byte was dropped and every lane would end in ``train_fail``.
     - serious
     - ``rx_deser`` takes each slicer 1:8 and delivers 16 bits at the lane's own word clock.
     - Bench ``deser`` checks the 16-bit words of ``rx_deser`` against its slicers' bits at every
       corner (rows ``deser_errors`` and ``deser_bits``), and every case of the logic bench takes
       16-bit words on each lane's own ``rx_clk``.
   * - R4
     - Calibration with only the last LA stage's outputs shorted learned the residual of the stage
       before across the switch, 19 to 36 mV against a 12 mV row.
     - serious
     - ``cal`` turns off the tail of the stage before the last, so both inputs of the last stage sit
       at vdd. The output short is gone too (case 4 below).
     - Bench ``offset`` runs the last LA stage with ``cal`` on the stage before it, 16 mismatch
       samples at every corner (locked row ``offset_trimmed``).
   * - R5
     - A delay range of about one UI splits the eye across the ends of the range, and the search then
       centres on a half eye 0.12 to 0.18 UI off.
     - moderate
     - Range at least 1.8 UI at ff_n40C_1v89 at both rates. The search takes the longest error-free
       run with errors on both sides.
     - Bench ``deskew``, project rows ``deskew_range_full`` and ``deskew_range_half`` at every
       corner, and the logic case ``split_eye``.
   * - R6
     - Untrimmed offset in the clock path moves the crossings of the nearly sinusoidal 1 GHz clock,
       0.07 to 0.14 UI of duty-cycle error against 0.05 UI. The same offset in the data path gives
       pulse-width distortion that no budget line held.
     - moderate
     - The clock path is AC-coupled after ``rx_sdc2`` (``rx_acc``, kit MIM and poly, about 20 MHz),
       and the timing budget carries a line for pulse-width distortion.
     - Project row ``clock_duty`` (bench ``clock_duty``, 16 mismatch samples at both slow corners).
       Not met after three attempts (about 40 to 53 ps against 25), because the delay line's own
       random rise and fall imbalance needs duty restoration after the line, see
       ``signoff/pending``.
   * - R7
     - A delay-code change with an edge between taps emits a runt pulse, which can upset the
       dividers and the count handshake.
     - moderate
     - Code and ``range`` changes are retimed inside ``rx_dline`` onto the clock's low phase, and the
       receive logic is held in reset for 4 words after a rate change.
     - Project row ``deskew_min_pulse`` (bench ``deskew``): shortest pulse at ``clk`` and ``clkb``
       over every one-step change, the 127 to 128 and 15 to 16 carries with a skewed code bus, and a
       rate change. The ``range`` bit is gone, and the logic case ``rate_switch`` holds the receive
       logic in reset through every rate change.
   * - R8
     - The wake rows could not fail for an analog reason, and a stuck input read as error-free in a
       self-synchronising PRBS check.
     - moderate
     - Transistor wake run of ``bias_gen`` with a lumped 16-lane load gives the model its settling
       time. Every switched tail mirror has a charge-cancelling dummy driven by the complement of
       its enable, so waking 16 lanes moves ``nbias`` by under 3 mV after 50 ns. The checker counts
       a word with no transition as an error.
     - Project row ``wake_settle`` at both slow corners (bench ``model``), locked rows ``wake_full``
       and ``wake_half``, logic case ``stuck_input``. Project rows ``bias_startup`` and
       ``bias_current`` hold the start-up at every corner.
   * - R9
     - Trims trained on a model lane with a random offset went to offset-free transistor slicers.
     - moderate
     - The model lane whose codes go to the transistor deck carries the transistor slicer's own
       offset.
     - Locked rows ``prbs_corners`` and ``agreement``. Lane 0 of the model carries ``rx_slicer``'s
       own offset at the corner, and its trained codes are printed by the lane bench.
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
     - Project row ``model_pulse`` (bench ``model``): the model's receive current against an
       ngspice transient of the same channel, pads, driver capacitance and ``rx_afe``.

Second review
-------------

These cases came from a second reading of the plan. Each was worked by hand first and is now
covered by a run.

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
     - Logic cases ``open_eye_fallback``, ``skew_full`` and ``skew_half`` (the skew stepped through
       2 UI at both rates).
   * - S2
     - The far die's current can use up the RGC input bias when the two dies differ. With die A's poly
       15 % low and die B's 15 % high, the driver gives ±0.69 mA into an input bias of 0.76 mA, so
       the input device keeps 0.07 mA at one peak and Rin rises far above 65 Ω.
     - serious
     - The RGC input bias is 120 units with a 40-unit bleed and a 180 Ω drain load, sized for die
       A's largest current over the locked and crossed corners (0.865 mA from bench ``tx_drv`` at
       ss 125 °C with low poly, taken as 0.9 mA) at die B's weakest bias.
     - Rows ``rin_signal_low``, ``rin_signal_high`` and ``rgc_headroom`` at ±0.9 mA at every corner
       and, in ``signoff/crossed.toml``, at the two crossed corners where the old RGC missed;
       ``tx_peak_current`` in both configurations and ``rx_eye_width``. A whole-lane run with the
       dies at opposite corners is not built yet (``review_crossed_dies`` in ``signoff/pending``).
   * - S3
     - Retiming onto the low phase cannot prevent a runt pulse on a large code jump. At
       ff_n40C_1v89 the jump from code 127 to code 25 moves the edge by 723 ps, and the divider can
       see a 77 ps pulse whatever the switching instant.
     - moderate
     - The logic moves the applied code one step at a time to every new target, and ``rx_dline``
       retimes the code bits together.
     - Project row ``deskew_min_pulse``. The events deck of bench ``deskew`` also fails on any code
       other than the old and the new one while a skewed bus crosses the strobe, and the logic case
       ``code_steps`` checks that ``dly_code`` never jumps.
   * - S4
     - Calibration with the last LA stage's outputs shorted hides that stage's own mismatch from the
       trim. 10 mV of mismatch at a gain of 3 returns as 30 mV at the slicers when ``cal`` falls.
     - serious
     - The last stage is never shorted. ``cal`` only turns off the stage before it, and the trim range
       is sized for the combined offset of the last stage and the slicer.
     - Bench ``offset`` through the last LA stage in the mismatch run (locked row ``offset_trimmed``,
       project rows ``trim_range``, ``trim_sigma``, ``trim_step`` and ``la_cal_tail``).

Review of the first lane
------------------------

The landed lane was read as a design, block by block, and its faults were shown by short runs of
single blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane bench placed the delay code from a run in which the clock path was still
       settling, and counted 41 and 2 errors in 272 bits at ss_125C_1v71 and ss_n40C_1v71 with open
       eyes.
     - serious
     - No placement run. The lane runs on lane 0's codes as the logic trains them on the model at
       the same corner, and the clock path's two AC couplings start at their settled levels.
     - Locked rows ``prbs_corners`` and ``agreement`` (bench ``lane``), project row
       ``lane_settled``.
   * - L2
     - The bleed was a fixed 30 % of the input bias, so the cascode turned off at the positive peak
       once die A's current passed 0.7 of die B's bias (die B at ss_n40C_1v71, 0.112 UI eye at
       ±0.65 mA).
     - serious
     - Input bias, bleed and drain load sized for the far die's largest current over the locked and
       crossed corners (case S2).
     - Rows ``rin_signal_low``, ``rin_signal_high``, ``rgc_headroom``, ``tx_peak_current`` and
       ``rx_eye_width``.
   * - L3
     - The coarse boundary stepped 28.5 ps at ss_n40C_1v71, the ``range`` bit doubled every step at
       1 Gb/s and stopped the clock when toggled, and code bits captured one by one applied code 0
       or 127 for a period.
     - serious
     - New line: nfet channel loads, two equal halves, an 8-bit code with no range bit, loaded on
       one synchronised strobe.
     - Locked rows ``deskew_step`` and ``deskew_range``, project rows ``deskew_range_full``,
       ``deskew_range_half``, ``deskew_monotonic`` and ``deskew_min_pulse`` (bench ``deskew``).
   * - L4
     - The clock driver shared ``tx_en`` with the data driver, so idle stopped the forwarded clock
       and ``rx_c2c`` idled at its trip point.
     - serious
     - ``tx_lane`` has a ``clk_en`` port for the clock driver, held high in idle.
     - Bench ``clockidle`` at ss_n40C_1v71, project rows ``idle_clock`` and ``idle_clock_pulse``.
   * - L5
     - The trim range was short of 4 sigma of the combined offset of the last LA stage and the
       slicer (about 2 sigma once the offset bench measured it).
     - moderate
     - The offset was halved: the last data stage is its own block, ``rx_la_last``, with a larger
       pair, the slicer's pair is longer, and ``mult`` stands beside ``m`` so the kit draws the
       mismatch of the whole device. The slicer's fixed load went from 26 to 22 units, so the
       full scale grows with the step, which still stays under 4 mV at ff_n40C_1v89.
     - Project rows ``trim_range`` and ``trim_sigma`` at the slow corners (14 mV),
       ``trim_range_tt_ff`` and ``trim_sigma_tt_ff`` at tt and ff (18 mV), ``trim_step`` and
       ``offset_settled`` (bench ``offset``).
   * - L6
     - The transistor lane cost 8.4 CPU s a bit and 55 to 64 CPU minutes a corner.
     - moderate
     - Bits compared at the slicer outputs with ``rx_deser`` on a bench of its own, no placement
       run, the clock path started settled, merged bench inverters and ``method=trap``. The lane,
       ``clock_duty``, ``offset`` and ``deskew`` decks factor with KLU, the decks save only what
       they read, and the 16 model lanes are evaluated together.
     - Stretch row ``lane_cpu``, the README's CPU figures and ``.ci/run``'s count of CI's CPU
       minutes. CI took 156 CPU minutes and 1498 s in the clean-clone run of aa4e9d7. The
       ``deskew`` bench is still above its own budget (``deskew_cpu`` in ``signoff/pending``).
   * - L7
     - Block figures in ``doc/design.rst`` came from decks that were never committed.
     - moderate
     - One committed deck a block under ``benches/``.
     - Benches ``bias_startup``, ``sdc1``, ``sdc2``, ``la_stage``, ``acc``, ``c2c``, ``ckbuf``,
       ``tx_drv``, ``rxpath``, ``deser`` and ``clock_duty``. ``tx_ser8``'s latency still has no deck.
   * - L8
     - The channel's dielectric branches add 2.5 pF below 100 MHz to a line of 0.67 pF and need a
       loss tangent near 0.55.
     - moderate
     - The section is refitted by ``channel/fit_section.py``. The loss is the DC resistance of a
       fine-line trace (38.9 Ω over 10 mm), skin pairs follow Rdc·√(1 + jf/2 GHz), two Debye
       branches hold a loss tangent of 0.01, and the line is 240 nH/m and 150 pF/m (40 Ω, 60 ps).
       3.0 dB at 1 GHz is kept.
     - ``tests/test_channel.py``: ``test_no_low_frequency_excess`` (capacitance at 20 MHz within
       3 % and group delay at 100 MHz within 5 % of 1 GHz), ``test_loss_at_1ghz`` and
       ``test_line_constants``. Benches ``model``, ``lane`` and ``rxpath`` run on the new channel.

Review of the trained lane
--------------------------

The trained lane was read again as a design, with the waveforms of a clean-clone CI run of commit
fbe9c20, one short deck of the clock path and two runs of the stock flow on the controller as it
stood then. Rows whose covering run is not built yet stand in ``signoff/pending`` under the key
given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At the trained codes the slicer clock's mid-supply crossing sits 19, 46, 68 and 6 ps early
       against the centre of the eye at the LA output (tt, ss_125C_1v71, ss_n40C_1v71,
       ff_n40C_1v89), 0.136 UI at ss_n40C_1v71 against the 0.05 UI that the budget gives the trained
       code's error. The only row of model against transistors compares eye widths, which the
       limiting amplifier holds near 0.96 UI whatever the phase.
     - serious
     - A slicer bench for the effective sampling instant, each slicer's sampling instant in the
       transistor lane held to the eye centre, and the model compared on phase.
     - Bench ``slicer_aperture`` and its reported rows ``slicer_sampling_instant`` and
       ``slicer_aperture`` (slicer A samples 35 to 78 ps after ``clk``'s mid-supply crossing);
       the model's fit finds both slicers' instants (rows ``model_sampling_instant_a`` and
       ``_b``) and samples there; the model's clock path carries die A's launch skew and
       ``rx_deser``'s load; the lane bench's rows ``sampling_error_a``, ``sampling_error_b`` and
       ``phase_agreement`` at every corner, judged since F1 on the slicer clocks of the lane's
       clock-only deck (``benches/lane_clock.py``, 5 ps step cap) against the lane deck's eye
       centre. See doc/design_notes.rst, Sampling instants in the lane and the model, and
       Sampling rows on a converged clock; the figures of the clean-clone CI run are in the
       README.
   * - T2
     - Every code of ``rx_dline`` passes about 106 inverters, so the clock reaches the slicers 4.6
       to 6.3 ns after the pad against 0.26 to 0.38 ns for the data. 18 mV on the line's supply
       moved the slicer clock by 67 ps at tt_025C_1v80, and the model's fits show about 200 ps of
       clock-to-data drift over temperature.
     - serious
     - A line whose taps are selected and locked to the clock period, or a regulated clock supply,
       or both.
     - In part. The regulated supply ``rx_creg`` is built, with the bench ``creg`` and its rows
       ``creg_rejection``, ``creg_step``, ``creg_settle``, ``creg_drift`` and ``creg_quiescent``
       on a proxy of the tap-selected line, and ``make lane-supply`` steps die B's supplies by
       50 mV inside the lane's run. The tap-selected line, the clock path's move onto
       ``rx_creg`` and the rows on the clock-to-data delay are not built yet
       (``review_clock_supply``).
   * - T3
     - Slicer B samples on the spacing from the ``clk`` rise to the ``clkb`` rise, not on a clock's
       own high time, and the ``clock_duty`` row runs at code 64 instead of the trained codes.
       ``rx_c2c`` alone gives up to 24 ps at ss_n40C_1v71, so no line area meets 25 ps there.
     - serious
     - A duty-cycle corrector after the line, trained from the separate error counts of the two
       slicers, with the row measured as the rise-to-rise spacing.
     - Not built yet (``review_duty_correction``). The old measure stays in ``signoff/pending``
       as ``clock_duty``.
   * - T4
     - The margin estimate is the width of one sampler's bathtub over every phase and never places
       the samplers at the trained instant. Placed there with the duty error, the shared code and
       half a step, the early side is 0.19 UI at ss_n40C_1v71.
     - moderate
     - The bathtub is evaluated at each slicer's trained instant with a duty draw and half a step.
     - The locked stretch row ``margin`` reads the margin at lane 0's trained instants
       (``model/margin.py``, ``margin_at_instants_ui``), with the terms of F3; the old figure
       stands beside it as ``model_eye_width_1e12``. The model bench at every corner in CI; the
       figures are in the README.
   * - T5
     - Only one planted fault lives in a circuit (``slicer_trim_sign``), where the specification
       asks for two.
     - moderate
     - A second circuit fault in a block still simulated from its schematic:
       ``tests/faults/tx_source_count.patch`` doubles ``tx_drv``'s source mirror.
     - ``[[fault]] tx_source_count`` in ``signoff/lane.toml``, which must fail the locked row
       ``tx_peak_current`` at every corner (0.72 to 1.11 mA against 0.65 mA in the runs of the
       patched tree recorded in ``doc/design_notes.rst``).
   * - T6
     - The flat flow run of the controller (about 21 000 cells) cost 207 to 240 CPU minutes, more
       than the rest of CI, so CI could not finish within 120 minutes on a 2-core machine.
     - serious
     - The lane (``span_lane_unit``) is hardened once and placed 16 times by the flow's own
       ``BLOCKS`` mode, in two columns with the top's logic between them. Each lane reads its own
       registers and puts its codes on the die edge beside it, which halved the top's wire, and
       each lane input carries the gate area that it drives and an antenna diode, so antenna
       repair sees the real ratio. The top is placed at a density of 0.30, and the flow runs on
       at most 4 threads whatever signoff sets.
     - The ``flow`` bench's ``cpu_s`` and ``wall_s``, ``.ci/run``'s count of CI's CPU minutes,
       and the runs in ``doc/design_notes.rst`` (Controller flow). A ``signoff sim`` run of the
       bench on commit 1cd8cdf cost 1 183 CPU s and 543 s of wall time, within the flow's 30 CPU
       minutes and 15 minutes.
   * - T7
     - The controller missed setup at ss_100C_1v60 by up to 3.6 ns before placement and 1.71 ns
       after global route, on the sweep code into each lane's search, the delay stepping, the
       checker's counts, the sequencer's 16-lane reductions and the gearbox's clk to clk2x
       transfer, which lost up to 0.9 ns to the difference between the two clock trees.
     - serious
     - Each lane registers the sweep code and its strobes, its target and the compare, and counts
       runs code by code. The checker registers its checks a word before counting. The
       sequencer registers its 16-lane reductions. The gearbox registers the word on ``clk`` and
       picks bytes with ``clk2x`` flops alone. The reset is released through a ``clk``
       synchroniser, the register port is registered, and each lane registers its read data.
     - Locked rows ``flow_setup`` and ``flow_hold`` (bench ``flow``), the logic bench and the model
       bench's training and wake rows at every corner.

Review of the changed plan
--------------------------

The plan's changes for T2, T3, T4 and T7 were reviewed by reading, before any of them was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A ``range`` bit brought back with a tap line doubles every step at 1 Gb/s, about 36 ps at
       ss_n40C_1v71.
     - moderate
     - One step size, codes 0 to 255 at 1 Gb/s, as built today.
     - Project rows ``deskew_range_half`` and ``deskew_monotonic`` and the locked ``deskew_step``
       today. The new line is not built yet (``review_clock_supply``).
   * - C2
     - A tap switch timed from the line's input makes a runt at one or two boundaries at every
       corner, and the pulse deck crosses only two boundaries.
     - moderate
     - Switch only while both taps are low, retimed from the later tap, start in a valid tap, and
       cross every boundary at both rates in the pulse deck.
     - Not built yet (``review_clock_supply``).
   * - C3
     - Selecting taps alone leaves about 0.6 ns of fixed CMOS in the clock path and 0.55 to
       1.9 ps/mV at tt.
     - moderate
     - A delay locked to the clock period or a regulated clock supply, the row stated in UI per mV
       at both rates and checked at the top code too.
     - Not built yet (``review_clock_supply``).
   * - C4
     - A hierarchical flow's rows would not see the lane block's own paths, because the abstract
       keeps only boundary arcs. The flow's Makefile also reads a typical view that a slow-and-fast
       block run does not write, and the block's unsynchronised crossings have no bound.
     - serious
     - Every flow figure is the worse of the block's run and the top's (``benches/flow.py``). The
       block runs slow, fast and typical and writes all three views, and its crossings carry
       ``set_max_delay -ignore_clock_latency`` with ``set_false_path -hold``
       (``flow/span_lane_unit.sdc``).
     - Locked rows ``flow_routing``, ``flow_setup``, ``flow_hold`` and ``flow_derate`` (bench
       ``flow``), and ``tests/test_flow.py`` with the block worse and then the top worse.
   * - C5
     - The CPU plan summed to 186 minutes before the duty deck and the new rows.
     - moderate
     - The CPU table in the README is rebuilt from the measured runs with the flow in it. The
       droop run and the duty deck of the later repairs are not built yet.
     - ``.ci/run``'s count of CI's CPU minutes, recorded in the README (``ci_cpu_budget`` in
       ``signoff/pending``).

Review of the flow and the sampling rows
----------------------------------------

The committed flow, the pipelined logic and the first parts of the sampling-instant repair were read
as a design (netlists, RTL, constraints and benches), with short sub-deck runs where a figure was in
doubt and one test of OpenROAD's antenna checker on two placed blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The sampling rows are met only through the lane deck's numerical error. With its step cap
       lowered from 25 ps to 5 ps, the same deck puts slicers A and B 0.045 to 0.110 UI early at
       every corner, against +0.008 to +0.053 UI as printed.
     - serious
     - Time the slicer clocks in a deck whose edges sit within 0.01 UI of a converged run, beside
       the lane deck's eye centre.
     - The lane bench times ``clk`` and ``clkb`` on a clock-only deck (``benches/lane_clock.py``:
       die A's clock driver, pads, the clock trace, die B's clock path into the slicers and
       ``rx_deser``'s load, with the lane deck's netlist, codes, load strobe and starting levels)
       at a 5 ps step cap, and the rows ``sampling_error_a``, ``sampling_error_b`` and
       ``phase_agreement`` are judged on it. ``make lane-tight`` (reltol 1e-5, 2 ps cap) at
       ss_n40C_1v71 moved the sampling errors by at most 0.005 UI (doc/design_notes.rst,
       Sampling rows on a converged clock). The lane bench at every corner in CI.
   * - F2
     - Converged, training places the sampler early, because the model's clock decks were fitted
       against the unconverged lane and its line deck is 10 to 11 ps late alone.
     - serious
     - Cap the model's clock decks at 5 ps or less, fit the front delay against a converged
       transistor clock path, retrain and compare.
     - The model's fit runs the same clock deck at code 0 for die A's clock current to
       ``rx_c2c``'s output (the front delay, in place of the B-source front deck), the line's
       input edge against the line deck and the spacing from ``clk``'s rise to ``clkb``'s; the
       line and cell decks run at a 5 ps cap (``benches/fit_clock.py``, ``benches/fit_line.py``).
       The model was retrained at every corner and the transistor lane run on the new codes
       (row ``phase_agreement``, the lane bench at every corner in CI).
   * - F3
     - The margin at the trained instants leaves out drift after training, takes one sigma of duty
       error where the worst of 16 lanes governs, a 0.05 UI guard below the converged placement
       error, the model's step where the deskew bench measures 12 to 19 ps, and the sigma of clk's
       high time rather than of the clk-to-clkb spacing.
     - moderate
     - Those terms, with a drift term or the plain statement that the figure holds only at the
       training conditions.
     - The margin takes the model's placement fitted to the converged clock path, guarded by
       the 0.05 UI of the sampling rows; half the deskew bench's largest step at the corner; slicer
       B moved by 3.42 sigma of the clk-to-clkb spacing's spread over the ``clock_duty`` bench's
       16 mismatch samples (the worst of 16 lanes in 99 % of links); and the README and the
       datasheet state that it holds at the training conditions only, with no drift after
       training (``benches/link_model.py``, ``margin_assumptions``; the model bench at every
       corner in CI).
   * - F4
     - The slicer clocks' edge scatter (1.5 to 6.4 ps rms with no noise source) is solver error,
       and clkb's is not reported.
     - minor
     - Print both clocks' edges from the converged clock deck of F1.
     - The lane bench prints the rising and falling edge scatter of ``clk`` and ``clkb`` on the
       clock deck (rows ``clk_rise_scatter`` to ``clkb_fall_scatter``, reported), beside how far
       the lane deck's own clock lies from it (46 to 59 ps late at tt_025C_1v80 and the slow
       corners in the ``signoff sim`` runs recorded in doc/design_notes.rst).
   * - F5
     - The header of the planted fault ``tx_source_count`` claimed nearly twice the current, where
       the bench measures 1.5 to 1.9 times.
     - minor
     - Header corrected.
     - ``tests/faults/tx_source_count.patch`` (``tx_peak_current`` at every corner).
   * - F6
     - OpenROAD's antenna checker counts the diffusion of a macro's output pin when the abstract
       gives it, and most nets left over the rule after detailed routing are pieces that reach a
       small gate before their driver, which only a diode at the sink protects.
     - serious
     - Every output of the lane's abstract carries its driver's diffusion
       (``flow/pin_antenna.py``), long wires are buffered after placement
       (``flow/wire_length.tcl``), and a diode stands beside every top-level sink of a net longer
       than 70 µm or driven by a lane, before global route (``flow/sink_diodes.tcl``).
     - Locked row ``flow_routing`` (bench ``flow``), and ``tests/test_flow.py`` for the abstract's
       pins.
   * - F7
     - ``hold``, an asynchronous clear of every lane's receive side, was a combinational decode of
       several state bits that move together.
     - serious
     - ``hold`` is a flop decoded from the next state, in the same word as before.
     - The logic bench and the model bench's training rows; the old and new sequencer compared on
       1.68 million random cycles.
   * - F8
     - The gearbox's same-edge hold check from ``word_q`` is false and could draw hold buffers into
       the setup window, and its header said nothing depends on the two clock trees.
     - moderate
     - A multicycle hold exception from ``word_q`` to ``clk2x`` (``-end``, one ``clk2x`` period),
       with its reason in ``flow/span_ctrl.sdc``, and the header corrected.
     - Locked rows ``flow_setup`` and ``flow_hold``.
   * - F9
     - A register write could put the full-rate code beyond the 128 codes that full rate trains.
     - moderate
     - The write is refused and ``full_rejected`` (bit 14 of the lane's full-code register) is set.
     - Logic-bench case ``register_range``.
   * - F10
     - The forced load after reset came two words before the first calibration count instead of
       three, a slack of about 1e30 at an unconstrained corner would pass the flow bench, and the
       register map and modes were written twice.
     - minor
     - ``force_load`` a word earlier, slack above the longest clock period refused, and one package
       ``rtl/span_pkg.sv``.
     - Logic-bench case ``calibration_settle``, ``tests/test_flow.py`` and
       ``tests/test_datasheet.py``.
   * - F11
     - A delay line locked to the clock period would double its step at 1 Gb/s.
     - moderate
     - Lock a fixed 1 ns at both rates, codes 128 to 255 on the same control.
     - Not built yet (``review_clock_supply``).
   * - F12
     - ACTIVE began while lane codes still walked to their trained values after training or a
       change to 1 Gb/s, so its first words were errored.
     - serious
     - ``span_seq`` enters ACTIVE once every lane's code has arrived.
     - Row ``logic_active_errors``.
   * - F13
     - The documents did not say that the forwarded clock's trace needs quiet neighbours, and gave a
       parked driver's pad current as under 10 nA, which leakage exceeds at 125 °C.
     - moderate
     - Both corrected in the documents.
     - No bench.
