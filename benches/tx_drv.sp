tx_drv: peak output current into a pad and a 50 ohm line end

.include channel/pad_esd.spice

* supply, bias and termination
Vsup vdd 0 {vdd}
Vpd pd 0 0
Xbias pd nbias pbias vref vdd 0 bias_gen
Vterm vterm 0 0.5

* mirror gates of the rest of the die
XLN vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=150 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58

* data at 2 Gb/s, 40 ps edges behind 1 kohm
* The pattern holds 1010, 1100 and runs of two, four and eight bits, so both the edge
* overshoot and the settled level are seen.
Vdin din_ideal 0 pwl(0n 0 2n 0 2.04n {vdd} 2.5n {vdd} 2.54n 0 3n 0 3.04n {vdd} 3.5n {vdd}
+ 3.54n 0 4n 0 4.04n {vdd} 5n {vdd} 5.04n 0 6n 0 6.04n {vdd} 8n {vdd} 8.04n 0 10n 0
+ 10.04n {vdd} 14n {vdd} 14.04n 0 18n 0 18.04n {vdd} 22n {vdd} 22.04n 0)
Vdinb dinb_ideal 0 pwl(0n {vdd} 2n {vdd} 2.04n 0 2.5n 0 2.54n {vdd} 3n {vdd} 3.04n 0 3.5n 0
+ 3.54n {vdd} 4n {vdd} 4.04n 0 5n 0 5.04n {vdd} 6n {vdd} 6.04n 0 8n 0 8.04n {vdd} 10n {vdd}
+ 10.04n 0 14n 0 14.04n {vdd} 18n {vdd} 18.04n 0 22n 0 22.04n {vdd})
Rdin din_ideal din 1k
Rdinb dinb_ideal dinb 1k
Ven en_ideal 0 {vdd}
Ren en_ideal en 1k

* driver into its pad and a 50 ohm line end at 0.5 V
Xdut din dinb en nbias pbias pad vdd 0 tx_drv
Xpad pad vdd 0 pad_esd
Vsense pad line 0
Rline line vterm 50

.control
set num_threads=1
tran 2p 26n 0 10p

* current into the line, after the bias filters settle
meas tran ipos max i(vsense) from=9n to=26n
meas tran ineg min i(vsense) from=9n to=26n
meas tran ihigh avg i(vsense) from=21n to=22n
meas tran ilow avg i(vsense) from=17n to=18n
let peak_ma = 1000*max(ipos, -ineg)
let level_ma = 1000*max(ihigh, -ilow)
let high_ma = 1000*ihigh
let low_ma = 1000*ilow
print peak_ma level_ma high_ma low_ma
.endc

.end
