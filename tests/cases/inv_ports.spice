* port order test netlist
.subckt sky130_fd_sc_hd__inv_2_x A Y
.ends
.SUBCKT sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
