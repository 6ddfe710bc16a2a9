Lane design
===========

This is the first cut of the lane, closed at tt_025C_1v80. Every figure here comes from schematic
simulation in ngspice with junction areas and estimated wire loads. Lane and Rin figures come from
the committed benches ``lane`` and ``rin``. Block figures come from block decks run while the
blocks were designed, which are not committed yet, so they are first looks and not sign-off.

Signal path
-----------

Die A serialises eight parallel bits every 4 ns in a tree of latch-mux pairs (``tx_ser8``) on bench
clocks of 250 MHz, 500 MHz and 1 GHz. Every edge of ``ck4`` sits on a rising edge of ``ck2``, and
every edge of ``ck2`` on a rising edge of ``ck1``. The bits change on a rising edge of ``ck4`` and are
captured on its falling edge, and ``d0`` leaves first, 1.5 ns after the capture. ``tx_drv`` steers
two mirrored 0.5 mA sources between the pad and a dummy, so the line sees ±0.5 mA with 70 to 80 ps
edges and the sources never switch off. With ``en`` low every switch is off and the pad carries
less than 10 nA on average.

The trace ends on die B in ``rx_rgc``. Its input device is an lvt NMOS in common gate with a 1 mA
sink, a booster amplifier (a PMOS pair with poly loads and a 2 mA tail) on its gate, and an lvt
cascode above it. The booster alone has a gain of about 4, too little to hold 35 to 65 Ω over
corners, so about 32 Ω of kit poly sits in series in front of a strong RGC. This is the plan's
fallback, and it gives 45 to 49 Ω at typical. The drain load is about 440 Ω of poly with a PMOS
bleed below the cascode. A quarter-size replica with no input gives ``rx_sdc1`` a DC-exact
reference, so the data path needs no AC coupling and has nothing to settle after idle.

``rx_sdc1`` (gain 1.9) and ``rx_sdc2`` (gain 2.1) turn the single-ended RGC output into a
differential signal, and three ``rx_la_stage`` limit it to about 1 V peak to peak. Two StrongARM
slicers with 6-bit trim sample the LA output on opposite edges of the 1 GHz clock, and ``rx_deser``
takes each slicer 1:8 into 16 bits on a 125 MHz word clock.

The forwarded clock takes the same front end, then ``rx_acc`` (MIM and xhigh poly, 21 MHz corner)
removes the converter's offset before two LA stages. ``rx_c2c`` makes a CMOS clock, ``rx_dline``
delays it by a trained code, and ``rx_ckbuf`` drives the slicers and the deserialiser.

Bias
----

``bias_gen`` is a constant-gm reference with a start-up branch on kit poly. Every block mirrors its
currents from two unit devices:

.. list-table::
   :header-rows: 1

   * - Line
     - Unit device
     - Current at tt
     - Level at tt
   * - ``nbias``
     - nfet_01v8 w=2 l=0.5, source at vss
     - 25 µA sunk
     - 0.851 V
   * - ``pbias``
     - pfet_01v8 w=4 l=0.5, source at vdd
     - 25 µA sourced
     - 0.537 V
   * - ``vref``
     - drives gates only
     - none
     - 0.498 V

``vref`` comes from a supply divider rather than a current into poly, because a level that moves as
1/(µR) would run from about 0.32 to 0.64 V over the slow corners and squeeze the booster. It starts
within 1 % of its final current 9.85 µs into a 10 µs supply ramp at every corner (``bias_gen`` with a
lumped load of 150 NMOS and 60 PMOS units and one ``rx_afe``).

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Block
     - Ports
     - Operation
   * - ``cmos_latch``
     - d clk clkb q qb
     - Static latch, transparent while ``clk`` is high.
   * - ``cmos_mux2``
     - a b sel selb y
     - Transmission-gate mux, ``y`` = ``a`` while ``sel`` is high.
   * - ``tx_drv``
     - din dinb en nbias pbias pad
     - +0.5 mA into the pad for ``din`` = 1, −0.5 mA for 0. 21 units a half.
   * - ``bias_gen``
     - pd nbias pbias vref
     - Constant-gm reference, ``pd`` = 1 turns every current off.
   * - ``rx_rgc``, ``rx_rgc_rep``
     - in out vref nbias pbias
     - RGC input stage and its quarter-size replica.
   * - ``rx_sdc1``
     - in ref outp outn nbias
     - NMOS pair on 16 units, ``outp`` rises when current flows into the line pin.
   * - ``rx_sdc2``
     - inp inn outp outn nbias en
     - NMOS lvt pair on 24 units, ``en`` = 0 turns the tail off.
   * - ``rx_la_stage``
     - inp inn outp outn g0 g1 en cal nbias
     - Tail of 12 + 6·g0 + 12·g1 units (0.5, 0.75, 1.0, 1.25 of nominal, code 10 nominal). The tail
       is on only while ``en`` = 1 and ``cal`` = 0.
   * - ``rx_acc``
     - inp inn outp outn
     - 249 fF MIM a side and 29 kΩ to a divider at the LA common mode.
   * - ``rx_slicer``
     - inp inn clk trim0..trim5 q qb
     - StrongARM latch into a NOR SR latch. ``trim5`` is the sign, ``trim4..0`` the magnitude.
   * - ``rx_c2c``
     - inp inn out outb
     - CML-to-CMOS converter for the clock, AC-coupled inside.
   * - ``rx_dcell``, ``rx_dcoarse``
     - in out fine0..fine3 range / in out sel range
     - Buffer with switched MIM loads on both inner nodes. ``range`` doubles every unit.
   * - ``rx_dclk``, ``rx_dinv``, ``rx_dramp``, ``rx_dtherm``
     - in ck ckb / in out / in out / c0..c3 t0..t14
     - Retiming clock pair, line inverter, RC ramp on the range line, coarse thermometer decoder.
   * - ``rx_ckbuf``
     - in clk clkb
     - Final clock buffers with matched edges.

Parents hold only instances: ``tx_ser8``, ``tx_lane``, ``rx_afe`` (``rx_rgc``, ``rx_rgc_rep``,
``rx_sdc1``), ``rx_la`` (three stages, only the second takes ``cal``), ``rx_dline``, ``rx_deser`` and
``rx_lane``.

Calibration
-----------

During offset calibration ``cal`` turns off the tail of the second LA stage, so both inputs of the
last stage sit at vdd and the slicers see only the last stage's own mismatch and their own offset.
The last stage is never shorted, because a short would hide its mismatch from the trim. The trim
step is 2.4 to 3.2 mV and the range ±86 mV at tt. A 16-seed mismatch run of the slicer alone gave an
untrimmed sigma of 19.3 mV, so the range is 4.5 sigma at tt and about 3.4 sigma at ss_n40C_1v71.

Delay line
----------

Fifteen coarse cells of eight units each are filled in thermometer order, and one fine cell carries
``dly2..0``. ``dly3..6`` and ``range`` pass through flip-flops clocked from the line input, which
always runs, on its falling edge. The line inverts once in the middle, and odd and even cells fill
in turn, so the duty-cycle errors of the two halves cancel.

.. list-table:: Delay of ``rx_c2c``, ``rx_dline`` and ``rx_ckbuf``, range 0, 1 GHz input
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 127
     - Range
     - Mean step
     - Largest step measured
   * - tt_025C_1v80
     - 1637 ps
     - 3137 ps
     - 1500 ps
     - 11.8 ps
     - 13.4 ps
   * - ff_n40C_1v89
     - 905 ps (line)
     - 1839 ps (line)
     - 934 ps
     - 7.35 ps
     - 11.1 ps
   * - ss_n40C_1v71
     - 1492 ps (line)
     - 3963 ps (line)
     - 2471 ps
     - 19.5 ps
     - 28.5 ps

The ss_n40C_1v71 step misses the 20 ps limit at the coarse boundary 63 to 64, and a ``range``
toggle at high codes stops the clock for several ns. Both stand open in ``signoff/pending``.
