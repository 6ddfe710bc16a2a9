* rx_dline: trained clock delay, two equal halves of 15 switched cells and a fine cell
.subckt rx_dline in out dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 load vdd vss

* retiming clock from the line input, which always runs
XCK in ck ckb vdd vss rx_dclk

* load synchroniser, three rising-edge flops
XS1m load ckb ck s1m s1mb vdd vss cmos_latch
XS1s s1m ck ckb s1 s1b vdd vss cmos_latch
XS2m s1 ckb ck s2m s2mb vdd vss cmos_latch
XS2s s2m ck ckb s2 s2b vdd vss cmos_latch
XS3m s2 ckb ck s3m s3mb vdd vss cmos_latch
XS3s s3m ck ckb s3 s3b vdd vss cmos_latch

* The code latches are open for the low phase after the synchronised load rises, so
* every bit is taken on the same edge and the cells switch while the input is low.
XST s2 s3b ckb take takeb vdd vss rx_dstrobe
XL0 dly0 take takeb q0 qb0 vdd vss cmos_latch
XL1 dly1 take takeb q1 qb1 vdd vss cmos_latch
XL2 dly2 take takeb q2 qb2 vdd vss cmos_latch
XL3 dly3 take takeb q3 qb3 vdd vss cmos_latch
XL4 dly4 take takeb q4 qb4 vdd vss cmos_latch
XL5 dly5 take takeb q5 qb5 vdd vss cmos_latch
XL6 dly6 take takeb q6 qb6 vdd vss cmos_latch
XL7 dly7 take takeb q7 qb7 vdd vss cmos_latch

* Each half carries half of every bit and inverts as a whole, so every cell of the second
* half sees the opposite edge of its twin in the first half. Whatever a code does to the
* rise delay of one half it does to the fall delay of the other, and the line's rise and
* fall delays stay equal at every code.

* Within a half, cell k carries bit 7 - (trailing zeros of k), so bit 7 cells alternate
* with the others and a carry moves load between near neighbours. Every cell inverts, so
* this order alone would give all bit 7 cells the same edge and add up their own rise and
* fall mismatch (25 ps a cell at ss_125C_1v71) until the clock pulses collapse. The extra
* inverters after cells 2, 8 and 12 flip the edge so that no bit gathers more than two
* cells' worth of mismatch anywhere along the line.

* The halves stay twins only if their ends are alike, so the line is entered and left through
* two plain inverters. Without them the last fine cell drove rx_ckbuf and the first coarse
* cell was driven by rx_c2c, and the rise and fall steps parted by up to 8 ps at ss_n40C_1v71.
XB1 in b1 vdd vss rx_dinv
XB2 b1 b2 vdd vss rx_dinv

* first half
XC1 b2 n1 qb7 vdd vss rx_dcell
XC2 n1 n2 qb6 vdd vss rx_dcell
XI2 n2 x2 vdd vss rx_dinv
XC3 x2 n3 qb7 vdd vss rx_dcell
XC4 n3 n4 qb5 vdd vss rx_dcell
XC5 n4 n5 qb7 vdd vss rx_dcell
XC6 n5 n6 qb6 vdd vss rx_dcell
XC7 n6 n7 qb7 vdd vss rx_dcell
XC8 n7 n8 qb4 vdd vss rx_dcell
XI8 n8 x8 vdd vss rx_dinv
XC9 x8 n9 qb7 vdd vss rx_dcell
XC10 n9 n10 qb6 vdd vss rx_dcell
XC11 n10 n11 qb7 vdd vss rx_dcell
XC12 n11 n12 qb5 vdd vss rx_dcell
XI12 n12 x12 vdd vss rx_dinv
XC13 x12 n13 qb7 vdd vss rx_dcell
XC14 n13 n14 qb6 vdd vss rx_dcell
XC15 n14 n15 qb7 vdd vss rx_dcell
XF1 n15 f1 qb0 qb1 qb2 qb3 vdd vss rx_dfine

* second half
XC17 f1 n17 qb7 vdd vss rx_dcell
XC18 n17 n18 qb6 vdd vss rx_dcell
XI18 n18 x18 vdd vss rx_dinv
XC19 x18 n19 qb7 vdd vss rx_dcell
XC20 n19 n20 qb5 vdd vss rx_dcell
XC21 n20 n21 qb7 vdd vss rx_dcell
XC22 n21 n22 qb6 vdd vss rx_dcell
XC23 n22 n23 qb7 vdd vss rx_dcell
XC24 n23 n24 qb4 vdd vss rx_dcell
XI24 n24 x24 vdd vss rx_dinv
XC25 x24 n25 qb7 vdd vss rx_dcell
XC26 n25 n26 qb6 vdd vss rx_dcell
XC27 n26 n27 qb7 vdd vss rx_dcell
XC28 n27 n28 qb5 vdd vss rx_dcell
XI28 n28 x28 vdd vss rx_dinv
XC29 x28 n29 qb7 vdd vss rx_dcell
XC30 n29 n30 qb6 vdd vss rx_dcell
XC31 n30 n31 qb7 vdd vss rx_dcell
XF2 n31 f2 qb0 qb1 qb2 qb3 vdd vss rx_dfine

* output buffer
XO1 f2 o1 vdd vss rx_dinv
XO2 o1 out vdd vss rx_dinv
.ends rx_dline
