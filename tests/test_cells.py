"""Every cell of the library (onslew.library.cells: the folders cells/<cell>/ with a cell.yaml), signed
off from what its folder holds, and every planted fault of its cell.yaml caught.

Per cell (the steps of `make`):
  test_sources        layout.py, <cell>.cdl, <cell>.v exist; the CDL's pins fit the kind and
                      are listed in the Verilog model's order (onslew.library.netlist.ports)
  test_drc            kit DRC, one run over the gallery: the tap alone, every other cell between
                      two taps; 0 markers in each cell's row, M1.b markers in a planted row
  test_lvs            kit LVS in onslew.layout.arrays.lvs_row (between taps; a cell without devices
                      between two combinational cells inside the taps); netlists match
  test_sim            cells with signal pins: Magic R+C between taps, then the kind's simulation
                      against cells/<cell>/<cell>.v (onslew.sim.bykind) at every corner
  test_check          `python3 -m onslew.pipeline.check CELL <a copy of its GDS>`: every step PASS, the
                      file only read (every cell and every damaged copy of a `check` step in
                      one checker run, `checked`: its DRC is one kit DRC run over a gallery)
Per damage entry of a cell.yaml and per step of its `caught_by` (test_damage_is_caught): the
damaged copy (onslew.library.damage.apply: of the cell's GDS, of its hand CDL, or of a committed view:
lib/onslew.lef, the Liberty of a corner) fails that step. A step run at every corner (sim, arc;
the checker's FUNC lines) fails at the corners of the entry's `fails_at` (every corner unless
it names some) and passes at the others: the planted cases where one corner fails while the
others pass are entries with a fails_at of one corner (the cell.yaml files say which; a sim
one, and an arc one at each corner: test_one_corner_cases_are_planted):
  drc    markers (the damaged cell between taps; the tap alone), every such damaged copy in
         one DRC run over a gallery of them (damage_drc), each row's markers its own
  lvs    no match (the damaged cell in its LVS row; or the hand layout against the damaged CDL,
         the row instantiating the cell by position in its Verilog model's order,
         onslew.library.netlist.ports). A CDL fault caught by LVS alone (caught_by [lvs]: a W or L
         just past the LVS tolerance, two ports swapped) also leaves the rest of the same layout's
         sign-off that reads a CDL passing against the copy: the pin labels of the checker
         (onslew.pipeline.check.pin_problems) and the extraction's device count
  sim    the damaged cell's extraction (or the damaged CDL made simulatable,
         onslew.library.netlist.cdl_to_spice) fails the kind's simulation at the corners of
         fails_at and passes it at the others (assert_fails_at)
  check  the checker on the damaged cell's GDS reports every step, FAIL, and fails the
         step of each other entry of caught_by (drc -> DRC, lvs -> LVS, sim -> FUNC: its FUNC
         line of each corner FAIL at fails_at alone); in the one checker run of `checked`
  lef    onslew.views.lef refuses to write the damaged cell's MACRO (the undamaged twin: test_lef)
  delay  the damaged cell's extraction, on the independent arc bench (tests/arcbench.py) at the
         table centre, typ, is off the committed Liberty by more than SPEC.yaml's
         arc_resim_vs_table (the undamaged twin: test_delaycells.py)
  pins   (a damaged lib/onslew.lef) the independent LEF-vs-GDS check (tests/lefcheck.py)
         reports the damaged pin of the cell against its GDS, and no other pin; the committed
         LEF passes the same check in the same case (and test_lef's test_lef_pins_match_gds
         for every cell)
  arc    (the Liberty of each corner of fails_at damaged) the cell's Magic extraction on the
         independent arc bench (tests/arcbench.py) at arcbench.OFF_GRID, at every corner, is off
         the damaged Liberty, in the damaged table only, by more than SPEC.yaml's
         arc_resim_vs_table, and within it of the committed Liberty of each other corner (the
         undamaged twin, in the same case; also test_views_liberty's
         test_arc_resimulated_off_grid)
The undamaged twin of each entry passes the same step with the same code: test_drc, test_lvs,
test_sim (every corner), test_check of that cell above, and test_sim_cdl (the hand CDL simulated, for
every cell with signal pins) for a CDL fault caught by sim. That is what shows the fault, not the bench, is what fails.
The twin of a W or L just past the LVS tolerance is also a copy just inside it: every device's
W and L 0.9 of the tolerance off, which LVS matches (test_lvs_inside_tolerance); 1.1 of it, on the
chain cell either way, does not (test_lvs_just_past_tolerance). Every cell with devices plants
both BRIEF faults of LVS (test_lvs_faults_on_every_cell_with_devices).
"""
import shutil
import subprocess
import sys

import pytest

from onslew import BUILD, ROOT
from onslew.library.cells import damage, desc, kind, names, tap
from onslew.library.netlist import has_devices
from onslew.pipeline.check import STEP_OF, steps_for, verdicts
from onslew.pdk.spec import CORNERS

TYP = "typ_1p20V_25C"
# Parameter lists are never empty (pytest would skip the test): an empty one is [None], and the
# test fails saying what the library lacks.
CELLS = names()
SIGNAL = [c for c in CELLS if kind(c) != "physical"] or [None]
DAMAGED = [c for c in CELLS if damage(c)] or [None]
DAMAGE = [(c, k, s) for c in CELLS for k, e in enumerate(damage(c)) for s in e["caught_by"]] or [None]
# the layout faults caught by the checker: all in the one checker run of `checked`
CHECK_CASES = [x for x in DAMAGE if x and x[2] == "check"]
# the layout faults caught by `drc`: their damaged copies go through one DRC run (a gallery,
# damage_drc below); one xdist group, so that one worker makes it (make test: --dist loadgroup)
DRC_CASES = [x for x in DAMAGE if x and x[2] == "drc" and damage(x[0])[x[1]]["target"] == "layout"]


def case_dir(name):
    d = BUILD / "test_cells" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def drc_input(cell, cells, taps_gds):
    """(gds, top) that the DRC step checks: the tap alone, any other cell between taps."""
    if cell == tap():
        return cells[cell][1], cell
    return taps_gds[cell], f"{cell}_taps"


def run_lvs(gds, cdl, top, name):
    from onslew.tools.lvs import lvs
    ok, d = lvs(gds, cdl, top, name)
    return ok, d


def run_sim(cell, spice, corner, name):
    from onslew.sim.bykind import simulate
    return simulate(cell, spice, corner, name=name)


# -- the cell's sources --------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_sources(cell):
    from onslew.library.netlist import cdl_path, pininfo, port_order_problems
    from onslew.views.verilog import model_path
    from onslew.library.loader import folder
    assert (folder(cell) / "layout.py").exists(), f"{cell}: no layout.py in {folder(cell)}"
    cdl_path(cell), model_path(cell)            # clear errors when missing
    assert port_order_problems(cell) == []      # .SUBCKT and *.PININFO in the Verilog model's order
    d, pins = desc(cell), pininfo(cell)
    ins = [p for p, k in pins.items() if k == "I"]
    outs = [p for p, k in pins.items() if k == "O"]
    assert {p for p, k in pins.items() if k == "B"} == {"VDD", "VSS"}, pins
    if d["kind"] == "physical":
        assert not ins and not outs, f"{cell}: a physical cell has no signal pins: {pins}"
    elif d["kind"] == "combinational":
        assert ins and len(outs) == 1, f"{cell}: want inputs and one output: {pins}"
    elif d["kind"] == "tie":
        assert not ins and sorted(outs) == sorted(d["outputs"]), \
            f"{cell}: a tie cell has no inputs and the outputs cell.yaml names: {pins}"
    else:
        assert pins.get(d["clock"]) == "I" and pins.get(d["data"]) == "I", pins
        assert pins.get(d["output"]) == "O", pins
        words = set(cdl_path(cell).read_text().split())
        assert set(d["nets"]) <= words, f"{cell}: nets {sorted(set(d['nets']) - words)} not in its CDL"


@pytest.mark.parametrize("cell", DAMAGED)
def test_damage_marks_exist(cells, cell):
    """Every mark a damage entry names is recorded by the cell's layout.py."""
    assert cell, "no cell.yaml plants a fault"
    marks = cells[cell][0].marks
    want = {e["args"]["mark"] for e in damage(cell) if "mark" in e["args"]}
    assert want <= set(marks), f"{cell}: marks {sorted(want - set(marks))} not recorded (has {sorted(marks)})"


# -- every cell, undamaged (the twins) ------------------------------------------------------------

def test_drc(cells):
    """One kit DRC run over every cell's arrangement (onslew.layout.arrays.gallery: the tap alone,
    every other cell between two taps, a row each, far apart) and one planted row: two Metal1
    bars one grid step closer than M1.b. Every marker lies in a row's box; the cells' rows hold
    none, the planted row holds M1.b markers. (One run instead of one per cell: the deck's
    start-up is most of a small run.)"""
    import gdstk
    from onslew import BUILD
    from onslew.layout.arrays import gallery
    from onslew.tools.drc import drc
    from onslew.pdk.rules import R, grid, layer
    from onslew.pdk.template import T
    lib, top, rows = gallery(cells.all())
    g = next(c for c in lib.cells if c.name == top)
    y = max(b[3] for b in rows.values()) + T.H
    ly, dt = layer("Metal1.drawing")
    w, gap = R["M1_a"] * 4, R["M1_b"] - grid()
    g.add(gdstk.rectangle((0, y), (w, y + w), layer=ly, datatype=dt),
          gdstk.rectangle((w + gap, y), (2 * w + gap, y + w), layer=ly, datatype=dt))
    rows["planted"] = (-T.H, y - T.H, 2 * w + gap + T.H, y + w + T.H)
    p = BUILD / "gds" / f"{top}.gds"
    lib.write_gds(str(p))
    found = drc(p, top, "t_gallery", boxes=True)
    per = {r: {} for r in rows}
    for rule, (x0, y0, x1, y1) in found:
        inside = [r for r, b in rows.items() if b[0] <= x0 and b[1] <= y0 and x1 <= b[2] and y1 <= b[3]]
        assert len(inside) == 1, f"a {rule} marker at {(x0, y0, x1, y1)} lies in rows {inside}"
        per[inside[0]][rule] = per[inside[0]].get(rule, 0) + 1
    assert per.pop("planted") and all("M1" in r for r in {rule for rule, _ in found}), found
    assert per == {c: {} for c in CELLS}, {c: m for c, m in per.items() if m}


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(lvs_case, cell):
    gds, cdl, top = lvs_case[cell]
    ok, d = run_lvs(gds, cdl, top, f"t_{top}")
    assert ok, f"LVS mismatch, see {d}"


DEVICES = [c for c in CELLS if has_devices(c)] or [None]
# BRIEF's two faults that LVS alone must catch, and what each cell with devices plants of them:
# cdl_past_tolerance for W and for L, above and below; cdl_ports_swapped
LVS_FAULTS = {"ci_device_past_tolerance": "cdl_past_tolerance", "ci_subckt_ports_swapped": "cdl_ports_swapped"}
WANT_SIZES = {("w", 1), ("w", -1), ("l", 1), ("l", -1)}


def lvs_fault_gaps(entries):
    """[what is missing] of BRIEF's LVS-only faults among a cell's damage entries: a
    cdl_past_tolerance entry (brief ci_device_past_tolerance) for each of W and L on each side,
    a cdl_ports_swapped entry (brief ci_subckt_ports_swapped), each caught by LVS alone."""
    out = []
    for e in entries:
        if e.get("brief") in LVS_FAULTS and (e["what"] != LVS_FAULTS[e["brief"]] or e["caught_by"] != ["lvs"]):
            out.append(f"{e['what']} {e['args']} says brief {e['brief']} but is not a "
                       f"{LVS_FAULTS[e['brief']]} caught by LVS alone (caught_by {e['caught_by']})")
    mine = [e for e in entries if e.get("brief") in LVS_FAULTS and e["what"] == LVS_FAULTS[e["brief"]]]
    sizes = {(e["args"]["param"], e["args"]["side"]) for e in mine if e["what"] == "cdl_past_tolerance"}
    out += [f"no cdl_past_tolerance of {p.upper()} {'above' if s > 0 else 'below'} the hand value"
            for p, s in sorted(WANT_SIZES - sizes)]
    if not any(e["what"] == "cdl_ports_swapped" for e in mine):
        out.append("no cdl_ports_swapped")
    return out


@pytest.mark.kitfree
@pytest.mark.parametrize("cell", DEVICES)
def test_lvs_faults_on_every_cell_with_devices(cell):
    """Every cell with devices plants BRIEF's ci_device_past_tolerance (W and L, each side) and
    ci_subckt_ports_swapped in its cell.yaml, each caught by LVS alone (test_damage_is_caught
    runs them)."""
    assert cell, "no cell of the library has devices"
    assert lvs_fault_gaps(damage(cell)) == [], f"{cell}: cells/{cell}/cell.yaml"


@pytest.mark.kitfree
def test_lvs_fault_gaps_are_found():
    """The list check above fails when one planted entry is removed or caught by more than LVS."""
    full = [{"what": "cdl_past_tolerance", "args": {"device": "M", "param": p, "side": s},
             "caught_by": ["lvs"], "brief": "ci_device_past_tolerance"} for p, s in sorted(WANT_SIZES)]
    full.append({"what": "cdl_ports_swapped", "args": {"ports": ["A", "Y"]}, "caught_by": ["lvs"],
                 "brief": "ci_subckt_ports_swapped"})
    assert lvs_fault_gaps(full) == []
    for k in range(len(full)):
        assert len(lvs_fault_gaps(full[:k] + full[k + 1:])) == 1, k
    assert lvs_fault_gaps([dict(e, caught_by=["lvs", "sim"]) if e["what"] == "cdl_ports_swapped" else e
                           for e in full]) != []
    assert lvs_fault_gaps([dict(e, brief=None) for e in full]) == \
        [f"no cdl_past_tolerance of {p.upper()} {'above' if s > 0 else 'below'} the hand value"
         for p, s in sorted(WANT_SIZES)] + ["no cdl_ports_swapped"]


def lvs_against(lvs_case, cell, cdl, d, tag):
    """(ok, run folder) of the kit's LVS on the library's own layout of `cell` in its LVS row
    against the CDL copy `cdl`, the row instantiating the cell in its Verilog model's order."""
    from onslew.layout.arrays import lvs_row
    from onslew.library.netlist import row_cdl
    gds, _, top = lvs_case[cell]
    return run_lvs(gds, row_cdl(cell, lvs_row(cell), top, d / f"{top}.cdl", cell_cdl=cdl), top, tag)


def _sized_lvs(lvs_case, cell, share, side, tag):
    from onslew.library.damage import inside_tolerance
    from onslew.library.netlist import cdl_path
    d = case_dir(f"{tag}_{cell}")
    copy = inside_tolerance(cdl_path(cell), d / f"{cell}.cdl", cell, share=share, side=side)
    assert copy.read_text() != cdl_path(cell).read_text()
    return lvs_against(lvs_case, cell, copy, d, f"t_{tag}_{cell}")


@pytest.mark.parametrize("cell", DEVICES)
def test_lvs_inside_tolerance(lvs_case, cell):
    """The twin of the ci_device_past_tolerance entries: a copy of the hand CDL with every
    device's W 0.9 of the kit LVS's tolerance above the hand value and its L 0.9 of it below
    (onslew.library.damage.inside_tolerance) matches the library's own layout."""
    assert cell, "no cell of the library has devices"
    ok, d = _sized_lvs(lvs_case, cell, 0.9, 1, "inside")
    assert ok, f"LVS failed a CDL just inside its tolerance: {d}"


@pytest.mark.parametrize("side", [1, -1])
def test_lvs_just_past_tolerance(lvs_case, side):
    """The tolerance onslew.pdk.lvstol states is the kit LVS's, tightly: on the chain cell, every W
    1.1 of it off one way and every L the other way fails, where 0.9 of it passes (side 1:
    test_lvs_inside_tolerance; side -1 here)."""
    from onslew.library.cells import chain_cell
    cell = chain_cell()
    ok, d = _sized_lvs(lvs_case, cell, 1.1, side, f"past{side}")
    assert not ok, f"LVS matched every W and L 1.1 x its tolerance off: {d}"
    if side == -1:
        ok, d = _sized_lvs(lvs_case, cell, 0.9, side, "inside-1")
        assert ok, f"LVS failed a CDL just inside its tolerance (W below, L above): {d}"


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", SIGNAL)
def test_sim(spice, cell, corner):
    assert cell, "no cell with signal pins in the library"
    r = run_sim(cell, spice[cell], corner, f"t_sim_{cell}_{corner}")
    assert r.ok, r.summary()
    r.raise_if_failed()


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", SIGNAL)
def test_sim_cdl(cell, corner):
    """The hand CDL, made simulatable (onslew.library.netlist.cdl_to_spice), passes the model at
    every corner: the schematic is the model (and the twin of a CDL fault caught by sim)."""
    assert cell, "no cell with signal pins in the library"
    from onslew.library.netlist import cdl_path, cdl_to_spice
    d = case_dir(f"sim_cdl_{cell}_{corner}")
    r = run_sim(cell, cdl_to_spice(cdl_path(cell), d / f"{cell}.spice"), corner, f"t_simcdl_{cell}_{corner}")
    assert r.ok, r.summary()


def _all_pass(rc, out, err, cell):
    v = verdicts(out, cell)
    assert rc == 0, out + err
    assert [s for s, _, _ in v] == steps_for(cell), out
    assert all(r == "PASS" for _, r, _ in v), out
    assert v[0][2].startswith("0 markers"), out


CHECK = pytest.mark.xdist_group("check")     # the cases that read the one checker run below


@pytest.fixture(scope="session")
def checked(cells):
    """ONE run of `python3 -m onslew.pipeline.check` over every cell's own layout (a private copy each,
    to see that it is only read) and every damaged copy a `check` step of a cell.yaml names:
    {('own', cell) | case: (its block of stdout, the file, its bytes and mtime before the
    run)}, the run's exit status and stderr. The DRC of all of them is one kit DRC run (the
    checker's several-submissions mode: a gallery, each row's markers its own); every other
    step runs per submission as `make check` runs it."""
    from onslew.pipeline.check import blocks
    from onslew.library.damage import apply
    subs = []
    for cell in CELLS:
        p = case_dir(f"check_{cell}") / f"own_{cell}.gds"
        p.write_bytes(cells[cell][1].read_bytes())
        subs.append((("own", cell), cell, p))
    for case in CHECK_CASES:
        cell, k, _ = case
        d = case_dir(f"check_{_id(case)}")
        subs.append((case, cell, apply(cell, damage(cell)[k], cells[cell][1], d / f"damaged_{cell}.gds", cell)))
    before = {key: (p.read_bytes(), p.stat().st_mtime_ns) for key, _, p in subs}
    args = [x for _, cell, p in subs for x in (cell, str(p))]
    r = subprocess.run([sys.executable, "-m", "onslew.pipeline.check", *args], cwd=ROOT,
                       capture_output=True, text=True)
    got = blocks(r.stdout)
    assert [(c, g) for c, g, _ in got] == [(cell, str(p)) for _, cell, p in subs], r.stdout + r.stderr
    out = {key: (text, p, *before[key]) for (key, _, p), (_, _, text) in zip(subs, got)}
    return out, r.returncode, r.stderr


@CHECK
@pytest.mark.parametrize("cell", CELLS)
def test_check(checked, cell):
    res, rc, err = checked
    out, p, before, mtime = res[("own", cell)]
    _all_pass(0 if f"check {cell} PASS  every step" in out else 1, out, err, cell)
    if kind(cell) == "physical":
        assert "no signal pins (physical cell)" in out
    assert p.read_bytes() == before and p.stat().st_mtime_ns == mtime
    assert rc == (1 if CHECK_CASES else 0)        # the damaged copies fail, the own layouts pass


# -- every planted fault --------------------------------------------------------------------------

def _id(case):
    if case is None:
        return "none"
    c, k, s = case
    return f"{c}-{k}-{damage(c)[k]['what']}-{s}"


@pytest.fixture(scope="session")
def damage_drc(cells, taps_gds):
    """{case: [(rule, box)]} of every layout fault caught by `drc` (DRC_CASES), from ONE kit
    DRC run over a gallery (onslew.pipeline.check.gallery_drc) of their damaged copies, each as the
    DRC step checks it (the tap alone, any other cell between taps) in its own row, far apart;
    every marker is attributed to the row that holds it, and a marker outside every row fails.
    (The rows' undamaged twins are test_drc's gallery, clean.)"""
    from onslew.pipeline.check import gallery_drc
    from onslew.library.damage import apply
    entries = []
    for case in DRC_CASES:
        cell, k, _ = case
        gds, top = drc_input(cell, cells, taps_gds)
        bad = apply(cell, damage(cell)[k], gds, case_dir(f"gallery_{_id(case)}") / "damaged.gds", top)
        entries.append((case, bad, top))
    return gallery_drc(entries, "test_cells")


def _param(case):
    marks = ([pytest.mark.xdist_group("damage_drc")] if case in DRC_CASES else
             [CHECK] if case in CHECK_CASES else [])
    return pytest.param(case, id=_id(case), marks=marks)


@pytest.mark.parametrize("case", [_param(x) for x in DAMAGE])
def test_damage_is_caught(cells, taps_gds, lvs_case, spice, request, case):
    from onslew.library.damage import apply
    from onslew.library.netlist import cdl_path, cdl_to_spice
    assert case, "no cell.yaml plants a fault"
    cell, k, step = case
    e = damage(cell)[k]
    d = case_dir(_id(case))
    tag = f"t_dmg_{_id(case)}"

    if e["target"] == "cdl":
        bad_cdl = apply(cell, e, cdl_path(cell), d / f"{cell}.cdl")
        assert bad_cdl.read_text() != cdl_path(cell).read_text()
        if step == "lvs":
            ok, rd = lvs_against(lvs_case, cell, bad_cdl, d, tag)
            assert not ok, f"LVS matched the layout with a damaged CDL ({e}): {rd}"
            if e["caught_by"] == ["lvs"]:
                assert lvs_alone(cell, lvs_case[cell][0], bad_cdl, spice) == [], e
        elif step == "sim":
            assert_fails_at(cell, e, cdl_to_spice(bad_cdl, d / f"{cell}.spice"), tag)
        return

    if e["target"] == "lef":
        assert step == "pins", step
        from lefcheck import check_lef
        lef, gds = ROOT / "lib" / "onslew.lef", {cell: cells[cell][1]}
        assert check_lef(lef.read_text(), gds) == [], "the committed LEF fails the check undamaged"
        bad = apply(cell, e, lef, d / lef.name).read_text()
        assert bad != lef.read_text()
        found = check_lef(bad, gds)
        assert {(c, p) for c, p, _ in found} == {(cell, e["args"]["pin"])}, \
            f"the LEF check on a LEF with {e} (want that pin alone reported): {found}"
        return

    if e["target"] == "liberty":
        assert step == "arc", step
        from arcbench import LOGIC, OFF_GRID, bench, problems, table_values
        from onslew.pdk import liberty as L
        from onslew.views.libwriter import lib_path
        assert cell in LOGIC, f"{cell}: the arc bench drives combinational cells only ({e})"
        table, found = e["args"]["table"], {}
        for corner in CORNERS:          # the Liberty of each corner of fails_at damaged, the others committed
            src = lib_path(corner)
            lib_file = apply(cell, e, src, d / src.name) if corner in e["fails_at"] else src
            assert (lib_file.read_text() != src.read_text()) == (corner in e["fails_at"])
            lib = L.read(lib_file)
            sim = bench(cell, spice[cell], corner, *OFF_GRID, lib, tag=f"dmg_{k}")
            found[corner] = problems(table_values(lib, cell, {"off-grid": OFF_GRID}),
                                     {("off-grid", n): v for n, v in sim.items()})
        assert [c for c in CORNERS if found[c]] == e["fails_at"], \
            f"the arc bench, want a problem at {e['fails_at']} alone ({e}): {found}"
        assert all(x.startswith(f"off-grid {table}:") for c in e["fails_at"] for x in found[c]), found
        return

    if step == "drc":
        markers = request.getfixturevalue("damage_drc")[case]
        assert markers, f"DRC passed a layout with {e} (its row of the damage gallery is clean)"
    elif step == "lvs":
        gds, cdl, top = lvs_case[cell]
        bad = apply(cell, e, gds, d / "damaged.gds", top)
        ok, rd = run_lvs(bad, cdl, top, tag)
        assert not ok, f"LVS passed a layout with {e}: {rd}"
    elif step == "sim":
        from onslew.tools.extract import extract
        bad = apply(cell, e, taps_gds[cell], d / "damaged.gds", f"{cell}_taps")
        assert_fails_at(cell, e, extract(bad, cell, name=tag), tag)
    elif step == "check":
        res, rc, err = request.getfixturevalue("checked")
        out, bad, before, _ = res[case]
        assert bad.read_bytes() == before
        v = verdicts(out, cell)
        assert rc == 1, out + err
        assert [s for s, _, _ in v] == steps_for(cell), out
        assert f"check {cell} FAIL" in out
        failed = {s for s, r, _ in v if r == "FAIL"}
        want = {STEP_OF[s] for s in e["caught_by"] if s in STEP_OF}
        assert failed and want <= failed, f"want {sorted(want)} to FAIL: {out}"
        if "FUNC" in want:     # one FUNC line a corner, in SPEC.yaml's order: FAIL at fails_at alone
            func = [(x.split(":")[0], r) for s, r, x in v if s == "FUNC"]
            assert func == [(c, "FAIL" if c in e["fails_at"] else "PASS") for c in CORNERS], out
        if "DRC" in want:      # the DRC verdict lists the rules it broke
            det = next(x for s, _, x in v if s == "DRC")
            assert not det.startswith("0 markers") and ":" in det, det
    elif step == "lef":
        from onslew.views.lef import macro
        b = cells[cell][0]
        macro(cell, cells[cell][1], b.w)              # the twin is written
        bad = apply(cell, e, cells[cell][1], d / f"damaged_{cell}.gds", cell)
        with pytest.raises(ValueError, match="rail") as err:
            macro(cell, bad, b.w)
        assert "breaks abutment" in str(err.value)
    elif step == "delay":
        from arcbench import bench, points, problems, table_values
        from onslew.pdk import liberty as L
        from onslew.views.libwriter import lib_path
        from onslew.tools.extract import extract
        bad = apply(cell, e, taps_gds[cell], d / "damaged.gds", f"{cell}_taps")
        lib = L.read(lib_path(TYP))
        pt = {"centre": points(lib)["centre"]}
        from onslew.tools.runs import ToolError
        try:
            sim = bench(cell, extract(bad, cell, name=tag), TYP, *pt["centre"], lib, tag="dmg")
        except ToolError as err:      # the arc is not there to measure (e.g. X follows !A)
            assert "measurement" in str(err), err
            return
        ours = {("centre", n): v for n, v in sim.items()}
        assert problems(table_values(lib, cell, pt), ours), \
            f"the delay of a layout with {e} matches the Liberty: {sim}"
    else:
        raise AssertionError(f"unknown step {step}")


def assert_fails_at(cell, e, netlist, tag):
    """The kind's simulation of `netlist` at every corner of SPEC.yaml fails at the entry's
    fails_at (every corner unless it names some) and passes at the others."""
    res = {c: run_sim(cell, netlist, c, f"{tag}_{c}") for c in CORNERS}
    failed = [c for c in CORNERS if not res[c].ok]
    assert failed == e["fails_at"], f"with {e} the simulation fails at {failed}, want {e['fails_at']}: " + \
        "; ".join(f"{c}: {r.summary()}" for c, r in res.items())


def lvs_alone(cell, gds, cdl, spice):
    """[what fails] of the same layout's sign-off, but LVS, where it reads a CDL, against the
    copy `cdl`: the checker's pin labels (each port of the copy labelled on the cell's Metal1)
    and the extraction (spice[cell], Magic R+C of the library's layout: as many devices of each
    model as the copy holds). DRC reads no CDL: the layout is the one test_drc passes."""
    import klayout.db as db
    from onslew.library.netlist import subckt_pins
    from onslew.pipeline.check import pin_problems
    from onslew.tools.extract import device_counts
    ly = db.Layout()
    ly.read(str(gds))
    out = pin_problems(ly, cell, subckt_pins(cdl, cell))
    want, got = device_counts(cdl, r"^M"), device_counts(spice[cell], r"^X")
    if want != got:
        out.append(f"the extraction holds {got}, the copy {want}")
    return out


def one_corner_gaps(entries):
    """[what is missing] of the planted cases where one corner fails while the others pass, over
    every cell's damage entries: a `sim` entry failing at one corner alone, and for `arc` an
    entry failing at each corner alone (each corner's Liberty damaged in turn)."""
    alone = {(s, e["fails_at"][0]) for e in entries for s in e["caught_by"] if len(e["fails_at"]) == 1}
    out = [] if any(s == "sim" for s, _ in alone) else ["no sim entry fails at one corner alone"]
    return out + [f"no arc entry fails at {c} alone" for c in CORNERS if ("arc", c) not in alone]


@pytest.mark.kitfree
def test_one_corner_cases_are_planted():
    """The library plants the cases where one corner fails while the others pass (one_corner_gaps);
    the check itself fails on a list with any of them removed or failing at every corner."""
    entries = [e for c in CELLS for e in damage(c)]
    assert one_corner_gaps(entries) == [], "plant them in a cells/<cell>/cell.yaml (fails_at)"
    ones = [e for e in entries if len(e["fails_at"]) == 1 and {"sim", "arc"} & set(e["caught_by"])]
    for e in ones:
        for other in (None, dict(e, fails_at=list(CORNERS))):
            rest = [x for x in entries if x is not e] + ([other] if other else [])
            if not [x for x in rest if x["fails_at"] == e["fails_at"] and set(x["caught_by"]) & set(e["caught_by"])]:
                assert one_corner_gaps(rest) != [], (e, other)


def test_damage_list_is_not_empty():
    """The library plants faults for every step (a list that lost them would test nothing)."""
    from onslew.library.cells import STEPS
    assert {x[2] for x in DAMAGE if x} == set(STEPS) == {"drc", "lvs", "sim", "check", "lef",
                                                         "delay", "pins", "arc"}, DAMAGE
