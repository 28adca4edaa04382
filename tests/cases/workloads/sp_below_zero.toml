# SP just below 0

[sky130_fd_sc_hd__nor3_1]
A = -0.01
B = 0.5
C = 0.5
