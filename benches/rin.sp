rin: rx_rgc input resistance and input device headroom

.param side=0

* die A's largest current, 0.865 mA (edge peak of bench tx_drv at ss 125 C 1.71 V with low
* passives, a crossed corner, schematic), with 4 % of margin
.param ipeak=0.9m

* supply and bias
Vsup vdd 0 {vdd}
Vpd pd 0 0
Xbias pd nbias pbias vref vdd 0 bias_gen

* mirror gates of the rest of the die
XLN vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=150 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58

* device under test, pad excluded
Iin 0 in dc {side*ipeak} ac 1
Xdut in out vref nbias pbias vdd 0 rx_rgc

* its load as in rx_afe: rx_sdc1 against the replica's output, then rx_sdc2 and the
* data path's first LA stage (gain code 2'b10, enabled, not calibrating), whose own
* output carries the next stage's input as 15 fF a side, as in bench sdc2
Xrep rep_in rep_out vref nbias pbias vdd 0 rx_rgc_rep
Xsdc1 out rep_out s1p s1n nbias vdd 0 rx_sdc1
Xsdc2 s1p s1n s2p s2n nbias vdd vdd 0 rx_sdc2
Xla s2p s2n lap lan 0 vdd vdd 0 nbias vdd 0 rx_la_stage
Cnext_p lap 0 15f
Cnext_n lan 0 15f

* threshold of the input device (constant current, 100 nA W/L)
* Its source and bulk sit at ground, which matches XM1 because that device has its bulk on its source.
XMT vt vt 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ith vdd vt dc 80u

.control
set num_threads=1

* zero input
op
let vth = v(vt)
set vth0 = "$&vth"
ac dec 20 1e6 1e9
let rr = real(v(in))
let lo = vecmin(rr)
let hi = vecmax(rr)
set lo0 = "$&lo"
set hi0 = "$&hi"

* positive peak into the receiver
alterparam side=1
reset
op
let vds = v(xdut.drain) - v(xdut.x)
let vov = v(xdut.gate) - v(xdut.x) - v(vt)
let margin = 1000*(vds - vov)
set mp = "$&margin"
ac dec 20 1e6 1e9
let rr = real(v(in))
let lo = vecmin(rr)
let hi = vecmax(rr)
set lop = "$&lo"
set hip = "$&hi"

* negative peak
alterparam side=-1
reset
op
let vds = v(xdut.drain) - v(xdut.x)
let vov = v(xdut.gate) - v(xdut.x) - v(vt)
let margin = 1000*(vds - vov)
set mn = "$&margin"
ac dec 20 1e6 1e9
let rr = real(v(in))
let lo = vecmin(rr)
let hi = vecmax(rr)
set lon = "$&lo"
set hin = "$&hi"

* results
echo "diag: vth $vth0 V, Rin at zero $lo0 to $hi0, positive peak $lop to $hip, negative peak $lon to $hin ohm"
echo "diag: vds - vov at the positive peak $mp mV, at the negative peak $mn mV"
let rin_min_ohm = $lo0
let rin_max_ohm = $hi0
let rin_signal_min_ohm = min($lop, $lon)
let rin_signal_max_ohm = max($hip, $hin)
let headroom_mv = min($mp, $mn)
print rin_min_ohm rin_max_ohm rin_signal_min_ohm rin_signal_max_ohm headroom_mv
.endc

.end
