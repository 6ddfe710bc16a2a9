* rx_creg: regulated supply vreg for the receive clock path, native NMOS follower
.subckt rx_creg nbias pbias vreg vdd vss

* local mirror, one unit in, one out
* pbias itself is not used, because its own gate drive leaves a copy about 0.35 V of
* saturation at ss_n40C_1v71.
XMB pg nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=20 mult=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* One unit keeps the gate 0.18 V under vdd at ss_n40C_1v71. Three units would push it
* within 0.1 V, this copy would leave saturation and the gate would follow vdd.
XPO gate pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=20 mult=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate reference, two stacks in parallel, the lower one takes the current
* Hot, the pnp under a wide low-threshold diode sets the gate and falls about 2 mV/K.
* Cold, two narrow low-threshold diodes near their zero-temperature point hold it at
* 1.53 V. Together vreg falls about 0.14 V from -40 to 125 C on ss, which holds the
* chain's delay against its own speed-up when hot.
XQ vss vss mid sky130_fd_pr__pnp_05v5_W0p68L0p68 m=2
XN gate gate mid vss sky130_fd_pr__nfet_01v8_lvt w=90 l=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
XC1 gate gate clamp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 clamp clamp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter, 4000 um2, about 34 pF
* The follower's gate-drain overlap (about 1 pF) couples vdd steps onto the gate, and
* this divides them down. More would slow the start-up at ss_n40C_1v71 past 300 ns.
XCF vss gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=40 mult=40 ad=2.9 as=2.9 pd=20.58 ps=20.58

* holds the gate low while bias_gen is powered down
XD gate pbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower
* l=0.9 is the longest length the native model bins and has the least drain feedback.
* m=30 keeps the overlap to vdd near 1 pF, and twice the width would add only 25 mV.
XF vdd gate vreg vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 m=30 mult=30 ad=29 as=29 pd=200.58 ps=200.58

* bleed, one unit
XBL vreg nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling, 10 000 um2 of gate, about 85 pF
XCD vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=100 mult=100 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up boost
* One unit would take microseconds to charge the filter, so a pfet from vdd charges the
* gate until the stacks carry part of their final current. The sense devices copy the hot
* stack's diode at 0.19 of its width and the cold stack's top diode at 0.75, against a
* 0.15 unit pull-up, so the boost stops at 0.8 unit hot and 0.2 unit cold. The cold
* stack is stiffer and the comparator lets the gate run on about 20 ns, hence the early
* cold stop. An overshoot on vreg would only discharge through the bleed.
XS sense gate mid vss sky130_fd_pr__nfet_01v8_lvt w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58
XS2 sense gate clamp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=3 mult=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP sense pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Sense falls only to mid, about 0.9 V at -40 C, so a low-threshold pfet reads it.
XR ready sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK ready nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=2.08 ps=2.08
* keeps the boost off while bias_gen is powered down
XH ready nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 0.3 mA at ss_n40C_1v71, where the gate ramps in 150 ns
XB gate ready vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends rx_creg
