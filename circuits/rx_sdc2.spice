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

* wake kick dummy
* At wake the mirror drain climbs from 0 V and hands its triode channel and Cgd charge
* to nbias, which sixteen lanes lift by 30 to 40 mV for close to a microsecond. The
* dummy's channel forms at the mirror's own overdrive as enb falls, and it takes the
* same charge back at every corner.
* minimum inverter, it only switches at wake and idle
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.21 of the mirror's gate area
XK0 enb nbias enb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire estimates
Cwp outp vss 2f
Cwn outn vss 2f
.ends rx_sdc2
