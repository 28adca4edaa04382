# No entry for nor3_1

[sky130_fd_sc_hd__nand2_1]
A = 0.5
B = 0.5
