* Masters in the flow's CDL pin order

.SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ENDS
.SUBCKT sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ENDS
.SUBCKT sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ENDS
