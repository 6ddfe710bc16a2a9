* The cells of bench model
* rx_sdc1, extracted by the project
* rx_sdc1
.subckt rx_sdc1 in ref outp outn nbias vdd vss
XMI outn in tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
Cw0 in vss 1f
.ends rx_sdc1
* cmos_latch
.subckt cmos_latch d clk clkb q qb vdd vss
XN1 q d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends cmos_latch
* rx_rgc, extracted by Magic
* rx_rgc
.subckt rx_rgc in out vref nbias pbias vdd vss
XM1 drain gate x x sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends rx_rgc
* bias_gen
.subckt bias_gen pd nbias pbias vref vdd vss
XMN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends bias_gen
