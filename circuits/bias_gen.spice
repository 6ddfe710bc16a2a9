* bias_gen: constant-gm current reference with start-up, nbias/pbias unit gates and vref
.subckt bias_gen pd nbias pbias vref vdd vss

* beta-multiplier core, 25 uA a branch
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 pbias nbias ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets the unit current, gm of XMN1 is about 2(1-1/sqrt(4))/RS
XRS ns vss vss sky130_fd_pr__res_high_po_1p41 l=15.6

* start-up
* XMS1 is long and weak so that XMS2 pulls st low once the core runs.
XMS1 st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 st nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 pbias st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
XMI1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vref divider, about 0.28 of vdd
* A divider rather than a bias current into poly holds vref near 0.5 V at every corner. A
* vref moving as 1/(mu R) would reach 0.64 V at ss_125C_1v71 and squeeze the RGC booster tail.
XMD3 vt pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT vt vref vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRB vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=15.5
XCV vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
Cwn nbias vss 3f
Cwp pbias vss 3f
.ends bias_gen
