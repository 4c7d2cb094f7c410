* BOORA hold
.subckt boora_hold VDD VSS hold

* set the reference current
* Each unit is drawn as five folds of 89.23 um, which LVS joins in series. The simulation models
* take _0p35 as the generic res_high_po at w=0.35, with about 0.96 kohm for every head pair, so the
* five folds are 448.7 kohm at tt, as the 450 um unit was, and the unit unfolded is 0.9% less.
XRref1 VDD ref1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15 $ sixteen 450 kohm units, 0.17 uA at 1.8 V, tt
XRref2 ref1 ref2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref3 ref2 ref3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref4 ref3 ref4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref5 ref4 ref5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref6 ref5 ref6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref7 ref6 ref7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref8 ref7 ref8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref9 ref8 ref9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref10 ref9 ref10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref11 ref10 ref11 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref12 ref11 ref12 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref13 ref12 ref13 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref14 ref13 ref14 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref15 ref14 ref15 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRref16 ref15 nbias VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XMbias1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three small units, so nbias carries little gate load and follows fast ramps
XMbias2 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbias3 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense one pfet_01v8_lvt drop
* The stack tracks the mirror and stage 2 of the comparator, and the detect nfet below adds the nfet
* drop, so V_hold follows both device types as the lowest valid supply does.
XMstack sense sense VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ density sets the slope of V_hold with temperature, 3.9 mV sigma
XMstack_sink sense nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one bias unit, pulls sense down as soon as the rail falls

* source the pull-up current
* The pull-up gate rides on VDD through its own gate capacitance, so it keeps sourcing while the
* rail falls. A gate held by a resistor string would turn the pull-up off exactly then.
XMpu_sink pbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one bias unit
XMpu_diode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, so pbias follows VDD
XMpu detect pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1:1, one bias unit into detect

* add hysteresis while the hold is asserted
XMhyst hyst_tap pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ an eighth of the pull-up, 8 to 15 mV of hysteresis
XMhyst_switch detect release hyst_tap VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* detect the nfet drop
* The series nfet keeps detect from being pulled low until nbias has settled, because on a fast ramp
* the reference string lags and sense would otherwise release the hold early.
XMdetect detect sense detect_source VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ density with the stack pfet sets V_hold, 2.8 mV sigma
XMdetect_bias detect_source nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten bias units, a switch once nbias has settled
XCdetect detect VDD sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ with 6.6 fF of wiring, about 9 fF lifts detect with VDD on a power-up from 0 V

* catch fast drops
* The reservoir keeps the supply of the last half microsecond, so the kick pfet conducts only when
* VDD falls faster than that by more than a threshold. It stays off in DC, on rising ramps and on
* shallow dips. Its body is the reservoir, because a body on VDD would clamp the reservoir one
* diode above VDD.
XRreservoir1 VDD feed1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15 $ four units, 1.8 Mohm, 0.5 us with the cap, folded as the reference
XRreservoir2 feed1 feed2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRreservoir3 feed2 feed3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XRreservoir4 feed3 reservoir VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=446.15
XCreservoir reservoir VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF
XMkick detect VDD reservoir reservoir sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt, fires on a 1 V drop at ss, -40 C; weak, so a 0.3 V dip at ff, 105 C does not

* buffer to hold
XMrelease_n release detect VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, low trip point, so a slow rise of detect is seen early
XMrelease_p release detect VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against the nfet
XMhold_n hold release VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the release may be slow
XMhold_p hold release VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so hold reaches VDD at 0.8 V, ss, -40 C, into 20 fF of gates

.ends boora_hold
