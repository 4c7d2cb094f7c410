BOORA release after a brown-out

.include ip/boora.spice
.include benches/testbench.spice

.param low = 0.8
.param dwell = 2u
.param back = 0
.param edge = 100n
.param level = {back > 0 ? back : vdd}
.csparam dip_start = 200u
.csparam dip_end = {200u + 2 * edge + dwell}

* power-up to the corner supply, a dip to {low} for {dwell} with {edge} edges at 200 us, then a
* return to the corner supply, or to {back} where it is set, held for 100 us
vsup sup 0 pwl(0 0 20u {vdd} 200u {vdd} {200u + edge} {low} {200u + edge + dwell} {low}
+ {200u + 2 * edge + dwell} {level})

.control
set num_threads=1
save v(VDD) v(RESET_N)
let tstop = dip_end + 100u
tran 2n $&tstop 0 0.2u

* check that the part came up
meas tran up_level find v(RESET_N) at=199u
if up_level < 1.5
  echo "recovery: RESET_N did not rise before the dip"
  quit 1
end

* count the rising edges of RESET_N from the start of the dip
let high = (v(RESET_N) gt 0.5 * v(VDD)) * (time gt dip_start) + (time le dip_start)
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let releases = mean(after gt before) * (points - 1)
echo "releases = $&releases"

* lowest supply at a release; the return level where there was none
let rising = (after gt before) * v(VDD)[1,points-1] + (after le before) * 10
let release_v = vecmin(rising)
if releases = 0
  let release_v = v(VDD)[points-1]
end
echo "release_v = $&release_v"

* RESET_N after the return, which must be low when there was no release
meas tran end_v find v(RESET_N) at=$&tstop
.endc

.end
