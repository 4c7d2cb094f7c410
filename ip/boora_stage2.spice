* BOORA second stage

.subckt boora_stage2 VDD VSS o1 nbias ok uv

* common source, small to keep o1 light; 1/4 switches within 1 mV (at the supply) of the first
* stage's balance point at every corner, where 1/3 switched 3.5 to 4.9 mV late
xmp cs o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load, one bias unit
xmn cs nbias VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* uv and ok; long channels limit the crowbar current while cs moves slowly
xiup uv cs VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiun uv cs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiop ok uv VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xion ok uv VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* estimated wire loads
Cw_cs cs VSS 5f
Cw_uv uv VSS 10f
Cw_ok ok VSS 5f

.ends boora_stage2
