# Onslew

A standard-cell library and layout labs on the IHP SG13G2 open kit, with a taller row of its own:
site `ons12t`, 0.48 x 5.04 um (12 Metal1 tracks of 0.42 um). Cells are tapless; `ons_tap` ties
the wells. The central cells are `ons_sdff_1` and `ons_sdff_u_1`, the semidynamic flip-flop of
Klass et al. 1999 with conditional and unconditional shutoff (design notes:
[`cells/ons_sdff_1/README.md`](cells/ons_sdff_1/README.md); beside the kit's `sg13g2_dfrbp_1` in
[`lib/REPORT.md`](lib/REPORT.md)).

## Quick start

On a machine with the kit at `$PDK_ROOT/ihp-sg13g2` and the open tools on PATH (KLayout,
Magic, ngspice, Icarus, OpenROAD, OpenSTA):

```sh
make          # installs what the project imports, builds every cell, signs everything off
make test     # the tests (CI runs this through .ci/run)
```

`make` prints one verdict line per step and exits non-zero if any step fails. Both commands
install `requirements.txt` first (gdstk, PyYAML, pytest, pytest-xdist, klayout). A run against a
kit it does not know fails with `nokit` and says what is missing.

Check any layout of a library cell (the seed of every lab checker):

```sh
make check CELL=<cell> GDS=path/to/any.gds      # e.g. CELL=ons_inv_1
```

It runs DRC (between two tap cells), LVS against the cell's hand-written CDL, extraction and a
simulation against the cell's Verilog model at the typical and slow corners (by the cell's kind:
every input vector for a combinational cell, the register bench for a sequential one, nothing
for a physical cell), prints a verdict per step, and exits non-zero on any failure (2 for bad
input: not a GDS, no such top cell, missing pin labels, not a library cell). For a sequential
cell it also prints clock to output of the layout at each corner (`CLK2Q`, the bench of
`lib/REPORT.md`) beside the library's own layout's figures.

**Figures not yet met** are kept in one list, [`UNMET.md`](UNMET.md); CI prints it on every run.

## What is here

| path | what |
|---|---|
| `tech/rules.yaml` | the kit's DRC values, routing pitches and layers, written by `tech/make_rules.py` (`make rules`) from the kit; layout code names rules, never numbers |
| `tech/template.yaml`, `tech/TEMPLATE.md` | the row template: the few choices that are ours, and every figure derived from them |
| `cells/<cell>/` | one folder per cell, the whole description of it: `layout.py` (gdstk, from the rule table), the hand-written `<cell>.cdl`, the hand-written Verilog model `<cell>.v`, and `cell.yaml` (kind, Liberty entries, kit peer, planted faults; [`cells/README.md`](cells/README.md)) |
| `onslew/columns.py` | larger cells drawn as columns: slots of gates and contacted nodes over an NMOS and a PMOS row (devices and sizes read from the hand CDL and checked against it), a routing channel between them; the SDFFs use it |
| `onslew/` | the pipeline: the library (`cells.py`), build, DRC, LVS, extraction, simulation, characterisation, views, block, checks; it names no cell |
| `lib/` | committed views: LEF, Liberty (`typ_1p20V_25C`, `slow_1p08V_125C`), Verilog, `REPORT.md`, and the figures it renders (`calibration.yaml`, `sequential.yaml`) |
| `flow/` | the routed test block (plain OpenROAD Tcl) |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` files from elsewhere |
| `build/` | every output (GDS, run folders, logs); never committed |

## What `make` does (about 2 minutes)

The library is every folder `cells/<cell>/` that holds a `cell.yaml` (`onslew/cells.py`); nothing
in `onslew/`, `flow/` or `tests/` names a cell, so adding a cell is adding a folder. Every step
runs for every cell, by its kind (`combinational`, `sequential`, `physical`). One line per step,
each PASS or FAIL (a cell whose `layout.py` or hand CDL is missing fails its steps, saying so):

1. `tech/rules.yaml` regenerated from the kit and compared with the committed one; every
   `cell.yaml` validated (kind, keys, damage entries; exactly one tap cell).
2. Build every cell (`cells/<cell>/layout.py`) into `build/gds/<cell>.gds`, one step per cell.
3. In parallel (at most `nproc` processes, one run folder per job, each KLayout DRC on one
   thread):
   - kit DRC of the tap cell alone and of every other cell between two taps;
   - kit DRC of the three-row abutment array (`onslew/arrays.py`, generated from the cell
     list): every cell in all four orientations, a normal row, a mirrored row sharing its VDD
     rail and a third row sharing the VSS rail, cells flipped left-right, every cell beside
     every cell (itself too) on both sides and every pair of cell edges facing somewhere, taps
     put in so that no tapless run is longer than 18 um - zero markers;
   - kit LVS of every cell against its hand CDL, between two taps (a cell without devices
     between two combinational cells inside the taps, as the checker does);
   - for every combinational and sequential cell: Magic R+C extraction between taps, then
     ngspice on it against the hand-written Verilog model at typ and slow (`onslew/sim.py`:
     `onslew.funcsim` for combinational cells, `onslew.seqsim` for sequential ones).
4. Characterisation (`onslew/charlib.py`) of the combinational cells, and the physical cells
   (area, pg pins, leakage 0), into `lib/onslew_typ_1p20V_25C.lib` and
   `lib/onslew_slow_1p08V_125C.lib` (sequential cells are not characterised yet);
   `lib/onslew.v` (specify delays from the typ Liberty; a sequential cell's hand model, with
   its own specify block, copied as it is); `lib/REPORT.md` (every combinational cell with a
   `compare_with` beside that kit cell, with its calibration from `lib/calibration.yaml`, then
   the sequential cells from `lib/sequential.yaml`); `lib/onslew.lef` (every cell; CLASS from
   `lef_class` for physical cells). Views list the cells combinational, tap, fillers, then
   sequential. These are committed: `git diff lib/` after `make` shows what changed. OpenSTA
   reads both Liberty files.
5. The sequential cells beside their kit flip-flop (`onslew/seqcmp.py`, also `make seqcmp`):
   each SDFF extracted between taps and `sg13g2_dfrbp_1` extracted alone by the same Magic
   flow, clock to output on the same bench (`onslew/clkq.py`: the kit's first delay-table
   transition, 10 fF) at every corner, area, transistor count, against the targets of
   `../shared/spec/SPEC.yaml` (`sdff_targets`), into `lib/sequential.yaml` and `lib/REPORT.md`.
6. The block (`onslew/block.py`, `flow/block.tcl`): 300 of the chain cell (the combinational
   cell whose Liberty function is `!A`, the smallest if several) in a chain with the tap cell
   (`tapcell -distance 18`) and the fillers (the Tcl script gets their names from Python),
   placed and routed by plain OpenROAD on the kit's tech LEF and our site, zero detailed-route
   violations; the merged GDS through kit DRC and kit LVS (against a CDL made from the routed
   Verilog and the cells' hand CDL); OpenSTA on the routed block with OpenRCX parasitics,
   checked against a stage-by-stage model from the Liberty tables.
7. No kit copies: a KLayout XOR on Activ, GatPoly and Metal1 (as drawn, mirrored, rotated)
   of every cell against every cell of the kit's GDS libraries.

Steps can be run alone: `python3 -m onslew.build | onslew.charlib | onslew.lef | onslew.block |
onslew.xor`, `python3 tech/make_template_doc.py` (TEMPLATE.md figures and picture).

## The sign-off pipeline

template -> layout (gdstk) -> kit DRC (`run_drc.py --no_density`, full rule set, markers counted
from the lyrdb) -> kit LVS (`run_lvs.py`, verdict from the log, never the exit code) ->
extraction -> ngspice -> Liberty, LEF, Verilog -> OpenSTA -> routed block -> block DRC and LVS.

- **Extraction**: Magic (R and C: `extresist`, `ext2spice cthresh 0`) of the cell placed between
  two tap cells. Magic counts sidewall capacitance higher than klayout-pex (KIT-FACTS), so
  figures are on the conservative side. The extraction must hold exactly the devices of the
  hand CDL: a poly running into an Activ without crossing it made a sliver transistor (l 20 nm)
  that the kit's LVS let through and that crashed ngspice (`tests/test_extract.py`). Inner nets
  a bench needs (the SDFF's `CKD`, `S`, `X`, `Y`) carry a label on Metal1 drawing (8/0), which
  Magic takes as the net's name and the kit's LVS (pin text 8/25 only) ignores.
- **Simulation**: ngspice 45 with the kit's `.spiceinit`, one thread per run, 2 ps maximum step;
  typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C.
- **DRC** runs the kit deck on one thread (`--density_thr=1`): on the routed block the
  maximal deck crashed (signal 11) at 2 and 8 threads, never at 1, and took the same time.
- **Block LVS** runs on a copy of the block GDS whose cell-level text labels are removed (the
  top-level pin labels stay): the kit's flat LVS otherwise turns every labelled cell pin into a
  top port. Devices and wires are unchanged. A swapped top label, a deleted Via1 and a miswired
  instance each fail it (`tests/test_block.py`).

## Tests

`make test` runs pytest on `nproc` workers (at most 8), each in its own `build/test/<worker>`;
the block and the per-cell sign-off come first, and a table of time per test file ends the run.
Tests parametrize over the library (`onslew.cells`), never over typed cell names;
`tests/test_library.py` scans `onslew/`, `flow/` and `tests/` for any cell folder's name and
fails if it finds one (and shows on a planted file that the scan does fail).

- `tests/test_cells.py`, for every cell: its sources fit its kind, kit DRC (tap alone, others
  between taps), kit LVS, extraction and simulation at both corners, the hand CDL simulated
  against the model, and `python3 -m onslew.check` on a copy of its GDS (every step PASS, the
  file only read). Then every fault its `cell.yaml` plants (`damage:`, functions of
  `onslew/damage.py`: a Metal1 spacing cut, the poly contact under a pin removed, two labels
  swapped, a marked contact removed, a marked wire cut, a device given another's W/L in a CDL
  copy) fails each step of its `caught_by`: DRC markers, no LVS match, the kind's simulation
  failing at typ (on the damaged extraction, or on the damaged CDL), the checker exiting 1
  with that step FAIL. The undamaged twin of each fault is the same step on the cell itself in
  the same module, and passes: the fault, not the bench, is what fails.
- `tests/test_damage.py`: each fault of `onslew/damage.py` on a small cell drawn in the test
  changes what it says and nothing else (the poly contact under one pin, not the other's), and
  finding nothing to damage is an error.
- `tests/test_library.py`: every `cell.yaml` is valid; planted bad ones (unknown kind, missing
  key, a kind's key missing, two taps, no tap, bad damage entries) fail with the file named.
- `tests/test_seqsim.py`: the sequential cells on their hand CDL at every corner (14 clock
  cycles: 0->1, 1->0, 1 after 1, 0 after 0, data changing at the falling edge, in the low
  phase and while the clock is high; the output sampled before each next edge against the
  Verilog model; no extra 50 % crossing of the output), a damaged model, clock and data swapped,
  a glitch that only the crossing count sees; `clk_to_q` against a deck of its own on the kit
  flip-flop's schematic and against the kit's Liberty, each check shown failing on a factor 2,
  swapped edges and 1 % past its limit.
- `tests/test_seqcmp.py`: `lib/sequential.yaml` is what the bench gives now (tolerance of
  SPEC.yaml `gates.committed_liberty_vs_regenerated`, an altered figure 1 % past it either way
  caught), `lib/REPORT.md` holds it, and `UNMET.md` lists exactly the missed `sdff_targets`
  with the measured value (a dropped row, a stale value and a row for a met target each fail).
- `tests/test_drc.py`: the abutment array is DRC clean and holds what its docstring says; a
  cell left out, a row not mirrored, or a long tapless run is caught.
- Also: a LEF pin moved off its shape, a Liberty delay halved, a kit cell renamed and flipped
  (XOR), the routed block's swapped ports, miswired netlist, cut Via1 and sparse taps, a damaged
  model or netlist in the combinational simulation, bad inputs to the checker.

CI (`.ci/run`) prints `UNMET.md` and the time of each stage.
