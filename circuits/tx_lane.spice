* tx_lane: die A of one lane, data and forwarded clock on their own supplies
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b fck fckb tx_en clk_en
+ pad_data pad_clk vdd_data vdd_clk vss

* bias
Xbias vss nbias pbias vref vdd_data vss bias_gen

* data
Xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck1b ck2 ck2b ck4 ck4b dout doutb vdd_data vss tx_ser8
Xdriver dout doutb tx_en nbias pbias pad_data vdd_data vss tx_drv

* The forwarded clock has its own enable and stays on in idle, so the receive clocks keep
* running and rx_c2c never parks at its trip point.
Xclock_driver fck fckb clk_en nbias pbias pad_clk vdd_clk vss tx_drv
.ends tx_lane
