afe: rx_afe input resistance and transimpedance, loaded by an rx_sdc2 input stage

* A drawn block's bench may hold no cell that is not drawn, so the bias and the next stage
* are written out in kit devices. They copy bias_gen's core and rx_sdc2's input stage, and
* must follow those two cells when they change.

Vsup vdd 0 {vdd}

* bias_gen core, 25 uA a branch, with its start-up and the vref divider
XMN1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 pbias nbias ns 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS ns 0 0 sky130_fd_pr__res_high_po_1p41 l=15.6
XMS1 st 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 st nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 pbias st 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 vt 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT vt vref 0 sky130_fd_pr__res_xhigh_po_0p35 l=40
XRB vref 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=15.5
XCV vdd vref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror gates of the rest of the die
XLN vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=150 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58

* device under test, pad excluded
Iin 0 in dc 0 ac 1
Xdut in outp outn vref nbias pbias vdd 0 rx_afe

* rx_sdc2 input stage, enabled, and the first LA stage's input on its outputs
XL1 s2n outp tail2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL2 s2p outn tail2 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLS tail2 vdd sink2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLT sink2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLRN vdd s2n 0 sky130_fd_pr__res_high_po_1p41 l=2.4
XLRP vdd s2p 0 sky130_fd_pr__res_high_po_1p41 l=2.4
Cla_p s2p 0 15f
Cla_n s2n 0 15f

.control
set num_threads=1
op
ac dec 20 1e6 1e9

* The sweep must end on 1 GHz, where the transimpedance is read.
let f_last = frequency[length(frequency) - 1]
if abs(real(f_last) - 1e9) > 1
  echo "error: the sweep ends at $&f_last Hz, not 1 GHz"
  quit 1
end

let rr = real(v(in))
let rin_min_ohm = vecmin(rr)
let rin_max_ohm = vecmax(rr)
let rin_error_ohm = max(50 - rin_min_ohm, rin_max_ohm - 50)
let zt = abs(v(outp) - v(outn))
let zt_kohm = real(zt[length(zt) - 1]) / 1000
print rin_min_ohm rin_max_ohm rin_error_ohm zt_kohm
.endc

.end
