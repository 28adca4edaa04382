* Buffer whose inner net already has the name of X0's shifted gate
.subckt taken A VGND VNB VPB VPWR X
X0 shifted_gate_x0 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 shifted_gate_x0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 X shifted_gate_x0 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X shifted_gate_x0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
