# ons_dly4_2: delay cell, X = A, the delay of ons_dly4_1 with twice its output drive, 11 sites

Four inverters, the two inner ones long-L; S1..S3 are ons_dly4_1's, S4 is two fingers of
ons_inv_1's inverter. 11 sites (5.28 x 5.04 um = 26.61 um^2). Same layout code as `ons_dly4_1`
(its README.md: why these stages, why no series stacks). Devices and sizes: `ons_dly4_2.cdl`.

| stage | net | NMOS W/L (um) | PMOS W/L (um) | role |
|---|---|---|---|---|
| S1 | A -> n1 | 0.30 / 0.13 | 0.30 / 0.13 | small input capacitance |
| S2 | n1 -> n2 | 0.30 / 0.90 | 0.80 / 0.90 | narrow and long: charges S3's gates slowly |
| S3 | n2 -> n3 | 1.52 / 0.82 | 1.94 / 0.82 | wide and long: S2's load; drives S4's two fingers |
| S4 | n3 -> X | 2 x 0.74 / 0.13 | 2 x 1.12 / 0.13 | N 1.48 / P 2.24 um in all |

## Figures (Magic R+C extraction between taps, `onslew.char.comb.run_point`, table centre 0.3294 ns / 0.0648 pF)

The table is the committed Liberty at its table centre (lib/onslew_<corner>.lib, written by
`make`); C_in is its rise_capacitance / fall_capacitance, each a mean over the table's 49
points. The kit cell's extracted figure and the FUNC readings below are bench runs made while
the cell was designed (issue 8, written at a9d2dbe); those calls were not committed, so no
command gives them again.

| corner | cell_rise | cell_fall | mean | rise - fall | rise_tr | fall_tr | C_in (rise / fall input) |
|---|---|---|---|---|---|---|---|
| typ | 1.4273 | 1.5346 | 1.4810 ns | -7.2 % | 0.1720 | 0.1740 | 1.87 / 1.91 fF |
| slow | 2.1730 | 2.4669 | 2.3199 ns | -12.7 % | 0.2750 | 0.2853 | 1.81 / 1.84 fF |
| fast | 0.9963 | 1.0633 | 1.0298 ns | -6.5 % | 0.1120 | 0.1206 | 1.96 / 1.98 fF |

- Against ons_dly4_1 (1.5168 ns typ, 2.3805 ns slow): -2.4 % at typ, -2.5 % at slow. The
  output transitions are 0.58x / 0.68x ons_dly4_1's (0.2958 / 0.2559 ns).
- Delay per area at typ: 1.4810 / 26.61 = 0.056 ns/um^2 (the kit's `sg13g2_dlygate4sd3_1`:
  0.041 by its Liberty, 0.045 extracted on our bench).
- With the same inner stages, S3 drives twice S4's gates and S4 drives the load twice as fast:
  the two nearly cancel. S2 0.90 um / S3 0.82 um (rather than 0.86 / 0.86) keep the checker's
  FUNC at slow clear: X at 1.017 V on the rise's sample (threshold 0.864 V) and 0.019 V on the
  last fall (threshold 0.216 V); with 0.86 / 0.86 um and S2's PMOS 0.75 um wide the rise read
  0.776 V (fails). See ons_dly4_1's README for the FUNC period that limited the delay (it now adds the cell's window_ns).
- Width: one more gate and contact column than ons_dly4_1 (0.51 um): 11 sites.

## Delay of each stage (typ, table centre; 50 % of each node after 50 % of the previous)

Node crossings read on the same bench while the cell was designed (written at a9d2dbe; the
calls were not committed). Each row's stages add up to the Liberty's cell_rise / cell_fall
above within 3 ps, at typ and at slow.

| input edge | S1 | S2 | S3 | S4 | sum |
|---|---|---|---|---|---|
| rise (n1 falls, n2 rises, n3 falls, X rises) | 0.194 | 0.929 | 0.109 | 0.196 | 1.427 |
| fall (n1 rises, n2 falls, n3 rises, X falls) | 0.295 | 0.556 | 0.463 | 0.221 | 1.535 |

(slow: rise 0.262, 1.355, 0.233, 0.325; fall 0.386, 0.940, 0.773, 0.368 ns.) Against ons_dly4_1,
S3 is 0.05 ns slower on each edge (twice the gates to charge) and S4 0.07-0.09 ns faster.

## Layout

As ons_dly4_1 (`onslew/layout/delaychain.py`, the same code) with two output fingers: `... n3 [S3] VSS [S4a] X
[S4b] VSS` in both rows. The S4 pad (Gat.b right of S3's poly) reaches S4a's column and a poly
bar at the middle of the channel runs under the X strap to S4b's. The X pin bar (site 9, right
of the X strap) would come closer than M1.b to the supply strap right of it over the rows, so it
spans the channel between the supply straps (1.28 .. 3.42 um) and Metal1 fills to the strap.
No damage marks here (ons_dly4_1 holds them).
