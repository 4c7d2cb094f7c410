BOORA release on a rail with ripple

.include ip/boora.spice
.include benches/testbench.spice

.param pp = 0.1
.param freq = 1meg
.param bottom = 1.71
.param ramp = 20u
.param top = {bottom + 0.5 * pp}
.csparam tstop = 80u
.csparam tstep = {0.1 / freq}

* power-up from 0 V in {ramp} to a rail from {bottom} to {bottom} + {pp}, with the ripple present from
* the start
* The ramp node is not named ramp, because the B-source would read the parameter of that name.
vramp rail_ramp 0 pwl(0 0 {ramp} {top})
bsup sup 0 v = v(rail_ramp) + 0.5 * {pp} * sin(6.2831853 * {freq} * time)

.control
set num_threads=1
save v(VDD) v(RESET_N)
tran 2n $&tstop 0 $&tstep

* count the edges of RESET_N from the rail passing 0.8 V
meas tran t_start when v(VDD)=0.8 rise=1
meas tran start_v find v(RESET_N) at=t_start
let opened = start_v gt 0.4
let high = (v(RESET_N) gt 0.5 * v(VDD)) * (time gt t_start) + opened * (time le t_start)
let points = length(high)
let earlier = high[0,points-2]
let later = high[1,points-1]
let releases = floor(mean(later gt earlier) * (points - 1) + 0.5)
let falls = floor(mean(later lt earlier) * (points - 1) + 0.5)
echo "releases = $&releases"
echo "falls = $&falls"

* time of the one release from the rail first passing 1.70 V
* A run without exactly one release and no fall reads the rest of the run, so the row fails on it.
meas tran t_first when v(VDD)=1.70 rise=1
let release_us = (tstop - t_first) * 1e6
if releases = 1
  if falls = 0
    meas tran t_release when v(RESET_N)=0.9 rise=1 td=t_start
    let release_us = (t_release - t_first) * 1e6
  end
end
if release_us > (tstop - t_first) * 1e6 - 0.001
  echo "ripple: RESET_N did not rise exactly once and stay high"
end
echo "release_us = $&release_us"

* RESET_N at the end of the run
let end_v = v(RESET_N)[points-1]
echo "end_v = $&end_v"
.endc

.end
