# One SP for the whole cell

sky130_fd_sc_hd__nor3_1 = 0.5
