* rx_dinv: delay line inverter, the size of a rx_dcell stage (two fingers)
.subckt rx_dinv in out vdd vss

XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
Cwo out vss 2.2f
.ends rx_dinv
