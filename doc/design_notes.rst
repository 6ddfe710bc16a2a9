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

Nominal L and C could not be kept
   3 dB on a 67 ps line needs R close to ωL at 1 GHz, and the causal loss branches then add large
   reactance. The lossless L (1.65 nH) and C (0.67 pF) were set so that delay and \|Z0\| are right at
   1 GHz. The line is dispersive below that, with a time of flight near 33 ps.

Crosstalk too weak
   k = 0.10 on the line inductance alone gave about 0.04 effective coupling at 1 GHz, because the
   internal inductance does not couple. k = 0.239 and Cm = 8.05 fF hold Lm/L = 0.10 and Cm/C = 0.08
   at 1 GHz.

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
   kit poly resistors of about 128 Ω in parallel (about 32 Ω) sit in front of a strong RGC. The kit
   resistors ignore ``m``, so they are separate instances.

``pd`` pulled ``vref`` to vdd
   The divider's switch sat at the bottom. It is now a PMOS at the top.

SDC1 gain 3.2
   The input pair shrank from 8 µm to 3 µm for a gain of 1.9.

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

Clock path
----------

Rise and fall delays of a loaded cell differed by 4.6 ps
   NMOS switches on the top plate let the capacitor follow the node only up to vdd − Vt. The switch
   moved to the bottom plate, next to vss.

Range-0 step 37 % too large
   With the range switch nearest vss, the channel of the on bit switch coupled in the idle range
   capacitor. The range switch now sits next to its capacitor, and the range capacitor is sized so
   that the range step is exactly twice the normal one.

Duty error built up along 16 buffers
   Second-order P/N mismatch gave 1.4 to 2.3 ps a cell at ss_125C_1v71. The line inverts once in the
   middle, and odd and even cells fill in turn.

Retiming could deadlock
   With the code flops clocked from the line output, a power-up state could hold the line with no
   clock. The flops are now clocked from the line input, which always runs.

Step 28.5 ps at ss_n40C_1v71 (open)
   The step of a capacitor-loaded inverter moves 2.5 to 2.7 times from ss_n40C_1v71 to ff_n40C_1v89,
   ±11.5 % of it from the MIM, against the 1.5 to 2 times the plan assumed, and the range at
   ff_n40C_1v89 is 934 ps, just above 900 ps. A series poly resistor in the driver did not help in a
   cell test. Cells whose step varies less over corners (bias-starved) are the next attempt.

Range toggle stops the clock (open)
   Switching every cell load at once squeezes the pulses in flight, and a ramped range line holds the
   switches half on, so at high codes the line passes no 1 GHz clock for several ns. Gating the line
   input low for a few periods while ``range`` changes is the proposed fix.

Delay line too costly to simulate
   The first line had 1022 devices, 704 of them in 16 copies of ``rx_dcell``, whose coarse copies
   carried four fine banks tied to one select. Each coarse cell is now ``rx_dcoarse``, one merged
   bank a node, with the same capacitance and switch width. The delay table at tt_025C_1v80 is
   unchanged to 0.1 ps, and the line has 572 devices.

Lane bench
----------

PRBS errors at the slow corners (open, first attempt)
   The lane bench places the delay code from a 36 ns run that holds code 0 for 20 ns and code 32
   after it, and reads the clock phase against the eye centre from 8 ns on. At the slow corners the
   clock path is still settling then (``rx_acc`` has a time constant of about 8 ns, and the bias
   filters of ``tx_drv`` about 10 ns), so at ss_125C_1v71 the code came out with the clock edge
   0.35 UI late and errors ran through the compared words. At ss_n40C_1v71 the edge sat 0.09 UI
   late and the errors fell in the first compared word at 24 ns, still inside the settling. The eye
   at the LA output is open at both corners (0.886 and 0.917 UI, 1171 and 693 mV, in the CI run of
   commit 1b1403a), and the run counted 41 and 2 errors in 272 bits. The fix is to read both
   placement windows after 30 ns and to start the comparison later.

Lane simulation cost
   The first whole lane took 19 s of CPU a ns at tt_025C_1v80, and ngspice spent about 200 s
   expanding its 2850 kit devices, because every instance of a kit transistor carries its own copy
   of the binned models, which grows worse than linearly with the device count. The maximum time
   step was the print step of 2 ps, so the run also took about four times the timepoints that the
   edges need. The maximum step is now 25 ps, the delay line lost 450 devices to ``rx_dcoarse``,
   and the two placement runs became one run that steps the code once.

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
