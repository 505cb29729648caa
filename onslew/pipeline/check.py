"""One checker for any layout of a library cell:  python3 -m onslew.pipeline.check CELL GDS

CELL is any cell of the library (onslew.library.cells). The cell CELL of GDS is placed between two of
our tap cells (a tapless cell alone fails the latch-up rules and has floating bulks); a cell
without devices (tap, filler) goes between two of our smallest inverter (onslew.library.cells.chain_cell) inside the taps,
so that LVS has something to compare (onslew.layout.arrays.lvs_row). Then, step by step:
  DRC      the kit's full DRC (onslew.tools.drc), zero markers wanted
  LVS      the kit's LVS (onslew.tools.lvs) against the hand CDL of CELL and of our cells in the row
  EXTRACT  Magic R+C extraction (onslew.tools.extract)
  FUNC     the extracted netlist against cells/CELL/CELL.v at each corner (onslew.sim.bykind: by the
           cell's kind)
  CLK2Q    sequential cells: clock to output of the extraction at each corner (onslew.sim.clkq),
           printed beside the library's own layout's (lib/sequential.yaml)
One verdict line per step on stdout; progress on stderr. Later steps still run after a failed
one where they can. Exit 0 when every step passes, 1 when one fails, 2 for a bad input (before
any step), 3 when the kit or a program is missing: every program the steps run (needed_tools:
klayout, which the kit's DRC and LVS scripts start; magic; for any cell but a physical one
ngspice, iverilog and vvp) is looked for on PATH before any step, and a missing one is named
(no verdict line); one that vanishes mid-run is exit 3 too, never a FAIL. A program that runs
and fails is the step's FAIL. The input file is only read.

    python3 -m onslew.pipeline.check CELL GDS [CELL GDS ...]

Several submissions (a teacher's batch; CI's): every input validated before any step, the DRC
of all in one kit DRC run over a gallery of them (the deck's start-up is most of a small run;
each row's markers are its own), then each one's other steps; each submission's lines follow
`=== check k/n: CELL GDS`, and the exit status is the worst.
"""
import argparse
import os
import re
import sys
import time
from pathlib import Path

import klayout.db as db

from onslew import BUILD
from onslew.layout.arrays import file_gallery, lvs_row, row_markers
from onslew.library.build import build
from onslew.library.cells import CellError, desc, kind, kind as cell_kind, names
from onslew.library.netlist import cdl_path, pins, ports, row_instance
from onslew.pdk.kit import kit_root, NoKit, tools
from onslew.pdk.rules import layer
from onslew.pdk.spec import CORNERS
from onslew.pdk.template import T
from onslew.pipeline.lab import PROGRAMS
from onslew.reports.seqcmp import load_f, read
from onslew.sim.bykind import simulate
from onslew.sim.clkq import clk_to_q
from onslew.tools.drc import drc
from onslew.tools.extract import extract
from onslew.tools.lvs import lvs
from onslew.tools.runs import run_dir

REF_PREFIX = "onslew_ref_"         # our copy's name prefix when the cell under check is that cell


class InputError(Exception):
    pass


# -- input validation -----------------------------------------------------------------------

def known_cells():
    return names()


def gds_problem(path):
    """None when path is a complete GDSII stream by its records, else what is wrong with it."""
    data = Path(path).read_bytes()
    if len(data) < 4:
        return f"{len(data)} bytes: too short for a GDS file"
    if data[:4] != b"\x00\x06\x00\x02":
        head = data[:16]
        kind = "a text file" if all(32 <= b < 127 or b in (9, 10, 13) for b in head) else "binary data"
        return f"not a GDSII stream (it starts like {kind}: {head!r})"
    pos, n = 0, len(data)
    while pos < n:
        if pos + 4 > n:
            return f"truncated: a record header is cut at byte {pos} of {n}"
        size, rtype = int.from_bytes(data[pos:pos + 2], "big"), data[pos + 2]
        if size < 4 or size % 2:
            return f"corrupt: record of length {size} at byte {pos}"
        if pos + size > n:
            return f"truncated: a record at byte {pos} needs {size} bytes, {n - pos} left"
        pos += size
        if rtype == 0x04:                         # ENDLIB
            if data[pos:].strip(b"\x00"):
                return f"{n - pos} bytes of data after ENDLIB"
            return None
    return f"truncated: no ENDLIB record (file ends at byte {n})"


def one_top(ly, cell, gds):
    """A submission is one top cell named `cell` (every shape in the file counts): InputError,
    said plainly, for two top cells, the cell wrapped in another top, or another cell."""
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise InputError(f"{gds} has {len(tops)} top cells ({', '.join(tops) or 'none'}); submit one "
                         f"top cell, named {cell}, and nothing else in the file")
    if tops[0] != cell:
        if ly.has_cell(cell) and ly.cell(cell).cell_index() in set(ly.cell(tops[0]).called_cells()):
            raise InputError(f"{gds}: the top cell is {tops[0]}, which holds {cell}: submit {cell} "
                             "itself as the top cell (not placed inside another)")
        names = sorted(c.name for c in ly.each_cell())
        raise InputError(f"{gds}: the top cell is {tops[0]}, not {cell} (its cells: {', '.join(names)})")


def read_layout(gds):
    """The klayout Layout of a GDS file; InputError, said plainly, when it is not one."""
    gds = Path(gds)
    if not gds.exists():
        raise InputError(f"{gds}: no such file")
    if not gds.is_file():
        raise InputError(f"{gds}: not a file")
    bad = gds_problem(gds)
    if bad:
        raise InputError(f"{gds}: {bad}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise InputError(f"{gds}: KLayout cannot read it: {e}")
    return ly


def check_outline(ly, cell, gds):
    """The cell's outline (prBoundary) is one row tall and a whole number of sites wide."""
    lp = layer("prBoundary.boundary")
    bnd = db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(*lp)))
    if bnd.is_empty():
        raise InputError(f"{cell} in {gds} has no cell outline (prBoundary {lp[0]}/{lp[1]}): "
                         "it cannot be placed in a row")
    box = bnd.bbox()
    w, h = box.width() * ly.dbu, box.height() * ly.dbu
    if abs(h - T.H) > ly.dbu / 2:
        raise InputError(f"{cell} in {gds}: outline is {w:.3f} x {h:.3f} um; Onslew rows are {T.H} um tall")
    if abs(w / T.W - round(w / T.W)) > 1e-6 or round(w / T.W) < 1:
        raise InputError(f"{cell} in {gds}: outline width {w:.3f} um is not a whole number of "
                         f"{T.W} um sites")


def pin_problems(ly, cell, names=None):
    """[message] for the pins of the cell's CDL (or `names`, e.g. those of a copy of it): each
    labelled on Metal1.text in the cell itself, over a Metal1 shape of the cell (drawing or pin);
    a label only inside a subcell, or a text of the pin's name on another layer, is named."""
    c = ly.cell(cell)
    lt = tuple(layer("Metal1.text"))
    metal = db.Region(c.begin_shapes_rec(ly.layer(*layer("Metal1.drawing"))))
    metal += db.Region(c.begin_shapes_rec(ly.layer(*layer("Metal1.pin"))))
    texts = {}                                   # name -> [((layer, datatype), point)]
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in c.shapes(li).each(db.Shapes.STexts):
            texts.setdefault(s.text.string, []).append(((info.layer, info.datatype), s.text.trans.disp))
    labels = sorted(n for n, v in texts.items() if any(ld == lt for ld, _ in v))
    um = lambda pt: f"({pt.x * ly.dbu:.3f}, {pt.y * ly.dbu:.3f})"  # noqa: E731
    out = []
    for p in (pins(cell) if names is None else names):
        on = [pt for ld, pt in texts.get(p, []) if ld == lt]
        if not on:
            other = [(ld, pt) for ld, pt in texts.get(p, []) if ld != lt]
            deep = any(s.shape().text.string == p for s in c.begin_shapes_rec(ly.layer(*lt))
                       if s.shape().is_text())
            where = (" (only inside a subcell; put it in the cell itself)" if deep else
                     f" (a text {p} is on layer {other[0][0][0]}/{other[0][0][1]} at {um(other[0][1])}: "
                     "pin labels go on Metal1.text)" if other else "")
            out.append(f"lacks a pin label {p} (text on Metal1.text {lt[0]}/{lt[1]}){where}; "
                       f"labels there: {', '.join(labels) or '(none)'}")
        elif all(metal.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))).is_empty()
                 for pt in on):
            out.append(f"pin label {p} at {um(on[0])} does not sit on a Metal1 shape")
    return out


def validate(cell, gds):
    """Check CELL and GDS; returns the klayout Layout. Raises InputError with a clear message."""
    cells = known_cells()
    if cell not in cells:
        raise InputError(f"{cell} is not a cell of the library (cells/<cell>/cell.yaml); "
                         f"known: {', '.join(cells)}")
    ly = read_layout(gds)
    one_top(ly, cell, gds)
    check_outline(ly, cell, gds)
    bad = pin_problems(ly, cell)
    if bad:
        raise InputError(f"{cell} in {gds}: {bad[0]}")
    return ly


# -- the wrapper: tap | CELL | tap ------------------------------------------------------------

def row_for(cell):
    """Names left to right; None stands for the cell under check (onslew.layout.arrays.lvs_row). A cell
    without devices gives the kit's LVS nothing to compare (an empty layout netlist never
    matches), so it sits between two of our combinational cells: LVS then sees their supplies
    joined through its rails."""
    return lvs_row(cell)


def wrap(cell, src, d):
    """Write d/<cell>_taps.gds: CELL (its tree copied from the Layout src) in the row of row_for,
    between our cells built from source. Cells under CELL whose names clash with ours are renamed
    (in memory). Returns (gds, top)."""
    top_name = f"{cell}_taps"
    row = row_for(cell)
    ours = sorted({n for n in row if n})
    built = build(ours, out=d / "ref")
    alias = {n: (f"{REF_PREFIX}{n}" if n == cell else n) for n in ours}

    c = src.cell(cell)
    reserved = {top_name} | set(alias.values())
    if cell in reserved:
        raise InputError(f"cell name {cell} clashes with the checker's own cells")
    taken = {x.name for x in src.each_cell()}
    for ci in c.called_cells():
        sub = src.cell(ci)
        if sub.name in reserved:
            k = 1
            while f"{sub.name}_{cell}_{k}" in taken:
                k += 1
            sub.name = f"{sub.name}_{cell}_{k}"
            taken.add(sub.name)

    out = db.Layout()
    out.dbu = src.dbu
    top = out.create_cell(top_name)
    refs = {}
    for n in ours:
        ly = db.Layout()
        ly.read(str(built[n][1]))
        refs[n] = out.create_cell(alias[n])
        refs[n].copy_tree(ly.cell(n))
    dut = out.create_cell(cell)
    dut.copy_tree(c)
    names = [dut.name, top.name] + [refs[n].name for n in ours]
    if names != [cell, top_name] + [alias[n] for n in ours]:
        raise RuntimeError(f"cell names changed in the copy: {names}")

    bbox = dut.dbbox_per_layer(out.layer(*layer("prBoundary.boundary")))
    x = 0.0
    for n in row:
        if n is None:
            top.insert(db.DCellInstArray(dut.cell_index(), db.DTrans(x - bbox.left, -bbox.bottom)))
            x += bbox.width()
        else:
            top.insert(db.DCellInstArray(refs[n].cell_index(), db.DTrans(x, 0)))
            x += built[n][0].w
    gds = d / f"{top_name}.gds"
    opt = db.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    out.write(str(gds), opt)
    return gds, top_name


def wrapper_cdl(cell, top, out):
    """CDL of top, the row of row_for. When the cell under check is one of ours in that row (the
    tap between taps), our copies carry another name and no schematic: LVS flattens them into
    the top. Each cell is instantiated by position in its ports() order (its Verilog model's:
    onslew.library.netlist.row_instance, as row_cdl), not in its CDL's own .SUBCKT order."""
    row = row_for(cell)
    text = cdl_path(cell).read_text() + "\n"
    for n in sorted({n for n in row if n and n != cell}):
        text += cdl_path(n).read_text() + "\n"
    body = ""
    for i, n in enumerate(row):
        if n == cell:
            body += f"* {REF_PREFIX}{n}: no devices, no schematic\n"
        else:
            body += row_instance(i, n, cell) + "\n"
    text += f".SUBCKT {top} {' '.join(ports(cell))}\n" + body + ".ENDS\n"
    out.write_text(text)
    return out


# -- the steps -------------------------------------------------------------------------------

STEPS = ("DRC", "LVS", "EXTRACT", "FUNC", "CLK2Q")
# The programs the steps run, from the lab criteria's table (onslew.pipeline.lab.PROGRAMS): DRC
# and LVS as the criteria drc and lvs (the kit's scripts start klayout); EXTRACT, FUNC and CLK2Q
# as the criterion func (Magic's extraction, ngspice, the Verilog model in Icarus); a physical
# cell is extracted and not simulated.


def needed_tools(cells):
    """The programs checking `cells` runs, sorted (a name that is no library cell adds none: it is
    a bad input, exit 2)."""
    known = set(names())
    sim = any(c in known and kind(c) != "physical" for c in cells)
    return sorted({p for k in (("drc", "lvs", "func") if sim else ("drc", "lvs")) for p in PROGRAMS[k]}
                  | {"magic"})


def steps_for(cell):
    """The verdict lines the checker prints for cell, in order: CLK2Q (clock to output at each
    corner, beside the library's own layout of the cell) for a sequential cell only."""
    return (["DRC", "LVS", "EXTRACT"] + ["FUNC"] * len(CORNERS)
            + (["CLK2Q"] * len(CORNERS) if kind(cell) == "sequential" else []))
STEP_OF = {"drc": "DRC", "lvs": "LVS", "sim": "FUNC"}     # onslew.library.cells step -> checker step


def verdicts(out, cell):
    """[(step, 'PASS'|'FAIL', detail)] from the checker's verdict lines on stdout."""
    res = []
    for line in out.splitlines():
        w = line.split(None, 4)
        if len(w) >= 4 and w[0] == "check" and w[1] == cell and w[2] in STEPS:
            res.append((w[2], w[3], w[4] if len(w) > 4 else ""))
    return res


class Report:
    def __init__(self, cell):
        self.cell, self.failed, self.t0 = cell, [], None

    def start(self, step, what):
        self.t0 = time.time()
        print(f"check {self.cell} {step:<8} running: {what} ...", file=sys.stderr, flush=True)

    def verdict(self, step, ok, detail):
        dt = f" [{time.time() - self.t0:.1f} s]" if self.t0 else ""
        print(f"check {self.cell} {step:<8} {'PASS' if ok else 'FAIL'}  {detail}{dt}", flush=True)
        if not ok:
            self.failed.append(step)


def run_name(cell, gds, prefix="check", k=None):
    """The run folder's name: the cell, the file's stem, this process (and the submission's
    index k): two runs on files of the same name at the same time, in one checkout, get folders
    of their own."""
    stem = re.sub(r"[^A-Za-z0-9_.-]", "_", Path(gds).stem)
    return f"{prefix}_{cell}_{stem}_{os.getpid()}" + ("" if k is None else f"_{k}")


def check(cell, gds):
    """Validate, then run every step. Returns the exit status (0, 1 or 2); prints the verdicts."""
    return check_many([(cell, gds)])


def _prepare(cell, gds, name):
    src = validate(cell, gds)                # InputError -> 2, before any step
    inp = Path(gds).resolve()
    for k in (BUILD / "check" / name, BUILD / "check" / f"{name}.old"):
        if k.resolve() in inp.parents:
            raise InputError(f"{gds} lies inside the checker's own run folder {k}; copy it elsewhere")
    d = run_dir("check", name)
    wgds, top = wrap(cell, src, d)
    assert wgds.resolve() != inp
    print(f"check {cell} placed between taps: {wgds}", file=sys.stderr)
    return d, wgds, top


def gallery_drc(entries, kind):
    """{key: [(rule, box um in that layout's coordinates)]} of every layout of entries [(key,
    gds, top)] from ONE kit DRC run over a gallery of them (onslew.layout.arrays.file_gallery, a row
    each, far apart; every marker attributed to the row that holds it). Run folder
    build/<kind>/gallery_<process>."""
    name = f"{kind}_gallery_{os.getpid()}"
    lib, top, rows = file_gallery(entries, name)
    p = run_dir(kind, name) / f"{top}.gds"
    lib.write_gds(str(p))
    return row_markers(drc(p, top, name=name, boxes=True), rows)


def _drc_all(subs):
    """{k: counts or error text} of the DRC of every prepared submission: one kit DRC run on the
    file itself for one submission, one over a gallery of them for several (gallery_drc)."""
    try:
        if len(subs) == 1:
            k, (cell, name, d, wgds, top) = next(iter(subs.items()))
            return {k: drc(wgds, top, name=name)}
        out = {}
        for k, ms in gallery_drc([(k, w, t) for k, (_, _, _, w, t) in subs.items()], "check").items():
            out[k] = {}
            for rule, _ in ms:
                out[k][rule] = out[k].get(rule, 0) + 1
        return out
    except NoKit:
        raise                                # a program gone mid-run: exit 3, never a FAIL
    except (RuntimeError, OSError, ValueError) as e:
        return {k: f"error: {e}" for k in subs}


def check_many(pairs):
    """Check every (cell, gds) of pairs: all validated first (any bad input: InputError, before
    any step), the DRC of all in one kit DRC run (_drc_all), then per submission LVS,
    extraction, simulation (and CLK2Q). With several, each submission's verdict lines follow a
    line `=== check k/n: CELL GDS`. Returns 0 when every step of every submission passes, else 1."""

    kit_root()                               # NoKit -> 3
    tools(needed_tools([cell for cell, _ in pairs]))     # NoKit naming each missing one -> 3
    names, subs = set(), {}
    for k, (cell, gds) in enumerate(pairs):
        validate(cell, gds)
        name = run_name(cell, gds)
        while name in names:
            name += "_"
        names.add(name)
        subs[k] = (cell, name)
    for k, (cell, gds) in enumerate(pairs):
        subs[k] = subs[k] + _prepare(cell, gds, subs[k][1])
    if len(subs) > 1:
        print(f"check: DRC of {len(subs)} submissions in one run (a gallery, a row each)",
              file=sys.stderr, flush=True)
    for cell, *_ in subs.values():
        print(f"check {cell} DRC      running: kit DRC, full rule set (about 20 s) ...",
              file=sys.stderr, flush=True)
    t0 = time.time()
    drcs = _drc_all(subs)
    t_drc = time.time() - t0
    worst = 0
    for k, (cell, name, d, wgds, top) in subs.items():
        if len(subs) > 1:
            print(f"=== check {k + 1}/{len(subs)}: {cell} {pairs[k][1]}", flush=True)
        rep = Report(cell)
        rep.t0 = time.time() - t_drc
        counts = drcs[k]
        if isinstance(counts, str):
            rep.verdict("DRC", False, counts)
        else:
            n = sum(counts.values())
            rep.verdict("DRC", n == 0, f"{n} markers" + (": " + ", ".join(
                f"{r} {v}" for r, v in sorted(counts.items())) if n else ""))

        rep.start("LVS", "kit LVS against the hand CDL (about 7 s)")
        try:
            cdl = wrapper_cdl(cell, top, d / f"{top}.cdl")
            ok, ld = lvs(wgds, cdl, top, name=name)
            rep.verdict("LVS", ok, ("netlists match" if ok else "netlists differ") + f" (see {ld})")
        except NoKit:
            raise
        except (RuntimeError, OSError) as e:
            rep.verdict("LVS", False, f"error: {e}")

        rep.start("EXTRACT", "Magic R+C")
        spice = None
        try:
            spice = extract(wgds, cell, top=top, name=name, row=[n or cell for n in row_for(cell)])
            rep.verdict("EXTRACT", True, str(spice))
        except NoKit:
            raise
        except (RuntimeError, OSError) as e:
            rep.verdict("EXTRACT", False, f"error: {e}")

        for corner in CORNERS:
            rep.start("FUNC", f"{corner}: ngspice on the extraction vs the Verilog model")
            if spice is None:
                rep.verdict("FUNC", False, f"{corner}: not run, no extracted netlist")
                continue
            try:
                r = simulate(cell, spice, corner, name=f"{name}_{corner}")
                rep.verdict("FUNC", r.ok, f"{corner}: {r.summary()}")
            except NoKit:
                raise
            except (RuntimeError, OSError, ValueError) as e:
                rep.verdict("FUNC", False, f"{corner}: error: {e}")

        if cell_kind(cell) == "sequential":
            clk2q(rep, cell, spice, name)

        status = 1 if rep.failed else 0
        print(f"check {cell} {'PASS' if not status else 'FAIL'}" +
              (f"  failed: {', '.join(rep.failed)}" if status else "  every step"), flush=True)
        worst = max(worst, status)
    return worst


def blocks(out):
    """The stdout of a run over several submissions split into [(cell, gds, text)], one per
    `=== check k/n: CELL GDS` block."""
    res = []
    for line in out.splitlines(keepends=True):
        m = re.match(r"^=== check \d+/\d+: (\S+) (.*)$", line)
        if m:
            res.append([m.group(1), m.group(2).strip(), ""])
        elif res:
            res[-1][2] += line
    return [tuple(x) for x in res]


def clk2q(rep, cell, spice, name):
    """Clock to output of the extracted layout at each corner (onslew.sim.clkq, the bench of
    lib/REPORT.md), beside the library's own layout of the cell (lib/sequential.yaml)."""
    d = desc(cell)
    try:
        ref = read().get(cell)
    except (OSError, ValueError):
        ref = None
    load = load_f()
    for corner in CORNERS:
        rep.start("CLK2Q", f"{corner}: clk->{d['output']}, {load * 1e15:g} fF")
        if spice is None:
            rep.verdict("CLK2Q", False, f"{corner}: not run, no extracted netlist")
            continue
        try:
            r = clk_to_q(spice, cell, pins(cell), corner, d["clock"], d["data"], d["output"],
                         load_f=load, name=f"{name}_clkq_{corner}")
            txt = f"{corner}: clk->{d['output']} rise {r['rise']:.4f} ns, fall {r['fall']:.4f} ns"
            if ref and corner in ref["corners"]:
                o = ref["corners"][corner]["ours"]
                txt += f"  (reference layout: rise {o['rise']:.4f}, fall {o['fall']:.4f})"
            rep.verdict("CLK2Q", True, txt)
        except NoKit:
            raise
        except (RuntimeError, OSError, ValueError) as e:
            rep.verdict("CLK2Q", False, f"{corner}: error: {e}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.pipeline.check",
                                 description="DRC, LVS, extraction and functional simulation of one "
                                             "cell of a GDS file, placed between Onslew tap cells. "
                                             "Several CELL GDS pairs: every one checked, their DRC "
                                             "in one kit DRC run.")
    ap.add_argument("cell", help="library cell name (a folder cells/<cell>/ with a cell.yaml)")
    ap.add_argument("gds", help="GDS file holding a cell of that name (only read)")
    ap.add_argument("more", nargs="*", metavar="CELL GDS", help="more submissions, in pairs")
    a = ap.parse_args(argv)
    if len(a.more) % 2:
        ap.error(f"CELL and GDS come in pairs; {a.more[-1]!r} has no partner")
    pairs = [(a.cell, a.gds)] + list(zip(a.more[::2], a.more[1::2]))
    try:
        return check_many(pairs)
    except (InputError, CellError, FileNotFoundError) as e:   # also: a source of CELL is missing
        print(f"check: error: {e}", file=sys.stderr)
        return 2
    except NoKit as e:
        print(f"check: {e}", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
