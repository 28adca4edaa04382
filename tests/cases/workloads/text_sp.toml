# SP given as text

[sky130_fd_sc_hd__nor3_1]
A = 0.5
B = "half"
C = 0.5
