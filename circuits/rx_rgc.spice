* rx_rgc: regulated-cascode line receiver, also the line termination
.subckt rx_rgc in out vref nbias pbias vdd vss

* series part of the termination, four in parallel for about 39 ohm
XRS1 in x vss sky130_fd_pr__res_high_po_5p73 l=1.45
XRS2 in x vss sky130_fd_pr__res_high_po_5p73 l=1.45
XRS3 in x vss sky130_fd_pr__res_high_po_5p73 l=1.45
XRS4 in x vss sky130_fd_pr__res_high_po_5p73 l=1.45

* input device, gm1 about 35 mS at 2.8 mA
* Its bulk is tied to x in its own p-well (deep n-well) to drop the body effect. That buys
* about 30 mV of booster headroom, which is what sets the booster gain.
XM1 drain gate x x sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=28 mult=28 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode, gate on vdd
* It keeps the swing at out off the gate of XM1 (no Miller load on the booster) and gives
* the bleed a low node to feed. It is lvt and wide because it carries 3.8 mA at the
* negative peak at ss 125 C with low poly, where XM1 keeps 180 mV. Its drain junction is
* most of the capacitance on out, so it is no wider than that needs. 120 fingers on 200 ohm
* put the out pole at 1.7 GHz at ss_125C_1v71, against 4.2 GHz now.
XMC out vdd drain vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=72 mult=72 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 2.8 mA input bias
* The far die can send 0.9 mA while this die runs at ss_n40C_1v71, where the bias falls to
* 1.8 mA. 120 units keep 0.89 mA in XM1 at that positive peak.
XMS x nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=120 mult=120 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleed, 1 mA kept out of RD
* A third of the bias, so that XM1 keeps 150 mV at the negative peak on hot low-poly
* dies. More starves the cascode at the positive peak at ss_n40C_1v71, where it keeps
* 0.25 mA, and Rin there climbs past 64 ohm near 1 GHz.
XMB drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drain load, 177 ohm
* It carries up to 3.8 mA at the negative peak, where the drop reaches 0.6 V at ss 125 C
* with low poly. The shortest 2p85 the kit draws is l = 0.51, 13 % too high, so this is a
* 5p73 that gives the same 177 ohm with more of it in the body.
XRD vdd out vss sky130_fd_pr__res_high_po_5p73 l=1.85

* booster pair, 1.7 mA tail
* The tail current and the loads set the booster pole, and the drawn gate net carries about
* 40 fF. With less tail or longer loads the real part of Rin rises past 63.5 ohm near 1 GHz
* at the positive peak on cold dies. The loads are 1.18 kohm rather than 1.29 because the
* larger tail alone drops XM1's headroom to 155 mV at ss 125 C with low poly.
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=96 mult=96 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA gate x tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR side vref tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLA side vss vss sky130_fd_pr__res_high_po_1p41 l=4.0
XRLR gate vss vss sky130_fd_pr__res_high_po_1p41 l=4.0

* local bias decoupling
XCN vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* No wire estimates, because the lane simulates this cell's extraction (make layout).
.ends rx_rgc
