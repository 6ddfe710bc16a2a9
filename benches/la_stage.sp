la_stage: rx_la_stage gain, tail current by gain code, limited swing, cal and en

* The stage under test is the middle one of rx_la, on its own supply so its tail
* current can be read, driven by the front end and loaded by the third stage.

.param idc=0
.param g0_on=0
.param g1_on=1
.param en_on=1
.param cal_on=0

* supply and bias
Vsup vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Xbias 0 nbias pbias vref vdd 0 bias_gen

* line current, 10 kohm source
Iin 0 in dc {idc} ac 1
Rsrc in 0 10k

* codes, each through its 1 kohm source
Vg0 g0_drive 0 {g0_on * vdd}
Rg0 g0_drive g0 1k
Vg1 g1_drive 0 {g1_on * vdd}
Rg1 g1_drive g1 1k
Ven en_drive 0 {en_on * vdd}
Ren en_drive en 1k
Vcal cal_drive 0 {cal_on * vdd}
Rcal cal_drive cal 1k

* front end, first stage, device under test and last stage
Xrgc in rgc_out vref nbias pbias vdd 0 rx_rgc
Xrep rep_in rep_out vref nbias pbias vdd 0 rx_rgc_rep
Xsdc1 rgc_out rep_out s1p s1n nbias vdd 0 rx_sdc1
Xsdc2 s1p s1n s2p s2n nbias vdd vdd 0 rx_sdc2
Xla1 s2p s2n inp inn g0 g1 vdd 0 nbias vdd 0 rx_la_stage
Xdut inp inn outp outn g0 g1 en cal nbias vdd_dut 0 rx_la_stage
Xla3 outp outn lap lan g0 g1 vdd 0 nbias vdd 0 rx_la_last

* two slicer inputs
Cslicer_p lap 0 20f
Cslicer_n lan 0 20f

.control
set num_threads=1

* gain at code 10
op
let tail = -1e6 * i(vdut)
set tail10 = "$&tail"
ac dec 10 1e6 1e8
let gain_vec = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))
meas ac gain_lf find gain_vec at=10e6
set gain0 = "$&gain_lf"

* tail current at codes 00, 01 and 11
alterparam g1_on=0
reset
op
let tail = -1e6 * i(vdut)
set tail00 = "$&tail"
alterparam g0_on=1
reset
op
let tail = -1e6 * i(vdut)
set tail01 = "$&tail"
alterparam g1_on=1
reset
op
let tail = -1e6 * i(vdut)
set tail11 = "$&tail"

* cal and en, code 10
alterparam g0_on=0
alterparam cal_on=1
reset
op
let tail = -1e6 * i(vdut)
set tail_cal = "$&tail"
alterparam cal_on=0
alterparam en_on=0
reset
op
let tail = -1e6 * i(vdut)
set tail_off = "$&tail"

* limited swing at code 10, both signs of a 0.5 mA line current
alterparam en_on=1
alterparam idc=0.5m
reset
op
let high = v(outp) - v(outn)
set swing_high = "$&high"
alterparam idc=-0.5m
reset
op
let low = v(outp) - v(outn)
set swing_low = "$&low"

let gain = $gain0
let tail_ua = $tail10
let tail_ratio_00 = $tail00 / $tail10
let tail_ratio_01 = $tail01 / $tail10
let tail_ratio_11 = $tail11 / $tail10
let cal_tail_ua = $tail_cal
let off_tail_ua = $tail_off
let swing_pp_v = $swing_high - $swing_low
print gain tail_ua tail_ratio_00 tail_ratio_01 tail_ratio_11 cal_tail_ua off_tail_ua swing_pp_v
.endc

.end
