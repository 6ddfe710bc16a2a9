* rx_c2c: CML to CMOS converter for the forwarded clock
.subckt rx_c2c inp inn out outb vdd vss

* input coupling, about 106 fF against 12 fF of gate
XCP inp gp sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XCN inn gn sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* Each first stage is biased at its own trip point by a 123 kohm feedback resistor,
* so the clock is sliced near its own mean whatever the LA common mode and the stage
* offset.
XP1P ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN1P ap gp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFP ap gp vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XP1N an gn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN1N an gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFN an gn vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* second stage, same P/N ratio so the trip point matches the first
* Every stage is two fingers, with twice the coupling and half the feedback resistor, so the
* waveforms and the coupling's time constant are as at one finger and the random threshold
* difference between the first and second stages falls by the square root of two.
XP2P bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN2P bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2N bn an vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN2N bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pair, weak, pulls bp and bn into opposite phase
XPKP bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=2 mult=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNKP bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPKN bp bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 m=2 mult=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNKN bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage, drives rx_dline's first inverter and retiming clock (about 50 fF)
XP3P outb bp vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=2 mult=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XN3P outb bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3N out bn vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=2 mult=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XN3N out bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
Cwgp gp vss 1f
Cwgn gn vss 1f
Cwo out vss 2f
Cwob outb vss 2f
.ends rx_c2c
