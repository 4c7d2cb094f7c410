BOORA power-on hold

.include ip/boora.spice
.include benches/testbench.spice

.param ramp = 10u
.param stop = 0
.param above = 0
.param dwell = 50u
.csparam ramp_time = {ramp}
.csparam dwell_time = {dwell}
.csparam above_v = {above}
.param supply = {vdd}
.param top = {stop > 0 ? stop : supply}
.csparam top_v = {top}

* supply corners
* The first run powers up to 1.45 V and ramps at 1 mV/us to 1.75 V, which places the rising trip.
* Later runs rewrite the corners with alter, which keeps the parsed circuit. A reset would read
* the netlist and the models again, 0.3 s a run.
.param t1 = 20u
.param v1 = 1.45
.param t2 = 50u
.param v2 = 1.45
.param t3 = 60u
.param v3 = 1.45
.param t4 = 360u
.param v4 = 1.75
vsup sup 0 pwl(0 0 {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4})

.control
set num_threads=1
save v(VDD) v(RESET_N)

* place the static rising trip
* The placing sweeps are quasi-static and run at reltol=1e-3 (recorded runs, "Bench cost"), with
* xmu=0.4 to damp the trapezoidal rule, which at this tolerance can ring a latch into a false edge.
option reltol=1e-3 xmu=0.4
tran 1u 360u 0 5u
let half = v(RESET_N) - 0.5 * v(VDD)
meas tran low_level find v(RESET_N) at=55u
if low_level > 0.2
  echo "por: RESET_N is not low at 1.45 V"
  quit 1
end
meas tran t_placed when half=0 rise=1 td=60u
meas tran placed_v find v(VDD) at=t_placed

* Cross it at 0.05 mV/us from 18 mV below the placed value. The 1 mV/us run reads high by the
* comparator's lag and the release time, 0.9 mV low to 9.4 mV high in every run of the sign-off.
let start = placed_v - 0.018
let finish = start + 0.022
let tslow = 70u + 0.022 / 50
set start = "$&start"
alter @vsup[pwl] = [ 0 0 20u 1.45 50u 1.45 70u $&start $&tslow $&finish ]
tran 1u $&tslow 0 5u
let half = v(RESET_N) - 0.5 * v(VDD)
meas tran approach_level find v(RESET_N) at=70u
if approach_level > 0.2
  echo "por: RESET_N rose on the approach, before the slow ramp"
  quit 1
end
meas tran t_static when half=0 rise=1 td=70u
meas tran static_rise_v find v(VDD) at=t_static
if static_rise_v < $start + 0.005
  echo "por: RESET_N rose within 5 mV of the start of the slow ramp, at $&static_rise_v V"
  quit 1
end
set static_rise = "$&static_rise_v"

* power-up ramp from 0 V to the corner supply, or to {stop} or {above} the static rising trip where
* either is set, held to the end of the run
let level = top_v
if above_v > 0
  let level = static_rise_v + above_v
end
set top = "$&level"
let run_end = 1.2 * ramp_time + dwell_time
set run_end = "$&run_end"
let ramp_end = ramp_time
let hold_start = ramp_time + 1u
let hold_mid = ramp_time + 2u
let hold_end = ramp_time + 3u
alter @vsup[pwl] = [ 0 0 $&ramp_end $top $&hold_start $top $&hold_mid $top $&hold_end $top ]
* return to the project's tolerance and the plain trapezoidal rule for the power-up
option reltol=1e-4 xmu=0.5

* Bound the step at a 500th of the ramp, from 0.2 to 2 us. The step control alone resolves the fast
* ramps and, past the ramp, the release. On a slow ramp a longer step can pass over a release that
* falls back within a microsecond.
let tmax = ramp_time / 500
if tmax < 0.2u
  let tmax = 0.2u
end
if tmax > 2u
  let tmax = 2u
end
tran 10n $run_end 0 $&tmax

* window from 0.8 V to the static rising trip, or to the end of a ramp that stops below it
meas tran t_start when v(VDD)=0.8 rise=1
if $top > $static_rise
  meas tran t_stop when v(VDD)=$static_rise rise=1
else
  let t_stop = $run_end
end
meas tran reset_n_max_v max v(RESET_N) from=t_start to=t_stop

* count the edges of RESET_N after 0.8 V, from its level when the rail passed 0.8 V
meas tran start_v find v(RESET_N) at=t_start
let high = v(RESET_N) gt 0.5 * v(VDD)
let opened = time gt t_start
let high = high * opened + (start_v gt 0.4) * (1 - opened)
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let releases = mean(after gt before) * (points - 1)
let falls = mean(after lt before) * (points - 1)
echo "releases = $&releases"
echo "falls = $&falls"

* supply at the release, above the static trip
if releases > 0
  meas tran t_release when v(RESET_N)=0.9 rise=1 td=t_start
  meas tran release_supply_v find v(VDD) at=t_release
  let release_margin = 1000 * (release_supply_v - $static_rise)
  echo "release_margin_mv = $&release_margin"
end

* RESET_N at the end of the run
let end_v = v(RESET_N)[length(v(RESET_N)) - 1]
echo "end_v = $&end_v"
.endc

.end
