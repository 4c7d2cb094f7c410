BOORA trip points from slow supply crossings

.include ip/boora.spice
.include benches/testbench.spice

.param rate = 0.05
.param crossing_rate = {rate}
.param slow = {0.2 / crossing_rate * 1e-3}
.csparam tstop = {170u + 2 * slow}

* power-up, fast approach, then 0.2 V at {rate} mV/us each way
vsup sup 0 pwl(0 0 20u 1.85 100u 1.85 110u 1.70 {110u + slow} 1.50 {120u + slow} 1.42
+ {140u + slow} 1.42 {150u + slow} 1.56 {150u + 2 * slow} 1.76 {160u + 2 * slow} 1.85)

.control
set num_threads=1
save v(VDD) v(RESET_N)
tran 0.5u $&tstop 0 2u

* check that the part came up
meas tran up_level find v(RESET_N) at=100u
if up_level < 1.5
  echo "trip: RESET_N did not rise after power-up"
  quit 1
end

* crossings of half the supply
let half = v(RESET_N) - 0.5 * v(VDD)
meas tran t_fall when half=0 fall=1 td=100u
meas tran t_rise when half=0 rise=1 td=t_fall
meas tran fall_v find v(VDD) at=t_fall
meas tran rise_v find v(VDD) at=t_rise
let hyst = 1000 * (rise_v - fall_v)
echo "hyst_mv = $&hyst"
.endc

.end
