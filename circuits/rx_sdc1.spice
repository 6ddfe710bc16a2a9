* rx_sdc1: first single-to-differential stage, RGC output against its replica
.subckt rx_sdc1 in ref outp outn nbias vdd vss

* 0.4 mA tail
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, small for a gain near 1.9
XMI outn in tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMR outp ref tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* loads, 2 kohm for a 1.4 V output common mode
XRN vdd outn vss sky130_fd_pr__res_high_po_1p41 l=7.5
XRP vdd outp vss sky130_fd_pr__res_high_po_1p41 l=7.5

* No wire estimates, because the lane simulates this cell's extraction (make layout).
.ends rx_sdc1
