* Stand-in reset load
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
c1 A VGND 2f
r1 X VGND 1meg
.ends sky130_fd_sc_hd__buf_4
