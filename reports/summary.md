# dodrift report

Made by `dodrift report` from the build of `make JOBS=5` at commit f230061, dodrift 0.1.0.

## NBTI stress probability

Every input pin is at SP 0.5. The talk's figure is P(C1)·P(C2) (the TUM aging talk, "Aging analysis on gate level", slide "Calculating stress probability for NBTI"); the exact figure is P(C1 ∧ C2) over the input vectors. NMOS devices carry no NBTI stress.

| cell | device | gate | W (um) | L (um) | talk | exact |
|---|---|---|---|---|---|---|
| nor3_1 | X2 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| nor3_1 | X4 | C | 1 | 0.15 | 0.1250 | 0.1250 |
| nor3_1 | X5 | B | 1 | 0.15 | 0.2500 | 0.2500 |
| o211ai_2 | X0 | A2 | 1 | 0.15 | 0.4375 | 0.4375 |
| o211ai_2 | X2 | A2 | 1 | 0.15 | 0.4375 | 0.4375 |
| o211ai_2 | X3 | A1 | 1 | 0.15 | 0.5000 | 0.5000 |
| o211ai_2 | X4 | C1 | 1 | 0.15 | 0.5000 | 0.5000 |
| o211ai_2 | X6 | C1 | 1 | 0.15 | 0.5000 | 0.5000 |
| o211ai_2 | X7 | B1 | 1 | 0.15 | 0.5000 | 0.5000 |
| o211ai_2 | X12 | B1 | 1 | 0.15 | 0.5000 | 0.5000 |
| o211ai_2 | X13 | A1 | 1 | 0.15 | 0.5000 | 0.5000 |
| mux2i_1 | X0 | S | 1 | 0.15 | 0.5000 | 0.5000 |
| mux2i_1 | X1 | S | 1 | 0.15 | 0.5000 | 0.5000 |
| mux2i_1 | X2 | A0 | 1 | 0.15 | 0.3750 | 0.3750 |
| mux2i_1 | X4 | a_283_205# | 1 | 0.15 | 0.5000 | 0.5000 |
| mux2i_1 | X7 | A1 | 1 | 0.15 | 0.3750 | 0.3750 |
| fa_1 | X2 | A | 0.42 | 0.15 | 0.5000 | 0.5000 |
| fa_1 | X3 | B | 0.42 | 0.15 | 0.3125 | 0.3750 |
| fa_1 | X4 | A | 0.42 | 0.15 | 0.5000 | 0.5000 |
| fa_1 | X5 | A | 0.42 | 0.15 | 0.5000 | 0.5000 |
| fa_1 | X6 | CIN | 0.42 | 0.15 | 0.3750 | 0.3750 |
| fa_1 | X7 | CIN | 0.42 | 0.15 | 0.5000 | 0.5000 |
| fa_1 | X8 | CIN | 0.42 | 0.15 | 0.3125 | 0.2500 |
| fa_1 | X9 | B | 0.42 | 0.15 | 0.5000 | 0.5000 |
| fa_1 | X10 | B | 0.42 | 0.15 | 0.3125 | 0.2500 |
| fa_1 | X14 | a_995_47# | 1 | 0.15 | 0.5000 | 0.5000 |
| fa_1 | X19 | a_76_199# | 0.42 | 0.15 | 0.4375 | 0.3750 |
| fa_1 | X21 | B | 0.42 | 0.15 | 0.5000 | 0.5000 |
| fa_1 | X23 | A | 0.42 | 0.15 | 0.5000 | 0.5000 |
| fa_1 | X25 | a_76_199# | 1 | 0.15 | 0.5000 | 0.5000 |
| xor2_1 | X3 | B | 1 | 0.15 | 0.5000 | 0.5000 |
| xor2_1 | X4 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| xor2_1 | X5 | B | 1 | 0.15 | 0.2500 | 0.2500 |
| xor2_1 | X6 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| xor2_1 | X8 | a_35_297# | 1 | 0.15 | 0.5625 | 0.5000 |
| inv_8 | X1 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| inv_8 | X4 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| inv_8 | X5 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| inv_8 | X6 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| inv_8 | X7 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| inv_8 | X8 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| inv_8 | X9 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| inv_8 | X15 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| nand2_1 | X0 | A | 1 | 0.15 | 0.5000 | 0.5000 |
| nand2_1 | X1 | B | 1 | 0.15 | 0.5000 | 0.5000 |
| buf_1 | X1 | A | 0.79 | 0.15 | 0.5000 | 0.5000 |
| buf_1 | X3 | a_27_47# | 0.79 | 0.15 | 0.5000 | 0.5000 |

## Fresh tables

Each table is refined until bilinear interpolation meets every cell centre within 2% or 0.8 ps, with at most 24 points per axis. The worst centre miss is given as a share of that bound.

| cell | arc | table | grid | added slews | added loads | worst centre | status |
|---|---|---|---|---|---|---|---|
| nor3_1 | A to Y negative | cell_rise | 7x7 | 0 | 0 | 0.95 | written |
| nor3_1 | A to Y negative | cell_fall | 12x11 | 5 | 4 | 0.93 | written |
| nor3_1 | A to Y negative | rise_transition | 7x7 | 0 | 0 | 0.69 | written |
| nor3_1 | A to Y negative | fall_transition | 11x9 | 4 | 2 | 0.90 | written |
| nor3_1 | B to Y negative | cell_rise | 8x7 | 1 | 0 | 0.92 | written |
| nor3_1 | B to Y negative | cell_fall | 13x11 | 6 | 4 | 0.93 | written |
| nor3_1 | B to Y negative | rise_transition | 8x7 | 1 | 0 | 0.87 | written |
| nor3_1 | B to Y negative | fall_transition | 11x9 | 4 | 2 | 0.99 | written |
| nor3_1 | C to Y negative | cell_rise | 10x8 | 3 | 1 | 0.76 | written |
| nor3_1 | C to Y negative | cell_fall | 14x13 | 7 | 6 | 0.86 | written |
| nor3_1 | C to Y negative | rise_transition | 11x7 | 4 | 0 | 0.82 | written |
| nor3_1 | C to Y negative | fall_transition | 11x10 | 4 | 3 | 0.98 | written |
| o211ai_2 | A1 to Y negative | cell_rise | 8x7 | 1 | 0 | 0.79 | written |
| o211ai_2 | A1 to Y negative | cell_fall | 10x9 | 3 | 2 | 0.98 | written |
| o211ai_2 | A1 to Y negative | rise_transition | 7x7 | 0 | 0 | 0.83 | written |
| o211ai_2 | A1 to Y negative | fall_transition | 7x7 | 0 | 0 | 0.88 | written |
| o211ai_2 | A2 to Y negative | cell_rise | 9x7 | 2 | 0 | 0.94 | written |
| o211ai_2 | A2 to Y negative | cell_fall | 12x11 | 5 | 4 | 0.83 | written |
| o211ai_2 | A2 to Y negative | rise_transition | 10x8 | 3 | 1 | 0.94 | written |
| o211ai_2 | A2 to Y negative | fall_transition | 7x7 | 0 | 0 | 0.86 | written |
| o211ai_2 | B1 to Y negative | cell_rise | 10x10 | 3 | 3 | 0.89 | written |
| o211ai_2 | B1 to Y negative | cell_fall | 11x10 | 4 | 3 | 0.89 | written |
| o211ai_2 | B1 to Y negative | rise_transition | 11x9 | 4 | 2 | 0.89 | written |
| o211ai_2 | B1 to Y negative | fall_transition | 8x8 | 1 | 1 | 0.90 | written |
| o211ai_2 | C1 to Y negative | cell_rise | 11x11 | 4 | 4 | 0.76 | written |
| o211ai_2 | C1 to Y negative | cell_fall | 12x10 | 5 | 3 | 0.98 | written |
| o211ai_2 | C1 to Y negative | rise_transition | 12x10 | 5 | 3 | 0.84 | written |
| o211ai_2 | C1 to Y negative | fall_transition | 11x10 | 4 | 3 | 0.96 | written |
| mux2i_1 | A0 to Y negative | cell_rise | 9x8 | 2 | 1 | 0.95 | written |
| mux2i_1 | A0 to Y negative | cell_fall | 12x11 | 5 | 4 | 0.94 | written |
| mux2i_1 | A0 to Y negative | rise_transition | 10x8 | 3 | 1 | 0.88 | written |
| mux2i_1 | A0 to Y negative | fall_transition | 12x10 | 5 | 3 | 0.84 | written |
| mux2i_1 | A1 to Y negative | cell_rise | 9x8 | 2 | 1 | 0.95 | written |
| mux2i_1 | A1 to Y negative | cell_fall | 12x11 | 5 | 4 | 0.95 | written |
| mux2i_1 | A1 to Y negative | rise_transition | 10x7 | 3 | 0 | 0.99 | written |
| mux2i_1 | A1 to Y negative | fall_transition | 12x10 | 5 | 3 | 0.83 | written |
| mux2i_1 | S to Y negative | cell_rise | 8x7 | 1 | 0 | 0.87 | written |
| mux2i_1 | S to Y negative | cell_fall | 11x11 | 4 | 4 | 0.84 | written |
| mux2i_1 | S to Y negative | rise_transition | 8x7 | 1 | 0 | 0.87 | written |
| mux2i_1 | S to Y negative | fall_transition | 8x7 | 1 | 0 | 0.98 | written |
| mux2i_1 | S to Y positive | cell_rise | 8x7 | 1 | 0 | 0.91 | written |
| mux2i_1 | S to Y positive | cell_fall | 7x7 | 0 | 0 | 0.81 | written |
| mux2i_1 | S to Y positive | rise_transition | 7x7 | 0 | 0 | 0.28 | written |
| mux2i_1 | S to Y positive | fall_transition | 7x7 | 0 | 0 | 0.38 | written |
| fa_1 | A to COUT positive | cell_rise | 9x7 | 2 | 0 | 0.79 | written |
| fa_1 | A to COUT positive | cell_fall | 7x7 | 0 | 0 | 0.78 | written |
| fa_1 | A to COUT positive | rise_transition | 7x7 | 0 | 0 | 0.79 | written |
| fa_1 | A to COUT positive | fall_transition | 7x7 | 0 | 0 | 0.67 | written |
| fa_1 | B to COUT positive | cell_rise | 10x7 | 3 | 0 | 0.74 | written |
| fa_1 | B to COUT positive | cell_fall | 8x7 | 1 | 0 | 0.51 | written |
| fa_1 | B to COUT positive | rise_transition | 8x7 | 1 | 0 | 0.75 | written |
| fa_1 | B to COUT positive | fall_transition | 9x8 | 2 | 1 | 0.95 | written |
| fa_1 | CIN to COUT positive | cell_rise | 10x7 | 3 | 0 | 0.77 | written |
| fa_1 | CIN to COUT positive | cell_fall | 8x7 | 1 | 0 | 0.56 | written |
| fa_1 | CIN to COUT positive | rise_transition | 8x7 | 1 | 0 | 0.78 | written |
| fa_1 | CIN to COUT positive | fall_transition | 10x8 | 3 | 1 | 0.98 | written |
| fa_1 | A to SUM positive | cell_rise | 9x7 | 2 | 0 | 0.73 | written |
| fa_1 | A to SUM positive | cell_fall | 7x7 | 0 | 0 | 0.65 | written |
| fa_1 | A to SUM positive | rise_transition | 7x7 | 0 | 0 | 0.65 | written |
| fa_1 | A to SUM positive | fall_transition | 7x7 | 0 | 0 | 0.94 | written |
| fa_1 | A to SUM negative | cell_rise | 7x7 | 0 | 0 | 0.59 | written |
| fa_1 | A to SUM negative | cell_fall | 7x7 | 0 | 0 | 0.96 | written |
| fa_1 | A to SUM negative | rise_transition | 7x7 | 0 | 0 | 0.34 | written |
| fa_1 | A to SUM negative | fall_transition | 7x7 | 0 | 0 | 0.96 | written |
| fa_1 | B to SUM positive | cell_rise | 9x7 | 2 | 0 | 0.78 | written |
| fa_1 | B to SUM positive | cell_fall | 7x7 | 0 | 0 | 0.68 | written |
| fa_1 | B to SUM positive | rise_transition | 7x7 | 0 | 0 | 0.93 | written |
| fa_1 | B to SUM positive | fall_transition | 8x7 | 1 | 0 | 0.57 | written |
| fa_1 | B to SUM negative | cell_rise | 7x7 | 0 | 0 | 0.84 | written |
| fa_1 | B to SUM negative | cell_fall | 7x7 | 0 | 0 | 0.87 | written |
| fa_1 | B to SUM negative | rise_transition | 7x7 | 0 | 0 | 0.42 | written |
| fa_1 | B to SUM negative | fall_transition | 7x7 | 0 | 0 | 0.86 | written |
| fa_1 | CIN to SUM positive | cell_rise | 10x7 | 3 | 0 | 0.71 | written |
| fa_1 | CIN to SUM positive | cell_fall | 7x7 | 0 | 0 | 0.97 | written |
| fa_1 | CIN to SUM positive | rise_transition | 8x7 | 1 | 0 | 0.57 | written |
| fa_1 | CIN to SUM positive | fall_transition | 8x7 | 1 | 0 | 0.99 | written |
| fa_1 | CIN to SUM negative | cell_rise | 7x7 | 0 | 0 | 0.83 | written |
| fa_1 | CIN to SUM negative | cell_fall | 7x7 | 0 | 0 | 0.82 | written |
| fa_1 | CIN to SUM negative | rise_transition | 7x7 | 0 | 0 | 0.39 | written |
| fa_1 | CIN to SUM negative | fall_transition | 7x7 | 0 | 0 | 0.91 | written |
| xor2_1 | A to X positive | cell_rise | 9x7 | 2 | 0 | 0.89 | written |
| xor2_1 | A to X positive | cell_fall | 7x7 | 0 | 0 | 0.83 | written |
| xor2_1 | A to X positive | rise_transition | 7x7 | 0 | 0 | 0.54 | written |
| xor2_1 | A to X positive | fall_transition | 8x7 | 1 | 0 | 0.54 | written |
| xor2_1 | A to X negative | cell_rise | 8x7 | 1 | 0 | 0.90 | written |
| xor2_1 | A to X negative | cell_fall | 11x11 | 4 | 4 | 0.91 | written |
| xor2_1 | A to X negative | rise_transition | 7x7 | 0 | 0 | 0.99 | written |
| xor2_1 | A to X negative | fall_transition | 8x7 | 1 | 0 | 0.93 | written |
| xor2_1 | B to X positive | cell_rise | 9x7 | 2 | 0 | 0.70 | written |
| xor2_1 | B to X positive | cell_fall | 7x7 | 0 | 0 | 0.95 | written |
| xor2_1 | B to X positive | rise_transition | 8x7 | 1 | 0 | 0.77 | written |
| xor2_1 | B to X positive | fall_transition | 8x7 | 1 | 0 | 0.65 | written |
| xor2_1 | B to X negative | cell_rise | 9x8 | 2 | 1 | 0.81 | written |
| xor2_1 | B to X negative | cell_fall | 12x11 | 5 | 4 | 0.99 | written |
| xor2_1 | B to X negative | rise_transition | 9x7 | 2 | 0 | 0.95 | written |
| xor2_1 | B to X negative | fall_transition | 11x10 | 4 | 3 | 0.94 | written |
| inv_8 | A to Y negative | cell_rise | 11x12 | 4 | 5 | 0.98 | written |
| inv_8 | A to Y negative | cell_fall | 14x18 | 7 | 11 | 0.80 | written |
| inv_8 | A to Y negative | rise_transition | 12x14 | 5 | 7 | 0.94 | written |
| inv_8 | A to Y negative | fall_transition | 12x14 | 5 | 7 | 0.77 | written |
| nand2_1 | A to Y negative | cell_rise | 11x11 | 4 | 4 | 0.80 | written |
| nand2_1 | A to Y negative | cell_fall | 14x14 | 7 | 7 | 0.94 | written |
| nand2_1 | A to Y negative | rise_transition | 12x12 | 5 | 5 | 0.81 | written |
| nand2_1 | A to Y negative | fall_transition | 11x12 | 4 | 5 | 0.95 | written |
| nand2_1 | B to Y negative | cell_rise | 10x10 | 3 | 3 | 0.93 | written |
| nand2_1 | B to Y negative | cell_fall | 13x13 | 6 | 6 | 0.99 | written |
| nand2_1 | B to Y negative | rise_transition | 11x11 | 4 | 4 | 0.98 | written |
| nand2_1 | B to Y negative | fall_transition | 10x9 | 3 | 2 | 0.95 | written |
| buf_1 | A to X positive | cell_rise | 11x7 | 4 | 0 | 0.96 | written |
| buf_1 | A to X positive | cell_fall | 8x7 | 1 | 0 | 0.97 | written |
| buf_1 | A to X positive | rise_transition | 7x7 | 0 | 0 | 0.99 | written |
| buf_1 | A to X positive | fall_transition | 8x7 | 1 | 0 | 0.83 | written |

## Input capacitance

Charge from the ramp source over the swing, with the output at the smallest load.

| cell | pin | rise (fF) | fall (fF) |
|---|---|---|---|
| nor3_1 | A | 2.0191 | 2.0331 |
| nor3_1 | B | 2.0227 | 2.0346 |
| nor3_1 | C | 2.0554 | 2.0532 |
| o211ai_2 | A1 | 3.9654 | 3.9343 |
| o211ai_2 | A2 | 4.0332 | 3.9724 |
| o211ai_2 | B1 | 4.0427 | 3.9900 |
| o211ai_2 | C1 | 4.1114 | 4.1091 |
| mux2i_1 | A0 | 2.0559 | 2.0551 |
| mux2i_1 | A1 | 2.0556 | 2.0546 |
| mux2i_1 | S | 4.0439 | 4.0308 |
| fa_1 | A | 3.9118 | 3.8639 |
| fa_1 | B | 3.7144 | 3.6770 |
| fa_1 | CIN | 2.3835 | 2.4155 |
| xor2_1 | A | 3.8455 | 3.8267 |
| xor2_1 | B | 3.3157 | 3.3500 |
| inv_8 | A | 16.4488 | 16.4339 |
| nand2_1 | A | 2.0565 | 2.0538 |
| nand2_1 | B | 2.0222 | 1.9948 |
| buf_1 | A | 1.6404 | 1.6383 |

## Decks

Decks and runs that the last characterisation of each cell asked for, cached or not.

| cell | decks | runs |
|---|---|---|
| nor3_1 | 65 | 6019 |
| o211ai_2 | 46 | 2380 |
| mux2i_1 | 42 | 1725 |
| fa_1 | 33 | 2289 |
| xor2_1 | 40 | 871 |
| inv_8 | 24 | 658 |
| nand2_1 | 35 | 934 |
| buf_1 | 9 | 169 |

## Sign-off

The sign-off configuration dodrift: OPEN (kit_median_error_fresh_plain_pct = 9.061).
The sign-off configuration dodrift_cells: OPEN (kit_median_error_fresh_plain_pct = 9.061).
The sign-off configuration dodrift_full: PASS (kit_median_error_fresh_plain_pct = 10.37).
The sign-off configuration dodrift_full_cells: PASS (kit_median_error_fresh_plain_pct = 10.37).

## Misses

None.

## Devices

Vth is the gate-source voltage at which |I_D| = 100 nA · W/L, at |V_DS| = 50 mV, V_SB = 0 and 25 °C, under the kit's tt section. sigma_m is the spread of that Vth over 2000 instances of the device under the tt_mm section (10 decks of 200, seeds 1 to 10). The kit draws its mismatch as a term of delvto, whose sigma the formula gives (sw_mm_vth0 over √(W·L·mult) with the type's geometry factors). The slope is dVth/d(delvto) by least squares over the same instances, and the formula's sigma times the slope must lie within 5% of sigma_m.

| device | W (um) | L (um) | Vth (V) | sigma_m (mV) | formula (mV) | slope | sigma_m / (slope · formula) |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | 0.7012 | 57.26 | 55.45 | 1.022 | 1.010 |
| nfet_01v8 | 0.52 | 0.15 | 0.6985 | 43.14 | 42.04 | 1.016 | 1.010 |
| nfet_01v8 | 0.65 | 0.15 | 0.6938 | 32.89 | 32.19 | 1.011 | 1.010 |
| pfet_01v8_hvt | 0.42 | 0.15 | -0.8697 | 19.80 | 21.91 | 0.902 | 1.001 |
| pfet_01v8_hvt | 0.79 | 0.15 | -0.8811 | 14.52 | 15.98 | 0.907 | 1.001 |
| pfet_01v8_hvt | 1 | 0.15 | -0.8970 | 12.98 | 14.20 | 0.913 | 1.001 |

## Sensitivities

χ is fitted per table entry and side state by a least-squares line through the unshifted sample over 64 Latin-hypercube shift vectors. The table gives χ at the central shipped grid point in ps/mV, and the fit's largest rms and worst residual over the table's entries in ps. Every entry is in `chi-<cell>.csv`.

### nor3_1

The box holds every NMOS at zero ("held"), since no corner of this release shifts an NMOS. The alpha-power baseline's alpha is 1.283, from one run with every PMOS shifted by 89.7 mV.

| arc | table | fit grid | X0 | X1 | X2 | X3 | X4 | X5 | rms | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | cell_rise | written | held | held | 0.1591 | held | 0.2003 | 0.1052 | 20.793 | 54.256 |
| A-Y | cell_fall | written | held | held | -0.0001 | held | -0.0102 | -0.0006 | 1.317 | 3.285 |
| A-Y | rise_transition | written | held | held | 0.0780 | held | 0.1782 | 0.1191 | 26.091 | 67.346 |
| A-Y | fall_transition | written | held | held | -0.0006 | held | -0.0066 | -0.0005 | 0.620 | 1.981 |
| B-Y | cell_rise | written | held | held | 0.0645 | held | 0.1975 | 0.1802 | 20.817 | 54.295 |
| B-Y | cell_fall | written | held | held | 0.0003 | held | -0.0068 | -0.0013 | 1.397 | 2.958 |
| B-Y | rise_transition | written | held | held | 0.0780 | held | 0.1782 | 0.1190 | 26.018 | 66.172 |
| B-Y | fall_transition | written | held | held | -0.0002 | held | -0.0050 | 0.0008 | 0.493 | 1.176 |
| C-Y | cell_rise | written | held | held | 0.0444 | held | 0.2595 | 0.0847 | 20.478 | 52.981 |
| C-Y | cell_fall | written | held | held | 0.0003 | held | -0.0025 | 0.0003 | 1.521 | 3.427 |
| C-Y | rise_transition | written | held | held | 0.0782 | held | 0.1817 | 0.1204 | 26.827 | 67.819 |
| C-Y | fall_transition | written | held | held | -0.0001 | held | 0.0019 | -0.0002 | 0.545 | 1.321 |

## Local sensitivities

The LVF sigma of an entry is √(Σ (s·σ_m)²) over every transistor of the cell, NMOS included, where s is the local sensitivity. At each corner's own shift vector one step deck per parallel group moves the group's delvto (the parameter that the kit's mismatch moves) by sigma_m over the slope of the devices table, so that Vth moves by sigma_m in the direction that weakens the group. The change from the corner's own run over sigma_m is the group's sensitivity, and each member takes an equal share. χ is the least-squares slope over the whole fitting box and serves the aged tables only.

Each table gives s / χ per transistor in ps/mV at the central shipped grid point, both of side state 0, and the entry's sigma in ps from the side state that the entry took. s comes from `build/sigma/<corner>/<cell>.json`, χ from `build/fit/<cell>.json` and the side state from the corner's table record.

### nor3_1 at fresh

| arc | table | X0 s / χ | X1 s / χ | X2 s / χ | X3 s / χ | X4 s / χ | X5 s / χ | sigma (ps) |
|---|---|---|---|---|---|---|---|---|
| A-Y | cell_rise | 0.0043 / held | -0.0003 / held | 0.1696 / 0.1591 | -0.0003 / held | 0.1627 / 0.2003 | 0.0930 / 0.1052 | 3.284 |
| A-Y | cell_fall | 0.1248 / held | 0.0000 / held | -0.0006 / -0.0001 | 0.0000 / held | -0.0101 / -0.0102 | -0.0003 / -0.0006 | 4.105 |
| A-Y | rise_transition | 0.0000 / held | 0.0000 / held | 0.0994 / 0.0780 | 0.0000 / held | 0.1357 / 0.1782 | 0.1164 / 0.1191 | 2.656 |
| A-Y | fall_transition | 0.0050 / held | 0.0001 / held | 0.0010 / -0.0006 | 0.0001 / held | -0.0062 / -0.0066 | -0.0030 / -0.0005 | 0.188 |
| B-Y | cell_rise | -0.0002 / held | 0.0043 / held | 0.0787 / 0.0645 | -0.0002 / held | 0.1571 / 0.1975 | 0.1704 / 0.1802 | 3.182 |
| B-Y | cell_fall | 0.0000 / held | 0.1226 / held | 0.0005 / 0.0003 | 0.0000 / held | -0.0068 / -0.0068 | -0.0017 / -0.0013 | 4.032 |
| B-Y | rise_transition | -0.0001 / held | -0.0001 / held | 0.0973 / 0.0780 | -0.0001 / held | 0.1354 / 0.1782 | 0.1152 / 0.1190 | 2.632 |
| B-Y | fall_transition | 0.0000 / held | 0.0054 / held | 0.0013 / -0.0002 | 0.0000 / held | -0.0064 / -0.0050 | 0.0009 / 0.0008 | 0.196 |
| C-Y | cell_rise | -0.0001 / held | -0.0001 / held | 0.0551 / 0.0444 | 0.0052 / held | 0.2204 / 0.2595 | 0.0803 / 0.0847 | 3.134 |
| C-Y | cell_fall | 0.0000 / held | 0.0000 / held | 0.0051 / 0.0003 | 0.1216 / held | -0.0033 / -0.0025 | 0.0048 / 0.0003 | 3.999 |
| C-Y | rise_transition | 0.0009 / held | 0.0009 / held | 0.1023 / 0.0782 | 0.0028 / held | 0.1390 / 0.1817 | 0.1236 / 0.1204 | 2.758 |
| C-Y | fall_transition | 0.0000 / held | 0.0000 / held | 0.0050 / -0.0001 | 0.0086 / held | 0.0026 / 0.0019 | 0.0064 / -0.0002 | 0.304 |

### nor3_1 at five_year_industrial

| arc | table | X0 s / χ | X1 s / χ | X2 s / χ | X3 s / χ | X4 s / χ | X5 s / χ | sigma (ps) |
|---|---|---|---|---|---|---|---|---|
| A-Y | cell_rise | 0.0056 / held | -0.0001 / held | 0.1801 / 0.1591 | -0.0001 / held | 0.1872 / 0.2003 | 0.1131 / 0.1052 | 3.684 |
| A-Y | cell_fall | 0.1243 / held | 0.0000 / held | -0.0003 / -0.0001 | 0.0000 / held | -0.0106 / -0.0102 | -0.0007 / -0.0006 | 4.091 |
| A-Y | rise_transition | -0.0019 / held | -0.0000 / held | 0.1074 / 0.0780 | -0.0000 / held | 0.1610 / 0.1782 | 0.1243 / 0.1191 | 2.988 |
| A-Y | fall_transition | 0.0054 / held | 0.0000 / held | -0.0000 / -0.0006 | 0.0000 / held | -0.0059 / -0.0066 | -0.0001 / -0.0005 | 0.193 |
| B-Y | cell_rise | 0.0006 / held | 0.0049 / held | 0.0906 / 0.0645 | 0.0006 / held | 0.1825 / 0.1975 | 0.1861 / 0.1802 | 3.586 |
| B-Y | cell_fall | 0.0000 / held | 0.1230 / held | 0.0008 / 0.0003 | 0.0000 / held | -0.0068 / -0.0068 | -0.0020 / -0.0013 | 4.047 |
| B-Y | rise_transition | -0.0042 / held | -0.0000 / held | 0.1020 / 0.0780 | -0.0042 / held | 0.1610 / 0.1782 | 0.1214 / 0.1190 | 2.940 |
| B-Y | fall_transition | 0.0000 / held | 0.0058 / held | -0.0008 / -0.0002 | 0.0000 / held | -0.0034 / -0.0050 | -0.0034 / 0.0008 | 0.200 |
| C-Y | cell_rise | -0.0000 / held | -0.0000 / held | 0.0652 / 0.0444 | 0.0069 / held | 0.2434 / 0.2595 | 0.0953 / 0.0847 | 3.506 |
| C-Y | cell_fall | 0.0000 / held | 0.0000 / held | 0.0007 / 0.0003 | 0.1215 / held | -0.0030 / -0.0025 | 0.0006 / 0.0003 | 3.997 |
| C-Y | rise_transition | -0.0014 / held | -0.0014 / held | 0.1035 / 0.0782 | 0.0014 / held | 0.1765 / 0.1817 | 0.1367 / 0.1204 | 3.196 |
| C-Y | fall_transition | -0.0000 / held | -0.0000 / held | 0.0020 / -0.0001 | 0.0075 / held | 0.0029 / 0.0019 | 0.0011 / -0.0002 | 0.252 |

### nor3_1 at ten_year_harsh

| arc | table | X0 s / χ | X1 s / χ | X2 s / χ | X3 s / χ | X4 s / χ | X5 s / χ | sigma (ps) |
|---|---|---|---|---|---|---|---|---|
| A-Y | cell_rise | 0.0050 / held | 0.0004 / held | 0.1975 / 0.1591 | 0.0004 / held | 0.2189 / 0.2003 | 0.1383 / 0.1052 | 4.231 |
| A-Y | cell_fall | 0.1238 / held | 0.0000 / held | -0.0009 / -0.0001 | 0.0000 / held | -0.0116 / -0.0102 | -0.0010 / -0.0006 | 4.075 |
| A-Y | rise_transition | -0.0005 / held | 0.0002 / held | 0.1335 / 0.0780 | 0.0002 / held | 0.1918 / 0.1782 | 0.1593 / 0.1191 | 3.672 |
| A-Y | fall_transition | 0.0043 / held | 0.0000 / held | 0.0010 / -0.0006 | 0.0000 / held | -0.0065 / -0.0066 | -0.0000 / -0.0005 | 0.166 |
| B-Y | cell_rise | 0.0002 / held | 0.0059 / held | 0.1110 / 0.0645 | 0.0002 / held | 0.2140 / 0.1975 | 0.2063 / 0.1802 | 4.123 |
| B-Y | cell_fall | 0.0000 / held | 0.1233 / held | 0.0006 / 0.0003 | 0.0000 / held | -0.0072 / -0.0068 | -0.0017 / -0.0013 | 4.056 |
| B-Y | rise_transition | 0.0008 / held | 0.0005 / held | 0.1345 / 0.0780 | 0.0008 / held | 0.1976 / 0.1782 | 0.1591 / 0.1190 | 3.729 |
| B-Y | fall_transition | 0.0000 / held | 0.0042 / held | -0.0006 / -0.0002 | 0.0000 / held | -0.0061 / -0.0050 | -0.0010 / 0.0008 | 0.159 |
| C-Y | cell_rise | 0.0000 / held | 0.0000 / held | 0.0796 / 0.0444 | 0.0093 / held | 0.2777 / 0.2595 | 0.1179 / 0.0847 | 4.063 |
| C-Y | cell_fall | 0.0000 / held | 0.0000 / held | 0.0062 / 0.0003 | 0.1226 / held | -0.0034 / -0.0025 | 0.0006 / 0.0003 | 4.034 |
| C-Y | rise_transition | 0.0001 / held | 0.0001 / held | 0.1363 / 0.0782 | 0.0023 / held | 0.2113 / 0.1817 | 0.1676 / 0.1204 | 3.924 |
| C-Y | fall_transition | 0.0000 / held | 0.0000 / held | 0.0053 / -0.0001 | 0.0076 / held | 0.0036 / 0.0019 | 0.0009 / -0.0002 | 0.262 |

## Sigma against Monte Carlo

`dodrift prove sigma` runs 200 samples of each corner's netlist under the kit's tt_mm section, sample k with seed 20261220 + k. Each timing group that it proves (every one with `--every-group`, else the first of each timing sense) is taken, for each output edge, at the written grid point whose delay sigma is nearest 5 ps. There the written LVF sigma of the delay and of the transition is compared with the standard deviation over the samples, each sample taking its largest value over the side states. A figure passes when the two differ by at most 1.5 ps and the ratio of written to Monte Carlo sigma is within 0.75 to 1.25. The rows are those of `build/report/sigma.json`.

Each sample also prints the delvto that it drew for every transistor. The last three columns are reported only. The linear share is the part of the Monte Carlo spread that a least-squares fit on the draws explains. For the transistor whose part differs most, the part of the written sigma (s·σ_m) stands beside the part that the Monte Carlo's own slope gives with the same σ_m, both in ps and in the sense that weakens the transistor.

### The fresh corner

| cell | arc | edge | measure | slew (ns) | load (fF) | LVF (ps) | Monte Carlo (ps) | difference (ps) | ratio | result | linear share | transistor | its part, LVF / Monte Carlo (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_1 | A-Y | rise | delay | 0.0231 | 11.085 | 5.258 | 5.139 | +0.118 | 1.023 | pass | 1.000 | X4 | 4.070 / 3.928 |
| nor3_1 | A-Y | rise | transition | 0.0231 | 11.085 | 5.588 | 5.336 | +0.252 | 1.047 | pass | 0.999 | X5 | 3.064 / 2.765 |
| nor3_1 | A-Y | fall | delay | 0.1225 | 17.570 | 5.007 | 4.602 | +0.405 | 1.088 | pass | 0.999 | X0 | 5.006 / 4.878 |
| nor3_1 | A-Y | fall | transition | 0.1225 | 17.570 | 2.958 | 2.607 | +0.351 | 1.135 | pass | 0.996 | X0 | 2.954 / 2.749 |
| nor3_1 | B-Y | rise | delay | 0.0100 | 11.085 | 5.202 | 5.092 | +0.110 | 1.022 | pass | 1.000 | X4 | 4.082 / 3.972 |
| nor3_1 | B-Y | rise | transition | 0.0100 | 11.085 | 5.364 | 5.313 | +0.051 | 1.010 | pass | 0.999 | X1 | 0.178 / -0.000 |
| nor3_1 | B-Y | fall | delay | 0.0531 | 24.054 | 4.845 | 4.646 | +0.198 | 1.043 | pass | 0.999 | X1 | 4.844 / 4.700 |
| nor3_1 | B-Y | fall | transition | 0.0531 | 24.054 | 5.033 | 4.782 | +0.251 | 1.052 | pass | 0.999 | X1 | 5.032 / 4.837 |
| nor3_1 | C-Y | rise | delay | 0.0231 | 11.085 | 5.056 | 4.946 | +0.110 | 1.022 | pass | 1.000 | X4 | 4.200 / 4.095 |
| nor3_1 | C-Y | rise | transition | 0.0231 | 11.085 | 5.289 | 5.295 | -0.006 | 0.999 | pass | 0.999 | X3 | 0.135 / 0.004 |
| nor3_1 | C-Y | fall | delay | 0.0878 | 24.054 | 5.128 | 4.745 | +0.383 | 1.081 | pass | 0.999 | X3 | 5.128 / 4.947 |
| nor3_1 | C-Y | fall | transition | 0.0878 | 24.054 | 4.759 | 4.227 | +0.532 | 1.126 | pass | 0.997 | X3 | 4.759 / 4.403 |

The worst difference is +0.532 ps (nor3_1 C-Y fall transition), the ratio runs from 0.999 to 1.135, and 12 of 12 figures pass.

### The five_year_industrial corner

| cell | arc | edge | measure | slew (ns) | load (fF) | LVF (ps) | Monte Carlo (ps) | difference (ps) | ratio | result | linear share | transistor | its part, LVF / Monte Carlo (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_1 | A-Y | rise | delay | 0.2823 | 5.109 | 4.630 | 4.606 | +0.023 | 1.005 | pass | 1.000 | X4 | 2.349 / 2.264 |
| nor3_1 | A-Y | rise | transition | 0.2823 | 5.109 | 2.924 | 2.849 | +0.074 | 1.026 | pass | 0.999 | X4 | 2.124 / 1.999 |
| nor3_1 | A-Y | fall | delay | 0.1225 | 17.570 | 4.984 | 4.578 | +0.406 | 1.089 | pass | 0.999 | X0 | 4.983 / 4.853 |
| nor3_1 | A-Y | fall | transition | 0.1225 | 17.570 | 2.901 | 2.570 | +0.331 | 1.129 | pass | 0.996 | X0 | 2.900 / 2.712 |
| nor3_1 | B-Y | rise | delay | 0.2823 | 5.109 | 4.389 | 4.237 | +0.152 | 1.036 | pass | 1.000 | X4 | 2.050 / 1.996 |
| nor3_1 | B-Y | rise | transition | 0.2823 | 5.109 | 2.821 | 2.741 | +0.080 | 1.029 | pass | 0.999 | X4 | 2.153 / 2.024 |
| nor3_1 | B-Y | fall | delay | 0.0531 | 24.054 | 4.833 | 4.635 | +0.198 | 1.043 | pass | 0.999 | X1 | 4.832 / 4.689 |
| nor3_1 | B-Y | fall | transition | 0.0531 | 24.054 | 4.955 | 4.772 | +0.183 | 1.038 | pass | 0.998 | X1 | 4.953 / 4.827 |
| nor3_1 | C-Y | rise | delay | 0.4665 | 0.500 | 5.021 | 5.252 | -0.231 | 0.956 | pass | 0.998 | X3 | -1.688 / -2.079 |
| nor3_1 | C-Y | rise | transition | 0.4665 | 0.500 | 1.459 | 1.457 | +0.002 | 1.001 | pass | 0.990 | X3 | 1.311 / 1.384 |
| nor3_1 | C-Y | fall | delay | 0.0878 | 24.054 | 5.111 | 4.751 | +0.360 | 1.076 | pass | 0.999 | X3 | 5.110 / 4.953 |
| nor3_1 | C-Y | fall | transition | 0.0878 | 24.054 | 4.718 | 4.210 | +0.509 | 1.121 | pass | 0.997 | X3 | 4.718 / 4.383 |

The worst difference is +0.509 ps (nor3_1 C-Y fall transition), the ratio runs from 0.956 to 1.129, and 12 of 12 figures pass.

### The ten_year_harsh corner

| cell | arc | edge | measure | slew (ns) | load (fF) | LVF (ps) | Monte Carlo (ps) | difference (ps) | ratio | result | linear share | transistor | its part, LVF / Monte Carlo (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_1 | A-Y | rise | delay | 0.2823 | 5.109 | 5.119 | 5.115 | +0.004 | 1.001 | pass | 1.000 | X4 | 2.764 / 2.692 |
| nor3_1 | A-Y | rise | transition | 0.2823 | 5.109 | 3.737 | 3.571 | +0.167 | 1.047 | pass | 0.999 | X2 | 1.716 / 1.598 |
| nor3_1 | A-Y | fall | delay | 0.0531 | 24.054 | 4.991 | 4.554 | +0.438 | 1.096 | pass | 0.999 | X0 | 4.990 / 4.824 |
| nor3_1 | A-Y | fall | transition | 0.0531 | 24.054 | 5.133 | 4.657 | +0.476 | 1.102 | pass | 0.999 | X0 | 5.129 / 4.930 |
| nor3_1 | B-Y | rise | delay | 0.2823 | 5.109 | 4.891 | 4.747 | +0.144 | 1.030 | pass | 1.000 | X4 | 2.531 / 2.443 |
| nor3_1 | B-Y | rise | transition | 0.2823 | 5.109 | 3.442 | 3.399 | +0.043 | 1.013 | pass | 0.999 | X5 | 1.762 / 1.672 |
| nor3_1 | B-Y | fall | delay | 0.0531 | 24.054 | 4.821 | 4.620 | +0.200 | 1.043 | pass | 0.999 | X1 | 4.820 / 4.674 |
| nor3_1 | B-Y | fall | transition | 0.0531 | 24.054 | 5.071 | 4.752 | +0.319 | 1.067 | pass | 0.999 | X1 | 5.070 / 4.806 |
| nor3_1 | C-Y | rise | delay | 0.4665 | 1.085 | 5.067 | 5.269 | -0.202 | 0.962 | pass | 0.999 | X3 | -0.742 / -1.042 |
| nor3_1 | C-Y | rise | transition | 0.4665 | 1.085 | 0.960 | 1.015 | -0.055 | 0.946 | pass | 0.974 | X4 | 0.105 / 0.277 |
| nor3_1 | C-Y | fall | delay | 0.0878 | 24.054 | 5.157 | 4.743 | +0.414 | 1.087 | pass | 0.999 | X3 | 5.157 / 4.944 |
| nor3_1 | C-Y | fall | transition | 0.0878 | 24.054 | 4.787 | 4.223 | +0.564 | 1.134 | pass | 0.997 | X3 | 4.784 / 4.397 |

The worst difference is +0.564 ps (nor3_1 C-Y fall transition), the ratio runs from 0.946 to 1.134, and 12 of 12 figures pass.

## The five_year_industrial corner

The profile's largest shift is 8% of |Vth| at full stress (5 years at 100 °C and 1.2 V in the TUM aging talk, "Identifying possible critical paths", slide "Results"), under the workload probabilistic. ΔVth = f·|Vth|·P_stress^(1/6) for every PMOS and zero for every NMOS. Each shift is a DC source in series with the gate, which leaves out the change of body effect that a real threshold shift would bring.

| cell | device | gate | P_stress (talk) | P_stress (exact) | ΔVth (mV) |
|---|---|---|---|---|---|
| nor3_1 | X2 | A | 0.5000 | 0.5000 | 63.93 |
| nor3_1 | X4 | C | 0.1250 | 0.1250 | 50.74 |
| nor3_1 | X5 | B | 0.2500 | 0.2500 | 56.96 |

### Unseen points

Each table against direct runs at the corner's vector and at 16 unseen vectors, at every written grid point. An unseen vector is the shift that a seeded workload (an SP per pin) and profile share up to the ceiling give. The worst entry is given over its bound of 5% or 2 ps, and the histogram counts entries by that share.

| cell | arc | table | worst | ≤0.25 | ≤0.5 | ≤0.75 | ≤1 | ≤1.5 | ≤2 | >2 | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_1 | A-Y | cell_rise | 0.43 | 511 | 322 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | cell_fall | 0.82 | 2204 | 25 | 14 | 1 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | rise_transition | 0.44 | 357 | 476 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | fall_transition | 0.09 | 1683 | 0 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | cell_rise | 0.43 | 597 | 355 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | cell_fall | 0.80 | 2315 | 79 | 32 | 5 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | rise_transition | 0.50 | 447 | 505 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | fall_transition | 0.06 | 1683 | 0 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | cell_rise | 0.44 | 880 | 480 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | cell_fall | 0.92 | 2785 | 173 | 109 | 27 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | rise_transition | 0.50 | 642 | 667 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | fall_transition | 0.10 | 1870 | 0 | 0 | 0 | 0 | 0 | 0 | written |

The 4 box vectors are drawn in the whole box, most of them with shifts that no workload gives (a lower PMOS of the stack shifted more than an upper one). Their worst entries are reported only.

| cell | table | worst | entry |
|---|---|---|---|
| nor3_1 | A-Y/cell_fall | 1.09 | 1.09 times its bound at box vector 3, 1.5 ns and 0.5 fF (model 41.46 ps, direct 39.29 ps) |
| nor3_1 | B-Y/cell_fall | 1.57 | 1.57 times its bound at box vector 1, 1.5 ns and 0.5 fF (model -18.71 ps, direct -15.58 ps) |
| nor3_1 | B-Y/cell_rise | 0.54 | 0.54 times its bound at box vector 2, 1.5 ns and 0.5 fF (model 334.42 ps, direct 343.62 ps) |
| nor3_1 | C-Y/cell_fall | 1.27 | 1.27 times its bound at box vector 2, 1.5 ns and 1.08496 fF (model -31.91 ps, direct -34.46 ps) |

Tables whose box worst is 0.5 or less are not shown.

### Central point

Entries at each arc's central shipped grid point, in ps.

| cell | arc | table | fresh | model | direct | model − fresh | direct − fresh |
|---|---|---|---|---|---|---|---|
| nor3_1 | A-Y | cell_rise | 240.39 | 266.72 | 263.10 | +26.33 | +22.71 |
| nor3_1 | A-Y | cell_fall | 72.28 | 71.72 | 71.73 | -0.56 | -0.55 |
| nor3_1 | A-Y | rise_transition | 207.89 | 228.70 | 224.77 | +20.81 | +16.88 |
| nor3_1 | A-Y | fall_transition | 48.38 | 47.97 | 47.97 | -0.41 | -0.41 |
| nor3_1 | B-Y | cell_rise | 228.64 | 253.05 | 249.48 | +24.40 | +20.84 |
| nor3_1 | B-Y | cell_fall | 69.71 | 69.31 | 69.32 | -0.40 | -0.38 |
| nor3_1 | B-Y | rise_transition | 207.89 | 228.70 | 224.77 | +20.81 | +16.88 |
| nor3_1 | B-Y | fall_transition | 45.76 | 45.53 | 45.50 | -0.23 | -0.25 |
| nor3_1 | C-Y | cell_rise | 198.78 | 219.60 | 216.43 | +20.83 | +17.65 |
| nor3_1 | C-Y | cell_fall | 63.18 | 63.09 | 63.07 | -0.09 | -0.12 |
| nor3_1 | C-Y | rise_transition | 207.23 | 228.30 | 224.30 | +21.07 | +17.08 |
| nor3_1 | C-Y | fall_transition | 44.16 | 44.24 | 44.22 | +0.08 | +0.06 |

### Alpha-power baseline

The baseline of the TUM aging talk ("State of the art", slide "Aged gate delay as function of parameter drift") gives every delay the change α/(V_gs − V_th)·d_fresh·ΔVth with one shift, here the mean of the corner's PMOS shifts. Errors are over the bound of the unseen points, on the shipped grid's positive delays. The baseline gates nothing.

| cell | alpha | shift (mV) | entries | baseline worst | baseline median | canonical worst | canonical median |
|---|---|---|---|---|---|---|---|
| nor3_1 | 1.283 | 57.2 | 292 | 7.81 | 0.99 | 0.76 | 0.10 |

### Aged delay against fresh

Written delay entries that the model puts more than 0.2 ps below fresh. The direct run at the corner's vector is compared with an unshifted run of the same window. Where it is below that run too, the entry is a measured exception of the physics and its table stands in `signoff/pending`. Where it is not, the arc is left out of the corner's library and listed.

| cell | arc | table | entries | direct below too | largest drop (model, ps) |
|---|---|---|---|---|---|
| nor3_1 | A-Y | cell_fall | 132 | 132 | 10.57 |
| nor3_1 | B-Y | cell_fall | 143 | 143 | 9.95 |
| nor3_1 | C-Y | cell_fall | 89 | 89 | 9.35 |

## The ten_year_harsh corner

The profile's largest shift is 17% of |Vth| at full stress (10 years at 125 °C and 1.32 V in the TUM aging talk, "Identifying possible critical paths", slide "Results"), under the workload probabilistic. ΔVth = f·|Vth|·P_stress^(1/6) for every PMOS and zero for every NMOS. Each shift is a DC source in series with the gate, which leaves out the change of body effect that a real threshold shift would bring.

| cell | device | gate | P_stress (talk) | P_stress (exact) | ΔVth (mV) |
|---|---|---|---|---|---|
| nor3_1 | X2 | A | 0.5000 | 0.5000 | 135.86 |
| nor3_1 | X4 | C | 0.1250 | 0.1250 | 107.83 |
| nor3_1 | X5 | B | 0.2500 | 0.2500 | 121.04 |

### Unseen points

Each table against direct runs at the corner's vector and at 16 unseen vectors, at every written grid point. An unseen vector is the shift that a seeded workload (an SP per pin) and profile share up to the ceiling give. The worst entry is given over its bound of 5% or 2 ps, and the histogram counts entries by that share.

| cell | arc | table | worst | ≤0.25 | ≤0.5 | ≤0.75 | ≤1 | ≤1.5 | ≤2 | >2 | status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nor3_1 | A-Y | cell_rise | 0.43 | 519 | 314 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | cell_fall | 0.82 | 2208 | 23 | 12 | 1 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | rise_transition | 0.44 | 357 | 476 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | fall_transition | 0.09 | 1683 | 0 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | cell_rise | 0.43 | 606 | 346 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | cell_fall | 0.80 | 2318 | 80 | 29 | 4 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | rise_transition | 0.50 | 448 | 504 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | fall_transition | 0.06 | 1683 | 0 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | cell_rise | 0.44 | 894 | 466 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | cell_fall | 0.92 | 2788 | 172 | 109 | 25 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | rise_transition | 0.50 | 644 | 665 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | fall_transition | 0.10 | 1870 | 0 | 0 | 0 | 0 | 0 | 0 | written |

The 4 box vectors are drawn in the whole box, most of them with shifts that no workload gives (a lower PMOS of the stack shifted more than an upper one). Their worst entries are reported only.

| cell | table | worst | entry |
|---|---|---|---|
| nor3_1 | A-Y/cell_fall | 1.09 | 1.09 times its bound at box vector 3, 1.5 ns and 0.5 fF (model 41.46 ps, direct 39.29 ps) |
| nor3_1 | B-Y/cell_fall | 1.57 | 1.57 times its bound at box vector 1, 1.5 ns and 0.5 fF (model -18.71 ps, direct -15.58 ps) |
| nor3_1 | B-Y/cell_rise | 0.54 | 0.54 times its bound at box vector 2, 1.5 ns and 0.5 fF (model 334.42 ps, direct 343.62 ps) |
| nor3_1 | C-Y/cell_fall | 1.27 | 1.27 times its bound at box vector 2, 1.5 ns and 1.08496 fF (model -31.91 ps, direct -34.46 ps) |

Tables whose box worst is 0.5 or less are not shown.

### Central point

Entries at each arc's central shipped grid point, in ps.

| cell | arc | table | fresh | model | direct | model − fresh | direct − fresh |
|---|---|---|---|---|---|---|---|
| nor3_1 | A-Y | cell_rise | 240.39 | 296.34 | 293.02 | +55.95 | +52.63 |
| nor3_1 | A-Y | cell_fall | 72.28 | 71.09 | 71.11 | -1.19 | -1.17 |
| nor3_1 | A-Y | rise_transition | 207.89 | 252.12 | 248.40 | +44.22 | +40.51 |
| nor3_1 | A-Y | fall_transition | 48.38 | 47.52 | 47.52 | -0.86 | -0.86 |
| nor3_1 | B-Y | cell_rise | 228.64 | 280.50 | 277.29 | +51.86 | +48.65 |
| nor3_1 | B-Y | cell_fall | 69.71 | 68.86 | 68.88 | -0.85 | -0.83 |
| nor3_1 | B-Y | rise_transition | 207.89 | 252.10 | 248.37 | +44.21 | +40.48 |
| nor3_1 | B-Y | fall_transition | 45.76 | 45.28 | 45.24 | -0.48 | -0.52 |
| nor3_1 | C-Y | cell_rise | 198.78 | 243.04 | 240.29 | +44.26 | +41.51 |
| nor3_1 | C-Y | cell_fall | 63.18 | 62.99 | 62.95 | -0.19 | -0.23 |
| nor3_1 | C-Y | rise_transition | 207.23 | 252.01 | 248.17 | +44.78 | +40.95 |
| nor3_1 | C-Y | fall_transition | 44.16 | 44.34 | 44.29 | +0.18 | +0.13 |

### Alpha-power baseline

The baseline of the TUM aging talk ("State of the art", slide "Aged gate delay as function of parameter drift") gives every delay the change α/(V_gs − V_th)·d_fresh·ΔVth with one shift, here the mean of the corner's PMOS shifts. Errors are over the bound of the unseen points, on the shipped grid's positive delays. The baseline gates nothing.

| cell | alpha | shift (mV) | entries | baseline worst | baseline median | canonical worst | canonical median |
|---|---|---|---|---|---|---|---|
| nor3_1 | 1.283 | 121.6 | 292 | 15.33 | 2.02 | 0.69 | 0.07 |

### Aged delay against fresh

Written delay entries that the model puts more than 0.2 ps below fresh. The direct run at the corner's vector is compared with an unshifted run of the same window. Where it is below that run too, the entry is a measured exception of the physics and its table stands in `signoff/pending`. Where it is not, the arc is left out of the corner's library and listed.

| cell | arc | table | entries | direct below too | largest drop (model, ps) |
|---|---|---|---|---|---|
| nor3_1 | A-Y | cell_fall | 132 | 132 | 22.45 |
| nor3_1 | B-Y | cell_fall | 143 | 143 | 21.15 |
| nor3_1 | C-Y | cell_fall | 163 | 163 | 19.86 |
