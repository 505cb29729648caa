"""UNMET.md, the one list: every figure the library does not meet yet and every item of the
brief (spec/BRIEF.yaml) that the project does not hold yet. This module is its one owner: it
gathers every verdict from the committed files (nothing here simulates) and decides from the
project which items of the brief are built, and says what UNMET.md gets wrong.
tests/test_unmet.py holds UNMET.md against it; CI prints both tables and both counts.

Figures (table "Figures not yet met", worded by hand): each source below gives verdicts
(figure, target, measured, met). A row names its figure by the verdict's figure text in its
first column and gives the measured value, as worded here, in its third.
    calibration   lib/calibration.yaml: our bench on the kit's inverter (onslew.reports.report)
    seqcal        lib/seqcal.yaml: the register bench on the kit's flip-flop (onslew.reports.seqcal)
    seqcmp        lib/sequential.yaml: our registers against the kit's (SPEC sdff_targets: clock
                  to output at clk_to_out_corners, area)
    seqreport     the Liberty files, ours and the kit's: D to output at d_to_out_corners, hold
                  (SPEC sdff_targets), and CLK capacitance (not measured yet)
    delay cells   the Liberty files: delay per um^2 against the kit's best (onslew.reports.dlyreport)
    energy        lib/energy.yaml: REPORT.md's energy per cycle against a transient (onslew.reports.energy)
    ci            README.md's "What CI costs": the last 2-cores-alone run against SPEC.yaml
                  gates.ci_minutes_max (ci_verdicts)

Items (table "Not built yet", written by `python3 -m onslew.pipeline.unmet --write`): one row per item
of the brief that is not built. Built is decided here, never typed:
    cell   cells/<id>/ is a library cell: its cell.yaml validates (onslew.library.cells) and its
           layout.py, <id>.cdl and <id>.v are there (the suite signs off every library cell)
    lab    labs/<id>/ holds a non-empty HANDOUT.md and a lab.yaml naming its `starter`,
           `reference` and `grader` (paths in labs/<id>/, each there and not empty); the
           grader is a pytest file (test_*.py) under a path of pytest.ini's testpaths, so CI
           runs it
    fault  a damage entry of a library cell's cell.yaml (CI runs each, tests/test_cells.py) or a
           planted fault in the `faults:` of a built lab's lab.yaml, carrying `brief: <id>`
    piece  by its id: `block`, the block of `make` places every cell of lib/onslew.lef
           (onslew.pipeline.block.block_cells); `handouts_release_N`, every lab of that release holds a
           HANDOUT.md whose every picture is there (at least one). A piece no rule here
           decides is not built.

    python3 -m onslew.pipeline.unmet            both tables' counts, and what UNMET.md gets wrong (exit 1)
    python3 -m onslew.pipeline.unmet --write    rewrite the "Not built yet" table from the project
    python3 -m onslew.pipeline.unmet --print    both tables as UNMET.md holds them and the counts line
                                       `=== N unmet figures, M items not built` (CI prints it)
"""
import argparse
import configparser
import re
import sys
from collections import namedtuple
from pathlib import Path

import yaml

from onslew import ROOT
from onslew.library.cells import CellError, LIB
from onslew.pdk.kit import NoKit
from onslew.pdk.spec import brief_items, spec
from onslew.pipeline import block
from onslew.reports import dlyreport, energy, seqcal, seqcmp, seqreport
from onslew.reports.calreport import cal_verdicts, read_calibration
from onslew.reports.pairs import calibrated

FILE = ROOT / "UNMET.md"
LABS = ROOT / "labs"
FIG_HEAD = "| figure | target | measured | where it is checked | since |"
ITEM_HEAD = "| id | kind | release | use case | what |"
LAB_KEYS = ("starter", "reference", "grader")

Verdict = namedtuple("Verdict", "figure target measured met source")


# -- the figures ------------------------------------------------------------------------------

def _calibration():
    cal = read_calibration()
    out = []
    for p in calibrated():
        for fig, target, got, met in cal_verdicts(p, cal[p.ours]):
            tgt = f"within {100 * target:g} %"
            out.append(Verdict(fig, tgt, f"{100 * got:.1f} %", met, "calibration"))
    return out


def _seqcal():
    out = []
    for fig, target, got, met in seqcal.verdicts(seqcal.read()):
        tgt = f"within {1000 * target:g} ps" if "clk->out" not in fig else f"within {100 * target:g} %"
        out.append(Verdict(fig, tgt, seqcal.measured_text(fig, got), met, "seqcal"))
    return out


def _seqcmp():
    out = []
    for cell, doc in seqcmp.read().items():
        for fig, target, got, met in seqcmp.verdicts(doc):
            out.append(Verdict(f"`{cell}` {fig}", f"at most {target}", str(got), met, "seqcmp"))
    return out


def _seqreport():
    return [Verdict(f"`{cell}` {fig}", f"at most {target}", str(got), met, "seqreport")
            for cell, fig, target, got, met in seqreport.verdicts()]


def _delay():
    return [Verdict(fig, "at least the kit's best", val, met, "delay cells")
            for fig, val, met in dlyreport.verdicts()]


def _energy():
    return [Verdict(fig, "within SPEC gates.arc_resim_vs_table", val, met, "energy")
            for fig, val, met in energy.verdicts()]


CI_FIGURE = "`.ci/run` on a clean clone, 2 cores alone (`taskset -c 0,1`, nothing else running): wall time"
CI_ROW = re.compile(r"^\| 2 cores alone, (.*?) \| ([0-9.]+) min \| ([0-9.]+) CPU-min \|")


def ci_verdicts(text=None, limit=None):
    """[(figure, target minutes, measured, met)] of CI's time on 2 cores alone: the last row of
    README's "What CI costs" table that begins `| 2 cores alone, ` (rows are added in the order
    they are run) against SPEC.yaml gates.ci_minutes_max. No such row is "not measured", never
    met; such a row that cannot be read is an error."""
    text = (ROOT / "README.md").read_text() if text is None else text
    limit = float(spec()["gates"]["ci_minutes_max"]) if limit is None else limit
    rows = [ln for ln in text.splitlines() if ln.startswith("| 2 cores alone, ")]
    if not rows:
        return [(CI_FIGURE, limit, "not measured", False)]
    m = CI_ROW.match(rows[-1])
    if not m:
        raise ValueError(f"README.md: cannot read the CI row {rows[-1]!r}")
    got = float(m.group(2))
    return [(CI_FIGURE, limit, f"{m.group(2)} min ({m.group(1)}; {m.group(3)} CPU-min)", got <= limit)]


def _ci():
    return [Verdict(fig, f"at most {target:g} min (SPEC.yaml gates.ci_minutes_max)", got, met, "ci")
            for fig, target, got, met in ci_verdicts()]


SOURCES = {"calibration": _calibration, "seqcal": _seqcal, "seqcmp": _seqcmp,
           "seqreport": _seqreport, "delay cells": _delay, "energy": _energy, "ci": _ci}


def verdicts(sources=None):
    """Every figure's verdict, source by source."""
    return [v for name, fn in (sources or SOURCES).items() for v in fn()]


# -- what is built ----------------------------------------------------------------------------

def testpaths(root=ROOT):
    """The folders CI's pytest collects (pytest.ini testpaths)."""
    cp = configparser.ConfigParser()
    cp.read(Path(root) / "pytest.ini")
    paths = cp.get("pytest", "testpaths", fallback="").split()
    return [(Path(root) / p).resolve() for p in paths]


def _there(p):
    return p.exists() and (any(p.iterdir()) if p.is_dir() else p.stat().st_size > 0)


def lab_status(lab, labs=LABS, collected=None):
    """(built, why not / what it holds) of labs/<lab>/."""
    d = Path(labs) / lab
    if not d.is_dir():
        return False, f"no {d}"
    h = d / "HANDOUT.md"
    if not _there(h):
        return False, f"no {h} (or empty)"
    y = d / "lab.yaml"
    if not y.exists():
        return False, f"no {y}"
    try:
        doc = yaml.safe_load(y.read_text())
    except yaml.YAMLError as e:
        return False, f"{y}: not YAML: {e}"
    if not isinstance(doc, dict):
        return False, f"{y}: not a mapping"
    for k in LAB_KEYS:
        if not isinstance(doc.get(k), str):
            return False, f"{y}: no `{k}` path"
        p = (d / doc[k]).resolve()
        if d.resolve() not in p.parents and p != d.resolve():
            return False, f"{y}: `{k}` {doc[k]} is not inside {d}"
        if not _there(p):
            return False, f"{y}: `{k}` {doc[k]} is not there (or empty)"
    g = (d / doc["grader"]).resolve()
    if not (g.is_file() and g.name.startswith("test_") and g.suffix == ".py"):
        return False, f"{y}: the grader {doc['grader']} is not a pytest file (test_*.py)"
    tp = testpaths() if collected is None else [Path(c).resolve() for c in collected]
    if not any(t == g or t in g.parents for t in tp):
        return False, f"the grader {g} is not under pytest.ini's testpaths: CI does not run it"
    return True, doc


def cell_status(cell, lib=None):
    """(built, why not) of cells/<cell>/: a library cell with its sources."""
    lib = lib or LIB
    if cell not in lib.names():
        return False, f"no {lib.root / cell / 'cell.yaml'}"
    try:
        lib.desc(cell)
    except CellError as e:
        return False, str(e)
    for f in ("layout.py", f"{cell}.cdl", f"{cell}.v"):
        if not (lib.root / cell / f).exists():
            return False, f"no {lib.root / cell / f}"
    return True, ""


def fault_carriers(lib=None, labs=LABS, collected=None):
    """{brief id: [where]} of the running planted faults that carry `brief: <id>`: damage
    entries of built library cells and faults of built labs."""
    lib = lib or LIB
    out = {}
    for c in lib.names():
        if not cell_status(c, lib)[0]:
            continue
        for k, e in enumerate(lib.damage(c)):
            if e.get("brief"):
                out.setdefault(e["brief"], []).append(f"{c} damage {k + 1} ({e['what']})")
    for it in brief_items("lab"):
        ok, doc = lab_status(it["id"], labs, collected)
        if not ok:
            continue
        for k, f in enumerate(doc.get("faults") or []):
            if isinstance(f, dict) and f.get("brief"):
                out.setdefault(f["brief"], []).append(f"lab {it['id']} fault {k + 1}")
    return out


def lef_macros():
    return re.findall(r"^MACRO (\S+)$", (ROOT / "lib" / "onslew.lef").read_text(), re.M)


def block_built():
    missing = sorted(set(lef_macros()) - set(block.block_cells()))
    return not missing, f"the block does not place {', '.join(missing)}" if missing else ""


def handouts_built(release, labs=LABS):
    bad = []
    for it in brief_items("lab"):
        if it["release"] != release:
            continue
        h = Path(labs) / it["id"] / "HANDOUT.md"
        if not _there(h):
            bad.append(f"no {h.relative_to(Path(labs).parent)}")
            continue
        pics = re.findall(r"!\[[^\]]*\]\(([^)\s]+)", h.read_text())
        if not pics:
            bad.append(f"{h.name} of {it['id']} has no picture")
        bad += [f"{it['id']}: picture {p} is not there" for p in pics if not (h.parent / p).exists()]
    return not bad, "; ".join(bad)


def item_status(item, lib=None, labs=LABS, collected=None, carriers=None):
    """(built, why not) of one item of the brief."""
    kind, iid = item["kind"], item["id"]
    if kind == "cell":
        return cell_status(iid, lib)
    if kind == "lab":
        ok, why = lab_status(iid, labs, collected)
        return ok, ("" if ok else why)
    if kind == "fault":
        carriers = fault_carriers(lib, labs, collected) if carriers is None else carriers
        return (True, "") if carriers.get(iid) else (False, f"no running planted fault says brief: {iid}")
    if iid == "block":
        return block_built()
    m = re.fullmatch(r"handouts_(release_\d+)", iid)
    if m:
        return handouts_built(m.group(1), labs)
    return False, f"no rule of onslew/pipeline/unmet.py decides the piece {iid}"


def unbuilt(lib=None, labs=LABS, collected=None):
    """[(item, why)] of the brief's items that are not built, in the brief's order."""
    carriers = fault_carriers(lib, labs, collected)
    out = []
    for it in brief_items():
        ok, why = item_status(it, lib, labs, collected, carriers)
        if not ok:
            out.append((it, why))
    return out


# -- UNMET.md ---------------------------------------------------------------------------------

def _cells(row):
    return [c.strip() for c in row.strip().strip("|").split("|")]


def span(lines, head):
    """(a, b): the lines [a, b) of the table whose header line is `head` (None if there is none)."""
    if head not in lines:
        return None
    a = b = lines.index(head)
    while b < len(lines) and lines[b].startswith("|"):
        b += 1
    return a, b


def table(text, head):
    """The rows (lists of cells) of the table under the header line `head`."""
    lines = text.splitlines()
    s = span(lines, head)
    if s is None:
        return None
    return [_cells(ln) for ln in lines[s[0] + 1:s[1]]
            if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", ln.strip())]


def _gives(cell, measured):
    return re.search(rf"(?<![\d.]){re.escape(measured)}(?![\d])", cell) is not None


def figure_problems(text, vs):
    rows = table(text, FIG_HEAD)
    if rows is None:
        return [f"UNMET.md has no table headed `{FIG_HEAD}`"]
    out = []
    for r in rows:
        if len(r) != 5:
            out.append(f"figure row {r[0][:60]!r}: want 5 columns, got {len(r)}")
    rows = [r for r in rows if len(r) == 5]
    for v in vs:
        mine = [r for r in rows if v.figure in r[0]]
        if len(mine) > 1:
            out.append(f"{v.figure}: {len(mine)} rows")
        if not v.met and not mine:
            out.append(f"{v.figure} misses its target ({v.target}: {v.measured}) and UNMET.md has no row for it")
        elif not v.met and not any(_gives(r[2], v.measured) for r in mine):
            out.append(f"{v.figure}: the UNMET.md row does not give the measured {v.measured}")
        elif v.met and mine:
            out.append(f"{v.figure} is met ({v.measured}) but UNMET.md still lists it")
    for r in rows:
        if not any(v.figure in r[0] for v in vs):
            out.append(f"the figure row {r[0][:80]!r} names no figure that a check gives "
                       f"(onslew/pipeline/unmet.py SOURCES)")
    return out


def item_row(item):
    return [item["id"], item["kind"], item["release"].replace("release_", ""),
            str(item.get("use_case", "")), item["what"]]


def item_problems(text, missing):
    rows = table(text, ITEM_HEAD)
    if rows is None:
        return [f"UNMET.md has no table headed `{ITEM_HEAD}`"]
    out = []
    by_id = {}
    for r in rows:
        by_id.setdefault(r[0], []).append(r)
    known = {it["id"]: it for it in brief_items()}
    want = {it["id"]: (it, why) for it, why in missing}
    for iid, rs in by_id.items():
        if iid not in known:
            out.append(f"the row {iid!r} names no item of the brief (spec/BRIEF.yaml)")
        elif iid not in want:
            out.append(f"{iid} is built but UNMET.md still lists it")
        elif len(rs) > 1:
            out.append(f"{iid}: {len(rs)} rows")
        elif rs[0] != item_row(known[iid]):
            out.append(f"{iid}: the row is not the brief's ({' | '.join(item_row(known[iid]))})")
    for iid, (it, why) in want.items():
        if iid not in by_id:
            out.append(f"{iid} ({it['kind']}) is not built ({why}) and UNMET.md has no row for it")
    return out


def problems(text=None, vs=None, missing=None):
    """What UNMET.md (its text) gets wrong about the figures and the brief."""
    text = FILE.read_text() if text is None else text
    vs = verdicts() if vs is None else vs
    missing = unbuilt() if missing is None else missing
    return figure_problems(text, vs) + item_problems(text, missing)


def render_items(missing):
    lines = [ITEM_HEAD, "|---|---|---|---|---|"]
    return lines + ["| " + " | ".join(item_row(it)) + " |" for it, _ in missing]


def write_items(missing=None, path=FILE):
    """Rewrite the "Not built yet" table of UNMET.md (the rest of the file is kept)."""
    missing = unbuilt() if missing is None else missing
    path = Path(path)
    lines = path.read_text().splitlines()
    if span(lines, ITEM_HEAD) is None:
        raise ValueError(f"{path} has no table headed `{ITEM_HEAD}`")
    a, b = span(lines, ITEM_HEAD)
    path.write_text("\n".join(lines[:a] + render_items(missing) + lines[b:]) + "\n")
    return path


def printout(text=None):
    """Both tables of UNMET.md (its text) and the counts line, as CI prints them."""
    text = FILE.read_text() if text is None else text
    lines = text.splitlines()
    out = []
    for head, title in ((FIG_HEAD, "unmet figures"), (ITEM_HEAD, "items not built")):
        if span(lines, head) is None:
            raise ValueError(f"UNMET.md has no table headed `{head}`")
        a, b = span(lines, head)
        out += [f"=== {title} (UNMET.md):"] + lines[a:b]
    n_fig, n_item = len(table(text, FIG_HEAD)), len(table(text, ITEM_HEAD))
    out.append(f"=== {n_fig} unmet figures, {n_item} items not built")
    return out


def main(argv=None):
    try:
        return _main(argv)
    except NoKit as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 3


def _main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.pipeline.unmet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--write", action="store_true", help='rewrite the "Not built yet" table')
    ap.add_argument("--print", action="store_true", help="print both tables and the counts (CI)")
    a = ap.parse_args(argv)
    if a.print:
        print("\n".join(printout()))
        return 0
    missing = unbuilt()
    if a.write:
        print(f"unmet: {write_items(missing)}: {len(missing)} items not built")
    vs = verdicts()
    for it, why in missing:
        print(f"not built: {it['id']} ({it['kind']}): {why}")
    bad = problems(vs=vs, missing=missing)
    for p in bad:
        print(f"UNMET.md: {p}")
    print(f"=== {sum(not v.met for v in vs)} unmet figures, {len(missing)} items not built")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
