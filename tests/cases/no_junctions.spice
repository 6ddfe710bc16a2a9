* a block whose PMOS has no junction areas
.subckt broken in out vdd vss
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends broken
