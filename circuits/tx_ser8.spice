* tx_ser8: 8:1 serialiser tree of latch-mux pairs, d0 sent first
.subckt tx_ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b dout doutb vdd vss

* Every edge of ck4 must sit on a rising edge of ck2, and every edge of ck2 on
* a rising edge of ck1. Each stage captures both of its inputs on the falling
* edge of its own clock, half a period after they change, and sends the first
* bit while its clock is low and the second while it is high.

* 250 MHz stage, d0 d4
XL4AF d0 ck4 ck4b s4af s4afb vdd vss cmos_latch
XL4AM d4 ck4 ck4b s4am s4amb vdd vss cmos_latch
XL4AS s4am ck4b ck4 s4as s4asb vdd vss cmos_latch
XM4A s4as s4af ck4 ck4b s4a vdd vss cmos_mux2

* 250 MHz stage, d2 d6
XL4BF d2 ck4 ck4b s4bf s4bfb vdd vss cmos_latch
XL4BM d6 ck4 ck4b s4bm s4bmb vdd vss cmos_latch
XL4BS s4bm ck4b ck4 s4bs s4bsb vdd vss cmos_latch
XM4B s4bs s4bf ck4 ck4b s4b vdd vss cmos_mux2

* 250 MHz stage, d1 d5
XL4CF d1 ck4 ck4b s4cf s4cfb vdd vss cmos_latch
XL4CM d5 ck4 ck4b s4cm s4cmb vdd vss cmos_latch
XL4CS s4cm ck4b ck4 s4cs s4csb vdd vss cmos_latch
XM4C s4cs s4cf ck4 ck4b s4c vdd vss cmos_mux2

* 250 MHz stage, d3 d7
XL4DF d3 ck4 ck4b s4df s4dfb vdd vss cmos_latch
XL4DM d7 ck4 ck4b s4dm s4dmb vdd vss cmos_latch
XL4DS s4dm ck4b ck4 s4ds s4dsb vdd vss cmos_latch
XM4D s4ds s4df ck4 ck4b s4d vdd vss cmos_mux2

* 500 MHz stage, even bits
XL2AF s4a ck2 ck2b s2af s2afb vdd vss cmos_latch
XL2AM s4b ck2 ck2b s2am s2amb vdd vss cmos_latch
XL2AS s2am ck2b ck2 s2as s2asb vdd vss cmos_latch
XM2A s2as s2af ck2 ck2b s2a vdd vss cmos_mux2

* 500 MHz stage, odd bits
XL2BF s4c ck2 ck2b s2bf s2bfb vdd vss cmos_latch
XL2BM s4d ck2 ck2b s2bm s2bmb vdd vss cmos_latch
XL2BS s2bm ck2b ck2 s2bs s2bsb vdd vss cmos_latch
XM2B s2bs s2bf ck2 ck2b s2b vdd vss cmos_mux2

* 1 GHz stage
XL1F s2a ck1 ck1b s1f s1fb vdd vss cmos_latch
XL1M s2b ck1 ck1b s1m s1mb vdd vss cmos_latch
XL1S s1m ck1b ck1 s1s s1sb vdd vss cmos_latch

* doutb comes from the qb outputs through its own mux, so both outputs switch
* on the same ck1 edge
XM1 s1s s1f ck1 ck1b dout vdd vss cmos_mux2
XM1B s1sb s1fb ck1 ck1b doutb vdd vss cmos_mux2
.ends tx_ser8
