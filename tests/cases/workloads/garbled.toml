# Unclosed table header

[sky130_fd_sc_hd__nor3_1
A = 0.5
