BOORA supply dip rejection

.include ip/boora.spice
.include benches/testbench.spice

* power-up, settle at 1.8 V, then a 50 ns dip to 1.5 V with 10 ns edges at 60 us
vsup sup 0 pwl(0 0 20u 1.8 60u 1.8 60.01u 1.5 60.06u 1.5 60.07u 1.8)

.control
set num_threads=1
save v(VDD) v(RESET_N)
tran 1n 75u 0 0.5u

* check that the part came up
meas tran up_level find v(RESET_N) at=59u
if up_level < 1.5
  echo "dip: RESET_N did not rise before the dip"
  quit 1
end

meas tran reset_n_min_v min v(RESET_N) from=60u to=75u
.endc

.end
