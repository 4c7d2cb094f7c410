BOORA quiescent current

.include ip/boora.spice
.include benches/testbench.spice

* power-up to the corner supply, then average over 100 us once settled
vsup sup 0 pwl(0 0 20u {vdd})

.control
set num_threads=1
save v(RESET_N) i(vsup)
tran 10n 400u 0 1u

* check that the part came up
meas tran up_level find v(RESET_N) at=300u
if up_level < 1.5
  echo "iq: RESET_N did not rise after power-up"
  quit 1
end

meas tran supply_avg avg i(vsup) from=300u to=400u
let idle_ua = -supply_avg * 1e6
echo "idle_ua = $&idle_ua"
.endc

.end
