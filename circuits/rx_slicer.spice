* rx_slicer: StrongARM comparator with SR output latch and 6-bit offset trim
.subckt rx_slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* clocked tail, as wide as one input side
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The kit draws a device's mismatch from l*w*mult and ignores m, so every
* device with m=N also carries mult=N, or its offset comes out sqrt(N) too large.

* input pair at l = 0.3, because at the minimum length it gave most of the
* offset, xp falls first when inp is above inn
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled NMOS, lighter than the input pair
XM3 op on xp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 on op xn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled PMOS, matched to the NMOS
XM5 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Precharge is sized to bring every node back to vdd within the low phase.
* Smaller devices left a residue that followed the last decision and gave
* about 3 mV of hysteresis.
XM7 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM8 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffers, so the SR latch state never loads op and on unevenly
XB1 sp op vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB2 sp op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3 sn on vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB4 sn on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR SR latch, sp sets q and sn resets it, drives a latch input
XL1 l1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 q qb l1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3 q sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5 l2 sp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL6 qb q l2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL7 qb sp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL8 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sign inverter
XS1 trim5b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2 trim5b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim decode, cp low selects a unit on xp (sign low), cn on xn (sign high)
* Each control is driven by a plain inverter scaled with its bit. A NAND output
* holds cp with one or two pull-ups depending on the sign, so the kick from xp
* and xn got through unevenly and gave 7 mV of offset at code 0.
XDp0A gp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp0B gp0 trim5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp0C gp0 trim0 dp0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp0D dp0 trim5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp0E ep0 gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp0F ep0 gp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp0G cp0 ep0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDp0H cp0 ep0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDp1A gp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp1B gp1 trim5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp1C gp1 trim1 dp1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp1D dp1 trim5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp1E ep1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp1F ep1 gp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp1G cp1 ep1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDp1H cp1 ep1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDp2A gp2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp2B gp2 trim5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp2C gp2 trim2 dp2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp2D dp2 trim5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp2E ep2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp2F ep2 gp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp2G cp2 ep2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDp2H cp2 ep2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDp3A gp3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp3B gp3 trim5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp3C gp3 trim3 dp3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp3D dp3 trim5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp3E ep3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp3F ep3 gp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp3G cp3 ep3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDp3H cp3 ep3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDp4A gp4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp4B gp4 trim5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp4C gp4 trim4 dp4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp4D dp4 trim5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp4E ep4 gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDp4F ep4 gp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp4G cp4 ep4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDp4H cp4 ep4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDn0A gn0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn0B gn0 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn0C gn0 trim0 dn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn0D dn0 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn0E en0 gn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn0F en0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn0G cn0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDn0H cn0 en0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDn1A gn1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn1B gn1 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn1C gn1 trim1 dn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn1D dn1 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn1E en1 gn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn1F en1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn1G cn1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDn1H cn1 en1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDn2A gn2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn2B gn2 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn2C gn2 trim2 dn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn2D dn2 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn2E en2 gn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn2F en2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn2G cn2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDn2H cn2 en2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDn3A gn3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn3B gn3 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn3C gn3 trim3 dn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn3D dn3 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn3E en3 gn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn3F en3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn3G cn3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDn3H cn3 en3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDn4A gn4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn4B gn4 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn4C gn4 trim4 dn4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn4D dn4 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn4E en4 gn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDn4F en4 gn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDn4G cn4 en4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDn4H cn4 en4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fixed load of 22 units, holds the trim step below 4 mV at ff_n40C_1v89 and the full scale above 4 sigma at ss_n40C_1v71
XCp vss xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=22 mult=22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCn vss xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=22 mult=22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Trim units are MOS capacitors with the gate on xp or xn. A low control
* inverts the channel and adds about 0.5 fF a unit, so that side integrates
* slower. A high control leaves the channel off and only the overlap remains.
XTp0 cp0 xp cp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTp1 cp1 xp cp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTp2 cp2 xp cp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTp3 cp3 xp cp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTp4 cp4 xp cp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTn0 cn0 xn cn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTn1 cn1 xn cn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTn2 cn2 xn cn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTn3 cn3 xn cn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTn4 cn4 xn cn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
Cwxp xp vss 0.5f
Cwxn xn vss 0.5f
Cwop op vss 1f
Cwon on vss 1f
Cwq q vss 1f
Cwqb qb vss 1f
.ends rx_slicer
