* The nor3_1 ports and one that Liberty does not know
.subckt sky130_fd_sc_hd__nor3_1 A B C D VGND VNB VPB VPWR Y
.ends
