* rx_rgc_rep: quarter-size rx_rgc with no line, DC reference for rx_sdc1
.subckt rx_rgc_rep in out vref nbias pbias vdd vss

* series resistor, 4x rx_rgc
XRS in x vss sky130_fd_pr__res_high_po_5p73 l=1.45

* input device and cascode, 1/4
XM1 drain gate x x sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=7 mult=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC out vdd drain vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=18 mult=18 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 0.7 mA input bias
XMS x nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleed
XMB drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drain load, four of rx_rgc's in series
* One resistor four times as long misses 4x, because its heads do not scale with length.
* They are 5p73 at l = 1.85 like rx_rgc's, since the kit draws no 2p85 shorter than 0.51.
XRD1 vdd rd1 vss sky130_fd_pr__res_high_po_5p73 l=1.85
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po_5p73 l=1.85
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po_5p73 l=1.85
XRD4 rd3 out vss sky130_fd_pr__res_high_po_5p73 l=1.85

* booster, 1/4
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA gate x tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR side vref tail tail sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLA side vss vss sky130_fd_pr__res_high_po_1p41 l=19.6
XRLR gate vss vss sky130_fd_pr__res_high_po_1p41 l=19.6

* No wire estimates, because the lane simulates this cell's extraction (make layout).
.ends rx_rgc_rep
