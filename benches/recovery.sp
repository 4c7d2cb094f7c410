BOORA release after a brown-out

.include ip/boora.spice
.include benches/testbench.spice

.param low = 0.8
.param dwell = 2u
.param back = 0
.param edge = 100n
.param level = {back > 0 ? back : vdd}
.param start = 60u
.csparam dip_start = {start}
.csparam dip_end = {start + 2 * edge + dwell}

* power-up to the corner supply, a dip to {low} for {dwell} with {edge} edges at 60 us, once the
* release after the power-up has settled, then a return to the corner supply, or to {back} where
* it is set, held for 100 us
vsup sup 0 pwl(0 0 20u {vdd} {start} {vdd} {start + edge} {low} {start + edge + dwell} {low}
+ {start + 2 * edge + dwell} {level})

.control
set num_threads=1
save v(VDD) v(RESET_N)
let tstop = dip_end + 100u
tran 2n $&tstop 0 0.5u

* check that the part came up
let up_time = dip_start - 1u
meas tran up_level find v(RESET_N) at=$&up_time
if up_level < 1.5
  echo "recovery: RESET_N did not rise before the dip"
  quit 1
end

* count the edges of RESET_N from the start of the dip, where it is high
let high = (v(RESET_N) gt 0.5 * v(VDD)) * (time gt dip_start) + (time le dip_start)
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let releases = mean(after gt before) * (points - 1)
let falls = mean(after lt before) * (points - 1)
echo "releases = $&releases"
echo "falls = $&falls"

* lowest supply at a release; the return level where there was none
let rising = (after gt before) * v(VDD)[1,points-1] + (after le before) * 10
let release_v = vecmin(rising)
if releases = 0
  let release_v = v(VDD)[points-1]
end
echo "release_v = $&release_v"

* release from the end of the dip
if releases > 0
  meas tran t_release when v(RESET_N)=0.9 rise=1 td=dip_end
  let release_us = (t_release - dip_end) * 1e6
  echo "release_us = $&release_us"
end

* RESET_N at the end, high after a return above the rising trip and low after one inside the band
let end_v = v(RESET_N)[length(v(RESET_N)) - 1]
echo "end_v = $&end_v"
.endc

.end
