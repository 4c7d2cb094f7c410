* BOORA output stage

.subckt boora_output VDD VSS ok hold released a b RESET_N

* invert hold for the presets
xhp hold_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one gate
xhn hold_n hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so hold_n is low from 0.8 V

* invert ok ahead of the filter
* The filter node then rises when the rail is lost, so the reset edge is judged by the nfet side of the
* Schmitt trigger. A falling input would wait for a pfet_01v8 to reach its 1 V threshold at ss, -40 C.
xpi rail_low ok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load is the 440 kohm string only
xni rail_low ok sink VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only, the sink limits

* set the release time from a resistor while RESET_N is low
* Mirrors of nbias spread the release time 3:1 over mismatch, because the bias unit runs near
* moderate inversion. A resistor current hardly varies over mismatch, and the diode and the sink run in
* strong inversion at 0.27 V of overdrive. The keeper holds rail_low down once the reference is off.
xtsw timer_top released VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
* Each unit is drawn as five folds of 69.2 um, which LVS joins in series. With 1.0 kohm of heads a fold
* the unit is 349 kohm at tt, as the generic w=0.35 l=350 was in the models that are simulated.
xrt1 timer_top timer1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346 $ four 349 kohm units, about 1 uA at 1.8 V, tt
xrt2 timer1 timer2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346
xrt3 timer2 timer3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346
xrt4 timer3 timer_ref VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346
xtd timer_ref timer_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 0.1, 40 um2 for 1% matching
xsink1 sink timer_ref sink_mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series for L 40, 0.21 of the diode, 5 us at tt
xsink2 sink_mid timer_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsink1
xkeep sink released VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ beats leakage only, xni isolates it when ok falls

* bias the drop detector from the timer's reference while RESET_N is low
* The comparator's nbias is kept out of this block. Its first stage reads a dip of nbias as a low rail,
* and bad, det_bias and the arming switch all swing at the release.
xdn det_switch timer_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.36 l=20 ad=0.39 as=0.39 pd=3.3 ps=3.3 $ 0.68 of xtd, 0.45 uA at 1.6 V, tt
xde det_ref bad det_switch VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ arms the detector
xdr det_ref det_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdf det_bias det_ref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xdr
xdb det_bias det_bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdt det_tail det_bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 times xdb, 18 uA at tt for a fast decision
xdo det_bias released VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the tail off once released, 0.36 uA of leakage at fs, 105 C otherwise

* filter both branch nodes and lead bd from the rail
* Both inputs are low-passed with the same 0.26 us, and bd follows a rail step through xcf, so the
* pair sees the rail's own level at every frequency, 1 to 1.4 times the DC slope. Ripple then counts
* only as deep as it is, and a dip is seen as it arrives.
* A capacitor with a supply on one side has the supply on its bottom plate (met3, the second terminal),
* which carries the plate's capacitance to the substrate.
xra a ad VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346 $ five folds of 69.2 um, as xrt1
xca ad VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xrb b bd VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346 $ as xra
xcb bd VSS sky130_fd_pr__cap_mim_m3_1 w=18.14 l=18.14 $ with xcf, the same area as xca
xcf bd VDD sky130_fd_pr__cap_mim_m3_1 w=8.43 l=8.43 $ sets the lead, 1.35 times the slope of a - b with VDD

* compare ad with bd
* xsa is narrower, so the detector reads a dip only when the rail is about 15 mV below the rising trip.
xsa det_out ad det_tail VSS sky130_fd_pr__nfet_01v8_lvt w=58 l=2 ad=16.82 as=16.82 pd=116.58 ps=116.58 $ 0.74 mV sigma with the mirror
xsb det_mir bd det_tail VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 1.2 mV above xsa at the decision
xma det_mir det_mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong inversion, a fifth of the pair's gm
xmo det_out det_mir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xma
xdz det_out bad VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reads good while disarmed

* threshold the detector
* The common source runs at the mirror's current density, so it switches where det_out equals det_mir.
xdc det_high det_out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=6 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ a fifth of xmo at a fifth of its current
xdl det_high det_bias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xdb
xdh det_high released VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds det_high low once released, where xdl is off
xsp steady det_high VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn steady det_high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* deglitch filter
* Each unit is drawn as two folds of 54.5 um, 110 kohm at tt as the generic w=0.35 l=110 was.
xrdg1 rail_low string1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=109 $ 110 kohm a unit, 250 ns with the 0.52 pF
xrdg2 string1 string2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=109 $ four units fold into a short block
xrdg3 string2 string3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=109 $ as xrdg2
xrdg4 string3 filtered VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=109 $ as xrdg2
* The capacitance is split 0.4 to VDD and 0.6 to VSS. The falling threshold moves with about 0.46 of
* the rail, so a fast fall lifts the filter node away from it instead of dragging it across, and
* 0.4 of the rail still holds the node above both thresholds on a power-up below 0.8 V.
xcdg filtered VDD sky130_fd_pr__cap_mim_m3_1 w=10.03 l=10.03 $ 0.21 pF with the 7 fF of wiring to VDD
xcdv filtered VSS sky130_fd_pr__cap_mim_m3_1 w=12.17 l=12.17 $ 0.31 pF with the 16 fF of wiring to VSS, 0.52 pF in all, small plates and a long string for the least area

* preset the filter to rail low
xpre filtered hold_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, fills 0.52 pF within 0.15 us at 1 V and -40 C; l=1 for its leakage at ff, 105 C

* restart the release time on a dip
* Only while RESET_N is low, so a dip after the release is still left to the comparator and the
* deglitch filter. RESET_N rather than released gates the path, because released would cut it off
* halfway through a flip that the detector could still reverse.
xdp1 drop_mid steady VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ least load on steady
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

.ends boora_output
