* four fingers with the mismatch of one
.subckt broken a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends broken
