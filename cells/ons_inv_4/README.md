# ons_inv_4: inverter, 4x drive, 5 sites

Y = !A with four times the drive of `ons_inv_1` (WN 0.74 um, WP 1.12 um): NMOS total 2.96 um,
PMOS total 4.48 um, minimum length (on the 5 nm grid the CDL has 2.955 and 4.485 um, below).
Drawn with `onslew.layout.columns`; devices and sizes are in `ons_inv_4.cdl` (one M line per
finger; LVS merges the parallel fingers).

## Fingers and width

Our row's device bands are 1.52 um (NMOS) and 1.94 um (PMOS) high, so a finger may be much wider
than in the kit's 3.78 um row. Fewer fingers mean fewer gate pitches and fewer sites:

| fingers | NMOS finger | PMOS finger | Activ row width (insets included) | sites |
|---|---|---|---|---|
| 2 | 1.48 | 2.24 (does not fit 1.94) | 1.53 um | - |
| **3** | **0.985** | **1.495** | **2.04 um** | **5** |
| 4 (kit) | 0.74 | 1.12 | 2.55 um | 6 |

Two fingers would give 4 sites but the PMOS finger does not fit its band. Three fingers need
four contact columns and three gates, 2.04 um with the edge insets: more than 4 sites (1.92 um),
so 5 sites. Sizes on the 5 nm grid: 3 x 0.985 = 2.955 um NMOS (-0.2 %), 3 x 1.495 = 4.485 um
PMOS (+0.1 %).

## Layout

Left to right in both rows: supply, [finger], Y, [finger], supply, [finger], Y. The supply
nodes strap to the rails; both Y nodes strap from the NMOS to the PMOS contacts and are joined
on one Metal1 row in the channel. The three gate columns are joined by a poly bar across the
channel that ends in the A pad under the A pin bar on site 0 (the supply straps of the left
node stay out of the channel). The Y pin bar is on site 3, over the right Y node's strap.

## Damage

`MN0_source_contacts` (Cont.drawing) holds the three contacts of the left NMOS end node
(MN0's source; no other finger uses it). Removed (`remove_contact`), MN0's source floats and the
kit LVS extracts two NMOS devices (1.97 um to VSS, 0.985 um with a floating source) where the
schematic has one of 2.955 um: netlists differ, and LVS fails (cell.yaml `caught_by: [lvs]`;
tests/test_cells.py, `test_damage_is_caught`). The device sizes, and the checker's FUNC steps
still passing (the other two fingers still pull Y down), are from the run made when the fault
was designed (b82530d); no test holds them.

## At the table centre (typ, Magic R+C between taps, 0.3294 ns / 0.0648 pF)

cell_rise 0.181 ns, cell_fall 0.171 ns, rise_transition 0.141 ns, fall_transition 0.122 ns: the
committed typ Liberty (lib/onslew_typ_1p20V_25C.lib, written by `make`). Input charge-to-50 %
capacitance 12.9 fF (the Liberty's `capacitance`, a mean over the table; about 12.8 fF at the
centre point in the design runs of b82530d, not committed).

## Beside the kit's `sg13g2_inv_4` (issue 7)

At our table centre ours reads 1.12x the kit's inv_4 (0.1760 ns, our Liberty, against 0.1577
ns, the kit's Liberty interpolated at 0.0648 pF). The layout is not the cause: at the kit's own
index loads the two agree. So `lib/REPORT.md` compares the row cells at the kit cell's next load
index above our centre (0.0936 pF here), where ours is 1.003x at typ (0.2079 against 0.2073 ns,
ours interpolated in our Liberty). Figures (typ, input transition 0.3294 ns, mean of cell_rise
and cell_fall, `onslew.char.comb.run_point`; ours extracted at 0.001 and 0.0648 pF is the
committed Liberty, the last column the kit's Liberty; the other figures are bench runs made
while the cell was designed, issue 7, written at b82530d, not committed):

| load (pF) | ours, extracted | ours, hand CDL | kit cell, extracted (same Magic flow) | kit cell, its schematic | kit's Liberty |
|---|---|---|---|---|---|
| 0.001 | 0.0582 | | 0.0590 | 0.0437 | 0.0479 |
| 0.0648 | 0.1760 | 0.1728 | 0.1780 | 0.1714 | 0.1577 (interpolated) |
| 0.0936 | 0.2090 | | 0.2112 | 0.2051 | 0.2073 |
| 0.156 | 0.2683 | | 0.2710 | 0.2652 | 0.2679 |

0.0648 pF is not on the kit cell's load indices (0.001, 0.0936, 0.156, ...): its figure there is
interpolated between 0.001 and 0.0936 pF, along a delay curve that bends (concave) below 0.09 pF,
and reads low. The kit's schematic on our bench, interpolated the same way, gives 0.1549 ns
against 0.1714 ns simulated at 0.0648 pF (-9.6 %); ours interpolated the same way gives 0.1621
ns (1.03x the kit's Liberty figure). At the kit's index loads 0.0936 and 0.156 pF ours is
within 0.8 % of the kit's Liberty, and faster than the kit cell's own extraction on our bench.

What the layout costs (extracted vs hand CDL, +1.8 %), from the extracted netlist with parts
removed (bench runs of b82530d, not committed): all wiring capacitance 0.0032 ns, all wiring
resistance 0.0009 ns (Magic's resistances are at most 17 ohm; the gate poly is fed from the
channel at the inner end of every finger). Removing both would leave 0.1719-0.1728 ns, still
1.09x the interpolated 0.1577 ns, so no layout change inside 5 sites (both-end poly contacts,
wider straps, more contacts) can close that gap; the layout is left as it was.
