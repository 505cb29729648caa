# Onslew

A standard-cell library and layout labs on the IHP SG13G2 open kit, with a taller row of its own:
site `ons12t`, 0.48 x 5.04 um (12 Metal1 tracks of 0.42 um). Cells are tapless; `ons_tap` ties
the wells. The central cells are `ons_sdff_1` and `ons_sdff_u_1`, the semidynamic flip-flop of
Klass et al. 1999 with conditional and unconditional shutoff (design notes:
[`cells/ons_sdff_1/README.md`](cells/ons_sdff_1/README.md); beside the kit's `sg13g2_dfrbp_1` in
[`lib/REPORT.md`](lib/REPORT.md)).

The cells (each folder `cells/<cell>/` gives its sizing in its hand CDL and its width in
`layout.py`, and seven of them explain their choices in a README; `lib/REPORT.md` sets each
cell that names a kit peer beside that cell):

| cell | kind | what | sites |
|---|---|---|---|
| `ons_inv_1` | combinational | inverter | 3 |
| `ons_inv_4` | combinational | inverter, 4x drive, three wide fingers | 5 |
| `ons_buf_8` | combinational | clock-tree buffer, 8x drive class, rise and fall balanced | 9 |
| `ons_dly2_1`, `ons_dly4_1`, `ons_dly4_2` | combinational (delay cells) | non-inverting delay cells from long-L stacked inverters: about 2x and 4x the kit's `sg13g2_dlygate4sd1_1`, and 4x with twice the drive | see their READMEs |
| `ons_tie` | tie | tie-high `HI` and tie-low `LO` in one cell, no gate on a supply | 4 |
| `ons_tap` | physical (tap) | substrate and NWell ties | 2 |
| `ons_fill_1`, `ons_fill_2`, `ons_fill_4` | physical (filler) | rails and wells | 1, 2, 4 |
| `ons_sdff_1`, `ons_sdff_u_1` | sequential | semidynamic flip-flops (Klass 1999), conditional / unconditional shutoff | see REPORT.md |

## Quick start

On a machine with the kit at `$PDK_ROOT/ihp-sg13g2` and the open tools on PATH (KLayout,
Magic, ngspice, Icarus, OpenROAD, OpenSTA):

```sh
make          # installs what the project imports, builds every cell, signs everything off
make test     # the tests (CI runs this through .ci/run)
```

`make` prints one verdict line per step and exits non-zero if any step fails. Both commands
install `requirements.txt` first (gdstk, PyYAML, pytest, pytest-xdist, klayout, matplotlib for
the delay cells' picture, schemdraw for the labs' schematic pictures). The project runs on `ihp-sg13g2` alone: with `PDK` unset or
`PDK=ihp-sg13g2` it finds the kit at `$PDK_ROOT/ihp-sg13g2`; any other `PDK` (e.g.
`make check PDK=nokit ...` or `PDK=nokit python3 -m onslew.pipeline.check ...`) is an error before any
step that says `nokit`, the name given and the remedy, as is a kit that is missing or lacks a
file the steps need. `make` sets `PDK=ihp-sg13g2` itself, so a shell's own `PDK` does not
break it; a plain `python3 -m onslew...` from a shell with another `PDK` stops, and a plain `pytest`
there fails every test but the kitfree ones, saying `nokit`.

**The spec.** The corners, Liberty limits, gates and targets (`spec/SPEC.yaml`) and the list of
every deliverable of the brief (`spec/BRIEF.yaml`) are the project's own copies of
`../shared/spec/`, copied by `make spec` and never edited by hand; a test fails while a copy
differs from `../shared/spec/` where that folder exists (`test_copies_equal_shared` in
`tests/test_specfiles.py`; `test_differences_are_reported` shows an edited and a missing copy
reported), and a clone without `../shared` beside
it runs on the copies alone (`ONSLEW_SPEC`, `ONSLEW_BRIEF` name other files).

Check any layout of a library cell (the seed of every lab checker):

```sh
make check CELL=<cell> GDS=path/to/any.gds      # e.g. CELL=ons_inv_1
```

It runs DRC (between two tap cells), LVS against the cell's hand-written CDL, extraction and a
simulation against the cell's Verilog model at every corner (by the cell's kind:
every input vector for a combinational cell, each held 2 ns plus the cell's stated
`liberty: window_ns` (a delay cell's own delay), the register bench for a sequential one, the
DC test for a tie cell, nothing for a physical cell), prints a verdict per step, and exits non-zero on any failure (2 for bad
input: not a GDS, not one top cell named CELL (a second top cell, or the cell placed inside
another, is said plainly), missing pin labels, not a library cell). A missing program is exit 3
before any step, named (`onslew.pipeline.check.needed_tools`: `klayout` and `magic`, and for any
cell but a physical one `ngspice`, `iverilog` and `vvp`). Every run has its own run
folder (`build/check/check_<cell>_<file stem>_<process>`), so that checks of files of the same
name at the same time do not meet. Several pairs `python3 -m onslew.pipeline.check CELL GDS CELL GDS ...`
check every one, their DRC in one kit DRC run over a gallery of them (each submission's lines
follow `=== check k/n: CELL GDS`). For a sequential
cell it also prints clock to output of the layout at each corner (`CLK2Q`, the bench of
`lib/REPORT.md`) beside the library's own layout's figures. For a tie cell FUNC is its stated
DC test (`onslew/sim/tie.py`: each output within `dc.tolerance_pct` % of VDD of its rail while
sourcing or sinking `dc.current_ua`, against the Verilog model's constants).

**Labs** (`labs/README.md`): lab 1, the SDFF (`labs/sdff/`), lab 2, the delay cells
(`labs/delay/`: each of the three cells graded on pins, DRC, LVS, function and its extracted delay
at typ and slow against the project's Liberty at three table points), lab 3, the row template
(`labs/template/`: the eight row cells in one submission, each graded on pins, DRC and LVS, then
the template, the abutment array of them through DRC, and a small shift register of them and the
library's register routed by the block's flow, DRC and LVS). Each folder holds `HANDOUT.md`,
starter, reference and a pytest grader. A student grades a layout with

```sh
make grade LAB=sdff GDS=path/to/submission.gds     # or: pytest labs/sdff --gds=path/to/submission.gds
```

one line per criterion of `labs/<lab>/lab.yaml` (for lab 1: pins, DRC between taps, LVS
against the reference CDL's topology with W within 25 % and L within 1 %, the register bench at
typ and slow, setup and hold at typ against stated limits), points, and a report (`report.md`,
`report.xml` as JUnit, the DRC markers circled in a picture of the layout, waveforms when the
behaviour is wrong) in a run folder of its own under `build/grade/`, or under
`$ONSLEW_BUILD/grade/` with nothing written into the source tree. Exit status 0 pass, 1 a
criterion fails, 2 a bad submission, 3 a missing kit or tool (`nokit`); `make` shows it as
`Error N`. Every program a lab's criteria run (`onslew.pipeline.lab.needed_tools`: labs 1 and 2
`iverilog`, `klayout`, `magic`, `ngspice`, `vvp`; lab 3 `klayout`, `openroad`; `klayout` because
the kit's DRC and LVS scripts start it) is looked for on PATH before anything is graded, by each
way of grading: a missing one is exit 3 with a message naming it (``grade: nokit: the program
`magic` is not on PATH``), no points and no PASS or FAIL line, and `make grade` shows `Error 3`;
a program that vanishes during a run is exit 3 too. A program that is there but fails is that
criterion's FAIL ("did not run"), as before: the grader cannot tell a tool's crash from one the
student's layout caused. `make bench-grade LAB=<lab>` times the grading of the reference on one core
(`onslew/pipeline/grade.py`; for lab 1 at 4a904ab, `make bench-grade LAB=sdff` took 44.5 s wall,
44.2 s CPU on one core of this 8-core machine). `make` writes every lab's starter and reference GDS under `build/labs/<lab>/`;
`make lab-pictures LAB=<lab>` redraws a handout's pictures.

**Release 1** ([`RELEASE.md`](RELEASE.md): the cells, corners, views, labs and the figures against
the kit, each with the command that reproduces it; `python3 -m onslew.pipeline.release --write`
writes it from the committed files, and a test fails while it is stale: `test_release_md_is_current`
in `tests/test_release.py`). `make release` tags the
commit `v1.0` only when `UNMET.md` holds no row (and is right, the tree is clean, the tag new);
until then it refuses, naming every row that stands.

**What is not met or not built yet** is kept in one list, [`UNMET.md`](UNMET.md): the figures
short of their targets, and every item of `spec/BRIEF.yaml` (cells, labs, planted faults,
pieces) that the project does not hold yet. `onslew/pipeline/unmet.py` owns it: it gathers every verdict
from the committed files and decides from the project what is built (a cell: a library folder
`cells/<id>/`; a lab: `labs/<id>/` with `HANDOUT.md`, a `lab.yaml` naming its starter,
reference and a pytest grader that CI collects; a fault: a running planted fault, a
`cell.yaml` damage entry or a built lab's fault, that says `brief: <id>`; a piece: by the rule
for its id). `python3 -m onslew.pipeline.unmet` says what UNMET.md gets wrong, `--write` rewrites its
"Not built yet" table, `--print` is what CI prints: both tables and
`=== N unmet figures, M items not built`.

## What is here

| path | what |
|---|---|
| `tech/rules.yaml` | the kit's DRC values, routing pitches and layers, written by `tech/make_rules.py` (`make rules`) from the kit; layout code names rules, never numbers |
| `tech/template.yaml`, `tech/TEMPLATE.md` | the row template: the few choices that are ours, and every figure derived from them |
| `tech/bench_driver.cdl` | the hand-written driver stage whose output waveform drives every characterisation input (`onslew/sim/driver.py`) |
| `cells/<cell>/` | one folder per cell, the whole description of it: `layout.py` (gdstk, from the rule table), the hand-written `<cell>.cdl`, the hand-written Verilog model `<cell>.v`, and `cell.yaml` (kind, Liberty entries, kit peer, planted faults; [`cells/README.md`](cells/README.md)) |
| `onslew/` | the code, in packages by activity (below); it names no cell |
| `lib/` | committed views: LEF, Liberty (`typ_1p20V_25C`, `slow_1p08V_125C`, `fast_1p32V_m40C`), Verilog (`onslew.v`, and `onslew_pwr.v` with the supply ports), the whole library's netlists (`onslew.cdl`, `onslew.spice`), the routed block's picture (`block.png`), the delay cells' delay against load (`delay_cells.png`), `REPORT.md`, the figures it renders (`calibration.yaml`, `seqcal.yaml`, `sequential.yaml`, `energy.yaml`) and the benches' input waveform (`driver_waveform.yaml`) |
| `spec/` | `SPEC.yaml` and `BRIEF.yaml`, copies of `../shared/spec/` (`make spec`) |
| `flow/` | the routed block: its netlist (`tdc.py`, hand-netlisted) and our choices for it (`tdc.yaml`), the plain OpenROAD Tcl (`block.tcl`: place, CTS, route; `rcx.tcl`: parasitics of one corner), DEF to GDS (`def2gds.py`), routed Verilog to CDL (`v2cdl.py`), lab 3's shift register (`shift.py`) |
| `labs/` | the labs (`labs/README.md`): handout, `lab.yaml`, starter, reference, pytest grader, pictures |
| `tests/` | pytest; `tests/cases/` inputs we wrote (the labs' planted faults as scripts: `tests/cases/labs/<lab>/`) |
| `build/` | every output (GDS, run folders, logs); never committed |

**The packages of `onslew/`**, in order: each imports only the packages above it (and the
modules of its own package, without a circle), every import of `onslew` at the top of its file (matplotlib alone is imported inside the two
drawing functions, `onslew.pipeline.grade.wave_picture` and `onslew.reports.dlyreport.plot`), no module
over 600 lines, no private name (`_x`) used outside its module (`onslew.PACKAGES`,
`onslew.MAX_LINES`; `tests/test_imports.py` reads every import of `onslew`, those inside functions
too (`test_the_tree_follows_the_order`; `test_readme_shows_the_packages_in_order` for the table
below), and shows each rule failing on a planted module (`test_planted_arrow_against_the_order`,
`test_planted_circle`, `test_planted_import_inside_a_function`, `test_planted_private_name`,
`test_planted_long_module`)). Run a module as `python3 -m onslew.<package>.<module>`.

| package | may import | what |
|---|---|---|
| `onslew.pdk` | nothing but `onslew` (ROOT, BUILD) | the kit and our readings of it: `kit` (paths, tools, the kit's environment; `nokit`), `spec` (`spec/SPEC.yaml`, `spec/BRIEF.yaml`, the corner table `CORNERS`), `rules` (`tech/rules.yaml`), `template` (the row template `T`), `liberty` (the Liberty reader, the gate's entry-by-entry comparison `compare` and the one number format `fmt`), `conventions` (the kit Liberty's units, thresholds and table indices; the design limits), `lvstol` (the kit LVS's tolerance on a MOS W or L, read from its deck) |
| `onslew.library` | `pdk` | the cells: `loader` (where the cells are, a cell's `layout.py` loaded), `damage` (planted faults), `cells` (`cell.yaml` read and checked), `netlist` (the hand CDL: pins, devices, the one `.SUBCKT` walk), `build` (every cell's GDS), `functions` (what each cell is to the Liberty) |
| `onslew.layout` | `pdk`, `library` | drawing: `builder` (`CellBuilder`), `columns`, `delaychain` (the delay cells), `sdff` (both SDFFs), `arrays` (cells between taps, the abutment array, galleries), `picture` (PNG with the kit's colours), `rowcheck` (a cell against the row template) |
| `onslew.tools` | `pdk`, `library`, `layout` | running the tools: `runs` (run folders, subprocesses, the tally of tool runs, `ToolError`), `drc` and `lvs` (the kit's decks), `extract` (Magic R+C), `icarus` (Icarus runs), `xor` (no kit copies) |
| `onslew.sim` | `pdk`, `library`, `layout`, `tools` | ngspice: `spice` (decks, retries, `OPTIONS`), `waves` (PWL text, `wrdata`, crossings), `driver` (the bench input waveform), `comb`, `clkq`, `seq`, `tie` (the functional benches and clock to output), `bykind` (`simulate` by kind; one CLI over the corners, on a netlist or on the layout drawn from a CDL copy) |
| `onslew.char` | `pdk`, `library`, `layout`, `tools`, `sim` | characterisation: `pool` (the process pool), `seqbench`, `seqjudge`, `seqclkq`, `seqcons`, `seq` (the registers, in the sections of the old `seqchar`), `comb` (the combinational and tie cells; every cell's work items) |
| `onslew.views` | `pdk`, `library`, `layout`, `tools`, `sim`, `char` | what is written from it: `libwriter` (the one Liberty writer; `python3 -m onslew.views.libwriter` characterises and writes), `lef`, `verilog`, `netlists` (the whole-library netlists), `sta` (OpenSTA) |
| `onslew.reports` | `pdk`, `library`, `layout`, `tools`, `sim`, `char`, `views` | `lib/REPORT.md` and the figures it renders: `dlyreport`, `seqreport`, `energy`, `seqcal`, `seqcmp`, `pairs`, `calreport`, `calibrate` (the simulations, out of the report), `rowreport`, `report` |
| `onslew.pipeline` | `pdk`, `library`, `layout`, `tools`, `sim`, `char`, `views`, `reports` | what is run: `check` (the checker), `lab`, `grade` and `labset` (the lab grader; `labset` a lab of a set of cells), `tdc`, `blocksta`, `blocksim`, `blockpic` and `block` (the routed block: its design, timing, simulations, picture, the flow), `seqbench` (one register characterised alone), `bench`, `make` (`make`), `unmet` (the one owner of `UNMET.md`), `release` (`RELEASE.md`, `make release`) |

## What `make` does

`make` in a clean clone of c216992 on this 8-core machine with nothing else running: 86 of 86
steps pass, 559 s wall, 3673 s CPU (61.2 CPU-min); runs: drc 15, iverilog 28, lvs 14, magic 29,
ngspice 4772, openroad 4, sta 5, vvp 28 (its closing line; `git status` clean after it: every
committed view reproduced). At 4a904ab, with other work beside it, the same counts took 606 s
wall, 62.8 CPU-min. The wall and CPU vary from day to day on this machine (see "What CI
costs"); the counts do not.

The library is every folder `cells/<cell>/` that holds a `cell.yaml` (`onslew/library/cells.py`); nothing
in `onslew/`, `flow/` or `tests/` names a cell, so adding a cell is adding a folder. Every step
runs for every cell, by its kind (`combinational`, `sequential`, `tie`, `physical`). One line per step,
each PASS or FAIL (a cell whose `layout.py` or hand CDL is missing fails its steps, saying so):

1. `tech/rules.yaml` regenerated from the kit and compared with the committed one; every
   `cell.yaml` validated (kind, keys, damage entries; exactly one tap cell).
2. Build every cell (`cells/<cell>/layout.py`) into `build/gds/<cell>.gds`, one step per cell.
3. In parallel (at most `nproc` processes, one run folder per job, each KLayout DRC on one
   thread):
   - kit DRC of the tap cell alone and of every other cell between two taps;
   - kit DRC of the three-row abutment array (`onslew/layout/arrays.py`, generated from the cell
     list): every cell in all four orientations, a normal row, a mirrored row sharing its VDD
     rail and a third row sharing the VSS rail, cells flipped left-right, every cell beside
     every cell (itself too) on both sides and every pair of cell edges facing somewhere, taps
     put in so that no tapless run is longer than 18 um - zero markers;
   - kit LVS of every cell against its hand CDL, between two taps (a cell without devices
     between two combinational cells inside the taps, as the checker does); the row's netlist
     instantiates each cell by position in its port order (below), never in the order of its
     CDL's own `.SUBCKT` line, so a CDL whose ports are swapped fails here;
   - for every cell but the physical ones: Magic R+C extraction between taps, then
     ngspice on it against the hand-written Verilog model at every corner (`onslew/sim/bykind.py`:
     `onslew.sim.comb` for combinational cells, `onslew.sim.seq` for sequential ones,
     `onslew.sim.tie`'s DC test for the tie cell). The same per-corner check by hand:
     `python3 -m onslew.sim.bykind CELL SPICE [CORNER ...]` on a netlist, or
     `python3 -m onslew.sim.bykind CELL --drawn-from COPY.cdl` on the layout that the cell's
     generator draws from a copy of its hand CDL (the registers' layouts are drawn from their
     CDL; any other cell is exit 2): one verdict line per corner, every corner run, exit 1
     when one fails.
4. The benches' input waveform (`onslew/sim/driver.py`: `lib/driver_waveform.yaml` from
   `tech/bench_driver.cdl`), then characterisation (`onslew/char/comb.py`, on `nproc`
   processes, progress on stderr) of the combinational cells, the sequential cells
   (`onslew/char/seq.py`), the tie cells (constant functions and leakage, no arcs) and the
   physical cells (area, pg pins, leakage 0), into
   `lib/onslew_<corner>.lib` for the three corners of SPEC.yaml;
   `lib/onslew.v` (specify delays from the typ Liberty; a sequential cell's hand model with
   its clk->Q delay, $setuphold/$width under `ONSLEW_SPECIFY_CHECKS` and a behavioural
   check that Icarus runs in their place); the whole-library netlists `lib/onslew.cdl` (every
   hand CDL), `lib/onslew.spice` (the same for ngspice) and `lib/onslew_pwr.v` (the models with
   supply ports, for netlists written with their power pins; `onslew/views/netlists.py`; a
   hand CDL whose `.SUBCKT` or `*.PININFO` line lists the ports in another order than the
   cell's port order is refused, naming the cell and both orders);
   `lib/REPORT.md` (every combinational cell with a
   `compare_with` beside that kit cell, the calibrated pair with its calibration from
   `lib/calibration.yaml`, the row cells' summary at typ and slow (area, delay, transition,
   input capacitance, leakage, and where the taller row buys speed or costs area), then the
   sequential cells from `lib/sequential.yaml`, the delay cells beside the kit's dlygate cells
   with delay per um^2 against the goal, `onslew/reports/dlyreport.py`); `lib/delay_cells.png` (delay
   against load of our delay cells and the kit's at typ, from the Liberty files);
   `lib/onslew.lef` (every cell; CLASS from
   `lef_class` for physical cells; the LEF writer refuses a cell whose VDD or VSS rail is not
   one shape across it, or whose hand CDL is not in the cell's port order). The LEF, the Verilog models and the netlists list the cells combinational, tap, fillers,
   sequential, then tie (`onslew.library.cells.view_order`); the Liberty files list them by name. These are committed: `git diff lib/` after `make` shows what changed. OpenSTA
   reads every Liberty file (`onslew/views/sta.py`).

   **Port order.** A cell's port order is the order of its Verilog model's ports
   (`cells/<cell>/<cell>.v`), then VDD and VSS (`onslew.library.netlist.ports`): the order of its
   module in `lib/onslew_pwr.v` and of its PINs in `lib/onslew.lef`, the order a user
   instantiates a subcircuit of `lib/onslew.cdl` in by position. The hand CDL's `.SUBCKT` and
   `*.PININFO` lines must list the same (`port_order_problems`): the netlist and LEF writers
   refuse one that does not, and every LVS row (of `make`, of the checker, of the tests)
   instantiates the cell in that order, so the kit's LVS fails a CDL whose ports are swapped. Before
   issue 36, the rows took the order from the CDL itself, and LVS passed such a copy: the
   swapped ports matched themselves. The extraction's wrapper and the benches still take their
   order from the hand CDL (its `.SUBCKT` line, or its `*.PININFO` line); they agree with the
   port order because the hand CDL must.
5. The sequential cells beside their kit flip-flop (`onslew/reports/seqcmp.py`, also `make seqcmp`):
   each SDFF extracted between taps and `sg13g2_dfrbp_1` extracted alone by the same Magic
   flow, clock to output on the same bench (`onslew/sim/clkq.py`: the kit's first delay-table
   transition, SPEC.yaml `sdff_targets.load_ff`, 10 fF) at every corner, area, transistor
   count, into `lib/sequential.yaml` and `lib/REPORT.md`. SPEC's ratio
   (`onslew.reports.seqcmp.clk_to_out`) is the worst output edge of ours over the worst output
   edge of the kit's, each cell's own (ours' Q_N falling against the kit's Q rising), at each
   corner of `sdff_targets.clk_to_out_corners`; `RELEASE.md` prints it beside the two figures
   it divides. D to output (each D edge's setup plus the clk->out of the output edge it makes,
   the worse D edge) and hold are read from the Liberty files (`onslew/reports/seqreport.py`)
   against `d_to_out_ratio_max` and `hold_ns_max`; `clk_cap_ratio_max` wants the kit's CLK
   capacitance from our bench on the kit's extraction, which no run makes yet: UNMET.md gives
   it as not measured.
6. The block (`onslew/pipeline/block.py`, `flow/block.tcl`, `build/block/block/`): a 16-tap
   time-to-digital converter that uses every cell of the library (`onslew/pipeline/tdc.py`
   takes them by role from `cell.yaml`: the delay cells in the line, mixed; the registers
   sampling each tap, the other register at every 4th; the "!A" cells driving the thermometer
   code `T0..T15`, the stronger at every 4th; the tie cell's `ID_HI`/`ID_LO`; CTS's buffers;
   the tap and the fillers), hand-netlisted by `flow/tdc.py` (no synthesis; our choices in
   `flow/tdc.yaml`, among them the 40 ns clock period: SPEC.yaml gives none). Its SDC comes
   from SPEC.yaml (`block_sdc`, `liberty`: the clock's uncertainty and transition, the
   derates, START's input delay, the outputs' delay and load, max transition and capacitance).
   Plain OpenROAD on the kit's tech LEF and our site: floorplan, `tapcell -distance 18`, PDN,
   placement, CTS from the clock-tree buffers, fillers, global and detailed route, zero
   violations, every cell placed (`make` at c216992: 322 instances of 13 cells, 5 clock-tree buffers,
   core 60.48 um, OpenROAD 5.3 s). The merged GDS through kit DRC and kit LVS (against a CDL made from the routed
   Verilog and the cells' hand CDL). OpenRCX at each corner with the rules SPEC.yaml pairs
   with it (`flow/rcx.tcl`) and OpenSTA per corner: setup at slow and typ, hold at fast and
   typ, no violation (worst slacks printed; `make` at c216992: setup 4.758 ns at slow, hold 7.879 ns
   at fast). A corner whose timing decides nothing fails as undecided: a worst slack that is `INF`
   (no path timed), missing or not a number; OpenSTA's `check_setup` naming an unclocked
   register, an unconstrained endpoint, a port without its input or output delay or a loop
   (the supply ports VDD and VSS aside: bidirectional, named as the Liberty's pg_pins, no
   timing pin on their nets); any warning or error OpenSTA printed; a section of the report
   missing. What OpenSTA held of the SDC (its `write_sdc`: every value, and no command the SDC
   from SPEC.yaml does not give, such as a false path or a disabled arc), and which Liberty,
   SPEF and RC rules each corner read, equal SPEC.yaml. It works: Icarus on the routed netlist with OpenSTA's SDF
   at typ gives, for START-to-CLK delays between every pair of taps' arrivals (the first five,
   then every third), the code the same timing predicts (within one tap; `make` at c216992: equal at all 11 delays); and
   ngspice on the first 4 taps (each cell its Magic R+C extraction, each wire its capacitance
   from the routed SPEF) gives the gate-level code for the delays within them. A picture,
   [`lib/block.png`](lib/block.png) (about 200 kB, committed; `make` draws it anew): the routed
   block with the clock tree (blue) and the delay line (red) marked, a title and a 10 um scale
   bar.
7. The labs: each lab's starter and reference written as GDS (`build/labs/<lab>/starter.gds`,
   `reference.gds`).
8. No kit copies: a KLayout XOR on Activ, GatPoly and Metal1 (as drawn, mirrored, rotated)
   of every cell against every cell of the kit's GDS libraries.

At its end `make` prints its wall and CPU time and the counts of tool runs (ngspice, kit DRC,
kit LVS, Magic, OpenROAD, OpenSTA, Icarus).

Steps can be run alone: `python3 -m onslew.library.build | onslew.views.libwriter | onslew.views.lef |
onslew.pipeline.block | onslew.tools.xor`, `python3 tech/make_template_doc.py` (TEMPLATE.md figures and picture).

Not in `make`: `make calibrate` (it simulates for minutes) and `make energy`, which rewrite
committed figures (`make calibrate`: our benches on the kit's cells, `sg13g2_inv_1` into
`lib/calibration.yaml`, the register bench on `sg13g2_dfrbp_1` into `lib/seqcal.yaml`
(`python3 -m onslew.reports.seqcal` alone), each on the kit cell's schematic and on its layout
extracted by our flow, then `lib/REPORT.md`; `make energy`: `lib/energy.yaml`), and `make bench`,
which characterises the whole library at every corner into `build/bench/lib` (never into `lib/`)
and prints the simulations per cell and corner and the wall time against the target of issue 6
(3fc0ced: under 10 minutes on 8 cores, `onslew.pipeline.bench.BENCH_TARGET_MIN`). `make seqcmp`
is step 5 run alone.

## The sign-off pipeline

template -> layout (gdstk) -> kit DRC (`run_drc.py --no_density`, full rule set, markers counted
from the lyrdb) -> kit LVS (`run_lvs.py`, verdict from the log, never the exit code) ->
extraction -> ngspice -> Liberty, LEF, Verilog -> OpenSTA -> routed block -> block DRC and LVS.

- **Extraction**: Magic (R and C: `extresist`, `ext2spice cthresh 0`) of the cell placed between
  two tap cells. Magic counts sidewall capacitance about 40 % higher than klayout-pex (KIT-FACTS,
  the kit notes beside the project in `../shared/`; no run of this project compares the two), so
  figures are on the conservative side. The extraction must hold exactly the devices of the
  hand CDL: a poly running into an Activ without crossing it made a sliver transistor (l 20 nm)
  that the kit's LVS let through and that crashed ngspice. `tests/test_extract.py` plants such a
  poly stub and the extraction is refused for its extra device (`test_sliver_device_is_caught`),
  as it is for a missing one (`test_missing_device_is_caught`), and the cell extracts with exactly
  its CDL's devices (`test_extraction_has_the_cdl_devices`); no test runs the kit's LVS or ngspice
  on the stub. Inner nets
  a bench needs (the SDFF's `CKD`, `S`, `X`, `Y`) carry a label on Metal1 drawing (8/0), which
  Magic takes as the net's name (`test_inner_nets_are_named_in_the_extraction`,
  `test_unnamed_inner_net_is_seen`) and the kit's LVS (pin text 8/25 only) ignores.
- **Simulation**: ngspice-45 with the kit's `.spiceinit`, one thread per run, 2 ps maximum step;
  corners from SPEC.yaml: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C, fast = mos_ff
  1.32 V -40 C (RC corners nom, max, min). A run that stops with "Timestep too small" (decided
  by ngspice's step history alone) is run again with its stop time moved 37 ps later, at most
  four times. The runs of the register benches that are only judged pass or fail (the
  bisections of setup, hold, min_pulse_width and the clock's max_transition) use a 10 ps
  maximum step (`onslew/char/seqbench.py`, JUDGE_TSTEP_MAX): at issue 7 (b82530d), on the
  SDFF's setup and hold at CLK index 0, typ (97 runs), it gave every bisection value that 2 ps
  gave for less than half the CPU; no command of the project repeats that comparison.
- **Characterisation bench**: every input is the output of a driver stage
  (`tech/bench_driver.cdl`, one inverter under a step), normalised and time-scaled so that its
  20-80 % time is the table transition (`lib/driver_waveform.yaml`, per corner and edge). At
  issue 6 (3fc0ced) a linear ramp read the kit's own inverter, extracted, up to 23 % off the kit's
  Liberty (the ramp bench is gone since); with the driver waveform the bench reproduces the kit's
  tables on its schematic within 3.5 %, and on its extraction within 3.5 % at every load but the
  smallest (`lib/REPORT.md`, "Same bench"). Delay 50 % to 50 %, transition 20-80 %,
  all read from the kit's Liberty of the corner. **Pin capacitance**: the charge a pin draws from
  the start of its input edge to the edge's 50 % crossing, over 50 % of VDD (the charge a
  driver must deliver by its own delay point); the mean over the table is the value, (min,
  max) the range. Internal energy: the supplies' energy of an edge minus C_load VDD^2/2 and the
  leakage over the window.
- **Registers** (`onslew/char/seqbench.py` states the definitions; `seq*.py`): clk->Q_N 7x7 (CLK transition x load); **setup** = the
  smallest D-to-CLK offset (D 50 % before CLK 50 %) at which the new value is taken with
  clk->Q_N at most 10 % later than with D settled long before; **hold** = the smallest
  CLK-to-D offset (D 50 % after CLK 50 %) at which the old value is kept, its output edge at
  most 10 % late and with no extra 50 % crossing; **min_pulse_width** = the shortest CLK high /
  low width after which both values are still taken with clk->Q_N at most 10 % late. Each is
  found by bisection with a fixed number of steps (never a time limit), on the kit's
  CONSTRAINT_4x4 indices (D transition x CLK transition). The CLK pin's max_transition is the
  largest clock transition at which the register still takes both values; table entries above
  it repeat the last characterised column (the pulsed SDFFs need sharp clock edges).
- **DRC** runs the kit deck on one thread (`--density_thr=1`): on the routed test block
  of issue 2 (3070cb5) the maximal deck crashed twice (signal 11) at 2 and 8 threads, never at 1 in
  the runs made then, and took no longer at 1. Layouts up to 2 MB (cells between taps, the abutment
  array, the routed block) run in KLayout's flat mode (`--run_mode=flat`), the same rules. At
  4a904ab, after `make`, `python3 -c "from onslew.tools.drc import drc; drc('build/block/block/tdc.gds', 'tdc', mode='flat')"`
  (and `mode='deep'`; two runs each, on a shared machine) took 13.9-16.5 s flat against 24.9-25.9 s
  deep on the routed block (0.14 MB), and 12.0-15.5 s either way on `build/gds/ons_inv_1_taps.gds`.
- **Block LVS** runs on a copy of the block GDS whose cell-level text labels are removed (the
  top-level pin labels stay): the kit's flat LVS otherwise turns every labelled cell pin into a
  top port. Devices and wires are unchanged. Swapped top labels, a clock-tree buffer's input
  cut and a register's clock pin wired to START each fail it (`tests/test_block.py`:
  `test_lvs_catches_swapped_ports`, `test_lvs_catches_a_cut_cts_buffer_input`,
  `test_lvs_catches_a_clock_pin_on_start`). CTS's
  dummy load leaves its output open: the CDL gives that pin a net of its own (`flow/v2cdl.py`).

## Tests

`make test` runs pytest on `nproc` workers (at most 8), each in its own `build/test/<worker>`,
over `tests/` and `labs/` (the labs' graders grade their references); the longest files come
first (the Liberty regenerated, the per-cell sign-off, the block), and a table of wall and CPU
time per test file ends the run (CPU: user + sys of the worker and of the tools it waited for;
per test in `build/test/cpu_per_test.json`). Cases that read one shared run are one xdist group
(`--dist loadgroup`): the Liberty regenerated, the checker run over every cell and damaged copy,
the gallery DRC of the drc faults, the signed-off block, the labs' graded faults.
Tests parametrize over the library (`onslew.library.cells`), never over typed cell names;
`tests/test_library.py` scans `onslew/`, `flow/` and `tests/` for any cell folder's name and
fails if it finds one (`test_no_cell_is_named_outside_its_folder`; `test_scan_finds_a_named_cell`
shows on a planted file that the scan finds one).
Tests that need no kit (schemas, parsers, the bisection and judging logic, the import graph:
marked `kitfree`: 687 of 1438 by `pytest --collect-only -q -m kitfree` at issue 34, 08344d7) run without it: `pytest -m kitfree` passes with `PDK_ROOT`
naming an empty folder (`test_kitfree_tests_run_without_the_kit` in `tests/test_nokit.py` runs
those of `tests/` so, all but the min/max mutants `test_swapped_site_fails_its_tests`, whose
kitfree tests it runs directly; `labs/` holds none); the kit fixture fails every other test
there, saying `nokit` (`test_kitfree_tests_run_without_the_kit` shows it on
`test_rules_yaml_regenerates_identically`, `test_missing_kit_fails_and_says_nokit` on the kit's
tests of `tests/test_rules.py` with no kit).

- `tests/test_imports.py`: the packages of `onslew/` (above): every import, those inside
  functions too, read from the source; no arrow against `onslew.PACKAGES`, no circle, every
  import at the top, no private name of another module, no module over 600 lines
  (`test_the_tree_follows_the_order`, `test_the_graph_is_read`), and this README's table in the
  same order (`test_readme_shows_the_packages_in_order`). Each rule but the README's table is
  shown failing on a planted module in a copy of the tree: an arrow from `pdk` to `pipeline`
  (`test_planted_arrow_against_the_order`), two modules importing each other
  (`test_planted_circle`), `cells` importing a module that imports it
  (`test_planted_circle_through_an_existing_module`), an import in a function
  (`test_planted_import_inside_a_function`), a private name imported and read
  (`test_planted_private_name`), 601 lines (`test_planted_long_module`), a module outside the
  packages (`test_planted_module_outside_the_packages`). No kit; 7.5 s of CPU by
  `python3 -m pytest -p no:cacheprovider -m kitfree tests/test_imports.py` (its table of time
  per file) on a clean clone of 4a904ab.
- `tests/test_cells.py`, for every cell: its sources fit its kind (`test_sources`); kit DRC (tap
  alone, others between taps: one run over a gallery of them, a row each, every marker
  attributed to its row, with a planted row that must and does fail: `test_drc`); kit LVS
  (`test_lvs`); for every cell with signal pins, extraction and simulation at every corner
  (`test_sim`) and the hand CDL simulated against the model at every corner (`test_sim_cdl`); and
  `python3 -m onslew.pipeline.check` on a copy of its GDS (every step PASS, the file only read:
  `test_check`). Then every fault its `cell.yaml` plants (`damage:`, functions of
  `onslew/library/damage.py`: a Metal1 spacing cut, the poly contact under a pin removed, two labels
  swapped, a marked contact removed, a marked wire cut, a gap in a rail, a device given
  another's W/L in a CDL copy, a W or L just past the LVS tolerance or two ports swapped in a
  CDL copy, the cell redrawn by its generator from a CDL copy with one device resized
  (`redrawn_resized`), a LEF pin moved one site off its shape in a copy of
  `lib/onslew.lef`, a delay table halved or doubled in a copy of one corner's Liberty) fails
  each step of its `caught_by` (`test_damage_is_caught`): DRC markers, no LVS match, the kind's
  simulation (on the damaged extraction, or on the damaged CDL) failing at the corners of the
  entry's `fails_at` (every corner unless it names some) and passing at the others, the checker
  exiting 1 with that step FAIL (its FUNC line of each corner FAIL at `fails_at` alone), the LEF
  writer refusing the cell, the independent LEF-against-GDS check (`tests/lefcheck.py`) naming
  that pin and no other, the independent arc bench (`tests/arcbench.py`) at every corner off the
  damaged table at the corners whose Liberty is damaged and within the gate of the committed
  Liberty at the others; for `delay`, the damaged extraction on the independent arc bench at the table
  centre, typ, either off the committed Liberty or giving no measurement of its arc. An entry
  that stands for a fault of the brief says so (`brief: ci_spacing_cut` ...). The row cells'
  faults: `ons_buf_8` with either stage's poly contact removed (LVS, simulation), `ons_tie`
  with HI and LO swapped (LVS, the DC test), `ons_fill_2` with a VDD rail gap one
  grid step under M1.b (DRC, the checker) and a VSS rail gap of exactly M1.b, DRC-clean (the
  LEF writer), `ons_inv_4` with one finger's source contacts removed (LVS; its `cell.yaml` says
  why: two NMOS where the CDL has one). The delay cells' (`ons_dly4_1`): an inner stage's wire
  cut (LVS, simulation), a long-L device redrawn at the minimum length (`gate_at_min_length`:
  LVS, and the delay check), a stage bypassed by a Metal1 bridge (`bridge`: LVS and the delay
  check; the damaged cell inverts, so the bench may give no measurement of the Liberty's arc,
  which the test takes as caught). One corner failing while the others pass:
  `ons_sdff_u_1` redrawn with MPPRE at 0.42 um (LVS, the checker, and the function check failing
  at slow alone: X is not precharged in the low phase; `ons_sdff_1` at 0.42 um is the case
  `c-slow-only`, `tests/test_slowonly.py`: `test_slow_only_case`), and `ons_inv_1`'s Liberty damaged at
  one corner each, typ (halved, BRIEF's `ci_liberty_halved`), slow (halved) and fast (doubled),
  caught by the arc bench at that corner alone. BRIEF's two faults that LVS alone must catch are planted on
  every cell with devices (`test_lvs_faults_on_every_cell_with_devices`; that check fails on
  planted lists with one entry gone or caught by more than LVS: `test_lvs_fault_gaps_are_found`):
  a copy of the hand CDL with one device's W, and one with another device's L, the first grid
  step past the kit LVS's tolerance above and below the hand value (`cdl_past_tolerance`,
  `brief: ci_device_past_tolerance`), and a copy with two ports swapped on its `.SUBCKT` line
  (`cdl_ports_swapped`, `brief: ci_subckt_ports_swapped`). Each fails LVS against the library's
  own layout, the row instantiating the cell in its Verilog model's order, and in the same case
  the rest of that layout's sign-off that reads a CDL passes against the copy: the checker's pin
  labels and the extraction's device count (`test_damage_is_caught`, `lvs_alone`); DRC reads no
  CDL, and the same layout passes it in `test_drc`. The twin just inside the tolerance, every
  device's W and L 0.9 of it off, matches on every cell with devices
  (`test_lvs_inside_tolerance`); on the chain cell 1.1 of it, either way, fails and 0.9 the other
  way matches (`test_lvs_just_past_tolerance`). The undamaged twin of each fault passes the same step on the
  cell itself: in this module for DRC, LVS, simulation and the checker (`test_drc`, `test_lvs`,
  `test_sim`, `test_sim_cdl` for a CDL fault, `test_check`), in the same case for the LEF writer
  and the LEF check (the undamaged cell, the committed LEF), in `tests/test_delaycells.py` for
  the delay check (`test_delay_matches_liberty`) and in `tests/test_views_liberty.py` for the arc
  bench (`test_arc_resimulated_off_grid`): the fault, not the bench, is what fails.
- `tests/test_tie.py`: tie cells have no gate on a supply (a CDL copy with one is caught:
  `test_no_gate_on_a_supply`), the DC gate passes 0.99 and fails 1.01 x its tolerance on each
  side of each rail (`test_verdict_just_past_the_tolerance`), the bench's load is real at typ
  (twice the current, about twice the drop: 1.8 to 2.2 times; 1.5 x the current that reaches the
  tolerance fails: `test_load_is_applied`), a model with the constants swapped fails
  (`test_model_disagreeing_fails`), and the hand CDL passes at every corner
  (`test_hand_cdl_passes`).
- `tests/test_delaycells.py`: the delay cells' acceptance: each extracted cell at typ and slow,
  re-simulated by the independent arc bench (`tests/arcbench.py`) at a table corner, the centre
  and an off-grid point, matches the committed Liberty within 5 % or 2 ps; copies with one entry
  1.01 x the tolerance off either way, with rise and fall swapped (where the cell's own rise and
  fall differ by more than twice the tolerance) or a centre delay doubled or halved fail
  (`test_delay_matches_liberty`). REPORT.md's delay-cell tables hold the Liberty figures, and
  one altered by 2 % either way is caught (`test_report_section_holds_the_liberty_figures`); the
  delay-per-um^2 goal's gate is checked at 0.99 and 1.01 x the kit's best
  (`test_goal_gate_just_past`); `lib/delay_cells.png` is what `onslew.reports.dlyreport` draws
  now, from the Liberty's curves (`test_picture_is_current`).
- `tests/test_balance.py`: the clock-tree buffer's rise and fall (delay and transition) at the
  typ table centre within its `balance` (`test_balanced_at_the_table_centre`), with cases 1 %
  past the gate, and 1 % inside it, on each side (`test_gate_just_past_on_each_side`).
- `tests/test_rowcells.py`: REPORT.md's row-cells tables hold the Liberty figures (ours and the
  kit's, read by the test's own code: `test_row_figures_are_the_liberty_figures`), a row for
  every compared row cell at typ and slow (`test_row_cells_are_listed`); a figure (our area in
  the first row) altered by 2 % either way is caught (`test_altered_figure_is_caught`).
- `tests/test_damage.py`: each fault of `onslew/library/damage.py` changes what it says and
  nothing else, on a small cell drawn in the test (the poly contact under one pin, not the
  other's: `test_remove_poly_contact_only_under_the_pin`; `test_remove_contact_in_the_mark`,
  `test_cut_net_leaves_a_gap`, `test_rail_gap`, `test_rail_narrower`,
  `test_nwell_moved_and_pin_off_site`, `test_gate_at_min_length`,
  `test_bridge_joins_the_two_bars`), on the library's tap (`test_tap_without_ntap`) or on small
  CDL, LEF and Liberty texts written in the test (`test_cdl_like`, `test_lef_pin_moved`,
  `tests/test_lvstol.py::test_cdl_past_tolerance`, `tests/test_lvstol.py::test_inside_tolerance`,
  `tests/test_lvstol.py::test_cdl_ports_swapped`,
  `test_liberty_delay_halved`); for `m1_spacing_cut` and `swap_labels` it holds only that one
  Metal1 shape is added and that the two labels trade places
  (`test_m1_spacing_cut_and_swap_labels`). Finding nothing to damage is shown to be an error for
  eleven of the 17 faults (`test_nothing_to_damage_is_an_error`, `test_cdl_like_errors`,
  `tests/test_lvstol.py::test_cdl_past_tolerance_errors`, `tests/test_lvstol.py::test_cdl_ports_swapped`,
  `test_lef_pin_moved_finds_nothing`, `test_liberty_delay_halved_finds_nothing`,
  `test_gate_at_min_length_refuses_a_short_gate`, `test_tap_without_ntap`); for
  `m1_spacing_cut`, `rail_gap`, `rail_narrower`, `nwell_moved`, `pin_off_site` and `bridge` the
  code raises but no test plants the case.
- `tests/test_library.py`: every `cell.yaml` is valid (`test_library_is_valid`); planted bad
  ones (unknown kind, missing key, a kind's key missing, bad damage entries:
  `test_bad_description_names_its_file`; two taps: `test_two_taps_and_no_tap`) fail with the
  file named, and a library with no tap fails saying so (`test_two_taps_and_no_tap`).
- `tests/test_seqsim.py`: the sequential cells on their hand CDL at every corner (14 clock
  cycles: 0->1, 1->0, 1 after 1, 0 after 0, data changing at the falling edge, in the low
  phase and while the clock is high; the output sampled before each next edge against the
  Verilog model; no extra 50 % crossing of the output: `test_sdff_passes`, the pattern itself
  `test_pattern`); at typ, a damaged model (`test_damaged_model_fails`), clock and data swapped
  (`test_swapped_clock_and_data_fails`), a glitch that only the crossing count sees
  (`test_glitch_caught_by_glitch_check_not_by_sampling`); `clk_to_q` against a deck of its own
  on the kit flip-flop's schematic, shown failing on a factor 2, swapped edges and 1 % past its
  limit (`test_clk_to_q_against_own_deck`), and against the kit's Liberty, shown failing on
  swapped edges and 1 % past its limit (`test_clk_to_q_against_kit_liberty`; no factor-2 case
  there).
- `tests/test_seqcmp.py`: `lib/sequential.yaml` is what the bench gives now (tolerance of
  SPEC.yaml `gates.committed_liberty_vs_regenerated`: `test_sequential_yaml_reproduced`), an
  altered figure 1 % past it either way caught and 1 % inside it passed
  (`test_mismatch_check_bites_just_past_tolerance`,
  `test_mismatch_tolerance_either_side_where_each_part_is_the_greater`), and `lib/REPORT.md`
  holds it (`test_report_holds_the_comparison`); SPEC's ratio on planted documents whose
  edge-by-edge, least-over-least and worst-over-worst ratios differ, in both orders (only worst
  over worst passes: `test_clk_to_out_is_worst_edge_over_worst_edge`); one corner of
  `clk_to_out_corners` 0.1 % past the limit and the other 0.1 % inside, each in turn, on each
  edge (`test_verdicts_judge_every_corner_of_spec_just_past_the_limit`); a missing corner or
  edge, another load or kit cell are errors
  (`test_clk_to_out_without_a_corner_or_an_edge_is_an_error`,
  `test_verdicts_refuse_another_load_or_kit_cell`); the committed verdicts equal max over max
  read from the file (`test_committed_ratios_are_worst_over_worst`). The kitfree ones need no
  kit: 0.5 s of CPU by `python3 -m pytest -p no:cacheprovider -m kitfree tests/test_seqcmp.py`
  (its table of time per file) on a clean clone of 4a904ab.
- `tests/test_seqcmp_independent.py`: `lib/sequential.yaml`'s four figures per cell and corner
  of `clk_to_out_corners` and `seqcmp.clk_to_out`'s ratio and edges against a clock-to-output
  bench of its own (linear ramps, two instances per deck; no code of `onslew.sim.clkq`,
  `onslew.sim.seq` or `onslew.char`; shared: the Magic extraction, the ngspice runner and deck
  header of `onslew.sim.spice`, the waveform reader of `onslew.sim.waves`), ours and the kit's
  flip-flop each extracted, within SPEC.yaml `gates.arc_resim_vs_table`
  (`test_clk_to_out_matches_independent_bench`); copies with a figure x2 or x0.5, either cell's
  edges swapped (where that cell's two edges differ by more than twice the tolerance), and the
  ratio made min over min fail (`test_clk_to_out_check_catches_damage`). The edge-by-edge ratio
  differs from SPEC's only by the kit's edge spread, 2.9 % at slow in `lib/sequential.yaml`,
  within the 5 %: the kitfree tests of `tests/test_seqcmp.py` hold that pairing
  (`test_clk_to_out_is_worst_edge_over_worst_edge`, `test_committed_ratios_are_worst_over_worst`).
  12.2 s of CPU by `python3 -m pytest -p no:cacheprovider tests/test_seqcmp_independent.py` (one
  worker; its table of time per file) on a clean clone of 4a904ab.
- `tests/test_minmax_sites.py`: every `min()` and `max()` of `onslew/` outside
  `onslew/layout/` is listed in `tests/cases/minmax_sites.yaml`, either with the kitfree tests
  that hold it or with the reason no worst, least or greatest value judged, reported or written
  comes of it (a bench's schedule, a clamp, a worker count:
  `test_every_site_is_listed_once_with_tests_or_a_reason`); each held one is swapped (min for
  max) in a copy of the repository (`tests/minmax.py`) and its tests must fail there
  (`test_swapped_site_fails_its_tests`), and pass on the unmutated copy
  (`test_the_named_tests_pass_on_the_unmutated_copy`); planted lists (a call left out, one gone,
  an entry with both or neither of tests and a reason, tests that are no node ids, tests without
  `what:`) fail the listing check (`test_listing_check_bites`), and a site swapped under tests
  that never reach it passes (`test_a_site_its_tests_do_not_hold_passes_swapped`).
  `python3 tests/minmax.py SITE TEST...` runs one site.
- `tests/test_drc.py`: the abutment array is DRC clean (`test_abutment_array_drc`) and holds
  what its docstring says (`test_array_holds_every_pair`); a cell left out, a row not mirrored,
  or a long tapless run is caught (`test_coverage_check_fails_on_damage`).
- `tests/test_views_liberty.py`: every Liberty file regenerated and compared with the committed
  one, entry by entry (SPEC.yaml `committed_liberty_vs_regenerated`, `onslew.pdk.liberty.compare`:
  every attribute of every group, the header and templates too; text such as `function`,
  `direction`, `timing_sense`, `timing_type`, `related_pin`, `when`, `clock`, the `ff` group
  and template names equal; numbers within 1 % of the regenerated one; times alone, delay,
  transition and constraint tables, transition indices, `max_transition`, within 1 % or 0.5 ps,
  in the library's `time_unit`; timing, internal_power and leakage_power groups matched by
  related_pin, timing_type and when, and also compared by position; the whole library at every
  corner (`gate_over_corners`); at each corner in turn, that corner's committed copy with one
  delay halved, or 1.01 x the tolerance off either way, the other corners' files as committed,
  fails at that corner alone naming that entry, and 0.99 x either way passes; OpenSTA reads the regenerated files without a warning:
  `test_committed_liberty_reproduced`, the longest test: 48.1 of the 85.1 CPU-min of `.ci/run`
  on 2 cores alone at f0d491a, 74.6 of 130.5 at 4b05a0b); the case `../shared/cases/c-libgate/` on the regenerated typ file
  (each of its edits of a fresh copy of the committed file fails, naming cell, pin and
  attribute; the unedited copy passes; read there on every run: `test_libgate_case`); each
  combinational cell's arc re-simulated off the table grid at every corner
  (`test_arc_resimulated_off_grid`); at each corner in turn, one table entry of that corner's
  copy halved, or doubled, is caught at that corner alone, the other corners' committed files
  passing the same bench results (`test_arc_check_catches_halved_delay`). Also `lib/onslew.v`'s specify delays equal the typ
  Liberty, it regenerates identically, and Icarus compiles it, the chain cell showing its delays
  (`test_specify_equals_typ_liberty`, `test_specify_check_catches_damage`,
  `test_verilog_regenerates_identically`, `test_icarus_compiles_and_uses_specify`); OpenSTA reads
  every committed Liberty file without a warning and names a damaged one
  (`test_sta_reads_liberty_quietly`, `test_sta_check_catches_damage`); REPORT.md's figures are
  the Liberty files' (`test_report_matches_liberty`, `test_report_check_catches_damage`).
- `tests/test_libgate.py`: the gate itself on small libraries written in the test (no kit; 0.8 s
  of CPU by `python3 -m pytest -p no:cacheprovider -m kitfree tests/test_libgate.py`, its table
  of time per file, on a clean clone of 4a904ab): each kind of text edit fails naming cell, pin
  and attribute, and the unedited library passes (`test_text_edit_fails`,
  `test_when_and_template_edits_fail`, `test_unedited_passes`); each kind of number (a time where
  1 % is the larger limit, one where 0.5 ps is, a constraint, max_transition, a capacitance and
  its range, an energy, a leakage, an area, a load index, a transition index) passes 0.99 x and
  fails 1.01 x its limit on either side (`test_number_just_past_its_limit_fails`); a capacitance
  0.0004 pF off fails (`test_capacitance_within_the_old_floor_fails`); the floor follows
  `time_unit` (`test_floor_in_the_library_time_unit`); one pin off among several fails alone
  (`test_one_of_many_fails_alone`); an entry in one file only fails either way
  (`test_entry_in_one_file_only_fails_either_way`); setup and hold relabelled with equal tables
  fail on timing_type (`test_relabelled_groups_with_equal_tables_fail`); truncated, empty,
  garbled or missing files and a library of no cell (`test_garbled_or_missing_input_is_an_error`)
  and a missing case (`test_missing_case_is_an_error`) are errors; the case's editor
  (`tests/libedit.py`) changes only what an edit names (`test_editor_changes_only_what_it_names`)
  and refuses what the file does not hold (`test_editor_refuses_what_the_file_does_not_hold`);
  the case's edits of the committed typ file, against that file itself, give the case's
  verdicts (`test_case_edits_on_the_committed_file`).
- `tests/test_liberty_logic.py`: each cell's Liberty logic against its hand-written Verilog model
  and its simulated behaviour, every corner's file (`test_liberty_logic_is_the_model`): pins and
  directions are the model's ports; a combinational or tie cell's `function` (read by the test's
  own evaluator, itself tested in `test_function_reader`) equals the model's truth table in
  Icarus on every vector, each arc's `timing_sense` is the table's unateness in its pin and arcs
  exist exactly for the inputs the output depends on; a register's `ff` (`clocked_on`,
  `next_state`) and output `function`, run as a register by the test, equal the model on a walk
  that flips every input from every state (the walk and the unateness: `test_unateness_and_walk`),
  and `clock`, the edge arcs (`rising_edge`, `non_unate` where the output both rises and falls)
  and setup/hold (`_rising`) follow the model's own active edge; each combinational cell's
  extraction at typ, one DC operating point with every input vector, gives the table of the
  Liberty's `function`, and a copy with that function complemented fails on it
  (`test_liberty_logic_is_the_extraction`). Planted copies of the typ Liberty fail for every
  cell but the physical ones (a function complemented, a sense flipped, an input made an output,
  a tie constant flipped, next_state or clocked_on complemented, the clock arc or setup or hold
  on the other edge, `clock` off the clock pin), naming cell and pin (the cell alone for
  next_state and clocked_on: `test_planted_liberty_logic_fails`); a model that gives x fails
  (`test_model_that_gives_x_fails`).
- `tests/test_liberty_independent.py`: every other Liberty entry type against benches of its
  own (decks, stimuli, measurements and reductions written in the test, none taken from the
  characteriser; shared are the extraction, ngspice and its options, and the Liberty reader;
  inputs built from `lib/driver_waveform.yaml`): the combinational cells' input capacitance and
  ranges at every corner (`test_combinational_pin_capacitance`), leakage per state
  (`test_combinational_leakage`, `test_sequential_leakage`), internal power
  (`test_combinational_internal_power`, `test_sequential_output_internal_power`), area
  (`test_area_is_width_times_row_height`); the registers' clk->Q_N
  off the grid at every corner (`test_sequential_clk_to_q_off_grid`), setup and hold at one
  table point by direct transients just inside and outside the tabulated value (both at every
  corner: the D-to-output verdicts read setup at each; `test_sequential_setup`,
  `test_sequential_hold`), min_pulse_width (`test_sequential_min_pulse_width`), the CLK
  max_transition (`test_sequential_clock_max_transition`), CLK and D capacitance
  (`test_sequential_pin_capacitance`), CLK passive power (`test_sequential_clock_passive_power`);
  the typical corner where no corner is named. Each test named here fails copies of the
  committed values off by a factor of 2 and 1 % past the tolerance either way, and, where the
  entry has them, copies with a range's min and max swapped (the capacitance tests) or with
  rise and fall, two states, or setup and hold swapped; a swap passes only where our bench
  cannot tell the two apart, and is then printed. Not failed: a factor of 2 on a setup, hold
  or pulse width within twice its tolerance of 0, and a CLK max_transition doubled past the
  library default where the register works up to the default.
- `tests/test_seqchar.py`: the register characteriser's own parts: bisection
  (`test_bisect_converges_in_exactly_n_steps`, `test_bisect_refuses_a_bad_bracket`), pass/fail
  criteria (`test_judge_lateness`, `test_judge_failures`), the Liberty text
  (`test_liberty_cell_parses_and_holds_everything`, `test_liberty_checker_bites`); and one short
  real run against `onslew.sim.clkq` (`test_real_run_agrees_with_clk_to_q`).
- `tests/test_seqverilog.py`: `lib/onslew.v`'s register timing equals the typ Liberty
  (`test_figures_equal_typ_liberty`; a changed number is caught:
  `test_figure_check_catches_damage`); in Icarus a D change just inside the setup or hold
  window, or a too-short CLK pulse, makes Q_N x and one just outside does not
  (`test_icarus_windows`); damaged models fail (`test_icarus_windows_catch_damage`).
- `tests/test_sta.py`, `tests/test_spec.py`: OpenSTA reads every Liberty file quietly
  (`test_sta_reads_committed_liberty_quietly`); on two registers with an inverter between them
  it reports the tabulated setup and hold (`test_pair_setup_hold_equal_liberty`; damaged
  copies: x2, setup/hold swapped, rise/fall swapped: `test_pair_comparison_catches_damage`);
  the corner table with its RC rules (`test_corner_table_matches_spec`; the kit holds each
  rule file: `test_rcx_rules_in_kit`), Liberty thresholds and limits
  (`test_liberty_header_matches_spec`), and the SDC, derate and limits OpenSTA really used
  (`test_pair_run_uses_spec_sdc_and_limits`) equal SPEC.yaml.
- `tests/test_block.py`: the block signed off (every step PASS, every cell of the library
  placed, slacks: `test_block_signoff`; the parasitics of each corner differing max > nom > min:
  `test_every_corner_has_its_own_parasitics`) and a planted fault for each check: a clock-tree
  buffer's input Via1s removed (LVS: `test_lvs_catches_a_cut_cts_buffer_input`), a register's
  clock pin on START (LVS through the CDL, and the gate-level simulation:
  `test_lvs_catches_a_clock_pin_on_start`, `test_gate_level_catches_a_clock_pin_on_start`),
  swapped port labels (LVS: `test_lvs_catches_swapped_ports`), the SDC's clock uncertainty
  changed and run through OpenSTA (the spec test names it:
  `test_spec_test_fails_on_a_changed_sdc_uncertainty`), every other SDC value and limit 1 % off
  either way in OpenSTA's readback (`test_spec_test_fails_on_a_changed_value`) and two corners'
  RC rules swapped (the spec test: `test_spec_test_fails_on_a_wrong_rc_corner`), a false path to
  one register and a disabled clock-tree arc (the spec test names the command:
  `test_spec_test_fails_on_a_false_path`, `test_sta_untimed_part_fails_its_corner`); the case
  `c-sta-undecided` (`../shared/cases/`): its OpenSTA log (both slacks `INF`) read as each
  corner's (`test_case_sta_undecided_log`), and its SDC (no clock) run through OpenSTA at every
  corner (`test_case_sta_undecided_sdc`): FAIL at each; one corner at a time left partly untimed
  (a leaf clock buffer disabled, its registers unclocked; START's input delay or T3's output
  delay taken out) fails that corner while the other corners' sign-off runs pass
  (`test_sta_untimed_part_fails_its_corner`); kitfree, 23 planted logs of one corner (a slack
  `INF`, `-INF`, garbled, missing or twice; a section missing; an unread line; an unclocked
  register, an unconstrained endpoint, an input or an output without its delay, a loop or a
  `check_setup` warning with no items; VDD not a supply port; a warning, an error or "No paths
  found" elsewhere) fail that corner alone, at each corner
  (`test_sta_undecided_fails_its_corner_alone`); one corner's worst slack negative: OpenSTA on
  the routed block with a copy of that corner's Liberty whose registers' setup (or hold)
  constraint tables are raised by the sign-off's own worst slack there plus 0.05 ns, at each
  corner SPEC.yaml checks setup (or hold) at, fails that corner on that slack (landing at
  -0.05 ns, the other slack unchanged) while the other corners' sign-off runs pass
  (`test_sta_raised_constraint_fails_its_corner`); kitfree, one corner's log with a worst slack
  1 fs under 0 fails that corner alone where SPEC.yaml checks that slack there, every corner
  passes where it does not, and at 0 (`test_sta_negative_slack_fails_its_corner_alone`); a tap
  the latch-up rule needs replaced by a
  filler of its width (DRC: an `LU.` rule; the tap is the one whose removal leaves a cell
  farthest, more than 20 um, from the other taps of its NWell:
  `test_drc_catches_a_needed_tap_removed`), the SDF's cell delays 1.5 x (the gate-level code
  leaves the prediction: the annotation is in effect; `test_gate_level_uses_the_sdf`),
  gate-level codes one tap off (the transistor-level slice disagrees:
  `test_slice_judge_fails_on_another_code`), a LEF pin off its site (the router reports
  violations: `test_route_violations_are_reported`); PnR twice gives the same DEF
  (`test_pnr_is_deterministic`). The cases reading the one block run share a worker (xdist
  group). Measured: 128 tests, 463 s wall, 342 s CPU in the 8-core `.ci/run` of 08344d7 (its
  per-file table; the file's wall there is summed over its tests, which wait on the one block
  run).
- `tests/test_seqreport.py`: `lib/energy.yaml` (`make energy`: a transient of each extracted
  SDFF at 500 MHz, `onslew/reports/energy.py`, no code shared with the Liberty's figures) is what the
  bench gives now (`test_energy_per_cycle_against_a_transient`); the energy per cycle that
  `lib/REPORT.md` derives from our Liberty is held against it (within 5 %, or a row of
  UNMET.md: `test_energy_verdicts`), with planted copies off by 2, by 1/2, 1.01 x the tolerance
  either way, and toggling and held swapped (`test_energy_per_cycle_against_a_transient`). D to
  output on a register written in the test, inverted and plain, with unequal figures in both
  orders: each D edge takes the clk->out of the output edge it makes, and the worse is the
  greater (`test_d_to_out_pairs_each_d_edge_with_the_output_edge_it_makes`); one corner of
  `d_to_out_corners` 0.1 % past `d_to_out_ratio_max` fails alone, each in turn; hold 0.1 %
  either side of `hold_ns_max` (`test_verdicts_judge_each_corner_and_hold_just_past_the_limit`).
- `tests/test_wave.py`, `tests/test_calibration.py`, `tests/test_seqcal.py`: the input
  waveform is what the driver gives (`test_committed_waveform_is_the_driver`) and has the stated
  crossings (`test_pwl_crossings`); the calibrations reproduce at the points they re-run
  (`test_calibration_reproduced`, `test_committed_figures_reproduced`).
- `tests/test_labs.py`: every lab's `lab.yaml` and handout (the criteria table verbatim, every
  picture there: `test_lab_yaml_and_handout`), the starter is the reference's frame and pins
  only (`test_starter_is_the_frame`), the reference graded with full marks
  (`test_reference_full_marks`), every planted fault failing its own criterion with a message
  that names the problem (`test_fault_fails_its_criterion`; in the lab of a set, the verdicts
  that name cells, pins, DRC, LVS and the template, name the damaged cell alone), one cell of a
  set failing while the others pass (kitfree, `onslew.pipeline.labset.grade_sets` with a
  stand-in for the per-cell grading: each per-cell criterion failed by each cell in turn says
  "1 of 8" naming it alone, the other criteria passing; each cell off the template in turn, and
  lab 3's template faults, name that cell alone; a cell that cannot be graded makes the
  submission bad naming it: `test_set_verdict_names_the_one_failing_cell`), limits checked 1 % either side
  (`test_limits_either_side`, `test_delay_limit_either_side`), bad submissions exiting 2
  (through `onslew.pipeline.grade`, the pytest grader and `make`: `test_bad_submissions_exit_2`)
  and a wrong kit 3 (through `onslew.pipeline.grade` and `make`: `test_nokit_exits_3`), two
  gradings of files of the same name at once in a copy of the checkout giving the serial
  verdicts and writing nothing into its source tree (one lab of each grading path:
  `test_two_gradings_at_once`).
  A missing program is exit 3, never a FAIL (the case `c-tool-exit`): each lab's reference
  graded with one program of its `needed_tools` taken off PATH (`tests/pathwithout.py`), each
  in turn, exits 3 naming it with no points, PASS or FAIL line and no run folder, through
  `onslew.pipeline.grade` (lab 1 also through its pytest grader and `make grade`, `Error 3`; 22
  cases: `test_missing_tool_exits_3`); the programs of every tool run of the reference and
  faults' grading (counted apart, and still added to CI's tally) are exactly `needed_tools`
  (`test_needed_tools_are_what_grading_runs`); a program gone after the look (`grade_cells`,
  `labset.grade_sets`, each bench criterion's handler called directly) raises NoKit, never a
  verdict (`test_tool_gone_mid_run_is_nokit`, `test_tool_gone_in_a_set_is_nokit`,
  `test_tool_gone_in_a_bench_is_nokit`). Each handout names its lab's programs
  (`test_lab_yaml_and_handout`). The tool-exit cases of issue 34, here and in the checker's
  tests, took 59 CPU-s together in the per-test table of the 8-core `.ci/run` of 08344d7.
  The planted faults of release 1 (`test_fault_fails_its_criterion`): lab 1's seven; lab 2's a
  stage bypassed, a long-L device at minimum length, input and output swapped (LVS) and a
  spacing cut (DRC); lab 3's a rail 10 nm narrower, the NWell 50 nm off and a pin bar 0.1 um
  off its site centre (the template), and a tap without its NWell tie (the array's LU.a); each
  lab's grading made once, on one worker (the lab's xdist group). The delay lab's handout holds
  lib/REPORT.md's delay-cell table as it is now (`test_delay_lab_handout_holds_the_figures`).
- `tests/test_check.py`: the checker CLI: bad inputs exit 2 before any step with a plain
  message (`test_missing_file`, `test_unknown_cell`, `test_text_file`, `test_truncated_gds`,
  `test_wrong_top_cell`, `test_two_top_cells_and_a_wrapped_cell`, `test_missing_pin_label`,
  `test_label_off_metal`, `test_no_outline`); clashing cell names and another database unit
  still pass (`test_clashing_names_and_other_dbu_pass`); a supply short in a filler fails LVS
  (`test_supply_short_in_a_filler_fails_lvs`); each program of the checker's `needed_tools`
  taken off PATH in turn exits 3 naming it, with no verdict line and no run folder (5 cases:
  `test_missing_tool_exits_3`), and one gone after the look (DRC, LVS, EXTRACT, FUNC with the
  steps before stood in for; CLK2Q) raises NoKit, never a FAIL
  (`test_tool_gone_mid_run_is_nokit`, `test_tool_gone_in_clk2q_is_nokit`); the passing
  inverter run and the failing filler run count their tool runs apart, and their programs are
  exactly `needed_tools` of the cell (`test_clashing_names_and_other_dbu_pass`,
  `test_supply_short_in_a_filler_fails_lvs`).
- `tests/test_netlists.py`: `lib/onslew.cdl`, `lib/onslew.spice` and `lib/onslew_pwr.v`
  (`onslew/views/netlists.py`, written by `make`) are what the sources give now
  (`test_committed_netlists_are_current`); a copy with a device line dropped, an X line made an
  M line again, or a model's supply port dropped is caught (`test_a_damaged_copy_is_stale`);
  the SPICE runs in ngspice (an inverter of it: `test_spice_runs_in_ngspice`), the power-pin
  models compile in Icarus with a netlist that connects the supplies (the plain ones do not:
  `test_pwr_models_compile_with_supply_pins`). Each cell's ports lie in the same order in
  `lib/onslew.cdl`, `lib/onslew_pwr.v` and `lib/onslew.lef`, each read by the test's own parser,
  and a copy of `lib/onslew.cdl` with two ports of one cell swapped fails on that cell alone
  (`test_port_orders_equal_in_cdl_verilog_and_lef`); a hand CDL with two ports swapped on its
  `.SUBCKT` line, or on its `*.PININFO` line, is refused by the netlist and LEF writers
  (`test_a_cdl_with_ports_swapped_is_refused`); the LVS rows of `make`, of the tests and of the
  checker instantiate the cell in its Verilog model's order whatever the CDL's own order
  (`test_lvs_rows_instantiate_by_the_verilog_order`); `python3 -m onslew.views.netlists` on such
  a CDL exits 1 with one line naming the cell and writes nothing
  (`test_cli_refusal_is_a_clear_error`); a model without its module line, or with a supply port,
  gives no port order but an error (`test_port_order_without_a_readable_model_is_an_error`).
- `tests/test_lvstol.py`: the kit LVS's tolerance on a MOS W or L (`onslew.pdk.lvstol`): the
  kit's deck sets none for a MOS device, so KLayout's compare decides, within 1e-6 of the mean
  (KIT-FACTS); the klayout module's comparer matches 0.9 of that either way on W and on L and
  not 1.1 (`test_klayout_compares_within_the_stated_relative_tolerance`); the kit's deck is read
  and its tolerance statements are all of other devices
  (`test_the_kits_deck_sets_none_for_a_mos_device`); planted decks that may set a MOS tolerance
  (a `tolerance(...)` call, an EqualDeviceParameters outside a class, one in a MOS class) are an
  error, never a silent 1e-6 (`test_a_deck_that_may_set_a_mos_tolerance_is_an_error`), a deck of
  other devices' tolerances is read as none (`test_a_deck_without_a_mos_tolerance`), a missing
  deck is an error (`test_no_deck_is_an_error`); one grid step past the tolerance, or as many
  steps as it takes (`test_past_tolerance_is_the_first_grid_step_past_it`).
- `tests/test_lvsports.py`: the case `c-lvs-ports` (`../shared/cases/`): each CDL copy in it (two
  ports swapped; a W or L one grid step off), against the library's own layout of its cell in
  its LVS row, instantiated in the cell's Verilog model's order, fails the kit's LVS, while the
  checker's pin labels and the extraction's device count pass against it
  (`test_copy_fails_lvs_alone`); the folder is there and holds copies (`test_case_is_there`).
  The unchanged CDLs match in `tests/test_cells.py::test_lvs`.
- `tests/test_slowonly.py`: the case `c-slow-only` (`../shared/cases/`): its CDL copy (a
  register with one device resized) through the per-corner function check,
  `python3 -m onslew.sim.bykind CELL --drawn-from COPY` (the layout the cell's generator draws
  from the copy, between taps, Magic R+C extracted, then the kind's simulation at every corner),
  gives each corner the verdict the case's README states, one corner failing while the others
  pass (`test_slow_only_case`); the README states a verdict for every corner of SPEC.yaml, both
  kinds (`test_case_states_a_verdict_for_every_corner`); the cell's own hand CDL through the same
  command passes every corner (`test_hand_cdl_passes_every_corner`); an unknown cell or corner, a
  missing file, no netlist, or a cell whose layout.py does not draw from a CDL is exit 2 with one
  line (`test_bad_input_exits_2`).
- `tests/test_release.py`: RELEASE.md is current (`test_release_md_is_current`); `make release`
  refuses, naming every row of UNMET.md (`test_make_release_refuses_naming_the_rows`); in a
  repository of its own with no row it tags v1.0, and refuses an existing tag
  (`test_release_tags_when_nothing_stands`), a dirty tree, a row and a wrong UNMET.md
  (`test_release_refuses`). Every clock-to-output ratio in RELEASE.md is the ratio of the two
  figures printed beside it (within their rounding:
  `test_release_md_ratios_are_the_ratio_of_their_figures`), also on planted documents with
  unequal edges in both orders (`test_register_rows_on_unequal_edges`).
- `tests/test_unmet.py`: `UNMET.md` against `onslew/pipeline/unmet.py`: exactly the missed figures with
  their measured values and exactly the unbuilt items of the brief (`test_unmet_md_is_right`);
  a dropped row, a stale value (`test_missed_figure_without_row_or_stale_value_fails`), a row
  for a met figure (`test_row_for_met_figure_fails`) or a built item
  (`test_item_rows_planted`), a row for nothing (`test_orphan_and_twice_listed_rows_fail`,
  `test_item_rows_planted`), and planted fakes (an empty `labs/<id>/`, a grader CI does not
  collect: `test_lab_built_only_when_whole_and_collected`; a `brief:` tag on no running fault:
  `test_lab_built_only_when_whole_and_collected`,
  `test_brief_tag_counts_on_a_library_cell_only`) each fail.
- `tests/test_specfiles.py`: `spec/` equals `../shared/spec/` where it exists
  (`test_copies_equal_shared`); the brief reader refuses planted bad copies
  (`test_brief_reader_refuses`). `tests/test_nokit.py`: a wrong `PDK` fails saying `nokit`,
  through pytest (`test_pytest_with_another_pdk_fails_and_says_nokit`),
  `onslew.pipeline.check` (`test_check_with_another_pdk_exits_3_before_any_step`) and `make
  check` (`test_make_check_with_pdk_on_the_command_line_fails_and_says_nokit`); a missing or
  incomplete kit fails pytest saying `nokit` (`test_missing_kit_fails_and_says_nokit`,
  `test_incomplete_kit_names_what_is_missing`).
- `tests/test_docs.py` with `tests/docrules.py`: what a doc may say of a run or of a test.
  Every `.md` of the repository that git does not ignore (`test_doc_follows_the_rules`) is cut
  into blocks (a heading, a paragraph, a list item, a table row); a block with a figure of a
  run (a time in s or min, CPU-s or CPU-min, a count of tests or steps, "N of M", a count of
  tool runs, a number said to be measured) names the commit it was measured at (git must
  resolve it) and the command that gives it (a table row may take the command from the
  paragraph above its table); a block that names a test file names a test function of it; every
  test function a doc names exists (in the file it names, for `file::name`); a sentence that
  says a test does something names its test. RELEASE.md and lib/REPORT.md, which a command
  writes whole, are read by the test-name rules only; the test that holds each to its command
  must exist (`test_generated_doc_is_held_by_a_test`). The three statements issue 35 found
  (`tests/cases/docs/issue35.md`) fail, each on its own line, and pass as mended
  (`test_issue35_statements_fail_each_on_its_line`, `test_issue35_statements_mended_pass`);
  each kind of figure without its commit, without its command or with a hash that is no
  commit fails (`test_each_kind_of_figure_wants_commit_and_command`,
  `test_a_hash_that_is_no_commit_fails`); a test file without a function, a file or a function
  that is gone, and a claim without its test fail (`test_a_test_claim_without_its_test_fails`);
  an unreadable doc, no doc, no test file and no git are errors
  (`test_an_unreadable_doc_is_an_error`, `test_no_doc_or_no_test_file_is_an_error`,
  `test_without_git_the_commits_cannot_be_read`). What the rules cannot read: whether a named
  test does what its sentence says, and figures in code docstrings. At issue 35 every statement
  of these docs that says a test checks something was read against the test's code and reworded
  or named; a test renamed or removed, a figure without its commit and a file that is gone are
  what the rules catch from now on. `python3 tests/docrules.py [FILE.md ...]` prints each
  problem. No kit; 3.1 s of CPU in the 8-core `.ci/run` of c216992 (its table of time per file).
- Also: a LEF pin moved off its shape, onto another net's bar or taken out, each the one pin
  reported (`tests/test_lef.py`: `test_check_catches_moved_pin`,
  `test_check_catches_pin_on_other_net`, `test_check_catches_missing_pin`), a
  Liberty delay halved or doubled at one corner (`tests/test_views_liberty.py`:
  `test_arc_check_catches_halved_delay`), a
  kit cell renamed and flipped (XOR; `tests/test_xor.py`: `test_renamed_kit_copy_is_found`), the
  routed block's damage (above), a damaged model or netlist in the combinational simulation
  (`tests/test_funcsim.py`: `test_damaged_model_fails`, `test_swapped_pins_netlist_fails`,
  `test_missing_pmos_fails`), bad inputs to the checker (`tests/test_check.py`, above:
  `test_text_file` and the rest).

CI (`.ci/run`) prints both tables of `UNMET.md` with their counts and, per stage, wall time,
CPU time (user + sys of everything it ran) and the counts of tool runs (ngspice, kit DRC, kit
LVS, Magic, OpenROAD, OpenSTA, Icarus).

**What CI costs** (`.ci/run` on a clean clone of the commit each row names, empty HOME, this
machine; CPU times here vary from day to day and with what else runs, the counts do not):

| | wall | CPU | kit DRC runs | ngspice runs |
|---|---|---|---|---|
| 2 cores, before issue 19 (34fd282, 842 tests) | 28.9 min | 55.4 CPU-min | not counted | not counted |
| 2 cores, issue 19 with ngspice sessions (bbca083, 894 tests; sessions since taken out) | 20.9 min | 41.6 CPU-min | 9 | 1222 processes, 4072 runs on a loaded circuit |
| 2 cores, end of issue 19 (lab 1 included, 914 tests; 2e02ad1, a run hours after the ones above) | 42.3 min | 84.2 CPU-min | 13 | 5584 |
| 8 cores, before issue 19 (024ab7e, 890 tests; counts from a run of the same tests) | 7.2 min | 54.3 CPU-min | 28 | 5275 |
| 8 cores, issue 18 (packages; 62dac6c, 925 tests; the machine shared with other runs) | 11.1 min | 83.4 CPU-min | 16 | 5603 |
| 8 cores, issue 9 (the routed TDC; 3e6481b, 955 tests; the machine shared with other runs) | 12.1 min | 87.2 CPU-min | 13 | 5603 |
| 8 cores, issue 11 (labs 2 and 3, release; e5dc354, 1005 tests) | 13.5 min | 105.5 CPU-min | 19 | 5501 |
| 2 cores, issue 11 (e5dc354, 1005 tests; beside the next row) | 42.8 min | 84.9 CPU-min | 19 | 5480 |
| 6 cores (`taskset -c 2-7`), whole-library netlists (96d4ea6, 1012 tests; beside the row above) | 16.3 min | 96.1 CPU-min | 19 | 5495 |
| 2 cores, issue 32 (5960fec, 1134 tests; the next row beside it for its first 23 min) | 66.5 min | 131.5 CPU-min | 19 | 5654 |
| 6 cores (`taskset -c 2-7`), issue 32 (5960fec, 1134 tests; beside the row above) | 23.4 min | 136.8 CPU-min | 19 | 5669 |
| 2 cores alone, issue 32 (575aae9, 1134 tests; nothing else running) | 69.3 min | 137.0 CPU-min | 19 | 5654 |
| 8 cores, issue 33 (1c3ca3a, 1304 tests; load average up to 23) | 27.3 min | 169.0 CPU-min | 19 | 5683 |
| 2 cores alone, issue 33 (1c3ca3a, 1304 tests; nothing else running) | 73.9 min | 141.2 CPU-min | 19 | 5660 |
| 8 cores, issue 34 (08344d7, 1438 tests) | 22.0 min | 168.1 CPU-min | 19 | 5699 |
| 2 cores alone, issue 34 (4b05a0b, 1445 tests; nothing else running) | 65.9 min | 130.5 CPU-min | 19 | 5670 |
| 8 cores, issue 35 (c216992, 1503 tests; nothing else running) | 14.7 min | 115.5 CPU-min | 19 | 5698 |
| 2 cores alone, issue 35 (f0d491a, 1503 tests; nothing else running) | 42.8 min | 85.1 CPU-min | 19 | 5670 |
| 8 cores, issue 36 (9a47da5, 1598 tests; two checker runs beside it for about 2 minutes) | 14.1 min | 109.7 CPU-min | 19 | 5698 |
| 2 cores alone, issue 36 (1eb0edb, 1600 tests; nothing else running) | 48.8 min | 97.2 CPU-min | 19 | 5678 |
| 8 cores, issue 37 (9b9107a, 1653 tests; two 12 s checks of mine beside it) | 17.4 min | 135.9 CPU-min | 19 | 5769 |
| 2 cores alone, issue 37 (5bd517a, 1653 tests; nothing else running) | 45.0 min | 89.7 CPU-min | 19 | 5746 |

The last 2-cores-alone row is judged against SPEC.yaml `gates.ci_minutes_max` and, while over
it, is a row of UNMET.md (`onslew.pipeline.unmet.ci_verdicts`; `tests/test_unmet.py` holds the
reading at, inside and past the limit, the later of two rows, a missing and a garbled row:
`test_ci_time_against_the_limit`, `test_ci_time_is_the_last_run_not_the_least_or_greatest`,
`test_ci_time_missing_or_garbled`; and the row: `test_unmet_md_is_right`); a new such row is
added here with its commit each time that run is made.

The first two 2-core rows ran side by side (cores 4-5 and 6-7) so that both met the same
machine. The two 5960fec rows of issue 32 ran on a day when the same work cost
about 1.8 times the CPU: `make` on a clean tree (HEAD a8249d9 with `make spec`) printed 842 s
wall, 90.0 CPU-min for its 4772 ngspice runs, against 453 s and 49.7 CPU-min that `make`
printed for the same 4772 ngspice runs on an 8-core machine with nothing else running (issue
35's report, made on the landed main of its day, a8249d9); the Liberty regenerated
(`test_committed_liberty_reproduced`) alone took 75.7 CPU-min of the 2-core run of 5960fec.
What issue 32 adds (`build/test/cpu_per_test.json` of that run): 129 CPU-s, of which the
combinational pin capacitance at slow and fast 121 s, the logic and gate tests 8 s. **Not met
at issue 32: CI took 69.3 minutes on 2 cores alone (575aae9), over SPEC.yaml
`gates.ci_minutes_max` (60).** On such a day the machine, not the tests, makes most of the
difference (the `make` figures above), and at 60 minutes on 2 cores there is no room left.
UNMET.md could not hold that row at issue 32 (its figures then came from committed verdicts
only); since 4b05a0b it holds the last 2-cores-alone row (above). **Not met at issue 33 either:
73.9 minutes on 2 cores alone** (`.ci/run` on a clean clone of 1c3ca3a, empty HOME, CI=true,
`taskset -c 0,1`). The Liberty regenerated took 78.4 CPU-min of it. What issue 33 adds (the
run's per-file table): the min/max mutants 141 CPU-s, the independent clock-to-output bench 15
CPU-s, the new kitfree tests under 1 CPU-s. The ngspice sessions (one `ngspice -p` per work
item, the circuit altered between runs) cut the CPU by a quarter (the first two rows: 55.4
against 41.6 CPU-min) but were taken out: a run on an altered circuit gave a Liberty figure
that differed in its sixth digit from one run of `make` to the next, even after `reset`. What is
left of issue 19 and stays: tool-run counts and CPU per stage, file and test; one DRC run over a
gallery where there were many (the checker's several submissions, the drc faults, the template
cases); one checker run for every cell and damaged copy; the longest tests first. The Liberty
regenerated at every corner (`tests/test_views_liberty.py`: `test_committed_liberty_reproduced`)
is most of the rest: 48.1 of the 85.1 CPU-min of the 2-cores-alone row of f0d491a (74.6 of
130.5 at 4b05a0b; its table of time per file), its
transients at the 2 ps maximum step that the tables need (`onslew.sim.spice.TSTEP_MAX`; a 10 ps
step, tried at issue 8 and not committed, moved the buffer's transitions too far).
**Met at issue 35: 42.8 minutes on 2 cores alone** (`.ci/run` on a clean clone of f0d491a,
empty HOME, CI=true, `taskset -c 0,1`; 1503 tests, 85.1 CPU-min), so UNMET.md holds no row
for it now. The tests did not get cheaper: the same tool runs cost less CPU that day (`make`
at c216992 took 61.2 CPU-min for its 4772 ngspice runs, 90.0 on issue 32's day; CI on 8
cores took 115.5 CPU-min at c216992 against 168.1 at 08344d7, with 65 more tests). On
a day like those of issues 32 to 34 the same tests took 65.9 to 73.9 minutes, over the 60;
the next 2-cores-alone row decides again. **Met at issue 36: 48.8 minutes on 2 cores alone**
(`.ci/run` on a clean clone of 1eb0edb, as above; 1600 tests, 97.2 CPU-min, 162 kit LVS runs
against 101 at ad72b7e). What issue 36 adds (`build/test/cpu_per_test.json` of that run): 334
CPU-s, nearly all of it the 61 new kit LVS runs (the LVS-only faults of every cell with devices,
their twins inside and just past the tolerance, the four copies of `c-lvs-ports`); the Liberty
regenerated took 50.3 CPU-min of the run. **Met at issue 37: 45.0 minutes on 2 cores alone** (`.ci/run` on a
clean clone of 5bd517a, as above; 1653 tests, 89.7 CPU-min; the Liberty regenerated, `test_committed_liberty_reproduced`, 46.6 CPU-min
of it). What issue 37's tests cost there (`build/test/cpu_per_test.json` of that run):
`tests/test_slowonly.py` 24.8 CPU-s (`test_slow_only_case` and the rest), the `redrawn_resized` cases' LVS and simulation 28.2 (their
checker steps are inside the one checker run, not apart), `test_sim_cdl` at three corners 37.9
(one corner before), the other `sim` faults at three corners 48.0 (one corner before), the arc faults
5.7, the new OpenSTA, lab-set and Liberty cases under 2 together.
