bias_startup: bias_gen start-up on a 10 us supply ramp with one lane's mirror gates

* supply ramp from zero
Vsup vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0
Xbias pd nbias pbias vref vdd 0 bias_gen

* mirror gates of die B's lane, counted from rx_core as gate area in these units
* 571 nbias and 340 pbias units outside bias_gen (the tail dummies included), the decoupling
* MOS capacitors of both rx_rgc, and the 80 booster gates of both rx_afe on vref. The NMOS
* units draw their current through Vunit so that one unit's current can be read at the end.
Vunit vdd nload 0
XLN nload nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=571 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=340 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLR vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 m=80 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates, bias lines across the lane
Cwn nbias 0 100f
Cwp pbias 0 100f
Cwr vref 0 50f

.control
set num_threads=1
tran 10n 30u

* final levels
let nbias_final = v(nbias)[length(time) - 1]
let pbias_final = v(pbias)[length(time) - 1]
let vref_final = v(vref)[length(time) - 1]
let unit_final = i(vunit)[length(time) - 1]

* last time outside 1 % of the final level
* pbias is judged by its drop from vdd, because that sets the current.
let index = vector(length(time))
let out_n = abs(v(nbias) - nbias_final) gt 0.01 * nbias_final
let out_r = abs(v(vref) - vref_final) gt 0.01 * vref_final
let out_p = abs((v(vdd) - v(pbias)) - (v(vdd)[length(time) - 1] - pbias_final)) gt 0.01 * (v(vdd)[length(time) - 1] - pbias_final)
let last_n = vecmax(index * out_n)
let last_r = vecmax(index * out_r)
let last_p = vecmax(index * out_p)
let last = max(max(last_n, last_r), last_p)
let settle_n_us = 1e6 * time[last_n + 1]
let settle_r_us = 1e6 * time[last_r + 1]
let settle_p_us = 1e6 * time[last_p + 1]
echo "diag: settled at nbias $&settle_n_us us, pbias $&settle_p_us us, vref $&settle_r_us us"

let startup_us = 1e6 * time[last + 1]
let nbias_v = nbias_final
let pbias_v = pbias_final
let vref_v = vref_final
* divided by the m of XLN
let unit_ua = 1e6 * unit_final / 571
print startup_us nbias_v pbias_v vref_v unit_ua
.endc

.end
