* a block with an ideal voltage-controlled source inside
.subckt broken inp inn out vdd vss
XM1 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Egain out vss inp inn 10
.ends broken
