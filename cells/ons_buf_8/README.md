# ons_buf_8: clock-tree buffer, 9 sites

X = A through two inverters, sized so that rise and fall match (delay and transition). Drawn
with `onslew.layout.columns`; devices and sizes are in `ons_buf_8.cdl` (one M line per finger).

| stage | NMOS | PMOS | fingers |
|---|---|---|---|
| 1 (A -> net1) | 2 x 1.10 = 2.20 um | 2 x 1.94 = 3.88 um | 2 each |
| 2 (net1 -> X) | 5 x 1.05 = 5.25 um | 5 x 1.94 = 9.70 um | 5 each |

The kit's `sg13g2_buf_8` has N 2.22 / P 3.36 um in stage 1 and N 5.92 / P 8.96 um in stage 2.

## Sizing

The sweeps and comparisons in this section are bench runs made while the cell was sized (issue
7, written at b82530d); the calls were not committed, so no command gives them again. Where a
committed file holds a figure, the text says which.

- Stage 2: five PMOS fingers of 1.94 um (the PMOS band); four (7.76 um) leave the rise
  transition 16-22 % slower than the fall in schematic runs. The NMOS fingers are set for equal
  output transitions: 1.05 um (5.25 um in all, 7.1x `ons_inv_1`'s 0.74 um; at 1.185 um, 8x,
  the rise transition is 6-7 % slower than the fall).
- Stage 1: two fingers. With one finger (N 1.15 / P 1.94 um, the first drawing, never
  committed) stage 1 drove a fanout of 5.1 in gate width and made the cell 1.38x slower than the
  kit's `sg13g2_buf_8` at the table centre; with two the fanout is (5.25 + 9.70) / (2.20 + 3.88)
  = 2.5.
  Its P/N ratio sets the input switching point and so the delay balance.
- Figures at the table centre of the kit's delay template (input transition 0.3294 ns, load
  0.0648 pF), from `onslew.char.comb.run_point` (the Liberty bench) on the Magic R+C
  extraction of the cell between taps. Delay = mean of cell_rise and cell_fall; imbalance =
  (rise - fall) / mean. The bold row is the committed Liberty (lib/onslew_<corner>.lib, written
  by `make`; C_in is its `capacitance`, a mean over the table); the other rows are sizing runs.

  Sweep, extracted (um per finger; stage 2 PMOS 5 x 1.94 in every row; 9 sites except the first):

  | stage 1 fingers x N / P | stage 2 N | corner | delay (ns) | delay imb. | transition rise / fall (ns) | tr. imb. | C_in (fF) |
  |---|---|---|---|---|---|---|---|
  | 1 x 1.15 / 1.94 (old, 8 sites) | 1.185 | typ | 0.2527 | -3.1 % | 0.0646 / 0.0622 | +3.7 % | 5.34 |
  | 2 x 1.10 / 1.94 | 1.10 | typ | 0.1924 | -0.2 % | 0.0536 / 0.0507 | +5.6 % | 10.32 |
  | | | slow | 0.2651 | -1.0 % | 0.0763 / 0.0733 | +4.0 % | 9.69 |
  | | | fast | 0.1387 | +3.9 % | 0.0400 / 0.0383 | +4.3 % | 11.07 |
  | **2 x 1.10 / 1.94** | **1.05** | **typ** | **0.1919** | **-1.1 %** | **0.0534 / 0.0515** | **+3.5 %** | **10.31** |
  | | | **slow** | **0.2646** | **-2.1 %** | **0.0759 / 0.0750** | **+1.2 %** | **9.68** |
  | | | **fast** | **0.1382** | **+2.9 %** | **0.0398 / 0.0388** | **+2.7 %** | **11.07** |
  | 2 x 1.10 / 1.94 | 1.00 | typ | 0.1915 | -2.2 % | 0.0531 / 0.0525 | +1.1 % | 10.31 |
  | | | slow | 0.2643 | -3.2 % | 0.0756 / 0.0770 | -1.9 % | 9.69 |
  | | | fast | 0.1378 | +1.9 % | 0.0397 / 0.0394 | +0.8 % | 11.07 |
  | 2 x 1.15 / 1.94 | 1.05 | typ | 0.1901 | -3.5 % | 0.0528 / 0.0515 | +2.4 % | 10.47 |
  | | | slow | 0.2622 | -4.2 % | 0.0752 / 0.0750 | +0.2 % | 9.83 |
  | | | fast | 0.1369 | +0.2 % | 0.0393 / 0.0388 | +1.5 % | 11.24 |
  | 2 x 1.185 / 1.94 | 1.185 | typ | 0.1903 | -2.6 % | 0.0530 / 0.0494 | +6.9 % | 10.59 |
  | | | slow | 0.2618 | -3.0 % | 0.0755 / 0.0708 | +6.4 % | 9.95 |
  | | | fast | 0.1373 | +0.8 % | 0.0395 / 0.0376 | +4.9 % | 11.36 |
  | 2 x 1.15 / 1.94 | 1.185 | typ | 0.1913 | -1.0 % | 0.0533 / 0.0494 | +7.6 % | 10.47 |
  | 2 x 1.10 / 1.80 | 1.10 | typ | 0.1951 | -3.9 % | 0.0536 / 0.0517 | +3.6 % | 9.94 |

  The chosen row (bold) keeps every pair within 3.5 % at every corner. Schematic runs (the hand
  CDL through `onslew.library.netlist.cdl_to_spice`) were about 3 % faster; three stage-1 fingers with
  four stage-2 fingers (7 gates too) left the transitions 16-22 % apart.
- Beside the kit's cell: its Liberty, interpolated at the table centre (its load indices are
  0.001 and 0.1872 pF around 0.0648 pF), says 0.1837 ns: ours is 1.045x. At the kit's own
  index loads 0.1872 and 0.312 pF (same input transition) ours is 0.2334 and 0.2732 ns, the
  kit's Liberty 0.2344 and 0.2739 ns (0.2334 is our Liberty interpolated, as lib/REPORT.md
  reads it; 0.2732 is a bench run, past our table's largest load, 0.3 pF). On the same bench
  and the same Magic extraction the kit's cell reads 0.2051 ns at the table centre (ours
  0.94x). Input capacitance 10.3 fF (the kit's
  Liberty 8.57 fF; the kit cell's extraction on our bench 9.7 fF).

## Width: 9 sites

One diffusion strip per row: supply [stage 1] net1 [stage 1] supply [5 output fingers] ending on
X. Stage 1 shares its right supply node with the first output finger: 7 gate pitches and 8
contact columns, 4.14 um with the edge insets and the Gat.d steps where the stage-1 NMOS (1.10)
meets the stage-2 NMOS (1.05); 8 sites are 3.84 um, so 9 sites (4.32 um, 0.92x the kit's
23.59 um^2). Three stage-1 fingers would need 4.6 um (10 sites).

## Layout

- A: a poly bar low in the channel joins stage 1's two gate columns and runs left to the A pad
  under the A pin bar on site 0, between the left supply node's straps (which stay out of the
  channel).
- net1: the node between stage 1's fingers, strapped from the NMOS to the PMOS contacts, then
  one Metal1 wire high in the channel over stage 1's right gate to a pad on the poly bar that
  joins the five output gate columns (the pad sits Gat.b from stage 1's right gate; its Metal1
  landing runs above and below the contact, so that it keeps M1.b from the first X strap).
- X: the three output nodes strapped NMOS to PMOS and joined on the lowest channel track clear
  of the supply straps; the X pin bar on site 8, right of the right X node's strap (site 7 is
  too close to the supply strap left of it), Metal1 filled between the strap and the bar.

## Damage

- `A_poly_contact`: the one poly contact of input A (under the A bar). Removed, A is a bare
  Metal1 bar and stage 1's gates float: LVS fails, and so does the simulation of the damaged
  extraction at typ, the bench the checker's FUNC step runs (cell.yaml `caught_by: [lvs, sim]`;
  tests/test_cells.py, `test_damage_is_caught`).
- `net1_poly_contact`: the one poly contact that joins net1 to the output stage's gates. Removed,
  the five output fingers' gates float: LVS fails, and the simulation too (the same entry form
  and test).
