# Onslew, release 1

Written by `python3 -m onslew.pipeline.release --write` from the committed files and the kit's
Liberty files; `tests/test_release.py` fails while this file differs from what that command writes
(`test_release_md_is_current`). `make release` tags the commit `v1.0` only when `UNMET.md` holds no row, and refuses otherwise, naming the rows.

## The cells

| cell | kind | what | reproduce |
|---|---|---|---|
| `ons_buf_8` | combinational | clock-tree buffer, X = A, two stages, 8x drive class (output PMOS 8.7x, NMOS 7.1x ons_inv_1), rise and fall balanced | `make check CELL=ons_buf_8 GDS=build/gds/ons_buf_8.gds` |
| `ons_dly2_1` | combinational | delay cell, X = A, about 0.77 ns at typ (four inverters, two long-L inner stages) | `make check CELL=ons_dly2_1 GDS=build/gds/ons_dly2_1.gds` |
| `ons_dly4_1` | combinational | delay cell, X = A, about 1.5 ns at typ (four inverters, two long-L inner stages) | `make check CELL=ons_dly4_1 GDS=build/gds/ons_dly4_1.gds` |
| `ons_dly4_2` | combinational | delay cell, X = A, about 1.5 ns at typ, twice the output drive of ons_dly4_1 | `make check CELL=ons_dly4_2 GDS=build/gds/ons_dly4_2.gds` |
| `ons_fill_1` | physical | filler, one site | `make check CELL=ons_fill_1 GDS=build/gds/ons_fill_1.gds` |
| `ons_fill_2` | physical | filler, two sites | `make check CELL=ons_fill_2 GDS=build/gds/ons_fill_2.gds` |
| `ons_fill_4` | physical | filler, four sites | `make check CELL=ons_fill_4 GDS=build/gds/ons_fill_4.gds` |
| `ons_inv_1` | combinational | inverter, Y = !A | `make check CELL=ons_inv_1 GDS=build/gds/ons_inv_1.gds` |
| `ons_inv_4` | combinational | inverter, Y = !A, 4x drive (three fingers) | `make check CELL=ons_inv_4 GDS=build/gds/ons_inv_4.gds` |
| `ons_sdff_1` | sequential | semidynamic flip-flop, conditional shutoff (S = NAND(CKD, X)), Q_N = !D at the rising CLK edge | `make check CELL=ons_sdff_1 GDS=build/gds/ons_sdff_1.gds` |
| `ons_sdff_u_1` | sequential | semidynamic flip-flop, unconditional shutoff (S = !CKD), Q_N = !D at the rising CLK edge | `make check CELL=ons_sdff_u_1 GDS=build/gds/ons_sdff_u_1.gds` |
| `ons_tap` | physical | substrate and NWell ties | `make check CELL=ons_tap GDS=build/gds/ons_tap.gds` |
| `ons_tie` | tie | tie-high and tie-low outputs, HI = 1, LO = 0 | `make check CELL=ons_tie GDS=build/gds/ons_tie.gds` |

## Corners

| corner | models | VDD | temperature | RC rules |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.2 V | 25 C | nom |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C | max |
| fast_1p32V_m40C | mos_ff | 1.32 V | -40 C | min |

## Views

| view | file | reproduce |
|---|---|---|
| Liberty, typ_1p20V_25C | `lib/onslew_typ_1p20V_25C.lib` | `make lib` |
| Liberty, slow_1p08V_125C | `lib/onslew_slow_1p08V_125C.lib` | `make lib` |
| Liberty, fast_1p32V_m40C | `lib/onslew_fast_1p32V_m40C.lib` | `make lib` |
| LEF | `lib/onslew.lef` | `make lef` |
| Verilog (specify delays, register timing checks) | `lib/onslew.v` | `make lib` |
| Verilog with the supply ports (USE_POWER_PINS) | `lib/onslew_pwr.v` | `make lib` |
| the whole library's hand CDL, and as SPICE for ngspice | `lib/onslew.cdl`, `lib/onslew.spice` | `make lib` |
| beside the kit | `lib/REPORT.md` | `make lib`; its calibration `make calibrate` |
| the routed block's picture | `lib/block.png` | `make` |

## Labs

| lab | cells | grade a layout |
|---|---|---|
| [`delay`](labs/delay/HANDOUT.md) | `ons_dly2_1`, `ons_dly4_1`, `ons_dly4_2` | `make grade LAB=delay GDS=...` |
| [`sdff`](labs/sdff/HANDOUT.md) | `ons_sdff_1` | `make grade LAB=sdff GDS=...` |
| [`template`](labs/template/HANDOUT.md) | `ons_inv_1`, `ons_inv_4`, `ons_buf_8`, `ons_tie`, `ons_tap`, `ons_fill_1`, `ons_fill_2`, `ons_fill_4` | `make grade LAB=template GDS=...` |

## Figures against the kit

| figure | ours | the kit's | reproduce |
|---|---|---|---|
| ons_sdff_1 clock to output at typ_1p20V_25C, 10 fF (the worst edge of each: Q_N fall, Q rise; extracted, both) | 0.1963 ns (0.833 x; at most 0.65 x) | 0.2355 ns (sg13g2_dfrbp_1) | `make seqcmp` |
| ons_sdff_1 clock to output at slow_1p08V_125C, 10 fF (the worst edge of each: Q_N fall, Q rise; extracted, both) | 0.3076 ns (0.834 x; at most 0.65 x) | 0.3688 ns (sg13g2_dfrbp_1) | `make seqcmp` |
| ons_sdff_1 area | 50.80 um^2 | 52.62 um^2 | `make seqcmp` |
| ons_sdff_u_1 clock to output at typ_1p20V_25C, 10 fF (the worst edge of each: Q_N fall, Q rise; extracted, both) | 0.1779 ns (0.755 x; at most 0.65 x) | 0.2355 ns (sg13g2_dfrbp_1) | `make seqcmp` |
| ons_sdff_u_1 clock to output at slow_1p08V_125C, 10 fF (the worst edge of each: Q_N fall, Q rise; extracted, both) | 0.2777 ns (0.753 x; at most 0.65 x) | 0.3688 ns (sg13g2_dfrbp_1) | `make seqcmp` |
| ons_sdff_u_1 area | 48.38 um^2 | 52.62 um^2 | `make seqcmp` |
| ons_dly2_1 delay per um^2 at typ_1p20V_25C (table centre) | 0.03976 ns/um^2 | 0.04084 ns/um^2 (sg13g2_dlygate4sd3_1, the kit's best) | `make lib` |
| ons_dly4_1 delay per um^2 at typ_1p20V_25C (table centre) | 0.0627 ns/um^2 | 0.04084 ns/um^2 (sg13g2_dlygate4sd3_1, the kit's best) | `make lib` |
| ons_dly4_2 delay per um^2 at typ_1p20V_25C (table centre) | 0.05565 ns/um^2 | 0.04084 ns/um^2 (sg13g2_dlygate4sd3_1, the kit's best) | `make lib` |

Everything else beside the kit: [`lib/REPORT.md`](lib/REPORT.md). What is not met yet: [`UNMET.md`](UNMET.md).
