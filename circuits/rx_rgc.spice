* rx_rgc: regulated-cascode line receiver, also the line termination
.subckt rx_rgc in out vref nbias pbias vdd vss

* series part of the termination, four in parallel for about 32 ohm
XRS1 in x vss sky130_fd_pr__res_high_po_5p73 l=1.0
XRS2 in x vss sky130_fd_pr__res_high_po_5p73 l=1.0
XRS3 in x vss sky130_fd_pr__res_high_po_5p73 l=1.0
XRS4 in x vss sky130_fd_pr__res_high_po_5p73 l=1.0

* input device, gm1 about 16 mS at 1 mA
* Its bulk is tied to x in its own p-well (deep n-well) to drop the body effect. That buys
* about 30 mV of booster headroom, which is what sets the booster gain.
XM1 drain gate x x sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode, gate on vdd
* It keeps the swing at out off the gate of XM1 (no Miller load on the booster) and gives
* the bleed a low node to feed. It is lvt so that the drain of XM1 sits high enough for
* 150 mV of saturation margin at -0.5 mA and ss_125C_1v71.
XMC out vdd drain vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 1 mA input bias
XMS x nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleed, 0.3 mA kept out of RD
* It must stay below the 0.5 mA that XM1 keeps at the positive signal peak.
XMB drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drain load, 440 ohm
XRD vdd out vss sky130_fd_pr__res_high_po_2p85 l=2.6

* booster pair, 2 mA tail
* The tail current sets the booster pole. Less than about 2 mA lets the real part of Rin
* rise past 65 ohm near 1 GHz at ss_125C_1v71.
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=80 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA gate x tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR side vref tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLA side vss vss sky130_fd_pr__res_high_po_1p41 l=4.5
XRLR gate vss vss sky130_fd_pr__res_high_po_1p41 l=4.5

* local bias decoupling
XCN vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
Cwx x vss 3f
Cwg gate vss 1f
Cwd drain vss 1f
Cwo out vss 2f
.ends rx_rgc
