* BOORA bias

.subckt boora_bias VDD VSS nbias

* 2.8 Mohm of narrow res_high_po, 0.45 uA at 1.8 V, tt; each unit it feeds must still give
* 0.33 uA at 1.5 V with ss, high R and -40 C, so that the tail keeps 1 uA
* Each unit is drawn as five folds of 69.2 um, which LVS joins in series, and the folds' contacts
* bring the string to 2.79 Mohm, as eight undivided 350 um units would be.
xrb_1 VDD n1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346
xrb_2 n1 n2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346
xrb_3 n2 n3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346
xrb_4 n3 n4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346
xrb_5 n4 n5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346
xrb_6 n5 n6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346
xrb_7 n6 n7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346
xrb_8 n7 nbias VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=346

* diode, the unit that the tail and stage-2 load repeat
xmb nbias nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold nbias
* The first stage reads a dip of nbias as a low rail, so the line carries 1 pF against whatever couples
* onto it. The charge also keeps the tail current through a short deep dip of the rail, which the
* comparator must still read as low.
xcn nbias VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, drawn over the string

.ends boora_bias
