# Lab 3: the row template

Draw Onslew's row cells, the eight that every block needs besides its registers, on the 12-track
template, so that each is clean on its own, they abut in every combination, and a small block
made of them routes and signs off. The grader tells you, criterion by criterion and in words
you can act on, what is right and what is not.

## The cells

| cell | what |
|---|---|
| `ons_inv_1` | inverter, Y = !A |
| `ons_inv_4` | inverter, Y = !A, 4x drive (three fingers) |
| `ons_buf_8` | clock-tree buffer, X = A, two stages, 8x drive class (output PMOS 8.7x, NMOS 7.1x ons_inv_1), rise and fall balanced |
| `ons_tie` | tie-high and tie-low outputs, HI = 1, LO = 0 |
| `ons_tap` | substrate and NWell ties |
| `ons_fill_1` | filler, one site |
| `ons_fill_2` | filler, two sites |
| `ons_fill_4` | filler, four sites |

Each cell's devices and their W and L are in its hand-written netlist,
`cells/<cell>/<cell>.cdl`; why they are what they are, in `cells/<cell>/README.md`.

## The template

Every cell of the library sits in one row (`tech/TEMPLATE.md`; every figure there is computed
from a few choices of ours in `tech/template.yaml` and the kit's rules): site `ons12t`, 0.48 x
5.04 um, 12 Metal1 tracks. A cell that keeps the template abuts any other, on either side and
in mirrored rows, and the router reaches its pins.

![The row template: rails, Metal1 and Metal2 tracks, NWell and pSD, the device bands](pictures/template.png)

- the outline (prBoundary): one box from (0, 0), 5.04 um tall, a whole number of sites wide;
- the VSS rail along the bottom edge and the VDD rail along the top: Metal1, 0.44 um, centred
  on the edges, across the whole cell, drawing and pin shapes;
- the pin bars (Metal1, at least 0.21 um wide) centred on site centres, x = 0.24 + 0.48 k, each
  with its label on Metal1.text (8/25);
- the NWell from y = 2.31 um to past the top edge, the pSD band from 2.31 um to 4.86 um, both
  across the cell and a little beyond it (as the starter's frame draws them);
- no taps in the other cells: `ons_tap` ties the wells, and the grader and the router put taps
  in (the tap cell is yours too).

## What you start from and what you submit

- **The starter**: `labs/template/starter/layout.py` (each cell's frame: outline, rails, wells
  and pin bars, an empty middle); `make` writes `build/labs/template/starter.gds`: one top cell,
  `onslew_template`, placing the eight frames. Draw each cell into its frame.
- **The submission**: one GDS whose one top cell, `onslew_template`, places all eight cells,
  each named as in the table above, and holds no shape of its own (every shape in the file
  counts: draw inside the cells).
- **The reference**: the library's own cells (`labs/template/reference/layout.py`; `make`
  writes `build/labs/template/reference.gds`). It gets full marks.

![The reference submission: onslew_template placing the eight cells](pictures/reference.png)

## What is graded

Criteria, points and limits (the grader reads them from `labs/template/lab.yaml`; this table
is the same):

| criterion | points | what is checked | limit |
|---|---|---|---|
| `pins` | 10 | every pin of every cell labelled on Metal1.text (8/25) over its own Metal1 shape | every pin |
| `template` | 15 | every cell keeps the row template (tech/TEMPLATE.md) | boundary, rails, pin bars on site centres, NWell and pSD exactly the template's |
| `drc` | 20 | the kit's DRC (full rule set, no density) of each cell in its row between two ons_tap: 0 markers | 0 markers |
| `lvs` | 20 | each cell's devices and nets those of its hand CDL; each W within 25 % and each L within 1 % of the reference device's | W within 25 %, L within 1 % of the reference device |
| `array` | 15 | the abutment array of the eight cells (every pair side by side, both ways, mirrored rows, your taps) through the kit's DRC | 0 markers |
| `block` | 20 | a 4-stage shift register of your cells and the library's ons_sdff_1, placed, clock-tree built and routed by OpenROAD on a LEF of your cells; its merged GDS through the kit's DRC and LVS | 0 route violations; DRC 0 markers; LVS matches |
| total | 100 | | |

- **Before any criterion** the file must be a GDS whose one top cell is `onslew_template`,
  placing every one of the eight cells and no shape of its own: anything else is a bad
  submission (nothing is graded; exit status 2).
- **pins, drc, lvs**: each cell as lab 1 grades its cell: the pins on their Metal1 shapes; the
  kit's DRC of the cell between two of the library's taps (every marker with its rule and cell
  coordinates, circled in a picture); the kit's LVS against the cell's hand CDL, then each
  device's W and L. A cell the same as in another submission of the same run is graded once.
- **template**: each cell against the template above: the outline, the rails exactly (a rail
  10 nm narrower is off the template, and a block's abutting rails would not meet), the pin
  bars on site centres, the NWell and the pSD band where the template puts them.
- **array**: the abutment array of your eight cells (`onslew/layout/arrays.py`): every pair of
  cells side by side both ways, mirrored rows sharing a rail, cells flipped, your tap wherever
  18 um of tapless cells would follow each other: the kit's DRC, latch-up rules too, 0 markers.
- **block**: a 4-stage shift register (`flow/shift.py`) of your inverters, your tie cell and the
  library's `ons_sdff_1`, the clock tree built from your `ons_buf_8`, your taps and fillers,
  placed and routed by OpenROAD on a LEF written from your cells (the block's flow,
  `onslew/pipeline/block.py`): 0 route violations, then its merged GDS through the kit's DRC
  (0 markers) and LVS (a match).

## Running the grader

```sh
make grade LAB=template GDS=path/to/your.gds      # or: pytest labs/template --gds=path/to/your.gds
```

One line per criterion, then the points and the report's path: `report.md`, `report.xml`
(JUnit) and the pictures, in a run folder of its own under `build/grade/` (under
`$ONSLEW_BUILD/grade/` when `ONSLEW_BUILD` names another folder: then the grader writes nothing
into the source tree). Each cell's own report lies in a folder of its own beside it.

Exit status: **0** every criterion passes, **1** a criterion fails, **2** a bad submission,
**3** a missing kit or tool (the message says `nokit`). The grader runs `klayout` and
`openroad`, all three ways (`python3 -m onslew.pipeline.grade template FILE`, `pytest`,
`make grade`): it looks for each on your PATH before anything is graded, and a missing one is
exit 3 naming it (``nokit: the program `openroad` is not on PATH``), with no points and no FAIL;
`make` shows `Error 3`.
