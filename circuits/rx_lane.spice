* rx_lane: die B of one lane, data and forwarded clock on their own supplies
.subckt rx_lane pad_data pad_clk dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 load
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ g0 g1 rx_en cal d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 wclk vdd_data vdd_clk vss
Xcore pad_data pad_clk dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 load
+ trima0 trima1 trima2 trima3 trima4 trima5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5
+ g0 g1 rx_en cal qa qb clk clkb vdd_data vdd_clk vss rx_core
Xdeser qa qb clk clkb d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 wclk vdd_data vss rx_deser
.ends rx_lane
