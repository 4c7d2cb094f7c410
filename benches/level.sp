BOORA drop detector's level against the comparator's rising threshold

.include ip/boora.spice
.include benches/testbench.spice

* power-up, a dip to 1.42 V that asserts RESET_N, then a rise at 0.2 mV/us from 1.55 V to 1.70 V
vsup sup 0 pwl(0 0 20u 1.85 60u 1.85 70u 1.42 90u 1.42 100u 1.55 850u 1.70)

.control
set num_threads=1
save v(VDD) v(RESET_N) v(xdut.ok) v(xdut.xoutput.steady)
tran 1u 850u 0 2u

* check that the dip asserted RESET_N
meas tran low_level find v(RESET_N) at=95u
if low_level > 0.2
  echo "level: RESET_N is not low after the dip"
  quit 1
end

* supply where the comparator reads good and where the detector stops reading a dip
meas tran t_good when v(xdut.ok)=0.5*v(VDD) rise=1 td=100u
meas tran good_v find v(VDD) at=t_good
meas tran t_clear when v(xdut.xoutput.steady)=0.5*v(VDD) rise=1 td=100u
meas tran clear_v find v(VDD) at=t_clear
let margin_mv = 1000 * (good_v - clear_v)
echo "margin_mv = $&margin_mv"
.endc

.end
