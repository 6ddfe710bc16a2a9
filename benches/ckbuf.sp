ckbuf: rx_ckbuf delay, clk against clkb skew and edges, driven by rx_dline's output inverter

* supply
Vsup vdd 0 {vdd}

* 1 GHz clock, 40 ps edges, through two line inverters as rx_dline ends
Vin drive 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
Rin drive drive_r 100
Xinv1 drive_r mid vdd 0 rx_dinv
Xinv2 mid in vdd 0 rx_dinv
Xdut in clk clkb vdd 0 rx_ckbuf

* slicer clock pins, inputs held at the LA output common mode
Vslice_p slp 0 {vdd - 0.24}
Vslice_n sln 0 {vdd - 0.26}
Xslicer_a slp sln clk 0 0 0 0 0 0 qa qa_b vdd 0 rx_slicer
Xslicer_b slp sln clkb 0 0 0 0 0 0 qb qb_b vdd 0 rx_slicer
Cqa qa 0 2f
Cqa_b qa_b 0 2f
Cqb qb 0 2f
Cqb_b qb_b 0 2f

* divider, the first stage of rx_deser
Xdiv2m div2b clkb clk div2m div2mb vdd 0 cmos_latch
Xdiv2s div2m clk clkb div2 div2b vdd 0 cmos_latch
Cdiv2 div2 0 4f
Cdiv2b div2b 0 4f

* clock pins of rx_deser's other 37 latches, gates only
* 18 latches take clk on their clk pin and 19 on clkb.
XGN1 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=19 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGN2 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN3 0 clkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=19 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP3 vdd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP4 vdd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGN4 0 clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates, clock routes to the slicers and rx_deser
Cwclk clk 0 20f
Cwclkb clkb 0 20f

.options method=gear
.save v(vdd) v(in) v(clk) v(clkb)

.control
set num_threads=1
tran 2p 6.3n 0 10p
let half = v(vdd)[0] / 2
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]

* two periods from 4 ns, the divider state alternates between them
meas tran in_up when v(in)=$&half rise=1 from=4n
meas tran in_down when v(in)=$&half fall=1 from=$&in_up
meas tran clk_up1 when v(clk)=$&half rise=1 from=$&in_up
meas tran clk_down1 when v(clk)=$&half fall=1 from=$&clk_up1
meas tran clk_up2 when v(clk)=$&half rise=1 from=$&clk_down1
meas tran clk_down2 when v(clk)=$&half fall=1 from=$&clk_up2
meas tran clkb_down1 when v(clkb)=$&half fall=1 from=$&in_up
meas tran clkb_up1 when v(clkb)=$&half rise=1 from=$&clkb_down1
meas tran clkb_down2 when v(clkb)=$&half fall=1 from=$&clkb_up1
meas tran clkb_up2 when v(clkb)=$&half rise=1 from=$&clkb_down2
meas tran clk_rise_start when v(clk)=$&low rise=1 from=$&in_up
meas tran clk_rise_end when v(clk)=$&high rise=1 from=$&in_up
meas tran clk_fall_start when v(clk)=$&high fall=1 from=$&in_up
meas tran clk_fall_end when v(clk)=$&low fall=1 from=$&in_up

let delay_ps = 1e12 * (clk_up1 - in_up)
let skew_rise_ps = 1e12 * (clk_up1 - clkb_down1)
let skew_fall_ps = 1e12 * (clk_down1 - clkb_up1)
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))
let clk_high_ps = 1e12 * (clk_down1 - clk_up1 + clk_down2 - clk_up2) / 2
let clkb_high_ps = 1e12 * (clkb_down2 - clkb_up1)
let rise_ps = 1e12 * (clk_rise_end - clk_rise_start)
let fall_ps = 1e12 * (clk_fall_end - clk_fall_start)
print delay_ps skew_ps skew_rise_ps skew_fall_ps clk_high_ps clkb_high_ps rise_ps fall_ps
.endc

.end
