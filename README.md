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

## The sign-off pipeline

template -> layout (gdstk) -> kit DRC (`run_drc.py --no_density`, full rule set, markers counted
from the lyrdb) -> kit LVS (`run_lvs.py`, verdict from the log, never the exit code) ->
extraction -> ngspice -> Liberty, LEF, Verilog -> OpenSTA -> routed block -> block DRC and LVS.

- **Extraction**: Magic (R and C: `extresist`, `ext2spice cthresh 0`) of the cell placed between
  two tap cells. Magic counts sidewall capacitance higher than klayout-pex (KIT-FACTS), so
  figures are on the conservative side.
- **Simulation**: ngspice 45 with the kit's `.spiceinit`, one thread per run, 2 ps maximum step;
  typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C.
