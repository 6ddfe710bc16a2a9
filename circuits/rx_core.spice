* rx_core: die B of one lane up to the slicer outputs and clocks
.subckt rx_core pad_data pad_clk dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 load
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ g0 g1 rx_en cal qa qb clk clkb vdd_data vdd_clk vss

* bias
Xbias vss nbias pbias vref vdd_data vss bias_gen

* data path
Xafe pad_data s1p s1n vref nbias pbias vdd_data vss rx_afe
Xsdc2 s1p s1n s2p s2n nbias rx_en vdd_data vss rx_sdc2
Xla s2p s2n lap lan g0 g1 rx_en cal nbias vdd_data vss rx_la
Xslicer_a lap lan clk trima0 trima1 trima2 trima3 trima4 trima5 qa qa_b vdd_data vss rx_slicer
Xslicer_b lap lan clkb trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 qb qb_b vdd_data vss rx_slicer

* forwarded clock path, always on at the nominal gain code
Xclock_afe pad_clk c1p c1n vref nbias pbias vdd_clk vss rx_afe
Xclock_sdc2 c1p c1n c2p c2n nbias vdd_clk vdd_clk vss rx_sdc2
Xclock_coupling c2p c2n c3p c3n vdd_clk vss rx_acc
Xclock_la1 c3p c3n c4p c4n vss vdd_clk vdd_clk vss nbias vdd_clk vss rx_la_stage
Xclock_la2 c4p c4n c5p c5n vss vdd_clk vdd_clk vss nbias vdd_clk vss rx_la_stage
Xclock_c2c c5p c5n ck ck_b vdd_clk vss rx_c2c
Xdelay ck ckd dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 load vdd_clk vss rx_dline
Xclock_buffer ckd clk clkb vdd_clk vss rx_ckbuf
.ends rx_core
