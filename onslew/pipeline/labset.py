"""A lab of a set of cells (lab.yaml `top` and `cells`; the template lab): the submission is one GDS
whose one top cell, named `top`, holds every cell of the set (placed anywhere; no shape of its
own). Each cell is cut out into a file of its own and graded as a lab of one cell would be
(onslew.pipeline.grade.grade_cells: pins, drc, lvs), then the set:

    template  every cell keeps the row template (onslew.layout.rowcheck.cell_problems: boundary,
              rails, pin bars on site centres, NWell, pSD)
    array     the abutment array of the set's cells (onslew.layout.arrays.abutment_array: every
              pair side by side both ways, mirrored rows, flips, taps within TAP_DIST): kit DRC,
              0 markers (the latch-up rules see the student's tap)
    block     a small block of the set's cells and the library's register (flow/shift.py: a shift
              register, CTS from the set's clock-tree buffer, the set's tap and fillers) placed and
              routed by the block's flow (onslew.pipeline.block.pnr) on a LEF written from the
              student's cells: 0 route violations, then the merged GDS through kit DRC (0 markers)
              and kit LVS against the routed netlist with the cells' hand CDL

Work shared between submissions of one run: a cell whose file is the same (by content) is graded
once; every array and block of every submission goes through one kit DRC run.
"""
import hashlib
import shutil
from pathlib import Path

import gdstk
import klayout.db as db

from onslew.layout.arrays import abutment_array
from onslew.layout.rowcheck import cell_problems
from onslew.library.build import build
from onslew.pdk import liberty
from onslew.pdk.rules import layer
from onslew.pdk.spec import spec
from onslew.pipeline import block as B
from onslew.pipeline import tdc
from onslew.pipeline.check import gallery_drc, InputError, one_top, read_layout, run_name
from onslew.pipeline.lab import Result, Verdict
from onslew.tools.lvs import lvs
from onslew.tools.runs import run_dir, ToolError
from onslew.views.lef import lef_text
from onslew.views.libwriter import lib_path
from onslew.views.sta import sdc_text

PER_CELL = ("pins", "drc", "lvs")
SHIFT_STAGES = 4
SHIFT_TOP = "shift"
SHIFT_PERIOD_NS = 10.0     # the small block's clock (its timing is not graded: it routes, DRC, LVS)


class StudentCell:
    """What the arrays and the LEF writer need of a cell: its name, width and a gdstk cell
    (flattened: no subcell of the student's can clash with another's)."""

    def __init__(self, name, gds):
        lib = gdstk.read_gds(str(gds))
        c = next(c for c in lib.cells if c.name == name)
        self.name = name
        self.cell = c.copy(name).flatten()
        bnd = [p for p in self.cell.polygons if (p.layer, p.datatype) == layer("prBoundary.boundary")]
        (x0, _), (x1, _) = (bnd[0] if bnd else self.cell).bounding_box()
        self.w = round(x1 - x0, 6)


def read_set(doc, gds):
    """The Layout of a set submission, or InputError said plainly."""
    ly = read_layout(gds)
    top = doc["top"]
    one_top(ly, top, gds)
    tc = ly.cell(top)
    called = {ly.cell(i).name for i in tc.called_cells()}
    missing = [c for c in doc["cells"] if c not in called]
    if missing:
        raise InputError(f"{gds}: the top cell {top} holds no {', '.join(missing)}: the lab asks for "
                         f"all of {', '.join(doc['cells'])}, each placed in {top}")
    own = sum(tc.shapes(li).size() for li in ly.layer_indexes())
    if own:
        raise InputError(f"{gds}: the top cell {top} holds {own} shape(s) of its own: every shape "
                         f"counts, so draw them inside the cells")
    return ly


def split(ly, cells, d):
    """{cell: d/<cell>.gds}: each cell's tree copied into a file of its own, the cell its top."""
    d.mkdir(parents=True, exist_ok=True)
    out = {}
    for c in cells:
        one = db.Layout()
        one.dbu = ly.dbu
        one.create_cell(c).copy_tree(ly.cell(c))
        p = d / f"{c}.gds"
        one.write(str(p))
        out[c] = p
    return out


def _digest(p):
    return hashlib.sha256(Path(p).read_bytes()).hexdigest()


def _roles(cells):
    r = tdc.roles()
    mine = set(cells)
    inv = [x for x in r["outputs"] if x[0] in mine]
    return {"register": r["registers"][0], "inv": inv[0], "strong": inv[-1],
            "tie": [x for x in r["tie"] if x[0] in mine][0],
            "clock": [c for c in r["clock"] if c in mine], "tap": [c for c in r["tap"] if c in mine],
            "fillers": [c for c in r["fillers"] if c in mine]}


def shift_design(cells, widths):
    """The small block of the set's cells (and the library's first register)."""
    r = _roles(cells)
    text = tdc.flow_module("shift").shift(SHIFT_STAGES, r["register"], r["inv"], r["strong"], r["tie"],
                                          SHIFT_TOP)
    lib = lib_path(B.CORNER)
    outs = [f"Q{k}" for k in range(SHIFT_STAGES)] + ["TIE_HI", "TIE_LO"]
    width = sum(widths[c] * k for c, k in tdc.netlist_cells(text).items())
    return {"top": SHIFT_TOP, "netlist": text, "lib": lib, "width": width,
            "sdc": sdc_text(spec()["block_sdc"], SHIFT_PERIOD_NS, liberty.read(lib), "CLK", ["IN"], outs,
                            limits=True),
            "roles": {"tap": r["tap"], "fillers": r["fillers"], "clock": r["clock"]}}


def _block(d, cells, paths, name):
    """Place and route the small block on the student's cells: (problems, merged gds or None)."""
    ours = build(None, out=d / "lib")                        # the library, for the cells not in the set
    student = {c: (StudentCell(c, paths[c]), paths[c]) for c in cells}
    built = {**ours, **student}
    try:
        lef = d / "student.lef"
        lef.write_text(lef_text(built))
    except ValueError as e:
        return [f"no LEF of the cells: {e}"], None
    gds_dir = d / "gds"
    gds_dir.mkdir(exist_ok=True)
    for c, (_, p) in built.items():
        shutil.copy(p, gds_dir / f"{c}.gds")
    des = shift_design(cells, {c: b.w for c, (b, _) in built.items()})
    p = B.pnr(d, lef=lef, design=des)
    if not p["ok_run"]:
        return [f"the router did not finish; see {p['log']}"], None
    if p["violations"]:
        return [f"{p['violations']} detailed-route violation(s) (a pin bar off its site centre, a rail "
                f"off the template, ...); see {d / (SHIFT_TOP + '.drt.rpt')}"], None
    used = sorted(set(tdc.netlist_cells(p["v"].read_text())) | set(des["roles"]["tap"]) | set(des["roles"]["fillers"]))
    gds, problems = B.merge_gds(d, p["def"], gds_dir, lef=lef, cells=used, top=SHIFT_TOP)
    if problems:
        return problems, None
    lgds, _ = B.lvs_layout(gds, d / f"{SHIFT_TOP}_lvs.gds", top=SHIFT_TOP)
    cdl = B.cdl(p["v"], d / f"{SHIFT_TOP}.cdl")
    good, dl = lvs(lgds, cdl, SHIFT_TOP, name)
    return ([] if good else [f"the routed block's LVS does not match ({dl})"]), gds


def grade_sets(doc, files, grade_cells, say):
    """[Result] of every set submission of `files` (see the module's doc)."""
    lab = doc["path"].parent.name
    res, sets = [], {}
    for k, gds in enumerate(files):
        r = Result(lab, doc["top"], str(gds))
        r.run_dir = run_dir("grade", run_name(doc["top"], gds, "grade", k))
        res.append(r)
        try:
            ly = read_set(doc, gds)
        except InputError as e:
            r.bad = str(e)
            continue
        sets[k] = split(ly, doc["cells"], r.run_dir / "cells")
    # every distinct cell file graded once, on the per-cell criteria
    unique = {}
    for paths in sets.values():
        for c, p in paths.items():
            unique.setdefault((c, _digest(p)), p)
    sub_doc = dict(doc, criteria=[c for c in doc["criteria"] if c["kind"] in PER_CELL], top=None)
    say(f"{len(unique)} distinct cell(s) of {len(sets)} submission(s): pins, DRC, LVS")
    graded = dict(zip(unique, grade_cells(sub_doc, list(unique.values()), say, tag="gradeset")))
    # the arrays and the blocks, then one kit DRC run over all of them
    kinds = {c["kind"] for c in doc["criteria"]}
    for k, paths in sets.items():
        bad = [f"{cell}: {graded[(cell, _digest(p))].bad}" for cell, p in paths.items()
               if graded[(cell, _digest(p))].bad]
        if bad:                                   # a cell that cannot be graded: a bad submission
            res[k].bad = "; ".join(bad)
    sets = {k: v for k, v in sets.items() if not res[k].bad}
    layouts, found = [], {}
    for k, paths in sets.items():
        student = {c: (StudentCell(c, p), p) for c, p in paths.items()}
        if "array" in kinds:
            try:
                alib, atop = abutment_array(student, which=doc["cells"])
                ag = res[k].run_dir / f"{atop}.gds"
                alib.write_gds(str(ag))
                layouts.append(((k, "array"), ag, atop))
            except ValueError as e:
                found[(k, "array")] = [f"no array: {e}"]
        if "block" in kinds:
            say(f"{res[k].gds}: the small block, placed and routed on the submitted cells")
            try:
                probs, bg = _block(res[k].run_dir / "block", doc["cells"], paths,
                                   f"{res[k].run_dir.name}_block")
            except (ToolError, OSError, ValueError) as e:
                probs, bg = [f"the block did not run: {e}"], None
            found[(k, "block")] = probs
            if bg is not None:
                layouts.append(((k, "block"), bg, SHIFT_TOP))
    if layouts:
        say(f"kit DRC of {len(layouts)} array(s) and block(s), one run")
        for key, markers in gallery_drc(layouts, "gradeset").items():
            rules = sorted({rule for rule, _ in markers})
            found.setdefault(key, [])
            if markers:
                found[key].append(f"{len(markers)} DRC marker(s) ({', '.join(rules)}); first "
                                  f"{markers[0][0]} at ({(markers[0][1][0] + markers[0][1][2]) / 2:.3f}, "
                                  f"{(markers[0][1][1] + markers[0][1][3]) / 2:.3f}) um")
    for k, paths in sets.items():
        r = res[k]
        for c in doc["criteria"]:
            r.verdicts.append(_verdict(c, paths, graded, found.get((k, c["kind"])), doc))
    return res


def _verdict(c, paths, graded, found, doc):
    cid, what, pts = c["id"], c["what"], c["points"]
    if c["kind"] in PER_CELL:
        bad, first = [], None
        for cell, p in paths.items():
            sub = graded[(cell, _digest(p))]
            if sub.bad:
                bad.append(f"{cell}: {sub.bad}")
                continue
            v = sub.verdict(cid)
            first = first or v.message
            if not v.ok:
                bad.append(f"{cell}: {v.message}")
        if bad:
            return Verdict(cid, what, pts, False, f"{len(bad)} of {len(paths)} cells fail: {bad[0]}", bad)
        return Verdict(cid, what, pts, True, f"all {len(paths)} cells: {first}")
    if c["kind"] == "template":
        bad = [f"{cell}: {x}" for cell, p in paths.items() for x in cell_problems(p, cell)]
        if bad:
            return Verdict(cid, what, pts, False, f"{len(bad)} departure(s) from the template: {bad[0]}", bad)
        return Verdict(cid, what, pts, True, f"all {len(paths)} cells keep the row template")
    if c["kind"] in ("array", "block"):
        if found is None:
            return Verdict(cid, what, pts, False, f"not graded: no {c['kind']} was made")
        if found:
            return Verdict(cid, what, pts, False, found[0], found)
        return Verdict(cid, what, pts, True, {"array": "the abutment array of the cells: 0 DRC markers",
                                              "block": "routed with 0 violations; DRC 0 markers; LVS "
                                                       "matches"}[c["kind"]])
    raise ValueError(f"criterion kind {c['kind']}")
