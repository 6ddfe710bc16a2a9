acc: rx_acc corner frequency, pass gain and output level in the clock path

* supply and bias
Vsup vdd 0 {vdd}
Xbias 0 nbias pbias vref vdd 0 bias_gen

* clock line current, 10 kohm source
Iin 0 in dc 0 ac 1
Rsrc in 0 10k

* clock front end, device under test and the first clock LA stage at code 10
Xrgc in rgc_out vref nbias pbias vdd 0 rx_rgc
Xrep rep_in rep_out vref nbias pbias vdd 0 rx_rgc_rep
Xsdc1 rgc_out rep_out s1p s1n nbias vdd 0 rx_sdc1
Xsdc2 s1p s1n inp inn nbias vdd vdd 0 rx_sdc2
Xdut inp inn outp outn vdd 0 rx_acc
Xla outp outn lap lan 0 vdd vdd 0 nbias vdd 0 rx_la_stage
Cnext_p lap 0 15f
Cnext_n lan 0 15f

.control
set num_threads=1
op
let cm = (v(outp) + v(outn)) / 2
set cm0 = "$&cm"

ac dec 40 1e5 10e9
let gain_vec = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))
meas ac pass find gain_vec at=1e9
let edge = pass / sqrt(2)
meas ac corner when gain_vec=$&edge rise=1

let pass_gain = pass
let corner_mhz = corner / 1e6
let cm_v = $cm0
print pass_gain corner_mhz cm_v
.endc

.end
