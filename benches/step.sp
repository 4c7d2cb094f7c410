BOORA response to a supply step

.include ip/boora.spice
.include benches/testbench.spice

.param low = 1.5
.param edge = 100n

* power-up, settle at 1.8 V, then a fall to {low} in {edge} at 60 us
vsup sup 0 pwl(0 0 20u 1.8 60u 1.8 {60u + edge} {low})

.control
set num_threads=1
save v(VDD) v(RESET_N)
tran 2n 120u 0 0.5u

* check that the part came up
meas tran up_level find v(RESET_N) at=59u
if up_level < 1.5
  echo "step: RESET_N did not rise before the step"
  quit 1
end

* delay from the start of the fall, and from the rail passing 1.54 V
* A RESET_N that never falls is given the end of the run, so the row fails on its figure.
let low_after = (v(RESET_N) lt 0.2) * (time gt 60u)
if vecmax(low_after) > 0
  meas tran t_reset when v(RESET_N)=0.2 fall=1 td=60u
else
  echo "step: RESET_N stayed high to the end of the run"
  let t_reset = 120u
end
meas tran t_cross when v(VDD)=1.54 fall=1 td=60u
let delay_us = (t_reset - 60u) * 1e6
let after_trip_us = (t_reset - t_cross) * 1e6
echo "delay_us = $&delay_us"
echo "after_trip_us = $&after_trip_us"

* time that RESET_N then stays below 0.2 V, up to the end of the run 60 us after the step
let back_high = (v(RESET_N) gt 0.2) * (time gt t_reset + 1n)
let t_back = vecmin(back_high * time + (1 - back_high) * 120u)
let held_low_us = (t_back - t_reset) * 1e6
echo "held_low_us = $&held_low_us"
.endc

.end
