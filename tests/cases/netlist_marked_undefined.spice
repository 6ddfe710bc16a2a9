* The cells of bench model
* rx_rgc, extracted by the project
* bias_gen
.subckt bias_gen pd nbias pbias vref vdd vss
XMN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends bias_gen
