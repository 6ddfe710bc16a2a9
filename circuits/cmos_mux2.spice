* cmos_mux2: transmission-gate 2:1 mux, y = a while sel is high
.subckt cmos_mux2 a b sel selb y vdd vss

* a path
XNA y sel a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA y selb a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* b path
XNB y selb b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB y sel b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimate
Cwy y vss 1f
.ends cmos_mux2
