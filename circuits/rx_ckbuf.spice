* rx_ckbuf: slicer and divider clock drivers, clk and clkb
.subckt rx_ckbuf in clk clkb vdd vss

* phase split, the always-on pass gate matches the delay of the inverter
* The pass gate (P 1.2, N 0.42) and the pull-up of b1 (P 3) are small because at P 2 / N 1
* and P 3.5 clkb stayed high 18 ps longer than clk stayed low at ss_125C_1v71. The pass gate's
* rise and fall move apart with temperature, so the balance holds only within about 10 ps over
* the slow corners.
XP0 a0 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XN0 a0 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG b0 vss in vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XNG b0 vdd in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage
XPA1 a1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNA1 a1 a0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 b1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNB1 b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak cross-coupled pair on the first stage
XPK1A b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNK1A b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPK1B a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XNK1B a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, fanout about 3
XPA2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 ad=2.5375 as=2.5375 pd=18.08 ps=18.08
XNA2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPB2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.75 l=0.15 ad=2.5375 as=2.5375 pd=18.08 ps=18.08
XNB2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cross-coupled pair on the second stage
XPK2A b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNK2A b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPK2B a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XNK2B a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers for about 80 fF each (slicer, divider latches, wire)
XPA3 clk a2 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XNA3 clk a2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPB3 clkb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
XNB3 clkb b2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire estimates
Cwa0 a0 vss 1f
Cwb0 b0 vss 1f
Cwclk clk vss 3f
Cwclkb clkb vss 3f
.ends rx_ckbuf
