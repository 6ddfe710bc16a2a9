sdc2: rx_sdc2 gain and output level, driven by rx_afe, loaded by the first LA stage

* supply and bias
Vsup vdd 0 {vdd}
Xbias 0 nbias pbias vref vdd 0 bias_gen

* line current, 10 kohm source
Iin 0 in dc 0 ac 1
Rsrc in 0 10k

* front end, device under test and the data path's first LA stage at code 10
Xrgc in rgc_out vref nbias pbias vdd 0 rx_rgc
Xrep rep_in rep_out vref nbias pbias vdd 0 rx_rgc_rep
Xsdc1 rgc_out rep_out s1p s1n nbias vdd 0 rx_sdc1
Xdut s1p s1n outp outn nbias vdd vdd 0 rx_sdc2
Xla outp outn lap lan 0 vdd vdd 0 nbias vdd 0 rx_la_stage
Cnext_p lap 0 15f
Cnext_n lan 0 15f

.control
set num_threads=1
op
let cm = (v(outp) + v(outn)) / 2
let offset = 1000 * (v(outp) - v(outn))
set cm0 = "$&cm"
set offset0 = "$&offset"

ac dec 10 1e6 1e8
let gain_vec = abs(v(outp) - v(outn)) / abs(v(s1p) - v(s1n))
meas ac gain_lf find gain_vec at=10e6

let gain = gain_lf
let cm_v = $cm0
let offset_mv = $offset0
print gain cm_v offset_mv
.endc

.end
