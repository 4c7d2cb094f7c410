BOORA trip points from slow supply crossings

.include ip/boora.spice
.include benches/testbench.spice

* The sweeps are quasi-static, so they run at reltol=1e-3, which reads their figures within a
* fraction of a millivolt of reltol=1e-4 in under half the time (recorded runs, "Bench cost").
* xmu=0.4 damps the trapezoidal rule, which at this tolerance can ring a settled latch into a
* false edge (failures, "Numerical bump with a loose tolerance").
.options reltol=1e-3 xmu=0.4

.param rate = 0.05
.csparam crossing_rate = {rate}

* supply after the power-up to 1.85 V
* The first run approaches 1.70 V and falls at 1 mV/us to 1.45 V, which places the falling trip.
* Later runs rewrite the corners with alter, which keeps the parsed circuit. A reset would read
* the netlist and the models again, 0.3 s a run.
.param va = 1.70
.param tb = 360u
.param vb = 1.45
.param tc = 370u
.param vc = 1.45
.param td = 380u
.param vd = 1.45
vsup sup 0 pwl(0 0 20u 1.85 100u 1.85 110u {va} {tb} {vb} {tc} {vc} {td} {vd})

.control
set num_threads=1
save v(VDD) v(RESET_N)

* place the falling trip
tran 1u 365u 0 5u
meas tran up_level find v(RESET_N) at=100u
if up_level < 1.5
  echo "trip: RESET_N did not rise after power-up"
  quit 1
end
let half = v(RESET_N) - 0.5 * v(VDD)
meas tran t_placed when half=0 fall=1 td=100u
meas tran placed_v find v(VDD) at=t_placed

* falling run: from 12 mV above the placed trip down 18 mV at {rate} mV/us, then 100 mV more at
* 1 mV/us
* The slow crossing lay 1.8 mV below to 3.6 mV above the placed trip in every run of the sign-off. A
* monitor that chatters, such as a planted fault, can fall only later, and the fast tail still gives
* it a reading, with its lag, rather than no figure.
let fall_top = placed_v + 0.012
let fall_bottom = fall_top - 0.018
let fall_end = 110u + 0.018 / crossing_rate * 1e-3
let tail_bottom = fall_bottom - 0.1
let tail_end = fall_end + 100u
let flat_1 = tail_end + 1u
let flat_2 = tail_end + 2u
let tstop = tail_end + 5u
set fall_top = "$&fall_top"
set fall_bottom = "$&fall_bottom"
set placed = "$&placed_v"
alter @vsup[pwl] = [ 0 0 20u 1.85 100u 1.85 110u $&fall_top $&fall_end $&fall_bottom $&tail_end $&tail_bottom $&flat_1 $&tail_bottom $&flat_2 $&tail_bottom ]
tran 1u $&tstop 0 5u

* falling crossing of half the supply, settled after the approach
let half = v(RESET_N) - 0.5 * v(VDD)
meas tran approach_level find v(RESET_N) at=110u
if approach_level < 1.5
  echo "trip: RESET_N fell on the approach, above $fall_top V"
  quit 1
end
let below = (half lt 0) * (time gt 110u)
if vecmax(below) = 0
  echo "trip: RESET_N did not fall within 100 mV below the slow ramp"
  quit 1
end
meas tran t_fall when half=0 fall=1 td=110u
meas tran fall_v find v(VDD) at=t_fall

* read a trip that lies above the slow ramp again, from 100 mV above the placed trip at 1 mV/us
* A monitor with a fault can trip higher once settled than on the placing run, and is then read with
* its lag rather than given no figure.
if fall_v > $fall_top - 0.005
  echo "trip: RESET_N fell within 5 mV of the start of the slow ramp, at $&fall_v V, read again at 1 mV/us"
  let high_top = $placed + 0.1
  let high_end = 110u + 200u
  let high_bottom = high_top - 0.2
  let tstop = high_end + 5u
  set high_top = "$&high_top"
  alter @vsup[pwl] = [ 0 0 20u 1.85 100u 1.85 110u $&high_top $&high_end $&high_bottom ]
  tran 1u $&tstop 0 5u
  let half = v(RESET_N) - 0.5 * v(VDD)
  meas tran approach_level find v(RESET_N) at=110u
  if approach_level < 1.5
    echo "trip: RESET_N fell on the approach, above $high_top V"
    quit 1
  end
  let below = (half lt 0) * (time gt 110u)
  if vecmax(below) = 0
    echo "trip: RESET_N did not fall on the fast ramp"
    quit 1
  end
  meas tran t_fall when half=0 fall=1 td=110u
  meas tran fall_v find v(VDD) at=t_fall
  if fall_v > $high_top - 0.005
    echo "trip: RESET_N fell within 5 mV of the start of the fast ramp, at $&fall_v V"
    quit 1
  end
end
if fall_v < $fall_bottom
  echo "trip: RESET_N fell only below the slow ramp, at $&fall_v V, read at 1 mV/us"
end

* rising run: a dip to 1.42 V, a fast approach to 5 mV above the falling trip just measured, then
* 1 mV/us to 15 mV above it, 30 mV at {rate} mV/us and 15 mV more at 1 mV/us
* The slow part spans 15 to 45 mV of hysteresis, around the 20 to 40 mV that a part must have. A
* rising trip outside it is still read, with the lag of the fast ramp, and fails on its figure.
set fall = "$&fall_v"
let rise_start = fall_v + 0.005
let slow_start = fall_v + 0.015
let slow_top = fall_v + 0.045
let rise_top = fall_v + 0.060
let slow_begin = 150u
let slow_end = slow_begin + 0.030 / crossing_rate * 1e-3
let rise_end = slow_end + 15u
let tstop = rise_end + 5u
set rise_start = "$&rise_start"
alter @vsup[pwl] = [ 0 0 20u 1.85 100u 1.85 110u 1.42 130u 1.42 140u $&rise_start $&slow_begin $&slow_start $&slow_end $&slow_top $&rise_end $&rise_top ]
tran 1u $&tstop 0 5u

* rising crossing, which must come after the approach and clear of it
let half = v(RESET_N) - 0.5 * v(VDD)
meas tran low_level find v(RESET_N) at=125u
if low_level > 0.2
  echo "trip: RESET_N did not fall in the dip before the rising run"
  quit 1
end
let above = (half gt 0) * (time gt 130u)

* read a rising trip that lies above the slow ramp again, at 1 mV/us to 110 mV above the falling trip
* A part whose drop detector reads a dip above its comparator's rising threshold is released only
* above the detector's level, and is then read with its lag rather than given no figure.
if vecmax(above) = 0
  echo "trip: RESET_N did not rise within 60 mV above the falling trip, read again at 1 mV/us"
  let high_top = $fall + 0.110
  let high_end = 140u + 105u
  let flat_end = high_end + 15u
  alter @vsup[pwl] = [ 0 0 20u 1.85 100u 1.85 110u 1.42 130u 1.42 140u $rise_start $&high_end $&high_top $&flat_end $&high_top ]
  tran 1u $&flat_end 0 5u
  let half = v(RESET_N) - 0.5 * v(VDD)
  meas tran low_level find v(RESET_N) at=125u
  if low_level > 0.2
    echo "trip: RESET_N did not fall in the dip before the rising run"
    quit 1
  end
  let above = (half gt 0) * (time gt 130u)
  if vecmax(above) = 0
    echo "trip: RESET_N did not rise within 110 mV above the falling trip"
    quit 1
  end
end
meas tran t_rise when half=0 rise=1 td=100u
if t_rise < 140u
  echo "trip: RESET_N rose on the approach, before the rising ramp"
  quit 1
end
meas tran rise_v find v(VDD) at=t_rise
if rise_v < $rise_start + 0.005
  echo "trip: RESET_N rose within 5 mV of the start of the rising ramp, at $&rise_v V"
  quit 1
end
let hyst = 1000 * (rise_v - $fall)
echo "hyst_mv = $&hyst"
.endc

.end
