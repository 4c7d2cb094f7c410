* BOORA output stage

.subckt boora_output VDD VSS ok hold nbias released RESET_N

* invert hold for the presets
xhp hold_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one gate
xhn hold_n hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so hold_n is low from 0.8 V

* invert ok ahead of the filter
* The filter node then rises when the rail is lost, so the reset edge is judged by the nfet side of the
* Schmitt trigger. A falling input would wait for a pfet_01v8 to reach its 1 V threshold at ss, -40 C.
xpi rail_low ok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load is the 440 kohm string only
xni rail_low ok sink VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only, the sink limits

* time the release
* rail_low falls through a starved sink, so a good reading must last 3 to 8 us before the filter
* node reaches the falling threshold, while a low reading recharges it through the resistors alone.
* The sink follows the bias, as the tail does, so the release time tracks the comparator's settling.
xsink sink nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=4 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ 0.31 of a bias unit, 4.5 us at tt

* deglitch filter
xrdg1 rail_low string1 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ 110 kohm a unit, 250 ns with the 0.52 pF
xrdg2 string1 string2 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ four units fold into a short block
xrdg3 string2 string3 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ as xrdg2
xrdg4 string3 filtered VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ as xrdg2
* The capacitor returns to VDD, so the filter node powers up and rides supply steps at "rail low"
* even where the hold is late to assert.
xcdg VDD filtered sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, small plate and long string for the least area

* preset the filter to rail low
xpre filtered hold_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, fills 0.52 pF within 0.15 us at 1 V and -40 C; l=1 for its leakage at ff, 105 C

* Schmitt trigger
xp1 ptap filtered VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ against xp3, sets the falling threshold
xp2 released filtered ptap VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5 keeps ff, 105 C leakage at pA
xp3 VSS released ptap VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback
xn1 ntap filtered VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong against xn3, rising threshold below half the supply
xn2 released filtered ntap VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xn1, as the series pfets
xn3 VDD released ntap VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback, little hysteresis on the reset edge

* preset the trigger output to rail low
xnpre released hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt, effective from 0.8 V

* buffer to the driver
xpb bad released VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 fF of driver gates
xnb bad released VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xpb

* output NOR of bad and hold
xph pull_mid hold VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ blocks the pull-up while hold is high
xpr RESET_N bad pull_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises 0.5 pF in about 10 ns at ss, L 0.35 for leakage
xnr RESET_N bad VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges 0.5 pF in a few ns at ss, 1.71 V
xnh RESET_N hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, 0.6 V on hold clears 0.5 pF at ss, -40 C

* estimated wire loads
Cw_hold_n hold_n VSS 2f
Cw_rail_low rail_low VSS 1f
Cw_sink sink VSS 1f
Cw_filtered filtered VSS 3f
Cw_ptap ptap VSS 1f
Cw_ntap ntap VSS 1f
Cw_released released VSS 3f
Cw_bad bad VSS 3f
Cw_pull_mid pull_mid VSS 1f
Cw_reset RESET_N VSS 5f

.ends boora_output
