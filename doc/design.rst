Lane design
===========

This is the lane as it trains itself on the model. The receive front end (``rx_rgc``, its replica
and ``rx_sdc1``, together ``rx_afe``) is drawn in ``layout/rx_afe.tcl``, and every bench that holds
it simulates Magic's extraction of that layout. Every other block is simulated from its schematic
in ngspice with junction areas and estimated wire loads. Each figure names its bench, and the table
by corner is ``doc/datasheet.md``, generated from a whole ``signoff run``.

Signal path
-----------

Die A serialises eight parallel bits every 4 ns in a tree of latch-mux pairs (``tx_ser8``) on bench
clocks of 250 MHz, 500 MHz and 1 GHz. Every edge of ``ck4`` sits on a rising edge of ``ck2``, and
every edge of ``ck2`` on a rising edge of ``ck1``. The bits change on a rising edge of ``ck4`` and are
captured on its falling edge, and ``d0`` leaves first, 1.5 ns after the capture. ``tx_drv`` steers
two mirrored 0.5 mA sources between the pad and a dummy, so the line sees ±0.5 mA with 70 to 80 ps
edges and the sources never switch off. With ``en`` low every switch is off and the pad carries
only their leakage, which rises steeply at 125 °C.

The trace ends on die B in ``rx_rgc``. Its input device is an lvt NMOS in common gate with a 2.8 mA
sink, a booster amplifier (a PMOS pair with poly loads and a 1.7 mA tail) on its gate, and an lvt
cascode above it. The booster alone has a gain of about 4, too little to hold 35 to 65 Ω over
corners, so about 39 Ω of kit poly sits in series in front of a strong RGC. This is the plan's
fallback, and it gives 45 to 46 Ω at typical. The input bias is sized for die A's largest current
(0.865 mA at ss 125 °C with low poly, taken as 0.9 mA) at die B's weakest bias, ss_n40C_1v71,
where it falls to 1.8 mA. The drain load is about 180 Ω of poly, and a PMOS bleed below the
cascode takes a third of the bias out of it. A quarter-size replica with no input gives
``rx_sdc1`` a DC-exact reference, so the data path needs no AC coupling and has nothing to settle
after idle.

``rx_sdc1`` (gain 1.9) and ``rx_sdc2`` (gain 2.1) turn the single-ended RGC output into a
differential signal, and two ``rx_la_stage`` and a last stage, ``rx_la_last``, limit it to about
1 V peak to peak. The last stage has a larger pair than the others, because its own offset reaches
the slicers at full gain. Two StrongARM slicers with 6-bit trim sample the LA output on opposite
edges of the 1 GHz clock, and ``rx_deser`` takes each slicer 1:8 into 16 bits on a 125 MHz word
clock.

The forwarded clock takes the same front end, then ``rx_acc`` (MIM and xhigh poly, 21 MHz corner)
removes the converter's offset before two LA stages. ``rx_c2c`` makes a CMOS clock, ``rx_dline``
delays it by a trained code, and ``rx_ckbuf`` drives the slicers and the deserialiser. The clock
driver on die A has its own enable, ``clk_en``, which stays high in idle, so the receive clocks
keep running while the data path is parked.

Channel
-------

The package trace is our own model, ``chan_10mm``: 20 sections of 0.5 mm (``chan_section``) with a
neighbour lane on each side, and ``pad_esd`` (200 fF) at each end. Its own inductance and
capacitance are 240 nH/m and 150 pF/m, which gives 40 Ω and 60 ps for the 10 mm, a stripline in a
build-up film. We need 3.0 dB of loss at 1 GHz between 50 Ω ports. Skin loss in a trace a few µm
wide or more gives well under 1 dB at 1 GHz over 10 mm, and dielectric loss even less, so the loss
is the DC resistance of a fine-line trace, 38.9 Ω. Two R-L pairs follow Rdc·√(1 + jf/2 GHz), so R
rises as √f above a few GHz and its internal inductance falls with it. Two small Debye branches
hold the loss tangent near 0.01. ``channel/fit_section.py`` writes the section from these numbers.

.. list-table::
   :header-rows: 1

   * - Figure (50 Ω ports, no pads)
     - Value
   * - Loss at 0.1, 0.5, 1 and 2 GHz
     - 2.85, 2.90, 3.00 and 3.32 dB
   * - Group delay at 100 MHz and 1 GHz
     - 80.6 and 78.2 ps
   * - Capacitance at 20 MHz and 1 GHz
     - 1.59 and 1.56 pF
   * - Resistance at 20 MHz, 1 GHz and 4 GHz
     - 39.8, 41.1 and 52.7 Ω
   * - \|Z0\| at 1 GHz and 5 GHz
     - 70 and 54 Ω
   * - NEXT and FEXT at 1 GHz, one neighbour
     - −30.5 and −44.3 dB

Since R is close to ωL at 1 GHz, the line is heavier there than its L and C suggest: \|Z0\| is 70 Ω
and the group delay 78 ps. The loss is nearly flat below 1 GHz, and most of it is series resistance.
A current-mode driver into a terminated receiver does not lose that at low frequency, and it
shows as a larger swing at die A's pad. The neighbours couple with Lm = 0.10 of the series
inductance at 1 GHz (k = 0.161 on the line inductance, since the skin pairs do not couple) and
Cm = 0.08 of the capacitance. ``channel/report.py`` prints these figures for any section netlist,
and ``tests/test_channel.py`` holds them.

In the lane bench the data trace runs between two neighbours that carry their own PRBS7 at 2 Gb/s
(±0.5 mA), and the forwarded clock runs on the same trace model with both neighbours quiet,
terminated in 50 Ω at each end. A package must give the clock trace that too, a ground or idle
trace on each side. With switching lanes beside it, the slicer clock's edges move, and at the slow
corners ``rx_deser`` misses bits of slicer B even though both slicers decide every bit right. That
case fails, and no bench here runs it.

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
within 1 % of its final levels 10.1 to 10.2 µs into a 10 µs supply ramp at every corner (bench
``bias_startup``, ``bias_gen`` with one lane's mirror gates).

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
     - +0.5 mA into the pad for ``din`` = 1, −0.5 mA for 0. 21 units a half. A dummy on the
       complement of ``en`` at each mirror gate takes back the charge the mirror hands out at wake.
   * - ``bias_gen``
     - pd nbias pbias vref
     - Constant-gm reference, ``pd`` = 1 turns every current off.
   * - ``rx_rgc``, ``rx_rgc_rep``
     - in out vref nbias pbias
     - RGC input stage and its quarter-size replica. Drawn, with the input device on a deep n-well
       of its own and the booster pair interdigitated ABBA.
   * - ``rx_sdc1``
     - in ref outp outn nbias
     - NMOS pair on 16 units, ``outp`` rises when current flows into the line pin.
   * - ``rx_sdc2``
     - inp inn outp outn nbias en
     - NMOS lvt pair on 24 units, ``en`` = 0 turns the tail off. A dummy on the complement of ``en``
       takes back the charge that the tail mirror hands to ``nbias`` when it switches.
   * - ``rx_la_stage``, ``rx_la_last``
     - inp inn outp outn g0 g1 en cal nbias
     - Tail of 12 + 6·g0 + 12·g1 units (0.5, 0.75, 1.0, 1.25 of nominal, code 10 nominal). The tail
       is on only while ``en`` = 1 and ``cal`` = 0, and each segment has a charge-cancelling dummy as
       in ``rx_sdc2``. ``rx_la_last`` has a regular-Vt pair of twice the area and loads of four times
       the area.
   * - ``rx_acc``
     - inp inn outp outn
     - 249 fF MIM a side and 29 kΩ to a divider at the LA common mode.
   * - ``rx_slicer``
     - inp inn clk trim0..trim5 q qb
     - StrongARM latch into a NOR SR latch. ``trim5`` is the sign, ``trim4..0`` the magnitude, with
       a fixed load of 22 units a side.
   * - ``rx_c2c``
     - inp inn out outb
     - CML-to-CMOS converter for the clock, AC-coupled inside, every stage at two fingers.
   * - ``rx_dcell``, ``rx_dfine``
     - in out sel / in out fine0..fine3
     - Inverting cell of three inverters with nfet channel loads of eight steps, or of half, one, two
       and four steps. Every device has two fingers to hold down the duty error.
   * - ``rx_dclk``, ``rx_dinv``, ``rx_dstrobe``
     - in ck ckb / in out / (see netlist)
     - Retiming clock pair, line inverter, and the gate that opens the code latches for one low
       phase.
   * - ``rx_ckbuf``
     - in clk clkb
     - Final clock buffers with matched edges.

Parents hold only instances: ``tx_ser8``, ``tx_lane``, ``rx_afe`` (``rx_rgc``, ``rx_rgc_rep``,
``rx_sdc1``), ``rx_la`` (three stages, only the second takes ``cal``), ``rx_dline``, ``rx_deser``,
``rx_core`` (die B up to the slicers) and ``rx_lane`` (``rx_core`` and ``rx_deser``). Every MOSFET
with ``m`` carries the same ``mult``, because the kit draws a device's mismatch from ``l*w*mult``.

Calibration
-----------

During offset calibration ``cal`` turns off the tail of the second LA stage, so both inputs of the
last stage sit at vdd and the slicers see only the last stage's own mismatch and their own offset.
The last stage is never shorted, because a short would hide its mismatch from the trim. The bench
``offset`` runs exactly this path with 16 mismatch samples at every corner and searches the trim as
the logic does. The trim step follows the slicer pair's overdrive, about 2.0 to 2.3 mV at ss_n40C_1v71
and 3.3 to 3.7 mV at ff_n40C_1v89, so the full scale is smallest at the slow corners (59 mV or more
at ss_n40C_1v71, 4.2 times the 14 mV of offset sigma stated there, against 10.7 mV measured).

Delay line
----------

``rx_dline`` delays the forwarded clock by an 8-bit code, one step a code. 2 Gb/s uses codes 0 to
127 and 1 Gb/s codes 0 to 255, so each rate gets at least 1.8 UI of range. The line is two equal
halves. Each half has 15 ``rx_dcell`` of eight steps and one ``rx_dfine`` with loads of half, one,
two and four steps, so every bit is split evenly between the halves. Within a half, cell k carries
bit 7 − (trailing zeros of k), which puts a bit 7 cell on every other place, and a carry moves load
between near neighbours.

Every cell inverts, ends in an unloaded inverter and switches its load with its own select
inverter, so its step does not depend on its neighbours. The load is an nfet channel on each of
the cell's two inner nodes, with its gate on the select. Each half inverts as a whole, so the
twin cells of the two halves see opposite edges, and the line's rise and fall delays stay equal
at every code. Three plain inverters in each half flip the edge so that the cells' own rise and
fall mismatch cannot build up along a half.

The code is taken only on a strobe. ``load`` passes three flops on the line's input clock, and
``rx_dstrobe`` opens the eight code latches together for the low phase after the synchronised
rising edge. The logic moves the code one step at a time and changes it only while ``load`` is
low, so a change moves at most one coarse cell's load between neighbours while pulses are in
flight.

The bench ``deskew`` drives the line from ``rx_c2c`` (fed like an LA output, 0.5 V swing behind
550 Ω) and loads it with ``rx_ckbuf`` and 80 fF on each output. It runs two decks.

* The table deck holds the line's own cell instances, read from ``rx_dline.spice``, and drives
  the eight selects from the bench, so a code can change every 2.4 ns instead of every few ns
  through the strobe. After each change the delay of every stage is timed on the first rising
  and falling edges that enter it 0.6 ns after the change, and the line's delay is the sum. Codes
  0 and 255 are held for 13 ns and checked against whole edges from input to output. Code 0 is
  timed only after 12 ns of clock, because the line's delay still moves by several ps while the
  clock path starts. Codes that
  move coarse cells are timed once the edges in flight at the change have left the line, 7.2 to
  9.2 ns after it, and held a whole number of clock periods.
* The events deck holds the whole ``rx_dline`` and moves the code through ``load``. It crosses
  the largest carry (127 to 128) both ways with a code bus skewed over 1.75 ns across the
  strobe, crosses 15 to 16 both ways, applies a step as the clock changes from 1 GHz to 500 MHz,
  and crosses 127 to 128 at 500 MHz. It fails if the latches show any code but the old and the
  new one.

``min_pulse_ps`` is the shortest high or low pulse at ``clk`` and ``clkb`` over both decks, so it
covers every one-step change, a full-range move at one step every 2.4 ns, the skewed bus and the
rate change.

Clock supply
------------

Every code of ``rx_dline`` passes its whole chain, so the clock path holds 4.6 to 6.3 ns of CMOS
against about 0.3 ns in the data path, and whatever moves a CMOS delay after training moves the
sampling instant. ``make lane-supply`` shows it: the lane with die B's supplies stepped by 50 mV
halfway through its comparison (up at the slow corners, down at tt and ff, 5 ns edges) loses bits
after the step at tt_025C_1v80 (doc/design_notes.rst, Clock supply). The clock path is therefore
being moved onto a regulated supply, ``vreg``, with a tap-selected line, so that a code passes only
the taps it asks for. We chose a regulator rather than a delay-locked line because the regulator
takes fast supply noise and, with a reference that falls with temperature, holds the delay of
CMOS on the ss process over temperature, while a lock loop would need the rate, a phase detector
and a control that every clock deck must start settled. The lock stays possible later, on the
regulator's reference.

``rx_creg`` is built. A follower of the kit's native NMOS (``nfet_03v3_nvt`` at 0.9 µm, the
longest length its model bins) takes its drain from the clock supply and its gate from a
reference that the supply does not reach: one unit of ``bias_gen``'s current from a local wide
mirror into two stacks in parallel, a pnp under a wide lvt diode, which falls about 2 mV/K and
sets the gate when hot, and two narrow lvt diodes near their zero-temperature point, which clamp
it at about 1.53 V when cold. Below about 1.55 V a CMOS chain gets faster as it heats, and vreg's
fall of about 0.14 V from −40 to 125 °C holds it. 34 pF of gate filter divides down what the
follower's gate-drain overlap couples from a supply step, and a boost charges that filter at
start-up until the stacks carry part of their current. vreg has 85 pF of MOS decoupling
(10 000 µm²) and a one-unit bleed.

The bench ``creg`` loads it with a proxy of the new line, 32 elements of two ``rx_dinv`` with
8 fF on each inverter output, clocked at 1 GHz, and prints vreg, the DC rejection for vdd ±25 mV,
the chain's delay change for a 50 mV step with 5 ns edges per mV and per ns of its delay, the
drift of that delay from −40 to 125 °C, the settling time after ``bias_gen`` starts and the
regulator's own current.

In the clean-clone CI run of 74d17bb (schematic, rows ``creg_rejection`` at least 14 dB,
``creg_step`` at most 0.3 ps/mV per ns, ``creg_settle`` at most 300 ns at the slow corners,
``creg_drift`` within ±3 % on ss and ``creg_quiescent`` at most 200 µA):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_125C_1v71
     - ss_n40C_1v71
     - ff_n40C_1v89
   * - vreg with the proxy chain running
     - 1.192 V
     - 1.084 V
     - 1.227 V
     - 1.257 V
   * - DC rejection
     - 22.2 dB
     - 21.6 dB
     - 20.8 dB
     - 22.1 dB
   * - Proxy chain delay, and its change per mV and per ns for a 50 mV step
     - 7.29 ns, 0.195
     - 10.35 ns, 0.150
     - 10.39 ns, 0.254
     - 5.29 ns, 0.194
   * - Chain drift from −40 to 125 °C
     - 5.1 %
     - −0.30 % (ss)
     - −0.30 % (ss)
     - 9.7 %
   * - Settling after ``bias_gen`` starts
     - 149 ns
     - 152 ns
     - 202 ns
     - 194 ns
   * - Own current, and the chain's
     - 82 µA, 2.11 mA
     - 85 µA, 1.92 mA
     - 51 µA, 2.04 mA
     - 83 µA, 2.18 mA

The low vreg under load (1.08 to 1.26 V) slows whatever runs on it, and the line must be sized
for it.

The line, ``rx_core``'s move onto vreg with a level shifter into ``rx_ckbuf``, and the rows on the
clock-to-data delay per mV and over temperature are not built yet (``review_clock_supply``).

Controller
----------

``span_ctrl`` (``rtl/``) runs all 16 lanes of a die. One sequencer, ``span_seq``, steps every lane
through training in lockstep on ``clk``, and each lane keeps its own codes and search state in
``span_lane``. The receive side of each lane, ``span_rx_lane``, runs on that lane's own ``rx_clk``
from its deserialiser. It checks slicer A's byte and slicer B's byte of every word as two separate
PRBS7 streams, because PRBS7 decimated by two is PRBS7 again, so the check does not care which
slicer took the first bit of a word. A byte with no transition counts as an error, since the
self-synchronising check would otherwise read a stuck input as clean.

Counts cross from ``rx_clk`` to ``clk`` by request and acknowledge. The sequencer toggles a lane's
request, and the lane's receive side then counts over exactly 8 words (ones for calibration,
errored bytes for the delay search) or waits for 64 error-free words in a row (wake). It sets its
acknowledge equal to the request when done and holds the counts still until the next request, so
``clk`` reads them without a copy. A request that is not answered within 64 words (512 in wake)
sends the link to FAIL and flags the lanes that did not answer.

After reset the sequencer waits 8 words, turns on ``clk_en``, ``tx_en`` and ``rx_en``, holds the
receive logic in reset for 8 words and then waits 256 words for the bias to settle. Offset
calibration then raises ``cal`` and searches both trims of every lane at once, one bit a step from
the top. Each step sets the bit, waits 2 words and counts ones over 64 samples a slicer, and keeps
the bit if more than 32 were ones. A slicer whose last trial sits at +31 with all ones or at -31
with all zeros sets ``cal_fail``. The delay search then steps through the codes of the current rate
(0 to 127 at 2 Gb/s, 0 to 255 at 1 Gb/s). At each code it waits for every lane's applied code, waits
2 words and counts errored bytes over 8 words. A lane tracks its longest error-free run with errors
on both sides and its longest run of all, and at the end takes the centre of the first, or of the
second if the first is missing or less than half as long. The centre of a run of n codes starting at
s is s + (n - 1) / 2, rounded down. A lane with no error-free code sets ``train_fail``.

After the last code every lane's applied code walks from the top of the sweep to its trained code and
crosses codes outside its eye on the way, so the sequencer waits until every lane's code has arrived
before it enters ACTIVE. At three word clocks a code this takes up to about 380 word clocks at
2 Gb/s (from code 127) and 770 at 1 Gb/s (from code 255). Every word in ACTIVE is therefore sampled
at the trained code.

The applied code ``dly_code`` never jumps. It moves one step toward its target, ``dly_load`` is high
in the next word, and the word after that is quiet, so a step takes three word clocks and the code is
steady for a word on either side of the strobe. Each lane keeps a code and a valid bit for each rate,
and the trims are shared. A change to 1 Gb/s sets ``half_rate`` at once and the codes walk after it.
A change to 2 Gb/s first walks every code to its full-rate value, so full rate never applies a code
above 127. Either way the receive logic of every lane is held in reset for 8 words while the clocks
change, released through a 4-stage synchroniser on its own ``rx_clk``. Lanes with no valid code
for the new rate are then swept at that rate alone, and the others keep their codes. If no lane needs
a sweep, the link returns to ACTIVE once every code has reached its value for the new rate.

A written 2 Gb/s code above 127 is refused and leaves the code as it was, with ``full_rejected``
set in the lane's full-code register until the next accepted write or a retrain.

A retrain (bit 2 of CONTROL) from ACTIVE or FAIL clears the status and valid bits of every lane and
starts again from offset calibration. FAIL is left only that way.

Idle turns off ``tx_en`` and ``rx_en``, keeps ``clk_en`` on and freezes every code, and register
writes to codes are ignored until wake. Wake turns both enables back on and asks every lane that has
not failed for 64 error-free words in a row. Each lane's wake time is the number of word clocks from
the start of wake to the first word of that window. It is taken on ``clk`` when the acknowledge
arrives, less the 64 window words and less the 4 words that the receive data register, the
registered checks and the acknowledge synchroniser add at least, so it still errs high, by one or
two words.

After a controller reset the delay line still holds its last code, so the sequencer strobes
``dly_load`` once at the end of the settling wait, when the forwarded clock runs. The line then takes
code 0 before the first sweep.

The controller closes at ss_100C_1v60 with a 5 % derate in the 8 ns word, so every path that fans
out to 16 lanes or gathers from them has a register at each end. Each lane registers the
sequencer's sweep code and strobes on entry and its target before the compare, counts its error-free
run code by code rather than subtracting codes, and registers its checks a word before they are
counted. The sequencer registers its 16-lane reductions, so it ignores the at-target reduction for
3 words after a new target, and drives the lanes' ``hold``, which clears each lane's receive side
asynchronously, from a flop. The gearbox registers each word on ``clk`` and a ``clk2x`` flop takes
it a whole ``clk2x`` period later, never at the edge that coincides with ``clk``, so the constraints
move that hold check back a period, and its setup is 4 ns less the ``clk`` tree's latency over the
``clk2x`` tree's. The reset
pin is released on ``clk`` through ``span_reset_sync``. The register port registers its inputs,
each lane reads its own registers and registers the word, and ``span_regs`` picks one lane's word,
so a write takes effect one ``clk`` edge after its strobe and ``reg_rdata`` follows a read strobe by
three.

The flow hardens ``span_lane_unit`` (``span_lane`` with ``span_rx_lane``) once and places it 16
times, in two columns of 8 with the sequencer, the register port, the PRBS source and the gearbox
between them. Each lane faces the die edge with its receive words and its codes for the analog lane
(``dly_code``, ``dly_load``, the trims and ``la_gain``), whose ports sit on the die edge beside it,
and faces the middle with its controller pins.

The top's long nets reach small gates, so the antenna rule is met with diffusion at the sinks. Each
lane carries a diode on every data input and its abstract gives each pin its gate area and diode,
and each output its driver's diffusion. In the top, wires are buffered at 400 µm after placement,
and a diode is placed before global route beside every cell input on a net longer than 70 µm or
driven by a lane. One repair pass after detailed routing takes the few nets whose sink piece the
router joined below its diode.

Link model
----------

The model (``model/``) computes one lane bit by bit. Its channel responses come from the 6-port
S-matrix of the padded trace, closed with the real ends: the driver's capacitance at the transmit
end (a current source, which reflects almost fully), the RGC's Rin(f) at the receive end, and the
neighbours' 10 kΩ sources and 50 Ω far ends. The receive chain is the small-signal step response
from the RGC input current to the LA output followed by the LA's static transfer. The slicer adds
its offset, the trim times its fitted step, 1 mV rms of noise and 5 ps rms of random jitter, and
samples at the clock delay that the fitted delay table gives for the applied code plus the lane's
skew. After ``rx_en`` or ``tx_en`` rises a lane returns random words for the settling time of a
transistor wake run of ``bias_gen`` with 16 lanes of load.

The bench ``model`` fits these parameters at each corner from block decks through the corner's
netlist, then trains 16 model lanes in Icarus through ``span_ctrl`` at both rates, idles and wakes
them at both rates, and estimates the timing margin at 1e-12 from a statistical bathtub. Lane 0
carries the transistor slicer's own offset at that corner, and its trained codes go to the
transistor lane. The bench ``lane`` runs the same model part and then the transistor deck, compares
the slicers' bits with PRBS7 from 30 ns on, and measures the eye at the LA output with the same
code as the model's waveform.
