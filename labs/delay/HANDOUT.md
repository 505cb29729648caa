# Lab 2: the delay cells

Draw Onslew's three delay cells, `ons_dly2_1`, `ons_dly4_1` and `ons_dly4_2`, in the 12-track
row, so that each passes the kit's DRC and, after extraction, delays an edge as much as the
project's Liberty says it does. The grader tells you, criterion by criterion and in words you
can act on, what is right and what is not.

## The circuit

Each cell is four inverters in a row: X = A, later. The delay comes from the two inner stages,
whose channels are long: S2 is narrow and long, so that it charges S3's large gates slowly; S3
is wide and long, a large load for S2 and a clean enough edge for the output stage S4.

![The four-inverter delay cell](pictures/schematic.png)

- `ons_dly2_1`: about twice the kit's `sg13g2_dlygate4sd1_1`;
- `ons_dly4_1`: about four times it;
- `ons_dly4_2`: as `ons_dly4_1`, with twice the output drive (two output fingers).

Every device's W and L is in the cell's hand-written netlist, `cells/<cell>/<cell>.cdl`; why
they are what they are, in `cells/<cell>/README.md`.

## Beside the kit's delay cells

Ours (Magic R+C extraction) and the kit's dlygate family (its Liberty) at the typical corner,
table centre (from `lib/REPORT.md`, "Delay cells beside the kit's"; delay = mean of rise and
fall, delay per um^2 = delay over area):

| cell | area um^2 | delay ns | delay per um^2 ns | input cap pF | internal energy pJ | leakage pW | spread slow / fast |
|---|---|---|---|---|---|---|---|
| ons_dly2_1 | 19.3536 | 0.769444 | 0.0397572 | 0.00192365 | 0.0299367 | 598.294 | 2.227 |
| ons_dly4_1 | 24.192 | 1.5168 | 0.0626982 | 0.00188956 | 0.0485016 | 965.339 | 2.262 |
| ons_dly4_2 | 26.6112 | 1.48097 | 0.0556521 | 0.00188958 | 0.0526189 | 1025.43 | 2.253 |
| sg13g2_dlygate4sd1_1 | 14.5152 | 0.387384 | 0.0266882 | 0.00148644 | 0.0124769 | 186.799 | 2.256 |
| sg13g2_dlygate4sd2_1 | 14.5152 | 0.4566 | 0.0314567 | 0.00148265 | 0.0147098 | 188.572 | 2.181 |
| sg13g2_dlygate4sd3_1 | 16.3296 | 0.66691 | 0.0408406 | 0.00150175 | 0.020858 | 399.858 | 2.165 |

Delay against load, ours and the kit's (typ):

![Delay against load of the delay cells, ours and the kit's, at typ](pictures/delay_vs_load.png)

## The row

Each cell sits in Onslew's row (`tech/TEMPLATE.md`): site `ons12t`, 0.48 x 5.04 um, 12 Metal1
tracks. Keep what the starter draws:

- the outline (prBoundary) 5.04 um tall and a whole number of sites wide;
- the VSS rail along the bottom edge and the VDD rail along the top (Metal1, 0.44 um, centred
  on the edges), the NWell and the pSD band as the frame draws them;
- the A and X pin bars on Metal1 site centres, each with its label on Metal1.text (8/25);
- no taps: the cells are tapless (the grader puts each between two `ons_tap`).

Draw N+ as Activ outside pSD (never nSD), and name nothing else as a pin.

## What you start from

- **The starters**: `labs/delay/starter/layout.py` (for each cell: the frame, the rails, the
  wells and the pin bars, an empty middle, built with the project's
  `onslew.layout.builder.CellBuilder`); `make` writes them as `build/labs/delay/starter_<cell>.gds`.
  Draw each cell into its starter, with the project's helpers or in KLayout.
- **The references**: the library's own cells (`labs/delay/reference/layout.py` builds them;
  `make` writes `build/labs/delay/reference_<cell>.gds`). They get full marks.

![ons_dly2_1, the reference, between two tap cells](pictures/reference_ons_dly2_1.png)

![ons_dly4_1, the reference, between two tap cells](pictures/reference_ons_dly4_1.png)

![ons_dly4_2, the reference, between two tap cells](pictures/reference_ons_dly4_2.png)

## What is graded

Submit each cell as a GDS file of its own; its one top cell names which of the three it is.
Criteria, points and limits, the same for each (the grader reads them from
`labs/delay/lab.yaml`; this table is the same):

| criterion | points | what is checked | limit |
|---|---|---|---|
| `pins` | 10 | every pin (A, X, VDD, VSS) labelled on Metal1.text (8/25) over its own Metal1 shape | every pin |
| `drc` | 20 | the kit's DRC (full rule set, no density), the cell between two ons_tap: 0 markers | 0 markers |
| `lvs` | 25 | the devices and nets of the reference (the cell's hand CDL); each W within 25 % and each L within 1 % of the reference device's | W within 25 %, L within 1 % of the reference device |
| `func` | 15 | X = A for every input, extracted, typ | corner typ_1p20V_25C |
| `delay` | 30 | the delay of the extraction, on the characterisation's own bench, against the project's Liberty table | cell_rise and cell_fall within 5 % or 2 ps of lib/'s Liberty at (input transition, load) index points (0, 0), (3, 3), (6, 6); corners typ_1p20V_25C, slow_1p08V_125C |
| total | 100 | | |

- **Before any criterion** the file must be a GDS whose one top cell is one of the three cells,
  with its outline: two top cells, the cell placed inside another top cell, another cell, or no
  outline is a bad submission (nothing is graded; exit status 2).
- **pins** comes first: without the pins in place nothing else can be graded.
- **drc**: every marker is listed with its rule and where it lies in your cell's coordinates,
  and circled in `drc_markers.png`.
- **lvs**: the kit's LVS extracts your cell between the taps; the grader compares the devices
  and nets with the cell's hand CDL with the sizes set aside (a missing or bridged stage, a pin
  label on another net), then each device's W and L. W may differ by the stated limit; L may
  not: the long channels are the delay.
- **func**: every input value held long enough for the cell's own delay, on the Magic R+C
  extraction, against the cell's Verilog model; a waveform picture when it fails.
- **delay**: the characterisation's own bench (`onslew/char/comb.py`: the driver waveform on A,
  a capacitor on X) on the Magic R+C extraction of your cell, at three points of the Liberty
  table (the fastest input and smallest load, the centre, the slowest input and largest load)
  and at the typical and the slow corner: cell_rise and cell_fall within 5 % or 2 ps of the
  project's Liberty (`lib/onslew_<corner>.lib`, SPEC.yaml `gates.arc_resim_vs_table`). A layout
  that works but is slower or faster than the library's cell does not pass: the block that uses
  it is timed with those tables.

## Running the grader

```sh
make grade LAB=delay GDS=path/to/ons_dly4_1.gds     # or: pytest labs/delay --gds=path/to/ons_dly4_1.gds
```

One line per criterion, then the points and the report's path: `report.md`, `report.xml`
(JUnit) and the pictures, in a run folder of its own under `build/grade/` (under
`$ONSLEW_BUILD/grade/` when `ONSLEW_BUILD` names another folder: then the grader writes nothing
into the source tree). Many of you may grade at the same time in one checkout, files of the same
name too: every grading gets its own folder.

Exit status: **0** every criterion passes, **1** a criterion fails, **2** a bad submission,
**3** a missing kit or tool (the message says `nokit`). The grader runs `iverilog`, `klayout`,
`magic`, `ngspice` and `vvp`, all three ways (`python3 -m onslew.pipeline.grade delay FILE`,
`pytest`, `make grade`): it looks for each on your PATH before anything is graded, and a missing
one is exit 3 naming it (``nokit: the program `magic` is not on PATH``), with no points and no
FAIL; `make` shows `Error 3`.
