* rx_dclk: clock pair for the code retiming latches
.subckt rx_dclk in ck ckb vdd vss

* small first stage to keep the load on the line output low
XP1 ckb in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN1 ckb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drives the flops' twelve latch clock pins and the strobe gate, about 30 fF
XP2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
Cwck ck vss 3f
Cwckb ckb vss 3f
.ends rx_dclk
