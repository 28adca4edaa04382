# Pin D, which nor3_1 lacks

[sky130_fd_sc_hd__nor3_1]
A = 0.5
B = 0.5
C = 0.5
D = 0.5
