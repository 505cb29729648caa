# Labs

Release 1 holds three: lab 1, the SDFF (`sdff/`); lab 2, the delay cells (`delay/`: three cells,
each submitted alone, graded on their extracted delay against the project's Liberty); lab 3, the
row template (`template/`: the eight row cells in one submission, graded each and as a set: the
template, the abutment array, a small routed block).

One folder a lab: `labs/<lab>/`, holding what the table below lists. A lab is built (and
leaves `UNMET.md`'s "Not built yet") when its folder holds a non-empty `HANDOUT.md` and a
`lab.yaml` whose `starter`, `reference` and `grader` are non-empty files in the folder, and the
grader is a pytest file (`test_*.py`) under pytest.ini's testpaths, so that CI runs it
(`onslew/pipeline/unmet.py`, `lab_status`, decides it; the pictures count for the release's
handouts piece, `handouts_built`):

| file | what |
|---|---|
| `HANDOUT.md` | the goal, the circuit (labs 1 and 2 with a schematic picture; lab 3 a table of its cells and a picture of the template), the rules of the row, what is graded and how (the criteria table of `lab.yaml`, verbatim: `onslew.pipeline.lab.criteria_table`), how to run the grader, pictures of the reference layout (lab 1 also of its waveforms, lab 2 of delay against load) |
| `lab.yaml` | what the grader reads (below) |
| `starter/layout.py` | the frame of the cell (outline, rails, wells, pin bars) and an empty middle: `build()`, or `build(cell)` in a lab of several cells; `make` writes `build/labs/<lab>/starter.gds` (`starter_<cell>.gds`) |
| `reference/layout.py` | the library's own cell (`build()` / `build(cell)`); `make` writes `build/labs/<lab>/reference.gds` (`reference_<cell>.gds`) |
| `test_lab_<lab>.py` | the pytest grader, one test per criterion (`test_criterion`, parametrized by `labs/conftest.py`; the file has a name of its own: pytest collects every lab's): `pytest labs/<lab> --gds=FILE` or `make grade LAB=<lab> GDS=FILE`; without `--gds` it grades the lab's reference (each cell's in lab 2, the one set in lab 3; CI collects `labs/`: full marks) |
| `pictures.py`, `pictures/` | the handout's pictures and the script that makes them (`make lab-pictures LAB=<lab>`) |

The planted faults live in `tests/cases/labs/<lab>/`, one script each that writes a faulty
layout: most a damaged copy of the reference made with the project's damage functions
(`onslew/library/damage.py`; the three of lab 1 made otherwise: `tests/cases/labs/sdff/README.md`).
No GDS is committed.
`tests/test_labs.py` grades them all, in one run per lab, and checks that each fails its own
criterion with its message (`test_fault_fails_its_criterion`).

## `lab.yaml`

```yaml
cell: ons_sdff_1                 # the library cell the student draws (or cells: [a, b, c]:
                                  # each submission is one of them, its top cell says which; or
                                  # top: <name> with cells: a set, all in one submission whose one
                                  # top cell <name> places them all: onslew/pipeline/labset.py)
starter: starter/layout.py
reference: reference/layout.py
grader: test_lab_sdff.py
criteria:                         # in grading order; points add up to the total
  - {id: pins, kind: pins, points: 10, what: "..."}
  - {id: drc, kind: drc, points: 20, what: "..."}
  - {id: lvs, kind: lvs, points: 20, w_rel: 0.25, l_rel: 0.01, what: "..."}
  - {id: func_typ, kind: func, corner: typ_1p20V_25C, points: 15, what: "..."}
  - {id: setup, kind: setup, corner: typ_1p20V_25C, d_index: 0, clk_index: 0, max_ps: 50, points: 10, what: "..."}
faults:                           # planted faults: the criterion each must fail, the words its message must hold
  - {script: tests/cases/labs/sdff/shutoff_contact.py, criterion: lvs, says: "...", brief: sdff_shutoff_contact}
    # in a lab of several cells, `cell:` names the one the script damages (its reference)
```

Kinds (onslew/pipeline/grade.py): `pins` (labels on Metal1.text over their Metal1; the later criteria
need them), `drc` (kit DRC between two taps, markers with rule and cell coordinates, circled in a
picture), `lvs` (KLayout's netlist comparer on the kit LVS's extraction against the reference
CDL: topology with sizes set aside, then W and L within `w_rel` and `l_rel` of the matching
reference device), `func` (the kind's bench on the Magic R+C extraction at `corner`; a waveform
picture on failure), `setup` and `hold` (onslew.char.seqcons's bisection on the extraction, both D
edges, at the constraint tables' `d_index` / `clk_index` transitions: at most `max_ps`), `delay`
(the characterisation's own point bench, onslew.char.comb.run_point, on the extraction at each
of `corners` and each table point of `at` ([index_1, index_2] pairs): cell_rise and cell_fall
within the SPEC.yaml gate `tolerance` names, `rel` or `abs_ns`, of the committed Liberty); and for
a set (`top`): `template` (every cell against the row template, onslew/layout/rowcheck.py),
`array` (the abutment array of the set's cells through the kit's DRC), `block` (a small block of
the set's cells routed by the block's flow on a LEF of them, then DRC and LVS); a set's `pins`,
`drc` and `lvs` grade each cell and pass when every cell does. Corners are SPEC.yaml's. A fault's `brief: <id>` names the item of `spec/BRIEF.yaml` it builds.

Exit status of every grader: 0 every criterion passes, 1 one fails, 2 a bad submission (not one
top cell named as the lab asks, no outline, not a GDS), 3 a missing kit or tool (`nokit`);
`make grade` exits 2 on any of 1, 2 and 3 and names the grader's status (`Error N`).
Programs: each kind runs its own (`onslew.pipeline.lab.PROGRAMS`): `drc`, `lvs` and `array` run
`klayout` (the kit's DRC and LVS scripts start it), `func` runs `magic` (the extraction),
`ngspice`, `iverilog` and `vvp` (the cell's Verilog model), `setup`, `hold` and `delay` run
`magic` and `ngspice`, `block` runs `openroad` and `klayout`; `pins` and `template` run none. A
lab needs the union over its criteria (`onslew.pipeline.lab.needed_tools`: lab 1 and lab 2
`iverilog`, `klayout`, `magic`, `ngspice`, `vvp`; lab 3 `klayout`, `openroad`), and every way of
grading (`python3 -m onslew.pipeline.grade`, `pytest labs/<lab>`, `make grade`) looks for each on
PATH before anything is graded: a missing one is exit 3 naming it (``nokit: the program `magic`
is not on PATH``; `make` shows `Error 3`), never points or a FAIL. One that vanishes during a run
is exit 3 too: the grading raises NoKit, never a verdict, and `onslew.pipeline.grade.main` and
`labs/conftest.py` turn NoKit into exit 3. A program that is there but fails is the criterion's
FAIL ("did not run"). The handout of each lab names its programs.

What `tests/test_labs.py` holds of this: each lab's reference graded with each program of its
`needed_tools` off PATH exits 3 naming it (`make grade`: `Error 3`), with no line of points,
PASS or FAIL and no run folder, through `python3 -m onslew.pipeline.grade`, and for lab 1 also
through `pytest labs/sdff` and `make grade` (`test_missing_tool_exits_3`); a program gone after
the look raises NoKit in `grade_cells`, in each bench criterion's handler and in
`labset.grade_sets` (`test_tool_gone_mid_run_is_nokit`, `test_tool_gone_in_a_bench_is_nokit`,
`test_tool_gone_in_a_set_is_nokit`; these call the functions, not the command, so no test runs
the grader's exit 3 for a program gone mid-run); the programs that grading the references and
faults ran are exactly `needed_tools` (`test_needed_tools_are_what_grading_runs`); each
handout's "The grader runs ..." line names `needed_tools` (`test_lab_yaml_and_handout`).
