* BOORA bandgap comparator core

.subckt boora_core VDD VSS vdiv nbias o1 a b

* branch resistors, 1.41/70 units (16.4 kohm) at a characterised width, interdigitated when drawn
* R1a and R1b: 23 units each, so that (R1 + 2 R_th)/R2 centres the bow of the trip with the divider's R_th of 91 kohm
xr1a_1 vdiv na1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_2 na1 na2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_3 na2 na3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_4 na3 na4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_5 na4 na5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_6 na5 na6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_7 na6 na7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_8 na7 na8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_9 na8 na9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_10 na9 na10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_11 na10 na11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_12 na11 na12 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_13 na12 na13 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_14 na13 na14 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_15 na14 na15 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_16 na15 na16 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_17 na16 na17 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_18 na17 na18 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_19 na18 na19 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_20 na19 na20 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_21 na20 na21 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_22 na21 na22 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1a_23 na22 a VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70

xr1b_1 vdiv nb1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_2 nb1 nb2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_3 nb2 nb3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_4 nb3 nb4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_5 nb4 nb5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_6 nb5 nb6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_7 nb6 nb7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_8 nb7 nb8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_9 nb8 nb9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_10 nb9 nb10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_11 nb10 nb11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_12 nb11 nb12 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_13 nb12 nb13 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_14 nb13 nb14 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_15 nb14 nb15 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_16 nb15 nb16 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_17 nb16 nb17 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_18 nb17 nb18 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_19 nb18 nb19 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_20 nb19 nb20 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_21 nb20 nb21 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_22 nb21 nb22 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr1b_23 nb22 b VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70

* R2: 4 units, VT ln12 / R2 = 1 uA a branch at the trip
xr2_1 b n2_1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr2_2 n2_1 n2_2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr2_3 n2_2 n2_3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xr2_4 n2_3 e12 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70

* grounded-base PNPs, 1:12, each unit its own instance for its own mismatch draw
xq1 VSS VSS a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_1 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_2 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_3 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_4 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_5 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_6 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_7 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_8 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_9 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_10 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_11 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq12_12 VSS VSS e12 sky130_fd_pr__pnp_05v5_W3p40L3p40

* input pair, two 25/4 fingers a side (200 um2, 0.39 mV sigma); 400 um2 put too much gate capacitance
* on the branch nodes for the 2 us response. W/L 25 keeps VGS near 0.26 V at ff, 105 C, where the
* branch nodes sit at 0.50 V, so the tail keeps 0.2 V.
xm1_1 d1 a tail VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1_2 d1 a tail VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2_1 o1 b tail VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2_2 o1 b tail VSS sky130_fd_pr__nfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* mirror, 10/20 (200 um2) in moderate inversion so gm_p/gm_n stays near 0.35
xmp1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2 o1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* clamp o1 one lvt threshold below d1
* In the good state o1 would fall to the tail node, 0.65 V below the stage-2 switching level, and the
* reset would wait for the slew back. d1 sits at that level, so o1 now starts within about 0.3 V of it.
* At balance o1 equals d1 and the clamp is off.
xmc d1 d1 o1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at half the tail

* tail, three bias units (1.5 uA at 1.8 V, tt)
xmt_1 tail nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt_2 tail nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt_3 tail nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends boora_core
