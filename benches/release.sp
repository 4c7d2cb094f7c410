BOORA release time and current during reset

.include ip/boora.spice
.include benches/testbench.spice

* power-up to 1.5 V, below the falling trip, then a 100 ns step to the corner supply at 50 us
vsup sup 0 pwl(0 0 20u 1.5 50u 1.5 50.1u {vdd})

.control
set num_threads=1
save v(VDD) v(RESET_N) v(xdut.ok) i(vsup)
tran 2n 80u 0 0.2u

* current drawn while RESET_N is held low at 1.5 V
meas tran low_level max v(RESET_N) from=30u to=50u
if low_level > 0.2
  echo "release: RESET_N is not low at 1.5 V"
  quit 1
end
meas tran supply_avg avg i(vsup) from=40u to=50u
let reset_ua = -supply_avg * 1e6
echo "reset_ua = $&reset_ua"

* release from the step, and from ok reading good
meas tran t_ok when v(xdut.ok)=0.5*v(VDD) rise=1 td=50u
meas tran t_release when v(RESET_N)=0.5*v(VDD) rise=1 td=50u
let release_us = (t_release - 50u) * 1e6
let timer_us = (t_release - t_ok) * 1e6
echo "release_us = $&release_us"
echo "timer_us = $&timer_us"
.endc

.end
