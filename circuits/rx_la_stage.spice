* rx_la_stage: one limiting amplifier stage, resistor loaded, with gain code and calibration off
.subckt rx_la_stage inp inn outp outn g0 g1 en cal nbias vdd vss

* loads, I*R about 0.5 V at nominal so the swing still holds 0.5 V at ss_n40C
XRP vdd outn vss sky130_fd_pr__res_high_po_1p41 l=2.4
XRN vdd outp vss sky130_fd_pr__res_high_po_1p41 l=2.4

* input pair, low Vt for tail headroom at 1.25 V input common mode
* 9 um gives a gain near 2 with about 15 fF of input a side
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail segments, 12 + 6 + 12 units of 25 uA
* series switches at half the mirror width, about 40 mV drop
XS0 tail on sink0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT0 sink0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 tail on0 sink1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1 sink1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 tail on1 sink2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 sink2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* on = en and not cal
* cal only removes the tail and leaves the outputs unshorted, because a short
* would hide this stage's own mismatch from the slicer trim.
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNOP1 non1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNOP2 on cal non1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNON1 on enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNON2 on cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIOP onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XION onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gain bits, tail = (0.5 + 0.25 g0 + 0.5 g1) of nominal
XI0P g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0N g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0P1 n0 onb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN0P2 on0 g0b n0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN0N1 on0 onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0N2 on0 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1P1 n1 onb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN1P2 on1 g1b n1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN1N1 on1 onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1N2 on1 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wake kick dummies, one a segment
* A segment's mirror drain climbs from 0 V when its switch closes and hands charge to
* nbias (see rx_sdc2). Each dummy takes it back as the complement of its segment's
* enable falls, so wake, cal and gain changes leave nbias where it was.
* minimum inverters, they only switch with en, cal and the gain code
XO0P on0b on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO0N on0b on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1P on1b on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO1N on1b on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.21 of each segment's mirror gate area
XK0 onb nbias onb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XK1 on0b nbias on0b vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XK2 on1b nbias on1b vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire estimates
Cwp outp vss 2f
Cwn outn vss 2f
.ends rx_la_stage
