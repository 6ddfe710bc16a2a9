* rx_sdc2: second converter stage, resistor-loaded pair that restores gain and balance
.subckt rx_sdc2 inp inn outp outn nbias en vdd vss

* loads, same I*R as the LA stages so the output sits at 1.55 V
XRP vdd outn vss sky130_fd_pr__res_high_po_1p41 l=2.4
XRN vdd outp vss sky130_fd_pr__res_high_po_1p41 l=2.4

* input pair, low Vt so the tail keeps its headroom at 1.3 V input common mode
* 9 um sets a gain near 2, nearly linear up to +-0.15 V of input
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail, 24 units of 25 uA behind an enable switch of half their width
XS0 tail en sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT0 sink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=24 mult=24 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
Cwp outp vss 2f
Cwn outn vss 2f
.ends rx_sdc2
