# ons_dly2_1: delay cell, X = A, about 2x sg13g2_dlygate4sd1_1, 8 sites

Four inverters, the two inner ones long-L. 8 sites (3.84 x 5.04 um = 19.35 um^2). Same circuit
and the same layout code as `ons_dly4_1` (its README.md: why these stages, why no series
stacks); only the lengths and S2's PMOS width differ. Devices and sizes: `ons_dly2_1.cdl`.

| stage | net | NMOS W/L (um) | PMOS W/L (um) | role |
|---|---|---|---|---|
| S1 | A -> n1 | 0.30 / 0.13 | 0.30 / 0.13 | small input capacitance |
| S2 | n1 -> n2 | 0.30 / 0.41 | 0.60 / 0.41 | narrow and long: charges S3's gates slowly |
| S3 | n2 -> n3 | 1.52 / 0.41 | 1.94 / 0.41 | wide and long: S2's load; a fast enough edge for S4 |
| S4 | n3 -> X | 0.74 / 0.13 | 1.12 / 0.13 | ons_inv_1's output inverter |

## Figures (Magic R+C extraction between taps, `onslew.char.comb.run_point`, table centre 0.3294 ns / 0.0648 pF)

The table is the committed Liberty at its table centre (lib/onslew_<corner>.lib, written by
`make`); C_in is its rise_capacitance / fall_capacitance, each a mean over the table's 49
points. The other figures of this section (the kit cells on our bench, schematics, sweeps) are
bench runs made while the cell was designed (issue 8, written at a9d2dbe); those calls were not
committed, so no command gives them again.

| corner | cell_rise | cell_fall | mean | rise - fall | rise_tr | fall_tr | C_in (rise / fall input) |
|---|---|---|---|---|---|---|---|
| typ | 0.7713 | 0.7676 | 0.7694 ns | +0.5 % | 0.2776 | 0.2163 | 1.91 / 1.94 fF |
| slow | 1.1672 | 1.1880 | 1.1776 ns | -1.8 % | 0.4300 | 0.3561 | 1.84 / 1.87 fF |
| fast | 0.5245 | 0.5331 | 0.5288 ns | -1.6 % | 0.1790 | 0.1492 | 2.01 / 2.02 fF |

- 1.99x the kit's `sg13g2_dlygate4sd1_1` (Liberty, typ: 0.3834 / 0.3913 ns).
- Delay per area at typ: 0.7694 / 19.35 = 0.040 ns/um^2: the kit's best, `sg13g2_dlygate4sd3_1`,
  has 0.041 ns/um^2 by its Liberty (0.045 ns/um^2 extracted on our bench, see ons_dly4_1), and
  `sg13g2_dlygate4sd1_1` 0.027 ns/um^2 (Liberty; 0.030 extracted on our bench: 0.4236 / 0.4383
  ns, C_in 2.30 fF). So this cell does not beat sd3_1's figure; it has two sd1_1 delays in 1.33x
  sd1_1's area. The hand CDL as a schematic reads 0.7013 / 0.6924 ns and 0.90 fF.
- Why 8 sites: the four-inverter strips cost 3.18 um with every gate at 0.13 um, so 7 sites
  (3.36 um) leave about 0.44 um of S2 + S3 length. Schematic sweeps at 0.50-0.56 um (more than
  fits) gave at most 0.53-0.67 ns (S2 0.30 or 0.15 um wide, the length split any way; the
  extraction adds about 10 %); 8 sites leave 0.92 um (0.82 um used).
- S4 is ons_inv_1's output inverter, so the output transitions are near ons_inv_1's: 0.2776 /
  0.2163 ns here, 0.3127 / 0.2600 ns for ons_inv_1 (typ Liberty, table centre).

## Delay of each stage (typ, table centre; 50 % of each node after 50 % of the previous)

Node crossings read on the same bench while the cell was designed (written at a9d2dbe; the
calls were not committed). Each row's stages add up to the Liberty's cell_rise / cell_fall
above within 2 ps, at typ and at slow.

| input edge | S1 | S2 | S3 | S4 | sum |
|---|---|---|---|---|---|
| rise (n1 falls, n2 rises, n3 falls, X rises) | 0.140 | 0.340 | 0.055 | 0.238 | 0.771 |
| fall (n1 rises, n2 falls, n3 rises, X falls) | 0.201 | 0.197 | 0.152 | 0.218 | 0.768 |

(slow: rise 0.194, 0.486, 0.108, 0.379; fall 0.265, 0.315, 0.248, 0.361 ns.) At this length S2 is
a smaller share than in ons_dly4_1: the fixed stages S1 and S4 give 0.38-0.42 ns of the 0.77.
S2 charges S3's 1.42 um^2 of gate; S3's NMOS turns on before n2 reaches 50 %, so S3 adds little
on the rise path. S2's PMOS is 2x its NMOS width: the two paths run through opposite devices
of S2 and S3 and come out equal (+0.5 %).

## Layout

As ons_dly4_1 (`onslew/layout/delaychain.py`, the same code): `n1 [S1] VSS [S2] n2 | n3 [S3] VSS [S4] X` in both
rows; A pin bar on site 0, X pin bar on site 7. No damage marks here (ons_dly4_1 holds them).
