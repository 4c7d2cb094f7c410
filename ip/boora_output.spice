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

* bias the release timer
* The sink gets its own copy of nbias. Its drain swings the full rail, and with its gate on nbias
* each swing kicked the comparator's tail, so ok chattered on slow rising crossings.
xsr1 sink_ref nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.1 of a bias unit, least extra current
xsr2 sink_ref sink_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, as xsr3
xsr3 sink_bias sink_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with xsr2
xsr4 sink_bias sink_bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsr1, so their narrow-width errors cancel over temperature

* time the release
* rail_low falls through a starved sink, so a good reading must last a few microseconds before the filter
* node reaches the falling threshold, while a low reading recharges it through the resistors alone.
* The sink follows the bias, as the tail does, so the release time tracks the comparator's settling.
xsink sink sink_bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.12 l=4 ad=0.32 as=0.32 pd=2.82 ps=2.82 $ 2.7 times xsr4, 5.2 us at tt

* detect a fast drop of the rail
* memory holds the rail less one diode drop on its MIM plate. A fall faster than xds can follow
* turns xdm1 and xdm2 off, and xdo pulls steady down. The comparator sees such a dip only after its
* response time, which can come after the release time has run out.
* The detector draws only while RESET_N is low. Until memory has settled after arming it reads a
* drop, which only presets the filter.
xdr det_feed sink_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight times xsr3, 0.13 uA at slow_cold for speed
xda det_bias bad det_feed VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ arms the detector
xdb det_bias det_bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ own diode, clear of the timer's kicks
xdd memory memory VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xdc memory VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, so falls slower than about 0.2 V/us at tt go unseen
xds memory det_bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1:1 with xdb
xdm1 steady memory VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units of xdd against one of xds, for margin over mismatch
xdm2 steady memory VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xdm1
xdo steady det_bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xds

* deglitch filter
xrdg1 rail_low string1 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ 110 kohm a unit, 250 ns with the 0.52 pF
xrdg2 string1 string2 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ four units fold into a short block
xrdg3 string2 string3 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ as xrdg2
xrdg4 string3 filtered VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ as xrdg2
* The capacitance is split 0.4 to VDD and 0.6 to VSS. The falling threshold moves with about 0.46 of
* the rail, so a fast fall lifts the filter node away from it instead of dragging it across, and
* 0.4 of the rail still holds the node above both thresholds on a power-up below 0.8 V.
xcdg VDD filtered sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 0.21 pF
xcdv filtered VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 0.31 pF, 0.52 pF in all, small plates and a long string for the least area

* preset the filter to rail low
xpre filtered hold_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, fills 0.52 pF within 0.15 us at 1 V and -40 C; l=1 for its leakage at ff, 105 C

* restart the release time on a fast drop
* Only while RESET_N is low, so a dip after the release is still left to the comparator and the
* deglitch filter. RESET_N rather than released gates the path, because released would cut it off
* halfway through a flip that the detector could still reverse.
xdp1 drop_mid steady VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least load on steady, and not lvt because steady idles 50 mV below VDD
xdp2 filtered RESET_N drop_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdp1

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
Cw_sink_ref sink_ref VSS 1f
Cw_sink_bias sink_bias VSS 1f
Cw_memory memory VSS 1f
Cw_steady steady VSS 1f
Cw_det_feed det_feed VSS 1f
Cw_det_bias det_bias VSS 1f
Cw_drop_mid drop_mid VSS 1f
Cw_filtered filtered VSS 3f
Cw_ptap ptap VSS 1f
Cw_ntap ntap VSS 1f
Cw_released released VSS 3f
Cw_bad bad VSS 3f
Cw_pull_mid pull_mid VSS 1f
Cw_reset RESET_N VSS 5f

.ends boora_output
