* A bare 3 fF capacitor on A in place of a cell
.subckt fixture A B C VGND VNB VPB VPWR Y
c_pin A VGND 3f
r_out Y VGND 1meg
.ends
