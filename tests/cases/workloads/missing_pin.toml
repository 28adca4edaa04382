# No SP for pin C

[sky130_fd_sc_hd__nor3_1]
A = 0.5
B = 0.5
