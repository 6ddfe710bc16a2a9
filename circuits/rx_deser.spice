* rx_deser: two 1:8 shift-register deserialisers and the word clock divider
.subckt rx_deser da db clk clkb d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 wclk vdd vss

* divide by 2 and 4 on rising edges
Xdiv2m div2b clkb clk div2m div2mb vdd vss cmos_latch
Xdiv2s div2m clk clkb div2 div2b vdd vss cmos_latch
Xdiv4m div4b div2b div2 div4m div4mb vdd vss cmos_latch
Xdiv4s div4m div2 div2b div4 div4b vdd vss cmos_latch

* Each ripple stage is retimed onto clk before it clocks the next one. A plain
* ripple chain puts the /8 edge about 370 ps after clk rises, too close to the
* falling edge that has to capture it.
Xsync4m div4 clkb clk sync4m sync4mb vdd vss cmos_latch
Xsync4s sync4m clk clkb sync4 sync4b vdd vss cmos_latch
Xdiv8m div8b sync4b sync4 div8m div8mb vdd vss cmos_latch
Xdiv8s div8m sync4 sync4b div8 div8b vdd vss cmos_latch
Xloadm div8 clkb clk loadm loadmb vdd vss cmos_latch
Xloads loadm clk clkb load wclk vdd vss cmos_latch

* da shift register, falling edges of clk
* Slicer A's output holds for a whole clock, so we catch it on the next rising edge
* with a latch open while clk is low. Taken straight into sa1m, a rising da lost the
* race against the falling edge at ss_125C_1v71, because the latch writes a one
* through its weaker n stack.
Xsa0 da clkb clk sa0 sa0b vdd vss cmos_latch
Xsa1m sa0 clk clkb sa1m sa1mb vdd vss cmos_latch
Xsa1s sa1m clkb clk sa1 sa1b vdd vss cmos_latch
Xsa2m sa1 clk clkb sa2m sa2mb vdd vss cmos_latch
Xsa2s sa2m clkb clk sa2 sa2b vdd vss cmos_latch
Xsa3m sa2 clk clkb sa3m sa3mb vdd vss cmos_latch
Xsa3s sa3m clkb clk sa3 sa3b vdd vss cmos_latch
Xsa4m sa3 clk clkb sa4m sa4mb vdd vss cmos_latch
Xsa4s sa4m clkb clk sa4 sa4b vdd vss cmos_latch
Xsa5m sa4 clk clkb sa5m sa5mb vdd vss cmos_latch
Xsa5s sa5m clkb clk sa5 sa5b vdd vss cmos_latch
Xsa6m sa5 clk clkb sa6m sa6mb vdd vss cmos_latch
Xsa6s sa6m clkb clk sa6 sa6b vdd vss cmos_latch
Xsa7m sa6 clk clkb sa7m sa7mb vdd vss cmos_latch
Xsa7s sa7m clkb clk sa7 sa7b vdd vss cmos_latch
Xsa8m sa7 clk clkb sa8m sa8mb vdd vss cmos_latch
Xsa8s sa8m clkb clk sa8 sa8b vdd vss cmos_latch

* db is caught on the rising edge by a latch open while clk is low, so the
* db register can shift on falling edges like the da register and both words
* load on the same edge.
Xsb0 db clkb clk sb0 sb0b vdd vss cmos_latch
Xsb1m sb0 clk clkb sb1m sb1mb vdd vss cmos_latch
Xsb1s sb1m clkb clk sb1 sb1b vdd vss cmos_latch
Xsb2m sb1 clk clkb sb2m sb2mb vdd vss cmos_latch
Xsb2s sb2m clkb clk sb2 sb2b vdd vss cmos_latch
Xsb3m sb2 clk clkb sb3m sb3mb vdd vss cmos_latch
Xsb3s sb3m clkb clk sb3 sb3b vdd vss cmos_latch
Xsb4m sb3 clk clkb sb4m sb4mb vdd vss cmos_latch
Xsb4s sb4m clkb clk sb4 sb4b vdd vss cmos_latch
Xsb5m sb4 clk clkb sb5m sb5mb vdd vss cmos_latch
Xsb5s sb5m clkb clk sb5 sb5b vdd vss cmos_latch
Xsb6m sb5 clk clkb sb6m sb6mb vdd vss cmos_latch
Xsb6s sb6m clkb clk sb6 sb6b vdd vss cmos_latch
Xsb7m sb6 clk clkb sb7m sb7mb vdd vss cmos_latch
Xsb7s sb7m clkb clk sb7 sb7b vdd vss cmos_latch
Xsb8m sb7 clk clkb sb8m sb8mb vdd vss cmos_latch
Xsb8s sb8m clkb clk sb8 sb8b vdd vss cmos_latch

* word register, oldest bits in d0 and d8
Xwa0m sa8 wclk load wa0m wa0mb vdd vss cmos_latch
Xwa0s wa0m load wclk d0 wa0b vdd vss cmos_latch
Xwa1m sa7 wclk load wa1m wa1mb vdd vss cmos_latch
Xwa1s wa1m load wclk d1 wa1b vdd vss cmos_latch
Xwa2m sa6 wclk load wa2m wa2mb vdd vss cmos_latch
Xwa2s wa2m load wclk d2 wa2b vdd vss cmos_latch
Xwa3m sa5 wclk load wa3m wa3mb vdd vss cmos_latch
Xwa3s wa3m load wclk d3 wa3b vdd vss cmos_latch
Xwa4m sa4 wclk load wa4m wa4mb vdd vss cmos_latch
Xwa4s wa4m load wclk d4 wa4b vdd vss cmos_latch
Xwa5m sa3 wclk load wa5m wa5mb vdd vss cmos_latch
Xwa5s wa5m load wclk d5 wa5b vdd vss cmos_latch
Xwa6m sa2 wclk load wa6m wa6mb vdd vss cmos_latch
Xwa6s wa6m load wclk d6 wa6b vdd vss cmos_latch
Xwa7m sa1 wclk load wa7m wa7mb vdd vss cmos_latch
Xwa7s wa7m load wclk d7 wa7b vdd vss cmos_latch
Xwb0m sb8 wclk load wb0m wb0mb vdd vss cmos_latch
Xwb0s wb0m load wclk d8 wb0b vdd vss cmos_latch
Xwb1m sb7 wclk load wb1m wb1mb vdd vss cmos_latch
Xwb1s wb1m load wclk d9 wb1b vdd vss cmos_latch
Xwb2m sb6 wclk load wb2m wb2mb vdd vss cmos_latch
Xwb2s wb2m load wclk d10 wb2b vdd vss cmos_latch
Xwb3m sb5 wclk load wb3m wb3mb vdd vss cmos_latch
Xwb3s wb3m load wclk d11 wb3b vdd vss cmos_latch
Xwb4m sb4 wclk load wb4m wb4mb vdd vss cmos_latch
Xwb4s wb4m load wclk d12 wb4b vdd vss cmos_latch
Xwb5m sb3 wclk load wb5m wb5mb vdd vss cmos_latch
Xwb5s wb5m load wclk d13 wb5b vdd vss cmos_latch
Xwb6m sb2 wclk load wb6m wb6mb vdd vss cmos_latch
Xwb6s wb6m load wclk d14 wb6b vdd vss cmos_latch
Xwb7m sb1 wclk load wb7m wb7mb vdd vss cmos_latch
Xwb7s wb7m load wclk d15 wb7b vdd vss cmos_latch
.ends rx_deser
