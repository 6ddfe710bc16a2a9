* rx_dline whose cells do not join up from in to out
.subckt rx_dline in out dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 load vdd vss
XCK in ck ckb vdd vss rx_dclk
XC1 in n1 qb7 vdd vss rx_dcell
XI2 n5 out vdd vss rx_dinv
.ends rx_dline
