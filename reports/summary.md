# dodrift report, fresh corner

Made by `dodrift report --corner fresh` from the build of `make JOBS=5, then signoff run signoff/dodrift_full.toml and signoff/dodrift_full_cells.toml` at commit b2cf9f8, dodrift 0.1.0.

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

signoff/dodrift.toml was not run in this build.
signoff/dodrift_cells.toml was not run in this build.
signoff/dodrift_full.toml: PASS (kit_median_error_fresh_plain_pct = 10.37).
signoff/dodrift_full_cells.toml: PASS (kit_median_error_fresh_plain_pct = 10.37).

## Misses

None.
