# SP just above 1

[sky130_fd_sc_hd__nor3_1]
A = 0.5
B = 1.01
C = 0.5
