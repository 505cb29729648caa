# Lab 1: the semidynamic flip-flop

Draw `ons_sdff_1`, the semidynamic flip-flop (SDFF) of F. Klass et al., "A New Family of
Semidynamic and Dynamic Flip-Flops with Embedded Logic for High-Performance Processors", IEEE
JSSC, May 1999 (Fig. 3 and section III), in Onslew's 12-track row, so that it passes the
kit's DRC and works after extraction. The grader tells you, criterion by criterion and in
words you can act on, what is right and what is not.

## The circuit

A positive-edge register with an inverted output: at each rising edge of CLK, Q_N takes !D.

![The circuit of ons_sdff_1 (device names and W/L in um from ons_sdff_1.cdl)](pictures/schematic.png)

- **Pulse generator**: INV1 and INV2 delay CLK into CKD; the NAND of CKD and X makes S. For a
  short while after CLK rises, CLK and S are both high: that is the sampling window.
- **First stage** (precharged): while CLK is low, MPPRE precharges X. When CLK rises, the stack
  MNEVD (D), MNEVC (CLK), MNEVS (S) discharges X if D is 1; the NAND then holds S high (X is
  low), so the stack is not shut off, and X stays low. If D is 0, X stays high, and when CKD
  rises the NAND pulls S low: MNEVS shuts the stack off for the rest of the high phase, so a
  later rise of D cannot discharge X. That is conditional shutoff: S falls only while X is
  high. INV3 and the weak INV4 (long L) keep X where it is.
- **Second stage**: MPY pulls Y up when X falls; MNYX and MNYC pull Y down when CLK is high and
  X stays high.
- **Static output latch**: INV5 drives Q_N from Y; the weak INV6 feeds Q_N back to Y so that Y
  holds while CLK is low (X precharged high: MPY and MNYC are both off, and nothing else
  drives Y).

The hand-written netlist is `cells/ons_sdff_1/ons_sdff_1.cdl`; the sizing reasons are in
`cells/ons_sdff_1/README.md`.

Latching a 0, a 1 and a 0 (the reference layout, extracted, typical corner):

![CLK, D, X, S, Y and Q_N of the reference latching a 0, a 1 and a 0](pictures/waveforms.png)

## The row

The cell sits in Onslew's row (`tech/TEMPLATE.md`): site `ons12t`, 0.48 x 5.04 um, 12 Metal1
tracks. Keep what the starter draws:

- the outline (prBoundary) 5.04 um tall and a whole number of sites wide;
- the VSS rail along the bottom edge and the VDD rail along the top (Metal1, 0.44 um, centred
  on the edges), the NWell and the pSD band as the frame draws them;
- the CLK, D and Q_N pin bars on Metal1 site centres, each with its label on Metal1.text (8/25);
- no taps: the cell is tapless (the grader puts it between two `ons_tap`).

Draw N+ as Activ outside pSD (never nSD), and name nothing else as a pin.

## What you start from

- **The starter**: `labs/sdff/starter/layout.py` (the frame, the rails, the wells and the pin
  bars, an empty middle, built with the project's `onslew.layout.builder.CellBuilder`); `make` writes it
  as `build/labs/sdff/starter.gds`. Draw your cell into it, with the project's helpers or in
  KLayout.
- **The reference**: the library's own `ons_sdff_1` (`labs/sdff/reference/layout.py` builds it;
  `make` writes `build/labs/sdff/reference.gds`). It gets full marks.

![The reference layout between two tap cells](pictures/reference.png)

## What is graded

Criteria, points and limits (the grader reads them from `labs/sdff/lab.yaml`; this table is
the same):

| criterion | points | what is checked | limit |
|---|---|---|---|
| `pins` | 10 | every pin (CLK, D, Q_N, VDD, VSS) labelled on Metal1.text (8/25) over its own Metal1 shape | every pin |
| `drc` | 20 | the kit's DRC (full rule set, no density), the cell between two ons_tap: 0 markers | 0 markers |
| `lvs` | 20 | the devices and nets of the reference (ons_sdff_1.cdl); each W within 25 % and each L within 1 % of the reference device's | W within 25 %, L within 1 % of the reference device |
| `func_typ` | 15 | Q_N = !D at every rising CLK edge of the register bench, no glitch, extracted, typ | corner typ_1p20V_25C |
| `func_slow` | 15 | the same bench at the slow corner | corner slow_1p08V_125C |
| `setup` | 10 | setup time, D rising and falling, extracted, typ: at most the limit | at most 50 ps; corner typ_1p20V_25C, D transition 0.0186 ns, CLK transition 0.0186 ns |
| `hold` | 10 | hold time, D rising and falling, extracted, typ: at most the limit | at most 200 ps; corner typ_1p20V_25C, D transition 0.0186 ns, CLK transition 0.0186 ns |
| total | 100 | | |

- **Before any criterion** the file must be a GDS whose one top cell is `ons_sdff_1`, with its
  outline: two top cells, the cell placed inside another top cell, or no outline is a bad
  submission (nothing is graded; exit status 2).
- **pins** comes first: without the pins in place nothing else can be graded, and the later
  criteria say "not graded".
- **drc**: every marker is listed with its rule and where it lies in your cell's coordinates,
  and circled in `drc_markers.png`.
- **lvs**: the kit's LVS extracts your cell between the taps; the grader compares the devices
  and nets with the reference CDL with the sizes set aside (names the reference's nets and
  devices that have no equal, and a pin label on another net), then each device's W and L with
  the reference device it matches. W may differ by the stated limit (resize for speed or
  margin); L may not (the weak devices' long L is part of the circuit).
- **func**: the register bench (14 clock cycles: 0 and 1 after each other, D changing in the low
  phase, at the falling edge and while CLK is high) on the Magic R+C extraction of your cell
  against its Verilog model (`ons_sdff_1.v`); a waveform picture when it fails.
- **setup, hold**: measured on the extraction by bisection (the characteriser's own bench,
  `onslew/char/seqcons.py`), D rising and falling; the worse of the two must be within the limit.
  Every net is tied to ground by 1 TOhm in this bench, so that a shape connected to nothing
  cannot stop it.

## Running the grader

```sh
make grade LAB=sdff GDS=path/to/your.gds          # or: pytest labs/sdff --gds=path/to/your.gds
```

One line per criterion, then the points and the report's path: `report.md` (a line per
criterion, the failing rule with its coordinates, the pictures), `report.xml` (JUnit, for CI
tools) and the pictures, in a run folder of its own under `build/grade/` (under
`$ONSLEW_BUILD/grade/` when `ONSLEW_BUILD` names another folder: then the grader writes nothing
into the source tree). Many of you may grade at the same time in one checkout, files of the same
name too: every grading gets its own folder.

Exit status: **0** every criterion passes, **1** a criterion fails, **2** a bad submission,
**3** a missing kit or tool (the message says `nokit`). The grader runs `iverilog`, `klayout`,
`magic`, `ngspice` and `vvp`, all three ways (`python3 -m onslew.pipeline.grade sdff FILE`,
`pytest`, `make grade`): it looks for each on your PATH before anything is graded, and a missing
one is exit 3 naming it (``nokit: the program `magic` is not on PATH``), with no points and no
FAIL; `make` then shows `Error 3`. `make` itself exits 2 whenever the
grader does not exit 0; its last line names the grader's status (`make: *** [Makefile:...:
grade] Error 1`).

Grading the reference took 44.5 s wall and 44.2 s CPU on one core at commit 4a904ab
(`make bench-grade LAB=sdff` measures it; 33 s at 5f62dee); it takes longer on a busier machine.
