* rx_dfine: inverting delay line cell with loads of a half, one, two and four code steps
.subckt rx_dfine in out selb0 selb1 selb2 selb3 vdd vss

* three inverters as in rx_dcell, the last one unloaded
XP1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN1 a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN2 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN3 out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local select inverters, the rx_dcell size so the fine bits switch with the coarse ones
XPS0 sel0 selb0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNS0 sel0 selb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPS1 sel1 selb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNS1 sel1 selb1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPS2 sel2 selb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNS2 sel2 selb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPS3 sel3 selb3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNS3 sel3 selb3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* channel loads as in rx_dcell, a half, a quarter, an eighth and a sixteenth of its areas
* bits 0 to 2 are below the kit's least width on b, so they keep w = 0.42 and take their area
* in length; all fine areas are trimmed so each bit is worth its weight in coarse steps at tt
XLA3 a sel3 a vss sky130_fd_pr__nfet_01v8 w=1.91 l=1 m=2 mult=2 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
XLB3 b sel3 b vss sky130_fd_pr__nfet_01v8 w=0.82 l=1 m=2 mult=2 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XLA2 a sel2 a vss sky130_fd_pr__nfet_01v8 w=0.92 l=1 m=2 mult=2 ad=0.2668 as=0.2668 pd=2.42 ps=2.42
XLB2 b sel2 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.93 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLA1 a sel1 a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.02 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLB1 b sel1 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.44 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLA0 a sel0 a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLB0 b sel0 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.237 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates, for the two-finger cell
Cwa a vss 1.5f
Cwb b vss 1.5f
Cwo out vss 2.2f
Cws0 sel0 vss 0.7f
Cws1 sel1 vss 0.7f
Cws2 sel2 vss 0.7f
Cws3 sel3 vss 0.7f
.ends rx_dfine
