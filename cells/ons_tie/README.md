# ons_tie: tie-high and tie-low in one cell

HI = 1, LO = 0, no inputs. 4 sites (1.92 x 5.04 um). Four devices, no gate on a supply net
(tests/test_tie.py, `test_no_gate_on_a_supply`).

The voltages, currents and times below are ngspice runs made while the cell was designed
(issue 7, written at b82530d): the sweeps, the runs on the pair (never committed) and the
transients were not committed, so no command gives them again.

## Circuit, and why not the cross-coupled pair alone

```
MPY  Y  X  VDD   pmos 1.94/0.13     inner pair: X held at VSS, Y at VDD,
MNX  X  Y  VSS   nmos 1.22/0.13     loaded by gates only
MP   HI X  VDD   pmos 1.94/0.13     HI from VDD, gate on X
MN   LO Y  VSS   nmos 1.22/0.13     LO to VSS, gate on Y
```

The classic pair (MP: HI gate LO; MN: LO gate HI) was drawn first (3 sites) and failed the DC
test. With both outputs loaded it has a second operating point: HI pulled low turns MN off, LO
pushed high turns MP off, and each load then holds the other output there. On the pair's Magic
extraction, slow corner, ngspice `op` on the stated test deck (`onslew.sim.tie`) landed there:
HI = -3.27 V, LO = 3.10 V at 3 uA; HI = 0.065 V, LO = 1.059 V at a load of only 1 nA. With
`.nodeset` on the right state the same deck gave HI = 1.0755 V, LO = 2.6 mV. So any DC load
larger than the off device's leakage can hold a pair in the wrong state; it is not robust.

Here the outputs drive no gate. X and Y are each reached at DC by one device to one rail and by
gates only, so at DC X = VSS and Y = VDD whatever loads HI and LO. MP and MN then see the
full VDD on their gates, and the DC solution is unique. This was checked on the extraction (slow
corner, the stated deck): `.nodeset` on the wrong state (HI 0, LO VDD, X VDD, Y 0) gives the
same result as no nodeset, at 3 uA (HI 1.07554 V, LO 2.614 mV) and at 30 uA (HI 1.03381 V,
LO 26.9 mV). Transients on the extraction, started from that wrong state, recover within 1 % of
the rails: with no load (leakage only) after 8.5 us at typ, 1.2 us at slow and 17 us at fast;
with 3 uA loads, after 4.5 to 5.7 ns. A 10 ns VDD ramp from 0 V ends in the right state.

## Layout (layout.py)

Five slots from `onslew.layout.columns`: `X [MNX] VSS [MN] LO` over `HI [MP] VDD [MPY] Y`. Every NMOS
gate is Y and every PMOS gate is X, so two poly bridges in the channel join them: Y's just
above the NMOS Activ (Cnt.e), X's just below the PMOS Activ, a pad and Gat.b apart. X's drain
strap rises on site 0 to its pad, and Y's comes down on site 3. The HI bar (site 0) covers only
HI's drain contacts, and the LO bar (site 3) covers only LO's, so no wire crosses another. The
devices' sizes come from the CDL.

- **Width.** Three devices are the fewest that do not make a pair. With three or four, one row
  holds two gates and three contacts: at least 1.53 um, which does not fit in 3 sites (1.44).
  That makes 4 sites. The spare 0.39 um is spread evenly between the columns. The kit's
  `sg13g2_tiehi` and `sg13g2_tielo` are 4 sites each (1.92 x 3.78 um) for one output.
- **Widths.** The two bridges need 2 x (Cnt.e + Cnt.a/2) + pad + Gat.b = 0.92 um between the
  NMOS and PMOS Activ. That leaves WN + WP <= 4.08 - 0.92 = 3.16 um of the 1.52 + 1.94 um
  bands. HI (PMOS) is the weaker output, so the PMOS gets its whole band (1.94) and the NMOS
  the rest (1.22). Sweeping the pair's schematic at slow over (WN, WP) = (1.22, 1.94) ..
  (1.52, 1.64) moved HI's limit from 7.2 to 6.1 uA and LO's from 12.1 to 15.2 uA.
  The inner pair has the same widths, so each row is one plain Activ strip. They carry no DC
  current: when unloaded, every device is on with Vds = 0.
- **Marks** (`CellBuilder.mark`, on Cont.drawing): `X_contact` (the poly contact on X's
  bridge) and `Y_contact` (on Y's bridge).

## DC test (cell.yaml `dc`) and the stated current

The Magic R+C extraction (`onslew.tools.extract`) of the cell between taps. At each corner, one
current is drawn out of HI and pushed into LO at once, swept from 0 upward. The table gives
the current at which each output first lies 1 % of VDD off its rail, and both outputs at the
stated 3 uA:

| corner | HI reaches 1 % at | LO reaches 1 % at | HI at 3 uA | LO at 3 uA | margin |
|---|---|---|---|---|---|
| typ_1p20V_25C   | 11.69 uA | 20.73 uA | 1.19694 V (0.255 %) | 1.72 mV (0.144 %) | 3.9x |
| slow_1p08V_125C |  7.23 uA | 12.29 uA | 1.07554 V (0.413 %) | 2.61 mV (0.242 %) | 2.4x |
| fast_1p32V_m40C | 19.20 uA | 28.69 uA | 1.31795 V (0.155 %) | 1.37 mV (0.104 %) | 6.4x |

The margin is the weaker output's 1 % current divided by 3 uA. The worst corner is slow, where
HI reaches 1 % at 7.23 uA. The stated current is `current_ua: 3`, the round figure at least 2x
below that. The stated test itself is held at every corner on the extraction: both outputs
within 1 % of VDD of their rails at 3 uA (tests/test_cells.py, `test_sim`); and at typ, that the
bench really loads the outputs and that 1.5x the current at which the weaker output reaches 1 %
(a linear estimate) fails (tests/test_tie.py, `test_load_is_applied`). The hand CDL simulated as
a schematic gives limits 0.5 to 2.7 % higher than these (HI 7.27 uA, LO 12.46 uA at slow), and
the same voltages at 3 uA to within 0.1 mV.
