* BOORA divider with trim and hysteresis

.subckt boora_divider VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 uv vdiv

* Every trim bit switches a top segment and a bottom segment together, so that R_th = Rt*Rb/(Rt+Rb)
* stays at 91 kohm at every code. The core draws its branch current through R_th, and an R_th that
* moved with the code would give each code its own drift over temperature.
* Units: 2.85/4.26 (0.63 kohm) in the top segments, 2.85/23.83 (2.86 kohm) in the bottom ones and
* 1.41/70 (16.4 kohm) in the fixed legs.

* hysteresis, in circuit while uv is high
xrh_1 VDD nh1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrh_2 nh1 nh2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrh_3 nh2 nt0 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xsh VDD uv nt0 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 95 ohm on at tt, 1.5% of the segment; the off leakage at ff, 105 C is 1.3 Mohm

* top bit 0
xrt0_1 nt0 nt1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xst0 nt0 TRIM0 nt1 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 95 ohm on at every temperature, allowed for in the unit lengths

* top bit 1
xrt1_1 nt1 nt11 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt1_2 nt11 nt2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xst1 nt1 TRIM1 nt2 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* top bit 2
xrt2_1 nt2 nt21 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt2_2 nt21 nt22 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt2_3 nt22 nt23 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt2_4 nt23 nt3 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xst2 nt2 TRIM2 nt3 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* top bit 3, in circuit at codes 0 to 7, shorted by the inverted TRIM3
xrt3_1 nt3 nt31 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt3_2 nt31 nt32 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt3_3 nt32 nt33 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt3_4 nt33 nt34 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt3_5 nt34 nt35 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt3_6 nt35 nt36 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt3_7 nt36 nt37 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrt3_8 nt37 nt4 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xst3 nt3 t3n nt4 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

xi3p t3n TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n t3n TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* fixed part of Rt
xrtf_1 nt4 ntf1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrtf_2 ntf1 ntf2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrtf_3 ntf2 ntf3 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrtf_4 ntf3 ntf4 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrtf_5 ntf4 ntf5 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrtf_6 ntf5 ntf6 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrtf_7 ntf6 ntf7 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrtf_8 ntf7 ntf8 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrtf_9 ntf8 ntf9 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrtf_10 ntf9 ntf10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrtf_11 ntf10 ntf11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrtf_12 ntf11 ntf12 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrtf_13 ntf12 ntf13 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrtf_14 ntf13 ntf14 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrtf_15 ntf14 vdiv VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70

* fixed part of Rb
xrbf_1 vdiv nbf1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_2 nbf1 nbf2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_3 nbf2 nbf3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_4 nbf3 nbf4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_5 nbf4 nbf5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_6 nbf5 nbf6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_7 nbf6 nbf7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_8 nbf7 nbf8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_9 nbf8 nbf9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_10 nbf9 nbf10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_11 nbf10 nbf11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_12 nbf11 nbf12 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_13 nbf12 nbf13 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_14 nbf13 nbf14 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_15 nbf14 nbf15 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_16 nbf15 nbf16 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_17 nbf16 nbf17 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_18 nbf17 nbf18 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_19 nbf18 nbf19 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_20 nbf19 nbf20 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=70
xrbf_21 nbf20 nbf21 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrbf_22 nbf21 nbf22 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrbf_23 nbf22 nbf23 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrbf_24 nbf23 nbf24 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrbf_25 nbf24 nbf25 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrbf_26 nbf25 nb4 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26

* The bottom segments sit at the VSS end of Rb, where the nfet switches get the full supply on
* their gates.

* bottom bit 3, in circuit at codes -8 to -1
xrb3_1 nb4 nb31 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrb3_2 nb31 nb32 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrb3_3 nb32 nb33 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=4.26
xrb3_4 nb33 nb34 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_5 nb34 nb35 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_6 nb35 nb36 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_7 nb36 nb37 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_8 nb37 nb38 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_9 nb38 nb39 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_10 nb39 nb310 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_11 nb310 nb311 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_12 nb311 nb312 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_13 nb312 nb313 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_14 nb313 nb314 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_15 nb314 nb315 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_16 nb315 nb316 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_17 nb316 nb317 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_18 nb317 nb318 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_19 nb318 nb319 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_20 nb319 nb320 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_21 nb320 nb321 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_22 nb321 nb322 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_23 nb322 nb323 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_24 nb323 nb324 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb3_25 nb324 nb3 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xsb3 nb4 t3n nb3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 110 ohm on at tt, 4% of a unit

* bottom bit 2
xrb2_1 nb3 nb21 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb2_2 nb21 nb22 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb2_3 nb22 nb23 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb2_4 nb23 nb24 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb2_5 nb24 nb25 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb2_6 nb25 nb26 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb2_7 nb26 nb27 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb2_8 nb27 nb2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xsb2 nb3 TRIM2 nb2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bottom bit 1
xrb1_1 nb2 nb11 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb1_2 nb11 nb12 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb1_3 nb12 nb13 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb1_4 nb13 nb1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xsb1 nb2 TRIM1 nb1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bottom bit 0
xrb0_1 nb1 nb01 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrb0_2 nb01 nb0 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xsb0 nb1 TRIM0 nb0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Rb must fall by about 8.6 kohm a step at negative codes and 5.7 kohm at positive ones, so at
* negative codes each bit also shorts one unit a step here, through a second nfet on TRIM3.

* bottom bit 2, negative codes
xrx2_1 nb0 nx21 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrx2_2 nx21 nx22 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrx2_3 nx22 nx23 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrx2_4 nx23 nx2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xsx2a nb0 TRIM2 nsx2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsx2b nsx2 TRIM3 nx2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bottom bit 1, negative codes
xrx1_1 nx2 nx11 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xrx1_2 nx11 nx1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xsx1a nx2 TRIM1 nsx1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsx1b nsx1 TRIM3 nx1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bottom bit 0, negative codes
xrx0_1 nx1 VSS VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=23.83
xsx0a nx1 TRIM0 nsx0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsx0b nsx0 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends boora_divider
