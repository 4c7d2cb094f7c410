* BOORA second stage

.subckt boora_stage2 VDD VSS o1 nbias hold released ok uv

* common source on o1
* W/L 1/4 switches within 1 mV (at the supply) of the first stage's balance point. The device is
* drawn at 0.5/2 because its gate is half the load on o1 and sets the reset delay.
xmp cs o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L of the balance point, least gate area
xmn cs nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit

* invert cs
xicp csn cs VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crowbar current while cs moves slowly
xicn csn cs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as its pfet

* block ok while the hold is asserted
xop1 nor1 hold VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the width of the nfets
xop2 ok csn nor1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xop1
xon1 ok csn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives only the output inverter and uv
xon2 ok hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ lvt, holds ok low from 0.8 V

* keep uv high until the output has released
* A good reading that has not yet lasted the release time must not take the hysteresis segment
* out, or a false good inside the hysteresis band would latch itself in.
xup1 uv ok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the 40 um divider switch gate in a few ns
xup2 uv released VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xup1
xun1 uv ok nand1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, matches the pfets
xun2 nand1 released VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xun1

.ends boora_stage2
