"""Release 1: RELEASE.md (what the release holds and the command that reproduces each figure,
written from the committed files), and `make release`, which tags the commit v1.0 only when
UNMET.md holds no row (and UNMET.md is right: onslew.pipeline.unmet finds nothing it gets wrong).

    python3 -m onslew.pipeline.release            tag v1.0, or refuse naming every row that stands
    python3 -m onslew.pipeline.release --write    rewrite RELEASE.md from the committed files
    python3 -m onslew.pipeline.release --check    say whether RELEASE.md is what --write makes

A refusal exits 1 and lists the rows; an existing tag, a dirty tree or a wrong UNMET.md refuse too.
"""
import argparse
import subprocess
import sys

from onslew import ROOT
from onslew.library.cells import desc, names
from onslew.pdk.spec import brief_items, CORNERS, spec
from onslew.pipeline import unmet
from onslew.pipeline.lab import labs, read_lab
from onslew.reports import dlyreport, seqcmp
from onslew.views.libwriter import lib_path

FILE = ROOT / "RELEASE.md"
TAG = "v1.0"
RELEASE = "release_1"


def rows(text=None):
    """Every row of UNMET.md's two tables, as 'figure: ...' / 'item: ...' lines."""
    text = unmet.FILE.read_text() if text is None else text
    out = [f"figure: {r[0]}" for r in unmet.table(text, unmet.FIG_HEAD) or []]
    out += [f"item: {r[0]} ({r[1]}): {r[4]}" for r in unmet.table(text, unmet.ITEM_HEAD) or []]
    return out


def render():
    """RELEASE.md's text from the committed files (cells, SPEC.yaml, lib/, labs/)."""
    s = spec()
    r1 = {it["id"] for it in brief_items() if it["release"] == RELEASE}
    ours = [c for c in names() if c in r1]
    lab_list = [lab for lab in labs() if lab in r1]
    L = ["# Onslew, release 1", "",
         "Written by `python3 -m onslew.pipeline.release --write` from the committed files and the kit's",
         "Liberty files; `tests/test_release.py` fails while this file differs from what that command writes",
         "(`test_release_md_is_current`). `make release` tags the commit "
         f"`{TAG}` only when `UNMET.md` holds no row, and refuses otherwise, naming the rows.", "",
         "## The cells", "", "| cell | kind | what | reproduce |", "|---|---|---|---|"]
    for c in ours:
        d = desc(c)
        L.append(f"| `{c}` | {d['kind']} | {d['summary']} | `make check CELL={c} GDS=build/gds/{c}.gds` |")
    L += ["", "## Corners", "", "| corner | models | VDD | temperature | RC rules |", "|---|---|---|---|---|"]
    for name, c in s["corners"].items():
        L.append(f"| {name} | {c['models']} | {c['vdd']} V | {c['temp_c']} C | {c['rc']} |")
    L += ["", "## Views", "", "| view | file | reproduce |", "|---|---|---|"]
    for corner in CORNERS:
        L.append(f"| Liberty, {corner} | `{lib_path(corner).relative_to(ROOT)}` | `make lib` |")
    L += ["| LEF | `lib/onslew.lef` | `make lef` |",
          "| Verilog (specify delays, register timing checks) | `lib/onslew.v` | `make lib` |",
          "| Verilog with the supply ports (USE_POWER_PINS) | `lib/onslew_pwr.v` | `make lib` |",
          "| the whole library's hand CDL, and as SPICE for ngspice | `lib/onslew.cdl`, `lib/onslew.spice` | `make lib` |",
          "| beside the kit | `lib/REPORT.md` | `make lib`; its calibration `make calibrate` |",
          "| the routed block's picture | `lib/block.png` | `make` |", ""]
    L += ["## Labs", "", "| lab | cells | grade a layout |", "|---|---|---|"]
    for lab in lab_list:
        doc = read_lab(lab)
        L.append(f"| [`{lab}`](labs/{lab}/HANDOUT.md) | {', '.join(f'`{c}`' for c in doc['cells'])} | "
                 f"`make grade LAB={lab} GDS=...` |")
    L += ["", "## Figures against the kit", "",
          "| figure | ours | the kit's | reproduce |", "|---|---|---|---|"]
    L += register_rows(seqcmp.read().values())
    figs = dlyreport.figures()
    k, best = dlyreport.best_kit(figs)
    for c in dlyreport.cells():
        f = figs[dlyreport.CORNERS_R[0]][c]
        L.append(f"| {c} delay per um^2 at {dlyreport.CORNERS_R[0]} (table centre) | {f['per_um2']:.4g} ns/um^2 | "
                 f"{best:.4g} ns/um^2 ({k}, the kit's best) | `make lib` |")
    L += ["", "Everything else beside the kit: [`lib/REPORT.md`](lib/REPORT.md). What is not met yet: "
          "[`UNMET.md`](UNMET.md).", ""]
    return "\n".join(L)


def register_rows(docs):
    """The rows of "Figures against the kit" for our registers (lib/sequential.yaml's documents):
    clock to output at each of SPEC.yaml sdff_targets.clk_to_out_corners, SPEC's ratio (the
    worst edge of ours over the worst edge of the kit's, onslew.reports.seqcmp.clk_to_out)
    beside the two figures it divides, and area."""
    t = spec()["sdff_targets"]
    L = []
    for doc in docs:
        for corner in t["clk_to_out_corners"]:
            r = seqcmp.clk_to_out(doc, corner)
            L.append(f"| {doc['cell']} clock to output at {corner}, {doc['load_pf'] * 1000:g} fF (the worst "
                     f"edge of each: {desc(doc['cell'])['output']} {r['ours_edge']}, {doc['kit_output']} "
                     f"{r['kit_edge']}; extracted, both) | {r['ours']:.4f} ns ({r['ratio']:.3f} x; at most "
                     f"{t['clk_to_out_ratio_max']:g} x) | {r['kit']:.4f} ns ({doc['kit']}) | `make seqcmp` |")
        L.append(f"| {doc['cell']} area | {doc['area_um2']['ours']:.2f} um^2 | {doc['area_um2']['kit']:.2f} "
                 f"um^2 | `make seqcmp` |")
    return L


def write():
    FILE.write_text(render())
    return FILE


def _git(*args, cwd=ROOT):
    return subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True)


def refusals(root=ROOT, unmet_rows=None, unmet_problems=None):
    """Why no release can be cut now (empty: it can)."""
    out = []
    probs = unmet.problems() if unmet_problems is None else unmet_problems
    out += [f"UNMET.md is not right: {p}" for p in probs]
    out += [f"UNMET.md holds a row: {r}" for r in (rows() if unmet_rows is None else unmet_rows)]
    if _git("status", "--porcelain", cwd=root).stdout.strip():
        out.append("the working tree has changes not committed")
    if _git("rev-parse", "-q", "--verify", f"refs/tags/{TAG}", cwd=root).returncode == 0:
        out.append(f"the tag {TAG} exists already")
    if FILE.exists() and FILE.read_text() != render():
        out.append("RELEASE.md is not what `python3 -m onslew.pipeline.release --write` writes")
    return out


def cut(root=ROOT, **kw):
    """Tag v1.0 (exit 0), or refuse (exit 1) printing why."""
    why = refusals(root, **kw)
    if why:
        print(f"release: refused, {len(why)} reason(s):")
        for w in why:
            print(f"  - {w}")
        return 1
    r = _git("tag", "-a", TAG, "-m", "Onslew release 1 (RELEASE.md)", cwd=root)
    if r.returncode != 0:
        print(f"release: git tag failed: {r.stderr.strip()}")
        return 1
    print(f"release: tagged {TAG}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.pipeline.release", description=__doc__.split("\n")[0])
    ap.add_argument("--write", action="store_true", help="rewrite RELEASE.md")
    ap.add_argument("--check", action="store_true", help="is RELEASE.md current?")
    a = ap.parse_args(argv)
    if a.write:
        print(f"release: {write()}")
        return 0
    if a.check:
        ok = FILE.exists() and FILE.read_text() == render()
        print("release: RELEASE.md is current" if ok else "release: RELEASE.md differs: run --write")
        return 0 if ok else 1
    return cut()


if __name__ == "__main__":
    sys.exit(main())
