* rx_dinv: delay line inverter, same input as a rx_dcell stage
.subckt rx_dinv in out vdd vss

* sized as the rx_dcell inverters so the stage before it sees a normal load
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XN1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate
Cwo out vss 1.5f
.ends rx_dinv
