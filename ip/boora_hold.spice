* BOORA hold
.subckt boora_hold VDD VSS hold

* sense the supply
XMdiode VDD VDD sense VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so it runs dense and its drop drifts little with temperature
XRsense1 sense tap1 VSS sky130_fd_pr__res_high_po w=0.35 l=450 $ ten 450 kohm units, 0.2 uA at 1.8 V
XRsense2 tap1 tap2 VSS sky130_fd_pr__res_high_po w=0.35 l=450
XRsense3 tap2 tap3 VSS sky130_fd_pr__res_high_po w=0.35 l=450
XRsense4 tap3 tap4 VSS sky130_fd_pr__res_high_po w=0.35 l=450
XRsense5 tap4 tap5 VSS sky130_fd_pr__res_high_po w=0.35 l=450
XRsense6 tap5 tap6 VSS sky130_fd_pr__res_high_po w=0.35 l=450
XRsense7 tap6 tap7 VSS sky130_fd_pr__res_high_po w=0.35 l=450
XRsense8 tap7 tap8 VSS sky130_fd_pr__res_high_po w=0.35 l=450
XRsense9 tap8 tap9 VSS sky130_fd_pr__res_high_po w=0.35 l=450
XRsense10 tap9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=450

* detect the threshold
XMdetect detect sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ width sets V_hold, 1.28 V at tt
XMpullup detect sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest bin, 0.1 uA at 1.8 V; lvt so detect stays high at 0.8 V

* buffer to hold
XMreleasen release detect VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong against its pfet, so a small rise of detect flips it
XMreleasep release detect VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, low trip point
XCrelease release VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF holds release low during a 10 us power-up
XMholdn hold release VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold only drives two gates
XMholdp hold release VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so hold reaches VDD at 0.8 V, ss, -40 C

* catch fast drops
* The reservoir keeps the supply of the last microsecond, so the kick pfet conducts only
* when VDD falls faster than that by more than a threshold. It stays off in DC and on rising ramps.
* Its body is the reservoir, because a body on VDD would clamp the reservoir one diode above VDD.
XRreservoir1 VDD feed1 VSS sky130_fd_pr__res_high_po w=0.35 l=450 $ four units, 1.8 Mohm, 0.5 us with the cap
XRreservoir2 feed1 feed2 VSS sky130_fd_pr__res_high_po w=0.35 l=450
XRreservoir3 feed2 feed3 VSS sky130_fd_pr__res_high_po w=0.35 l=450
XRreservoir4 feed3 reservoir VSS sky130_fd_pr__res_high_po w=0.35 l=450
XCreservoir reservoir VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF
XMkick detect VDD reservoir reservoir sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short lvt, so a drop to 1.2 V still fires it at ss, -40 C

* estimated wire loads
Cw_sense sense VSS 2f $ estimated wire load
Cw_detect detect VSS 1f $ estimated wire load
Cw_release release VSS 1f $ estimated wire load
Cw_reservoir reservoir VSS 2f $ estimated wire load
Cw_hold hold VSS 5f $ estimated wire load, route to boora_output

.ends boora_hold
