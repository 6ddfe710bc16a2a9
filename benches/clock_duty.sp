clock_duty: high-time error of the slicer clocks, forwarded clock from the pad through rx_ckbuf

.include $ROOT/circuits/rx_afe.spice
.include $ROOT/circuits/rx_dline.spice
.include $ROOT/channel/chan_section.spice
.include $ROOT/channel/chan_10mm.spice
.include $ROOT/channel/pad_esd.spice

* Die A's driver gives 0.363 mA at ss_n40C_1v71 and more elsewhere. We feed that
* weakest current at every corner, because a smaller swing turns the same offset
* into more time.
.param iclk=0.36m

* supplies
Vsup vdd 0 {vdd}
Vterm vterm 0 0.5

* forwarded clock, 1 GHz, 40 ps edges, 10 kohm source resistance
* The operating point is taken at zero current, the clock's mean, and the first high segment
* is a quarter period long, so the running mean stays at zero. A full first half-cycle kicks
* rx_acc and the input coupling of rx_c2c, and the duty cycle then drifts for over 20 ns.
* The drive is a voltage behind 10 kohm because ngspice repeats a PWL only in a voltage source.
Vclk drive vterm pwl(0 0 20p {10k*iclk} 230p {10k*iclk} 270p {-10k*iclk} 730p {-10k*iclk}
+ 770p {10k*iclk} 1230p {10k*iclk} 1270p {-10k*iclk}) r=270p
Rsrc drive src 10k

* package, clock trace with quiet neighbours
Xpad_tx src vdd 0 pad_esd
Xchannel src pad quiet1_near quiet1_far quiet2_near quiet2_far 0 chan_10mm
Rquiet1_near quiet1_near vterm 50
Rquiet1_far quiet1_far vterm 50
Rquiet2_near quiet2_near vterm 50
Rquiet2_far quiet2_far vterm 50
Xpad_rx pad vdd 0 pad_esd

* bias
Xbias 0 nbias pbias vref vdd 0 bias_gen

* clock path as in rx_lane, gain code 10
Xafe pad c1p c1n vref nbias pbias vdd 0 rx_afe
Xsdc2 c1p c1n c2p c2n nbias vdd vdd 0 rx_sdc2
Xacc c2p c2n c3p c3n vdd 0 rx_acc
Xla1 c3p c3n c4p c4n 0 vdd vdd 0 nbias vdd 0 rx_la_stage
Xla2 c4p c4n c5p c5n 0 vdd vdd 0 nbias vdd 0 rx_la_stage
Xc2c c5p c5n ck ck_b vdd 0 rx_c2c
Xdelay ck ckd dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 load vdd 0 rx_dline
Xckbuf ckd clk clkb vdd 0 rx_ckbuf

* delay code 64, the middle of the full-rate codes, each bit through its 1 kohm source
* The code latches start from code 64 by .ic, because from an undefined state the line
* needs about 5 ns after the load strobe before its delay is steady. The strobe is still
* given once the clock runs, as the lane does.
Vcode_low code_low 0 0
Vcode_high code_high 0 {vdd}
Vload load_drive 0 pwl(0 0 1.5n 0 1.54n {vdd} 5.5n {vdd} 5.54n 0)
.ic v(xdelay.q0)=0 v(xdelay.q1)=0 v(xdelay.q2)=0 v(xdelay.q3)=0 v(xdelay.q4)=0 v(xdelay.q5)=0 v(xdelay.q6)={vdd} v(xdelay.q7)=0
Rdly0 code_low dly0 1k
Rdly1 code_low dly1 1k
Rdly2 code_low dly2 1k
Rdly3 code_low dly3 1k
Rdly4 code_low dly4 1k
Rdly5 code_low dly5 1k
Rdly6 code_high dly6 1k
Rdly7 code_low dly7 1k
Rload load_drive load 1k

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

* KLU, with gmin stepping for the operating point, because its first direct iteration
* overflows a poly resistor in rx_c2c
* Trap at a 20 ps step stays within 2.7 ps of gear at 5 ps on the high times, where gear at
* 10 ps was up to 4.7 ps off, and it takes a fifth less CPU. The error is made edge by edge
* in the hundred-odd stages of rx_dline.
.options method=trap klu noopiter
.save v(vdd) v(clk) v(clkb) v(ck) v(ckd)

.control
set num_threads=1
tran 2p 20.8n 0 20p
let half = v(vdd)[0] / 2

* four periods from 16 ns
* rx_acc and rx_c2c are within about 1 ps of settled by 8 ns, and rx_dline passes that on
* up to about 7 ns later at ss_n40C_1v71.
meas tran clk_up1 when v(clk)=$&half rise=1 from=16n
meas tran clk_up2 when v(clk)=$&half rise=2 from=16n
meas tran clk_up3 when v(clk)=$&half rise=3 from=16n
meas tran clk_up4 when v(clk)=$&half rise=4 from=16n
meas tran clk_down1 when v(clk)=$&half fall=1 from=$&clk_up1
meas tran clk_down2 when v(clk)=$&half fall=1 from=$&clk_up2
meas tran clk_down3 when v(clk)=$&half fall=1 from=$&clk_up3
meas tran clk_down4 when v(clk)=$&half fall=1 from=$&clk_up4
meas tran clkb_up1 when v(clkb)=$&half rise=1 from=16n
meas tran clkb_up2 when v(clkb)=$&half rise=2 from=16n
meas tran clkb_up3 when v(clkb)=$&half rise=3 from=16n
meas tran clkb_up4 when v(clkb)=$&half rise=4 from=16n
meas tran clkb_down1 when v(clkb)=$&half fall=1 from=$&clkb_up1
meas tran clkb_down2 when v(clkb)=$&half fall=1 from=$&clkb_up2
meas tran clkb_down3 when v(clkb)=$&half fall=1 from=$&clkb_up3
meas tran clkb_down4 when v(clkb)=$&half fall=1 from=$&clkb_up4

* the same at rx_c2c and rx_dline outputs, to show where the error comes from
meas tran ck_up1 when v(ck)=$&half rise=1 from=16n
meas tran ck_up2 when v(ck)=$&half rise=2 from=16n
meas tran ck_up3 when v(ck)=$&half rise=3 from=16n
meas tran ck_up4 when v(ck)=$&half rise=4 from=16n
meas tran ck_down1 when v(ck)=$&half fall=1 from=$&ck_up1
meas tran ck_down2 when v(ck)=$&half fall=1 from=$&ck_up2
meas tran ck_down3 when v(ck)=$&half fall=1 from=$&ck_up3
meas tran ck_down4 when v(ck)=$&half fall=1 from=$&ck_up4
meas tran ckd_up1 when v(ckd)=$&half rise=1 from=16n
meas tran ckd_up2 when v(ckd)=$&half rise=2 from=16n
meas tran ckd_up3 when v(ckd)=$&half rise=3 from=16n
meas tran ckd_up4 when v(ckd)=$&half rise=4 from=16n
meas tran ckd_down1 when v(ckd)=$&half fall=1 from=$&ckd_up1
meas tran ckd_down2 when v(ckd)=$&half fall=1 from=$&ckd_up2
meas tran ckd_down3 when v(ckd)=$&half fall=1 from=$&ckd_up3
meas tran ckd_down4 when v(ckd)=$&half fall=1 from=$&ckd_up4

* mean high times against half the period
let clk_high_ps = 1e12 * (clk_down1 - clk_up1 + clk_down2 - clk_up2 + clk_down3 - clk_up3 + clk_down4 - clk_up4) / 4
let clkb_high_ps = 1e12 * (clkb_down1 - clkb_up1 + clkb_down2 - clkb_up2 + clkb_down3 - clkb_up3 + clkb_down4 - clkb_up4) / 4
let period_ps = 1e12 * (clk_up4 - clk_up1) / 3
let ck_high_ps = 1e12 * (ck_down1 - ck_up1 + ck_down2 - ck_up2 + ck_down3 - ck_up3 + ck_down4 - ck_up4) / 4
let ckd_high_ps = 1e12 * (ckd_down1 - ckd_up1 + ckd_down2 - ckd_up2 + ckd_down3 - ckd_up3 + ckd_down4 - ckd_up4) / 4
let duty_error_ps = max(abs(clk_high_ps - period_ps / 2), abs(clkb_high_ps - period_ps / 2))
print duty_error_ps clk_high_ps clkb_high_ps period_ps ck_high_ps ckd_high_ps
.endc

.end
