BOORA trip points from slow supply crossings

.include ip/boora.spice
.include benches/testbench.spice

.param rate = 0.05
.csparam crossing_rate = {rate}

* power-up to 1.85 V, then a fast approach and a slow crossing at {rate} mV/us
* Falling run: 1.70 V down to 1.50 V. Rising run: a dip to 1.42 V, a fast approach to 10 mV below
* the falling trip just measured, then 150 mV up.
.param va = 1.70
.param vb = 1.50
.param vc = 1.42
.param vd = 1.42
.param d1 = {0.2 / rate * 1e-3}
.param d2 = 10u
vsup sup 0 pwl(0 0 20u 1.85 100u 1.85 110u {va} {110u + d1} {vb} {120u + d1} {vc} {120u + d1 + d2} {vd})

.control
set num_threads=1
save v(VDD) v(RESET_N)

* falling run
let fall_span = 0.2 / crossing_rate * 1e-3
let tstop = 130u + fall_span
tran 0.5u $&tstop 0 2u

* check that the part came up
meas tran up_level find v(RESET_N) at=100u
if up_level < 1.5
  echo "trip: RESET_N did not rise after power-up"
  quit 1
end

* falling crossing of half the supply, after the approach
let half = v(RESET_N) - 0.5 * v(VDD)
meas tran t_fall when half=0 fall=1 td=100u
meas tran fall_v find v(VDD) at=t_fall
if fall_v > 1.695
  echo "trip: RESET_N fell on the approach, at $&fall_v V"
  quit 1
end

* rising run from 10 mV below the falling trip
set fall = "$&fall_v"
let start = fall_v - 0.01
let top = start + 0.15
let rise_span = 0.15 / crossing_rate * 1e-3
let tstop = 130u + 30u + rise_span
alterparam va = 1.42
alterparam vb = 1.42
alterparam d1 = 30u
alterparam vc = $&start
alterparam vd = $&top
alterparam d2 = $&rise_span
reset
tran 0.5u $&tstop 0 2u

* rising crossing, which must come after the approach
let half = v(RESET_N) - 0.5 * v(VDD)
meas tran low_level find v(RESET_N) at=140u
if low_level > 0.2
  echo "trip: RESET_N did not fall in the dip before the rising run"
  quit 1
end
meas tran t_rise when half=0 rise=1 td=100u
if t_rise < 150u
  echo "trip: RESET_N rose on the approach, before the slow ramp"
  quit 1
end
meas tran rise_v find v(VDD) at=t_rise
let hyst = 1000 * (rise_v - $fall)
echo "hyst_mv = $&hyst"
.endc

.end
