BOORA power-up and brown-out waveform

.include ip/boora.spice
.include benches/testbench.spice

* power-up to 1.8 V in 100 us, held to 200 us, a 10 us fall to 1.45 V, 30 us low,
* a 10 us rise back to 1.8 V and 30 us more
vsup sup 0 pwl(0 0 100u 1.8 200u 1.8 210u 1.45 240u 1.45 250u 1.8 280u 1.8)

.control
set num_threads=1
save v(VDD) v(RESET_N)
tran 5n 280u 0 0.2u

* waveforms for the datasheet plot, in the run's own folder
set wr_singlescale
set wr_vecnames
wrdata wave.dat v(VDD) v(RESET_N)

* count the rising edges of RESET_N from the rail passing 0.8 V
meas tran t_start when v(VDD)=0.8 rise=1
let high = (v(RESET_N) gt 0.5 * v(VDD)) * (time gt t_start)
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let releases = mean(after gt before) * (points - 1)
echo "releases = $&releases"
.endc

.end
