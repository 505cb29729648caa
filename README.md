# Onslew

A standard-cell library and layout labs on the IHP SG13G2 open kit, with a taller row of its own:
site `ons12t`, 0.48 x 5.04 um (12 Metal1 tracks of 0.42 um). Cells are tapless; `ons_tap` ties
the wells. The central cells are `ons_sdff_1` and `ons_sdff_u_1`, the semidynamic flip-flop of
Klass et al. 1999 with conditional and unconditional shutoff (design notes:
[`cells/ons_sdff_1/README.md`](cells/ons_sdff_1/README.md); beside the kit's `sg13g2_dfrbp_1` in
[`lib/REPORT.md`](lib/REPORT.md)).

The cells (each folder `cells/<cell>/` says its sizing and width; `lib/REPORT.md` sets each
beside the kit's nearest cell):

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
the delay cells' picture). The project runs on `ihp-sg13g2` alone: with `PDK` unset or
`PDK=ihp-sg13g2` it finds the kit at `$PDK_ROOT/ihp-sg13g2`; any other `PDK` (e.g.
`make check PDK=nokit ...` or `PDK=nokit python3 -m onslew.pipeline.check ...`) is an error before any
step that says `nokit`, the name given and the remedy, as is a kit that is missing or lacks a
file the steps need. `make` sets `PDK=ihp-sg13g2` itself, so a shell's own `PDK` does not
break it; a plain `pytest` or `python3 -m onslew...` from a shell with another `PDK` stops.

**The spec.** The corners, Liberty limits, gates and targets (`spec/SPEC.yaml`) and the list of
every deliverable of the brief (`spec/BRIEF.yaml`) are the project's own copies of
`../shared/spec/`, copied by `make spec` and never edited by hand; a test fails while a copy
differs from `../shared/spec/` where that folder exists, and a clone without `../shared` beside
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
(`onslew/pipeline/grade.py`; measured for lab 1: 33 s wall, 33 s CPU on one core of this
8-core machine). `make` writes every lab's starter and reference GDS under `build/labs/<lab>/`;
`make lab-pictures LAB=<lab>` redraws a handout's pictures.

**Release 1** ([`RELEASE.md`](RELEASE.md): the cells, corners, views, labs and the figures against
the kit, each with the command that reproduces it; `python3 -m onslew.pipeline.release --write`
writes it from the committed files, and a test fails while it is stale). `make release` tags the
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
| `lib/` | committed views: LEF, Liberty (`typ_1p20V_25C`, `slow_1p08V_125C`, `fast_1p32V_m40C`), Verilog (`onslew.v`, and `onslew_pwr.v` with the supply ports), the whole library's netlists (`onslew.cdl`, `onslew.spice`), the routed block's picture (`block.png`), `REPORT.md`, the figures it renders (`calibration.yaml`, `seqcal.yaml`, `sequential.yaml`, `energy.yaml`) and the benches' input waveform (`driver_waveform.yaml`) |
| `spec/` | `SPEC.yaml` and `BRIEF.yaml`, copies of `../shared/spec/` (`make spec`) |
| `flow/` | the routed block: its netlist (`tdc.py`, hand-netlisted) and our choices for it (`tdc.yaml`), the plain OpenROAD Tcl (`block.tcl`: place, CTS, route; `rcx.tcl`: parasitics of one corner), DEF to GDS (`def2gds.py`), routed Verilog to CDL (`v2cdl.py`) |
| `labs/` | the labs (`labs/README.md`): handout, `lab.yaml`, starter, reference, pytest grader, pictures |
| `tests/` | pytest; `tests/cases/` inputs we wrote (the labs' planted faults as scripts: `tests/cases/labs/<lab>/`), `tests/fixtures/` files from elsewhere |
| `build/` | every output (GDS, run folders, logs); never committed |

**The packages of `onslew/`**, in order: each imports only the packages above it (and the
modules of its own package, without a circle), every import at the top of its file, no module
over 600 lines, no private name (`_x`) used outside its module (`onslew.PACKAGES`,
`onslew.MAX_LINES`; `tests/test_imports.py` reads every import, those inside functions too,
and shows each rule failing on a planted module). Run a module as `python3 -m onslew.<package>.<module>`.

| package | may import | what |
|---|---|---|
| `onslew.pdk` | nothing but `onslew` (ROOT, BUILD) | the kit and our readings of it: `kit` (paths, tools, the kit's environment; `nokit`), `spec` (`spec/SPEC.yaml`, `spec/BRIEF.yaml`, the corner table `CORNERS`), `rules` (`tech/rules.yaml`), `template` (the row template `T`), `liberty` (the Liberty reader, the gate's entry-by-entry comparison `compare` and the one number format `fmt`), `conventions` (the kit Liberty's units, thresholds and table indices; the design limits) |
| `onslew.library` | `pdk` | the cells: `loader` (where the cells are, a cell's `layout.py` loaded), `damage` (planted faults), `cells` (`cell.yaml` read and checked), `netlist` (the hand CDL: pins, devices, the one `.SUBCKT` walk), `build` (every cell's GDS), `functions` (what each cell is to the Liberty) |
| `onslew.layout` | `pdk`, `library` | drawing: `builder` (`CellBuilder`), `columns`, `delaychain` (the delay cells), `sdff` (both SDFFs), `arrays` (cells between taps, the abutment array, galleries), `picture` (PNG with the kit's colours) |
| `onslew.tools` | `pdk`, `library`, `layout` | running the tools: `runs` (run folders, subprocesses, the tally of tool runs, `ToolError`), `drc` and `lvs` (the kit's decks), `extract` (Magic R+C), `xor` (no kit copies) |
| `onslew.sim` | `pdk`, `library`, `layout`, `tools` | ngspice: `spice` (decks, retries, `OPTIONS`), `waves` (PWL text, `wrdata`, crossings), `driver` (the bench input waveform), `comb`, `clkq`, `seq`, `tie` (the functional benches and clock to output), `bykind` (`simulate` by kind; one CLI over the corners) |
| `onslew.char` | `pdk`, `library`, `layout`, `tools`, `sim` | characterisation: `pool` (the process pool), `seqbench`, `seqjudge`, `seqclkq`, `seqcons`, `seq` (the registers, in the sections of the old `seqchar`), `comb` (the combinational and tie cells; every cell's work items) |
| `onslew.views` | `pdk`, `library`, `layout`, `tools`, `sim`, `char` | what is written from it: `libwriter` (the one Liberty writer; `python3 -m onslew.views.libwriter` characterises and writes), `lef`, `verilog`, `sta` (OpenSTA) |
| `onslew.reports` | `pdk`, `library`, `layout`, `tools`, `sim`, `char`, `views` | `lib/REPORT.md` and the figures it renders: `dlyreport`, `seqreport`, `energy`, `seqcal`, `seqcmp`, `pairs`, `calreport`, `calibrate` (the simulations, out of the report), `rowreport`, `report` |
| `onslew.pipeline` | `pdk`, `library`, `layout`, `tools`, `sim`, `char`, `views`, `reports` | what is run: `check` (the checker), `lab` and `grade` (the lab grader), `tdc`, `blocksta`, `blocksim`, `blockpic` and `block` (the routed block: its design, timing, simulations, picture, the flow), `seqbench` (one register characterised alone), `bench`, `make` (`make`), `unmet` (the one owner of `UNMET.md`) |

## What `make` does (about 5 minutes on 8 cores: 86 steps; measured 294 s wall, 30.4 CPU-min)

The library is every folder `cells/<cell>/` that holds a `cell.yaml` (`onslew/library/cells.py`); nothing
in `onslew/`, `flow/` or `tests/` names a cell, so adding a cell is adding a folder. Every step
runs for every cell, by its kind (`combinational`, `sequential`, `physical`). One line per step,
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
     between two combinational cells inside the taps, as the checker does);
   - for every combinational and sequential cell: Magic R+C extraction between taps, then
     ngspice on it against the hand-written Verilog model at every corner (`onslew/sim/bykind.py`:
     `onslew.sim.comb` for combinational cells, `onslew.sim.seq` for sequential ones).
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
   supply ports, for netlists written with their power pins; `onslew/views/netlists.py`);
   `lib/REPORT.md` (every combinational cell with a
   `compare_with` beside that kit cell, the calibrated pair with its calibration from
   `lib/calibration.yaml`, the row cells' summary at typ and slow (area, delay, transition,
   input capacitance, leakage, and where the taller row buys speed or costs area), then the
   sequential cells from `lib/sequential.yaml`, the delay cells beside the kit's dlygate cells
   with delay per um^2 against the goal, `onslew/reports/dlyreport.py`); `lib/delay_cells.png` (delay
   against load of our delay cells and the kit's at typ, from the Liberty files);
   `lib/onslew.lef` (every cell; CLASS from
   `lef_class` for physical cells; the LEF writer refuses a cell whose VDD or VSS rail is not
   one shape across it). Views list the cells combinational, tap, fillers, sequential, then
   tie. These are committed: `git diff lib/` after `make` shows what changed. OpenSTA
   reads every Liberty file (`onslew/views/sta.py`).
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
   violations, every cell placed (measured: 322 instances, 5 clock-tree buffers, core 60.48 um,
   about 12 s). The merged GDS through kit DRC and kit LVS (against a CDL made from the routed
   Verilog and the cells' hand CDL). OpenRCX at each corner with the rules SPEC.yaml pairs
   with it (`flow/rcx.tcl`) and OpenSTA per corner: setup at slow and typ, hold at fast and
   typ, no violation (worst slacks printed; measured setup 4.76 ns at slow, hold 7.88 ns at
   fast). A corner whose timing decides nothing fails as undecided: a worst slack that is `INF`
   (no path timed), missing or not a number; OpenSTA's `check_setup` naming an unclocked
   register, an unconstrained endpoint, a port without its input or output delay or a loop
   (the supply ports VDD and VSS aside: bidirectional, named as the Liberty's pg_pins, no
   timing pin on their nets); any warning or error OpenSTA printed; a section of the report
   missing. What OpenSTA held of the SDC (its `write_sdc`: every value, and no command the SDC
   from SPEC.yaml does not give, such as a false path or a disabled arc), and which Liberty,
   SPEF and RC rules each corner read, equal SPEC.yaml. It works: Icarus on the routed netlist with OpenSTA's SDF
   at typ gives, for START-to-CLK delays between every pair of taps' arrivals (the first five,
   then every third), the code the same timing predicts (within one tap; measured: equal); and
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

Not in `make` (they simulate for minutes and rewrite committed figures): `make calibrate`
(our benches on the kit's cells: `sg13g2_inv_1` into `lib/calibration.yaml`, the register bench
on `sg13g2_dfrbp_1` into `lib/seqcal.yaml` (`python3 -m onslew.reports.seqcal` alone), each on the
kit cell's schematic and on its layout extracted by our flow, then `lib/REPORT.md`),
`make seqcmp`, and
`make bench` (characterises the whole library at every corner into `build/bench/lib` and prints
the simulations per cell and corner and the wall time; target: under 10 minutes on 8 cores).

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
  corners from SPEC.yaml: typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C, fast = mos_ff
  1.32 V -40 C (RC corners nom, max, min). A run that stops with "Timestep too small" (decided
  by ngspice's step history alone) is run again with its stop time moved 37 ps later, at most
  four times. The runs of the register benches that are only judged pass or fail (the
  bisections of setup, hold, min_pulse_width and the clock's max_transition) use a 10 ps
  maximum step: half the CPU, the same decisions (`onslew/char/seqbench.py`, JUDGE_TSTEP_MAX).
- **Characterisation bench**: every input is the output of a driver stage
  (`tech/bench_driver.cdl`, one inverter under a step), normalised and time-scaled so that its
  20-80 % time is the table transition (`lib/driver_waveform.yaml`, per corner and edge). A
  linear ramp read the kit's own inverter 8-23 % off the kit's Liberty at slow inputs; the driver
  waveform reproduces it (`lib/REPORT.md`, "Same bench"). Delay 50 % to 50 %, transition 20-80 %,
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
- **DRC** runs the kit deck on one thread (`--density_thr=1`): on the routed block the
  maximal deck crashed (signal 11) at 2 and 8 threads, never at 1, and took the same time. Layouts up to 2 MB (cells between
  taps, the abutment array, the routed test block) run in KLayout's flat mode (`--run_mode=flat`):
  the same rules, 12 s instead of 19 s on a cell between taps, 11 s instead of 17 s on the block.
- **Block LVS** runs on a copy of the block GDS whose cell-level text labels are removed (the
  top-level pin labels stay): the kit's flat LVS otherwise turns every labelled cell pin into a
  top port. Devices and wires are unchanged. Swapped top labels, a clock-tree buffer's input
  cut and a register's clock pin wired to START each fail it (`tests/test_block.py`). CTS's
  dummy load leaves its output open: the CDL gives that pin a net of its own (`flow/v2cdl.py`).

## Tests

`make test` runs pytest on `nproc` workers (at most 8), each in its own `build/test/<worker>`,
over `tests/` and `labs/` (the labs' graders grade their references); the longest files come
first (the Liberty regenerated, the per-cell sign-off, the block), and a table of wall and CPU
time per test file ends the run (CPU: user + sys of the worker and of the tools it waited for;
per test in `build/test/cpu_per_test.json`). Cases that read one shared run are one xdist group
(`--dist loadgroup`): the checker run over every cell and damaged copy, the gallery DRC of the
drc faults, the labs' graded faults.
Tests parametrize over the library (`onslew.library.cells`), never over typed cell names;
`tests/test_library.py` scans `onslew/`, `flow/` and `tests/` for any cell folder's name and
fails if it finds one (and shows on a planted file that the scan does fail).
Tests that need no kit (schemas, parsers, the bisection and judging logic, the import graph:
marked `kitfree`: 687 of 1438 by `pytest --collect-only -q -m kitfree` at issue 34, 08344d7) run without it: `pytest -m kitfree` passes with `PDK_ROOT`
naming an empty folder (`tests/test_nokit.py` runs them so); the kit fixture fails every other
test there, saying `nokit`.

- `tests/test_imports.py`: the packages of `onslew/` (above): every import, those inside
  functions too, read from the source; no arrow against `onslew.PACKAGES`, no circle, every
  import at the top, no private name of another module, no module over 600 lines, and this
  README's table in the same order. Each rule is shown failing on a planted module in a copy of
  the tree (an arrow from `pdk` to `pipeline`, two modules importing each other, `cells`
  importing a module that imports it, an import in a function, a private name imported and
  read, 601 lines, a module outside the packages). About 3 s of CPU, no kit.
- `tests/test_cells.py`, for every cell: its sources fit its kind, kit DRC (tap alone, others
  between taps: one run over a gallery of them, a row each, every marker attributed to its
  row, with a planted row that must and does fail), kit LVS, extraction and simulation at every
  corner, the hand CDL simulated
  against the model, and `python3 -m onslew.pipeline.check` on a copy of its GDS (every step PASS, the
  file only read). Then every fault its `cell.yaml` plants (`damage:`, functions of
  `onslew/library/damage.py`: a Metal1 spacing cut, the poly contact under a pin removed, two labels
  swapped, a marked contact removed, a marked wire cut, a gap in a rail, a device given
  another's W/L in a CDL copy, a LEF pin moved one site off its shape in a copy of
  `lib/onslew.lef`, a delay table halved in a copy of the typ Liberty) fails each step of its
  `caught_by`: DRC markers, no LVS match, the kind's simulation failing at typ (on the damaged
  extraction, or on the damaged CDL), the checker exiting 1 with that step FAIL, the LEF writer
  refusing the cell, the independent LEF-against-GDS check (`tests/lefcheck.py`) naming the
  pin, the independent arc bench (`tests/arcbench.py`) off the damaged table. An entry that
  stands for a fault of the brief says so (`brief: ci_spacing_cut` ...). The row cells'
  faults: `ons_buf_8` with either stage's poly contact removed (LVS, simulation), `ons_tie`
  with HI and LO swapped (LVS, the DC test), `ons_fill_2` with a VDD rail gap one
  grid step under M1.b (DRC, the checker) and a VSS rail gap of exactly M1.b, DRC-clean (the
  LEF writer), `ons_inv_4` with one finger's source contacts removed (LVS: two NMOS where the
  CDL has one). The delay cells' (`ons_dly4_1`): an inner stage's wire cut (LVS, simulation),
  a long-L device redrawn at the minimum length (`gate_at_min_length`: LVS sees L differ, and
  the delay check), a stage bypassed by a Metal1 bridge (`bridge`: LVS and the delay check: the
  damaged extraction on the independent arc bench no longer matches the Liberty). The undamaged twin of each fault is the same step on the cell itself in
  the same module, and passes: the fault, not the bench, is what fails.
- `tests/test_tie.py`: tie cells have no gate on a supply (a CDL copy with one is caught), the
  DC gate passes 0.99 and fails 1.01 x its tolerance on each side of each rail, the bench's load
  is real (twice the current, twice the drop; 1.5 x the current that reaches the tolerance
  fails), a model with the constants swapped fails, and the hand CDL passes at every corner.
- `tests/test_delaycells.py`: the delay cells' acceptance: each extracted cell at typ and slow,
  re-simulated by the independent arc bench (`tests/arcbench.py`) at a table corner, the centre
  and an off-grid point, matches the committed Liberty within 5 % or 2 ps; copies with one entry
  1.01 x the tolerance off either way, with rise and fall swapped or a delay doubled or halved
  fail. REPORT.md's delay-cell tables hold the Liberty figures; the delay-per-um^2 goal's
  gate is checked at 0.99 and 1.01 x the kit's best;
  `lib/delay_cells.png` is what `onslew.reports.dlyreport` draws now, from the Liberty's curves.
- `tests/test_balance.py`: the clock-tree buffer's rise and fall (delay and transition) at the
  typ table centre within its `balance`, with cases 1 % past the gate on each side.
- `tests/test_rowcells.py`: REPORT.md's row-cells tables hold the Liberty figures (ours and the
  kit's, read by the test's own code); a figure altered by 2 % either way is caught.
- `tests/test_damage.py`: each fault of `onslew/library/damage.py` on a small cell drawn in the test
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
  caught), and `lib/REPORT.md` holds it; SPEC's ratio on planted documents whose edge-by-edge,
  least-over-least and worst-over-worst ratios differ, in both orders (only worst over worst
  passes); one corner of `clk_to_out_corners` 0.1 % past the limit and the other 0.1 % inside,
  each in turn, on each edge; a missing corner or edge, another load or kit cell are errors;
  the committed verdicts equal max over max read from the file (no kit, about 1 s).
- `tests/test_seqcmp_independent.py`: `lib/sequential.yaml`'s four figures per cell and corner
  of `clk_to_out_corners` and `seqcmp.clk_to_out`'s ratio and edges against a clock-to-output
  bench of its own (linear ramps, two instances per deck; no code of `onslew.sim` or
  `onslew.char`), ours and the kit's flip-flop each extracted, within SPEC.yaml
  `gates.arc_resim_vs_table`; copies with a figure x2 or x0.5, either cell's edges swapped, and
  the ratio made min over min fail (the edge-by-edge ratio differs from SPEC's only by the
  kit's edge spread, 2.9 % at slow, within the 5 %: the kitfree tests above hold that
  pairing). About 21 CPU-s.
- `tests/test_minmax_sites.py`: every `min()` and `max()` of `onslew/` outside
  `onslew/layout/` is listed in `tests/cases/minmax_sites.yaml`, either with the kitfree tests
  that hold it or with the reason no worst, least or greatest value judged, reported or written
  comes of it (a bench's schedule, a clamp, a worker count); each held one is swapped (min for
  max) in a copy of the repository (`tests/minmax.py`) and its tests must fail there, and pass
  on the unmutated copy; planted lists (a call left out, one gone, an entry with both or
  neither of tests and a reason) fail the listing check, and a site swapped under tests that
  never reach it passes. `python3 tests/minmax.py SITE TEST...` runs one site.
- `tests/test_drc.py`: the abutment array is DRC clean and holds what its docstring says; a
  cell left out, a row not mirrored, or a long tapless run is caught.
- `tests/test_views_liberty.py`: every Liberty file regenerated and compared with the committed
  one, entry by entry (SPEC.yaml `committed_liberty_vs_regenerated`, `onslew.pdk.liberty.compare`:
  every attribute of every group, the header and templates too; text such as `function`,
  `direction`, `timing_sense`, `timing_type`, `related_pin`, `when`, `clock`, the `ff` group
  and template names equal; numbers within 1 % of the regenerated one; times alone, delay,
  transition and constraint tables, transition indices, `max_transition`, within 1 % or 0.5 ps,
  in the library's `time_unit`; timing, internal_power and leakage_power groups matched by
  related_pin, timing_type and when, and also compared by position; the whole library at every
  corner, the longest test); the case `../shared/cases/c-libgate/` on the regenerated typ file
  (each of its edits of a fresh copy of the committed file fails, naming cell, pin and
  attribute; the unedited copy passes; read there on every run); a combinational arc
  re-simulated off the table grid.
- `tests/test_libgate.py`: the gate itself on small libraries written in the test (no kit,
  about 1 s): each kind of text edit fails naming cell, pin and attribute; each kind of number
  (a time where 1 % is the larger limit, one where 0.5 ps is, a constraint, max_transition, a
  capacitance and its range, an energy, a leakage, an area, a load index, a transition index)
  passes 0.99 x and fails 1.01 x its limit on either side; a capacitance 0.0004 pF off fails;
  the floor follows `time_unit`; one pin off among several fails alone; an entry in one file
  only fails either way; setup and hold relabelled with equal tables fail on timing_type;
  truncated, empty, garbled or missing files, a library of no cell and a missing case are
  errors; the case's editor (`tests/libedit.py`) changes only what an edit names and refuses
  what the file does not hold.
- `tests/test_liberty_logic.py`: each cell's Liberty logic against its hand-written Verilog model
  and its simulated behaviour, every corner's file: pins and directions are the model's ports;
  a combinational or tie cell's `function` (read by the test's own evaluator) equals the
  model's truth table in Icarus on every vector, each arc's `timing_sense` is the table's
  unateness in its pin and arcs exist exactly for the inputs the output depends on; a
  register's `ff` (`clocked_on`, `next_state`) and output `function`, run as a register by the
  test, equal the model on a walk that flips every input from every state, and `clock`, the
  edge arcs (`rising_edge`, `non_unate` where the output both rises and falls) and setup/hold
  (`_rising`) follow the model's own active edge; each combinational cell's extraction at typ,
  one DC operating point with every input vector, gives the model's table. Planted copies of the
  typ Liberty fail for every cell (a function complemented, a sense flipped, an input made an
  output, a tie constant flipped, next_state or clocked_on complemented, the clock arc or setup
  or hold on the other edge, `clock` off the clock pin), naming cell and pin.
- `tests/test_liberty_independent.py`: every other Liberty entry type against benches of its
  own (no code shared with the characteriser; inputs built from `lib/driver_waveform.yaml`):
  input capacitance and ranges, leakage per state, internal power, area; the registers'
  clk->Q_N off the grid, setup and hold by direct transients just inside and outside the
  tabulated value (both at every corner: the D-to-output verdicts read setup at each), min_pulse_width, the CLK max_transition, CLK and D capacitance, CLK passive
  power. Every check fails on copies off by a factor of 2, 1 % past its tolerance either way,
  with rise and fall, setup and hold, or a range's min and max swapped.
- `tests/test_seqchar.py`: the register characteriser's own parts (bisection, pass/fail
  criteria, the Liberty text) and one short real run against `onslew.sim.clkq`.
- `tests/test_seqverilog.py`: `lib/onslew.v`'s register timing equals the typ Liberty; in
  Icarus a D change just inside the setup or hold window, or a too-short CLK pulse, makes Q_N
  x and one just outside does not; damaged models fail.
- `tests/test_sta.py`, `tests/test_spec.py`: OpenSTA reads every Liberty file quietly; on two
  registers with an inverter between them it reports the tabulated setup and hold (damaged
  copies: x2, setup/hold swapped, rise/fall swapped); the corner table, Liberty thresholds and
  limits, and the SDC, derate, limits and RC rules OpenSTA really used equal SPEC.yaml.
- `tests/test_block.py`: the block signed off (every step PASS, every cell of the library
  placed, slacks, the parasitics of each corner differing max > nom > min) and a planted fault
  for each check: a clock-tree buffer's input Via1s removed (LVS), a register's clock pin on
  START (LVS through the CDL, and the gate-level simulation), swapped port labels (LVS), the
  SDC's clock uncertainty changed and run through OpenSTA (the spec test names it), every other
  SDC value and limit 1 % off either way and two corners' RC rules swapped (the spec test), a
  false path to one register and a disabled clock-tree arc (the spec test names the command);
  the case `c-sta-undecided` (`../shared/cases/`): its OpenSTA log (both slacks `INF`) read as
  each corner's, and its SDC (no clock) run through OpenSTA at every corner: FAIL at each; one
  corner at a time left partly untimed (a leaf clock buffer disabled: 4 registers unclocked;
  START's input delay or T3's output delay taken out) fails that corner while the others pass;
  kitfree, 23 planted logs of one corner (a slack `INF`, `-INF`, garbled, missing or twice; a
  section missing; an unread line; each kind of `check_setup` finding; VDD not a supply port;
  a warning, an error or "No paths found" elsewhere) fail that corner alone, at each corner; a
  tap the latch-up rule needs replaced by a filler of its width (DRC: LU.a; the tap is the one
  whose removal leaves a cell farthest, more than 20 um, from the other taps of its NWell),
  the SDF's cell delays 1.5 x (the gate-level code leaves the prediction: the annotation is in
  effect), gate-level codes one tap off (the transistor-level slice disagrees), a LEF pin off
  its site (the router reports violations); PnR twice gives the same DEF. The cases reading
  the one block run share a worker (xdist group). Measured: 128 tests, 463 s wall, 342 s CPU in
  the 8-core `.ci/run` of 08344d7 (its per-file table; the file's wall there is summed over
  its tests, which wait on the one block run).
- `tests/test_seqreport.py`: `lib/energy.yaml` (`make energy`: a transient of each extracted
  SDFF at 500 MHz, `onslew/reports/energy.py`, no code shared with the Liberty's figures) is what the
  bench gives now; the energy per cycle that `lib/REPORT.md` derives from our Liberty is held
  against it (within 5 %, or a row of UNMET.md), with planted copies off by 2, by 1/2, 1.01 x
  the tolerance either way, and toggling and held swapped. D to output on a register written
  in the test, inverted and plain, with unequal figures in both orders: each D edge takes the
  clk->out of the output edge it makes, and the worse is the greater; one corner of
  `d_to_out_corners` 0.1 % past `d_to_out_ratio_max` fails alone, each in turn; hold 0.1 %
  either side of `hold_ns_max`.
- `tests/test_wave.py`, `tests/test_calibration.py`, `tests/test_seqcal.py`: the input
  waveform is what the driver gives and has the stated crossings; the calibrations reproduce.
- `tests/test_labs.py`: every lab's `lab.yaml` and handout (the criteria table verbatim, every
  picture there), the starter is the reference's frame and pins only, the reference graded with
  full marks, every planted fault failing its own criterion with a message that names the
  problem, limits checked 1 % either side, bad submissions exiting 2 and a wrong kit 3 (through
  `onslew.pipeline.grade`, the pytest grader and `make`), two gradings of files of the same name at once
  in a copy of the checkout giving the serial verdicts and writing nothing into its source tree.
  A missing program is exit 3, never a FAIL (the case `c-tool-exit`): each lab's reference
  graded with one program of its `needed_tools` taken off PATH (`tests/pathwithout.py`), each
  in turn, exits 3 naming it with no points, PASS or FAIL line and no run folder, through
  `onslew.pipeline.grade` (lab 1 also through its pytest grader and `make grade`, `Error 3`; 22
  cases, 44 CPU-s); the programs of every tool run of the reference and faults' grading
  (counted apart, and still added to CI's tally) are exactly `needed_tools`; a program gone
  after the look (`grade_cells`, `labset.grade_sets`, each criterion's handler called
  directly) raises NoKit, never a verdict. Each handout names its lab's programs.
  The planted faults of release 1: lab 1's seven; lab 2's a stage bypassed, a long-L device at
  minimum length, input and output swapped (LVS) and a spacing cut (DRC); lab 3's a rail 10 nm
  narrower, the NWell 50 nm off and a pin bar 0.1 um off its site centre (the template), and a
  tap without its NWell tie (the array's LU.a); each lab graded on a worker of its own. The
  delay lab's handout holds lib/REPORT.md's delay-cell table as it is now.
- `tests/test_check.py`: the checker CLI: bad inputs exit 2 before any step with a plain
  message; clashing cell names and another database unit still pass; a supply short in a filler
  fails LVS; each program of the checker's `needed_tools` taken off PATH in turn exits 3 naming
  it, with no verdict line and no run folder (5 cases, about 9 CPU-s), and one gone after the
  look (DRC, LVS, EXTRACT, FUNC with the steps before stood in for; CLK2Q) raises NoKit, never
  a FAIL; the passing inverter run and the failing filler run count their tool runs apart, and
  their programs are exactly `needed_tools` of the cell.
- `tests/test_netlists.py`: `lib/onslew.cdl`, `lib/onslew.spice` and `lib/onslew_pwr.v`
  (`onslew/views/netlists.py`, written by `make`) are what the sources give now; a copy with a
  device line dropped, an X line made an M line again, or a model's supply port dropped is
  caught; the SPICE runs in ngspice (an inverter of it), the power-pin models compile in Icarus
  with a netlist that connects the supplies (the plain ones do not).
- `tests/test_release.py`: RELEASE.md is current; `make release` refuses, naming every row of
  UNMET.md; in a repository of its own with no row it tags v1.0, and refuses an existing tag, a
  dirty tree, a row and a wrong UNMET.md. Every clock-to-output ratio in RELEASE.md is the
  ratio of the two figures printed beside it (within their rounding), also on planted documents
  with unequal edges in both orders.
- `tests/test_unmet.py`: `UNMET.md` against `onslew/pipeline/unmet.py`: exactly the missed figures with
  their measured values and exactly the unbuilt items of the brief; a dropped row, a stale
  value, a row for a met figure or a built item, a row for nothing, and planted fakes (an empty
  `labs/<id>/`, a grader CI does not collect, a `brief:` tag on no running fault) each fail.
- `tests/test_specfiles.py`: `spec/` equals `../shared/spec/` where it exists; the brief reader
  refuses planted bad copies. `tests/test_nokit.py`: a wrong `PDK`, a missing or incomplete kit
  fail saying `nokit`, through pytest, `onslew.pipeline.check` and `make check`.
- Also: a LEF pin moved off its shape, a Liberty delay halved, a kit cell renamed and flipped
  (XOR), the routed block's damage (below), a damaged
  model or netlist in the combinational simulation, bad inputs to the checker.

CI (`.ci/run`) prints both tables of `UNMET.md` with their counts and, per stage, wall time,
CPU time (user + sys of everything it ran) and the counts of tool runs (ngspice, kit DRC, kit
LVS, Magic, OpenROAD, OpenSTA, Icarus).

**What CI costs** (clean clones, empty HOME, this machine; CPU times here vary from day to day
and with what else runs, the counts do not):

| | wall | CPU | kit DRC runs | ngspice runs |
|---|---|---|---|---|
| 2 cores (`taskset -c 0,1`), before issue 19 (34fd282, 842 tests) | 28.9 min | 55.4 CPU-min | not counted | not counted |
| 2 cores, issue 19 with ngspice sessions (bbca083, 894 tests; sessions since taken out) | 20.9 min | 41.6 CPU-min | 9 | 1222 processes, 4072 runs on a loaded circuit |
| 2 cores, now (lab 1 included, 914 tests; 2e02ad1, a run hours after the ones above) | 42.3 min | 84.2 CPU-min | 13 | 5584 |
| 8 cores, before issue 19 (024ab7e, 890 tests; counts from a run of the same tests) | 7.2 min | 54.3 CPU-min | 28 | 5275 |
| 8 cores, issue 18 (packages; 62dac6c, 925 tests; the machine shared with other runs) | 11.1 min | 83.4 CPU-min | 16 | 5603 |
| 8 cores, issue 9 (the routed TDC; 955 tests) | 12.1 min | 87.2 CPU-min | 13 | 5603 |
| 8 cores, issue 11 (labs 2 and 3, release; 1005 tests) | 13.5 min | 105.5 CPU-min | 19 | 5501 |
| 2 cores, issue 11 (e5dc354, 1005 tests; beside the next row) | 42.8 min | 84.9 CPU-min | 19 | 5480 |
| 6 cores (`taskset -c 2-7`), whole-library netlists (96d4ea6, 1012 tests; beside the row above) | 16.3 min | 96.1 CPU-min | 19 | 5495 |
| 2 cores, issue 32 (5960fec, 1134 tests; the next row beside it for its first 23 min) | 66.5 min | 131.5 CPU-min | 19 | 5654 |
| 6 cores (`taskset -c 2-7`), issue 32 (5960fec, 1134 tests; beside the row above) | 23.4 min | 136.8 CPU-min | 19 | 5669 |
| 2 cores alone, issue 32 (575aae9, 1134 tests; nothing else running) | 69.3 min | 137.0 CPU-min | 19 | 5654 |
| 8 cores, issue 33 (1c3ca3a, 1304 tests; load average up to 23) | 27.3 min | 169.0 CPU-min | 19 | 5683 |
| 2 cores alone, issue 33 (1c3ca3a, 1304 tests; nothing else running) | 73.9 min | 141.2 CPU-min | 19 | 5660 |
| 8 cores, issue 34 (08344d7, 1438 tests) | 22.0 min | 168.1 CPU-min | 19 | 5699 |
| 2 cores alone, issue 34 (4b05a0b, 1445 tests; nothing else running) | 65.9 min | 130.5 CPU-min | 19 | 5670 |

The last 2-cores-alone row is judged against SPEC.yaml `gates.ci_minutes_max` and, while over
it, is a row of UNMET.md (`onslew.pipeline.unmet.ci_verdicts`); a new such row is added here
with its commit each time that run is made.

The first two 2-core rows ran side by side (cores 4-5 and 6-7) so that both met the same
machine. The two rows of issue 32 ran on a day when the same work cost
about 1.8 times the CPU: `make` on a clean tree (HEAD a8249d9 with `make spec`) printed 842 s
wall, 90.0 CPU-min for its 4772 ngspice runs, against 453 s and 49.7 CPU-min for the same runs
reported in issue 35; the Liberty regenerated (`test_committed_liberty_reproduced`) alone took
75.7 CPU-min of the 2-core run. What issue 32 adds (`build/test/cpu_per_test.json` of that run):
129 CPU-s, of which the combinational pin capacitance at slow and fast 121 s, the logic and
gate tests 8 s. **Not met on that day: CI took 69.3 minutes on 2 cores
alone, over SPEC.yaml `gates.ci_minutes_max` (60).** The same day `make bench-grade` (lab 1's
reference graded on one core, code issue 32 did not touch) took 77.5 s against the 33 s
written above, so the machine, not the tests, made most of the difference; at 60 minutes on 2
cores there is no room left on such a day. UNMET.md cannot hold this row yet (its figures come
from committed verdicts, and CI's time is none). **Not met at issue 33 either: 73.9 minutes on 2 cores alone**
(`.ci/run` on a clean clone of 1c3ca3a, empty HOME, CI=true, `taskset -c 0,1`). The Liberty
regenerated took 78.4 CPU-min of it, and `make bench-grade` took 50.4 s the same evening. What
issue 33 adds (the run's per-file table): the min/max mutants 141 CPU-s, the independent
clock-to-output bench 15 CPU-s, the new kitfree tests under 1 CPU-s. The ngspice sessions (one `ngspice -p` per work item, the circuit altered between runs)
cut the CPU by a quarter but were taken out: a run on an altered circuit gave a Liberty figure
that differed in its sixth digit from one run of `make` to the next, even after `reset`. What is
left of issue 19 and stays: tool-run counts and CPU per stage, file and test; one DRC run over a
gallery where there were many (the checker's several submissions, the drc faults, the template
cases); one checker run for every cell and damaged copy; the longest tests first. The Liberty
regenerated at every corner (`tests/test_views_liberty.py`) is most of the rest: about 5000
transients at the 2 ps maximum step that the tables need (10 ps moved the buffer's slew by up to
9.5 %).
