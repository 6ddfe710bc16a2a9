sdc1: rx_sdc1 gain and output level, driven by its own RGC and replica, loaded by rx_sdc2

* supply and bias
Vsup vdd 0 {vdd}
Xbias 0 nbias pbias vref vdd 0 bias_gen

* line current, 10 kohm source
Iin 0 in dc 0 ac 1
Rsrc in 0 10k

* rx_afe opened up, so the converter's own inputs can be probed
Xrgc in rgc_out vref nbias pbias vdd 0 rx_rgc
Xrep rep_in rep_out vref nbias pbias vdd 0 rx_rgc_rep
Xdut rgc_out rep_out outp outn nbias vdd 0 rx_sdc1

* next stage and its load, the data path's first LA stage input
Xsdc2 outp outn s2p s2n nbias vdd vdd 0 rx_sdc2
Cla_p s2p 0 15f
Cla_n s2n 0 15f

.control
set num_threads=1
op
let cm = (v(outp) + v(outn)) / 2
let offset = 1000 * (v(outp) - v(outn))
let ref_gap = 1000 * (v(rgc_out) - v(rep_out))
set cm0 = "$&cm"
set offset0 = "$&offset"
echo "diag: RGC output against replica $&ref_gap mV at zero input"

ac dec 20 1e6 10e9
let gain_vec = abs(v(outp) - v(outn)) / abs(v(rgc_out) - v(rep_out))
meas ac gain_lf find gain_vec at=10e6
let edge = gain_lf / sqrt(2)
meas ac f3db when gain_vec=$&edge fall=1

let gain = gain_lf
let bandwidth_ghz = f3db / 1e9
let cm_v = $cm0
let offset_mv = $offset0
print gain bandwidth_ghz cm_v offset_mv
.endc

.end
