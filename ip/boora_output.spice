* BOORA output stage
.subckt boora_output VDD VSS ok hold RESET_N

* invert ok ahead of the filter
* The filter node then rises when the rail is lost, so the reset edge is judged by the nfet side of the
* Schmitt trigger. A falling input would wait for a pfet_01v8 to reach its 1 V threshold at ss, -40 C.
XMpi rail_low ok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load is the 440 kohm string only
XMni rail_low ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* deglitch filter
XRdg1 rail_low string1 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ 110 kohm a unit, 250 ns at tt with the 0.52 pF and the string's own capacitance
XRdg2 string1 string2 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ four units fold into a short block
XRdg3 string2 string3 VSS sky130_fd_pr__res_high_po w=0.35 l=110
XRdg4 string3 filtered VSS sky130_fd_pr__res_high_po w=0.35 l=110
XCdg filtered VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, small plate and long string for the least area

* Schmitt trigger
XMp1 ptap filtered VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ against Mp3, sets the falling threshold
XMp2 good filtered ptap VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5 keeps ff, 105 C leakage at pA
XMp3 VSS good ptap VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback
XMn1 ntap filtered VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ against Mn3, sets the rising threshold near VDD/2
XMn2 good filtered ntap VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3 VDD good ntap VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak feedback

* buffer to the driver
XMpb bad good VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 fF of driver gates
XMnb bad good VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output NOR of bad and hold
XMph pull_mid hold VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ blocks the pull-up while hold is high
XMpr RESET_N bad pull_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises 0.5 pF in about 10 ns at ss; L 0.35 for leakage
XMnr RESET_N bad VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges 0.5 pF in a few ns at ss, 1.71 V
XMnh RESET_N hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ LVT, so 0.6 V on hold already clears 0.5 pF at ss, -40 C; 1 nA leakage at ff, 105 C

* wire loads
Cw_rail_low rail_low VSS 1f $ estimated wire load
Cw_filtered filtered VSS 3f $ estimated wire load
Cw_ptap ptap VSS 1f $ estimated wire load
Cw_ntap ntap VSS 1f $ estimated wire load
Cw_good good VSS 2f $ estimated wire load
Cw_bad bad VSS 3f $ estimated wire load
Cw_pull_mid pull_mid VSS 1f $ estimated wire load
Cw_reset RESET_N VSS 5f $ estimated wire load

.ends boora_output
