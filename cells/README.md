# Cells: one folder per cell, one description per cell

Everything the pipe does to a cell (build, DRC between taps, LVS, extraction, simulation against
the Verilog model, views, `make check`, XOR, the abutment array) it does from what
`cells/<cell>/` holds. A folder with a `cell.yaml` is a library cell; nothing in `onslew/`,
`flow/` or `tests/` names a particular cell (a test scans them for every cell folder's name:
tests/test_library.py, `test_no_cell_is_named_outside_its_folder`).

| file | what |
|---|---|
| `layout.py` | `build()` returns an `onslew.layout.builder.CellBuilder`: gdstk polygons from the rule table, on the template (small cells drawn directly, larger ones with `onslew.layout.columns`, which reads devices and sizes from the hand CDL) |
| `<cell>.cdl` | the hand-written netlist (`.SUBCKT`, `*.PININFO`, `M` device lines), never derived from the layout |
| `<cell>.v` | the hand-written Verilog model |
| `cell.yaml` | the cell's kind and what the steps need beyond the three files above (below) |
| `README.md` | optional: design notes (sizing and its reasons) |

## `cell.yaml`

```yaml
kind: combinational | sequential | tie | physical
summary: one line
```

**combinational**: `liberty: {footprint, function, sense}` (the Liberty `function` of the one
output, the `timing_sense` of every arc). Inputs and output come from `*.PININFO`.
Optional `balance: {within_pct: 10}`: a cell sized for equal edges (a clock-tree buffer): at the
table centre of its typ Liberty (onslew.views.verilog.POINT) cell_rise and cell_fall, and
rise_transition and fall_transition, differ by at most this much of their mean
(tests/test_balance.py, `test_balanced_at_the_table_centre`; the check itself just inside and
just past a 10 % limit: `test_gate_just_past_on_each_side`).
Optional `liberty: {window_ns: 6}`: the characterisation waits this much longer after each
input edge (a delay cell's own delay; a window too short is an error, never a figure).
Optional `delay_cell: true`: a delay cell. Its extracted delay is re-simulated at three points
(a corner of its table, the centre, an off-grid point) at typ and slow by the independent arc
bench and held to the committed Liberty (tests/test_delaycells.py,
`test_delay_matches_liberty`), and REPORT.md sets it beside the kit cells of its compare_with
`cell` and `family` (a list of kit cells; onslew/reports/dlyreport.py, lib/delay_cells.png).

**physical** (no signal pins): `role: tap | filler`, `lef_class` (`CORE WELLTAP`, `CORE
SPACER`), `liberty: {footprint, attrs}`. The cell of role `tap` is the one every tapless cell
is checked between; fillers fill rows in the block.

**sequential**: a positive-edge register; `liberty: {footprint}` (its Liberty function, timing
and power come from the characterisation, `onslew/char/seq.py`).

```yaml
clock: CLK          # the clock pin; the register samples at its rising edge
data: D             # the data pin
output: Q_N         # the output pin
inverted: true      # the output is the complement of the sampled data
nets: [CKD, S, X, Y]  # inner nets a bench may probe (names in the CDL; on the layout a label on
                      # Metal1 drawing, CellBuilder.name_net, names them in Magic's extraction)
```

**tie**: constant outputs and no inputs; no gate of the cell sits on a supply net (each
output comes through a device whose gate is driven by the cell's other node). Instead of a delay
arc it has a stated DC test, run at every corner on the extracted cell: each output within
`tolerance_pct` % of VDD of its rail while it sources (a 1) or sinks (a 0) `current_ua` uA, the
other outputs loaded the same way at the same time.

```yaml
outputs: {HI: 1, LO: 0}     # every output pin of the CDL and its constant
dc: {current_ua: 10, tolerance_pct: 1}
liberty: {footprint: tie}
```

**compare_with** (optional): `{cell: <kit cell>, ...}`: the kit cell `lib/REPORT.md` sets beside
this one. For a sequential cell also `output` (the kit cell's pin compared with ours) and
`ties` (`{pin: VDD|VSS}` for the kit cell's other inputs). A tie cell may name a list of kit
cells (`cell: [sg13g2_tiehi, sg13g2_tielo]`: its outputs stand for theirs together). A
combinational cell with `calibrate: true` is the pair the bench is calibrated on
(lib/calibration.yaml). Combinational (but the delay cells, which have their own section,
"Delay cells beside the kit's"), tie and filler cells with a compare_with are in REPORT.md's
"Row cells beside the kit's" (typ and slow; onslew/reports/rowreport.py).

**damage**: the faults planted in copies of this cell and the steps that must catch each one
(`caught_by`; tests/test_cells.py, `test_damage_is_caught`, runs each). Each `what` is a function
of `onslew.library.damage`; the other keys are its arguments, but `brief` and `fails_at`. What a fault damages decides
the steps that can catch it:

| target | faults | steps |
|---|---|---|
| the cell's layout (a copy of its GDS) | `m1_spacing_cut`, `remove_poly_contact`, `swap_labels`, `remove_contact`, `cut_net`, `rail_gap`, `gate_at_min_length`, `bridge`, `rail_narrower`, `nwell_moved`, `pin_off_site`, `tap_without_ntap` (these four planted by lab 3's faults, in no cell.yaml); `redrawn_resized` (`device`, `param` w or l, `um`: the cell redrawn by its generator from a copy of its hand CDL with that size, the same width; only a cell whose layout.py draws from its CDL) | `drc`, `lvs`, `sim`, `check` (the checker), `lef` (onslew.views.lef refuses to write the damaged cell's MACRO), `delay` (the arc bench at the table centre against the committed Liberty) |
| its hand CDL (a copy) | `cdl_like`; `cdl_past_tolerance` (`device`, `param` w or l, `side` 1 or -1: the first grid step past the kit LVS's tolerance, onslew.pdk.lvstol); `cdl_ports_swapped` (`ports`: two ports exchanged on the `.SUBCKT` line) | `lvs` (the cell instantiated in its Verilog model's port order), `sim` |
| lib/onslew.lef (a copy) | `lef_pin_moved` (`pin`: its first RECT one site width to the right) | `pins`: the independent LEF-vs-GDS check (tests/lefcheck.py) |
| the committed Liberty of each corner of `fails_at` (a copy each) | `liberty_delay_halved` (`table`, e.g. `cell_fall`: every entry of the cell's first such group halved); `liberty_delay_scaled` (`table`, `factor`: times that factor, positive, not 1) | `arc`: the independent arc bench (tests/arcbench.py) on the cell's extraction at its off-grid point, at every corner |

Layout faults that need a place in the cell (`remove_contact`, `cut_net`) name a
mark the cell's `layout.py` records with `CellBuilder.mark(name, layer, box)`.

Optional `fails_at: [<corner>, ...]` on an entry: the corners of SPEC.yaml at which the steps
run at every corner (`sim`, `arc`; and the checker's FUNC lines where `caught_by` holds `sim`
and `check`) must fail; at the other corners they must pass (tests/test_cells.py,
`test_damage_is_caught`). Without it, every corner. For a Liberty fault, the corners whose
Liberty is damaged. A corner SPEC.yaml does not name, a repeated or empty list, or `fails_at`
on an entry with no such step is an error (tests/test_library.py, `test_bad_description_names_its_file`).

Optional `brief: <id>` on an entry: the fault of spec/BRIEF.yaml (an item of kind `fault`) that
the entry builds; an id that is not a fault of the brief is an error. It is no argument of the
fault; `onslew.library.cells.damage(cell)` keeps it as the entry's `brief` (None when absent).

Every cell with devices carries BRIEF's two faults that LVS alone must catch, each with
`caught_by: [lvs]` (tests/test_cells.py, `test_lvs_faults_on_every_cell_with_devices`): a
`cdl_past_tolerance` entry with `brief: ci_device_past_tolerance` for W and for L, each with
side 1 and -1, and a `cdl_ports_swapped` entry with `brief: ci_subckt_ports_swapped`.

```yaml
damage:
  - {what: m1_spacing_cut, pin: A, caught_by: [drc, check], brief: ci_spacing_cut}
  - {what: lef_pin_moved, pin: A, caught_by: [pins]}
```
