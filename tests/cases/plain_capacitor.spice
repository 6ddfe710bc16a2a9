* a block with a design capacitor that is not the kit's
.subckt broken in out vdd vss
XN1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cload out vss 100f
.ends broken
