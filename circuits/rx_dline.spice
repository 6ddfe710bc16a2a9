* rx_dline: trained clock delay, 15 coarse cells and one fine cell
.subckt rx_dline in out dly0 dly1 dly2 dly3 dly4 dly5 dly6 range vdd vss

* retiming clock from the line input, which always runs
XCK in ck ckb vdd vss rx_dclk

* code and range flops, updated just after the falling edge of in
XMq0 dly0 ck ckb mq0 mq0b vdd vss cmos_latch
XSq0 mq0 ckb ck q0 q0b vdd vss cmos_latch
XMq1 dly1 ck ckb mq1 mq1b vdd vss cmos_latch
XSq1 mq1 ckb ck q1 q1b vdd vss cmos_latch
XMq2 dly2 ck ckb mq2 mq2b vdd vss cmos_latch
XSq2 mq2 ckb ck q2 q2b vdd vss cmos_latch
XMq3 dly3 ck ckb mq3 mq3b vdd vss cmos_latch
XSq3 mq3 ckb ck q3 q3b vdd vss cmos_latch
XMq4 dly4 ck ckb mq4 mq4b vdd vss cmos_latch
XSq4 mq4 ckb ck q4 q4b vdd vss cmos_latch
XMq5 dly5 ck ckb mq5 mq5b vdd vss cmos_latch
XSq5 mq5 ckb ck q5 q5b vdd vss cmos_latch
XMq6 dly6 ck ckb mq6 mq6b vdd vss cmos_latch
XSq6 mq6 ckb ck q6 q6b vdd vss cmos_latch
XMqr range ck ckb mqr mqrb vdd vss cmos_latch
XSqr mqr ckb ck qr qrb vdd vss cmos_latch

* coarse thermometer and range ramp
XDEC q3 q4 q5 q6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vdd vss rx_dtherm
XRMP qr rg vdd vss rx_dramp

* first half, even coarse cells
XC0 in e1 t0 rg vdd vss rx_dcoarse
XC2 e1 e2 t2 rg vdd vss rx_dcoarse
XC4 e2 e3 t4 rg vdd vss rx_dcoarse
XC6 e3 e4 t6 rg vdd vss rx_dcoarse
XC8 e4 e5 t8 rg vdd vss rx_dcoarse
XC10 e5 e6 t10 rg vdd vss rx_dcoarse
XC12 e6 e7 t12 rg vdd vss rx_dcoarse
XC14 e7 e8 t14 rg vdd vss rx_dcoarse

* Inverting between the halves turns the duty-cycle error of the first half
* into an equal and opposite error for the second. Odd cells fill in turn
* with even ones, so the halves stay within one cell of each other.
XI1 e8 o0 vdd vss rx_dinv

* second half, odd coarse cells and the fine cell
* fine3 is tied low in the fine cell, so a full coarse cell is one unit more than
* fine code 7 and the coarse boundary steps by one unit like any other code.
XC1 o0 o1 t1 rg vdd vss rx_dcoarse
XC3 o1 o2 t3 rg vdd vss rx_dcoarse
XC5 o2 o3 t5 rg vdd vss rx_dcoarse
XC7 o3 o4 t7 rg vdd vss rx_dcoarse
XC9 o4 o5 t9 rg vdd vss rx_dcoarse
XC11 o5 o6 t11 rg vdd vss rx_dcoarse
XC13 o6 o7 t13 rg vdd vss rx_dcoarse
XF o7 f1 q0 q1 q2 vss rg vdd vss rx_dcell
XI2 f1 out vdd vss rx_dinv
.ends rx_dline
