# ons_sdff_1 and ons_sdff_u_1: the semidynamic flip-flop

Design notes for both cells (this folder and `../ons_sdff_u_1/`). The circuit is the
semidynamic flip-flop (SDFF) of F. Klass et al., "A New Family of Semidynamic and Dynamic
Flip-Flops with Embedded Logic for High-Performance Processors", IEEE JSSC, May 1999 (Fig. 3
and section III), positive-edge, output Q_N = !D. The hold-time view is that of the excerpt of a
2002 CRC Press handbook chapter on latches and flip-flops (its text on hold time beside Fig. 10.74:
for SDFF the hold time is set by the timing of the shutoff device). Read them in `../../../shared/seeds/` (its INDEX.md names each); nothing is restated here beyond what a
sizing choice needs.

| cell | shutoff node S | devices |
|---|---|---|
| `ons_sdff_1` | NAND(CKD, X): MN3A, MN3B, MP3A, MP3B (conditional shutoff, the paper's Fig. 3) | 23 |
| `ons_sdff_u_1` | !CKD: MN3, MP3 (unconditional shutoff, the comparison of the paper's Fig. 4(c)/(d)) | 21 |

Topology, device names and nets are fixed (the layout is drawn to them): see the header of
`ons_sdff_1.cdl`. Everything is sg13_lv, 1.2 V, one finger; W 0.30-1.20 um (NMOS) and
0.30-1.50 um (PMOS); L 0.13 um except the four weak devices (L at most 0.50 um). These limits
are the design's own choice, and both committed CDLs keep to them. No test holds them: the test
that checked them on the CDL, with planted CDLs just past each limit, was removed in 93be242
(tests may not name cells). What holds the devices is LVS against the hand CDL: the kit's LVS
matches each cell's layout, its devices and their W and L, to its CDL (tests/test_cells.py,
`test_lvs`), and lab 1's LVS criterion holds a student's layout to `ons_sdff_1.cdl`, each W
within 25 % and each L within 1 % of the reference device's (`labs/sdff/lab.yaml`; the limits
either side: tests/test_labs.py, `test_limits_either_side`).

## Sizing (ons_sdff_1)

Sized on the schematic (the hand CDL, M lines as X lines), ngspice-45, the kit's models. The
figures of this section, of the pulse path and of the schematic results below are from that
sizing study, written at bde2be0 (MPPRE was 0.42 um then): its scripts were scratch files in
`build/sdff_design/`, not committed, so no command gives them again. Where a figure is of the
extraction, it says so and where it comes from.
Criteria, in this order: correct at typ and slow (and fast, informally); the precharge beats the
keeper and the second stage beats the latch's feedback; the pulse path skewed as the paper
says; clk->Q_N as short as the limits allow; Q_N never glitches.

| device | W (um) | L (um) | why |
|---|---|---|---|
| MN1 / MP1 (INV1, CLK->CKB) | 0.80 / 0.30 | 0.13 | skewed for CKB falling (the CLK rising edge that opens the window must close it soon); the rising reset edge has the whole low phase |
| MN2 / MP2 (INV2, CKB->CKD) | 0.30 / 1.20 | 0.13 | skewed for CKD rising, same reason |
| MN3A / MN3B (NAND pull-down) | 0.80 / 0.50 | 0.13 | skewed for S falling, the shutoff edge. MN3A (gate CKD) is wide at no cost; MN3B's gate is on X, so it is held to 0.50: the paper's "small speed penalty for increased loading on node X" (section III). 0.30 would buy 3.5 ps clk->Q_N for a 14 ps longer window (below) |
| MP3A / MP3B (NAND pull-up) | 0.30 / 0.30 | 0.13 | minimum: the S-rising reset edge is slow on purpose, and MP3B loads X |
| MPPRE | 0.80 | 0.13 | precharges X in the low phase against MNK4 until INV3 flips the keeper. Sized first at 0.42 on the schematic (static fight: X reaches 0.65 VDD typ, 0.73 slow with MNK4 fully on; INV3 trips at 0.48 VDD); but the fight is slow, and on the layout's extraction at the slow corner X was still at 0.57 VDD at the end of a 0.5 ns low phase, so a 0 after a 1 was taken as a 1 (5 of 14 cycles wrong, in the seqsim bench on the extraction at slow, the step `make` runs, with the hand CDL of bde2be0; the run itself was not committed, and 93be242 made MPPRE 0.80; run again at 9b9107a, `python3 -m onslew.sim.bykind ons_sdff_1 --drawn-from ../shared/cases/c-slow-only/ons_sdff_1.mppre_w420.cdl`, the layout drawn from a copy at 0.42 and extracted: 5 of 14 cycles wrong at slow, all right at typ and fast; that copy is the case `c-slow-only`, run on every landing by tests/test_slowonly.py, `test_slow_only_case`). At 0.80 X is back at 0.98 VDD by then; clk->Q_N fall costs 6 ps (0.190 to 0.196 ns, extracted, typ: 0.196 is `lib/sequential.yaml` of `make seqcmp` as committed in 93be242; the 0.190 run was not committed) |
| MNEVD / MNEVC / MNEVS | 1.20 each | 0.13 | the evaluation stack sets the first third of clk->Q_N: widest allowed. Their gates are on D, CLK and S, not on X |
| MNK3 / MPK3 (INV3, X->XB) | 0.30 / 0.30 | 0.13 | minimum: every gate on X slows X. Wider (MPK3 0.5-1.0, to switch the keeper sooner) cost 2.6-9 ps |
| MNK4 / MPK4 (INV4, weak keeper) | 0.30 / 0.30 | 0.50 / 0.50 | as weak as the limits allow: MPK4 fights the stack (the stack still pulls X to 0.03 VDD against it), MNK4 fights MPPRE (above). The keeper costs 11 ps of clk->Q_N fall (without INV4: 129.7 ps) |
| MPY | 1.50 | 0.13 | the widest PMOS: Y rising is the middle of the slower (D=1) path, "the second stage is heavily skewed" (section VI) |
| MNYX / MNYC | 0.50 / 1.20 | 0.13 | Y falling (D=0 path); MNYX's gate is on X, so it stays narrow; MNYC (gate CLK) is wide at no cost to X. Both pull Y down against MPFB to 0.05 VDD (static) |
| MNO / MPO (INV5, drives Q_N) | 1.20 / 1.00 | 0.13 | the output inverter into 10 fF; MNO widest (Q_N falling ends the slower path), MPO 1.0 balances the two edges (1.5: rise 122.8 ps, fall 146.4 ps; 0.8: rise 144.5, fall 138.9) |
| MNFB / MPFB (INV6, weak feedback) | 0.30 / 0.30 | 0.50 / 0.30 | as weak as useful: MPY holds Y at 0.92 VDD against MNFB, the second stage at 0.05 VDD against MPFB (INV5 trips at 0.475 VDD). Every shorter L was slower (the fight costs more than the gate area on Q_N); MPFB at L 0.3 is the best of 0.13-0.5 for the worse edge. INV6 still costs 24-33 ps (without it: fall 117.6, rise 101.5 ps) |

Total width (the sums of the CDLs' W): NMOS 9.8 um, PMOS 6.3 um (ons_sdff_u_1: 8.6 / 5.8).
Clock pin load: the gates of MN1, MP1, MPPRE, MNEVC, MNYC (4.3 um; ons_sdff_u_1 4.2 um), 2.3x
the kit's sg13g2_dfrbp_1 clock inverter (MN2 0.74 + MP2 1.12 = 1.86 um): MNEVC and MNYC are
wide for speed. D drives MNEVD alone (1.2 um).

The search: coordinate descent and seeded random steps over the widths on clk->Q_N (typ,
10 fF, worse edge), scripts in `build/sdff_design/` (scratch, not committed). A last pass of
single moves from the table (MPPRE 0.35/0.5, MPY 1.3, MNYX 0.4/0.6, MNYC 1.0, MNO 1.0, MPO
0.8/1.2/1.5, each of the stack 1.0, MN3A 0.6/1.0, MN3B 0.3/0.7, MP2 1.0/1.5, MN1 0.6/1.0) made
the worse edge at best 0.4 % shorter (MPPRE 0.35, less precharge margin), except MN3B 0.3
(2.5 %, traded above for the window).

## The pulse path: skew and window (ons_sdff_1 against ons_sdff_u_1)

The window is the time from CLK rising to S falling (the shutoff transistor MNEVS turning off);
for SDFF it sets the hold time (the handbook chapter above, its text beside Fig. 10.74). On the schematic (the sizing study, above), from
CLK 50 % to S 50 % with D = 0 (S falls):

| | typ | slow | fast |
|---|---|---|---|
| ons_sdff_1 (NAND, strongly skewed) | 67 ps | 106 ps | 47 ps |
| ons_sdff_u_1 (inverter, balanced) | 84 ps | 132 ps | 58 ps |

INV1, INV2 and the NAND each favour the edge that closes the window (CKB falling, CKD rising, S
falling): small devices on the other side, so the closing edges see little load. With D = 1 the
NAND holds S high once X falls (conditional shutoff): S dips to no less than 0.94 VDD (typ),
0.95 (slow), 0.91 (fast) while X discharges, so the short window does not slow the capture of a 1.

`ons_sdff_u_1` has no such hold: S falls in every cycle, so the window must outlast the
discharge of X. With the skewed pulse path of `ons_sdff_1` it still captured, but X was cut off
half-way (clk->Q_N fall 213 ps typ, 351 ps slow: the degradation of the paper's Fig. 4(d)). Its
pulse path is therefore balanced: MN1/MP1 0.40/0.60, MN2/MP2 0.50/0.50, MN3/MP3 0.30/0.50. X is
below 0.17 VDD when S crosses 50 % at every corner (0.13 typ, 0.12 slow, 0.17 fast). The window
is 17 ps (typ) longer, about one gate delay: the paper's claim for conditional shutoff (section
III). All other devices are sized as in `ons_sdff_1`. Without the NAND's gate on X the
unconditional cell is a little faster on Q_N falling (133.6 against 141.1 ps typ).

A strongly skewed INV1 switches early on a slow clock: the window closes before the clock has
turned MNEVC on. `ons_sdff_1` captured correctly for clock transitions (20-80 %) up to 0.6 ns
(typ), 1.0 ns (slow), 0.4 ns (fast), and failed to capture a 1 beyond; `ons_sdff_u_1` up to 1.2
ns at every corner (the largest tried). **The Liberty of ons_sdff_1 therefore limits the CLK
transition**: the characterisation finds the largest clock transition at which the register
takes both values (onslew/char/seqbench.py), and the committed Liberty files give CLK
max_transition 0.669 ns (typ), 1.10 ns (slow), 0.376 ns (fast), on the extraction
(ons_sdff_u_1: 1.95, 2.51, 1.31 ns). The block's clock transition is 0.15 ns (SPEC.yaml
block_sdc).

## Results (schematic; the layout adds parasitics)

The schematic figures are from the sizing study at bde2be0, with MPPRE at 0.42 um (before the
change above). The extracted figures of both cells,
beside the kit's, are in `../../lib/REPORT.md` (`python3 -m onslew.reports.seqcmp`), and the missed
ratio target is a row of `../../UNMET.md`.

clk->Q_N, bench `onslew/sim/clkq.py` (10 fF, the kit's first delay-table transition on CLK and D,
50 % to 50 %). The kit's sg13g2_dfrbp_1 clk->Q on the same bench, Magic R+C extracted alone
(`onslew.tools.extract.extract_top`, RESET_B tied to VDD), and on its schematic. The
dfrbp_1 extracted column is the kit's rows of `lib/sequential.yaml` (`make seqcmp`; typ and
slow the same since 93be242, fast since 3fc0ced); the other columns are from the sizing study,
not committed:

| corner | ons_sdff_1 rise / fall | ons_sdff_u_1 rise / fall | dfrbp_1 extracted rise / fall | dfrbp_1 schematic rise / fall |
|---|---|---|---|---|
| typ_1p20V_25C | 134.2 / 141.1 ps | 137.6 / 133.6 ps | 235.5 / 224.0 ps | 209.3 / 184.8 ps |
| slow_1p08V_125C | 213.7 / 217.0 ps | 219.0 / 205.6 ps | 368.8 / 358.3 ps | 326.0 / 293.1 ps |
| fast_1p32V_m40C (informal) | 91.3 / 99.4 ps | 93.6 / 94.0 ps | 155.6 / 151.3 ps | |

Ratio to the kit (ours on schematic, kit extracted), typ: ons_sdff_1 0.570 (rise) / 0.630
(fall) edge by edge; SPEC's ratio (`sdff_targets.clk_to_out_ratio_max`, 0.65: the worse edge of
ours over the worse edge of the kit's, both extracted) was 0.599 on the schematic, which left
the layout 8.5 % (0.65 / 0.599). The kit's own layout adds 12.5 % (rise) and 21 % (fall) to its
schematic on this bench. **The target is missed after extraction**: `onslew.reports.seqcmp`
(`make seqcmp`, `lib/sequential.yaml` as committed in 057ab3e) gives 0.833 at typ and 0.834 at slow, ours'
Q_N falling (196.3 ps typ) over the kit's Q rising (235.5 ps); UNMET.md holds the rows.

Q_N never glitches: in every cycle where the model holds Q_N, Q_N stayed within 1.5 % of VDD of
its rail (seqsim margin 0.485-0.495 VDD, all corners, both cells, in the sizing study). A test
holds a looser bound on the schematic: no glitch and a margin above 0.4 VDD, at every corner,
both cells (tests/test_seqsim.py, `test_sdff_passes`); on the extraction the same bench runs at
every corner with no glitch allowed (tests/test_cells.py, `test_sim`). The one place the circuit
pulls the wrong way is Y at the edge of a 1 after a 1 (MNYX-MNYC until X falls): Y dips to 0.69
VDD typ, 0.85 slow, 0.67 fast (ons_sdff_u_1: 0.72, 0.78, 0.70) against INV5's trip at 0.475 VDD,
and for about 50 ps, which 10 fF on Q_N rides out. D rising while the clock is high after a 0
was taken (after the window) shares X's charge with n1/n2: X dips to 0.71 VDD at worst (slow),
the keeper restores it. The bench's glitch check was proved on a clock-to-Q_N coupling
capacitor: 20 fF kept a margin of 0.06 VDD at typ, 30 fF glitched on every edge and still
sampled right (sizing study). A test keeps the 30 fF case, at typ, on both cells: every sample
right, and the crossing count fails naming a glitch (tests/test_seqsim.py,
`test_glitch_caught_by_glitch_check_not_by_sampling`); that it glitches on every edge, and the
20 fF margin, no test holds.

## The benches

- `onslew/sim/seq.py`: 14 clock cycles (0->1, 1->0, 1 after 1, 0 after 0, D changing at the
  falling edge, in the low phase, and while the clock is high after the window), Q_N sampled
  before each next edge against the Verilog model in Icarus, and the 50 % crossings of Q_N over
  the whole run counted against the model's changes (an extra one is a glitch, reported with
  its time). On the schematic a run takes 2.3-2.9 s (measured at 4a904ab by `python3 -m pytest
  -p no:cacheprovider tests/test_seqsim.py -k test_sdff_passes --durations=0`, one process: the
  six runs of `test_sdff_passes`, both cells at three corners).
- `onslew/sim/clkq.py`: clk->output, rise and fall, on any netlist (our CDL, our extraction, a kit
  cell extracted alone), pins by name.
- Both add `.option chgtol=1e-16` and end the transient with `stop when` before ngspice's final
  step: with 2 ps maximum step, ngspice-45 aborted with "Timestep too small" on a quiet stretch
  of the SDFF schematic (at a clock corner, in each time-shifted copy tried) and at tstop on the
  kit's extracted flip-flop (the step history decides). 1 ps maximum step also cured the first,
  at a longer run time. (Seen while the benches were written, bde2be0; those runs were not
  committed.)

## The Verilog models

`ons_sdff_1.v`, `../ons_sdff_u_1/ons_sdff_u_1.v`: a reg set to ~D at posedge CLK, x until the
first edge, and the kit's timing form with zero figures (the path (posedge CLK => (Q_N -: D)),
two `$setuphold` with delayed `CLK_d`/`D_d`, two `$width`) and a `notifier` whose change makes
the state x; `lib/onslew.v` fills the figures from the typ Liberty (`onslew/views/verilog.py`). No
reset. Icarus -g2005 and -g2012 (Icarus ignores timing checks; lib/onslew.v carries a
behavioural check that it runs instead).
