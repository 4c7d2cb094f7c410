BOORA hold release against the lowest valid supply

.include ip/boora.spice
.include benches/testbench.spice

* The sweeps are quasi-static, so they run at reltol=1e-3, which reads the hold margins within 5 mV
* of reltol=1e-4 in about half the time (recorded runs, "Bench cost"). xmu=0.4 damps the
* trapezoidal rule, which at this tolerance can ring a settled latch into a false edge.
.options reltol=1e-3 xmu=0.4

* sweep rate in mV/us, levels, largest step in mV of supply
* At 1 mV/us and 5 mV steps the margins read within 5 mV of a 0.25 mV/us sweep with 2 mV steps,
* mostly low, and a run takes about 1 s, which the mismatch rows at three temperatures need.
.param rate = 1
.param bottom = 0.3
.param top = 1.5
.param sweep = {(top - bottom) / rate * 1e-3}
.param supply_step = 5
.csparam fall_start = 40u
.csparam fall_end = {40u + sweep}
.csparam tstop = {40u + 2 * sweep}
.csparam tmax = {supply_step / rate * 1e-6}
.csparam top_v = {top}
.csparam bottom_v = {bottom}

* power-up to the corner supply, a brown-out to {top}, then down to {bottom} and back at {rate} mV/us
vsup sup 0 pwl(0 0 5u {vdd} 10u {vdd} 20u {top} 40u {top} {40u + sweep} {bottom} {40u + 2 * sweep} {top})

.control
set num_threads=1
save v(VDD) v(xdut.hold) v(xdut.xstage2.csn) v(xdut.a) v(xdut.b)
tran 0.1u $&tstop 0 $&tmax

* csn below half the supply is a good reading, which is wrong everywhere on the sweep
let hold_half = v(xdut.hold) - 0.5 * v(VDD)
let csn_half = v(xdut.xstage2.csn) - 0.5 * v(VDD)
let branch = v(xdut.a) - v(xdut.b) - 4m
let falling = (time ge fall_start) * (time le fall_end)
let rising = time ge fall_end

* check the states at the ends of the sweeps
meas tran start_hold find hold_half at=$&fall_start
meas tran start_branch find branch at=$&fall_start
meas tran bottom_branch find branch at=$&fall_end
let last = length(time) - 1
let end_hold = hold_half[last]
let end_branch = branch[last]
if start_hold > 0
  echo "valid: the hold is asserted at $&top_v V after the brown-out"
  quit 1
end
if end_hold > 0
  echo "valid: the hold is still asserted at $&top_v V at the end of the rising sweep"
  quit 1
end
if vecmax((hold_half gt 0) * falling) < 1
  echo "valid: the hold is not asserted on the falling sweep"
  quit 1
end
if vecmax((hold_half gt 0) * rising) < 1
  echo "valid: the hold is not asserted on the rising sweep"
  quit 1
end
if bottom_branch > 0
  echo "valid: the branch nodes are still 4 mV apart at $&bottom_v V"
  quit 1
end
if start_branch < 0
  echo "valid: the branch nodes are less than 4 mV apart at $&top_v V on the falling sweep"
  quit 1
end
if end_branch < 0
  echo "valid: the branch nodes are less than 4 mV apart at $&top_v V on the rising sweep"
  quit 1
end

* assertion on the way down, release on the way up
meas tran t_hold_fall when hold_half=0 rise=1 from=$&fall_start to=$&fall_end
meas tran t_hold_rise when hold_half=0 fall=last from=$&fall_end
meas tran hold_fall_v find v(VDD) at=t_hold_fall
meas tran hold_rise_v find v(VDD) at=t_hold_rise

* branch nodes 4 mV apart
meas tran t_branch_fall when branch=0 fall=1 from=$&fall_start to=$&fall_end
meas tran t_branch_rise when branch=0 rise=last from=$&fall_end
meas tran branch_fall_v find v(VDD) at=t_branch_fall
meas tran branch_rise_v find v(VDD) at=t_branch_rise

* highest supply with a good reading on csn, zero where there is none
* A good reading at the top of a sweep is wrong at every level, so it gives the top.
meas tran start_csn find csn_half at=$&fall_start
let end_csn = csn_half[last]
let good_fall_v = 0
let good_rise_v = 0
if vecmax((csn_half lt 0) * falling) > 0
  let good_fall_v = top_v
  if start_csn > 0
    meas tran t_good_fall when csn_half=0 fall=1 from=$&fall_start to=$&fall_end
    meas tran supply_good_fall find v(VDD) at=t_good_fall
    let good_fall_v = supply_good_fall
  end
end
if vecmax((csn_half lt 0) * rising) > 0
  let good_rise_v = top_v
  if end_csn > 0
    meas tran t_good_rise when csn_half=0 rise=last from=$&fall_end
    meas tran supply_good_rise find v(VDD) at=t_good_rise
    let good_rise_v = supply_good_rise
  end
end
echo "good_fall_v = $&good_fall_v"
echo "good_rise_v = $&good_rise_v"

* lowest valid supply, the higher of the two readings
let valid_fall_v = branch_fall_v
if good_fall_v > valid_fall_v
  let valid_fall_v = good_fall_v
end
let valid_rise_v = branch_rise_v
if good_rise_v > valid_rise_v
  let valid_rise_v = good_rise_v
end
echo "valid_fall_v = $&valid_fall_v"
echo "valid_rise_v = $&valid_rise_v"

* fail on a release below the lowest valid supply, from 0.8 V
let released = (hold_half lt 0) * (v(VDD) ge 0.8)
let gap_fall = vecmax(released * falling * (time gt t_hold_fall) * (v(VDD) lt valid_fall_v))
let gap_rise = vecmax(released * rising * (time lt t_hold_rise) * (v(VDD) lt valid_rise_v))
if gap_fall > 0
  echo "valid: the hold is released below the lowest valid supply on the way down"
  quit 1
end
if gap_rise > 0
  echo "valid: the hold is released below the lowest valid supply on the way up"
  quit 1
end

* take the smaller of the two margins
let margin_fall_mv = 1000 * (hold_fall_v - valid_fall_v)
let margin_rise_mv = 1000 * (hold_rise_v - valid_rise_v)
let hold_margin_mv = margin_fall_mv
if margin_rise_mv < hold_margin_mv
  let hold_margin_mv = margin_rise_mv
end
echo "margin_fall_mv = $&margin_fall_mv"
echo "margin_rise_mv = $&margin_rise_mv"
echo "hold_margin_mv = $&hold_margin_mv"
.endc

.end
