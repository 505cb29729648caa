# ons_dly4_1: delay cell, X = A, about 4x sg13g2_dlygate4sd1_1, 10 sites

Four inverters, the two inner ones long-L. 10 sites (4.80 x 5.04 um = 24.19 um^2). Drawn with
`onslew.layout.columns`; devices and sizes are in `ons_dly4_1.cdl` (one M line per device).

| stage | net | NMOS W/L (um) | PMOS W/L (um) | role |
|---|---|---|---|---|
| S1 | A -> n1 | 0.30 / 0.13 | 0.30 / 0.13 | small input capacitance |
| S2 | n1 -> n2 | 0.30 / 0.90 | 0.80 / 0.90 | narrow and long: charges S3's gates slowly |
| S3 | n2 -> n3 | 1.52 / 0.82 | 1.94 / 0.82 | wide and long: S2's load; a fast enough edge for S4 |
| S4 | n3 -> X | 0.74 / 0.13 | 1.12 / 0.13 | ons_inv_1's output inverter |

## Figures (Magic R+C extraction between taps, `onslew.char.comb.run_point`, table centre 0.3294 ns / 0.0648 pF)

The table is the committed Liberty at its table centre (lib/onslew_<corner>.lib, written by
`make`); C_in is its rise_capacitance / fall_capacitance, each a mean over the table's 49
points. The other figures of this README (the kit cells on our bench, schematics, sweeps, the
FUNC readings, the damaged copies) are bench runs made while the cell was designed (issue 8,
written at a9d2dbe); those calls were not committed, so no command gives them again.

| corner | cell_rise | cell_fall | mean | rise - fall | rise_tr | fall_tr | C_in (rise / fall input) |
|---|---|---|---|---|---|---|---|
| typ | 1.4789 | 1.5546 | 1.5168 ns | -5.0 % | 0.2958 | 0.2559 | 1.87 / 1.91 fF |
| slow | 2.2544 | 2.5067 | 2.3805 ns | -10.6 % | 0.4641 | 0.4221 | 1.81 / 1.84 fF |
| fast | 1.0283 | 1.0767 | 1.0525 ns | -4.6 % | 0.1914 | 0.1769 | 1.96 / 1.98 fF |

- 3.92x the kit's `sg13g2_dlygate4sd1_1` (Liberty, typ: 0.3834 / 0.3913 ns), 2.1 % under 4x.
- Delay per area at typ: 1.5168 / 24.19 = 0.063 ns/um^2; the kit's `sg13g2_dlygate4sd3_1`
  (Liberty: 0.667 ns / 16.33 um^2) 0.041 ns/um^2. On the same bench, the kit cell extracted by
  the same Magic flow (`onslew.tools.extract.extract_top`) reads 0.7189 / 0.7448 ns (0.045 ns/um^2) and
  C_in 2.35 fF; its schematic 0.6439 / 0.6615 ns and 1.27 fF. This cell's hand CDL as a schematic
  reads 1.3771 / 1.4401 ns and 0.90 fF: the extraction adds 8 % delay and 1.0 fF of input
  capacitance (S1's gate column runs 3.5 um across the channel of the 5.04 um row; the pin bar
  and its pad).
- S4 is ons_inv_1's output inverter, so the output transitions are near ons_inv_1's: 0.2958 /
  0.2559 ns here, 0.3127 / 0.2600 ns for ons_inv_1 (typ Liberty, table centre).

## Delay of each stage (typ, table centre; 50 % of each node after 50 % of the previous)

Node crossings read on the same bench while the cell was designed (written at a9d2dbe; the
calls were not committed). Each row's stages add up to the Liberty's cell_rise / cell_fall
above within 3 ps, at typ and at slow.

| input edge | S1 | S2 | S3 | S4 | sum |
|---|---|---|---|---|---|
| rise (n1 falls, n2 rises, n3 falls, X rises) | 0.194 | 0.941 | 0.061 | 0.285 | 1.479 |
| fall (n1 rises, n2 falls, n3 rises, X falls) | 0.295 | 0.556 | 0.411 | 0.293 | 1.555 |

(slow: rise 0.262, 1.370, 0.158, 0.465; fall 0.386, 0.940, 0.690, 0.491 ns.) S2 gives most of
the delay: a narrow long device charging S3's 2.84 um^2 of gate. S3's NMOS turns on long before
n2's slow edge reaches 50 %, so S3 adds almost nothing on the rise path; its PMOS (1.94 / 0.82)
pulling n3 up against S4's gates is the second largest part of the fall path. The rise path
runs through the PMOS of S2 and the fall path through its NMOS, and the other way round in S3,
so the two paths balance when S2's PMOS is 2.7x as wide as its NMOS at the same length.

## Why these stages and lengths

- A stage's delay is about its drive's L/W times the next stage's gate area W x L. So the pair
  "narrow long stage driving a wide long stage" gives delay as the product of the two lengths,
  times the width ratio, for the sum of the two lengths in cell width: the row's device bands
  (1.52 um NMOS, 1.94 um PMOS) are free height, so S3 takes all of it. With a fixed budget of
  gate length in x, two such stages beat more shorter ones (the delay grows as the square of
  the length per pair) and a single long first stage (its delay grows only linearly, against
  S4's small gates, and its gate is the input capacitance).
- S1 stays small and short: the input sees 0.9 fF of gate (schematic), the kit cell's 1.3 fF.
- S4 is ons_inv_1's inverter, so the output transition and drive are ons_inv_1's.
- Width: the two strips cost 3.18 um with every gate at 0.13 um (6 contact columns, a break,
  the edges, Gat.d steps where widths change); 10 sites leave room for 1.88 um of S2 and S3
  length together, with the room the n2 contact and the S4 pad need (1.72 um used). 9 sites
  would leave 1.40 um: about 1.25 ns (schematic sweep plus the extraction's 8 %).
- **The length is held by the checker's FUNC step at slow.** `onslew.sim.comb` holds each vector
  2 ns and samples 50 ps before the end (X must be past 80 % / 20 % of VDD). At slow, with S2
  and S3 at 0.86 um each and S2's PMOS 0.75 um wide (1.53 ns at typ), X was at 0.888 V at the
  rise's sample (threshold 0.864 V); at 0.88 um each (1.57 ns at typ) it failed (0.584 V). A
  faster rise only moved the failure to the last fall (S2's PMOS 0.90 um, lengths 0.85 um:
  0.239 V, threshold 0.216 V). These sizes give 1.52 ns at typ and, at slow, X at 1.024 V on
  the rise and 0.004 V on the last fall. A longer FUNC period would let the same layout reach
  1.55 ns or more by lengths in the CDL alone. (Since then `onslew.sim.comb` holds each vector
  2 ns plus the cell's `liberty: window_ns`, 3.5 ns here, so that limit is gone; the cell was
  kept at these lengths, 3.92x the kit's sd1_1, within the issue's "about four times".)
- **Series stacks were tried and not used.** A stack of k gates on one input behaves as one gate
  of the summed length (drive and gate area), but needs (k - 1) Gat.b (0.18 um) more width. The
  one stack that pays in principle holds a 0.15 um wide device between two 0.30 um ones (a
  contacted node needs 0.30 um of Activ): in schematic runs a 0.15 um S2 NMOS gave 1.31-1.39 ns
  at 1.40 um of S2 + S3 length against 1.15-1.21 ns at 1.46 um with 0.30 um, but the two extra
  devices and gaps cost 0.62 um, more than the length they save here. (A 0.15 um device with
  a 0.30 um Activ landing at its contacts would cost 0.06 um; `onslew.layout.columns` sizes a contacted
  node by its narrower neighbour, so it cannot draw one.)

## Layout (onslew/layout/delaychain.py)

`n1 [S1] VSS [S2] n2 | n3 [S3] VSS [S4] X` in both rows. n1's NMOS contacts strap up to a wire
low in the channel and its PMOS contacts down to one high in it, each ending on a contact on S2's
gate: the two halves meet through S2's poly, so no Metal1 runs beside S1's poly across the
channel, and the A pad sits between the two wires with the A pin bar (site 0, two track
pitches long). n2 (a contact Gat.b right of S2's poly, a poly bar under the n3 strap to S3) and
n3 (a wire to a pad Gat.b right of S3's poly) run at the middle of S3's channel. The X pin bar
(site 9) is joined to the X strap. The code is `onslew/layout/delaychain.py`; it draws ons_dly2_1 and ons_dly4_2 too.

## Marks (CellBuilder.mark) and what they damage

| mark | layer | box (um) | what it is |
|---|---|---|---|
| `stage_cut` | Metal1.drawing | 3.195, 2.23 .. 3.375, 2.39 | an M1.b long piece of the n3 wire (S3's output to S4's pad) |
| `long_gate` | GatPoly.drawing | 1.015, 0.48 .. 1.915, 0.78 | S2's NMOS channel (MN1, L 0.90 um, the Activ's 0.30 um height) |
| `bypass` | Metal1.drawing | 1.595, 0.94 .. 2.025, 1.10 | the gap between the low n1 contact on S2 and the n2 strap (S2's input to S3's input) |

Each damaged copy is made by the function its cell.yaml entry names (`onslew.library.damage`:
`cut_net` cuts the box out of Metal1; `gate_at_min_length` replaces the poly in the box by a
Gat.a1 strip at its centre, full height; `bridge` fills the box with Metal1). A test runs each
step of each entry's `caught_by` on the damaged copy (tests/test_cells.py,
`test_damage_is_caught`; the undamaged twins pass `test_lvs`, `test_sim` and, for the delay,
tests/test_delaycells.py's `test_delay_matches_liberty`). The checker's verdicts and the delays
below are from the runs made when the faults were designed (a9d2dbe); no test holds them:

- `stage_cut`: LVS no match (S4's gates float). Checker: DRC PASS, LVS FAIL, FUNC FAIL at all
  three corners. Entry: `{what: cut_net, mark: stage_cut, caught_by: [lvs, sim]}` (the test:
  LVS fails, and the simulation of the damaged extraction fails at typ).
- `long_gate`: LVS no match; the lvsdb pairs layout device L=0.130 W=0.300 with MN1 L=0.900
  W=0.300 (MatchWithWarning: the parameters differ); the log only says the netlists do not
  match. FUNC PASS at all corners; at the table centre 1.403 / 1.068 ns (against 1.479 /
  1.555). The poly the fault leaves outside the box (S2's end cap and its column) now ends on
  the Activ edge: the checker's DRC reports Gat.d 4. Entry: `{what: gate_at_min_length, mark:
  long_gate, caught_by: [lvs, delay]}` (the test: LVS fails, and the arc bench at the table
  centre, typ, is off the committed Liberty by more than SPEC.yaml's arc_resim_vs_table).
- `bypass`: LVS no match (n1 and n2 one net). One stage skipped is an odd number of
  inversions: S1 (0.30 / 0.13) overdrives S2, and X = !A; checker: DRC PASS, LVS FAIL, FUNC
  FAIL at all corners. An even skip (n1 to n3) has no such box: n2's strap lies between.
  Entry: `{what: bridge, mark: bypass, caught_by: [lvs, delay]}` (the test: LVS fails, and the
  arc bench at the table centre finds no arc the Liberty states, X following !A).
