# lerwick-span

lerwick-span is one data bit of a die-to-die PHY for chiplets on an organic package, on SKY130 at
1.8 V. A single-ended switched-current driver on die A pushes ±0.5 mA into a 10 mm package trace,
and a regulated-cascode (RGC) stage on die B takes that current into a low input resistance that
also terminates the line. A single-to-differential converter and a limiting amplifier restore a
differential signal, and two StrongARM slicers sample it at half rate on a forwarded 1 GHz clock
that runs beside the data in quadrature. The lane runs at 2 Gb/s, with a 1 Gb/s half-speed mode and
an idle state that keeps its trained codes.

```
 die A (bench clocks)                  package (bench model)                  die B
 words -> tx_ser8 -> tx_drv -> pad -> chan_10mm -> pad -> rx_afe -> rx_sdc2 -> rx_la -> 2x rx_slicer -> rx_deser -> 16 bits
                                      (2 neighbours)      (RGC, replica, SDC1)           (3 stages)      ^
 1 GHz, quadrature --> tx_drv -> pad -> chan_10mm -> pad -> rx_afe -> rx_sdc2 -> rx_acc -> 2x rx_la_stage -> rx_c2c -> rx_dline -> rx_ckbuf
```

The 16-lane controller `span_ctrl` (SystemVerilog, `rtl/`) trains each lane: it trims both slicers'
offsets with the last LA stage in calibration, then sweeps the delay line and centres the slicer
clock in the eye, once for each rate. Idle parks the driver and the receive amplifiers while the
forwarded clock keeps running, and wake resumes on the frozen codes. A bit-by-bit link model
(`model/`), fitted at each corner from block simulations of the same netlists, closes the loops in
Icarus under cocotb, and the transistor lane then runs on the codes that the logic found. The
controller goes through the kit's stock OpenROAD flow on sky130hd (`flow/`): one lane
(`span_lane_unit`) is hardened once and placed 16 times around the sequencer, the register port
and the transmit gearbox.

## Results

The lane trains itself and carries PRBS7 at 2 Gb/s with no error at every corner. Every figure
below comes from the clean-clone CI run of commit 14e5950 (`bash .ci/run`, its values and bench
logs). Since the run of 8de65a0 the slicer clocks are timed on a clock-only deck at a 5 ps step
cap, the model's clock path is fitted to that deck and every corner was trained again; the
circuits are those of the runs of ccdf193 and ce0d840. The logic bench and the controller's flow
come from the clean-clone CI run of ddc0371, whose sequencer enters ACTIVE only once every lane's
delay code has reached its trained value.
The receive front end `rx_afe` is drawn, and every bench that holds it
simulates its extracted layout; the other blocks are simulated from their schematics. Training,
wake and margin come from the link model fitted at that corner to those block runs. The full
table by corner is in [doc/datasheet.md](doc/datasheet.md), and what is not met or not built
stands in [signoff/pending](signoff/pending).

| Row | Limit | tt_025C_1v80 | ss_125C_1v71 | ss_n40C_1v71 | ff_n40C_1v89 | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors in 256 bits (`prbs_corners`) | 0 | 0 | 0 | 0 | 0 | extracted layout |
| Eye width at the LA output (`eye_width`) | ≥ 0.55 UI | | 0.962 UI | 0.962 UI | | extracted layout |
| Eye height at the LA output (`eye_height`) | ≥ 120 mV | | 1076 mV | 620 mV | | extracted layout |
| Model against transistors, eye width (`agreement`) | ≤ 20 % | 0.75 % | 0.50 % | 1.45 % | 2.59 % | model, extracted layout |
| Where slicers A and B sample against the eye centre at the LA output, positive late (`sampling_error_a`, `sampling_error_b`, project rows) | −0.05 to +0.05 UI | +0.010, +0.012 UI | +0.016, +0.028 UI | −0.020, +0.040 UI | +0.015, −0.003 UI | extracted layout, slicer clocks on the clock-only deck at a 5 ps step cap |
| Model against transistors, where the slicers sample, worse slicer (`phase_agreement`, project row) | ≤ 0.05 UI | 0.022 UI | 0.015 UI | 0.029 UI | 0.016 UI | model, extracted layout |
| Edge scatter of `clk` and `clkb` at the slicer pins, rms about a straight line, rising and falling (`clk_rise_scatter` to `clkb_fall_scatter`, reported) | none | 0.05, 0.09; 0.09, 0.05 ps | 0.07, 0.18; 0.18, 0.07 ps | 0.05, 0.05; 0.05, 0.05 ps | 0.10, 0.16; 0.16, 0.10 ps | extracted layout, clock-only deck |
| Slicers A and B's sampling instants after their clocks' crossings in the model's fit (`model_sampling_instant_a`, `_b`, reported) | none | 57.7, 57.0 ps | 83.9, 83.7 ps | 62.2, 62.3 ps | 39.1, 39.2 ps | schematic |
| Real part of Rin, DC to 1 GHz (`rin_low`, `rin_high`) | 35 to 65 Ω | 44.6 to 46.4 Ω | 54.0 to 57.8 Ω | 49.6 to 52.4 Ω | 37.8 to 39.1 Ω | extracted layout |
| Rin at ±0.9 mA of far-die current (`rin_signal_low`, `rin_signal_high`) | 35 to 65 Ω | 43.9 to 48.7 Ω | 54.0 to 60.6 Ω | 48.3 to 62.5 Ω | 37.2 to 40.8 Ω | extracted layout |
| Slicer A's sampling instant after `clk`'s mid-supply crossing, and its aperture (`slicer_sampling_instant`, `slicer_aperture`, project rows, reported) | none | 52.0 ps, 33.7 ps | 77.5 ps, 56.6 ps | 58.2 ps, 34.8 ps | 34.9 ps, 22.1 ps | schematic |
| Largest delay step, both rates (`deskew_step`) | ≤ 20 ps | 12.4 ps | 14.5 ps | 19.0 ps | 11.7 ps | schematic |
| Delay range at 2 Gb/s (`deskew_range`) | ≥ 500 ps | 1197 ps | 1493 ps | 1586 ps | 948 ps | schematic |
| Offset after trim, 16 samples (`offset_trimmed`) | ≤ 12 mV | 3 mV | 3 mV | 3 mV | 3 mV | schematic |
| Training failures of 16 lanes, both rates (`training`) | 0 | 0 | 0 | 0 | 0 | model |
| Wake at 2 Gb/s and 1 Gb/s (`wake_full`, `wake_half`) | ≤ 64 word clocks | 3, 3 | 3, 3 | 3, 3 | 3, 3 | model |
| Timing margin at 1e-12 at the trained instants, at the training conditions, estimate (`margin`, stretch), and the bathtub's width beside it (`model_eye_width_1e12`) | ≥ 0.25 UI | 0.297 UI (0.838) | 0.277 UI (0.826) | 0.308 UI (0.818) | 0.295 UI (0.848) | model |
| Data-path energy (`energy`) | ≤ 36 pJ/bit | 8.75 pJ/bit | | | | extracted layout |
| Forwarded-clock path energy (`clock_energy`) | reported | 13.89 pJ/bit | | | | extracted layout |
| Duty error of the slicer clocks, 16 samples (`clock_duty`, project row) | ≤ 25 ps | | 68.1 ps | 62.0 ps | | extracted layout |
| Clock supply `rx_creg` on a proxy of the tap line: DC rejection, delay change per mV and per ns for a 50 mV step (`creg_rejection`, `creg_step`, project rows; the clock path does not run on it yet) | ≥ 14 dB, ≤ 0.3 ps/mV/ns | 22.2 dB, 0.195 | 21.6 dB, 0.150 | 20.8 dB, 0.254 | 22.1 dB, 0.194 | schematic, CI run of 74d17bb |
| Logic bench (`logic_failures`, `logic_cases`, `logic_reset`), and errored `rx_word` from the first word of each ACTIVE after training, a rate change or a wake (`logic_active_errors`, project row) | 0, ≥ 8, 0, 0 | 0 of 17 cases, 0 unknown, 0 words | | | | RTL on the model |
| Controller in the stock OpenROAD flow (`flow_routing`, `flow_setup`, `flow_hold`, `flow_derate`) | 0, ≥ 0 ns, ≥ 0 ns, ≥ 5 % | 0 violations, setup +0.037 ns, hold +0.043 ns, derate 5 % | | | | flow, ss_100C_1v60 and ff_n40C_1v95 |

`rx_afe` ([layout](doc/rx_afe_layout.png)) is 139.2 by 98.4 µm (13 687 µm²) with 1080 fF of
extracted wiring. In the same run `signoff run signoff/rx_afe.toml` gave SIGNOFF PASS: no DRC error
in the kit's KLayout deck or Magic's full rules, an LVS match of all four cells, and the real part
of its input resistance within 2.4 to 12.1 Ω of 50 Ω from DC to 1 GHz at the four corners (row
`afe_rin`, at most 15 Ω, extracted layout).

The transistor lane compares 256 bits at each corner, so its zero count proves no low error rate.
Its data trace runs between two neighbours that carry their own PRBS7, while the forwarded clock's
trace has both neighbours quiet, terminated at each end. The lane needs that quiet clock trace. With
switching lanes beside it, the slicer clock's edges move and, at the slow corners, `rx_deser`
misses bits of slicer B, a case that fails and that no bench here runs (doc/design.rst, Channel).
The margin is a model estimate from a statistical bathtub that assumes 5 ps rms random jitter,
1 mV rms noise at the slicer, half a trim step of residual offset and both neighbours with their
own PRBS7. It is taken at lane 0's trained instants, each slicer where the model, whose clock path
is fitted to the lane's converged clock deck, puts its sampling instant at the trained code. Slicer
B is moved either way by 3.42 sigma of the mismatch spread of the spacing from `clk`'s rise to
`clkb`'s rise (28.8 ps, 25.6 ps at ss_n40C_1v71, over the `clock_duty` bench's 16 samples in the
clean-clone CI run of 8de65a0), the worst of 16 lanes in 99 % of links; both slicers are guarded
by half the deskew bench's largest step at the corner (same run) and by the 0.05 UI that the
sampling rows allow. The margin is twice the least distance left to a 1e-12 wall. The figure
holds at the training conditions only: drift of the clock path with supply and temperature after
training is not in it, and waits for the rebuilt clock path (`review_clock_supply`). The
bathtub's whole width, the row's old figure, stands beside it.

Each slicer decides some 39 to 84 ps after its clock's mid-supply crossing (the model's instant
deck; 35 to 78 ps for slicer A driven through the whole LA in `slicer_aperture`), and the model
trains on those instants. The lane's sampling rows add that instant to the crossing of `clk` or
`clkb` at the slicer's pin, timed on a clock-only deck (`benches/lane_clock.py`: die A's clock
driver, pads, clock trace and die B's clock path into the slicers and `rx_deser`'s load, with the
lane deck's netlist, codes, load strobe and starting levels) at a 5 ps step cap, against the eye
centre of the lane deck. At ss_n40C_1v71 the same deck at reltol 1e-5 with a 2 ps cap moved the
sampling errors by at most 0.005 UI (`make lane-tight`, doc/design_notes.rst, Sampling rows on a
converged clock); the lane deck's own clock, at a 25 ps cap, comes some 46 to 59 ps late against
it. The model's fit runs the same deck at code 0 for its front delay, the line's input edge and
the spacing of `clkb` after `clk`. The RGC is sized for 0.9 mA of far-die current, the largest that die A gives over the
locked corners and the crossed ones (ss and ff at 125 °C and 1.71 V with low poly, the locked
corners with the passives at the other end), and `signoff/crossed.toml` holds Rin, headroom and
die A's current at the two crossed corners where the earlier RGC missed, on the extracted RGC.
The controller meets setup and hold at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate in the
stock OpenROAD flow, worse of the lane block's run and the top's, and its detailed routing ends
with no design-rule error and no net over the antenna rule. Each output pin of the lane's
abstract carries the diffusion of its driver, wires are buffered at 400 µm, and a diode stands
beside every top-level input on a net longer than 70 µm or driven by a lane. In the run of
14e5950 the first detailed route still left 17 pins whose piece the router joined to the sink
below its diode, and the one repair pass after it took them (doc/design_notes.rst, Antenna nets
closed with diodes at the sinks). In that of ddc0371 it left 5 nets, which the same pass took.
The lane block is 1965 cells on 33 882 µm², an antenna diode on each data input included, and the top 21 331 cells (tap cells and antenna diodes included, fill
cells not) and 16 lanes on a die of 1.37 mm² ([layout](doc/controller_layout.png)). The duty cycle of the slicer clocks under mismatch still misses its 25 ps budget
by up to 2.7 times after three attempts, because the delay line's own random rise and fall
imbalance needs the duty correction that the specification leaves to a later release.

Plots: eyes at [tt](doc/eye_tt_025C_1v80.png), [ss_125C_1v71](doc/eye_ss_125C_1v71.png) and
[ss_n40C_1v71](doc/eye_ss_n40C_1v71.png) from the lane runs, each slicer's sampling instant
marked, the model's [bathtub](doc/bathtub_tt_025C_1v80.png) with the trained instants and lane 0's [training trace](doc/training_trace.png) at
tt_025C_1v80 from the model run of the same CI, the routed [controller](doc/controller_layout.png)
from the flow run of the CI run of ddc0371 (the flow's own picture, scaled by `benches/plot_flow.py`), and
the channel's [loss and crosstalk](doc/channel_loss.png).

## Cost

The clean-clone CI run of commit 14e5950, with the flow in it, took 4149 s of wall time on 8 cores
and 395 CPU minutes by `.ci/run`'s own count, with nothing else on the host. The run of 74d17bb, which adds the
`creg` bench (about 80 CPU s a corner) and changes no lane circuit, took 5327 s and 464 CPU
minutes with two design simulations beside it on the host, and that of ddc0371, which adds the
logic bench's count of errored words in ACTIVE (about 10 CPU s), took 2104 s and 201 CPU minutes
with nothing else on the host. That is over both
the 30 minutes and the 180 or so CPU minutes that a 2-core machine finishes within 120 minutes
(`ci_cpu_budget` in `signoff/pending`). Against the 3499 s and 349 minutes of 8de65a0's run, the
clock timed on the clock-only deck costs about 175 to 230 CPU s a corner in the lane bench and the
same deck at code 0 about 205 to 230 s in the model's fit, which runs twice a corner (in the model
bench and inside the lane bench), with the line and cell decks at a 5 ps cap some 10 to 25 s
more; the model bench went from 269 to 296 CPU s a corner to 483 to 517, and the clock timing
adds about 10 CPU minutes a corner in all, against the 5 or so that it was allowed. The planted
faults took 914 s against 426, since the longest reruns the model bench at every corner. CI is
one job; its parts took:

| Part | Wall time | CPU |
|---|---|---|
| venv, pytest (393 tests), layout and extraction | about 1 minute | |
| `signoff run signoff/crossed.toml` | about 10 s | |
| `signoff run signoff/lane.toml`, every row | 3121 s | lane 1242 to 1548 s a corner, flow 3826 s, deskew table 685 to 834 s and its events deck 114 to 220 s a corner, model 483 to 517 s a corner, slicer aperture 193 to 208 s a corner |
| the same, its four planted faults | 914 s | the longest reruns the model bench at every corner |
| `signoff run signoff/rx_afe.toml` | about 30 s | |

The lane bench's 585 to 789 CPU s a corner in bf84acd's run compare with 3293 to 3846 s for the first lane. The
gains come from comparing bits at the slicer outputs, with `rx_deser` proven on a bench of its
own, from starting the clock path's AC couplings at their settled levels, from `method=trap`, KLU,
merged bench devices and decks that save only what they read. The deskew table (`deskew_cpu`) and
the lane are the largest runs, and their cost comes down with the rebuilt clock path that is not
built yet. The count moves with the host's load and speed: without the flow, the run of aa4e9d7
counted 156 minutes on a quiet host and that of ccdf193 204 minutes beside a 4-thread OpenROAD
run. `.ci/run` prints its wall time and its children's CPU time.

The controller's flow (bench `flow`, lane block and top, at most 4 threads) cost 3826 CPU s and
1758 s of wall time inside the CI run of 14e5950 (3570 CPU s and 1619 s in that of 8de65a0, the
same flow), and 4410 CPU s and 1670 s in a run of its own on
48a3b7d, which still held the margin repair after global route (`signoff sim`), against its budget
of 30 CPU minutes and 15 minutes. The flow that left 37 nets over the antenna rule cost 1961 CPU s
in the CI run of 7984269 and 1183 CPU s in a run of its own (commit 1cd8cdf). Detailed routing of
the top takes most of it, about twice what it took without the diodes, and its repair pass about
500 CPU s. The flow starts about 22 minutes into the lane configuration, when signoff reaches its
rows, and ends last.

## Running it

Two commands on a fresh machine with the SKY130 PDK under `$PDK_ROOT`, the OpenROAD flow scripts
under `$FLOW_HOME`, ngspice, Icarus Verilog, Magic, Netgen, Yosys, OpenROAD and `signoff` on the
path. The first runs the transistor lane at the typical corner
and writes its eye plot to `doc/eye_tt_025C_1v80.png`, the second runs the tests and the sign-off
of every configuration:

```
make lane
make check
```

`make check` is also what CI runs (`.ci/run`, which first installs what the project uses). It runs
pytest, then `make layout`, then `signoff run` on each configuration in `signoff/` (`lane.toml`
for the lane, `crossed.toml` for the front end at the crossed corners and `rx_afe.toml` for the
drawn front end), then prints `signoff/pending`.
`make model`, `make logic`, `make deskew`, `make offset` and `make rin` run one bench at one corner
(`CORNER=...`); `make lane` writes the lane's eye plot and prints its figures before it ends with
the run's verdict. `make lane-tight` runs the lane at ss_n40C_1v71 with its clock-only deck at
reltol 1e-5 and a 2 ps step cap, to show that deck's own numerical error, `make lane-supply`
runs the lane with die B's supplies stepped by 50 mV halfway through its comparison, `make flow` runs the controller's flow alone, and `make datasheet` writes
`doc/datasheet.md` from the last whole run.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's
limits in `signoff/lane.limits.toml` (copied unchanged from the locked file). The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
check that failed stands in `signoff/pending`, each with its reason. That list also names every part
of the specification that is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a file. Leaf blocks are listed in `signoff/lane.toml`, and parents (`tx_ser8`, `tx_lane`, `rx_afe`, `rx_la`, `rx_dline`, `rx_deser`, `rx_core`, `rx_lane`) hold only instances. |
| `channel/` | The bench's package model (`chan_section`, written by `fit_section.py`, `chan_10mm`, `pad_esd`), its report and its measurement helpers. It is no part of the IP. |
| `benches/` | One bench a block or figure: the lane and model (`lane.py`, `link_model.py`, the model's block fits in `fit_*.py`, the deck pieces they and `slicer_aperture.py` share in `decks.py`, the clock-only deck that times the slicer clocks in `lane_clock.py`), `rin.sp`, `tx_drv.sp`, `rxpath.py`, `deskew.py`, `offset.sp`, `deser.py`, `clock_idle.py`, `clock_duty.sp`, `bias_startup.sp`, the clock supply's `creg.sp` and small block decks, the controller's flow (`flow.py`), the plots and the datasheet generator. |
| `layout/` | Magic Tcl for the drawn `rx_afe` (`rx_afe.tcl`), the finger merge of its extraction and the layout plot. `make layout` builds the GDS and the merged netlists into `build/layout/`. |
| `model/` | The link model, fitted from block runs at each corner (channel responses, lane, bathtub). |
| `measure/` | Measurement code used by the benches (raw files, PRBS7, bit comparison, eye, energy, delay, slicer bits). |
| `rtl/` | The SystemVerilog controller `span_ctrl`, one module a file. |
| `flow/` | The stock OpenROAD flow's configuration for `span_ctrl` and its lane block, their constraints, the floorplan and pin scripts, and `run.sh`, which the bench `flow` calls. |
| `benches/logic/` | cocotb benches of the controller around the link model, and the training entry that the model bench calls. |
| `signoff/` | Configuration, locked limits and the pending list. |
| `tests/` | pytest tests, inputs written here in `tests/cases/`, planted faults in `tests/faults/`. |
| `doc/` | Design review, design notes and plots. |

Python packages come from PyPI (`requirements.txt`): numpy, scipy, scikit-rf, matplotlib, pytest
and cocotb, installed into `build/venv`. The logic benches need Icarus Verilog, which `.ci/run`
installs from Debian where it is missing. The layout needs Magic and Netgen, and its plot KLayout's
Python module (`$PYTHON_EXE`).
