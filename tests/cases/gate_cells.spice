* pin orders for the gate netlist tests, written for them; the nand's inputs are listed after its supplies
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__nand2_1 VGND VNB VPB VPWR A B
+ Y
.ends
.subckt sky130_fd_sc_hd__dfxbp_1 CLK D VGND VNB VPB VPWR Q Q_N
.ends
