BOORA whole-monitor sequence

.include ip/boora.spice
.include benches/testbench.spice

* power-up, steady, slow brown-out to 1.45 V, recovery, fast deep brown-out to 0.8 V for 2 us,
* recovery and power-down
vsup sup 0 pwl(0 0 100u {vdd} 250u {vdd} 270u 1.45 330u 1.45 350u {vdd}
+ 500u {vdd} 500.1u 0.8 502.1u 0.8 502.2u {vdd} 700u {vdd} 800u 0)

.control
set num_threads=1
save v(VDD) v(RESET_N)
tran 5n 820u 0 0.5u

* power-up: low at 1.0 V and 1.4 V
meas tran t_up_10 when v(VDD)=1.0 rise=1
meas tran t_up_14 when v(VDD)=1.4 rise=1
meas tran up_10_v find v(RESET_N) at=t_up_10
meas tran up_14_v find v(RESET_N) at=t_up_14

* steady supply: high
meas tran steady_v find v(RESET_N) at=245u
meas tran steady_supply find v(VDD) at=245u

* slow brown-out: low
meas tran brownout_v find v(RESET_N) at=325u

* recovery: high
meas tran recovered_v find v(RESET_N) at=495u

* fast deep brown-out: low within 2 us of the step
meas tran t_deep when v(RESET_N)=0.2 fall=1 td=500u
let deep_delay_us = (t_deep - 500u) * 1e6
echo "deep_delay_us = $&deep_delay_us"

* recovery after it: high
meas tran deep_recovered_v find v(RESET_N) at=695u

* power-down: low at 1.4 V and 1.0 V
meas tran t_down_14 when v(VDD)=1.4 fall=1 td=700u
meas tran t_down_10 when v(VDD)=1.0 fall=1 td=700u
meas tran down_14_v find v(RESET_N) at=t_down_14
meas tran down_10_v find v(RESET_N) at=t_down_10

* every state at its level
let high_level = 0.9 * steady_supply
let ok = 1
if up_10_v > 0.2
  let ok = 0
  echo "function: RESET_N high during power-up at 1.0 V"
end
if up_14_v > 0.2
  let ok = 0
  echo "function: RESET_N high during power-up at 1.4 V"
end
if steady_v < high_level
  let ok = 0
  echo "function: RESET_N low at the steady supply"
end
if brownout_v > 0.2
  let ok = 0
  echo "function: RESET_N high during the brown-out to 1.45 V"
end
if recovered_v < high_level
  let ok = 0
  echo "function: RESET_N low after recovery"
end
if deep_delay_us > 2
  let ok = 0
  echo "function: RESET_N not low within 2 us of the step to 0.8 V"
end
if deep_recovered_v < high_level
  let ok = 0
  echo "function: RESET_N low after the deep brown-out"
end
if down_14_v > 0.2
  let ok = 0
  echo "function: RESET_N high during power-down at 1.4 V"
end
if down_10_v > 0.2
  let ok = 0
  echo "function: RESET_N high during power-down at 1.0 V"
end
echo "ok = $&ok"
.endc

.end
