* rx_dcell: delay line buffer with binary switched MIM loads
.subckt rx_dcell in out fine0 fine1 fine2 fine3 range vdd vss

* inverters, P/N 3.5 so a loaded stage has equal rise and fall delay at tt
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Every weight is split equally between mid and out. Each edge then sees one rising
* and one falling loaded node, so the load adds no duty-cycle error.
* The switch sits at the bottom plate, near vss, so it conducts equally on both edges.

* mid bank, weights 1 2 4 1, unit 4.7 fF (about 12 ps at tt)
XCM0 mid aM0 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 m=1
XSM0 aM0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XCM1 mid aM1 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 m=2
XSM1 aM1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XCM2 mid aM2 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 m=4
XSM2 aM2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XCM3 mid aM3 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 m=1
XSM3 aM3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* mid bank, range half
* This unit is 6.1 fF because it charges through two switches in series, and
* the range step then comes out at twice the normal one.
XDM0 mid bM0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
XRM0 bM0 range sM0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XTM0 sM0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDM1 mid bM1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=2
XRM1 bM1 range sM1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XTM1 sM1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XDM2 mid bM2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=4
XRM2 bM2 range sM2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XTM2 sM2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XDM3 mid bM3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
XRM3 bM3 range sM3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XTM3 sM3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* out bank, weights 1 2 4 1
XCO0 out aO0 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 m=1
XSO0 aO0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XCO1 out aO1 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 m=2
XSO1 aO1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XCO2 out aO2 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 m=4
XSO2 aO2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XCO3 out aO3 sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 m=1
XSO3 aO3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* out bank, range half
XDO0 out bO0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
XRO0 bO0 range sO0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XTO0 sO0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XDO1 out bO1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=2
XRO1 bO1 range sO1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XTO1 sO1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XDO2 out bO2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=4
XRO2 bO2 range sO2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XTO2 sO2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XDO3 out bO3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=1
XRO3 bO3 range sO3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XTO3 sO3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* wire estimates
Cwm mid vss 1f
Cwo out vss 1.5f
.ends rx_dcell
