"""A lab: labs/<lab>/lab.yaml read and checked (labs/README.md), its cell, its starter and
reference layouts written as GDS, its criteria table as HANDOUT.md shows it, and the grader's
exit statuses (EXIT). The grader: onslew.pipeline.grade.
"""
import importlib.util
from pathlib import Path

import yaml

from onslew import BUILD, ROOT
from onslew.char.seqbench import constraint_index
from onslew.library.cells import names
from onslew.pdk.spec import CORNERS


LABS = ROOT / "labs"
KINDS = ("pins", "drc", "lvs", "func", "setup", "hold")
EXIT = {"pass": 0, "fail": 1, "bad": 2, "nokit": 3}


class LabError(ValueError):
    """A lab.yaml that does not follow labs/README.md."""


# -- the lab ----------------------------------------------------------------------------------

def lab_path(lab):
    return LABS / lab / "lab.yaml"


def read_lab(lab, path=None):
    """labs/<lab>/lab.yaml validated: {cell, starter, reference, grader, criteria, faults}."""
    p = Path(path or lab_path(lab))
    if not p.exists():
        known = sorted(q.parent.name for q in LABS.glob("*/lab.yaml"))
        raise LabError(f"no lab {lab}: no {p} (labs: {', '.join(known) or 'none'})")
    d = yaml.safe_load(p.read_text())
    if not isinstance(d, dict):
        raise LabError(f"{p}: want a mapping")
    for k in ("cell", "starter", "reference", "grader", "criteria"):
        if k not in d:
            raise LabError(f"{p}: no `{k}`")
    if d["cell"] not in names():
        raise LabError(f"{p}: cell {d['cell']} is not a library cell")
    ids = []
    for c in d["criteria"]:
        if not isinstance(c, dict) or not {"id", "kind", "points", "what"} <= set(c):
            raise LabError(f"{p}: a criterion wants id, kind, points and what: {c!r}")
        if c["kind"] not in KINDS:
            raise LabError(f"{p}: criterion {c['id']}: unknown kind {c['kind']} (known: {', '.join(KINDS)})")
        if c["id"] in ids:
            raise LabError(f"{p}: criterion {c['id']} twice")
        need = {"lvs": ("w_rel", "l_rel"), "func": ("corner",),
                "setup": ("corner", "d_index", "clk_index", "max_ps"),
                "hold": ("corner", "d_index", "clk_index", "max_ps")}.get(c["kind"], ())
        miss = [k for k in need if k not in c]
        if miss:
            raise LabError(f"{p}: criterion {c['id']} ({c['kind']}) needs {miss}")
        if "corner" in c:
            if c["corner"] not in CORNERS:
                raise LabError(f"{p}: criterion {c['id']}: corner {c['corner']} is not one of "
                               f"SPEC.yaml's ({', '.join(CORNERS)})")
        ids.append(c["id"])
    for f in d.get("faults") or []:
        if not isinstance(f, dict) or not {"script", "criterion", "says"} <= set(f):
            raise LabError(f"{p}: a fault wants script, criterion and says: {f!r}")
        if f["criterion"] not in ids + ["bad"]:
            raise LabError(f"{p}: fault {f['script']}: criterion {f['criterion']} is not one of {ids}")
    d["path"] = p
    return d


def lab_cell(script):
    """The cell of the lab whose planted-fault folder (tests/cases/labs/<lab>/) holds `script`."""
    return read_lab(Path(script).resolve().parent.name)["cell"]


def lab_layout(lab, which):
    """The CellBuilder of the lab's starter or reference (its layout.py's build())."""
    doc = read_lab(lab)
    path = LABS / lab / doc[which]
    spec = importlib.util.spec_from_file_location(f"labs.{lab}.{which}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    b = mod.build()
    if b.name != doc["cell"]:
        raise LabError(f"{path} builds {b.name}, not the lab's cell {doc['cell']}")
    return b


def write_lab_gds(lab, out=None):
    """build/labs/<lab>/{starter,reference}.gds (make writes them). Returns {which: path}."""
    out = Path(out or BUILD / "labs" / lab)
    out.mkdir(parents=True, exist_ok=True)
    paths = {}
    for which in ("starter", "reference"):
        p = out / f"{which}.gds"
        lab_layout(lab, which).library().write_gds(str(p))
        paths[which] = p
    return paths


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
