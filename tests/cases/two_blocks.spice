* two blocks in one file
.subckt broken in out vdd vss
Xfirst in out vdd vss other
.ends broken
.subckt other in out vdd vss
XN1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends other
