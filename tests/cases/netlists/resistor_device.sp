* A device that is neither NMOS nor PMOS
.subckt bad A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__res w=1e+06u l=150000u
.ends
