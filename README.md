# Onslew

A standard-cell library and layout labs on the IHP SG13G2 open kit, with a taller row of its own:
site `ons12t`, 0.48 x 5.04 um (12 Metal1 tracks of 0.42 um). Cells are tapless; `ons_tap` ties
the wells.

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
make check CELL=ons_inv_1 GDS=path/to/any.gds
```

It runs DRC (between two `ons_tap`), LVS against the cell's hand-written CDL, extraction and a
functional simulation at the typical and slow corners, prints a verdict per step, and exits
non-zero on any failure (2 for bad input: not a GDS, no such top cell, missing pin labels).

**Figures not yet met** are kept in one list, [`UNMET.md`](UNMET.md); CI prints it on every run.

## What is here

| path | what |
|---|---|
| `tech/rules.yaml` | the kit's DRC values, routing pitches and layers, written by `tech/make_rules.py` (`make rules`) from the kit; layout code names rules, never numbers |
| `tech/template.yaml`, `tech/TEMPLATE.md` | the row template: the few choices that are ours, and every figure derived from them |
| `cells/<cell>/` | `layout.py` (gdstk, from the rule table), the hand-written `<cell>.cdl`, the hand-written Verilog model `<cell>.v` |
| `onslew/` | the pipeline: build, DRC, LVS, extraction, simulation, characterisation, views, block, checks |
| `lib/` | committed views: LEF, Liberty (`typ_1p20V_25C`, `slow_1p08V_125C`), Verilog, `REPORT.md` |
| `flow/` | the routed test block (plain OpenROAD Tcl) |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` files from elsewhere |
| `build/` | every output (GDS, run folders, logs); never committed |

## What `make` does (about 2 minutes)

One line per step, each PASS or FAIL:

1. `tech/rules.yaml` regenerated from the kit and compared with the committed one.
2. Build every cell (`cells/<cell>/layout.py`) into `build/gds/<cell>.gds`.
3. Kit DRC: `ons_tap` alone, each other cell between two taps, a three-row abutment array
   (middle row mirrored, sharing both rails, some cells flipped) - zero markers.
4. Kit LVS of `ons_inv_1` between taps against its hand CDL.
5. Magic R+C extraction; ngspice on it against the hand-written Verilog model, typ and slow.
6. Characterisation (`onslew/charlib.py`) into `lib/onslew_typ_1p20V_25C.lib` and
   `lib/onslew_slow_1p08V_125C.lib`; `lib/onslew.v` (specify delays from the typ Liberty);
   `lib/REPORT.md`; `lib/onslew.lef`. These are committed: `git diff lib/` after `make` shows
   what changed. OpenSTA reads both Liberty files.
7. The block (`onslew/block.py`, `flow/block.tcl`): 300 `ons_inv_1` in a chain with `ons_tap`
   (`tapcell -distance 18`) and `ons_fill_1`, placed and routed by plain OpenROAD on the kit's
   tech LEF and our site, zero detailed-route violations; the merged GDS through kit DRC and kit
   LVS (against a CDL made from the routed Verilog and the cells' hand CDL); OpenSTA on the
   routed block with OpenRCX parasitics, checked against a stage-by-stage model from the
   Liberty tables.
8. No kit copies: a KLayout XOR on Activ, GatPoly and Metal1 (as drawn, mirrored, rotated)
   of every cell against every cell of the kit's GDS libraries.

Steps can be run alone: `python3 -m onslew.build | onslew.charlib | onslew.lef | onslew.block |
onslew.xor`, `python3 tech/make_template_doc.py` (TEMPLATE.md figures and picture).

## The sign-off pipeline

template -> layout (gdstk) -> kit DRC (`run_drc.py --no_density`, full rule set, markers counted
from the lyrdb) -> kit LVS (`run_lvs.py`, verdict from the log, never the exit code) ->
extraction -> ngspice -> Liberty, LEF, Verilog -> OpenSTA -> routed block -> block DRC and LVS.

- **Extraction**: Magic (R and C: `extresist`, `ext2spice cthresh 0`) of the cell placed between
  two tap cells. Magic counts sidewall capacitance higher than klayout-pex (KIT-FACTS), so
  figures are on the conservative side.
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
the block and the central cell come first, and a table of time per test file ends the run.
Every check has a test that damages a copy and expects the check to catch it: a spacing cut
below M1.b (DRC), the poly contact of A removed and A/Y swapped (LVS), a LEF pin moved off its
shape, a Liberty delay halved, a kit cell renamed and flipped (XOR). CI (`.ci/run`) prints
`UNMET.md` and the time of each stage.
