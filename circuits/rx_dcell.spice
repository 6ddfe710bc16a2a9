* rx_dcell: inverting delay line cell with one switched load of eight code steps
.subckt rx_dcell in out selb vdd vss

* three inverters, P/N 3.5 for near-equal rise and fall, two fingers each
* Every inverter's random rise and fall mismatch adds to the slicer clock's duty error, and the
* line holds over a hundred of them. Two fingers cut that error by about 1/sqrt(2), at half the
* supply current that four would take. Loads and select inverters grow by the same factor, so the step holds.
XP1 a in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN1 a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN2 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The third inverter carries no load, so the next cell always sees the same sharp edge.
* Without it a loaded cell slowed its neighbour's input, and a step grew by 14 to 20 %
* when the cells around it were loaded.
XP3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN3 out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Every cell drives its own load gates from a local inverter, so the shared select line sees
* one small gate a cell and all cells switch with the same delay. It is strong because the
* loads kick sel on every clock edge, and a soft sel makes the delay depend on the last pulse.
XPS sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNS sel selb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* The load is an nfet channel with drain and source on the node and its gate on sel.
* Its capacitance shrinks as the threshold rises, which offsets part of the slower
* inverters at the slow corners. The channel is only there below vdd - Vt, so a rising
* node is slowed more than a falling one. Each edge sees one rising and one falling
* loaded node, and a carries 70 % of the load to even out what remains at tt. The
* cell still differs by up to 25 ps between rising and falling input at ss_125C_1v71,
* which the edge flips in rx_dline keep from building up.
XLA a sel a vss sky130_fd_pr__nfet_01v8 w=3.9 l=1 m=2 mult=2 ad=1.131 as=1.131 pd=8.38 ps=8.38
XLB b sel b vss sky130_fd_pr__nfet_01v8 w=1.67 l=1 m=2 mult=2 ad=0.4843 as=0.4843 pd=3.92 ps=3.92

* wire estimates, for the two-finger cell
Cwa a vss 1.5f
Cwb b vss 1.5f
Cwo out vss 2.2f
Cws sel vss 1.5f
.ends rx_dcell
