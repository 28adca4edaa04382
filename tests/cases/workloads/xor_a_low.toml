# xor2_1 with A mostly low and B mostly high, for the corner shift of its output-stage PMOS

[sky130_fd_sc_hd__xor2_1]
A = 0.2
B = 0.7
