* Port line of the three-state buffer for the characteriser's tests, written for them
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
.ends
