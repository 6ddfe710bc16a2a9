offset: slicer offset through the last LA stage with cal, before and after the trim search

* supply and bias
Vsup vdd 0 {vdd}
Xbias 0 nbias pbias vref vdd 0 bias_gen
XLN vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=150 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58

* last two LA stages as in rx_la, gain code 2'b10, one copy for each slicer
* cal turns off the middle stage's tail, so both inputs of the last stage sit
* at vdd through its loads. The first stage is left out because nothing of it
* reaches the slicers in that state, and its output common mode is applied here.
* The lane's slicers share one LA, but here each has its own copy, so that an
* input step on one never kicks the other while it evaluates. Each trim
* corrects its own stage and slicer, so the spread is the same as in the lane.
Vfirst first 0 {vdd-0.25}
Vg1 g1 0 {vdd}
Vcal cal 0 {vdd}
Rfirst_a first mid1_a 1k
Xla2_a mid1_a mid1_a mid2p_a mid2n_a 0 g1 vdd cal nbias vdd 0 rx_la_stage
Xla3_a mid2p_a mid2n_a lap_a lan_a 0 g1 vdd 0 nbias vdd 0 rx_la_last
Rfirst_b first mid1_b 1k
Xla2_b mid1_b mid1_b mid2p_b mid2n_b 0 g1 vdd cal nbias vdd 0 rx_la_stage
Xla3_b mid2p_b mid2n_b lap_b lan_b 0 g1 vdd 0 nbias vdd 0 rx_la_last

* applied input, half on each side of each slicer
Vpos_a inp_a lap_a 0
Vneg_a lan_a inn_a 0
Vpos_b inp_b lap_b 0
Vneg_b lan_b inn_b 0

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

* KLU takes 7 % less CPU here with the same decisions
.options klu noopiter

.control
set num_threads=1

* Each slicer decides once a clock period. The transient is stopped 150 ps
* before that slicer's next buffered edge, and its input and trim are altered
* before it resumes, so the clock never stops. The read is placed that late
* because a decision on a fraction of a mV is often still open when the clock
* falls, and the SR latch then finishes it during the reset phase, at
* ss_n40C_1v71 sometimes only just before the next edge. The LA output settles
* a new input in about 100 ps. The buffer delay (160 to 250 ps) is measured in
* the first period.
let settle_time = 0.15n

* schedule, in decisions of one slicer
* The decoder inside the slicer takes up to 400 ps to follow a new trim code at
* ss_n40C_1v71, so the decision after every trim change is dropped. The
* transient has no noise and a search step's decisions repeat, so one is
* counted where the logic counts 64. The logic's sign step sees code 0 and
* no input, exactly as the first decision of the untrimmed search does, so
* the sign is taken from that decision.
let before_steps = 7
let after_steps = 5
let coarse_steps = 7
let step_length = 2
let search_end = before_steps + 5*step_length
let after_start = search_end + 1
let after_end = after_start + after_steps
let plus_start = after_end + 1
let plus_end = plus_start + coarse_steps
let minus_start = plus_end + 1
let minus_end = minus_start + coarse_steps

* first steps of the searches
* Every search ends on a 1 mV step. At ss_n40C_1v71 the slicer resolves about
* 0.5 mV before the clock falls, so finer steps only add open decisions. The
* full-scale searches start 96 mV out on the side the code moves the
* threshold and reach from -31 to 223 mV.
let before_first = 0.064
let after_first = 0.016
let coarse_first = 0.064
let coarse_start = 0.096

* state of each slicer
foreach side a b
  let applied_$side = 0
  let step_$side = before_first
  let trim_$side = 0
  let magnitude_$side = 0
  let trial_$side = 16
  let sign_$side = 1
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

* Only the vectors read below are saved. Keeping every node's vector took
* about a fifth of a run's CPU time.
save clk clkb q_a q_b vdd
let end_time = minus_end*1n + 1.5n
stop when time > 0.9n
tran 20p $&end_time

* buffer delay from the first rising edge of clk
let clock_low = (time gt 0.5n) and (v(clk) lt v(vdd)/2)
let buffer_delay = vecmax(clock_low*time) - 0.5n
if (buffer_delay lt 50p) or (buffer_delay gt 350p)
  echo "diag: no rising clk edge found in the first period"
  quit 1
end
let read_delay = buffer_delay + 1n - settle_time
delete all
let first_stop = 0.5n + read_delay
stop when time > $&first_stop
resume
while cycle < minus_end
  let side_index = 0
  foreach side a b

    * slicer A after the rising source edge, B half a period later
    let stop_time = cycle*1n + 0.5n + read_delay + side_index*0.5n
    let last = length(time) - 1
    if time[last] lt stop_time - 1p
      let failed = 1
      break
    end
    let rail = v(vdd)[last]
    let one = v(q_$side)[last] gt rail/2

    * A decision counts as settled once q is within 10 % of a rail and the
    * slicer is back in reset, so that q can no longer move.
    if side_index eq 0
      let evaluating = v(clk)[last] gt rail/2
    else
      let evaluating = v(clkb)[last] gt rail/2
    end
    if evaluating or (abs(v(q_$side)[last] - rail/2) lt 0.4*rail)
      let unsettled = unsettled + 1
    end
    let side_index = side_index + 1

    * input-referred offset by successive approximation of the applied input
    let in_after = (cycle ge after_start) and (cycle lt after_end)
    let in_plus = (cycle ge plus_start) and (cycle lt plus_end)
    let in_minus = (cycle ge minus_start) and (cycle lt minus_end)
    let in_sar = (cycle lt before_steps) or in_after or in_plus or in_minus
    if in_sar
      if one
        let applied_$side = applied_$side - step_$side
      else
        let applied_$side = applied_$side + step_$side
      end
      let step_$side = step_$side/2
    end

    * trim search, sign first, then magnitude bits from the top
    if cycle eq 0
      if one
        let sign_$side = 1
      else
        let sign_$side = -1
      end
    end
    let position = cycle - before_steps
    let within = position - floor(position/step_length)*step_length
    if (cycle ge before_steps) and (cycle lt search_end) and (within eq 1)
      if (sign_$side gt 0) eq one
        let magnitude_$side = magnitude_$side + trial_$side
      end
      let trial_$side = trial_$side/2
      let trim_$side = sign_$side*(magnitude_$side + floor(trial_$side))
    end

    * ends of the phases
    if cycle eq before_steps - 1
      let trip0_$side = applied_$side
      let applied_$side = 0
      let trim_$side = sign_$side*trial_$side
    end
    if cycle eq search_end - 1
      let found_$side = trim_$side
      let applied_$side = 0
      let step_$side = after_first
    end
    if cycle eq after_end - 1
      let trip_$side = applied_$side
      let trim_$side = 31
      let applied_$side = trip0_$side + coarse_start
      let step_$side = coarse_first
    end
    if cycle eq plus_end - 1
      let trip_plus_$side = applied_$side
      let trim_$side = -31
      let applied_$side = trip0_$side - coarse_start
      let step_$side = coarse_first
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

    * no transient after the last decision
    if (cycle lt minus_end - 1) or (side_index lt 2)
      delete all
      let next_stop = stop_time + 0.5n
      stop when time > $&next_stop
      resume
    end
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

* A search that ran into the end of its range returns the largest value it
* can reach, half a last step beyond these limits, and the run fails.
let before_limit = 2*before_first - 3*before_first/2^before_steps
let after_limit = 2*after_first - 3*after_first/2^after_steps
let coarse_limit = 2*coarse_first - 3*coarse_first/2^coarse_steps

* trips are the applied input at which a slicer turns, offsets their negative
foreach side a b
  let outside = (abs(trip0_$side) gt before_limit) or (abs(trip_$side) gt after_limit)
  let outside = outside or (abs(trip_plus_$side - trip0_$side - coarse_start) gt coarse_limit)
  let outside = outside or (abs(trip0_$side - trip_minus_$side - coarse_start) gt coarse_limit)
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
echo "diag: trim a $&found_a b $&found_b, clock buffer $&buffer_delay s"
echo "diag: before a $&before_a b $&before_b mV, after a $&after_a b $&after_b mV"
echo "diag: full scale a +$&range_plus_a -$&range_minus_a b +$&range_plus_b -$&range_minus_b mV"
let before_mv = before_a
let after_mv = max(after_a, after_b)
let trim_range_mv = min(min(range_plus_a, range_minus_a), min(range_plus_b, range_minus_b))
let trim_step_mv = max(step_mv_a, step_mv_b)
let unsettled_decisions = unsettled

* Full scale against the 14 mV sigma stated for the slow corners, where the
* row trim_sigma holds the measured sigma of before_mv. At tt and ff the rows
* hold trim_range_mv against their own stated sigma.
let sigma_estimate = 14
let trim_range_sigma = trim_range_mv/sigma_estimate
print before_mv after_mv trim_range_mv trim_range_sigma trim_step_mv unsettled_decisions
rusage all
.endc

.end
