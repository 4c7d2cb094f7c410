BOORA dip during the release time

.include ip/boora.spice
.include benches/testbench.spice

.param dwell = 1.5u
.param after = 3u
.param low = 1.5
.param edge = 100n
.param ramp = 20u

* dip timing from the rail passing 1.70 V on the way up
.param t_cross = {ramp * 1.70 / vdd}
.param t_dip = {t_cross + after}
.param t_knee = {min(ramp, t_dip - 10n)}
.param v_knee = {vdd * t_knee / ramp}
.param v_dip = {vdd * min(t_dip, ramp) / ramp}
.csparam dip_start = {t_cross + after}
.csparam dip_end = {t_dip + 2 * edge + dwell}
.csparam supply = {vdd}
.csparam floor_v = {low}

* power-up from 0 V to the corner supply in {ramp}, then a fall to {low} in {edge} starting {after}
* after the rail passes 1.70 V, held for {dwell} and returning to the corner supply in {edge}
vsup sup 0 pwl(0 0 {t_knee} {v_knee} {t_cross + after} {v_dip} {t_dip + edge} {low} {t_dip + edge + dwell} {low}
+ {t_dip + 2 * edge + dwell} {vdd})

.control
set num_threads=1
save v(VDD) v(RESET_N)
let tstop = dip_end + 15u
tran 2n $&tstop 0 0.2u

* check the dip
meas tran dip_min_v min v(VDD) from=dip_start to=dip_end
if abs(dip_min_v - floor_v) > 0.01
  echo "race: the dip did not reach its floor"
  quit 1
end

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

* lowest supply at a release, or the final supply where there was none
let rising = (later gt earlier) * v(VDD)[1,points-1] + (later le earlier) * 10
let release_v = vecmin(rising)
if releases = 0
  let release_v = v(VDD)[points-1]
end
echo "release_v = $&release_v"

* RESET_N at the end, which must agree with the edge count
let end_v = v(RESET_N)[points-1]
echo "end_v = $&end_v"
let end_high = end_v gt 0.5 * supply
if releases - falls ne end_high - opened
  echo "race: the edge count does not match the final level of RESET_N"
  quit 1
end
.endc

.end
