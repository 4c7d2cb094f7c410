BOORA response to a supply step

.include ip/boora.spice
.include benches/testbench.spice

.param low = 1.5

* power-up, settle at 1.8 V, then a 100 ns step down at 200 us
vsup sup 0 pwl(0 0 20u 1.8 200u 1.8 200.1u {low})

.control
set num_threads=1
save v(VDD) v(RESET_N)
tran 2n 215u 0 0.5u

* check that the part came up
meas tran up_level find v(RESET_N) at=199u
if up_level < 1.5
  echo "step: RESET_N did not rise before the step"
  quit 1
end

meas tran t_reset when v(RESET_N)=0.2 fall=1 td=200u
let delay_us = (t_reset - 200u) * 1e6
echo "delay_us = $&delay_us"
.endc

.end
