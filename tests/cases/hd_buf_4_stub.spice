* Buffer stub, input capacitance only

.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
cin A VGND 2.4f
rout X VGND 1meg
.ends sky130_fd_sc_hd__buf_4
