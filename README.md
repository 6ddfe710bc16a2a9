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

## Results

The first lane is closed at the typical corner: PRBS7 at 2 Gb/s crosses the whole transistor lane
with no error. Every figure below comes from the schematic (no block is drawn yet) and from one run,
the CI run of commit 1b1403a (`bash .ci/run` in a clean clone, `signoff run signoff/lane.toml`). The
full table by corner is in [doc/datasheet.md](doc/datasheet.md), and what is not met or not built
stands in [signoff/pending](signoff/pending).

| Row | Limit | Result | Corner |
|---|---|---|---|
| PRBS7 errors, typical corner (`prbs_typical`) | 0 | 0 in 272 bits | tt_025C_1v80 |
| PRBS7 errors, every corner (`prbs_corners`) | 0 | 41 and 2 in 272 bits at the slow corners, 0 at ff (pending) | all four |
| Eye width at the LA output | ≥ 0.55 UI | 0.886 UI (0.935 UI at tt) | ss_125C_1v71 |
| Eye height at the LA output | ≥ 120 mV | 693 mV (920 mV at tt) | ss_n40C_1v71 |
| Real part of Rin, DC to 1 GHz, pad excluded | 35 to 65 Ω | 38.9 to 62.3 Ω | all four |
| Data-path energy | ≤ 36 pJ/bit | 7.18 pJ/bit | tt_025C_1v80 |
| Forwarded-clock path energy | reported | 8.19 pJ/bit | tt_025C_1v80 |

The transistor lane compares 272 bits, so its zero count proves no low error rate. The PRBS errors
at the slow corners come from the bench's delay-code placement, which reads the clock phase while the
clock path is still settling, and the eyes there are open (doc/design_notes.rst). The eye plot at
typical is [doc/eye_tt_025C_1v80.png](doc/eye_tt_025C_1v80.png), and the channel's loss and
crosstalk are in [doc/channel_loss.png](doc/channel_loss.png).

A transistor lane is costly. At tt_025C_1v80 the lane bench spent 3293 s of CPU on one ngspice
thread for 392 simulated bits (a 36 ns placement run and the 160 ns compared run), about 8.4 CPU
seconds a bit. Much of each run goes to expanding the kit's transistor models, which took 192 s
for an earlier lane of 2850 devices (the lane now has about 2400). The slowest
corner, ff_n40C_1v89, took 3846 s. CI runs the four corners in parallel and took 3926 s of wall time
on 8 cores.

## Running it

Two commands on a fresh machine with the SKY130 PDK under `$PDK_ROOT`, ngspice and `signoff` on the
path. The first runs the transistor lane at the typical corner and writes its eye plot to
`doc/eye_tt_025C_1v80.png`, the second runs the tests and the sign-off of every configuration:

```
make lane
make check
```

`make check` is also what CI runs (`.ci/run`, which first installs what the project uses). It runs
pytest, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's
limits in `signoff/lane.limits.toml` (copied unchanged from the locked file). The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
check that failed stands in `signoff/pending`, each with its reason. That list also names every part
of the specification that is not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a file. Leaf blocks are listed in `signoff/lane.toml`, and parents (`tx_ser8`, `tx_lane`, `rx_afe`, `rx_la`, `rx_dline`, `rx_deser`, `rx_lane`) hold only instances. |
| `channel/` | The bench's package model (`chan_section`, `chan_10mm`, `pad_esd`) and its measurement helpers. It is no part of the IP. |
| `benches/` | The lane bench (`lane.py`), the Rin deck (`rin.sp`) and the eye plot. |
| `model/` | The link model, fitted from block runs at each corner (channel responses, lane, bathtub). |
| `measure/` | Measurement code used by the benches (raw files, PRBS7, bit comparison, eye, energy, delay, slicer bits). |
| `rtl/` | The SystemVerilog controller `span_ctrl`, one module a file. |
| `benches/logic/` | cocotb benches of the controller around the link model, and the training entry that the model bench calls. |
| `signoff/` | Configuration, locked limits and the pending list. |
| `tests/` | pytest tests, inputs written here in `tests/cases/`, planted faults in `tests/faults/`. |
| `doc/` | Design review, design notes and plots. |

Python packages come from PyPI (`requirements.txt`): numpy, scipy, scikit-rf, matplotlib and
pytest, installed into `build/venv`.
