* rx_rgc_rep: quarter-size rx_rgc with no line, DC reference for rx_sdc1
.subckt rx_rgc_rep in out vref nbias pbias vdd vss

* series resistor, 4x rx_rgc
XRS in x vss sky130_fd_pr__res_high_po_5p73 l=1.0

* input device and cascode, 1/4
XM1 drain gate x x sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC out vdd drain vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 0.25 mA input bias
XMS x nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleed
XMB drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drain load, 4x rx_rgc
XRD vdd out vss sky130_fd_pr__res_high_po_2p85 l=14.2

* booster, 1/4
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA gate x tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR side vref tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLA side vss vss sky130_fd_pr__res_high_po_1p41 l=21.6
XRLR gate vss vss sky130_fd_pr__res_high_po_1p41 l=21.6

* wire estimates
Cwx x vss 1f
Cwo out vss 1f
.ends rx_rgc_rep
