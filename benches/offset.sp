offset: slicer offset through the last LA stage with cal, before and after the trim search

* supply and bias
Vsup vdd 0 {vdd}
Xbias 0 nbias pbias vref vdd 0 bias_gen
XLN vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=150 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58

* last two LA stages as in rx_la, gain code 2'b10
* cal turns off the middle stage's tail, so both inputs of the last stage sit
* at vdd through its loads. The first stage is left out because nothing of it
* reaches the slicers in that state, and its output common mode is applied here.
Vfirst first 0 {vdd-0.25}
Rfirst first mid1 1k
Vg1 g1 0 {vdd}
Vcal cal 0 {vdd}
Xla2 mid1 mid1 mid2p mid2n 0 g1 vdd cal nbias vdd 0 rx_la_stage
Xla3 mid2p mid2n lap lan 0 g1 vdd 0 nbias vdd 0 rx_la_last

* applied input, half on each side of each slicer
Vpos_a inp_a lap 0
Vneg_a lan inn_a 0
Vpos_b inp_b lap 0
Vneg_b lan inn_b 0

* forwarded clock at 1 GHz through the slicer clock buffer
Vclock clock_source 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
Rclock clock_source clock_in 100
Xckbuf clock_in clk clkb vdd 0 rx_ckbuf

* trim codes through 1k and 20f
Vtrim0_a ts0_a 0 0
Vtrim1_a ts1_a 0 0
Vtrim2_a ts2_a 0 0
Vtrim3_a ts3_a 0 0
Vtrim4_a ts4_a 0 0
Vtrim5_a ts5_a 0 0
Vtrim0_b ts0_b 0 0
Vtrim1_b ts1_b 0 0
Vtrim2_b ts2_b 0 0
Vtrim3_b ts3_b 0 0
Vtrim4_b ts4_b 0 0
Vtrim5_b ts5_b 0 0
Rtrim0_a ts0_a t0_a 1k
Rtrim1_a ts1_a t1_a 1k
Rtrim2_a ts2_a t2_a 1k
Rtrim3_a ts3_a t3_a 1k
Rtrim4_a ts4_a t4_a 1k
Rtrim5_a ts5_a t5_a 1k
Rtrim0_b ts0_b t0_b 1k
Rtrim1_b ts1_b t1_b 1k
Rtrim2_b ts2_b t2_b 1k
Rtrim3_b ts3_b t3_b 1k
Rtrim4_b ts4_b t4_b 1k
Rtrim5_b ts5_b t5_b 1k
Ctrim0_a t0_a 0 20f
Ctrim1_a t1_a 0 20f
Ctrim2_a t2_a 0 20f
Ctrim3_a t3_a 0 20f
Ctrim4_a t4_a 0 20f
Ctrim5_a t5_a 0 20f
Ctrim0_b t0_b 0 20f
Ctrim1_b t1_b 0 20f
Ctrim2_b t2_b 0 20f
Ctrim3_b t3_b 0 20f
Ctrim4_b t4_b 0 20f
Ctrim5_b t5_b 0 20f

* slicers, A on the rising edge and B on the falling edge
Xslicer_a inp_a inn_a clk t0_a t1_a t2_a t3_a t4_a t5_a q_a qb_a vdd 0 rx_slicer
Xslicer_b inp_b inn_b clkb t0_b t1_b t2_b t3_b t4_b t5_b q_b qb_b vdd 0 rx_slicer

* first deserialiser latches as loads
Xload_a q_a clk clkb load_a loadb_a vdd 0 cmos_latch
Xload_b q_b clkb clk load_b loadb_b vdd 0 cmos_latch

.control
set num_threads=1

* Each slicer decides once a clock period. The transient is stopped 450 ps
* after each clock edge and that slicer's input and trim are altered before
* it resumes, so the clock never stops. Reading q sooner misread decisions
* on inputs of a few mV, which take more than 250 ps to reach q.

* schedule, in decisions of one slicer
* The decoder inside the slicer takes up to 400 ps to follow a new trim code at
* ss_n40C_1v71, so the decision after every trim change is dropped. The
* transient has no noise and the decisions of a search step repeat, so two
* are counted where the logic counts 64.
let sar_fine = 12
let sar_coarse = 8
let search_decisions = 2
let step_length = search_decisions + 1
let search_end = sar_fine + 6*step_length
let after_start = search_end + 1
let after_end = after_start + sar_fine
let plus_start = after_end + 1
let plus_end = plus_start + sar_coarse
let minus_start = plus_end + 1
let minus_end = minus_start + sar_coarse
let first_step = 0.128
let reach = 2*first_step

* state of each slicer
foreach side a b
  let applied_$side = 0
  let step_$side = first_step
  let trim_$side = 0
  let magnitude_$side = 0
  let trial_$side = 16
  let sign_$side = 1
  let ones_$side = 0
  let trip0_$side = 0
  let found_$side = 0
  let trip_$side = 0
  let trip_plus_$side = 0
  let trip_minus_$side = 0
end
let cycle = 0
let failed = 0
let unsettled = 0
let rail = 0

let end_time = minus_end*1n + 1.5n
stop when time > 1.15n
tran 20p $&end_time
while cycle < minus_end
  let side_index = 0
  foreach side a b

    * slicer A is read at 1.15 ns and slicer B at 1.65 ns into each period
    let stop_time = cycle*1n + 1.15n + side_index*0.5n
    let side_index = side_index + 1
    let last = length(time) - 1
    if time[last] lt stop_time - 1p
      let failed = 1
      break
    end
    let rail = v(vdd)[last]
    let one = v(q_$side)[last] gt rail/2
    if abs(v(q_$side)[last] - rail/2) lt 0.4*rail
      let unsettled = unsettled + 1
    end

    * input-referred offset by successive approximation of the applied input
    let in_after = (cycle ge after_start) and (cycle lt after_end)
    let in_plus = (cycle ge plus_start) and (cycle lt plus_end)
    let in_minus = (cycle ge minus_start) and (cycle lt minus_end)
    let in_sar = (cycle lt sar_fine) or in_after or in_plus or in_minus
    if in_sar
      if one
        let applied_$side = applied_$side - step_$side
      else
        let applied_$side = applied_$side + step_$side
      end
      let step_$side = step_$side/2
    end

    * trim search, sign first, then magnitude bits from the top
    let position = cycle - sar_fine
    let within = position - floor(position/step_length)*step_length
    if (cycle ge sar_fine) and (cycle lt search_end) and (within ge 1)
      let ones_$side = ones_$side + one
      if within eq step_length - 1
        let above = ones_$side gt search_decisions/2
        let below = ones_$side lt search_decisions/2
        if position lt step_length
          if above
            let sign_$side = 1
          else
            let sign_$side = -1
          end
        else
          if ((sign_$side gt 0) and above) or ((sign_$side lt 0) and below)
            let magnitude_$side = magnitude_$side + trial_$side
          end
          let trial_$side = trial_$side/2
        end
        let trim_$side = sign_$side*(magnitude_$side + floor(trial_$side))
        let ones_$side = 0
      end
    end

    * ends of the phases
    if cycle eq sar_fine - 1
      let trip0_$side = applied_$side
      let applied_$side = 0
      let trim_$side = 0
    end
    if cycle eq search_end - 1
      let found_$side = trim_$side
      let applied_$side = 0
      let step_$side = first_step
    end
    if cycle eq after_end - 1
      let trip_$side = applied_$side
      let trim_$side = 31
      let applied_$side = trip0_$side
      let step_$side = first_step
    end
    if cycle eq plus_end - 1
      let trip_plus_$side = applied_$side
      let trim_$side = -31
      let applied_$side = trip0_$side
      let step_$side = first_step
    end
    if cycle eq minus_end - 1
      let trip_minus_$side = applied_$side
    end

    * apply the input and the trim code
    let half = applied_$side/2
    alter vpos_$side dc = $&half
    alter vneg_$side dc = $&half
    let m = abs(trim_$side)
    let bit = (m - 2*floor(m/2))*rail
    alter vtrim0_$side dc = $&bit
    let bit = (floor(m/2) - 2*floor(m/4))*rail
    alter vtrim1_$side dc = $&bit
    let bit = (floor(m/4) - 2*floor(m/8))*rail
    alter vtrim2_$side dc = $&bit
    let bit = (floor(m/8) - 2*floor(m/16))*rail
    alter vtrim3_$side dc = $&bit
    let bit = floor(m/16)*rail
    alter vtrim4_$side dc = $&bit
    let bit = (trim_$side lt 0)*rail
    alter vtrim5_$side dc = $&bit

    delete all
    let next_stop = stop_time + 0.5n
    stop when time > $&next_stop
    resume
  end
  if failed
    break
  end
  let cycle = cycle + 1
end

if failed
  echo "diag: the transient stopped short of a decision"
  quit 1
end

* trips are the applied input at which a slicer turns, offsets their negative
foreach side a b
  let last_step = first_step/2^(sar_fine - 1)
  let near_end = reach - 2*last_step
  let coarse_end = reach - 2*first_step/2^(sar_coarse - 1)
  let outside = (abs(trip0_$side) gt near_end) or (abs(trip_$side) gt near_end)
  let outside = outside or (abs(trip_plus_$side - trip0_$side) gt coarse_end)
  let outside = outside or (abs(trip_minus_$side - trip0_$side) gt coarse_end)
  if outside
    echo "diag: slicer $side turns outside the applied range"
    quit 1
  end
  let before_$side = -1000*trip0_$side
  let after_$side = 1000*abs(trip_$side)
  let range_plus_$side = 1000*(trip_plus_$side - trip0_$side)
  let range_minus_$side = 1000*(trip0_$side - trip_minus_$side)
  let step_mv_$side = 1000*(trip_plus_$side - trip_minus_$side)/62
end
echo "diag: trim a $&found_a b $&found_b, $&unsettled decisions not settled at 450 ps"
echo "diag: before a $&before_a b $&before_b mV, after a $&after_a b $&after_b mV"
echo "diag: full scale a +$&range_plus_a -$&range_minus_a b +$&range_plus_b -$&range_minus_b mV"
let before_mv = before_a
let after_mv = max(after_a, after_b)
let trim_range_mv = min(min(range_plus_a, range_minus_a), min(range_plus_b, range_minus_b))
let trim_step_mv = max(step_mv_a, step_mv_b)

* Full scale against a stated sigma of the untrimmed offset, which the row
* trim_sigma holds the measured sigma of before_mv to. 37 mV covers the largest
* sigma measured, 36.8 mV at ss_n40C_1v71.
let sigma_estimate = 14
let trim_range_sigma = trim_range_mv/sigma_estimate
print before_mv after_mv trim_range_mv trim_range_sigma trim_step_mv
rusage all
.endc

.end
