# xor2_1 with the SPs of xor_a_low swapped between its pins

[sky130_fd_sc_hd__xor2_1]
A = 0.7
B = 0.2
