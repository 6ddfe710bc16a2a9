* rx_rgc: regulated-cascode line receiver, also the line termination
.subckt rx_rgc in out vref nbias pbias vdd vss

* series part of the termination, four in parallel for about 37 ohm
XRS1 in x vss sky130_fd_pr__res_high_po_5p73 l=1.3
XRS2 in x vss sky130_fd_pr__res_high_po_5p73 l=1.3
XRS3 in x vss sky130_fd_pr__res_high_po_5p73 l=1.3
XRS4 in x vss sky130_fd_pr__res_high_po_5p73 l=1.3

* input device, gm1 about 26 mS at 1.9 mA
* Its bulk is tied to x in its own p-well (deep n-well) to drop the body effect. That buys
* about 30 mV of booster headroom, which is what sets the booster gain.
XM1 drain gate x x sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode, gate on vdd
* It keeps the swing at out off the gate of XM1 (no Miller load on the booster) and gives
* the bleed a low node to feed. It is lvt and wide so that its Vgs at 2.4 mA still leaves
* 185 mV of saturation margin on XM1 at the negative peak at ss_125C_1v71.
XMC out vdd drain vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=40 mult=40 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 1.9 mA input bias
* The far die can send 0.65 mA while this die runs at ss_n40C_1v71, where the bias falls to
* 0.63 of typical. 80 units keep 0.55 mA in XM1 at that positive peak.
XMS x nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=80 mult=80 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleed, 0.2 mA kept out of RD
* Small on purpose, because whatever it takes is lost to the cascode at the positive peak.
XMB drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drain load, 250 ohm
* It carries up to 2.4 mA at the negative peak, where the drop reaches 0.69 V at ss_125C_1v71.
XRD vdd out vss sky130_fd_pr__res_high_po_2p85 l=0.9

* booster pair, 1.4 mA tail
* The tail current sets the booster pole. A smaller tail lets the real part of Rin rise
* past 65 ohm near 1 GHz at ss_n40C_1v71 and the positive peak.
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=80 mult=80 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA gate x tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR side vref tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLA side vss vss sky130_fd_pr__res_high_po_1p41 l=4.5
XRLR gate vss vss sky130_fd_pr__res_high_po_1p41 l=4.5

* local bias decoupling
XCN vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
Cwx x vss 3f
Cwg gate vss 1f
Cwd drain vss 2f
Cwo out vss 2f
.ends rx_rgc
