* rx_dcoarse: coarse delay cell, eight units of switched MIM load on one select
.subckt rx_dcoarse in out sel range vdd vss

* inverters, P/N 3.5 so a loaded stage has equal rise and fall delay at tt
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The load is rx_dcell's with all four fine bits on one select, each bank merged
* into one capacitor and one switch, so a coarse cell equals eight fine units.

* mid bank, 8 units of 4.7 fF, switch at the bottom plate
XCM mid aM sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 m=8
XSM aM sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8

* mid bank, range half, 6.1 fF units through two switches in series
XDM mid bM sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XRM bM range sM vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XTM sM sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8

* out bank, 8 units
XCO out aO sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 m=8
XSO aO sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8

* out bank, range half
XDO out bO sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=8
XRO bO range sO vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XTO sO sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8

* wire estimates
Cwm mid vss 1f
Cwo out vss 1.5f
.ends rx_dcoarse
