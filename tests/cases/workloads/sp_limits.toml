# SP at both ends of the range

[sky130_fd_sc_hd__nor3_1]
A = 0
B = 1
C = 1.0
