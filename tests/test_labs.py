"""Every lab of labs/ (labs/<lab>/lab.yaml, graded by onslew/pipeline/grade.py): the grader itself.

Costs about 25 CPU-minutes (1506 CPU-s with three labs in the 8-core .ci/run of 08344d7): each lab's planted faults and
reference graded in one run (one kit DRC run for all of them), each lab on a worker of its own
(xdist groups), two gradings at once in a copy of the source tree per lab, and a few bad
submissions and a missing kit that stop before any tool runs. (The reference's full marks
through the lab's own pytest grader: labs/<lab>/test_lab_<lab>.py, which CI collects.)

(a) lab.yaml is valid and HANDOUT.md states its criteria table verbatim (onslew.pipeline.lab.
    criteria_table), names the programs the grader runs (onslew.pipeline.lab.needed_tools) and
    shows every picture it names; the starter builds the reference's frame and pins and nothing
    else.
(b) Every planted fault of lab.yaml (scripts in tests/cases/labs/<lab>/, made from the reference
    by the project's damage functions) fails the criterion it owns, with a message that names
    the problem (`says`); the reference, graded in the same run, gets full marks, and its
    setup and hold equal the committed Liberty's entries at the same point (which
    test_liberty_independent holds against a bench of its own). In a lab of a set, where the
    fault damages one cell (lab.yaml `cell`) of the reference's set, the verdicts that name
    cells (the per-cell criteria pins, drc and lvs, and template) name that cell alone: the
    set's other cells pass each of them, and the fault's own criterion, if it is one of them,
    fails on that cell.
    The set's verdict (onslew.pipeline.labset.grade_sets on the reference's set, kitfree, with
    a stand-in for grade_cells that passes every cell but a planted one): with every cell
    passing, every verdict passes; each per-cell criterion failed by one cell, each cell of the
    set in turn, fails saying "1 of N" with that cell alone in its details, the other
    criteria passing; one cell that cannot be graded makes the submission bad, naming that cell
    alone; the template criterion fails, naming only the damaged cell in its details, on each
    of lab.yaml's template faults and on each cell in turn with its VDD rail one grid step
    narrower (onslew.library.damage.rail_narrower), the other criteria passing.
(c) A limit is a limit: a setup or hold figure 1 % over the stated maximum fails, 1 % under it
    passes; an LVS size 1 % past the stated tolerance either way fails.
(d) Bad submissions (two top cells, the cell wrapped in another top, another top cell, no
    outline, not a GDS) exit 2 with a plain message, through onslew.pipeline.grade, the pytest grader and
    make; a wrong kit name exits 3 saying `nokit`.
(e) Two gradings of files of the same name at the same time, by `make grade` in one checkout (a
    copy of this one) with ONSLEW_BUILD elsewhere, give the verdicts of the serial run, and write
    nothing into the source tree.
(f) A missing program is exit 3, never a graded FAIL (the case c-tool-exit): each lab's
    reference graded with one program of the lab's needed_tools taken off PATH
    (tests/pathwithout.py), each in turn, exits 3 naming it, with no line of points, PASS or
    FAIL and no run folder, through onslew.pipeline.grade (and for lab 1 the pytest grader and
    `make grade`, `Error 3`); the grader looks before anything runs (22 cases, about 2 CPU-s each).
    The programs the graded reference and faults of (b) ran (their tool runs counted apart,
    onslew.tools.runs.programs of each kind) are exactly needed_tools; a program gone after the
    look (grade_cells, labset.grade_sets and each criterion's handler called directly) is
    NoKit, never a verdict.
"""
import os
import re
import shutil
import subprocess
import sys
import importlib.util
from pathlib import Path

import pytest

from onslew import ROOT
from onslew.pipeline import grade as G
from onslew.pipeline import lab as LAB
from onslew.pipeline import labset
from onslew.pdk.kit import NoKit
from onslew.pdk.spec import brief_items, case_dir
from onslew.tools.runs import programs, tally_counts

from pathwithout import path_without, tallied

LABS = LAB.labs()
FAULTS = [(lab, k) for lab in LABS for k, _ in enumerate(LAB.read_lab(lab).get("faults") or [])]


def fault_doc(lab, k):
    return LAB.read_lab(lab)["faults"][k]


def _fid(case):
    lab, k = case
    return f"{lab}-{Path(fault_doc(lab, k)['script']).stem}"


def make_fault(lab, k, ref, out):
    script = ROOT / fault_doc(lab, k)["script"]
    spec = importlib.util.spec_from_file_location(f"fault_{lab}_{script.stem}", script)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return Path(mod.make(ref, out))


# ---------------------------------------------------------------- (a)
@pytest.mark.parametrize("lab", LABS or [None])
def test_lab_yaml_and_handout(lab):
    assert lab, "no lab: labs/<lab>/lab.yaml"
    doc = LAB.read_lab(lab)
    d = LAB.LABS / lab
    for k in ("starter", "reference", "grader"):
        assert (d / doc[k]).is_file(), f"{lab}: {doc[k]}"
    faults = {i["id"] for i in brief_items("fault")}
    for f in doc.get("faults") or []:
        assert (ROOT / f["script"]).is_file(), f["script"]
        assert f["script"].startswith(f"tests/cases/labs/{lab}/"), f["script"]
        assert f.get("brief") is None or f["brief"] in faults, f
    text = (d / "HANDOUT.md").read_text()
    table = "\n".join(LAB.criteria_table(doc))
    assert table in text, f"labs/{lab}/HANDOUT.md does not state the criteria of lab.yaml as:\n{table}"
    progs = [f"`{p}`" for p in LAB.needed_tools(doc)]
    runs = "The grader runs " + (", ".join(progs[:-1]) + " and " if len(progs) > 1 else "") + progs[-1] + ","
    assert runs in " ".join(text.split()), f"labs/{lab}/HANDOUT.md does not say: {runs}"
    pics = re.findall(r"!\[[^\]]*\]\(([^)\s]+)\)", text)
    assert pics, "the handout shows no picture"
    for p in pics:
        f = d / p
        assert f.is_file() and f.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and f.stat().st_size > 5000, p


LAB_CELLS = [(lab, cell) for lab in LABS for cell in LAB.read_lab(lab)["cells"]]


@pytest.mark.parametrize("lab, cell", LAB_CELLS or [(None, None)])
@pytest.mark.kitfree
def test_starter_is_the_frame(lab, cell, tmp_path):
    from onslew.pdk.rules import layer
    import gdstk
    paths = LAB.write_lab_gds(lab, tmp_path)
    ref, st = (LAB.lab_layout(lab, w, cell) for w in ("reference", "starter"))
    assert (st.w, st.name) == (ref.w, ref.name) and ref.name == cell
    assert {n: sorted(b for _, b in v) for n, v in st.pins.items() if n not in ("VDD", "VSS")} == \
        {n: sorted(b for _, b in v) for n, v in ref.pins.items() if n not in ("VDD", "VSS")}
    top = LAB.read_lab(lab)["top"]
    f = paths["starter"][top or cell]                  # a set lab's starter places every cell
    c = next(c for c in gdstk.read_gds(str(f)).cells if c.name == cell)
    for lname in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing"):
        assert not c.get_polygons(layer=layer(lname)[0], datatype=layer(lname)[1]), lname


def _delay_labs():
    from onslew.library.cells import desc
    return [lab for lab in LABS if all(desc(c).get("delay_cell") for c in LAB.read_lab(lab)["cells"])]


@pytest.mark.parametrize("lab", _delay_labs() or [None])
def test_delay_lab_handout_holds_the_figures(lab):
    """A lab of the delay cells sets them beside the kit's: its handout holds lib/REPORT.md's
    delay-cell table at typ (onslew.reports.dlyreport.render) as it is now."""
    from onslew.reports.dlyreport import render
    assert lab, "no lab of the delay cells"
    lines = render()
    a = lines.index("## typ_1p20V_25C (delay cells)")
    table = []
    for ln in lines[a + 2:]:
        if not ln.startswith("|"):
            break
        table.append(ln)
    text = (LAB.LABS / lab / "HANDOUT.md").read_text()
    assert len(table) >= 4 and "\n".join(table) in text, "\n".join(table)


# ---------------------------------------------------------------- (b)
_GRADED = {}


def lab_param(lab, case=None):
    """A parameter of lab's cases, in that lab's xdist group (the lab's own pytest grader's too):
    each lab's one grading run is made on one worker, the labs on different workers at once."""
    return pytest.param(case if case is not None else lab, marks=pytest.mark.xdist_group(f"lab_{lab}"),
                        id=_fid(case) if case is not None else lab)


@pytest.fixture(scope="session")
def graded(tmp_path_factory):
    """graded[lab] = {('reference', cell or top) | fault index: Result}: the lab's reference (of
    each of its cells) and planted faults graded in one run of onslew.pipeline.grade (one kit DRC
    run for all of them), made once per worker on first use; graded[lab]['_tally'] = {run kind:
    runs} of that grading (tests/pathwithout.tallied; CI's own tally still counts them)."""
    class Lazy(dict):
        def __missing__(self, lab):
            d = tmp_path_factory.mktemp(f"lab_{lab}")
            refs = LAB.write_lab_gds(lab, d)["reference"]
            top = LAB.read_lab(lab)["top"]
            files = {("reference", c): p for c, p in refs.items()}
            for lab_, k in FAULTS:
                if lab_ == lab:
                    f = fault_doc(lab, k)
                    files[k] = make_fault(lab, k, refs[top or f["cell"]], d / f"{Path(f['script']).stem}.gds")
            doc = LAB.read_lab(lab)
            for f in files.values():      # graded afresh (a lab's grader may have run here): all counted
                G._GRADED.pop(G._key(lab, doc, f), None)
            with tallied(d / "tally") as t:
                res = G.grade_many(lab, list(files.values()), progress=False)
            self[lab] = dict(zip(files, res))
            self[lab]["_files"] = files
            self[lab]["_tally"] = tally_counts(t)
            return self[lab]
    return _GRADED.setdefault("labs", Lazy())


@pytest.mark.parametrize("lab", [lab_param(lab) for lab in LABS] or [None])
def test_reference_full_marks(graded, lab):
    doc = LAB.read_lab(lab)
    for cell in [doc["top"]] if doc["top"] else doc["cells"]:
        r = graded[lab][("reference", cell)]
        assert r.cell == cell
        assert r.status == 0 and r.earned() == LAB.total_points(doc), \
            (cell, [(v.id, v.message) for v in r.verdicts if not v.ok])
        for f in ("report.md", "report.xml"):
            assert (r.run_dir / f).is_file()


@pytest.mark.parametrize("case", [lab_param(c[0], c) for c in FAULTS] or [None])
def test_fault_fails_its_criterion(graded, case):
    assert case, "no lab plants a fault"
    lab, k = case
    f = fault_doc(lab, k)
    r = graded[lab][k]
    assert f["criterion"] == "bad" or r.cell == (LAB.read_lab(lab)["top"] or f["cell"]), (r.cell, f)
    if f["criterion"] == "bad":
        assert r.bad and f["says"] in r.bad, r.bad
        return
    assert r.status == 1, (r.bad, [(v.id, v.ok) for v in r.verdicts])
    v = r.verdict(f["criterion"])
    assert not v.ok, f"{f['script']} passes {v.id}: {v.message}"
    said = "\n".join([v.message] + v.details)
    assert f["says"] in said, f"{f['script']}: the {v.id} message does not name the problem " \
                              f"({f['says']!r}): {said}"
    md = (r.run_dir / "report.md").read_text()
    assert f"| {v.id}: " in md and "FAIL" in md
    xml = (r.run_dir / "report.xml").read_text()
    assert f'name="{v.id}"' in xml and "<failure" in xml
    if v.id == "drc":                 # the markers circled in a picture
        assert v.pictures and v.pictures[0].read_bytes()[:4] == b"\x89PNG"
    doc = LAB.read_lab(lab)
    if doc["top"]:                    # a set, one cell damaged: the others pass what names cells
        for c in doc["criteria"]:
            if c["kind"] not in labset.PER_CELL + ("template",):
                continue
            u = r.verdict(c["id"])
            named = [d.split(": ", 1)[0] for d in u.details]
            assert set(named) <= {f["cell"]}, (f["script"], u.id, u.details)
            assert u.ok == (not named), (f["script"], u.id, u.message, u.details)
            if u.id == v.id:
                assert named and u.message.startswith(f"{len(named)} ") and f"{f['cell']}: " in u.message, \
                    (f["script"], u.message)


def _stand_in_grade_cells(lab, fail=None, bad=None):
    """A stand-in for onslew.pipeline.grade.grade_cells (labset.grade_sets takes it as an
    argument): every cell file passes every criterion it is given, but the cell and criterion
    id `fail` fails, and the cell `bad` cannot be graded (Result.bad)."""
    import gdstk

    def grade_cells(sub_doc, files, say=None, tag=None):
        out = []
        for p in files:
            (top,) = gdstk.read_gds(str(p)).top_level()
            r = LAB.Result(lab, top.name, str(p))
            if top.name == bad:
                r.bad = f"planted: {top.name} cannot be graded"
            for c in sub_doc["criteria"] if not r.bad else ():
                ok = (top.name, c["id"]) != fail
                r.verdicts.append(LAB.Verdict(c["id"], c["what"], c["points"], ok,
                                              f"planted: {c['id']} of {top.name} {'passes' if ok else 'fails'}"))
            out.append(r)
        return out
    return grade_cells


@pytest.mark.parametrize("lab", [lab for lab in LABS if LAB.read_lab(lab)["top"]] or [None])
@pytest.mark.kitfree
def test_set_verdict_names_the_one_failing_cell(lab, tmp_path):
    """labset.grade_sets on the reference's set, judging the per-cell criteria and the template
    (no array, no block: no tool runs), grade_cells a stand-in: all cells passing, every verdict
    passes; one cell failing a per-cell criterion, each cell and each such criterion in turn, or
    one cell damaged off the template (lab.yaml's template faults; each cell's VDD rail one grid
    step narrower), that verdict fails naming that cell alone, the others pass; one cell that
    cannot be graded, the submission is bad naming it alone."""
    from onslew.library.damage import rail_narrower
    from onslew.pdk.rules import grid
    assert lab, "no lab of a set"
    doc = LAB.read_lab(lab)
    judged = dict(doc, criteria=[c for c in doc["criteria"] if c["kind"] in labset.PER_CELL + ("template",)])
    per_cell = [c for c in judged["criteria"] if c["kind"] in labset.PER_CELL]
    tmpl = next(c for c in judged["criteria"] if c["kind"] == "template")
    assert {c["kind"] for c in per_cell} == set(labset.PER_CELL), per_cell
    ref = LAB.write_lab_gds(lab, tmp_path)["reference"][doc["top"]]
    cells, n = doc["cells"], len(doc["cells"])

    def graded(gds, fail=None, bad=None):
        (r,) = labset.grade_sets(judged, [gds], _stand_in_grade_cells(lab, fail, bad), lambda msg: None)
        return r

    def alone(cell, text):
        return f"{cell}: " in text and not any(f"{o}: " in text for o in cells if o != cell)

    r = graded(ref)
    assert r.status == 0 and r.earned() == LAB.total_points(judged), [(v.id, v.message) for v in r.verdicts]
    assert [v.id for v in r.verdicts] == [c["id"] for c in judged["criteria"]]
    assert all(f"all {n} cells" in v.message and not v.details for v in r.verdicts), r.verdicts
    for c in per_cell:
        for cell in cells:
            r = graded(ref, fail=(cell, c["id"]))
            v = r.verdict(c["id"])
            why = f"{cell}: planted: {c['id']} of {cell} fails"
            assert (r.bad, r.status, v.ok) == (None, 1, False), (cell, c["id"], r.bad, v.message)
            assert v.message.startswith(f"1 of {n} cells fail") and alone(cell, v.message), v.message
            assert v.details == [why], (cell, c["id"], v.details)
            assert all(u.ok for u in r.verdicts if u.id != v.id), (cell, c["id"], r.verdicts)
    for cell in cells:
        r = graded(ref, bad=cell)
        assert r.status == 2 and not r.verdicts and r.bad == f"{cell}: planted: {cell} cannot be graded", \
            (cell, r.bad)
    planted = [(f["cell"], make_fault(lab, k, ref, tmp_path / f"fault_{k}.gds"), f["says"])
               for k, f in enumerate(doc.get("faults") or []) if f["criterion"] == tmpl["id"]]
    assert planted, f"{lab} plants no fault of its {tmpl['id']} criterion"
    planted += [(cell, rail_narrower(ref, tmp_path / f"rail_{cell}.gds", doc["top"], cell, "VDD", grid()),
                 f"{cell}: rail: ") for cell in cells]
    for cell, gds, says in planted:
        r = graded(gds)
        v = r.verdict(tmpl["id"])
        assert (r.bad, r.status, v.ok) == (None, 1, False), (cell, gds, r.bad, v.message)
        assert v.details and all(d.startswith(f"{cell}: ") and alone(cell, d) for d in v.details), v.details
        assert v.message.startswith(f"{len(v.details)} ") and alone(cell, v.message), v.message
        assert any(says in d for d in v.details), (says, v.details)
        assert all(u.ok for u in r.verdicts if u.id != v.id), (cell, gds, r.verdicts)


def liberty_constraint(lab, c):
    """{D edge: ns} of the committed Liberty's setup or hold entry at the criterion's point
    (setup_rising / hold_rising, rise_constraint: D rising)."""
    from onslew.pdk import liberty as L
    from onslew.library.cells import desc
    from onslew.views.libwriter import lib_path
    cell = LAB.read_lab(lab)["cell"]
    pin = desc(cell)["data"]
    t = next(t for t in L.read(lib_path(c["corner"])).one("cell", cell).one("pin", pin).sub("timing")
             if t.attr("timing_type").strip('"') == f"{c['kind']}_rising")
    return {e: L.table(t.one(f"{e}_constraint"))[2][c["d_index"]][c["clk_index"]] for e in ("rise", "fall")}


def constraint_problems(got, want, gate):
    return [(e, got.get(e), want[e]) for e in want
            if got.get(e) is None or abs(got[e] - want[e]) > max(gate["rel"] * abs(want[e]), gate["abs_ns"])]


SETUP_HOLD_LABS = [lab for lab in LABS
                   if any(c["kind"] in ("setup", "hold") for c in LAB.read_lab(lab)["criteria"])]


@pytest.mark.parametrize("lab", [lab_param(lab) for lab in SETUP_HOLD_LABS] or [None])
def test_reference_setup_hold_are_the_liberty(graded, lab):
    """The grader's setup and hold of the reference equal the committed Liberty's entries at
    the same point within SPEC gates.committed_liberty_vs_regenerated (those entries are held
    against direct transients of a bench of their own in test_liberty_independent); copies 1.01
    x the gate off either way, with D's edges swapped, or setup for hold, fail."""
    from onslew.pdk.spec import gate
    g = gate("committed_liberty_vs_regenerated")
    doc = LAB.read_lab(lab)
    crit = {c["kind"]: c for c in doc["criteria"] if c["kind"] in ("setup", "hold")}
    assert crit, f"{lab} grades no setup or hold"
    r = graded[lab][("reference", doc["cell"])]
    want = {k: liberty_constraint(lab, c) for k, c in crit.items()}
    for k, c in crit.items():
        got = r.verdict(c["id"]).figures
        assert constraint_problems(got, want[k], g) == [], (k, got, want[k])
        for e in got:
            tol = max(g["rel"] * abs(want[k][e]), g["abs_ns"])
            for sign in (1, -1):
                assert constraint_problems({**got, e: want[k][e] + sign * 1.01 * tol}, want[k], g), (k, e, sign)
        assert constraint_problems({"rise": got["fall"], "fall": got["rise"]}, want[k], g), k
    if len(crit) == 2:
        assert constraint_problems(r.verdict(crit["hold"]["id"]).figures, want["setup"], g)


# ---------------------------------------------------------------- (c)
@pytest.mark.kitfree
def test_limits_either_side(tmp_path):
    lab = "sdff" if "sdff" in LABS else LABS[0]
    doc = LAB.read_lab(lab)
    for c in doc["criteria"]:
        if c["kind"] in ("setup", "hold"):
            lim = c["max_ps"] / 1000
            s = {"constraints": {}}
            for f, ok in ((1.01, False), (0.99, True)):
                s["constraints"][(c["kind"], c["corner"])] = {"rise": lim * f, "fall": -lim}
                s["spice"] = Path("x")          # a path: the bench's figures are the ones above
                s["wgds"] = "x"
                v = G.grade_criterion(c, doc, G.Result(lab, doc["cell"], "x", tmp_path), s, None)
                assert v.ok == ok, (c["id"], f, v.message)
    # LVS sizes: a copy of the reference CDL with one device 1 % past the tolerance either way
    from onslew.library.netlist import cdl_path
    c = next(c for c in doc["criteria"] if c["kind"] == "lvs")
    cell = doc["cell"]
    src = cdl_path(cell).read_text()
    m = re.search(r"^(M\S+) .* w=([0-9.]+)(\S*) l=([0-9.]+)(\S*)", src, re.M)
    for par, grp, rel in (("w", 2, c["w_rel"]), ("l", 4, c["l_rel"])):
        for f in (1 + 1.01 * rel, 1 - 1.01 * rel, 1 + 0.99 * rel):
            v = float(m.group(grp)) * f
            line = m.group(0).replace(f"{par}={m.group(grp)}{m.group(grp + 1)}",
                                      f"{par}={v:.6f}{m.group(grp + 1)}")
            lay = tmp_path / f"{par}_{f:.4f}.cir"
            lay.write_text(src.replace(m.group(0), line))
            _, probs = G.lvs_problems(lay, cdl_path(cell), c["w_rel"], c["l_rel"])
            assert bool(probs) == (abs(f - 1) > rel), (par, f, probs)
            if probs:
                assert probs[0].startswith(f"device {m.group(1)}: {par.upper()} "), probs


@pytest.mark.kitfree
def test_delay_limit_either_side(tmp_path):
    """The delay criterion: a delay 0.99 x its tolerance off the Liberty passes, 1.01 x fails,
    above and below, at the relative and at the absolute limit."""
    from onslew.pdk.spec import gate
    labs = [lab for lab in LABS if any(c["kind"] == "delay" for c in LAB.read_lab(lab)["criteria"])]
    assert labs, "no lab grades a delay"
    doc = LAB.read_lab(labs[0])
    c = next(c for c in doc["criteria"] if c["kind"] == "delay")
    g = gate(c["tolerance"])
    for want in (1.0, 0.5 * g["abs_ns"] / g["rel"]):     # the relative limit wins, then the absolute
        tol = max(g["rel"] * want, g["abs_ns"])
        for f, ok in ((0.99, True), (1.01, False)):
            for sign in (1, -1):
                s = {"delays": {c["id"]: {("typ", 0, 0, "cell_rise"): (want + sign * f * tol, want),
                                          ("typ", 0, 0, "cell_fall"): (want, want)}},
                     "spice": Path("x"), "wgds": "x"}
                v = G.grade_criterion(c, doc, G.Result(labs[0], doc["cell"], "x", tmp_path), s, None)
                assert v.ok == ok, (want, f, sign, v.message)


# ---------------------------------------------------------------- (d)
def _grade_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "onslew.pipeline.grade", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def _bad_files(tmp_path, lab):
    import klayout.db as db
    doc = LAB.read_lab(lab)
    cell = doc["top"] or doc["cell"]                  # the top cell the lab asks for
    ref = LAB.write_lab_gds(lab, tmp_path)["reference"][cell]
    out = {}

    def edited(name, fn):
        ly = db.Layout()
        ly.read(str(ref))
        fn(ly)
        p = tmp_path / name
        ly.write(str(p))
        return p
    out["has 2 top cells"] = edited("two.gds", lambda ly: ly.create_cell("scratch").shapes(ly.layer(8, 0))
                                  .insert(db.Box(0, 0, 100, 100)))

    def wrap(ly):
        ly.create_cell("my_top").insert(db.CellInstArray(ly.cell(cell).cell_index(), db.Trans()))
    out[f"the top cell is my_top, which holds {cell}"] = edited("wrapped.gds", wrap)
    out["the top cell is other"] = edited("other.gds", lambda ly: setattr(ly.cell(cell), "name", "other"))

    def no_outline(ly):
        from onslew.pdk.rules import layer
        ly.clear_layer(ly.layer(*layer("prBoundary.boundary")))
    out["no cell outline"] = edited("no_outline.gds", no_outline)
    p = tmp_path / "notes.gds"
    p.write_text("my layout\n")
    out["not a GDSII stream"] = p
    return out


@pytest.mark.parametrize("lab", LABS or [None])
def test_bad_submissions_exit_2(lab, tmp_path):
    bad = _bad_files(tmp_path, lab)
    r = _grade_cli(lab, *bad.values())
    assert r.returncode == 2, r.stdout + r.stderr
    for says in bad:
        assert f"grade BAD   " in r.stdout and says in r.stdout, (says, r.stdout)
    one = next(iter(bad.values()))
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                        f"labs/{lab}", f"--gds={one}"], cwd=ROOT, capture_output=True, text=True,
                       env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
    assert p.returncode == 2 and "bad submission" in p.stdout + p.stderr, p.stdout + p.stderr
    m = subprocess.run(["make", "--no-print-directory", "grade", f"LAB={lab}", f"GDS={one}"], cwd=ROOT,
                       capture_output=True, text=True, env={k: v for k, v in os.environ.items()
                                                            if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")})
    assert m.returncode == 2 and "Error 2" in m.stdout + m.stderr, m.stdout + m.stderr


@pytest.mark.parametrize("lab", LABS or [None])
@pytest.mark.kitfree
def test_nokit_exits_3(lab, tmp_path):
    env = {**os.environ, "PDK": "nokit"}
    r = _grade_cli(lab, tmp_path / "x.gds", env=env)
    assert r.returncode == 3 and "nokit" in r.stderr, r.stdout + r.stderr
    m = subprocess.run(["make", "--no-print-directory", "grade", f"LAB={lab}", f"GDS={tmp_path / 'x.gds'}",
                        "PDK=nokit"], cwd=ROOT, capture_output=True, text=True,
                       env={k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")})
    assert "Error 3" in m.stdout + m.stderr and "nokit" in m.stdout + m.stderr, m.stdout + m.stderr


# ---------------------------------------------------------------- (e)
def _tree(root):
    return {str(p.relative_to(root)): (p.stat().st_size, p.stat().st_mtime_ns)
            for p in Path(root).rglob("*") if p.is_file() or p.is_dir()}


def _verdicts(pytest_out):
    return {m.group(2): m.group(1) for m in
            re.finditer(r"^(PASSED|FAILED) labs/\S+::test_criterion\[(\w+)\]", pytest_out, re.M)}


# one lab of each grading path: one or several cells (grade_cells), a set (labset): two gradings
# of the set cost about 200 s of CPU, one lab of cells 50 s
CONCURRENT_LABS = sorted({("set" if LAB.read_lab(lab)["top"] else "cells"): lab for lab in reversed(LABS)}.values())


@pytest.mark.parametrize("lab", [lab_param(lab) for lab in CONCURRENT_LABS] or [None])
def test_two_gradings_at_once(graded, lab, tmp_path):
    files = graded[lab]["_files"]
    faults = [k for k in files if isinstance(k, int)]
    other = next((k for k in faults if fault_doc(lab, k)["criterion"] == "drc"), faults[0])
    ref = ("reference", LAB.read_lab(lab)["top"] or fault_doc(lab, other)["cell"])
    src = tmp_path / "checkout"
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    for f in listed:
        if (ROOT / f).is_file():
            (src / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / f, src / f)
    subs = {}
    for key in (ref, other):                         # the same file name, two folders
        d = tmp_path / f"student_{key if isinstance(key, int) else 'reference'}"
        d.mkdir()
        subs[key] = d / "submission.gds"
        shutil.copy(files[key], subs[key])
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    env["ONSLEW_BUILD"] = str(tmp_path / "build")
    before = _tree(src)
    procs = {key: subprocess.Popen(["make", "--no-print-directory", "grade", f"LAB={lab}", f"GDS={p}"],
                                   cwd=src, env={**env, "PYTEST_ADDOPTS": "-rA"},
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
             for key, p in subs.items()}
    outs = {key: p.communicate()[0] for key, p in procs.items()}
    after = _tree(src)
    assert after == before, f"the grader wrote into the source tree: {sorted(set(after) ^ set(before))[:10]}"
    for key, out in outs.items():
        serial = {v.id: "PASSED" if v.ok else "FAILED" for v in graded[lab][key].verdicts}
        assert _verdicts(out) == serial, (key, out[-3000:])
        runs = re.findall(r"report (\S+report\.md)", out)
        assert runs and all(r.startswith(str(tmp_path / "build")) for r in runs), out[-2000:]
    a, b = (re.findall(r"report (\S+report\.md)", o)[0] for o in outs.values())
    assert Path(a).parent != Path(b).parent


# ---------------------------------------------------------------- (f)
CASE_LAB = "sdff"          # the case c-tool-exit: lab 1, also through its pytest grader and make
TOOL_CASES = [(lab, prog, way) for lab in LABS for prog in LAB.needed_tools(LAB.read_lab(lab))
              for way in (("cli", "pytest", "make") if lab == CASE_LAB else ("cli",))]


def _graded_lines(out):
    """The lines of out that give points or a verdict."""
    return [ln for ln in out.splitlines() if re.search(r"points|PASS|FAIL", ln)]


@pytest.mark.kitfree
def test_needed_tools_cover_every_kind():
    """Every criterion kind says what it runs (a kind without an entry could not be looked for);
    lab 1 is a lab (the case's)."""
    assert set(LAB.PROGRAMS) == set(LAB.KINDS), sorted(set(LAB.PROGRAMS) ^ set(LAB.KINDS))
    assert CASE_LAB in LABS, LABS


@pytest.mark.parametrize("lab, prog, way", TOOL_CASES or [(None, None, None)],
                         ids=[f"{lab}-{prog}-{way}" for lab, prog, way in TOOL_CASES] or None)
def test_missing_tool_exits_3(lab, prog, way, tmp_path):
    """The case c-tool-exit: the lab's reference graded with `prog` off PATH: exit 3, the
    program named, nothing graded (no points, no PASS, no FAIL, no run folder)."""
    assert (case_dir("c-tool-exit") / "README.md").is_file()
    assert lab, "no lab"
    doc = LAB.read_lab(lab)
    gds = LAB.write_lab_gds(lab, tmp_path / "gds")["reference"][doc["top"] or doc["cell"]]
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    env.update(PATH=path_without(prog, tmp_path), PYTHONDONTWRITEBYTECODE="1")
    if way != "make":              # make's install stamp is the worker's build folder's (pip once)
        env["ONSLEW_BUILD"] = str(tmp_path / "build")
    runs = Path(env["ONSLEW_BUILD"]) / "grade"
    before = sorted(runs.iterdir()) if runs.is_dir() else []
    says = f"nokit: the program `{prog}` is not on PATH"
    if way == "cli":
        p = _grade_cli(lab, gds, env=env)
    elif way == "pytest":
        p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                            f"labs/{lab}", f"--gds={gds}"], cwd=ROOT, capture_output=True, text=True, env=env)
    else:
        p = subprocess.run(["make", "--no-print-directory", "grade", f"LAB={lab}", f"GDS={gds}",
                            f"PYTHON={sys.executable}"], cwd=ROOT, capture_output=True, text=True, env=env)
    out = p.stdout + p.stderr
    if way == "make":
        assert p.returncode == 2 and "Error 3" in out, out
    else:
        assert p.returncode == 3, out
    assert says in out and not _graded_lines(out), out
    assert (sorted(runs.iterdir()) if runs.is_dir() else []) == before, "the grader made a run folder"


@pytest.mark.parametrize("lab", [lab_param(lab) for lab in LABS] or [None])
def test_needed_tools_are_what_grading_runs(graded, lab):
    """The programs of every tool run of (b)'s grading of the lab's reference and faults, counted
    apart, are exactly the lab's needed_tools: none that grading runs goes unlooked-for, none
    is asked for that it does not run."""
    tally = graded[lab]["_tally"]
    ran = sorted({p for kind in tally for p in programs(kind)})
    assert ran == LAB.needed_tools(LAB.read_lab(lab)), tally


def _sub_doc(doc, kinds):
    """doc with its pins criterion and the first criterion of each kind of kinds."""
    return dict(doc, criteria=[c for c in doc["criteria"] if c["kind"] == "pins"]
                + [next(c for c in doc["criteria"] if c["kind"] == k) for k in kinds])


@pytest.mark.parametrize("kind, prog", [("func", "magic"), ("drc", "klayout"), ("lvs", "klayout")])
def test_tool_gone_mid_run_is_nokit(kind, prog, tmp_path, monkeypatch):
    """grade_cells (no look first) on lab 1's reference, pins and one criterion, the program it
    starts off PATH: NoKit naming it, not a verdict. No tool runs."""
    doc = LAB.read_lab(CASE_LAB)
    ref = LAB.write_lab_gds(CASE_LAB, tmp_path)["reference"][doc["cell"]]
    monkeypatch.setenv("PATH", path_without(prog, tmp_path))
    with pytest.raises(NoKit, match=f"the program `{prog}` is not on PATH"):
        G.grade_cells(_sub_doc(doc, [kind]), [ref])


# each criterion that runs a bench on the extraction, with the program its bench starts first
BENCH_CASES = [(next(lab for lab in LABS if any(c["kind"] == k for c in LAB.read_lab(lab)["criteria"])), k, prog)
               for k, prog in (("func", "iverilog"), ("setup", "ngspice"), ("hold", "ngspice"),
                               ("delay", "ngspice"))]


@pytest.mark.parametrize("lab, kind, prog", BENCH_CASES)
def test_tool_gone_in_a_bench_is_nokit(lab, kind, prog, tmp_path, monkeypatch):
    """Each bench criterion's handler (grade_criterion, the extraction given: the cell's hand CDL),
    its bench's first program off PATH: NoKit naming it. No tool runs."""
    from onslew.library.netlist import cdl_path
    assert prog in LAB.PROGRAMS[kind]
    doc = LAB.read_lab(lab)
    c = next(c for c in doc["criteria"] if c["kind"] == kind)
    s = {"wgds": "x", "name": f"nokit_{kind}", "spice": cdl_path(doc["cell"])}
    monkeypatch.setenv("PATH", path_without(prog, tmp_path))
    with pytest.raises(NoKit, match=f"the program `{prog}` is not on PATH"):
        G.grade_criterion(c, doc, G.Result(lab, doc["cell"], "x", tmp_path), s, None)


SET_LABS = [lab for lab in LABS if LAB.read_lab(lab)["top"]]


@pytest.mark.parametrize("kind, prog", [("array", "klayout"), ("block", "openroad")])
def test_tool_gone_in_a_set_is_nokit(kind, prog, tmp_path, monkeypatch):
    """labset.grade_sets (no look first) on a set lab's reference, pins and the array or the
    block, the program it starts off PATH: NoKit naming it, not a verdict."""
    assert SET_LABS, "no lab of a set"
    doc = LAB.read_lab(SET_LABS[0])
    ref = LAB.write_lab_gds(SET_LABS[0], tmp_path)["reference"][doc["top"]]
    monkeypatch.setenv("PATH", path_without(prog, tmp_path))
    with pytest.raises(NoKit, match=f"the program `{prog}` is not on PATH"):
        labset.grade_sets(_sub_doc(doc, [kind]), [ref], G.grade_cells, lambda msg: None)
