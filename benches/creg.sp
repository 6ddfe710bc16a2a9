creg: rx_creg on the proxy clock chain, level, supply rejection, delay per mV, drift over temperature, current and start-up

.include $ROOT/circuits/bias_gen.spice
.include $ROOT/circuits/rx_dinv.spice
.include $ROOT/circuits/rx_creg.spice

* supply, +50 mV step from 40 ns with 5 ns edges
Vsup vdd0 0 {vdd}
Vstep vdd vdd0 dc 0 pwl(0 0 40n 0 45n 0.05)
Vpd pd 0 dc 0 pwl(0 0 1u 0)
Xbias pd nbias pbias vref vdd 0 bias_gen
Vcreg vdd vdd_creg 0
Xdut nbias pbias vreg vdd_creg 0 rx_creg

* proxy chain, two rx_dinv an element, 8 fF on every inverter output
.subckt proxy_element in out supply vss
X1 in mid supply vss rx_dinv
C1 mid vss 8f
X2 mid out supply vss rx_dinv
C2 out vss 8f
.ends proxy_element

.subckt proxy_chain in out supply vss
X1 in c1 supply vss proxy_element
X2 c1 c2 supply vss proxy_element
X3 c2 c3 supply vss proxy_element
X4 c3 c4 supply vss proxy_element
X5 c4 c5 supply vss proxy_element
X6 c5 c6 supply vss proxy_element
X7 c6 c7 supply vss proxy_element
X8 c7 c8 supply vss proxy_element
X9 c8 c9 supply vss proxy_element
X10 c9 c10 supply vss proxy_element
X11 c10 c11 supply vss proxy_element
X12 c11 c12 supply vss proxy_element
X13 c12 c13 supply vss proxy_element
X14 c13 c14 supply vss proxy_element
X15 c14 c15 supply vss proxy_element
X16 c15 c16 supply vss proxy_element
X17 c16 c17 supply vss proxy_element
X18 c17 c18 supply vss proxy_element
X19 c18 c19 supply vss proxy_element
X20 c19 c20 supply vss proxy_element
X21 c20 c21 supply vss proxy_element
X22 c21 c22 supply vss proxy_element
X23 c22 c23 supply vss proxy_element
X24 c23 c24 supply vss proxy_element
X25 c24 c25 supply vss proxy_element
X26 c25 c26 supply vss proxy_element
X27 c26 c27 supply vss proxy_element
X28 c27 c28 supply vss proxy_element
X29 c28 c29 supply vss proxy_element
X30 c29 c30 supply vss proxy_element
X31 c30 c31 supply vss proxy_element
X32 c31 out supply vss proxy_element
.ends proxy_chain

* 1 GHz clock with 40 ps edges at vdd level, one rx_dinv on vreg ahead of the chain
* Rchain opens for the start-up run, so that rx_creg starts without the chain.
Vclk clk 0 pulse(0 {vdd} 1n 40p 40p 460p 1n)

* preload, the chain's average current until the clock takes over
* The chain's first edges would otherwise pull the follower gate down through its gate
* capacitance, and the gate recovers with a 20 ns time constant.
Ipre vreg 0 dc 0 pwl(0 0 1u 0)
Vchain vreg chain_tap 0
Rchain chain_tap chain_supply 1m
Xdrive clk c0 chain_supply 0 rx_dinv
Xchain c0 c32 chain_supply 0 proxy_chain

.options reltol=1e-4
.save v(vdd) v(vreg) v(xdut.gate) v(c0) v(c32) i(vchain) i(vcreg)

.control
set num_threads=1

* idle level, quiescent current and DC rejection
op
let vdd_value = v(vdd)
let vreg_idle = v(vreg)
let quiescent_ua = 1e6 * i(vcreg)
set supply = "$&vdd_value"
set idle = "$&vreg_idle"
dc vstep -0.025 0.025 0.05
let rejection_db = 20 * log10(0.05 / abs(v(vreg)[1] - v(vreg)[0]))
echo "vreg_idle = $&op1.vreg_idle"
echo "quiescent_ua = $&op1.quiescent_ua"
echo "rejection_db = $&dc1.rejection_db"

* start-up without the chain, pd falls at 20 ns
alter rchain = 1e12
alter @vclk[pulse] = [ 0 0 1n 40p 40p 460p 1n ]
alter vpd dc = $supply
alter @vpd[pwl] = [ 0 $supply 20n $supply 21n 0 ]
tran 0.5n 600n
let index = vector(length(time))
let outside = abs(v(vreg) - $idle) gt 0.01 * $idle
let last = vecmax(index * outside)
let settle_ns = 1e9 * (time[last + 1] - 20n)
echo "settle_ns = $&settle_ns"
alter rchain = 1m
alter ipre dc = 2.3m
alter @ipre[pwl] = [ 0 2.3m 1n 2.3m 3n 0 ]
alter @vclk[pulse] = [ 0 $supply 1n 40p 40p 460p 1n ]
alter vpd dc = 0
alter @vpd[pwl] = [ 0 0 1u 0 ]

* chain, vdd step of +50 mV at 40 ns
* Rising edges are counted from the start, because the chain starts from its operating
* point. Edges 16 to 20 leave the chain before the step and 48 to 52 enter after it.
* The run ends at 66 ns because edge 52 needs about 10.5 ns through the chain at
* ss_n40C_1v71.
tran 2p 66n 0 5p
let vreg_half = v(vreg)[length(time) - 1] / 2
meas tran vreg_loaded avg v(vreg) from=25n to=38n
meas tran chain_current avg i(vchain) from=25n to=38n
meas tran gate_loaded avg v(xdut.gate) from=25n to=38n
meas tran gate_peak max v(xdut.gate) from=40n to=66n
meas tran vreg_peak max v(vreg) from=40n to=66n
meas tran in_a when v(c0)=$&vreg_half rise=16
meas tran out_a when v(c32)=$&vreg_half rise=16
meas tran in_b when v(c0)=$&vreg_half rise=20
meas tran out_b when v(c32)=$&vreg_half rise=20
meas tran in_c when v(c0)=$&vreg_half rise=48
meas tran out_c when v(c32)=$&vreg_half rise=48
meas tran in_d when v(c0)=$&vreg_half rise=52
meas tran out_d when v(c32)=$&vreg_half rise=52
let delay_before = (out_a - in_a + out_b - in_b) / 2
let delay_after = (out_c - in_c + out_d - in_d) / 2
let delay_ns = 1e9 * delay_before
let step_ps_per_mv = 1e12 * (delay_after - delay_before) / 50
let ps_per_mv_per_ns = abs(step_ps_per_mv) / delay_ns
let chain_current_ma = 1e3 * chain_current
let gate_step_mv = 1e3 * (gate_peak - gate_loaded)
let vreg_step_mv = 1e3 * (vreg_peak - vreg_loaded)
echo "vreg = $&vreg_loaded"
echo "chain_current_ma = $&chain_current_ma"
echo "gate_step_mv = $&gate_step_mv"
echo "vreg_step_mv = $&vreg_step_mv"
echo "delay_ns = $&delay_ns"
echo "step_ps_per_mv = $&step_ps_per_mv"
echo "ps_per_mv_per_ns = $&ps_per_mv_per_ns"

* chain at -40 and 125 C on a steady supply
alter @vstep[pwl] = [ 0 0 1u 0 ]
alter ipre dc = 0
option temp=-40
op
echo "vreg_idle_n40 = $&v(vreg)"
alter ipre dc = 2.3m
tran 2p 30n 0 5p
let vreg_half = v(vreg)[length(time) - 1] / 2
meas tran vreg_cold avg v(vreg) from=20n to=30n
meas tran in_cold when v(c0)=$&vreg_half rise=16
meas tran out_cold when v(c32)=$&vreg_half rise=16
let delay_n40_ns = 1e9 * (out_cold - in_cold)
echo "vreg_n40 = $&vreg_cold"
echo "delay_n40_ns = $&delay_n40_ns"
alter ipre dc = 0
option temp=125
op
echo "vreg_idle_125 = $&v(vreg)"
alter ipre dc = 2.3m
tran 2p 30n 0 5p
let vreg_half = v(vreg)[length(time) - 1] / 2
meas tran vreg_hot avg v(vreg) from=20n to=30n
meas tran in_hot when v(c0)=$&vreg_half rise=16
meas tran out_hot when v(c32)=$&vreg_half rise=16
let delay_125_ns = 1e9 * (out_hot - in_hot)
let drift_pct = 100 * (delay_125_ns / tran3.delay_n40_ns - 1)
echo "vreg_125 = $&vreg_hot"
echo "delay_125_ns = $&delay_125_ns"
echo "drift_pct = $&drift_pct"
.endc

.end
