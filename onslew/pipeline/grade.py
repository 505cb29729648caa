"""The lab grader: a student's layout of a library cell, criterion by criterion, in words a
student can act on. What a lab grades, its points and its limits are in labs/<lab>/lab.yaml
(labs/README.md); the lab's HANDOUT.md says the same in prose.

    python3 -m onslew.pipeline.grade LAB GDS [GDS ...]     (make grade LAB=sdff GDS=...; or the lab's
                                                   pytest grader: pytest labs/<lab> --gds=...)

Before any criterion the file must be a GDS whose one top cell is the lab's cell, with a cell
outline one row tall and a whole number of sites wide (else: a bad submission, exit 2, told
plainly: two top cells, the cell wrapped in another top, no such cell, ...). Then, by kind:
  pins   every pin of the cell labelled on Metal1.text over its own Metal1 shape (a label on
         another layer is named); the later criteria need the pins and are not run without them
  drc    the kit's DRC, the cell between two tap cells (onslew.pipeline.check.wrap): zero markers; every
         marker is listed with its rule and where it lies in the submitted cell's coordinates,
         and circled in a picture of the layout
  lvs    the layout's devices and nets against the reference CDL (the hand CDL of the cell): the
         kit's LVS extracts the row, KLayout's netlist comparer compares it with the reference
         device sizes ignored (topology), then every device's W and L must lie within the
         stated limits of the reference device it matches (named)
  func   the register bench (onslew.sim.seq) on the Magic R+C extraction at a corner against the
         cell's Verilog model; a waveform picture when it fails
  setup, hold   measured on the extraction at a corner (onslew.char.seqcons's bisection, both D
         edges, at the stated D and CLK transitions): at most the stated limit
Each submission gets its own run folder under onslew.BUILD (ONSLEW_BUILD; the grader writes
nowhere else): report.md, report.xml (JUnit), pictures. Several files are graded in one run,
their DRC in one kit DRC run.

Exit status: 0 every criterion passes, 1 one fails, 2 a bad submission, 3 a missing kit or tool
(`nokit`): every program the lab's criteria run (onslew.pipeline.lab.needed_tools: klayout, which
the kit's DRC and LVS scripts start, magic, ngspice, iverilog, vvp, openroad) is looked for on
PATH before anything is graded, and a missing one is named; no criterion gets points or a FAIL.
"""
import argparse
import hashlib
import os
import re
import resource
import sys
import time
from dataclasses import replace
from pathlib import Path
from xml.sax.saxutils import escape

import klayout.db as db

from onslew.char import seqbench, seqcons
from onslew.char.comb import run_point
from onslew.layout.picture import Note, png
from onslew.library.cells import kind as kind_of
from onslew.library.netlist import pininfo
from onslew.pdk import liberty
from onslew.pdk.conventions import conventions
from onslew.pdk.kit import kit_root, NoKit, tools
from onslew.pdk.spec import gate
from onslew.pipeline.check import (check_outline, gallery_drc, InputError, one_top, pin_problems,
    read_layout, row_for, run_name, wrap, wrapper_cdl)
from onslew.pipeline import labset
from onslew.pipeline.lab import EXIT, LabError, needed_tools, read_lab, Result, total_points, Verdict, write_lab_gds
from onslew.sim.bykind import simulate
from onslew.sim.waves import read_wrdata
from onslew.tools.extract import extract
from onslew.tools.lvs import extract_net
from onslew.tools.runs import run_dir
from onslew.views.libwriter import lib_path


RSHUNT = "1e12"       # ohm from every node to ground in the setup and hold benches (_constraint)


# -- the submission ---------------------------------------------------------------------------

def read_submission(cells, gds):
    """(cell, layout) of a submission whose one top cell is one of `cells` (the lab's), outlined as
    a cell of the row; InputError (a bad submission) with a plain message otherwise."""
    ly = read_layout(gds)
    tops = [c.name for c in ly.top_cells()]
    held = [c for c in cells if c in tops] or [c for c in cells if ly.has_cell(c)]
    if len(cells) > 1 and len(tops) == 1 and not held:
        raise InputError(f"{gds}: the top cell is {tops[0]}; the lab asks for one of {', '.join(cells)}")
    cell = (held or cells)[0]
    one_top(ly, cell, gds)
    check_outline(ly, cell, gds)
    return cell, ly


def dut_offset(wgds, top, cell):
    """(dx, dy) um of the submitted cell inside the wrapped row (markers back to its coordinates)."""
    ly = db.Layout()
    ly.read(str(wgds))
    for inst in ly.cell(top).each_inst():
        if inst.cell.name == cell:
            t = inst.dcplx_trans
            return t.disp.x, t.disp.y
    raise ValueError(f"{wgds}: no instance of {cell} in {top}")


# -- LVS: topology, then sizes -----------------------------------------------------------------

def _sch_name(n):
    """A flattened schematic device or net name ('1.N1' of instance X1's MN1) as the CDL says it."""
    return n.split(".", 1)[1] if "." in n else n


def _read_netlists(extracted, cdl):
    lay, sch = db.Netlist(), db.Netlist()
    lay.read(str(extracted), db.NetlistSpiceReader())
    sch.read(str(cdl), db.NetlistSpiceReader())
    top = next(sch.each_circuit_top_down())
    for c in list(sch.each_circuit()):
        if c.name != top.name:
            sch.flatten_circuit(c)
    lay.simplify()
    sch.simplify()
    return lay, sch


def _compare(lay, sch, w_rel=None, l_rel=None):
    """(matched, xref) of KLayout's netlist comparer: sizes ignored (topology) when w_rel is None."""
    for nl in (lay, sch):
        for dc in nl.each_device_class():
            if w_rel is None:
                eq = db.EqualDeviceParameters(dc.parameter_id("W"), 0.0, 1e9) \
                    + db.EqualDeviceParameters(dc.parameter_id("L"), 0.0, 1e9)
            else:
                eq = db.EqualDeviceParameters(dc.parameter_id("W"), 0.0, w_rel) \
                    + db.EqualDeviceParameters(dc.parameter_id("L"), 0.0, l_rel)
            dc.equal_parameters = eq
    xref = db.NetlistCrossReference()
    ok = db.NetlistComparer().compare(lay, sch, xref)
    return ok, xref


def lvs_problems(extracted, cdl, w_rel, l_rel):
    """(topology_ok, [message]) of the extracted row against the reference CDL: the topology
    with sizes ignored (nets and devices of the reference that have no equal, named as the CDL
    names them; the layout's pin labels on the nets the reference gives those names), then each
    matched device's W and L against the limits."""
    X = db.NetlistCrossReference
    lay, sch = _read_netlists(extracted, cdl)
    ok, xref = _compare(lay, sch)
    pins = _pin_names(sch)
    out, nets, devs, extra_nets, extra_devs = [], [], [], 0, []
    for cp in xref.each_circuit_pair():
        for p in xref.each_net_pair(cp):
            a, b, st = p.first(), p.second(), p.status()
            if b is not None and a is not None and b.name in pins and a.name != b.name:
                out.append(f"the net labelled {a.name or '(no label)'} in the layout is wired as the "
                           f"reference's {b.name}")
            if st in (X.Match, X.MatchWithWarning):
                continue
            if b is not None:
                nets.append(_sch_name(b.name))
            else:
                extra_nets += 1
        for p in xref.each_device_pair(cp):
            a, b, st = p.first(), p.second(), p.status()
            if st in (X.Match, X.MatchWithWarning):
                continue
            if b is not None:
                devs.append(f"M{_sch_name(b.name)}")
            elif a is not None:
                extra_devs.append(f"{a.device_class().name.lower()} W {a.parameter('W'):.3g} L "
                                  f"{a.parameter('L'):.3g}")
    n_l = sum(1 for c in lay.each_circuit() for _ in c.each_device())
    n_s = sum(1 for c in sch.each_circuit() for _ in c.each_device())
    if not ok:
        sup = {"VDD", "VSS"}
        named = sorted(n for n in nets if n not in sup) or sorted(nets)
        devs = sorted(devs)
        msg = []
        if n_l != n_s:
            msg.append(f"the layout holds {n_l} transistors, the reference {n_s}")
        if named:
            msg.append("the reference's nets " + ", ".join(named) + " are connected differently in "
                       "the layout" + (f" ({extra_nets} layout net(s) with no equal)" if extra_nets else ""))
        if devs:
            msg.append("the reference's devices " + ", ".join(devs) + " have no equal")
        if extra_devs:
            msg.append("layout devices with no equal: " + "; ".join(extra_devs))
        out = msg + out or ["the layout's devices and nets differ from the reference"]
        return False, out
    if out:                                   # the topology matches, the pin labels do not
        return True, out
    for cp in xref.each_circuit_pair():
        for p in xref.each_device_pair(cp):
            a, b = p.first(), p.second()
            for par, rel in (("W", w_rel), ("L", l_rel)):
                got, ref = a.parameter(par), b.parameter(par)
                if abs(got / ref - 1) > rel + 1e-9:
                    out.append(f"device M{_sch_name(b.name)}: {par} {got:.3g} um drawn, the reference's "
                               f"{ref:.3g} um; allowed {ref * (1 - rel):.3g}-{ref * (1 + rel):.3g} um")
    return True, out


def _pin_names(nl):
    top = next(nl.each_circuit_top_down())
    return {p.name() for p in top.each_pin()}


# -- pictures ---------------------------------------------------------------------------------

def marker_picture(wgds, top, markers, out):
    """The wrapped row with every DRC marker circled (markers: [(rule, (x0, y0, x1, y1))] um)."""
    notes = []
    for rule, (x0, y0, x1, y1) in markers:
        r = max(x1 - x0, y1 - y0, 0.3)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        notes.append(Note(cx - r, cy - r, cx + r, cy + r, rule, kind="circle"))
    return png(wgds, out, top=top, width=1400, height=700, notes=notes)


def wave_picture(run_dir, out, title, names=("clk", "d", "q"), labels=("CLK", "D", "output")):
    """The waveforms of a failed run (its wave.txt: the register bench's CLK, D and output, or
    the combinational bench's inputs and outputs), one panel each."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, w = read_wrdata(Path(run_dir) / "wave.txt", list(names))
    t = [x * 1e9 for x in t]
    fig, axs = plt.subplots(len(names), 1, figsize=(10, 1.7 * len(names)), sharex=True)
    for ax, k, lab in zip(axs, names, labels):
        ax.plot(t, w[k], lw=1)
        ax.set_ylabel(f"{lab} (V)")
        ax.grid(alpha=0.3)
    axs[0].set_title(title, fontsize=9)
    axs[-1].set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return Path(out)


# -- grading ----------------------------------------------------------------------------------

# {(lab, lab.yaml's text, the file's SHA-256): Result} of this process: a file graded again (the
# same bytes, for the same lab.yaml) gets the first grading's result (CI grades each lab's
# reference in tests/test_labs.py and in the lab's own pytest grader, on one worker)
_GRADED = {}


def _key(lab, doc, gds):
    return lab, doc["path"].read_text(), hashlib.sha256(Path(gds).read_bytes()).hexdigest()


def grade_many(lab, files, progress=True):
    """Grade every file of `files` for lab; [Result] in the same order. A lab of a set of cells
    (lab.yaml `top`) grades each file as the set (onslew.pipeline.labset). A file this process
    has graded already (by content) is not graded again."""
    kit_root()                                # NoKit -> 3, before anything
    doc = read_lab(lab)
    tools(needed_tools(doc))                  # every program the criteria run, or NoKit naming each

    def say(msg):
        if progress:
            print(f"grade {lab}: {msg}", file=sys.stderr, flush=True)
    keys = [_key(lab, doc, f) if Path(f).is_file() else None for f in files]
    todo = [f for f, k in zip(files, keys) if k is None or k not in _GRADED]
    if todo:
        if doc.get("top"):
            res = labset.grade_sets(doc, todo, grade_cells, say)
            for r in res:
                write_reports(r, doc)
        else:
            res = grade_cells(doc, todo, say)
        for f, r in zip(todo, res):
            if Path(f).is_file():
                _GRADED[_key(lab, doc, f)] = r
        fresh = dict(zip(map(str, todo), res))
    else:
        fresh = {}
    return [fresh[str(f)] if str(f) in fresh else _GRADED[k] for f, k in zip(files, keys)]


def grade_cells(doc, files, say=lambda msg: None, tag="grade"):
    """Grade every file of `files` (each one cell of doc's) on doc's criteria; [Result]."""
    lab = doc["path"].parent.name
    crit = doc["criteria"]
    res, subs = [], {}
    for k, gds in enumerate(files):
        r = Result(lab, doc["cell"], str(gds))
        res.append(r)
        try:
            cell, ly = read_submission(doc["cells"], gds)
        except InputError as e:
            r.bad = str(e)
            continue
        r.cell = cell
        r.run_dir = run_dir("grade", run_name(cell, gds, tag, k))
        name = r.run_dir.name
        pins = pin_problems(ly, cell)
        subs[k] = {"ly": ly, "name": name, "pins": pins}
        if not pins:
            try:
                wgds, top = wrap(cell, ly, r.run_dir)
            except InputError as e:
                r.bad = str(e)
                del subs[k]
                continue
            subs[k].update(wgds=wgds, top=top, offset=dut_offset(wgds, top, cell))
    # DRC of every wrapped submission in one kit DRC run
    drcs = {}
    wrapped = {k: s for k, s in subs.items() if "wgds" in s}
    if wrapped and any(c["kind"] == "drc" for c in crit):
        say(f"kit DRC of {len(wrapped)} submission(s), one run (about 20 s)")
        drcs = _drc(wrapped)
    for k, s in subs.items():
        r = res[k]
        say(f"{r.gds}: grading")
        for c in crit:
            t0 = time.time()
            v = grade_criterion(c, doc, r, s, drcs.get(k))
            v.seconds = time.time() - t0
            r.verdicts.append(v)
        write_reports(r, doc)
    for r in res:
        if r.bad:
            r.run_dir = r.run_dir or run_dir("grade", run_name(r.cell, r.gds, tag, res.index(r)))
            write_reports(r, doc)
    return res


def _drc(wrapped):
    """{k: [(rule, box um in the wrapped row)] or an error text}: one kit DRC run over them all
    (onslew.pipeline.check.gallery_drc)."""
    try:
        return gallery_drc([(k, s["wgds"], s["top"]) for k, s in wrapped.items()], "grade")
    except NoKit:
        raise                                 # a program gone mid-run: exit 3, never a FAIL
    except (RuntimeError, OSError, ValueError) as e:
        return {k: f"the kit's DRC did not run: {e}" for k in wrapped}


def _not_run(c, why):
    return Verdict(c["id"], c["what"], c["points"], False, f"not graded: {why}")


def grade_criterion(c, doc, r, s, drc_found):
    kind, cell = c["kind"], r.cell
    if kind == "pins":
        if s["pins"]:
            return Verdict(c["id"], c["what"], c["points"], False,
                           f"{len(s['pins'])} pin problem(s): {s['pins'][0]}", s["pins"])
        return Verdict(c["id"], c["what"], c["points"], True, "every pin labelled on its Metal1 shape")
    if "wgds" not in s:
        return _not_run(c, "the pins are not right (fix the pins first)")
    if kind == "drc":
        if isinstance(drc_found, str):
            return Verdict(c["id"], c["what"], c["points"], False, drc_found)
        dx, dy = s["offset"]
        lines = [f"{rule} at ({(b[0] + b[2]) / 2 - dx:.3f}, {(b[1] + b[3]) / 2 - dy:.3f}) um "
                 f"[box {b[0] - dx:.3f} {b[1] - dy:.3f} {b[2] - dx:.3f} {b[3] - dy:.3f}]"
                 for rule, b in drc_found]
        if not lines:
            return Verdict(c["id"], c["what"], c["points"], True, "0 markers")
        pic = marker_picture(s["wgds"], s["top"],
                             [(rule, (b[0], b[1] + 0.0, b[2], b[3])) for rule, b in drc_found],
                             r.run_dir / "drc_markers.png")
        rules = sorted({rule for rule, _ in drc_found})
        return Verdict(c["id"], c["what"], c["points"], False,
                       f"{len(lines)} marker(s) ({', '.join(rules)}); first: {lines[0]} "
                       f"(cell coordinates; circled in {pic.name})", lines, [pic])
    if kind == "lvs":
        try:
            cdl = wrapper_cdl(cell, s["top"], r.run_dir / f"{s['top']}.cdl")
            ext = extract_net(s["wgds"], cdl, s["top"], s["name"])
            topo, probs = lvs_problems(ext, cdl, c["w_rel"], c["l_rel"])
        except NoKit:
            raise
        except (RuntimeError, OSError) as e:
            return Verdict(c["id"], c["what"], c["points"], False, f"LVS did not run: {e}")
        s["lvs_topology"] = topo
        if not probs:
            return Verdict(c["id"], c["what"], c["points"], True,
                           "the devices and nets of the reference, every size within the limits")
        head = ("the connections differ from the reference" if not topo else
                "the pins are on other nets than the reference's" if "wired as" in probs[0] else
                f"{len(probs)} device size(s) outside the limits")
        return Verdict(c["id"], c["what"], c["points"], False, f"{head}: {probs[0]}", probs)
    # the rest run on the Magic R+C extraction
    spice = _spice(s, cell)
    if isinstance(spice, str):
        return _not_run(c, spice)
    if kind == "func":
        try:
            sim = simulate(cell, spice, c["corner"], name=f"{s['name']}_{c['corner']}")
        except NoKit:
            raise
        except (RuntimeError, OSError, ValueError) as e:
            return Verdict(c["id"], c["what"], c["points"], False, f"the simulation did not run: {e}")
        if sim.ok:
            return Verdict(c["id"], c["what"], c["points"], True, sim.summary())
        pins = pininfo(cell)
        io = [p for p, k in pins.items() if k == "I"] + [p for p, k in pins.items() if k == "O"]
        waves = {} if kind_of(cell) == "sequential" else \
            {"names": [p for p in io], "labels": io}
        pic = wave_picture(sim.run_dir, r.run_dir / f"waves_{c['corner']}.png",
                           f"{cell} at {c['corner']}: {sim.summary()[:120]}", **waves)
        return Verdict(c["id"], c["what"], c["points"], False,
                       f"at {c['corner']}: {sim.summary()} (waveforms: {pic.name})",
                       [str(f) for f in sim.failures()], [pic])
    if kind in ("setup", "hold"):
        got = _constraint(s, cell, c, kind)
        if isinstance(got, str):
            return Verdict(c["id"], c["what"], c["points"], False, got)
        worst = max(got.values())
        txt = ", ".join(f"D {e}: {1000 * v:.1f} ps" for e, v in got.items())
        ok = 1000 * worst <= c["max_ps"]
        return Verdict(c["id"], c["what"], c["points"], ok,
                       f"{kind} {txt}; limit {c['max_ps']:g} ps" + ("" if ok else
                       f": {1000 * worst - c['max_ps']:.1f} ps over"), figures=dict(got))
    if kind == "delay":
        got = _delay(s, cell, c)
        if isinstance(got, str):
            return Verdict(c["id"], c["what"], c["points"], False, got)
        g = gate(c["tolerance"])
        rows, bad = [], []
        for (corner, i, j, tab), (have, want) in sorted(got.items()):
            off = have - want
            ok = abs(off) <= max(g["rel"] * abs(want), g["abs_ns"])
            line = (f"{tab} at {corner} ({i}, {j}): {1000 * have:.1f} ps, Liberty {1000 * want:.1f} ps "
                    f"({100 * off / want:+.1f} %)")
            rows.append(line)
            if not ok:
                bad.append(line)
        if bad:
            return Verdict(c["id"], c["what"], c["points"], False,
                           f"{len(bad)} of {len(rows)} delays off the Liberty: {bad[0]}", rows,
                           figures={k: v[0] for k, v in got.items()})
        return Verdict(c["id"], c["what"], c["points"], True,
                       f"{len(rows)} delays within the tolerance of the Liberty (worst "
                       f"{max(abs(h / w - 1) for h, w in got.values()) * 100:.1f} %)", rows,
                       figures={k: v[0] for k, v in got.items()})
    raise LabError(f"criterion kind {kind}")


def _spice(s, cell):
    if "spice" not in s:
        try:
            s["spice"] = extract(s["wgds"], cell, top=s["top"], name=s["name"],
                                 row=[n or cell for n in row_for(cell)])
        except NoKit:
            raise
        except (RuntimeError, OSError) as e:
            m = re.search(r"holds the devices (\{.*?\}), its hand CDL (\{.*?\})", str(e))
            s["spice"] = (f"the layout's transistors {m.group(1)} are not the reference's {m.group(2)} "
                          "(see lvs)" if m else f"the R+C extraction failed: {e}")
    return s["spice"]


def _constraint(s, cell, c, kind):
    """{D edge: ns} of setup or hold (onslew.char.seqcons's bisection) at the criterion's point, or why not."""
    key = (kind, c["corner"])
    if key in s.get("constraints", {}):
        return s["constraints"][key]
    # rshunt: every node 1 TOhm to ground, so that a shape connected to nothing (a floating
    # net of the student's layout) does not make the DC point singular
    dut = replace(seqbench.dut_of(cell, s["spice"]), options=f"rshunt={RSHUNT}")
    conv = conventions(c["corner"])
    out = {}
    for v in (1, 0):
        e = seqcons.d_edge_of(kind, v)
        try:
            item = seqcons.run_constraint(dut, c["corner"], conv, f"{s['name']}_{kind}", kind,
                                          c["d_index"], c["clk_index"], e)
        except NoKit:
            raise
        except (RuntimeError, OSError, ValueError) as err:
            return f"the {kind} bench did not run: {err}"
        val = item["value"]["value"]
        if val is None:
            return (f"{kind} with D {'rising' if e == 'rise' else 'falling'}: the register "
                    f"does not take the data ({item['value']['why']})")
        out[e] = val
    s.setdefault("constraints", {})[key] = out
    return out


def _delay(s, cell, c):
    """{(corner, i, j, cell_rise|cell_fall): (ns measured, ns of the committed Liberty)} of the
    extraction on the characteriser's own point bench (onslew.char.comb.run_point), or why not
    (kept in s['delays'] for the criterion)."""
    if c["id"] in s.get("delays", {}):
        return s["delays"][c["id"]]
    out = {}
    for corner in c["corners"]:
        conv = conventions(corner)
        cell_lib = liberty.read(lib_path(corner)).one("cell", cell)
        timing = next(p for p in cell_lib.sub("pin") if p.attr("direction").strip('"') == "output").one("timing")
        for i, j in c["at"]:
            try:
                _, r = run_point((cell, str(s["spice"]), corner, i, j, conv["index_1"][i],
                                  conv["index_2"][j], conv, {"tag": f"{s['name']}_delay"}))
            except NoKit:
                raise
            except (RuntimeError, OSError, ValueError) as e:
                return f"the delay bench did not run at {corner} ({i}, {j}): {e}"
            for tab in ("cell_rise", "cell_fall"):
                out[(corner, i, j, tab)] = (r[tab], liberty.table(timing.one(tab))[2][i][j])
    s.setdefault("delays", {})[c["id"]] = out
    return out


# -- reports ----------------------------------------------------------------------------------

def write_reports(r, doc):
    """report.md and report.xml (JUnit) in the submission's run folder."""
    total = total_points(doc)
    md = [f"# {r.cell}: {r.gds}", ""]
    if r.bad:
        md += [f"**Bad submission** (exit {EXIT['bad']}): {r.bad}", "", "Nothing was graded."]
    else:
        md += [f"**{r.earned()} of {total} points**, "
               + ("every criterion passes." if r.status == 0 else
                  f"{sum(not v.ok for v in r.verdicts)} criterion(s) fail."), "",
               "| criterion | result | points | message |", "|---|---|---|---|"]
        for v in r.verdicts:
            md.append(f"| {v.id}: {v.what} | {'PASS' if v.ok else 'FAIL'} | {v.earned}/{v.points} | "
                      f"{v.message.replace('|', '/')} |")
        for v in r.verdicts:
            if v.details or v.pictures:
                md += ["", f"## {v.id}", ""] + [f"- {d}" for d in v.details[:40]]
                md += [f"\n![{v.id}]({p.name})" for p in v.pictures]
    (r.run_dir / "report.md").write_text("\n".join(md) + "\n")
    cases = []
    for v in r.verdicts:
        body = ("" if v.ok else f'<failure message="{escape(v.message, {chr(34): "&quot;"})}">'
                f"{escape(chr(10).join(v.details))}</failure>")
        cases.append(f'  <testcase classname="{escape(r.lab)}" name="{escape(v.id)}" '
                     f'time="{v.seconds:.2f}">{body}</testcase>')
    if r.bad:
        cases.append(f'  <testcase classname="{escape(r.lab)}" name="submission">'
                     f'<error message="{escape(r.bad, {chr(34): "&quot;"})}"/></testcase>')
    fails = sum(not v.ok for v in r.verdicts)
    xml = [f'<?xml version="1.0" encoding="utf-8"?>',
           f'<testsuite name="{escape(r.lab)}" tests="{len(cases)}" failures="{fails}" '
           f'errors="{1 if r.bad else 0}">', *cases, "</testsuite>", ""]
    (r.run_dir / "report.xml").write_text("\n".join(xml))
    return r.run_dir / "report.md"


def print_result(r, doc, out=sys.stdout):
    print(f"=== grade {r.lab}: {r.gds}", file=out)
    if r.bad:
        print(f"grade BAD   {r.bad}", file=out)
    for v in r.verdicts:
        print(f"grade {v.id:<10} {'PASS' if v.ok else 'FAIL'}  {v.earned:>3}/{v.points:<3} {v.message}", file=out)
    if not r.bad:
        print(f"grade total {r.earned()}/{total_points(doc)} points; report: {r.run_dir / 'report.md'}", file=out)
    else:
        print(f"grade report: {r.run_dir / 'report.md'}", file=out)
    out.flush()


def bench(lab):
    """Grade the lab's reference(s) on one core (this process and its tools pinned to the first CPU
    it may use); prints and returns (wall s, CPU s)."""
    cpu0 = sorted(os.sched_getaffinity(0))[0]
    os.sched_setaffinity(0, {cpu0})
    refs = list(write_lab_gds(lab)["reference"].values())
    c0 = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.time()
    res = grade_many(lab, refs, progress=False)
    wall = time.time() - t0
    c1 = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(b.ru_utime + b.ru_stime - a.ru_utime - a.ru_stime for a, b in zip(c0, c1))
    print(f"bench-grade {lab}: the reference(s) of {', '.join(r.cell for r in res)} graded on one core "
          f"(CPU {cpu0}): {wall:.1f} s wall, {cpu:.1f} s CPU, "
          + ", ".join(f"{r.earned()}/{total_points(read_lab(lab))} points" for r in res))
    return wall, cpu


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.pipeline.grade", description=__doc__.split("\n\n")[0],
                                 epilog=__doc__.split("\n\n")[-1])
    ap.add_argument("lab", help="a lab folder labs/<lab>/ with a lab.yaml")
    ap.add_argument("gds", nargs="*", help="submission(s): GDS files (only read)")
    ap.add_argument("--bench", action="store_true", help="time the grading of the lab's reference on one core")
    a = ap.parse_args(argv)
    try:
        doc = read_lab(a.lab)
        if a.bench:
            bench(a.lab)
            return EXIT["pass"]
        if not a.gds:
            ap.error("give the submission(s) to grade")
        res = grade_many(a.lab, a.gds)
    except NoKit as e:
        print(f"grade: {e}", file=sys.stderr)
        return EXIT["nokit"]
    except LabError as e:
        print(f"grade: {e}", file=sys.stderr)
        return EXIT["bad"]
    for r in res:
        print_result(r, doc)
    return max(r.status for r in res)


if __name__ == "__main__":
    sys.exit(main())
