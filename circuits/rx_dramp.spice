* rx_dramp: ramp for the range switches
.subckt rx_dramp in out vdd vss

* The range bit reaches the cells through an RC of about 15 ns (with the switch gates),
* because switching every cell load at once squeezes the clock pulses in flight.
* Hazard: while the ramp is between about 0.75 and 1.1 V, the half-on range switches
* stop a 1 GHz clock at high codes for several ns. The line input should be held low
* while range changes.
XR1 in out vss sky130_fd_pr__res_xhigh_po_0p35 l=8
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends rx_dramp
