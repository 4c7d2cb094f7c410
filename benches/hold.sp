BOORA hold assertion on supply falls

.param depth = 0.1
.param edge = 1u
.csparam fall_depth = {depth}
.csparam fall_edge = {edge}
.csparam supply = {vdd}

* settled at {vdd}, a quick approach to 1.6 V, then 1 mV/us down to 0.4 V
* The fall runs rewrite the corners with alter, which keeps the parsed circuit.
vsup sup 0 pwl(0 {vdd} 30u {vdd} 40u 1.6 1240u 0.4)
rsup sup VDD 1

xhold VDD 0 hold boora_hold

* gate load of stage 2 (xop1, xon2) and of the output block (xhp, xhn, xnpre, xph, xnh)
* Drains are tied to the sources, so the Miller part of the load is left out.
xop1 VDD hold VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2 0 hold 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xhp VDD hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhn 0 hold 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpre 0 hold 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xph VDD hold VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnh 0 hold 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(VDD) v(hold)

* place V_hold on the slow fall
tran 0.1u 1240u 0 2u
let hold_half = v(hold) - 0.5 * v(VDD)
meas tran before_slow find hold_half at=39u
if before_slow > 0
  echo "hold: the hold is asserted at the corner supply before the slow fall"
  quit 1
end
if vecmax((hold_half gt 0) * (time gt 40u)) < 1
  echo "hold: the hold is not asserted on the slow fall"
  quit 1
end
meas tran t_slow when hold_half=0 rise=1 td=40u
meas tran hold_v find v(VDD) at=t_slow
set hold_level = "$&hold_v"

* fall from the corner supply to {depth} below V_hold
let fall_level = hold_v - fall_depth
let fall_stop = 60u + fall_edge
let fall_step = fall_edge / 20
if fall_step > 20n
  let fall_step = 20n
end
let fall_start = 50u
let fall_end = 50u + fall_edge
alter @vsup[pwl] = [ 0 $&supply 30u $&supply $&fall_start $&supply $&fall_end $&fall_level ]
tran 1n $&fall_stop 0 $&fall_step
let hold_half = v(hold) - 0.5 * v(VDD)
meas tran before_fall find hold_half at=49u
if before_fall > 0
  echo "hold: the hold is asserted at the corner supply before the fall"
  quit 1
end

* rail crossings of V_hold and 1.54 V
meas tran t_hold_level when v(VDD)=$hold_level fall=1 td=50u
meas tran t_trip_level when v(VDD)=1.54 fall=1 td=50u

* assertion, or the end of the run where there is none, so the row fails on its figure
if vecmax(hold_half * (time gt 50u)) > 0
  meas tran t_assert when hold_half=0 rise=1 td=50u
else
  echo "hold: the hold is not asserted by the end of the run"
  let t_assert = fall_stop
end

* delay after the rail passes V_hold and 1.54 V, zero where the hold asserts first
let delay_us = 1e6 * (t_assert - t_hold_level)
if delay_us < 0
  let delay_us = 0
end
let after_trip_us = 1e6 * (t_assert - t_trip_level)
if after_trip_us < 0
  let after_trip_us = 0
end
echo "delay_us = $&delay_us"
echo "after_trip_us = $&after_trip_us"
.endc

.end
