Design notes
============

Each entry records a design failure met while bringing the lane up, with its cause and the fix. All
runs were schematic simulations in ngspice at tt_025C_1v80 unless a corner is named.

Channel and pads
----------------

Internal inductance too large
   A skin ladder fitted to √f from 50 MHz put about 7 nH of internal inductance into the trace, so
   the group delay at 10 MHz was 350 ps and \|Z0\| 114 Ω. The skin resistance now follows
   Rdc·√(1 + f/200 MHz), so the √f rise starts near 200 MHz.

Dielectric branches not physical (review L8)
   To reach 3 dB at 1 GHz with R close to ωL, the first fit put 1 dB into two dielectric R-C
   branches and set the line's L and C from the 1 GHz figures. The branches added 2.5 pF below
   100 MHz to a line of 0.67 pF, the group delay was 146 ps at 100 MHz against 68 ps at 1 GHz, and
   the extracted loss tangent at 1 GHz was 0.37. Every branch that adds loss adds reactance below
   its corner, and in 10 mm of trace only series resistance can give 3 dB at 1 GHz. The section is
   now written by ``channel/fit_section.py``: 38.9 Ω of DC resistance, skin pairs from 2 GHz, a loss
   tangent of 0.01, and 240 nH/m and 150 pF/m of line L and C. The capacitance at 20 MHz is now
   1.7 % above that at 1 GHz, and the group delay at 100 MHz 3 % above.

Skin pairs from 1 GHz slowed the low band
   A skin corner of 1 GHz (R 10 % above DC at 1 GHz) puts 3 nH of internal inductance into the
   trace below 1 GHz, and the group delay at 100 MHz came out 6.4 % above that at 1 GHz in the
   fit's own 6-port model. The corner is now 2 GHz (1.55 nH, 3 %). A corner of 0.5 GHz gave 19 %.

Crosstalk too weak
   k = 0.10 on the line inductance alone gave too little inductive coupling at 1 GHz, because the
   internal inductance does not couple. ``fit_section.py`` sets k from Lm = 0.10 of the whole series
   inductance at 1 GHz (k = 0.161) and Cm = 0.08 of C (6.1 fF a section).

Pads made every timepoint four times dearer
   The plain kit diodes put a picoohm series resistance next to the pad node, and ngspice needed
   about 8.6 Newton iterations a timepoint instead of 2. ``pad_esd`` now uses the kit's ``_esd``
   diodes, which carry their 1.1 Ω contact resistance as a plain resistor. 200 ns of the channel with
   pads fell from 30 s to 9 s of CPU with the same waveform.

Receive front end
-----------------

RGC input node collapsed to 0.22 V
   The booster output was taken from the drain on the ``vref`` side, so the loop was positive. It
   is now taken from the drain on the ``in`` side.

Booster gain only about 2
   The PMOS pair has only about 0.25 V of drain-source margin, so its output resistance was low at
   L = 0.15 µm. The pair moved to L = 0.35 µm, the input device got its bulk on its source, and a
   cascode was added. The gain is now 4.2 at DC and 2.2 at 1 GHz.

Rin rose to 80 to 118 Ω near 1 GHz
   The output swing loaded the slow booster through the input device's gate-drain capacitance. A
   cascode with its gate on vdd isolates it, and the booster tail went to 2 mA with 1.3 kΩ loads.

Transimpedance 298 Ω instead of 440 Ω
   A bleed placed at ``out`` had only 0.2 V across it and sat in triode. It now feeds the node below
   the cascode.

Headroom 120 mV at ss_125C_1v71
   The standard-threshold cascode's 0.93 V of Vgs pulled the input device's drain down. An lvt
   cascode gives 226 mV.

Rin window needed the fallback
   The pair booster's headroom limits its gain to about 4, too little to hold 35 to 65 Ω alone. Four
   kit poly resistors in parallel sit in front of a strong RGC, about 155 Ω each and 39 Ω in all at
   tt_025C_1v80 since the bias was raised for the crossed corners (about 32 Ω before the first
   raise). The kit
   resistors ignore ``m``, so they are separate instances.

``pd`` pulled ``vref`` to vdd
   The divider's switch sat at the bottom. It is now a PMOS at the top.

SDC1 gain 3.2
   The input pair shrank from 8 µm to 3 µm for a gain of 1.9.

Cascode turned off when the far die drove harder
   The bleed took a fixed 30 % of the input bias, and at ss_n40C_1v71 the bias falls to 0.63 of
   typical while die A's current does not. At +0.65 mA the cascode carried nothing at ss_n40C_1v71
   (Rin 15 kΩ, ``out`` at vdd) and 13 µA at tt. The input bias went to 80 units (1.9 mA at tt,
   1.19 mA at ss_n40C_1v71) and the bleed to 8 units, so the input device keeps 0.55 mA at that peak.
   RD fell to 250 Ω so the larger DC current leaves about the same drop, the cascode grew from 16 to
   40 fingers to hold 186 mV of headroom at the negative peak at ss_125C_1v71, and the series poly
   grew to 37 Ω at tt to keep ff_n40C_1v89 above 35 Ω. Rin then stayed within 37.1 to 63.4 Ω at ±0.65 mA.

Larger booster tail cost headroom
   A 100-unit tail lowered the high end of Rin by only 1 Ω and cut the headroom at ss_125C_1v71 to
   87 mV, because the booster output and with it the gate of the input device rose. A 64-unit tail
   let Rin reach 67 Ω near 1 GHz at ss_n40C_1v71. The tail stays at 80 units.

Replica drain load missed 4x by its heads
   A single resistor of four times the length left 14 mV between the RGC output and the replica's
   at ss_125C_1v71, 10 % of the signal there. The replica load is now four copies of the main one in
   series, and the difference is below 0.2 mV at every corner.

Receive amplifiers
------------------

LA input capacitance 20 fF a side
   A 12 µm pair was over the 15 fF budget. A 9 µm pair gives 14.8 fF, a gain of 2.1 and more
   bandwidth.

Tail headroom at 1.25 V input common mode
   A standard-threshold pair left about 0.37 V across the tail. Low-threshold pairs in ``rx_sdc2``
   and ``rx_la_stage`` leave 0.47 V.

Duty error with an offset in the clock path (open)
   With 20 mV of offset at the ``rx_sdc2`` input, 2 to 5 ps of duty error remain after ``rx_acc``
   and two LA stages, because ``rx_sdc2`` compresses unevenly and the mean that ``rx_acc`` restores is
   not the crossing. A more linear ``rx_sdc2`` would reduce it.

Transmit path
-------------

Sink dummy pulled the sink node up
   The dummy had its drain at vdd and a full-swing gate, so the sink node rose to about 1 V on the
   dummy path and dumped charge into the pad at the next edge. The dummy gate now swings only to a
   replica level (about 1.36 V), so the sink node stays at 0.35 to 0.40 V.

Source pair crossing near mid-rail
   Both PMOS switches went off together, the source node rose to 1.5 V and the pad current
   overshot to 0.7 mA. The NAND pre-drivers now pull down harder than they pull up.

Gate coupling into the pad
   The switch gates coupled 0.15 mA dips into the pad through their overlap capacitance.
   Half-size cancelling devices on the opposite gates and a slower second stage remove most of it.

Slow serialiser output
   ``dout`` took 130 ps to rise at typical and up to 300 ps at ss_n40C_1v71. The latch output
   drivers were doubled and the mux gates widened.

Parking by pulling the mirror gates to the rails
   Waking the driver pulled ``nbias`` from 0.85 V to 0.27 V for about 8 ns. The mirror gates now
   stay on the bias through a poly filter, and parking turns only the switches off.

Replica off in park
   The replica level fell to 0.25 V and took more than 20 ns to return. The replica now stays on
   (46 µA).

Slicer and deserialiser
-----------------------

Trim current into the tail was not monotonic
   Current trim devices gave steps of 5 to 40 mV, because their channel and source-node charge
   outweighed the small trim current. The trim now switches MOS capacitors onto the input pair's
   drain nodes.

SR latch loaded the StrongARM unevenly
   A NAND SR latch straight on the latch outputs read −10 mV as a one. Equal inverters now buffer
   both outputs into a NOR SR latch.

Trim controls fought the drain nodes
   Trim controls taken straight from NAND gates gave 7 mV of offset at code 0 that flipped with the
   sign bit. Every control is now driven by an inverter scaled with its bit weight.

LSB too large
   The least step was 5 mV on bare drain nodes. A fixed 16-unit MOS load on each node brings the
   largest step to 3.2 mV.

Decision memory
   About 3 mV of memory made odd and even decisions disagree, because the precharge devices could
   not restore the nodes in the low phase. The precharge devices were widened.

Word load missed its edge
   The ripple divide-by-8 edge arrived 370 ps after ``clk`` and was missed by the falling-edge
   capture, so the word load ran at an uneven duty. The divide-by-4 output is now retimed before the
   last divider, the divide-by-8 output is retimed as the word load, and ``db`` is caught by a latch
   first.

Deserialiser input timing at ss_125C_1v71 (fixed)
   The ``rx_deser`` bench counted 11 wrong bits in 96 at ss_125C_1v71, all in slicer A's byte
   and all ones read as zeros. The word register's load was not the cause. The ones were lost in
   the A register's first latch, which closed on the falling edge of ``clk`` only 138 ps after
   slicer A's output crossed mid-supply. A latch writes a one through its series n stack, the
   weaker side, so its internal node had moved only halfway when it closed. Slicer A's output
   holds for a whole clock, so we now catch it on the next rising edge with a latch open while
   ``clk`` is low, as slicer B already was. This gives about 650 ps of set-up at ss_125C_1v71 and
   a hold margin equal to the slicer's clock-to-q (143 ps at ff_n40C_1v89). Slicer A's byte now
   arrives one clock later, in the same word clock as slicer B's byte. The bench counts no error
   at any of the four corners.

Slicer outputs rise later than they fall (open, bears on slicer B)
   Each slicer's output rises 59 to 98 ps later than it falls, because the NOR SR latch pulls
   up through two series p devices. In the lane deck of the clean-clone CI run of 8de65a0 (trap,
   25 ps step cap, so each figure may be some picoseconds off) ``qa`` and ``qb`` crossed
   mid-supply these times after their own clock's rising crossing, over the 128 compared bits:

   ==============  ===========  ===========
   corner           rising       falling
   ==============  ===========  ===========
   tt_025C_1v80     257-260 ps   188-191 ps
   ss_125C_1v71     338-341 ps   256-258 ps
   ss_n40C_1v71     319-324 ps   220-224 ps
   ff_n40C_1v89     196-201 ps   139-141 ps
   ==============  ===========  ===========

   For slicer A it does not bear: ``sa0`` opens when ``clk`` falls and closes on the next rising
   edge, so a rising ``qa`` at ss_125C_1v71 is there 160 ps before the latch opens and about
   660 ps before it closes. For slicer B it does: ``qb`` follows ``clkb``'s rise, about half a
   period after ``clk``'s, and ``sb0`` closes on the next ``clk`` rise, so a rising ``qb`` at
   ss_125C_1v71 reaches ``sb0`` about 160 ps before it closes, against about 240 ps for a
   falling one, and every picosecond that ``clkb`` rises late of half a period comes off that
   (28 ps at code 30 of ss_n40C_1v71 on the lane's clock deck). The ``rx_deser`` bench, whose
   slicers are clocked by ``rx_ckbuf`` as in the lane, counts no error in 96 bits at
   ss_125C_1v71, and the lane none in 256, so the set-up holds today; it is the tightest point
   of ``rx_deser``, and a duty corrector that moves ``clkb`` later must keep it. No bench yet
   measures this set-up margin directly.

Offset bench
------------

Slow decisions misread
   Reading q 250 ps after the clock edge took decisions on inputs of a few mV as the old state,
   because at ss_n40C_1v71 they reach q later than that, and the successive approximation then
   ran to the wrong side. The bench reads q 450 ps after the edge and counts the decisions that are
   still between the rails then.

Trim decoder settles slowly
   A new trim code takes up to 400 ps to reach the trim units at ss_n40C_1v71, because the NAND of
   the top bit pulls up a four-times inverter through a 0.42 µm device. After a change from +31 to -31 the next
   decision went the wrong way with the input 70 mV from the new threshold. The bench drops the
   decision after every trim change. In the lane the trim changes only between search steps, 64
   decisions apart, so it costs nothing there.

Trim range short of the combined offset
   The untrimmed sigma through the last LA stage is 29 to 31 mV, of which the stage itself gives
   21 to 24 mV at its output, and the trim's smaller side is 61 mV at ss_n40C_1v71 and 83 mV at
   tt_025C_1v80. The step follows the input pair's overdrive, 3.9 mV at ff_n40C_1v89 against
   2.1 mV at the slow corners, so the range cannot grow at the slow corners without breaking the
   4 mV step at ff_n40C_1v89. Attempts:

   1. Fixed load of 8 units in place of 16 (nominal, no mismatch): full scale 79 mV at
      ss_n40C_1v71, but an average step of 4.3 mV and a step of 5.6 mV (30 to 31) at
      ff_n40C_1v89. Not taken.
   2. Last-stage input pair at l = 0.3 µm (twice the area, half the W/L): output offset sigma of
      the stage 12.6 mV in place of 23.5 mV at ss_n40C_1v71, gain 1.2 to 1.9 in place of 1.6 to
      2.4 (16 samples, operating point and small signal only). With the
      slicer's own 17 mV the combined sigma would be about 21 mV, still 2.9 sigma for a 61 mV
      range. Not taken, because it changes every LA stage and the clock path and needs the lane
      runs.

   What is left is a trim whose step varies less over the corners together with a smaller offset
   in the last stage.

Mismatch of devices with m
   The kit draws a MOSFET's Vt mismatch from l*w*mult, and ``mult`` is a parameter of the kit's
   subcircuit that defaults to 1. A netlist line with ``m=3`` alone is simulated with the mismatch
   of one finger, sqrt(3) too large. rx_slicer and rx_la_last write ``mult=N`` beside every
   ``m=N``, as the kit's own schematic symbols do. Other blocks still carry the pessimism.

Offset of the last LA stage and of the slicer
   The trim could not cover 4 sigma of the offset with a step below 4 mV (attempts 1 and 2
   above). The third attempt made the offset smaller instead. The last data stage is now its own
   block, rx_la_last, with a regular-Vt pair at twice the area of rx_la_stage's and loads of the
   same resistance on four times the area. Its output offset sigma fell from 20.8 mV to 9.9 mV at
   ss_n40C_1v71. The slicer's input pair went from l = 0.15 to l = 0.3, because nfet_01v8 at the
   minimum length matches no better than the low-Vt device, and the fixed load went from 16 to 26
   units to hold the step at 3.65 mV at ff_n40C_1v89. The combined sigma is now 12 to 13.6 mV at
   the slow corners and the worst trimmed offset 3.1 mV. The step still follows the input pair's
   overdrive (2.0 mV at the slow corners), so the range at ss_n40C_1v71 is 57 mV, 4.1 sigma.
   The price is a slicer about 50 ps slower at ss_125C_1v71 and twice the load on the middle LA
   stage (chain bandwidth 4.2 GHz in place of 6.6 GHz at ss_n40C_1v71).

Slow decisions at the full-scale search
   With the slower slicer, q moves about 400 ps after the buffered clock edge at ss_125C_1v71 even
   for 100 mV, so the 450 ps read caught large decisions halfway, and one sample read a full scale
   of 31 mV in place of 63 mV. The old bench left about 240 decisions between the rails in 16
   samples at each slow corner. The read could not move later while both slicers hung on one LA
   output, because slicer A's input step then landed in slicer B's evaluation. Each slicer now has
   its own copy of the last two LA stages, and every decision is read 150 ps before that slicer's
   next buffered edge, which is enough for the LA copy to settle a 64 mV step. A read at 950 ps
   after the source edge still left six decisions open at the slow corners. They came from the
   searches, where the input can sit a fraction of a mV from the threshold, and the StrongARM had
   not finished when the clock fell (it needs about 0.5 mV at ss_n40C_1v71). The SR latch then took
   a partial pulse and crept to the rail during the reset phase. The searches now end on 1 mV steps, and the bench counts the decisions read off a
   rail or while the slicer still evaluates (``unsettled_decisions``, 0 at every corner).

   The LA copies carry one slicer each where the lane's LA carries two, and the trim's full scale
   reads about 2 mV lower for it (59 mV against 61 to 63 mV, nominal devices at ss_n40C_1v71).
   That is on the safe side for ``trim_range``.

Trim range 1 mV short at ss_n40C_1v71
   Read settled, the smallest full scale at ss_n40C_1v71 was 55 mV in 16 samples, 3.93 times the
   14 mV stated for the slow corners, although the measured sigma there was 10.6 mV. The trim
   step at ff_n40C_1v89 read 3.03 to 3.42 mV, so there was room below the 4 mV row. The fixed
   load of ``rx_slicer`` went from 26 to 22 units a side, which makes every trim unit worth about
   8 % more. The same bench now gives 59 to 69 mV (4.21 sigma over 14 mV) at ss_n40C_1v71 and a
   step of 3.26 to 3.68 mV at ff_n40C_1v89, with no decision read unsettled (16 samples each,
   schematic).

One sigma estimate for every corner
   ``trim_range`` divided the full scale by one stated sigma of 14 mV, and ``trim_sigma`` held every
   corner to it. That fits the slow corners, where the full scale is smallest, but tt and ff
   measured 14.3 and 15.2 mV in one 16-sample draw, above 14 mV, while their full scale is 75 to
   107 mV. The rows are now split by group of corners. The slow corners keep 14 mV (full scale at
   least 56 mV), and tt and ff state 18 mV (full scale at least 72 mV). In each group the sigma
   row holds the measured sigma to the stated one, so no corner is held to less than 4 sigma of its
   own measured offset.

Clock path
----------

Duty error built up along 16 buffers
   Second-order P/N mismatch gave 1.4 to 2.3 ps a cell at ss_125C_1v71 in the first line. The line
   inverted once in the middle, and odd and even cells filled in turn.

Retiming could deadlock
   With the code flops clocked from the line output, a power-up state could hold the line with no
   clock. The flops are clocked from the line input, which always runs.

Step moved 2.5 times over corners
   A MIM load behind an NMOS switch gives a step that moves 2.5 to 2.7 times from ff_n40C_1v89
   to ss_n40C_1v71, and ±11.5 % of it comes from the MIM corner, so no sizing held 20 ps at the
   slow corner with 900 ps of range at the fast one (28.5 ps at the coarse boundary at
   ss_n40C_1v71). The load is now an nfet channel with drain and source on the node and its gate
   on the select. It is only there below vdd − Vt, so it shrinks as the threshold rises, and in a
   cell test the step moved 1.56 to 1.7 times.

Range bit doubled every step
   At 1 Gb/s the ``range`` bit doubled each step (36.8 ps at ss_n40C_1v71), and toggling it at
   high codes stopped the clock. The code is now 8 bits with no range bit, and 1 Gb/s simply uses
   codes 128 to 255 as well.

Code bits captured one by one
   Each bit had its own flop on the line's clock, so a code bus that changed across an edge was
   applied split (63 to 64 gave 0 or 127 for one period). ``load`` now passes three flops on the
   line's input clock, and ``rx_dstrobe`` opens all eight code latches together for the low
   phase after the synchronised edge. The events run moves a skewed bus across the strobe and
   fails on any code other than the old and the new one.

Line 4.1 ns long at code 0
   Wide short loads (w = 7.2, l = 0.5 µm) carried as much junction and overlap capacitance as
   the inverters, and the line took 4.1 ns at code 0 at tt_025C_1v80. The same gate area at
   l = 1 µm halves the junctions.

Delay depended on the previous pulse
   The loads kick the select node on every clock edge, and a small local select inverter (P 1,
   N 0.5 µm) let it ring for several hundred ps. A stage's delay then moved by about 4 ps per
   100 ps of pulse width, and a new code took 0.5 ns to settle. The local inverter is now P 3,
   N 1.5 µm.

Rise and fall delays drifted apart
   The channel load slows a rising node more than a falling one. Summed along the line this gave
   up to 57 ps between the rise and fall delays at tt_025C_1v80. The line is now two equal
   halves, and each half inverts as a whole, so every cell of the second half sees the opposite
   edge of its twin and the two delays stay equal at every code.

Steps grew next to loaded cells
   A loaded cell slowed its neighbour's input, so a cell's step grew 14 to 20 % when the cells
   around it were loaded. With bit 7 set, the coarse cells were worth 9 % more than the fine
   cell, and every carry into bit 4 stepped about 21 ps at tt_025C_1v80. Each cell now ends in
   an unloaded inverter, and the growth fell to 0.3 %.

Cell rise and fall mismatch squeezed the pulses
   The three-inverter cell differs by up to 25 ps between a rising and a falling input at
   ss_125C_1v71 (up to 43 ps before the load was split 70 to 30 between its two nodes). With
   the bit 7 cells on every other place, all of them saw the same edge, and at ss_n40C_1v71 a
   carry from 127 to 128 swallowed a clock pulse inside the line. Three unloaded inverters in
   each half flip the edge so that no bit gathers more than two cells' mismatch.

Ends of the halves were not alike
   The last fine cell drove ``rx_ckbuf`` and the first coarse cell was driven by ``rx_c2c``, so
   the halves were not quite twins, and at ss_n40C_1v71 the rise and fall steps of one code
   parted by up to 8 ps (20.5 ps on the falling edge from 127 to 128). The line now enters and
   leaves through two plain inverters, and every load was cut by 7 % for margin on the step.

Fine bits worth more than their weight
   The small fine loads were worth 6 to 18 % more than their area said at tt_025C_1v80. Their
   areas are trimmed so that bits 0 to 3 are within 4 % of their weight in coarse steps.

Delays scattered with a 20 ps time step
   With a 20 ps maximum step, single delays through the line scattered by about 2 ps, as much
   as a tenth of the step limit. The table runs with 10 ps, which brought the scatter to 0.2 ps.

Carries disturbed the table
   A change that moves coarse cells lengthens or shortens the pulses in flight by up to 120 ps,
   and the stages they pass then run a few ps off. Measured 0.6 ns after the change, a step
   into a multiple of 16 read up to 6 ps low at ss_125C_1v71 and the next one as much high.
   Those codes are now timed once every edge that was at the line's input at the change has
   left it, at least 6.2 ns plus 11 ps a code after the change. That follows the line's delay
   at ss_125C_1v71 with 0.56 ns or more to spare, and the bench fails if a carry code's own
   delay is longer than its wait.

Table delays depend on the clock phase of a change
   A code's delay is the mean over the one or two edges that enter each stage in its window, and
   the edges in flight carry a little of the previous change. With the changes moved to another
   phase of the 1 GHz clock, single delays moved by up to 1.8 ps at ss_n40C_1v71, although the
   largest and smallest steps moved by only 0.2 and 0.33 ps. Holds are whole periods, so every
   change keeps its phase.

Deskew bench cost (open)
   The bench took 611 to 787 CPU s a corner in the CI run of a9657fd. The table deck's points
   are set by its 10 ps step cap under gear. Trap, a 15 or 20 ps cap and looser tolerances moved
   single delays by 1 to 48 ps against the 10 ps gear run, and a shorter code step cut edges
   from the windows. We dropped the 500 MHz re-timing, which set no row, shortened the carry
   holds and the events schedule, and moved both decks to KLU, which factors in half the time
   with the same waveforms. KLU's direct operating point overflows a poly resistor expression
   in rx_c2c, so the decks start with gmin stepping. The bench now takes 455 to 650 CPU s a
   corner, with every row figure within 0.9 ps of the old bench on the same netlists.

Line delay drifts after start
   With the line cells at four fingers (a trial for the duty error), the falling-edge delay
   through the line moved by 7 ps over the first 20 ns at ss_n40C_1v71 (3 ps on the rising
   edge), and code 0, timed from 4.5 ns, missed the 2 ps check of summed stages against whole
   edges (2.71 ps). It settles to 0.4 ps by 21 ns. Code 0 is now timed from 12.5 ns, and the
   check reads 0.43 ps.

Slicer clock duty error under mismatch (open)
   In a 16-sample mismatch run of the clock path from the pad (bench ``clock_duty``, code 64), the
   high time of the slicer clocks missed the 25 ps budget at both slow corners, 77.1 ps at
   ss_125C_1v71 and 74.9 ps at ss_n40C_1v71 (CI run of a9657fd). The line's stages gave 28 ps sigma
   of random rise and fall imbalance, 2.7 ps for each of its 106 inverters. ``rx_ckbuf``'s pass
   gate kept ``clkb`` high 18 ps longer than the complement of its input at ss_125C_1v71, and
   ``rx_c2c``'s output carried 17 ps sigma at ss_n40C_1v71. Attempts, all 16 samples a corner:

   1. The line cells and ``rx_dinv`` at four fingers, which halved the line's sigma (15 and 14 ps)
      and left step and range where they were, and a smaller pass gate (P 1.2, N 0.42) and b1
      pull-up (P 3) in ``rx_ckbuf``: 40.6 ps at both slow corners.
   2. As 1, with ``rx_c2c`` scaled as a whole by two (coupling doubled, feedback resistor halved,
      so its waveforms stay): 43.9 ps at ss_125C_1v71 and 36.3 ps at ss_n40C_1v71. ``rx_c2c``'s own
      sigma fell from 14.0 to 9.4 ps at ss_n40C_1v71. Larger stages alone in ``rx_c2c`` made it
      worse, because a heavier load on the self-biased first stage slows the edges on which the
      second stage's threshold acts.
   3. As 2 with the line at two fingers: 52.9 ps at ss_125C_1v71, and 48.1 ps at ss_n40C_1v71 with
      the old ``rx_c2c`` (scratch runs before the CI run).

   Four fingers put the line's supply current at 10.9 mA at tt_025C_1v80 against 2.98 mA at one,
   about 7 pJ/bit more in the forwarded-clock path, for 9 ps less duty error than two fingers,
   and neither meets the row. We keep two fingers with the doubled ``rx_c2c``. Reaching 25 ps by
   area needs about 18 times the line's first size (about 97 mW a lane at tt_025C_1v80), so the
   row waits for duty restoration after the line, the duty-cycle correction that the
   specification leaves to a later release. The row stays in ``signoff/pending``.

AC couplings kicked by the first clock cycle
   A clock bench that starts from its operating point with a full first half-cycle leaves a charge
   error on ``rx_acc`` (7.7 mV, decaying with its 7.7 ns time constant) and on the input coupling
   of ``rx_c2c``, and the duty cycle then drifts for over 20 ns. Starting the clock at its mean
   with a first high segment a quarter period long keeps the running mean at zero, and the duty
   cycle is within about 1 ps of its settled value by 8 ns.

Delay line start-up
   From its undefined power-up state ``rx_dline`` kept changing its delay for about 5 ns after the
   ``load`` strobe, and its output period ran between 0.66 and 0.88 ns meanwhile (tt_025C_1v80).
   Its high time kept moving after the period had settled, by up to 117 ps between 8 and 16 ns in
   one mismatch sample at ss_125C_1v71. The clock benches start the code latches at their code by
   ``.ic``, still give the strobe, and measure from 16 ns.

Lane bench
----------

PRBS errors at the slow corners (fixed)
   The lane bench placed the delay code from a 36 ns run while the clock path was still settling.
   The placement run is gone, and the lane now runs on lane 0's codes as the logic trained them
   on the model at the same corner (``trim_a``, ``trim_b``, ``dly`` at full rate, ``la_gain``).
   The clock path settled slowly because of its two AC couplings, ``rx_acc`` and the input of
   ``rx_c2c`` (245 kohm on 53 fF), which start from the static clock level at the operating
   point. Both now start at the levels they hold once the clock has run, half the static
   differential either side of the divider level or trip point, taken from two operating points
   of the clock path alone. The slicer clock then settles within 17 ns at tt_025C_1v80,
   ss_125C_1v71 and ss_n40C_1v71 and within 25 ns at ff_n40C_1v89, against 30 ns at tt without
   the initial conditions, so the comparison starts at 30 ns. With these codes the lane counts no
   error in 256 bits at any corner.

Lane simulation cost (fixed)
   The lane cost 8.4 CPU s a bit and 55 to 64 CPU minutes a corner, because ngspice's set-up
   grows with the square of the kit device count and the run carried a placement run. The bits
   are now compared at the slicer outputs, where ``rx_deser``'s input latches take them, and
   ``rx_deser`` has its own bench at every corner. In the lane it is replaced by its two input
   latches and its clock pins (the other 37 latches on ``clk`` and ``clkb`` as four instances with
   ``m``, half of each group holding a one), on a supply of its own, so the energy rows keep their
   meaning. The bench inverters' parallel fingers are merged with ``m``, the clock path starts
   settled and the transient uses ``method=trap``. A lane run now takes 570 to 860 s of ngspice
   for 160 ns (1.8 to 2.7 s a bit) and 13 to 18 CPU minutes with the model bench that it runs
   first.

Numerical delay error of the clock path
   At ngspice's default tolerances the slicer clock comes out late by tens of ps, almost all of it
   in ``rx_c2c``, ``rx_dline`` and ``rx_ckbuf``. Against reltol 1e-4, gear puts it 39 ps late and
   trap 26 ps late at tt_025C_1v80, while the clock path's LA output agrees within 4 ps. Trap is
   also a fifth cheaper, and the lane's bits, eye and energy agree under both methods, so the lane
   uses trap. Delay tables taken at the default tolerance carry the same kind of error, which is
   part of why the trained code samples up to 0.16 UI early of the transistor eye centre.

Slicer clock edge scatter without noise sources
   The lane deck has no noise source, yet over the compared span the slicer clock's rising edges
   sat 3.21, 2.21, 2.30 and 3.74 ps rms off a straight line (3.24, 2.30, 2.30 and 3.75 ps off their
   mean phase) at tt_025C_1v80, ss_125C_1v71, ss_n40C_1v71 and ff_n40C_1v89 in the clean-clone CI
   run of bf84acd (``timing.edge_scatter_s`` on its raw files). Copies of the tt_025C_1v80 deck on
   the same codes, with the clock path's nodes saved, were run through ``signoff sim`` on ef01bcd
   (schematic, extracted front end). As it is, the deck gives 3.21 ps: 1.3 ps already at die A's
   clock pad and 1.4 ps at ``rx_c2c``'s output, then 3.0 ps at ``rx_dline``'s output, a block with
   no bias line on an ideal supply. With die A's data held at zero and the neighbours' currents
   held it gives 2.66 ps, although every source left then repeats every 4 ns. With a 5 ps step cap
   it gives 0.31 ps (0.05 ps at die A's pad), and with reltol 1e-4 as well 0.33 ps. At the default
   tolerances the bits around an edge predict none of its error (cross-validated R² at most 0.07 on
   the ten bits either side, every corner), yet edges 127 clock periods apart agree (correlation
   0.5 to 0.8 at tt and the slow corners, at most 0.3 in the quiet run and at a 5 ps cap): the
   data's edges shape the solver's time grid, and the grid's error repeats with the pattern. So the
   scatter is the solver's, trap with steps of 13 to 25 ps at the clock edges through the line's 40
   or so stages, and no circuit changes. What a 5 ps cap leaves is real and small. The two bits
   decided before an edge move it by about 0.14 and 0.12 ps; ``rx_deser``'s input latches hold
   those bits, and their clock pins' load on ``clk`` and ``clkb`` depends on them, which is the
   likely path (not isolated). The shared bias lines add about 0.17 ps in quadrature: with the
   forwarded clock path on a ``bias_gen`` of its own on both dies (reltol 1e-4, 5 ps cap) the
   scatter is 0.28 ps, and 0.10 ps at the clock path's LA output against 0.14 ps. Neither is worth
   a second bias generator. At a 5 ps cap the slicer clock also comes 57 ps earlier, 56 ps of it in
   ``rx_dline``, and sits 0.146 UI early of the eye centre against 0.038 UI. Reltol 1e-4 on top of
   the cap moves it by 0.2 ps, so on this deck the step, not reltol, sets the clock path's error,
   and the error is 57 ps rather than the 26 ps of the entry above. A 5 ps cap takes 2.2 times the
   iterations (138 634 against 62 984) and would take the lane past its CPU row, so the lane keeps
   25 ps, and its clock phase and single edges carry this error. A 10 ps cap was not run.

Forwarded clock stopped in idle (fixed)
   The clock driver shared ``tx_en`` with the data driver, so idle stopped the forwarded clock and
   ``rx_c2c`` idled at its trip point. ``tx_lane`` now has a ``clk_en`` port for the clock driver,
   held high in idle. In a lane run at ss_n40C_1v71 with ``tx_en`` and ``rx_en`` low for 20 ns, all
   20 clock periods reach ``clk`` and ``clkb``. That first run showed the clock phase stepping by
   about +115 ps some 6 ns into idle and -70 ps some 7 ns after wake. This no longer holds: the
   ``clockidle`` bench, which starts the clock path settled and measures each rising edge of
   ``clk`` from idle onwards against the phase before it, gives a largest excursion of 6.1 ps and
   a shift of -3.0 ps at the end (``phase_excursion_ps``, ``end_phase_shift_ps``, ss_n40C_1v71,
   clean-clone CI run of 0ce2a2e).

Deserialiser bench timing
   The first ``rx_deser`` bench put the slicers' data edges 0.4 ns after the bench clock, and at
   ss_n40C_1v71, where ``rx_ckbuf`` takes 254 ps, the slicers sampled on the data edge and left an
   output undecided. The bench now measures ``rx_ckbuf``'s delay first and places the data edges
   half a UI from the sampling edges, and checks the words against the bits the slicers gave.

Deserialiser input timing at ss_125C_1v71 (open, first attempt)
   The ``rx_deser`` bench counted 11 wrong bits in 96 at ss_125C_1v71, all in slicer A's byte,
   while the slicers' own bits were right. The other three corners count none. Slicer A's output
   reaches the input latch at least 138 ps before it closes (119 ps in the lane, 253 ps at tt), so
   the word register's load against the A register's shift on the falling edge of ``clk`` is the
   first suspect. The lane's comparison at the slicer outputs cannot see this, so the ``deser``
   bench runs at every corner.

Controller
----------

Full rate was handed a half-rate code
   The first rate change walked every code to the new rate's value and then switched
   ``half_rate``. On the way to 1 Gb/s the walk passed code 127 while the lane still ran at full
   rate, and the model lane refused code 128. The code now walks after the change to 1 Gb/s and
   before the change to 2 Gb/s, so full rate never applies a code above 127.

A reset leaves the line on its old code
   The delay line keeps its code through a controller reset, while ``dly_code`` restarts at 0. We
   saw it when a reset in the middle of a 1 Gb/s sweep left the line at code 130 with the link
   back at 2 Gb/s, and the model lane refused that code. The sequencer strobes ``dly_load`` once at
   the end of the settling wait after reset, when the forwarded clock runs, so the line takes
   code 0 before anything is measured. The bench gives a lane garbage while its line holds a code
   left from the other rate, and fails only if the controller itself loads a code out of range.

A clean code inside a noisy crossing won the search
   With a line of 1.8 UI and an eye of 0.93 UI, no full eye fits between errors, and the search
   must fall back to the longest run. A direct sweep of the same lane showed one clean code inside
   a crossing (``xx.xx``), which has errors on both sides and so beat two runs of 57 and 66 codes.
   A run with errors on both sides now counts only if it is at least half as long as the longest
   run of all. A whole eye is never shorter than a half eye at an end of the range, so the split
   eye of review R5 is still centred on its whole eye.

Lane clear decoded from the state
   ``hold`` was decoded in ``span_seq``'s next-state logic from ``state_q`` and ``step_q`` and went
   straight to the 16 lanes, where ``span_rx_lane`` clears its receive side with
   ``rst_n & ~hold``. Several state changes move more than one state bit at once, so the decode
   could glitch and clear a lane for a moment that static timing never sees. ``hold`` is now a
   flop beside ``cal_init``, decoded from ``state_d`` and ``step_d``, so it rises and falls in the
   same word as before, for the receive-side clear and for the clear of ``req``. The old and the
   new ``span_seq`` run side by side in Icarus on random inputs for 1.68 million cycles, through
   every state, gave the same ``hold`` on every cycle.

Full-rate code written out of range
   A register write loaded ``write_data[7:0]`` into the full-rate code with no check, so a code of
   128 to 255 would have made full rate walk the line to codes that it never trained. ``span_lane``
   now refuses such a write and leaves the code and its valid bit as they were, and sets
   ``full_rejected`` (bit 14 of the lane's full-code register), which the next accepted write and
   a retrain clear. The logic-bench case ``register_range`` writes 128 and 255 and then a legal
   code, and fails on the old RTL.

Register map written twice
   The register offsets stood in both ``span_lane_unit`` and ``span_regs``, and the job modes in
   both ``span_seq`` and ``span_rx_lane``, so the copies could drift apart. They now live once in
   ``rtl/span_pkg.sv``. Icarus compiles a package before its users only if it comes first, so the
   logic benches take their file list from ``benches/logic/rtl_files.py`` and the flow names the
   package first in ``VERILOG_FILES``.

Forced load a word late
   When the lanes began to register ``force_load``, the one forced load after reset moved a word
   later, and ``dly_load`` came two words before the first calibration count instead of three.
   ``span_seq`` now raises ``force_load`` a word before the settling wait ends, so the load is three
   words ahead again and nothing else in the sequence moves (lane 0's ``dly_load`` at word 276
   against 277, its ``req`` at 279 in both). The case ``calibration_settle`` checks the three words.
   The model bench at tt_025C_1v80 (schematic front end, ``signoff sim``) trained the same codes
   before and after these four repairs, from commit 23a04dc: trims −1 and −1, delay codes 73 and
   73, wake in 3 word clocks at both rates, and the same error count at every code of lane 0.

Reference missed an eye whose edge meets the range end (logic bench)
   On the nominal model refitted to the lane's clock deck, ``skew_full`` failed on lane 10: the
   controller trained code 25, the centre of the run that its own sweep found bounded by errors,
   and the case's direct sweep of the same lane gave only code 78. Lane 10 is lane 0 moved by
   4 UI, and its first eye now starts exactly at code 0: the direct sweep found codes 0 to 49
   clean, a run not bounded below, where the controller's own sweep found code 0 in error (its
   own-sweep check passed). The reference took edge noise of ``CENTRE_TOLERANCE`` codes at
   an eye's edges inside the range but not at a range end. It now also takes the centres of
   its flags with up to that many codes at either end marked bad (``eye_centres`` in
   ``benches/logic/reference.py``, with a short test), so code 25 and code 78 both count. The
   controller and its own-sweep check are unchanged.

Controller missed timing at ss_100C_1v60
   A flat OpenROAD run of the controller (sky130hd, 8 ns ``clk``, 5 % derate) missed before
   placement by 3.6 ns from ``sweep_code`` into each lane's run-length registers, by 2.8 ns into
   ``dly_code`` and by 1.1 to 1.5 ns into the checker's counts. After global route the delay
   stepping, the sweep tracker, the checker's popcount and add, the sequencer's 16-lane reductions
   and the gearbox's ``clk`` to ``clk2x`` transfer were still short, the last by 0.6 ns because the
   ``clk`` tree arrived up to 0.9 ns after ``clk2x``. We pipelined each of them:

   - Each lane registers the sweep code and strobes, the rate-move flag, ``force_load`` and the
     time-outs, then registers its target and the target compare. Runs are counted code by code,
     and each run keeps its own centre, which moves up on every other clean code, so no adder sits
     between a length and a centre. The length compares are registered too, since results come
     at least ten words apart.
   - ``span_rx_lane`` registers the PRBS checks and the popcounts a word before they are counted,
     and ``req`` takes a third synchroniser stage, so a job counts the same 8 words (or 64 clean
     words) and ends a word later. ``WakeOffset`` went from 67 to 68.
   - ``span_seq`` registers the ``done`` and ``at_target`` reductions and the last-code compare,
     and decodes ``cal_init``, ``cal_try`` and ``cal_decide`` from the next state into flops, so
     they rise in the same word as before. A request clears the ``done`` reduction, because the
     lanes' ``done`` only falls a word later. ``StepMove`` ignores the ``at_target`` reduction for
     its first 3 words, and the pause between a load and the request became one word, so a sweep
     keeps the same distance from ``dly_load`` to the count.
   - The gearbox registers the word on ``clk`` and picks bytes with a ``clk2x`` phase flop per
     lane, started by a ``clk`` flop after reset. Every ``clk2x`` flop then takes its data from a
     ``clk`` flop launched 4 ns earlier through one multiplexer. Bytes still leave low first, one
     word later than before.

   The pre-placement check was Yosys (``abc -D 8000``) and OpenSTA at ss_100C_1v60 with a 5 %
   derate and ideal clocks, with ``span_lane_unit`` on its own and with ``span_ctrl`` holding the
   16 lanes as black boxes. The mapped netlists drive nets of up to 288 loads with single cells,
   so we also ran OpenROAD's ``repair_design`` (fanout 16, no placement) before the same report.
   Port delays were 0.

   ====================================  ===================  ===================
   Block                                 Worst slack, mapped  After repair_design
   ====================================  ===================  ===================
   ``span_lane_unit``                    0.97 ns              2.66 ns
   ``span_ctrl``, lanes black-boxed      -6.35 ns             1.54 ns
   ====================================  ===================  ===================

   Both mapped figures come from fanout alone (34 loads on a single enable in the lane, and the
   ``reg_addr`` port and ``active`` on every read and word multiplexer at the top). With 2.4 ns of
   input and output delay on every port, the repaired lane keeps 2.15 ns, while ``reg_addr`` to
   ``reg_rdata`` in ``span_regs`` ends at -0.44 ns, so that port needs a budget of at most about
   2 ns or a registered address.

   The model bench trained with no failures and woke in 3 word clocks at both rates, before
   (2725604) and after, at tt_025C_1v80 and ss_n40C_1v71. Lane 0 trained to these codes:

   ==============  ==================  ==================
   Corner          Before              After
   ==============  ==================  ==================
   tt_025C_1v80    75 full, 75 half    76 full, 75 half
   ss_n40C_1v71    30 full, 110 half   70 full, 189 half
   ==============  ==================  ==================

   At ss_n40C_1v71 lane 0 took the eye one UI higher at both rates, and at tt_025C_1v80 one code
   higher at full rate. Two whole eyes fit in the range, and the noise at their edges picks one,
   as the logic bench also allows. The trims were unchanged at ss_n40C_1v71 and moved by at most
   one step at tt_025C_1v80.

ACTIVE began while the codes still walked
   ``span_seq`` went from DELAY_TRAIN to ACTIVE in the word after the sweep's last result, and on a
   change to 1 Gb/s with codes already trained it went from RATE to ACTIVE after its hold and
   settling waits, both times without waiting for the lanes' ``at_target``. Each lane's code then
   walked in ACTIVE from the sweep's last code (or its full-rate code) to its trained one, a step
   every three words, and ``rx_word`` carried errored words while the code crossed codes outside
   the eye. The logic bench missed it because it waited for every code to settle
   (``wait_settled``) before it counted errors. It now counts errored ``rx_word`` from the first
   word of every ACTIVE entered from DELAY_TRAIN, RATE or WAKE (row ``logic_active_errors``). On
   the old ``span_seq`` with the nominal model it counted 621 errored words. The worst lane had 23
   after the first training at 2 Gb/s, 22 after the training at 1 Gb/s, 10 and 11 after the two
   changes to 1 Gb/s and 22 after the training that follows the reset, and there were none after a
   wake or a change to 2 Gb/s. DELAY_TRAIN now ends in ``StepArrive``, which waits for every lane's
   ``at_target`` as ``StepMove`` does, and RATE takes the same step when no lane needs a sweep. The
   same bench then counted none.

   Two faults of the bench itself came out first. The user words came from a PRBS7 source of the
   bench's own, with a seam in the stream where ACTIVE began, and the word loop lost a word at every
   boundary between two cocotb cases, because cocotb stops the loop with a case that ends on the
   same clock edge. The lost word put 4 errored words on every lane in two windows. The user words
   now continue the controller's own PRBS7, and every wait of the bench resumes only after the loop
   has taken that edge.

Link model
----------

Pulse from a matched S21
   The first plan built the model's pulse from a matched S21, which misses the echo of the receive
   end's mismatch off the current-source driver and the near-end crosstalk reflected to the
   receiver. The model now takes the 6-port S-matrix of the padded channel from ngspice, closes it
   with the driver's capacitance, the RGC's Rin(f) from an AC run, and the neighbours' 10 kΩ and
   50 Ω ends, and solves for the current into the RGC. Against an ngspice transient of the same
   channel and ends into ``rx_afe`` the receive current differs by at most 2.4 % of the pulse
   peak at tt_025C_1v80 and 2.7 % over the corners.

Delay table too costly code by code
   A transient of ``rx_dline`` costs 1.5 to 4 CPU s a ns, so the model bench does not step the
   code through one run. Its table comes from the whole line at codes 0 and 255 and from one
   switched cell and each fine select in a chain of real cells, scaled together to meet the whole
   line at 255 (scale about 1.2). The clock decks run at reltol 1e-4, because at the default the
   clock edge came out 26 to 39 ps late.

Clock placed early against the transistor eye (fixed in part)
   In the clean-clone CI run of bf84acd the lane's slicer clock sat -0.038, -0.092, -0.136 and
   +0.005 UI from the eye centre at the LA output at tt_025C_1v80, ss_125C_1v71, ss_n40C_1v71 and
   ff_n40C_1v89, on codes trained on the model. A copy of the lane bench that also saves die A's
   pads, the data chain and the clock path, run at tt_025C_1v80 and ss_n40C_1v71 on the CI codes
   and again at reltol 1e-4, split the error by segment. Die A sent its clock 57 to 59 ps (tt)
   and 79 to 82 ps (ss_n40C_1v71) ahead of the quadrature of its data, at the driver currents and
   at the RGC inputs, because the data leave through ``tx_ser8``'s last multiplexer behind ck1,
   whose inverters also drive that stage's latches, while the forwarded clock goes from fck
   straight into its driver; the model sent both in quadrature. ``rx_ckbuf`` drives
   ``rx_deser``'s 40 latches on each clock, where the line deck had 12 fF, so the model's line
   was 13 to 19 ps short. The data chain from the RGC input to the LA output agreed within 2.5 ps.

   The model bench now runs ``tx_ser8``'s 1 GHz stage, read from its netlist, and both drivers,
   clocked as the lane clocks die A, and adds the clock's skew from quadrature at the driver
   currents to the clock path (-58.4, -85.7, -79.3 and -38.5 ps at the four corners). The line
   deck carries ``rx_deser``'s latches as the lane lumps them. On the new codes the lane
   (``signoff sim``, schematic) put the clock +0.040 UI from the eye centre at tt_025C_1v80 (code
   26) and -0.026 UI at ss_n40C_1v71 (code 75), 0.052 UI later and 0.025 UI earlier than the
   model puts its own. Moving the CI lanes by the model's table gives +0.020 and +0.050 UI at
   ss_125C_1v71 and ff_n40C_1v89, 0.035 and 0.051 UI later than the model. The launch run was
   then cut from 4 to 3 ns, which moved the skew by 0.2 to 0.5 ps and the trained code at
   tt_025C_1v80 to 27, with the model's own placement moving with it. Run back to back on a
   shared host the model bench took 9 and 7 CPU s more (138.0 against 129.0 s at tt_025C_1v80,
   168.7 against 161.8 s at ss_n40C_1v71), 3 s of it the launch deck.

   What is left is two errors of opposite sign. At its default tolerances the lane deck puts the
   clock 51 ps late at tt_025C_1v80, almost all of it in ``rx_dline``, and 36 ps late at
   ss_n40C_1v71, against the same deck at reltol 1e-4. Against that deck the model's clock path
   is slow by 15 and 30 ps from the RGC input to ``rx_c2c``'s output, and by 18 and 21 ps in the
   line. Driving the line deck with a copy of the lane's ``rx_c2c`` output instead of the bench
   inverters took 24 ps off it at tt_025C_1v80. Mending the model's part alone would move it
   further from the lane as CI runs it, whose own error is larger and of the other sign, so both
   wait for the short line of the rebuilt clock path, which replaces the line deck and makes a
   tighter lane deck affordable (see Sampling instants in the lane and the model).

Wake kicked the bias line (fixed)
   The tails' mirror drains sit at 0 V in idle and climb to their working level at wake, and
   each mirror hands its triode channel charge and its Cgd charge to its gate line. With sixteen
   lanes that lifted ``nbias`` by 33 to 40 mV, and ``bias_gen``'s loop, with about 35 pF on the
   line, took close to a microsecond to pull it back. The model bench's wake run gave 411 ns at
   tt_025C_1v80 and 489 ns at ss_n40C_1v71 in the clean-clone CI run of a9657fd, and wake_full
   read 64 word clocks against 64. Every switched mirror now has a dummy beside it, an NMOS of
   0.21 of its gate area (a PMOS of 0.23 for the driver's source mirror) whose gate is on the
   mirror's gate line and whose source and drain are on the complement of the segment's enable.
   At wake its channel forms at the mirror's own overdrive and takes the same charge back, so it
   tracks at every corner and draws no current. The same wake run now gives 4.9 ns at
   ss_n40C_1v71 and 7.0 ns at tt_025C_1v80 (schematic), and wake_full reads 3 word clocks.
   Holding the drains at their working level would spend the idle saving, and a ``bias_gen``
   core four times as strong reached only 100 to 127 ns for 0.27 mW a die. ngspice's ``m``
   does not reach the kit resistors inside a subcircuit, so the other lanes are lumped as kit
   devices of their own, dummies included.

Offset spread of the model lanes out of date
   The model drew the offsets of lanes 1 to 15 with the 30 mV sigma that the offset bench measured
   before ``rx_la_last`` and the longer slicer pair. Against the new, smaller trim step at
   ss_n40C_1v71 (1.73 mV, 53 mV of full scale) one lane's 57 mV draw ended in ``cal_fail``, and the
   first whole run counted one training failure there. The spread is now the 14 mV that the row
   ``trim_sigma`` holds the combined offset to, and training passes again at that corner.

Wake count of a failed link read as met
   With every lane failed in calibration, the training entry still returned a wake count of 0,
   because the controller counts no wake for a failed lane and its register reads 0. The worst
   wake is now taken over the lanes that trained, and a link with none, or one that does not come
   back, reports the 600-word time-out.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at five corners that the specification's
ranges allow besides the locked four: ff at 125 °C and 1.71 V with low and with high passives, ss at
125 °C and at −40 °C with low passives, and ff_n40C_1v89 with high passives. Slow and cold is the
locked ss_n40C_1v71 itself. The runs used ``bias_startup``, ``rin``, ``tx_drv``, ``sdc1``, ``sdc2``,
``la_stage``, ``acc``, ``c2c``, ``ckbuf``, ``clock_duty`` without mismatch, ``deser`` at two of them
and ``offset`` at three. The delay-line table, the lane and ``tx_ser8`` were not run there.

Far die's current beyond the RGC's design current
   Low poly raises every constant-gm current as 1/(µR²), and die A's peak reaches 0.865 mA at
   ss 125 °C 1.71 V with low passives, against the 0.65 mA the RGC was sized for. We took 0.9 mA
   as the new design current, and at 0.9 mA the old RGC failed in two ways. At the two weak-bias
   corners (ss_n40C_1v71, and ff_n40C_1v89 with high passives) XM1 kept only 0.3 mA at the positive
   peak and Rin reached 85 Ω near 1 GHz. At the hot corners with low poly XM1 carried 3.9 mA at the
   negative peak, the cascode sat in triode and the headroom fell to 96 mV. The input bias went to
   120 units and the bleed to 40, so the weak corners keep 0.89 mA in XM1 while RD carries about
   what it did. RD fell to 177 Ω, XM1 grew to 28 fingers and the cascode to 72 for the hot
   corners, and the series poly went to l = 1.45 to keep ff_n40C_1v89 above 35 Ω. At ±0.9 mA Rin
   now stays within 37.4 to 62.9 Ω and the headroom above 179 mV at the four locked and five
   crossed corners. The old 250 Ω RD never met both rows in any sizing we tried, and a 5.73 µm RD
   of half the resistance met both but halved the transimpedance. The cost is 2.15 mW more in
   ``rx_afe`` at tt.

Wide cascode slowed the RGC output
   The first sizing that met the rows used a 120-finger cascode on 200 Ω. Its drain junction put
   the output pole at 1.7 GHz at ss_125C_1v71 (4.8 GHz before), and the lane's eye there fell from
   0.920 to 0.892 UI. A 72-finger cascode on 177 Ω, with XM1 widened to win back the headroom,
   puts the pole at 4.2 GHz, and the lane's eye at ss_125C_1v71 is 0.911 UI.

Layout
------

``rx_afe`` is drawn by ``layout/rx_afe.tcl`` from the kit's device generators. The entries are from
``signoff run signoff/rx_afe.toml`` and the ``rin`` bench on the merged extraction.

Drain load too short to draw
   XRD was a 2p85 poly resistor of l = 0.3, whose heads make up most of its 177 Ω. The kit's poly
   resistor body must be at least 0.35 µm long, and Magic reports l as the drawn body plus 0.16,
   so l = 0.51 is the shortest, 13 % too much resistance. XRD is now a 5p73 of l = 1.85, within
   0.5 % of the old value at typical and about 1.6 % higher at 125 °C, because more of it is body.
   The replica's four loads changed the same way.

Resistor implant missing from the GDS
   Magic wrote the RPM layer of the poly resistors only in the first GDS of a session, and in none
   written after a DRC run. The re-read layout then showed generic poly and failed LVS. The script
   writes exactly one GDS, with all four cells in it, before any check runs.

Straps off their strips
   The finger pitch came out wrong because Tcl divides integers as integers (w = 3 gave w/2 = 1).
   Every size is converted to a double first. Vias were also 5 nm narrow where a centre at a
   2.5 nm position was rounded at both edges, so via centres are snapped to the 5 nm grid first.

Notches beside via1
   A 0.26 µm via1 on a 0.23 µm strip left 15 nm ledges, which Magic flagged as met1 spacing next
   to the dummy ties. The strips carry met1 only as via landings.

Booster output carried 67 fF of wiring
   The first extracted RGC raised the greatest Rin at ±0.9 mA to 66.1 Ω at ss_n40C_1v71, against
   62.4 Ω for the schematic. Taking every extracted capacitor off ``gate`` brought it back to
   62.6 Ω, so the booster output is the node to watch (about 0.05 Ω a fF). Narrow straps for
   ``gate`` and ``side``, the booster rows moved level with XM1, and met1 only under the straps cut
   ``gate`` to 41 fF, which gave 64.8 Ω, and still 65.6 Ω at the crossed corner
   ff_n40C_1v89_rchigh. What remains is coupling inside the fingered devices, so the circuit
   changed. A booster tail of 96 units instead of 80 gave 61.4 Ω but only 155 mV of headroom at
   ss_125C_1v71_rclow, and 88 units kept only 1.7 Ω of margin. With 96 units and the loads
   shortened from l = 4.5 to 4.0 (1.29 to 1.18 kΩ) the headroom comes back to 178 mV, and the
   greatest Rin is 62.8 Ω at ss_n40C_1v71 and 62.3 Ω at ff_n40C_1v89_rchigh on the redrawn layout.
   The replica scales the same way (24 units, loads at l = 19.6).

Fingers made the extracted netlist 32 times dearer
   Magic writes each finger as its own transistor. A 10 ns transient of ``rx_afe`` took 18.0 s of
   analysis on the extraction against 0.56 s for the schematic. ``layout/merge_fingers.py`` merges
   parallel fingers into one instance with ``m`` and keeps the total junction areas, which brings
   it to 1.0 s. LVS holds the merged netlist to the schematic, as it does the GDS.

Merged fingers shared one mismatch draw
   The kit scales a device's threshold mismatch by 1/sqrt(l w mult). The first merge wrote ``m``
   alone, so all fingers of a merged device moved together by one finger's sigma, and on eight
   samples at tt the offset of ``rx_afe`` came out at 36.6 mV sigma against 27.0 mV for the
   schematic. The merge writes ``mult`` beside ``m``, as the schematics do, and gives 26.5 mV.

Bench cells must be drawn
   In a drawn block's own configuration every cell of a bench must have a layout, so the ``afe``
   bench could not use ``bias_gen`` and ``rx_sdc2``. It writes their core and input stage out in
   kit devices, and its figures agree with the version that used the cells within 0.01 Ω.

Bias start-up load out of date
   ``bias_startup`` loaded ``bias_gen`` with 430 nbias and 220 pbias units, counted before the RGC
   grew. Counted from ``rx_core`` as gate area, die B holds 571 and 340 (the larger booster tail,
   the RGC bias and the tail dummies), and the bench now loads those. Its unit current was still
   divided by the old count and read 35.3 µA at tt in the CI run of 8940059. It divides by the
   new count and reads 26.57 µA, as before the change, and start-up is 10.165 µs as before.

Booster fault no longer reached the simulated netlist
   The planted short across the booster load patched ``circuits/rx_rgc.spice``. Once the lane
   simulated the extraction, the patch neither applied to the new schematic nor would have
   reached the netlist that ``rin`` runs (CI run of 8940059, faults 2 of 3). The fault now hangs a
   1 mm met3 wire on the booster output in ``layout/rx_afe.tcl`` and rebuilds with ``make
   layout``. LVS still matches, the extraction carries about 87 fF more on ``gate``, and
   ``rin_signal_high`` reads 68.1 Ω at ss_n40C_1v71 against 65, so the fault is caught.

Deskew bench timed out on a loaded host
   In the CI run of 8940059 a 4-thread OpenROAD run shared the host, and the ``deskew`` bench passed
   its 20-minute limit at three corners, so its six rows had no value. It takes 7 to 10 minutes on
   a quiet host. The limit is now 40 minutes, as for the lane.

Rows on the extracted front end
   The clean-clone CI runs of 0928939 (schematic front end) and 8940059 (extracted ``rx_afe``,
   larger booster tail) compare as follows. Rows whose benches hold no drawn cell (``deskew``,
   ``offset``, ``deser``, ``logic``) are not affected.

   .. list-table::
      :header-rows: 1

      * - Row
        - Corner
        - Schematic
        - Extracted
        - Cause
      * - ``rin_signal_high``
        - ss_n40C_1v71
        - 62.36 Ω
        - 62.77 Ω
        - 41 fF of wiring on the booster output, with the tail raised to win most of it back
      * - ``rgc_headroom``
        - ss_125C_1v71
        - 216.8 mV
        - 210.1 mV
        - shorter booster loads and the larger tail
      * - ``eye_width``
        - ss_n40C_1v71
        - 0.966 UI
        - 0.962 UI
        - transimpedance at 1 GHz 4 to 8 % lower with the wiring
      * - ``energy``, ``clock_energy``
        - tt_025C_1v80
        - 8.556, 13.672 pJ/bit
        - 8.750, 13.864 pJ/bit
        - 0.35 mA more booster tail in each ``rx_afe``
      * - ``clock_duty``
        - ss_125C_1v71, ss_n40C_1v71
        - 55.0, 46.0 ps
        - 68.1, 62.0 ps
        - the extracted ``rx_afe`` takes mismatch draws of its own in each sample, so its offset
          in the clock path, and the duty error with it, differ sample by sample (see Duty error
          with an offset in the clock path); not taken apart further
      * - ``lane_settled`` (stretch)
        - ff_n40C_1v89
        - 8.15 ns
        - 37.24 ns
        - the slicer clock's mean phase drifts by about 5 ps after 30 ns, and the figure moves in
          whole periods with a shift of a ps or two; no error in 256 bits either way

Simulation cost
---------------

CI's whole run took 208 CPU minutes in the clean-clone run of a97ad1c, against the 180 or so that
a 2-core machine finishes within 120 minutes. The entries below are what each bench gave up.
Every figure was compared against the unchanged bench at the same samples or corners, run back
to back, because a single run's CPU time moved by up to 1.5 times with the machine's load.

CI over its CPU budget (met in the run of aa4e9d7)
   Three attempts, each a clean-clone CI run:

   1. KLU in the lane, ``clock_duty``, ``offset`` and ``deskew`` decks, a shorter ``deskew``
      schedule and a per-code timing cache in the model lanes took the count from 233 to 208 CPU
      minutes (runs of 1493f88 and a97ad1c, the first with other simulations on the machine).
   2. Saved vectors, batched model lanes and cheaper model, ``deser`` and ``clock_duty`` decks
      (the entries below) cut the work by about a fifth. The run of 0928939 counted 220 CPU
      minutes and 2017 s of wall time, but the host ran the unchanged lane deck 1.34 to 1.38
      times slower than in the run of a97ad1c, with the same iteration counts (584 against 783 s
      at tt_025C_1v80), so at that run's speed the count is about 165 minutes.
   3. Fewer timepoints in the lane, ``deskew`` and ``clock_duty`` decks (sources without
      breakpoints, device bypass, trap or a larger step) cut up to a third of their iterations,
      but each moved its figures beyond their tolerances, so none was taken (entries below and
      under Clock path).

   The run of ccdf193, with the extracted front end, counted 204 CPU minutes and 2957 s while a
   4-thread OpenROAD run shared the host. Its unchanged ``deskew`` table deck took 1.34 times the
   CPU of the run of a97ad1c, so the work is about 152 minutes at that run's speed (162 to 176
   for the run of 0928939, scaled by the lane and ``deskew`` decks).

   The lane (68 minutes in the run of 0928939), ``deskew`` (59), ``clock_duty`` (35) and
   ``offset`` (27) carry nine tenths of the count, and each is held by its own numerical
   accuracy rather than by its length. The host's speed moves the count by a third from run to
   run, which is more than the margin left. On a quiet host the clean-clone run of aa4e9d7, with
   the same benches as ccdf193, took 1498 s of wall time and 156 CPU minutes (lane 43, ``deskew``
   34, ``clock_duty`` 28 and ``offset`` 17 by the run folders' times), under the budget, so the
   item left the pending list. A loaded host can still push the count past 180.

Offset deck saved every node
   The offset deck kept all 2461 node vectors at every timepoint, although its control script
   reads five. It now saves ``clk``, ``clkb``, ``q_a``, ``q_b`` and ``vdd`` and stops after the
   last decision, which takes 18 to 23 % off a run with every printed line unchanged at samples
   1, 5 and 11 of all four corners. Starting each phase 0.3 ns before the previous phase's last
   read was dropped, because the MOS-capacitor trim units need more than the remaining 450 ps
   to settle after a swing from +31 to -31 and the minus full scale came out 6 to 8 mV short
   at ff_n40C_1v89. A larger step cap, gear, xmu and bypass each moved a full-scale trip by one
   2 mV search step, so the full-scale figures carry about 2 mV of numerical uncertainty.

Model block decks saved every node and stepped on source corners
   The model's block decks cost about 104 CPU s a corner at ss_n40C_1v71. The front deck drew its
   clock current from a pwl with a corner every 5 ps, and ngspice restarts its step after every
   corner, so 13 ns took 11 702 timepoints. The same pwl now comes from a B source, which sets no
   breakpoints, under a 3 ps cap (4375 timepoints). At a 10 ps cap the front delay came out 0.3 ps
   late and at tt_025C_1v80 the trained half-rate code moved from 180 to 75, because the two
   half-rate eye windows there differ by one code. The receive deck moves its input with
   ``alter`` instead of ``alterparam`` and ``reset``, which built the deck twice, and the slicer
   ramp keeps its slope over a shorter span. Every deck now saves only the vectors it writes or
   measures, which took a fifth off a line deck with the same output. The fitted delays moved by
   0.05 ps or less at every corner and the trained codes are the same. A 20 ps cap or KLU on the
   line decks and a ramp of its own for each slicer each moved a fitted figure and were dropped.

Model lane training in small numpy calls
   The model lanes spent most of the training run in numpy calls on arrays of 16 values, one lane
   at a time, and the harness built a logic object for each of the 256 bits of ``tx_pair`` to
   test it for X. Each lane now starts its word on its own (checks, history, random draws) and
   the slicer inputs of all 16 lanes come from one pass over only the bits whose responses reach
   the samples. The sums run in the old order, so every decision and training result is the
   same, and training takes about 2.2 times less CPU (35 to 45 s a corner).

Deserialiser bench waited for a random divider start
   The ``deser`` bench ran 66 ns and compared words from 17 to 25 ns on, because the word-clock
   divider started in whatever state the operating point gave. Its latches now start by ``.ic``,
   the first word of slicer decisions is compared at 13.5 ns and the run ends at 58 ns. The
   pattern starts 16 bits in, so the energy window holds the same bits, and the deck uses KLU.
   The bench takes 19 % less CPU over the four corners, with no error in 96 bits and the energy
   within 1.2 %.

Duty error carried the integration error of 106 inverters
   Against gear at a 5 ps step, the ``clock_duty`` deck's gear at 10 ps was up to 4.7 ps off on
   the high times (ss_n40C_1v71, sample 7). Between gear and trap at 10 ps, ``rx_c2c``'s output
   differed by 0.03 ps a cycle while the line's output differed by a constant 5.2 ps, so the error
   is made edge by edge in ``rx_dline``. Trap at 10 ps stays within 0.45 ps of the reference for
   the same cost, and trap at 20 ps within 2.7 ps on the five samples compared, for a fifth less
   CPU. The deck now runs trap at 20 ps. Starting the window before 16 ns was not taken, because
   ``clk`` and ``clkb`` still drift by 0.1 to 0.2 ps a ns there and the figure would read low.

Lane deck held by its own accuracy (tried, not taken)
   The lane deck spends about 80 s in set-up and the rest in its transient. The set-up comes
   from the kit's FET subcircuits, which carry their binned model cards with each instance's
   w and nf in them, so every one of about 2400 FET instances gets its own copy. Every corner
   of a pulse or pwl source is a breakpoint, and the deck had ten of them a ns. Driving the
   serialiser clocks, data and neighbour currents from B sources with the same corners cut the
   transient iterations by 18 to 19 %, but at ss_n40C_1v71 the data crossings at the LA output
   moved by 3.1 ps rms and the eye width fell by 0.0105 UI. Freeing the forwarded clock's
   sources as well moved the slicer clock by 26 ps and the eye height by 4.8 %, because the
   slicers' kickback lands near the eye centre, and device bypass cut the data energy by 2.2 %.
   The lane deck is unchanged.

Measurement code
----------------

Complex plots read as non-finite
   The imaginary part that ngspice writes for an AC plot's scale is not initialised. The reader
   takes the real part of the scale before its finite check.

Truncated ascii raw files went unnoticed
   A value cut mid-number can still parse. The reader now requires the data block to end with a
   newline and to hold exactly the declared count of fields.

Ringing counted as clock edges
   A plain mid-rail crossing counts ringing as extra edges and lets runts through. An edge is now
   the first mid-rail crossing of a full swing, and a runt raises an error.

Controller flow
---------------

These entries come from runs of ``flow/run.sh``, which takes ``span_ctrl`` through the kit's stock
OpenROAD flow (ORFS, sky130hd). The lane, ``span_lane_unit``, is hardened once as a block and placed
16 times in the top by the flow's own ``BLOCKS`` mode. Both are timed at ss_100C_1v60 and
ff_n40C_1v95 with a 5 % derate, ``clk`` at 8 ns, ``clk2x`` at 4 ns and each ``rx_clk`` at 8 ns.
The block also times tt_025C_1v80, because the top reads a typical view of it. Costs were taken
with ``NUM_CORES`` at 4.

Flat run too dear for CI
   An earlier flat run of the whole controller (about 21 000 cells, 45 % utilisation, 8 threads)
   cost 207 to 240 CPU minutes and was stopped in detailed route with 247 violations, against a
   flow budget of 30 CPU minutes and 15 minutes of wall time. The lane now goes through the flow
   once, at 40 % utilisation, and the top holds only the sequencer, the registers, the PRBS
   source, the gearbox and 16 macros.

Lane parameters against the block's Liberty view
   The top reads the lane as a black box from its Liberty view, which has no parameters, and
   ``span_ctrl`` passes ``DLY_BITS`` and ``TRIM_BITS`` to it, so Yosys stopped at the hierarchy
   check. The top's synthesis leaves out ``rtl/span_lane_unit.sv``, and slang is told to let the
   two overrides go with a warning. They equal the defaults at which the block is hardened.

Top routing with the lanes in a 4 by 4 array
   With the 16 lanes in a 4 by 4 array and 30 µm channels, global route of the top still
   overflowed in 17 700 gcells after its 30 extra iterations. The abstract of a hardened block
   blocks every layer the block uses (met1 to met4), so the only way across a lane is met5, which
   the power stripes mostly take. The lanes now stand in two columns of 8 with the top's logic
   in a 300 µm column between them (die 780 by 1760 µm). Each lane has its receive pins on the
   edge that faces the die edge and its controller pins on the edge that faces the middle, and the
   right column is mirrored. Two more steps were needed:

   - Without pin constraints in the top, the placer put control and transmit ports on the left
     and right edges behind the lanes, and 8 000 gcells still overflowed. The receive ports now go
     to the die edge beside their lane's column, each lane's control outputs to the bottom or top
     edge after its row, and the transmit words to the bottom edge with the gearbox.
   - Routability-driven global placement counts every net that spans a lane as overflow, because
     the lanes block met1 to met4. Its cell inflation reached 347 % and the placer diverged
     (GPL-0305), so the top is placed with timing but not routability driven. Global route then
     converged after 4 extra iterations.

Antenna repair doubled detailed routing
   The abstract's pins have no antenna values, so each input pin of the lane's LEF is given
   ``ANTENNAGATEAREA 0.06`` at run time and the flow repairs the long nets into the lanes with
   diodes (about 2 300 in the top's global route on commit 95e4dc8). On commit 2725604 the top's first detailed route reached
   0 violations, the repair after it found 105 antenna violations and routed the whole top again
   to 0, and the next repair found 29 more. On commit 95e4dc8 the first pass took 18 minutes of
   wall time and the repair after it found 120. The second pass began at 9 422 violations and was
   still at 968 after another 14 minutes, when the run was stopped. By then the run had cost
   about 105 CPU minutes (83 of them in the top's detailed route) and 48 minutes of wall time,
   against a budget of 30 and 15, so the top's die area and its antenna repair must both come
   down before the ``flow`` bench can pass in CI.

Runs
   Every run used ``NUM_CORES`` = 4, and costs are the sums over the flow's steps. Slack is the
   worst over ss_100C_1v60 and ff_n40C_1v95.

   ======== ============================ ================================= ================================
   RTL      Top floorplan                Block                             Top
   ======== ============================ ================================= ================================
   2725604  4 by 4 array, 30 µm channels 2 100 cells, 180.5 µm square;     stopped in global route with
                                         0 route violations; setup -1.90,  17 700 gcells over capacity
                                         hold +0.105 ns; 588 CPU s, 285 s
   2725604  two columns, ports by edge   as above, 593 CPU s, 273 s        0 violations after the first
                                                                           detailed route, stopped in the
                                                                           third after antenna repair;
                                                                           setup -2.14, hold +0.058 ns
                                                                           after global route
   95e4dc8  two columns, ports by edge   1 779 cells, 177.4 µm square;     3 228 cells from synthesis;
                                         0 route violations; setup         setup -1.41, hold +0.12 ns
                                         +0.735, hold +0.103 ns;           after global route; 865 CPU s,
                                         458 CPU s, 211 s                  407 s up to global route, then
                                                                           18 minutes for the first
                                                                           detailed route (0 violations)
   ======== ============================ ================================= ================================

Top paths short on 95e4dc8
   After global route at ss_100C_1v60 the lane is clean and the top is not. The worst paths are
   listed below, so the fix belongs in the RTL.

   - ``rst_n`` into the gearbox's ``clk2x`` flops (recovery, -1.41 ns). The port has 3.2 ns after
     ``clk`` and the release must reach the next ``clk2x`` edge, 4 ns later, while the ``clk``
     tree arrives 0.9 ns after the ``clk2x`` tree. A reset synchroniser on ``clk2x`` would remove
     the path.
   - ``reg_addr`` through the 16-lane read multiplexer into ``u_regs.reg_rdata`` (-1.34 ns), with
     3.2 ns of input delay and a mux4 and five more gates spread over the middle column.
   - The register decode into ``write_trim``, ``write_half`` and ``write_full`` of lanes 0 and 8,
     at the ends of the columns (-1.33 ns).
   - ``rst_n`` into the lanes' ``rst_n`` under the ``rx_clk`` crossing bound (-0.27 ns).

Reset release on the clk2x registers
   The port's release reached the gearbox's ``clk2x`` registers straight from ``rst_n``, which
   the constraints time 3.2 ns after ``clk``, so the recovery check had 0.8 ns left before the
   next ``clk2x`` edge and missed by 1.41 ns. ``span_reset_sync`` now releases the reset on
   ``clk`` two edges after the pin, and every register of the controller, the gearbox's ``clk2x``
   half included, takes it from that flop. After global route the same check came out at
   -0.00 ns on commit 32422b2 and +0.01 ns on 08b3ddb, against a 4 ns window that the flow's
   repair fills with the reset's buffer tree to the 512 gearbox registers.

Register port through the middle column
   ``reg_addr`` reached ``reg_rdata`` through a multiplexer that gathered about 60 code bits from
   every lane, and the same decode drove the write strobes of the lanes at the ends of the
   columns (-1.34 and -1.33 ns after global route on 95e4dc8). The 960 code bits were also most of
   the top's wire. Three changes took both out:

   - The port's inputs are registered before the decode, so a write takes effect one ``clk``
     edge later.
   - Each lane reads its own registers inside ``span_lane_unit`` and registers the 16 bits, and
     ``span_regs`` picks one lane's word a ``clk`` later. ``reg_rdata`` now follows the read
     strobe by three edges, and the logic bench's register reads wait for it.
   - The codes for the analog lane (``dly_code``, ``dly_load``, ``trim_a``, ``trim_b`` and
     ``la_gain``) no longer go to ``span_regs``, so each lane puts them on its outer edge and the
     top places their ports on the die edge beside the lane.

   On commit 08b3ddb, with the read still combinational through the lane, the top's wire after
   the first detailed route was 613 mm against 1 112 mm on 32422b2, detailed routing began at
   2 771 violations against 4 731, and the worst path after global route was a lane's read data
   into ``reg_rdata`` at -0.46 ns. Registering the read data in the lane removed that path.

Antenna repair rerouted the whole top
   Every run whose first detailed route reached 0 violations then found antenna violations
   (99 on 32422b2, 61 on 08b3ddb, 74 on 1a598f0), and the flow's repair inserts diodes and routes
   the top again from several thousand violations, which costs as much as the first pass. The
   violating nets are the sequencer's broadcasts, which run the length of a column with small
   gates on them. Three attempts:

   1. A second ``repair_antennas`` after global route with a 20 % ratio margin
      (``flow/antenna_margin.tcl``, on 1a598f0). Global route still began at 311 violations and
      left 17, and detailed routing found 74 again.
   2. Each lane input carries the gate area that it drives in the block's own netlist (0.213 µm²
      for the input buffers, ``flow/pin_antenna.py``) instead of a flat 0.06 µm², and an input
      that drives nothing carries none. On bc64939 global route began at 278 and left 9, with 75
      diodes in its last step against 99. Its detailed route converged more slowly and still held
      191 violations after 8 iterations, when the run was stopped to free the machine for CI.
   3. Detailed routing and its antenna passes are now bounded by count (25 iterations and one
      repair pass), so a top that does not close costs a known amount and every violation left
      is counted by the bench.

Smaller die failed in the power grid
   A die of 640 by 1640 µm (middle column 225 µm) stopped in ``pdngen`` with PDN-0179, a met4
   channel between the lane columns that the stripes could not reach. The die stays at 780 by
   1760 µm.

More runs
   ======== ================================= ================================= ====================
   RTL      Block                             Top to global route               Detailed route
   ======== ================================= ================================= ====================
   32422b2  449 CPU s, 210 s                  789 CPU s, 336 s; setup -1.41 ns  first pass 0; 99
                                              (``reg_addr`` to ``reg_rdata``)   antenna nets; second
                                                                                pass stopped
   08b3ddb  setup -0.62 ns (read through the  setup -0.46 ns (a lane's read     first pass 18.7 CPU
            lane at 3.2 ns a side)            data to ``reg_rdata``)            min, 7.9 min, 0; 61
                                                                                antenna nets
   1a598f0  1 779 cells; setup +0.644,        525 CPU s, 244 s; setup and       first pass 31.2 CPU
            hold +0.105 ns; 491 CPU s, 235 s  hold met                          min, 13.7 min, 0; 74
                                                                                antenna nets; second
                                                                                pass stopped at
                                                                                1 507
   bc64939  as 1a598f0                        498 CPU s, 217 s; setup and hold  191 violations after
                                              met                               8 iterations,
                                                                                stopped
   ======== ================================= ================================= ====================

The flow ran on one thread under signoff
   signoff starts every command bench with ``NUM_CORES=1``, and ``flow/run.sh`` took its thread
   count from that variable, so in the clean-clone CI run of ce0d840 the whole flow ran on one
   thread. The detailed route of the top took 3.7 minutes for its first iteration and followed
   the same violation counts as the 4-thread run of bc64939 (3 903, 2 289, 2 149), so the route
   does not depend on the thread count, but at that pace the run could not finish within CI's
   two hours, and it was stopped. ``run.sh`` now takes the machine's core count (``nproc``, or
   ``FLOW_CORES``), and detailed routing stops after 15 iterations with no antenna reroute after
   it, so the flow's cost is bounded by count and every violation left is counted by the bench.

   That repair did not hold: signoff also sets ``OMP_NUM_THREADS=1`` for its benches, and GNU
   ``nproc`` reports that value, so the flow still ran on one thread under signoff (a
   ``signoff sim`` run of the bench showed ``NUM_CORES=1`` in the block's make; the clean-clone
   CI of 23e1678 took 3 492 s of wall time). ``run.sh`` now reads the count with those variables
   unset and caps it at 4 threads, and hands the same count to OpenMP.

Antenna diodes inside the lane, and a looser top
   In the run of 2e3a643 the 30 design-rule errors left after 15 iterations all sat in one spot
   of the middle column, beside lane 12's controller pins, where global route's antenna repair
   had stacked diodes in two columns against the lane's halo (met1 and met2 shorts between
   them). Each lane input drives one port buffer of 0.1 to 0.2 µm² of gate, so a broadcast that
   runs the length of a column passes the rule's side-area ratio of 400 at every lane.
   ``flow/input_diodes.tcl`` now puts a ``sky130_fd_sc_hd__diode_2`` on each of the lane's 79
   data inputs after global placement, beside its pin, and ``flow/pin_antenna.py`` gives each
   such pin of the abstract ``ANTENNADIFFAREA 0.4347`` from the block's DEF (the final netlist
   leaves the diodes out). OpenROAD's checker then allows a ratio of about 3 500 on those pins
   (3 473.72 on ``cal_init`` of lane 4). The runs below took the lane block once (1 975 cells,
   0 route violations, setup +0.708 and hold +0.108 ns, 531 CPU s) and the top on 4 to 6
   threads; costs are summed over the flow's steps.

   ========================================= ============ ============ ======== =========
   Top                                       DRT start    DRT CPU      Antenna  Top CPU
   ========================================= ============ ============ ======== =========
   diodes in the lane, density 0.55          3 364        20.3 min     38       28.5 min
   as above, one antenna repair after DRT    3 364, 2 243 35.5 min     8
   repair margin 50 %, density 0.55          4 741        stopped
   density 0.40                              2 656        10.2 min     33       17.1 min
   density 0.40, repair margin 50 %          3 222        24.7 min     36
   density 0.40, one antenna repair after    2 656, 1 987 21.3 min     10
   density 0.40, jumpers at 60 % margin      2 951        12.0 min     32       20.0 min
   density 0.30                              2 171        7.9 min      36       14.7 min
   ========================================= ============ ============ ======== =========

   Every run reached 0 design-rule errors, so ``route_violations`` is the count of nets over
   the antenna rule after detailed routing. Global route's repair now finds 240 to 251
   violations instead of 278, and the 30 to 38 left after detailed routing are on nets whose
   global route passed: met1 and met2 stubs into small gates (400 times a 0.126 µm² gate is
   about 70 µm of met2), long met3 and met4 runs from the lanes' read data into the register
   multiplexer, some port buffers and the buffers that placement put on the broadcasts. They
   fall on other nets in each run. A larger margin before routing inserted about 1 600 diodes
   and left as many (36), and a repair after detailed routing reroutes the whole top, which
   doubled its routing CPU and still left 8 to 10. The diffusion of each lane output's driver
   was also written into the abstract (``ANTENNADIFFAREA`` on the outputs) in the 0.40 runs,
   and the checker still required 400 on the met4 run of ``lane_values[30]`` that reaches the
   lane's met3 pin, so it does not count a macro output's diffusion, and that annotation was
   taken out again.

   The flow keeps the lane's diodes and a density of 0.30, which costs least and met setup
   (+0.224 ns) and hold (+0.046 ns). Run whole under signoff on commit 1cd8cdf (``signoff sim
   signoff/lane.toml flow``, 4 threads), the bench printed 37 route violations (all antenna
   nets), setup +0.196 ns, hold +0.043 ns, derate 5 %, 1 975 cells in the lane block and 16 523
   in the top, 1 183 CPU s and 543 s of wall time, within the flow's 30 CPU minutes and 15
   minutes. ``flow_routing``
   stays unmet with 32 to 38 antenna nets. Reaching 0 needs the read data and the broadcasts
   rearranged so that no long net ends on a small gate far from a diode (the read words
   chained from lane to lane, or a diode planned beside every top-level sink of a long net
   before routing), or a router that avoids antennas while it routes; the stock flow's
   repair after routing costs a second routing pass for each round.

The flow inside CI
   In the clean-clone CI run of 0ce2a2e the flow bench began about 14 minutes into
   ``signoff run signoff/lane.toml``, once signoff had handed out the runs of the rows before
   it (the lane, Rin, the deskew table, the 64 offset samples, the model and the logic), and it
   ended last, 857 s later. Beside the transistor benches it cost 1 698 CPU s against 1 183 s in
   a run of its own, with the same figures (37 antenna nets, setup +0.196 ns, hold +0.043 ns),
   so the threads lose about a third to the shared cores. CI took 2 026 s and 206 CPU minutes,
   the flow's 28 minutes and the lane's 51 among them, and stays over its budget
   (``ci_cpu_budget``).

Gearbox hold exception moved a clk period
   The first form of the gearbox's exception, ``set_multicycle_path -hold 1`` from ``word_q`` to
   ``clk2x``, moved the hold check back by one period of the launch clock, 8 ns, because a hold
   multicycle counts launch edges unless told otherwise. OpenSTA on the top's placed netlist showed
   a required time of -7.70 ns at ``u_gearbox.high_q[108]``. The capture edge that last takes
   ``word_q`` is one ``clk2x`` period back, so the exception now carries ``-end`` and the same report
   gives -3.70 ns. Setup from ``word_q`` stays at 4 ns, and ``run_q`` keeps its same-edge check.

Antenna nets closed with diodes at the sinks
   The eight attempts above left 32 to 38 nets over the antenna rule. Most of them were met2 to met4
   pieces that reach a small gate before their driver, so only diffusion at the sink protects
   them. The runs below took the top again from the block and the top's placement of one run
   (4 threads, one run a work folder), then two whole runs. Counts are nets over the rule after
   detailed routing.

   .. list-table::
      :header-rows: 1
      :widths: 4 48 48

      * - Run
        - Change
        - Result
      * - 1
        - Every output pin of the lane's abstract carries the diffusion of its driver in the
          block's netlist (``flow/pin_antenna.py``, 140 pins with diffusion)
        - 41 nets, 0 design-rule errors; setup +0.194, hold +0.043 ns (RTL of 23a04dc)
      * - 2
        - 1, and a diode beside every top-level cell input on a net longer than 70 µm or driven by
          a lane, before global route (``flow/sink_diodes.tcl``, 4 577 diodes on 1 808 nets)
        - 11 nets. Nine had their diode in reach and still passed its raised ratio (2 900 to 7 900
          against 2 770 to 5 180), on met3 and met4 pieces of up to about 600 µm
      * - 3
        - 2, with wires cut at 400 µm by ``repair_design`` in the same hook (597 buffers)
        - 0 nets, but 23 design-rule errors after 15 iterations and 39 of the new buffers
          unpowered at the row ends beside the right column (PSM-0069 in the final report)
      * - 4
        - 2, with the cut after the flow's own resizing (``flow/wire_length.tcl``, 603 buffers on
          399 nets), legalised by the flow's detailed placement
        - 5 nets, 0 design-rule errors. All five failed the plain 400, on met1 (3), met2 and met3
          pieces that the router joined to the sink below its diode; setup +0.228 ns
      * - 5
        - ``repair_antennas -jumper_only`` after detailed routing, on the database of 4
        - nothing inserted, 5 nets
      * - 6
        - One diode repair after detailed routing, on the database of 4
        - 5 diodes, 6 more iterations, 0 nets and 0 design-rule errors; 1 061 CPU s beside another
          run
      * - 7
        - Signal routing from met2 up (``MIN_ROUTING_LAYER``)
        - stopped: it reached the block as well, whose routing still held 20 errors after 6
          iterations
      * - 8
        - The whole flow of 4 and 6 (``signoff sim``, RTL of 48a3b7d), then its top again from
          global route with diodes only on nets longer than 300 µm or driven by a lane (2 549
          diodes)
        - 1 net left after the repair pass, against 0 with 70 µm (5 179 diodes)
      * - 9
        - The same, with 70 µm and without the second repair with 20 % margin after global route
          (``flow/antenna_margin.tcl``)
        - 17 pins left after the first detailed route, 0 nets and 0 design-rule errors after the
          repair pass; setup +0.060, hold +0.045 ns

   The flow now keeps 1, 2 with the cut of 4, and one repair pass after detailed routing
   (``MAX_REPAIR_ANTENNAS_ITER_DRT`` = 1), which the stock flow runs only when nets are left. The
   margin repair after global route, the first of the eight attempts, is gone (run 9). The first
   whole run of the flow with the margin repair still in (``signoff sim signoff/lane.toml flow``
   on 48a3b7d, nothing else on the host) left 12 pins after the first detailed route, took 12
   diodes and ended with 0 nets and 0 design-rule errors, setup +0.060 ns and hold +0.045 ns, for
   4 410 CPU s and 1 670 s of wall time. Its detailed routing of the top took 2 742 CPU s, of which
   the repair pass (pin access again and four iterations) took about 500. Runs 8 and 9 ran side by
   side and took 2 395 and 2 120 CPU s there. So the antenna rule is met for about twice the
   routing CPU of the 37-net flow (1 183 CPU s in all on 1cd8cdf), which ``ci_cpu_budget`` in
   ``signoff/pending`` counts. Chaining the lanes' read data from lane to lane would take the 256
   long read nets and their 1 035 sink diodes out of the middle column, which may cut the routing
   effort, and was not tried.

Second planted circuit fault and the Rin bench's load
   The circuits held one planted fault (``slicer_trim_sign``) where the specification asks for
   two. The second, ``tests/faults/tx_source_count.patch``, gives ``tx_drv``'s source mirror XMP
   42 pbias units instead of 21. The source then drives nearly twice its current into the pad,
   and ``tx_peak_current`` (at most 0.65 mA) fails at every corner: the ``tx_drv`` bench
   measured 0.72 mA at ss_n40C_1v71 and 1.06 to 1.11 mA at the other three, against 0.48 to
   0.63 mA unpatched (``signoff sim``, one run a corner, on 4f79cac with the patch applied to a
   copy of the tree).

   The ``rin`` bench loaded the RGC with a plain 5 fF capacitor. It now drives ``rx_sdc1``
   against ``rx_rgc_rep``'s output, followed by ``rx_sdc2`` and 15 fF a side, as in ``rx_afe``
   and the ``sdc1`` bench, with ``rx_rgc``, ``rx_rgc_rep`` and ``rx_sdc1`` from their
   extractions. The input resistance moved by at most 0.3 Ω at any corner and the headroom did
   not move, since the gate load draws no DC current: ``rin_signal_high`` went from 60.90 to
   60.60 Ω at ss_125C_1v71 and from 62.77 to 62.48 Ω at ss_n40C_1v71. The booster-wire fault
   still fails ``rin_signal_high`` with the new load, at 65.39 Ω (ss_125C_1v71) and 67.79 Ω
   (ss_n40C_1v71), against 65.75 and 68.14 Ω with the capacitor; at ss_125C_1v71 it is only
   0.39 Ω over the limit, and ss_n40C_1v71 carries the catch with 2.8 Ω.

   ``signoff/crossed.toml`` runs the same deck with its own cell list, which still named only
   ``bias_gen`` and ``rx_rgc``, so the first clean-clone CI run with the new load stopped at
   SIGNOFF FAIL crossed (ngspice: unknown subckt ``rx_rgc_rep``). The crossed configuration now
   lists the load cells, the drawn ones from their extractions, and passes again, with Rin at
   42.6 to 53.3 Ω, 42.6 to 61.9 Ω at ±0.9 mA and 178 mV of headroom at the two crossed corners.

   In that load ``rx_sdc2`` still drove two plain 15 fF capacitors where the lane has the first
   LA stage. The deck now loads it with ``rx_la_stage`` (gain code 2'b10, enabled), whose own
   output carries 15 fF a side as in the ``sdc2`` bench. Rin moved by 0.03 Ω at most (49.56 to
   52.36 Ω, 48.27 to 62.50 Ω at ±0.9 mA, at ss_n40C_1v71, ``signoff sim`` on a496c46 with the
   change; the crossed corners as above).

   The model bench's run label said "schematic" although its netlist holds the extracted front
   end. It now reads the bench's netlist and names the extracted blocks (``rx_rgc``,
   ``rx_rgc_rep``, ``rx_sdc1``) and the schematic ones.


Slicer aperture bench
---------------------

Where slicer A samples
   The ``slicer_aperture`` bench (``benches/slicer_aperture.py``, measurement code in
   ``measure/aperture.py``) drives slicer A from the whole of ``rx_la`` and its clock from
   ``rx_ckbuf``, with slicer B on the same LA output and ``rx_deser``'s latches lumped as the
   lane bench lumps them, and moves a data step against the ``clk`` edge by bisection (two
   bracket runs and 12 halvings of 256 ps, a last bracket of 0.0625 ps), all in one ngspice
   session. The sampling instant is the mean flip point of a rising and a falling step at the
   LA's swing and edge; the aperture is the 10-90 % width of the impulse sensitivity, from two
   100 mV steps at the pins that end or start 10 mV past the threshold. Both are delays of the
   data's zero crossing at slicer A's pins from ``clk``'s mid-supply crossing, positive after
   it. ``signoff sim`` runs of the bench, one corner at a time, on the tree of commit 92268e3 with the
   bench added, gave sampling instants of +52.0, +77.5,
   +58.2 and +34.9 ps and apertures of 33.7, 56.6, 34.8 and 22.1 ps at tt_025C_1v80,
   ss_125C_1v71, ss_n40C_1v71 and ff_n40C_1v89, for 119, 136, 117 and 111 CPU s. Rising and
   falling steps flip within 0.25 ps of each other. So slicer A samples 35 to 78 ps after
   ``clk`` crosses mid-supply, at trim code 0, and a clock whose mid-supply crossing is placed
   on the eye centre samples that much late.

Pipe reads stalled
   The first version read ngspice's pipe through Python's buffered reader and waited on a
   selector for more; the reader had already taken the rest of the output, so after the third
   run the selector saw nothing and the bench sat until signoff's 10-minute limit. The bench now
   reads raw chunks and splits the lines itself.

LA edge faster than in the lane
   The last two LA stages behind a 40 ps step gave a 20-80 % edge of 35 ps at tt_025C_1v80,
   against 44.5 ps at the LA output in the lane's clean-clone CI run of 0ce2a2e, where the
   channel slows the LA's input. The whole of ``rx_la`` behind a 150 ps step gives 38, 49, 44
   and 31 ps (tt, ss_125C, ss_n40C, ff) against the lane's 44.5, 63.0, 55.5 and 39.0 ps. At
   tt, 2.5 ps more edge moved the sampling instant by +0.65 ps and the aperture by -1.3 ps, so
   the remaining 6 to 14 ps put the instant up to about 4 ps early and the aperture up to
   about 7 ps wide, if that slope holds; this was not run.

Slicer B on a zero input
   While the LA output rests balanced for the small steps, slicer B decided on an input of
   exactly zero and kicked the LA output by whichever way it fell. At tt_025C_1v80 that gave an
   aperture of 39.0 ps (flips at +25.3 and +64.3 ps); with slicer B's pins 100 mV apart, so that
   it decides one there, the aperture is 33.7 ps (+33.5 and +67.2 ps). The large-step sampling
   instant stayed at 52.03 ps. A copy of the bench with slicer B's pins 100 mV apart the
   other way, so that it decides zero, run directly on the same tt_025C_1v80 header, gave
   flips at +25.1 and +64.3 ps (39.2 ps), close to the zero-input run. Slicer B's reset after its last decision kicks the shared LA output as slicer
   A samples, which moves small-step flips by up to 8 ps; the bench reports the aperture with
   B's last decision a one, and measures no other case.

Ideal parts in the aperture bench (open)
   Read as a reviewer would, the ``slicer_aperture`` deck still has three ideal parts at block
   boundaries. ``rx_la``'s input comes from an ideal differential source behind two ideal 1 kΩ
   resistors that stand in for ``rx_sdc2``'s output, as in the offset bench; the small steps
   for the aperture are injected by ideal sources in series between the LA output and slicer
   A's pins; and slicer B's pins sit 100 mV off the LA output through two more. The last two
   are the measurement itself (the impulse-sensitivity method puts its step at the pins), but
   the first should be the drawn chain: the next version drives ``rx_sdc2`` itself from a
   source at ``rx_sdc1``'s output level, which also brings the LA's edge closer to the
   lane's.

Sampling instants in the lane and the model
-------------------------------------------

Slicer instants in the model's fit
   The model lane sampled on its clock's mid-supply crossing, but a slicer decides 35 to 78 ps
   later (``slicer_aperture``), so training on the model put the clock crossing, not the
   slicer's instant, on the eye centre. The model's fit now finds each slicer's instant with an
   instant deck (``benches/link_model.py``, ``instant_deck``): ``rx_ckbuf`` driving two
   ``rx_slicer`` at trim code 0 and ``rx_deser``'s lumped latches, each slicer fed its own ideal
   differential step at the LA's swing and common mode behind 1k with a 50 ps 20-80 % edge, and
   moved against slicer A's ``clk`` and slicer B's ``clkb`` by bisection in one ngspice session.
   ``model/link.py`` adds the two instants to the sample times. In ``signoff sim`` runs of the
   model bench on the work tree after commit ef01bcd the instants were +57.4 and +57.4 ps at
   tt_025C_1v80 and +83.9 and +83.7 ps at ss_125C_1v71, against +52.0 and +77.5 ps for slicer A
   driven through the whole of ``rx_la`` in the ``slicer_aperture`` bench. The instant deck is
   5 to 6 ps (0.011 to 0.013 UI) late against that bench: its source has no LA behind it to take
   the slicer's kick, and its edge is not the LA's. Its first version read each decision 0.45 ns
   after the clock's crossing, and at ss_125C_1v71 a decision near the flip had not reached a
   rail by then, so decisions are read at 0.85 ns. A run of 3.2 ns also ended before slicer B's
   last decision was read there, because ``rx_ckbuf`` delays ``clkb``'s crossing to 2.9 ns into
   the run; the run is 3.9 ns. Ten halvings cost 33 CPU s at tt_025C_1v80;
   seven halvings of a narrower bracket (1.5 ps) and a shorter run cost 18 CPU s at
   ss_125C_1v71.

The lane's sampling errors carry the deck's numerical error
   The lane bench now prints each slicer's distance from the eye centre at the LA output: its
   clock's mid-supply crossing at its pin (``clk`` for slicer A, ``clkb`` for B) plus the
   slicer's instant from the model's fit. At ss_n40C_1v71, on the codes trained on the model
   with the instants in it (dly 25), ``signoff sim`` runs of the lane bench on the same work
   tree gave these for slicer A and B:

   ==========================  ==============  ==============  ===========
   lane deck                    slicer A (UI)   slicer B (UI)   ngspice (s)
   ==========================  ==============  ==============  ===========
   defaults (reltol 1e-3)       -0.136          -0.104          614
   reltol 3e-4                  -0.205          -0.160          887
   trtol 1                      -0.219          -0.173          1069
   reltol 1e-4                  -0.224          -0.178          1319
   ==========================  ==============  ==============  ===========

   Between the default and reltol 1e-4 the eye centre moved by 2.7 ps and the clock by 47 ps,
   so the error is the clock path's, about 106 inverters of ``rx_dline`` at steps up to the
   deck's 25 ps cap (the entry on edge scatter above found the same at tt_025C_1v80 with a 5 ps
   cap: 57 ps, 56 ps of it in the line). From 1e-3 to 3e-4 to 1e-4 the figure moves by 0.069 and
   0.019 UI, about in proportion to reltol, which puts reltol 1e-4 within about 0.01 UI of the
   converged answer and trtol 1 within 0.005 UI of reltol 1e-4. At its default tolerances the
   lane's sampling errors are therefore 0.08 to 0.09 UI late of the converged figure at this
   corner, ten times what the sampling rows can take. Trtol 1 is the cheapest setting found
   within 0.01 UI of reltol 1e-4, at 1.74 times the ngspice time (about 30 more CPU minutes
   over the four corners). CI cannot carry that within its budget while the clock passes the
   whole fixed line, so the lane keeps its default tolerances, its sampling rows stand in
   ``signoff/pending`` with the figures of this table, and the tighter deck waits for the short
   line, which cuts both the inverter count and the cost. (Superseded: the slicer clocks are now
   timed on a clock-only deck at a 5 ps step cap, and ``make lane-tight`` reruns that deck at
   reltol 1e-5 with a 2 ps cap; see Sampling rows on a converged clock.)

Sampling rows on the lane as CI runs it
   With both model repairs (the slicer instants, and die A's launch skew with ``rx_deser``'s
   load on the line deck), ``signoff sim`` runs of the lane bench at the four corners on the same
   work tree, default tolerances, trained codes 73, 100, 30 and 33, gave these figures, and the
   clean-clone CI run of commit 7984269 gave the same to the last digit printed:

   ==============  =================  =================  ==================
   corner           sampling_error_a   sampling_error_b   phase_agreement
   ==============  =================  =================  ==================
   tt_025C_1v80     +0.044 UI          +0.053 UI          0.056 UI
   ss_125C_1v71     +0.017 UI          +0.044 UI          0.042 UI
   ss_n40C_1v71     -0.012 UI          +0.008 UI          0.011 UI
   ff_n40C_1v89     +0.033 UI          +0.030 UI          0.050 UI
   ==============  =================  =================  ==================

   The model puts both slicers within 0.02 UI of its own eye centre at every corner, so the
   lane's figures are mostly the model's error against the lane deck. That is two errors of
   opposite sign: the lane deck's clock is 0.07 to 0.10 UI late at its default tolerances, and
   the model's front deck and line deck are 33 to 51 ps slow against the lane at reltol 1e-4
   (entry Clock placed early, under Link model). They cancel best at the slow corners. Slicer B
   samples 0.01 to 0.03 UI later than slicer A at three corners, ``clk``'s high time at these
   codes. Against the converged deck the slicers would sample about 0.07 to 0.10 UI earlier than
   these figures, early of the eye centre. The rows are judged on the figures that the lane
   prints; ``sampling_error_b`` and ``phase_agreement`` missed at tt_025C_1v80. (Superseded by
   Sampling rows on a converged clock, below.)

Sampling rows on a converged clock
----------------------------------

The lane deck's clock, timed against a converged deck
   The lane deck runs trap at ngspice's default tolerances with a 25 ps step cap, and the step
   that holds each slicer-clock crossing is the whole cap at the slow corners. The step cap, not
   reltol, sets the error: a chain of inverters is stepped over at 25 ps. A 5 ps cap on the whole
   lane costs 2.2 times its iterations, so the clock is timed instead on a deck of its own path
   (``benches/lane_clock.py``): die A's fck/fckb behind the same kit inverters, ``tx_lane``'s
   bias and clock driver, both pads, the 10 mm clock trace with its two quiet neighbours, and
   die B's bias and clock path instance for instance as ``rx_core`` has it, into slicers A and B
   and ``rx_deser``'s clock load, with the lane deck's netlist, codes, load strobe and starting
   levels. The slicers' inputs sit at the LA output's common mode, one side up by half its
   swing. On the codes of the lane in the clean-clone CI run of 8de65a0 at ss_n40C_1v71 (dly 30,
   trims 33 and 33), with 50 ns runs timed over 30 to 50 ns, ``clk``'s and ``clkb``'s rising
   crossings came at these phases within the UI (the deck run by a script outside the bench, on
   that run's own header and netlist, one ngspice thread a run):

   ================================  ===========  ===========  =======================
   deck                               clk (ps)     clkb (ps)    ngspice (s, 50 ns run)
   ================================  ===========  ===========  =======================
   the lane deck itself, 25 ps cap    388.2        398.3        (the whole lane)
   clock deck, 25 ps cap              403.0        430.1        126
   clock deck, 5 ps cap               335.4        360.8        264
   clock deck, reltol 1e-5, 2 ps      332.7        358.0        544
   ================================  ===========  ===========  =======================

   At a 5 ps cap the clocks lie 2.7 and 2.8 ps (0.005 UI) from the converged run; at 25 ps they
   lie 53 to 70 ps late in the lane and in the clock deck alike, and ``rx_c2c``'s output moved by
   under 1 ps between the caps, so the error is the line's and ``rx_ckbuf``'s. The edges
   scatter by 0.05 ps rms at a 5 ps cap, against 2.2 to 3.7 ps in the lane deck. The clock deck
   times ten periods from 16 ns in a 26.5 ns run (about 155 s of ngspice); over that span it
   put ``clk`` 1.9 ps earlier than over 30 to 50 ns, the slow settling of ``rx_acc``'s coupling.

Clock deck's operating point dropped its starting levels
   The first clock deck left ``rx_deser``'s two input latches with their data pins on no node,
   because the slicers' outputs sat inside the wrapper subcircuit. The operating point then
   failed to a singular matrix, ngspice fell back to a transient operating point, which ignores
   ``.ic``, and ``rx_c2c``'s output drifted by 140 ps over 40 ns as its coupling settled. The
   slicers' outputs are now ports of the wrapper. The line's code latches were then started
   from ``.ic`` at the code, as the model's line deck starts them, to save the load strobe's
   11 ns; at ff_n40C_1v89 that broke the operating point the same way (gmin and source stepping
   failed), the latches came up on another code and the slicer clock came out 0.35 UI from the
   eye centre. The clock deck now takes the code on the lane's own load strobe. Without the
   latches' ``.ic`` the operating point still failed at ff_n40C_1v89 on code 0 and trims 0, the
   model fit's clock deck, while it held on the lane's code 40 and trims 33; ``.nodeset`` on the
   latches, 100 gmin steps, a gmin of 1e-11, an iteration limit of 500, ngspice's direct
   iteration, reltol 1e-4, merged kit-cell fingers and a shunt of 1 Gohm did not help. A shunt
   of 1 Tohm from every node (``rshunt``), of the order of ngspice's own gmin, gave an operating point at every corner on code 0 and at ff_n40C_1v89
   and tt_025C_1v80 on codes 10, 33, 64, 100 and 127, and moved ``clk`` and ``clkb`` by under
   0.01 ps in a whole run at ss_n40C_1v71. The clock deck runs with it, and its runner fails the
   bench if ngspice starts a transient operating point, if a coupling node does not start at its
   level, or if the line does not hold the code at the end of the run.

The model's clock path fitted to the clock deck
   Against the clock deck the model's front deck, which drove ``rx_afe`` from a B-source current
   computed from the channel model with no pad and no driver, was 46 ps late at ss_n40C_1v71
   (776.8 ps against 730.6 ps from die A's clock current to ``rx_c2c``'s output, with half the
   model's driver ramp added, as its own current crosses its mean half a ramp after the symbol
   boundary). The line deck at a 10 ps cap was 8.4 ps longer than at 5 ps (5.273 against
   5.265 ns at code 0), and the clock deck's line, from ``rx_c2c``'s slower edge and the real
   loads, another 18.3 ps shorter than the line deck's clean-edge line. The model's fit now runs
   the clock deck at code 0 (``benches/fit_clock.py``) in place of the front deck, takes the
   front delay and that line correction from it, and the spacing from ``clk``'s rise to
   ``clkb``'s rise for slicer B, which moves the line deck's ``clk`` high time by the difference
   at code 0; the line and cell decks run at a 5 ps cap. In all, the model's clock path came
   72 ps earlier at ss_n40C_1v71, and training moved lane 0 to codes 77, 61, 74 and 40 (tt,
   ss_125C_1v71, ss_n40C_1v71, ff_n40C_1v89), from 73, 100, 30 and 33; two of them moved by
   about a UI, to the equivalent eye one UI along. The model bench's CPU rose by about 140 s a
   corner for the clock deck, less the 11 s of the front deck.

Sampling errors on the converged clock
   ``signoff sim`` runs of the lane bench on the work tree after e015b04 (clock deck with its
   code latches from ``.ic``, models refitted as above) gave, as slicer A, slicer B and the
   model's phase agreement: +0.010, +0.012 and 0.022 UI at tt_025C_1v80; +0.015, +0.028 and
   0.015 UI at ss_125C_1v71; -0.020, +0.040 and 0.029 UI at ss_n40C_1v71, all met. The run at
   ff_n40C_1v89 was void (the operating point entry above). The same runs on commit cff6589,
   with the code on the load strobe, gave the same figures to 0.0001 UI. Against the clock deck
   the lane deck's own clock was 46 to 59 ps late at the three corners. ``make lane-tight`` at
   ss_n40C_1v71 on cff6589, the clock deck at reltol 1e-5 with a 2 ps cap, gave -0.025, +0.036
   and 0.024 UI: the printed sampling errors moved by 0.005 UI at most, inside the 0.01 UI
   asked, for 334 s of ngspice against 197 s. At ss_n40C_1v71 slicer B samples 0.060 UI later
   than slicer A on the lane and 0.058 UI on the model, ``clkb`` rising 29 ps late of half a
   period after ``clk`` at code 74, which is what the duty corrector is for
   (``review_duty_correction``); the model trains the pair about that spread. The clean-clone
   CI figures are in the README and the datasheet.

Clock supply
------------

The clock path on the raw supply, stepped in the lane
   ``make lane-supply`` runs the lane bench with die B's supplies stepped by 50 mV halfway
   through its comparison (down at tt_025C_1v80 and ff_n40C_1v89, up at the slow corners, 5 ns
   edges), with die A on supplies of its own, and the clock deck stepped the same way after its
   timed span. On the fixed chain of ``rx_dline`` at tt_025C_1v80 (code 77, the work tree of
   76018c4 with the step always on) the slicer clock moved by about 240 ps against the eye,
   slicer A then sampled +0.491 UI and slicer B −0.496 UI from the eye centre, and 59 of the 256
   compared bits were wrong; the eye centre itself moved 3.1 ps. ``make lane-supply`` at
   ss_n40C_1v71 on a4cb958 (code 74, a +50 mV step) gave 59 errors in 256 bits too, the eye
   centre moving −3.3 ps. The bench takes the clock's phase within a UI before and after the
   step, so a move of more than half a UI aliases: it printed +1.6 and +0.8 ps/mV at codes 74
   and 127 where the fixed chain's 3.7 ps/mV or more moves the clock several hundred ps the other
   way. The figure needs the clock's edges tracked through the step before it can judge a row.

A low-dropout regulator with a bandgap in its loop
   The first ``rx_creg`` was a PMOS regulator (lvt pass device, 800 µm) whose error amplifier
   balanced a pnp bandgap core fed from vreg, near 1.57 V. The core passes only about 5 % of a
   vreg change to the amplifier, so a single stage gave 26 to 28 dB of rejection at tt and
   ss_n40C_1v71 but 12 dB at ss_125C_1v71. The loop took about 1 µs to settle, oscillated at
   ff_n40C_1v89 and tt at −40 °C into a resistive load, and its bench took 38 CPU minutes a
   corner. It was dropped for a follower, which is stable by construction.

A follower whose gate followed the step
   A native NMOS follower (nfet_03v3_nvt, l = 0.9 µm, 6000 µm wide) on a pnp and
   low-threshold-diode reference gave 17 to 22 dB of DC rejection, but the proxy chain still
   moved 0.48 to 1.00 ps/mV per ns of its delay for a 50 mV step with 5 ns edges. The
   follower's gate-drain overlap (about 2 pF) against 0.85 pF of gate filter put about 0.4 of
   the step on the gate (17.4 mV at ss_n40C_1v71). The gate now has 34 pF of filter, the
   follower half the width, and a start-up boost charges the filter until the reference stacks
   carry part of their current (1.8 mV on the gate, 0.15 to 0.25 ps/mV per ns).

Reference currents and headroom
   A copy of ``pbias`` needs about 0.3 V across it at ss_n40C_1v71, and three units of current
   pushed the gate to 0.09 V under vdd, so the mirror left saturation and the gate followed vdd.
   The reference is now one unit from a local wide mirror fed by ``nbias``, and a second stack of
   two narrow lvt diodes near their zero-temperature point clamps the gate at about 1.53 V when
   cold, 0.18 V under vdd.

Temperature at a lower supply
   On an ideal supply the proxy chain's delay falls as it heats below about 1.55 V (ss: 6.79 ns
   at −40 °C and 5.69 ns at 125 °C at 1.35 V; 4.33 and 4.28 ns at 1.55 V). ``bias_gen``'s
   current rises about 60 % over the range, so diodes in moderate inversion and resistors rise
   with it; only the pnp and a wide lvt diode in weak inversion fall. With them vreg falls about
   0.14 V from −40 to 125 °C on ss and the chain's delay holds within 0.3 %, but at tt and ff it
   still moves 5.1 and 9.7 %.

Start-up boost
   The boost stopped too early when cold and stayed on when hot while its sense device watched
   the pnp node, and a sense device of another width than the stack diode fell in another model
   bin and moved the trip point. The sense devices are now fingers of the same width as the stack
   diodes at fixed ratios, and a low-threshold pfet reads the sense node, which falls only to
   about 0.9 V at −40 °C. An operating point at tt and −40 °C failed in gmin and source stepping
   until the ready node's sink was shortened from 2 to 1 µm.

The creg bench against a converged deck
   ``make creg-tight`` runs the ``creg`` deck at reltol 1e-5 with a 2 ps step cap. At
   ss_n40C_1v71 on a4cb958 it gave a proxy-chain delay of 10.385 ns against 10.386 ns at the
   bench's reltol 1e-4 and 5 ps, −2.6367 against −2.6362 ps/mV for the 50 mV step and −0.2998
   against −0.2991 % of drift, so the bench's own error is under 1 ps (0.002 UI) on each edge it
   times (``signoff sim``, schematic).

A tap-selected line with a runt filter
   A first tap-selected ``rx_dline`` was built and simulated outside the repository, on an ideal
   1.40 V supply: 32 elements of two inverters with tap buffers, a 32:1 tree of lvt pass gates
   with a restoring inverter each, its leaves in Gray order and a sixth, always-on level so that
   every edge meets three rising and three falling inputs, then a vernier of 4, 2 and 1
   nfet-channel units, 652 kit devices in all against 544 in the fixed chain. Its own table and
   events decks gave:

   ======================================  ==============  ==============
   figure                                   ff_n40C_1v89    ss_n40C_1v71
   ======================================  ==============  ==============
   element D, fine step                     84.8, 10.1 ps   129.6, 15.3 ps
   largest and smallest step, every code    17.2, 8.6 ps    34.2, 6.1 ps
   range at code 127, code 255              1.34, 2.70 ns   2.05, 4.12 ns
   pulses dropped at 1 GHz coarse steps     1               7 of 45
   table deck, CPU                          2847 s          4059 s
   ======================================  ==============  ==============

   The step tracked the element well (D/s 8.4 against 8.5), but two bare inverters on 1.4 V
   already take 62 to 85 ps at ff_n40C_1v89, so the element was larger than the 57 ps the range
   needs and the steps pass 20 ps at the slow corners. Standard-threshold pass gates barely
   conduct there (Vtn + \|Vtp\| is about 1.8 V at ss_n40C_1v71), and even with lvt gates the tree
   took 0.83 ns (tt) and 1.03 ns (ss_n40C_1v71) from tap to root, against both taps being low for
   only about 370 ps, so no strobe taken after the tree can switch a tap inside that window. The
   selects were left untimed, and a filter of delayed copies into a NAND latch swallowed pulses
   under about 1.25 D; it still dropped pulses at single-select changes, left 500 MHz pulses of
   762 to 822 ps, and at 1.35 V and ss_n40C_1v71 the output stopped. The decks cost about 3 CPU s
   a simulated ns, so a table of every code took 47 to 68 CPU minutes a corner, well over the
   fixed chain's. The next line needs a multiplexer of two or three gates from tap to output
   (one-hot selects into an AND-OR tree), so that a tap can switch while both taps are low,
   retimed from the later one, elements sized at the regulator's own level (1.08 to 1.26 V under
   load), and a table deck that times coarse and fine codes without 256 codes of whole edges. It
   is not in the repository.
