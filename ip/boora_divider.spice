* BOORA divider with trim and hysteresis

.subckt boora_divider VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 uv vdiv

* The trim and hysteresis segments sit at the top of Rt, where the trip is linear in Rt
* and the pfet switches see the full supply on their gates.
* Small units are 2.85/14.5 (1.8 kohm, about 8 mV of trip each).

* hysteresis, in circuit while uv is high
xrh_1 VDD nh1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xrh_2 nh1 nh2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xrh_3 nh2 nh3 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xrh_4 nh3 nt0 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xsh VDD uv nt0 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 110 ohm on at tt, 6% of a unit; the off leakage at ff, 105 C is 12 Mohm

* trim bit 0, +8 mV
xr0_1 nt0 nt1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xs0 nt0 TRIM0 nt1 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* trim bit 1, +16 mV
xr1_1 nt1 n11 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr1_2 n11 nt2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xs1 nt1 TRIM1 nt2 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* trim bit 2, +32 mV
xr2_1 nt2 n21 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr2_2 n21 n22 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr2_3 n22 n23 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr2_4 n23 nt3 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xs2 nt2 TRIM2 nt3 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* sign bit, -64 mV; in circuit at codes 0 to 7, shorted by an inverted TRIM3
xr3_1 nt3 n31 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr3_2 n31 n32 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr3_3 n32 n33 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr3_4 n33 n34 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr3_5 n34 n35 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr3_6 n35 n36 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr3_7 n36 n37 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xr3_8 n37 nt4 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xs3 nt3 t3n nt4 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xi3p t3n TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n t3n TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* fixed part of Rt, small units set the untrimmed trip
xrf_1 nt4 nf1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xrf_2 nf1 nf2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xrf_3 nf2 nf3 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xrf_4 nf3 nf4 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=14.5
xrt_1 nf4 ng1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrt_2 ng1 ng2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrt_3 ng2 ng3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrt_4 ng3 ng4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrt_5 ng4 ng5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrt_6 ng5 vdiv VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70

* Rb, 25 units of the core's 1.41/70, so Rt/Rb is near 0.3 and R_th near 95 kohm
xrb_1 vdiv nr1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_2 nr1 nr2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_3 nr2 nr3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_4 nr3 nr4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_5 nr4 nr5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_6 nr5 nr6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_7 nr6 nr7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_8 nr7 nr8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_9 nr8 nr9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_10 nr9 nr10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_11 nr10 nr11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_12 nr11 nr12 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_13 nr12 nr13 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_14 nr13 nr14 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_15 nr14 nr15 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_16 nr15 nr16 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_17 nr16 nr17 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_18 nr17 nr18 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_19 nr18 nr19 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_20 nr19 nr20 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_21 nr20 nr21 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_22 nr21 nr22 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_23 nr22 nr23 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_24 nr23 nr24 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrb_25 nr24 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70

* estimated wire loads
Cw_vdiv vdiv VSS 10f
Cw_nt0 nt0 VSS 2f

.ends boora_divider
