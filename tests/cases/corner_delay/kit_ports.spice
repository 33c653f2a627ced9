* the ports of the kit's adder, in its own order; no devices
.subckt sky130_fd_sc_hd__fa_2 A B CIN VGND VNB VPB VPWR COUT SUM
.ends
