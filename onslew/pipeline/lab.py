"""A lab: labs/<lab>/lab.yaml read and checked (labs/README.md), its cell or cells, its starter and
reference layouts written as GDS, its criteria table as HANDOUT.md shows it, and the grader's
exit statuses (EXIT). The grader: onslew.pipeline.grade.

A lab asks for one cell (`cell:`) or several (`cells:`): each submission is a GDS of one of them
(its one top cell names which), graded on every criterion.
"""
import datetime
import importlib.util
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import yaml

from onslew import BUILD, ROOT
from onslew.char.seqbench import constraint_index
from onslew.library.cells import names
from onslew.pdk.spec import CORNERS, gate
from onslew.pdk.template import T


LABS = ROOT / "labs"
STAMP = datetime.datetime(2026, 1, 1)      # the GDS files' timestamp: the same bytes on every write
KINDS = ("pins", "drc", "lvs", "func", "setup", "hold", "delay", "template", "array", "block")
SET_KINDS = ("template", "array", "block")        # kinds that grade a set of cells (lab.yaml `top`)
EXIT = {"pass": 0, "fail": 1, "bad": 2, "nokit": 3}
# The programs each kind of criterion runs (onslew.pipeline.grade, onslew.pipeline.labset): the kit's
# DRC and LVS scripts start klayout (onslew.tools.runs.PROGRAMS); func, setup, hold and delay run
# on Magic's extraction in ngspice, func also the cell's Verilog model in Icarus (iverilog, vvp);
# block places and routes with OpenROAD, then the kit's DRC and LVS. pins and template read the
# layout in this process.
PROGRAMS = {"pins": (), "template": (), "drc": ("klayout",), "lvs": ("klayout",), "array": ("klayout",),
            "func": ("magic", "ngspice", "iverilog", "vvp"), "setup": ("magic", "ngspice"),
            "hold": ("magic", "ngspice"), "delay": ("magic", "ngspice"), "block": ("openroad", "klayout")}


class LabError(ValueError):
    """A lab.yaml that does not follow labs/README.md."""


# -- the lab ----------------------------------------------------------------------------------

def lab_path(lab):
    return LABS / lab / "lab.yaml"


def read_lab(lab, path=None):
    """labs/<lab>/lab.yaml validated: {cells, cell (the first), starter, reference, grader,
    criteria, faults (each with its cell)}."""
    p = Path(path or lab_path(lab))
    if not p.exists():
        known = sorted(q.parent.name for q in LABS.glob("*/lab.yaml"))
        raise LabError(f"no lab {lab}: no {p} (labs: {', '.join(known) or 'none'})")
    d = yaml.safe_load(p.read_text())
    if not isinstance(d, dict):
        raise LabError(f"{p}: want a mapping")
    if ("cell" in d) == ("cells" in d):
        raise LabError(f"{p}: want `cell` (one cell) or `cells` (a list), not {'both' if 'cell' in d else 'neither'}")
    d["cells"] = list(d["cells"]) if "cells" in d else [d["cell"]]
    d["cell"] = d["cells"][0]
    for k in ("starter", "reference", "grader", "criteria"):
        if k not in d:
            raise LabError(f"{p}: no `{k}`")
    for c in d["cells"]:
        if c not in names():
            raise LabError(f"{p}: cell {c} is not a library cell")
    d.setdefault("top", None)
    ids = []
    for c in d["criteria"]:
        if not isinstance(c, dict) or not {"id", "kind", "points", "what"} <= set(c):
            raise LabError(f"{p}: a criterion wants id, kind, points and what: {c!r}")
        if c["kind"] not in KINDS:
            raise LabError(f"{p}: criterion {c['id']}: unknown kind {c['kind']} (known: {', '.join(KINDS)})")
        if c["id"] in ids:
            raise LabError(f"{p}: criterion {c['id']} twice")
        if c["kind"] in SET_KINDS and not d["top"]:
            raise LabError(f"{p}: criterion {c['id']} ({c['kind']}) grades a set of cells: lab.yaml needs `top`")
        need = {"lvs": ("w_rel", "l_rel"), "func": ("corner",),
                "setup": ("corner", "d_index", "clk_index", "max_ps"),
                "hold": ("corner", "d_index", "clk_index", "max_ps"),
                "delay": ("corners", "at", "tolerance")}.get(c["kind"], ())
        miss = [k for k in need if k not in c]
        if miss:
            raise LabError(f"{p}: criterion {c['id']} ({c['kind']}) needs {miss}")
        for corner in ([c["corner"]] if "corner" in c else []) + list(c.get("corners") or []):
            if corner not in CORNERS:
                raise LabError(f"{p}: criterion {c['id']}: corner {corner} is not one of "
                               f"SPEC.yaml's ({', '.join(CORNERS)})")
        if c["kind"] == "delay":
            try:
                g = gate(c["tolerance"])
            except Exception as e:      # noqa: BLE001 - SpecError names the gates
                raise LabError(f"{p}: criterion {c['id']}: tolerance: {e}")
            if not {"rel", "abs_ns"} <= set(g):
                raise LabError(f"{p}: criterion {c['id']}: gate {c['tolerance']} has no rel and abs_ns")
            if not all(isinstance(pt, list) and len(pt) == 2 for pt in c["at"]):
                raise LabError(f"{p}: criterion {c['id']}: `at` holds [index_1, index_2] pairs")
        ids.append(c["id"])
    for f in d.get("faults") or []:
        if not isinstance(f, dict) or not {"script", "criterion", "says"} <= set(f):
            raise LabError(f"{p}: a fault wants script, criterion and says: {f!r}")
        if f["criterion"] not in ids + ["bad"]:
            raise LabError(f"{p}: fault {f['script']}: criterion {f['criterion']} is not one of {ids}")
        f.setdefault("cell", d["cell"])
        if f["cell"] not in d["cells"]:
            raise LabError(f"{p}: fault {f['script']}: cell {f['cell']} is not one of the lab's {d['cells']}")
    d["path"] = p
    return d


def needed_tools(doc):
    """The programs grading doc's criteria runs, sorted: the grader looks for each on PATH before
    anything is graded (a missing one is NoKit, exit 3, named)."""
    return sorted({p for c in doc["criteria"] for p in PROGRAMS[c["kind"]]})


def lab_cell(script):
    """The cell that the planted fault `script` damages: its lab.yaml entry's `cell` (the lab's
    cell when it has one). The lab is the script's folder's name (tests/cases/labs/<lab>/)."""
    script = Path(script).resolve()
    doc = read_lab(script.parent.name)
    for f in doc.get("faults") or []:
        if (ROOT / f["script"]).resolve() == script:
            return f["cell"]
    return doc["cell"]


def lab_layout(lab, which, cell=None):
    """The CellBuilder of the lab's starter or reference of `cell` (default the lab's first):
    its layout.py's build(), or build(cell) for a lab of several cells."""
    doc = read_lab(lab)
    cell = cell or doc["cell"]
    path = LABS / lab / doc[which]
    spec = importlib.util.spec_from_file_location(f"labs.{lab}.{which}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    b = mod.build(cell) if len(doc["cells"]) > 1 else mod.build()
    if b.name != cell:
        raise LabError(f"{path} builds {b.name}, not the lab's cell {cell}")
    return b


def write_lab_gds(lab, out=None):
    """build/labs/<lab>/{starter,reference}.gds (a lab of several cells: {starter,reference}_<cell>.gds;
    a lab of a set (`top`): one file each, its top cell `top` placing every cell; make writes
    them). Returns {which: {cell or top: path}}."""
    out = Path(out or BUILD / "labs" / lab)
    out.mkdir(parents=True, exist_ok=True)
    doc = read_lab(lab)
    cells = doc["cells"]
    paths = {}
    for which in ("starter", "reference"):
        paths[which] = {}
        if doc["top"]:
            p = out / f"{which}.gds"
            set_library(doc["top"], [lab_layout(lab, which, c) for c in cells]).write_gds(str(p), timestamp=STAMP)
            paths[which][doc["top"]] = p
            continue
        for cell in cells:
            p = out / (f"{which}.gds" if len(cells) == 1 else f"{which}_{cell}.gds")
            lab_layout(lab, which, cell).library().write_gds(str(p), timestamp=STAMP)
            paths[which][cell] = p
    return paths


def set_library(top, builders):
    """A gdstk library whose top cell `top` places the cells of `builders` (CellBuilders) in a row,
    two sites apart: a set submission."""
    lib = gdstk.Library("onslew", unit=1e-6, precision=1e-9)
    tc = gdstk.Cell(top)
    x = 0.0
    for b in builders:
        lib.add(b.cell)
        tc.add(gdstk.Reference(b.cell, (x, 0)))
        x += b.w + 2 * T.W
    lib.add(tc)
    return lib


def labs():
    """Every lab folder with a lab.yaml, sorted."""
    return sorted(p.parent.name for p in LABS.glob("*/lab.yaml"))


def limits_text(c):
    """The limits of a criterion as the handout states them."""
    k = c["kind"]
    if k == "lvs":
        return f"W within {100 * c['w_rel']:g} %, L within {100 * c['l_rel']:g} % of the reference device"
    if k == "func":
        return f"corner {c['corner']}"
    if k in ("setup", "hold"):
        ci1, ci2 = constraint_index(c["corner"])
        return (f"at most {c['max_ps']:g} ps; corner {c['corner']}, D transition {ci1[c['d_index']]:g} ns, "
                f"CLK transition {ci2[c['clk_index']]:g} ns")
    if k == "drc":
        return "0 markers"
    if k == "template":
        return "boundary, rails, pin bars on site centres, NWell and pSD exactly the template's"
    if k == "array":
        return "0 markers"
    if k == "block":
        return "0 route violations; DRC 0 markers; LVS matches"
    if k == "delay":
        g = gate(c["tolerance"])
        pts = ", ".join(f"({i}, {j})" for i, j in c["at"])
        return (f"cell_rise and cell_fall within {100 * g['rel']:g} % or {1000 * g['abs_ns']:g} ps of "
                f"lib/'s Liberty at (input transition, load) index points {pts}; corners "
                f"{', '.join(c['corners'])}")
    return "every pin"


def criteria_table(doc):
    """The Markdown table of a lab's criteria, points and limits (HANDOUT.md holds it verbatim)."""
    rows = ["| criterion | points | what is checked | limit |", "|---|---|---|---|"]
    for c in doc["criteria"]:
        rows.append(f"| `{c['id']}` | {c['points']} | {c['what']} | {limits_text(c)} |")
    rows.append(f"| total | {total_points(doc)} | | |")
    return rows


def total_points(lab_doc):
    return sum(c["points"] for c in lab_doc["criteria"])


# -- verdicts ---------------------------------------------------------------------------------

@dataclass
class Verdict:
    id: str
    what: str
    points: int
    ok: bool
    message: str
    details: list = field(default_factory=list)
    pictures: list = field(default_factory=list)
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)      # measured values (setup/hold: {D edge: ns})

    @property
    def earned(self):
        return self.points if self.ok else 0


@dataclass
class Result:
    lab: str
    cell: str
    gds: str
    run_dir: Path = None
    bad: str = None                      # a bad submission: why (no criterion graded)
    verdicts: list = field(default_factory=list)

    @property
    def status(self):
        if self.bad:
            return EXIT["bad"]
        return EXIT["pass"] if all(v.ok for v in self.verdicts) else EXIT["fail"]

    def verdict(self, cid):
        return next(v for v in self.verdicts if v.id == cid)

    def earned(self):
        return sum(v.earned for v in self.verdicts)
