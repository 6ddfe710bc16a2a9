* cmos_mux2: transmission-gate 2:1 mux, y = a while sel is high
.subckt cmos_mux2 a b sel selb y vdd vss

* a path
XNA y sel a vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA y selb a vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* b path
XNB y selb b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB y sel b vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate
Cwy y vss 1f
.ends cmos_mux2
