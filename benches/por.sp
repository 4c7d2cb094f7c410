BOORA power-on hold

.include ip/boora.spice
.include benches/testbench.spice

.param ramp = 10u
.param stop = 0
.csparam ramp_time = {ramp}
.csparam tstop = {1.2 * ramp + 50u}

* slow sweep (slow = 1): 1 mV/us to 1.50 V, then through the rising trip at 0.05 mV/us;
* otherwise a ramp from 0 V to the corner supply, or to {stop} where it is set
.param slow = 1
.param supply = {vdd}
.param top = {stop > 0 ? stop : supply}
.csparam top_v = {top}
.param t1 = {slow ? 1500u : ramp}
.param v1 = {slow ? 1.50 : top}
.param t2 = {slow ? 5900u : ramp + 1u}
.param v2 = {slow ? 1.72 : top}
vsup sup 0 pwl(0 0 {t1} {v1} {t2} {v2})

.control
set num_threads=1
save v(VDD) v(RESET_N) v(xdut.hold) v(xdut.xstage2.cs) v(xdut.xcore.a) v(xdut.xcore.b)

* Take the static figures from the slow sweep. A DC sweep can jump branches inside the hysteresis.
tran 1u 5900u 0 2u

* static rising trip
let half = v(RESET_N) - 0.5 * v(VDD)
meas tran t_static when half=0 rise=1 td=1500u
meas tran static_rise_v find v(VDD) at=t_static
set static_rise = "$&static_rise_v"

* hold release
let hold_half = v(xdut.hold) - 0.5 * v(VDD)
meas tran t_hold when hold_half=0 fall=1 td=400u
meas tran hold_v find v(VDD) at=t_hold

* lowest valid supply: branch nodes 4 mV apart, and no false "good" from the raw stage-2 decision
let branch = v(xdut.xcore.a) - v(xdut.xcore.b) - 4m
meas tran t_branch when branch=0 rise=last td=10u to=1500u
meas tran valid_branch_v find v(VDD) at=t_branch
let false_good = (v(xdut.xstage2.cs) gt 0.5 * v(VDD)) * (v(VDD) lt $static_rise - 0.05) * v(VDD)
let valid_ok_v = vecmax(false_good)
let valid_v = valid_branch_v
if valid_ok_v > valid_v
  let valid_v = valid_ok_v
end
let hold_margin = 1000 * (hold_v - valid_v)
echo "valid_v = $&valid_v"
echo "hold_margin_mv = $&hold_margin"

* power-up ramp, window from 0.8 V to the static rising trip or to the end of a ramp that stops below it
alterparam slow = 0
reset
let tmax = ramp_time / 2000
tran 10n $&tstop 0 $&tmax
meas tran t_start when v(VDD)=0.8 rise=1
if top_v > $static_rise
  meas tran t_stop when v(VDD)=$static_rise rise=1
else
  let t_stop = tstop
end
meas tran reset_n_max_v max v(RESET_N) from=t_start to=t_stop

* RESET_N must rise exactly once after 0.8 V, and only once the rail has passed the trip
let high = (v(RESET_N) gt 0.5 * v(VDD)) * (time gt t_start)
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let releases = mean(after gt before) * (points - 1)
echo "releases = $&releases"
if releases > 0
  meas tran t_release when v(RESET_N)=0.9 rise=1 td=t_start
  meas tran release_supply_v find v(VDD) at=t_release
  let release_margin = 1000 * (release_supply_v - $static_rise)
  echo "release_margin_mv = $&release_margin"
end
.endc

.end
