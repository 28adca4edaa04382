# dodrift report

Made by `dodrift report` from the build of `make JOBS=5` at commit 6864305, dodrift 0.1.0.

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
| nor3_1 | 55 | 1121 |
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

Vth is the gate-source voltage at which |I_D| = 100 nA · W/L, at |V_DS| = 50 mV, V_SB = 0 and 25 °C, under the kit's tt section. sigma_m is the spread of that Vth over 200 instances of the device under the tt_mm section (seed 1), and the formula is the kit's mismatch term (sw_mm_vth0 over √(W·L·mult) with the type's geometry factors).

| device | W (um) | L (um) | Vth (V) | sigma_m (mV) | formula (mV) | ratio |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | 0.7012 | 60.37 | 55.45 | 1.089 |
| nfet_01v8 | 0.52 | 0.15 | 0.6985 | 45.47 | 42.04 | 1.082 |
| nfet_01v8 | 0.65 | 0.15 | 0.6938 | 34.67 | 32.19 | 1.077 |
| pfet_01v8_hvt | 0.42 | 0.15 | -0.8697 | 20.57 | 21.91 | 0.939 |
| pfet_01v8_hvt | 0.79 | 0.15 | -0.8811 | 15.09 | 15.98 | 0.945 |
| pfet_01v8_hvt | 1 | 0.15 | -0.8970 | 13.50 | 14.20 | 0.950 |

## Sensitivities

χ is fitted per table entry and side state by a least-squares line through the unshifted sample over 64 Latin-hypercube shift vectors. The table gives χ at the central shipped grid point in ps/mV, and the fit's largest rms and worst residual over the table's entries in ps. Every entry is in `chi-<cell>.csv`.

### nor3_1

The box holds every NMOS at zero ("held"), since no corner of this release shifts an NMOS. The alpha-power baseline's alpha is 1.283, from one run with every PMOS shifted by 89.7 mV.

| arc | table | fit grid | X0 | X1 | X2 | X3 | X4 | X5 | rms | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | cell_rise | written | held | held | 0.1595 | held | 0.2006 | 0.1056 | 21.233 | 55.505 |
| A-Y | cell_fall | written | held | held | -0.0001 | held | -0.0102 | -0.0006 | 1.342 | 3.347 |
| A-Y | rise_transition | written | held | held | 0.0783 | held | 0.1785 | 0.1196 | 26.550 | 69.339 |
| A-Y | fall_transition | written | held | held | -0.0006 | held | -0.0067 | -0.0005 | 0.612 | 2.063 |
| B-Y | cell_rise | written | held | held | 0.0649 | held | 0.1978 | 0.1805 | 21.249 | 55.559 |
| B-Y | cell_fall | written | held | held | 0.0003 | held | -0.0068 | -0.0014 | 1.423 | 3.018 |
| B-Y | rise_transition | written | held | held | 0.0782 | held | 0.1785 | 0.1196 | 26.474 | 67.507 |
| B-Y | fall_transition | written | held | held | -0.0003 | held | -0.0050 | 0.0008 | 0.498 | 1.208 |
| C-Y | cell_rise | written | held | held | 0.0446 | held | 0.2599 | 0.0850 | 20.893 | 54.160 |
| C-Y | cell_fall | written | held | held | 0.0003 | held | -0.0025 | 0.0003 | 1.551 | 3.489 |
| C-Y | rise_transition | written | held | held | 0.0786 | held | 0.1819 | 0.1209 | 27.374 | 69.615 |
| C-Y | fall_transition | written | held | held | -0.0001 | held | 0.0019 | -0.0001 | 0.543 | 1.278 |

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
| nor3_1 | A-Y | cell_rise | 0.44 | 504 | 329 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | cell_fall | 0.82 | 2203 | 26 | 14 | 1 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | rise_transition | 0.45 | 350 | 483 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | fall_transition | 0.09 | 1683 | 0 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | cell_rise | 0.44 | 587 | 365 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | cell_fall | 0.81 | 2313 | 79 | 34 | 5 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | rise_transition | 0.51 | 443 | 508 | 1 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | fall_transition | 0.06 | 1683 | 0 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | cell_rise | 0.44 | 866 | 494 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | cell_fall | 0.93 | 2779 | 174 | 111 | 30 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | rise_transition | 0.51 | 635 | 672 | 2 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | fall_transition | 0.10 | 1870 | 0 | 0 | 0 | 0 | 0 | 0 | written |

The 4 box vectors are drawn in the whole box, most of them with shifts that no workload gives (a lower PMOS of the stack shifted more than an upper one). Their worst entries are reported only.

| cell | table | worst | entry |
|---|---|---|---|
| nor3_1 | A-Y/cell_fall | 1.10 | 1.10 times its bound at box vector 3, 1.5 ns and 0.5 fF (model 41.62 ps, direct 39.42 ps) |
| nor3_1 | B-Y/cell_fall | 1.59 | 1.59 times its bound at box vector 1, 1.5 ns and 0.5 fF (model -18.84 ps, direct -15.66 ps) |
| nor3_1 | B-Y/cell_rise | 0.56 | 0.56 times its bound at box vector 2, 1.5 ns and 0.5 fF (model 332.55 ps, direct 342.21 ps) |
| nor3_1 | C-Y/cell_fall | 1.28 | 1.28 times its bound at box vector 2, 1.5 ns and 1.08496 fF (model -31.86 ps, direct -34.42 ps) |

Tables whose box worst is 0.5 or less are not shown.

### Central point

Entries at each arc's central shipped grid point, in ps.

| cell | arc | table | fresh | model | direct | model − fresh | direct − fresh |
|---|---|---|---|---|---|---|---|
| nor3_1 | A-Y | cell_rise | 240.39 | 266.78 | 263.10 | +26.39 | +22.71 |
| nor3_1 | A-Y | cell_fall | 72.28 | 71.72 | 71.73 | -0.56 | -0.55 |
| nor3_1 | A-Y | rise_transition | 207.89 | 228.77 | 224.77 | +20.88 | +16.88 |
| nor3_1 | A-Y | fall_transition | 48.38 | 47.97 | 47.97 | -0.41 | -0.41 |
| nor3_1 | B-Y | cell_rise | 228.64 | 253.10 | 249.48 | +24.46 | +20.84 |
| nor3_1 | B-Y | cell_fall | 69.71 | 69.31 | 69.32 | -0.40 | -0.38 |
| nor3_1 | B-Y | rise_transition | 207.89 | 228.76 | 224.77 | +20.87 | +16.88 |
| nor3_1 | B-Y | fall_transition | 45.76 | 45.53 | 45.50 | -0.23 | -0.25 |
| nor3_1 | C-Y | cell_rise | 198.78 | 219.65 | 216.43 | +20.88 | +17.65 |
| nor3_1 | C-Y | cell_fall | 63.18 | 63.10 | 63.07 | -0.09 | -0.12 |
| nor3_1 | C-Y | rise_transition | 207.23 | 228.37 | 224.30 | +21.14 | +17.08 |
| nor3_1 | C-Y | fall_transition | 44.16 | 44.24 | 44.22 | +0.08 | +0.06 |

### Alpha-power baseline

The baseline of the TUM aging talk ("State of the art", slide "Aged gate delay as function of parameter drift") gives every delay the change α/(V_gs − V_th)·d_fresh·ΔVth with one shift, here the mean of the corner's PMOS shifts. Errors are over the bound of the unseen points, on the shipped grid's positive delays. The baseline gates nothing.

| cell | alpha | shift (mV) | entries | baseline worst | baseline median | canonical worst | canonical median |
|---|---|---|---|---|---|---|---|
| nor3_1 | 1.283 | 57.2 | 292 | 7.81 | 0.99 | 0.77 | 0.10 |

### Aged delay against fresh

Written delay entries that the model puts more than 0.2 ps below fresh. The direct run at the corner's vector is compared with an unshifted run of the same window. Where it is below that run too, the entry is a measured exception of the physics and its table stands in `signoff/pending`. Where it is not, the arc is left out of the corner's library and listed.

| cell | arc | table | entries | direct below too | largest drop (model, ps) |
|---|---|---|---|---|---|
| nor3_1 | A-Y | cell_fall | 132 | 132 | 10.55 |
| nor3_1 | B-Y | cell_fall | 143 | 143 | 9.93 |
| nor3_1 | C-Y | cell_fall | 89 | 89 | 9.32 |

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
| nor3_1 | A-Y | cell_rise | 0.44 | 511 | 322 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | cell_fall | 0.82 | 2207 | 24 | 12 | 1 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | rise_transition | 0.45 | 349 | 484 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | A-Y | fall_transition | 0.09 | 1683 | 0 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | cell_rise | 0.44 | 596 | 356 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | cell_fall | 0.81 | 2316 | 79 | 32 | 4 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | rise_transition | 0.51 | 443 | 508 | 1 | 0 | 0 | 0 | 0 | written |
| nor3_1 | B-Y | fall_transition | 0.06 | 1683 | 0 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | cell_rise | 0.44 | 880 | 480 | 0 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | cell_fall | 0.93 | 2782 | 171 | 113 | 28 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | rise_transition | 0.51 | 638 | 669 | 2 | 0 | 0 | 0 | 0 | written |
| nor3_1 | C-Y | fall_transition | 0.10 | 1870 | 0 | 0 | 0 | 0 | 0 | 0 | written |

The 4 box vectors are drawn in the whole box, most of them with shifts that no workload gives (a lower PMOS of the stack shifted more than an upper one). Their worst entries are reported only.

| cell | table | worst | entry |
|---|---|---|---|
| nor3_1 | A-Y/cell_fall | 1.10 | 1.10 times its bound at box vector 3, 1.5 ns and 0.5 fF (model 41.62 ps, direct 39.42 ps) |
| nor3_1 | B-Y/cell_fall | 1.59 | 1.59 times its bound at box vector 1, 1.5 ns and 0.5 fF (model -18.84 ps, direct -15.66 ps) |
| nor3_1 | B-Y/cell_rise | 0.56 | 0.56 times its bound at box vector 2, 1.5 ns and 0.5 fF (model 332.55 ps, direct 342.21 ps) |
| nor3_1 | C-Y/cell_fall | 1.28 | 1.28 times its bound at box vector 2, 1.5 ns and 1.08496 fF (model -31.86 ps, direct -34.42 ps) |

Tables whose box worst is 0.5 or less are not shown.

### Central point

Entries at each arc's central shipped grid point, in ps.

| cell | arc | table | fresh | model | direct | model − fresh | direct − fresh |
|---|---|---|---|---|---|---|---|
| nor3_1 | A-Y | cell_rise | 240.39 | 296.46 | 293.02 | +56.07 | +52.63 |
| nor3_1 | A-Y | cell_fall | 72.28 | 71.09 | 71.11 | -1.19 | -1.17 |
| nor3_1 | A-Y | rise_transition | 207.89 | 252.26 | 248.40 | +44.37 | +40.51 |
| nor3_1 | A-Y | fall_transition | 48.38 | 47.51 | 47.52 | -0.87 | -0.86 |
| nor3_1 | B-Y | cell_rise | 228.64 | 280.62 | 277.29 | +51.98 | +48.65 |
| nor3_1 | B-Y | cell_fall | 69.71 | 68.86 | 68.88 | -0.85 | -0.83 |
| nor3_1 | B-Y | rise_transition | 207.89 | 252.24 | 248.37 | +44.35 | +40.48 |
| nor3_1 | B-Y | fall_transition | 45.76 | 45.28 | 45.24 | -0.48 | -0.52 |
| nor3_1 | C-Y | cell_rise | 198.78 | 243.14 | 240.29 | +44.37 | +41.51 |
| nor3_1 | C-Y | cell_fall | 63.18 | 63.00 | 62.95 | -0.19 | -0.23 |
| nor3_1 | C-Y | rise_transition | 207.23 | 252.15 | 248.17 | +44.92 | +40.95 |
| nor3_1 | C-Y | fall_transition | 44.16 | 44.34 | 44.29 | +0.18 | +0.13 |

### Alpha-power baseline

The baseline of the TUM aging talk ("State of the art", slide "Aged gate delay as function of parameter drift") gives every delay the change α/(V_gs − V_th)·d_fresh·ΔVth with one shift, here the mean of the corner's PMOS shifts. Errors are over the bound of the unseen points, on the shipped grid's positive delays. The baseline gates nothing.

| cell | alpha | shift (mV) | entries | baseline worst | baseline median | canonical worst | canonical median |
|---|---|---|---|---|---|---|---|
| nor3_1 | 1.283 | 121.6 | 292 | 15.33 | 2.02 | 0.72 | 0.08 |

### Aged delay against fresh

Written delay entries that the model puts more than 0.2 ps below fresh. The direct run at the corner's vector is compared with an unshifted run of the same window. Where it is below that run too, the entry is a measured exception of the physics and its table stands in `signoff/pending`. Where it is not, the arc is left out of the corner's library and listed.

| cell | arc | table | entries | direct below too | largest drop (model, ps) |
|---|---|---|---|---|---|
| nor3_1 | A-Y | cell_fall | 132 | 132 | 22.42 |
| nor3_1 | B-Y | cell_fall | 143 | 143 | 21.11 |
| nor3_1 | C-Y | cell_fall | 163 | 163 | 19.81 |
