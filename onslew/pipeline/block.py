"""The routed test block: a chain of the library's "!A" cell placed and routed with plain
OpenROAD, then signed off. The cells come from cells/*/cell.yaml (onslew.library.cells): the chain cell
(chain_cell(): the combinational cell whose Liberty function is "!A", the smallest if several),
the tap (role tap) and the fillers (role filler); the Tcl script gets their names.

    python3 -m onslew.pipeline.block [--n 300] [--name block] [--tap-dist 18]

Steps, one verdict line each on stdout (exit 1 when any fails, 3 when the kit or a tool is missing):
  LEF     lib/onslew.lef equals the one regenerated from the cells (the flow reads the committed one)
  PNR     flow/block.tcl: floorplan on our site, taps, PDN, placement, fillers, global + detailed
          route (2 threads); detailed-route violations must be 0
  DRC     the kit's DRC (full rule set, --no_density, 2 threads) on the DEF merged with the
          cells' GDS (flow/def2gds.py); zero markers
  LVS     the kit's LVS against a CDL written from the routed Verilog (flow/v2cdl.py) and the
          cells' hand CDL; the verdict is read from the log
  STA     OpenSTA, in -> out, with the OpenRCX SPEF of the routed wires; the chain delay against
          a stage-by-stage model from the Liberty tables (see chain_model)
Outputs under build/block/<name>/.
"""
import argparse
import importlib.util
import math
import os
import re
import sys
import time
from pathlib import Path

import klayout.db as db

from onslew import BUILD, ROOT
from onslew.layout.picture import png
from onslew.library.build import build, build_each
from onslew.library.cells import chain_cell, fillers, tap
from onslew.library.loader import load
from onslew.library.netlist import pininfo
from onslew.pdk import liberty
from onslew.pdk.kit import kit_path, NoKit, tool
from onslew.pdk.liberty import interp
from onslew.pdk.rules import table
from onslew.pdk.spec import CORNERS
from onslew.pdk.template import T
from onslew.tools.drc import drc as kit_drc
from onslew.tools.lvs import lvs
from onslew.tools.runs import run, run_dir, ToolError
from onslew.views.lef import lef_text

TOP = "chain"
CORNER = "typ_1p20V_25C"           # the block is timed at typ, with typ's RC corner (SPEC.yaml)
LIB = ROOT / "lib" / f"onslew_{CORNER}.lib"
LEF = ROOT / "lib" / "onslew.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
def _rcx_rules():
    return CORNERS[CORNER]["rcx_rules"]


RCX_RULES = _rcx_rules()
THREADS = 2
UTIL = 0.6           # cell area / core area, for the core side
# STA against the Liberty model:
#  - ideal wires (pin capacitance only): the model does what OpenSTA does (same tables, same
#    bilinear interpolation, same pin capacitances), so they should agree to rounding: 0.5 %.
#  - with the SPEF: the model lumps each net's wire capacitance onto the driver; OpenSTA adds
#    the wire resistance (about 40-80 ohm per net here, i.e. < 0.5 ps on a ~36 ps stage) and
#    its effective-capacitance reduction. Both are about 1 % of a stage: allow 3 %.
TOL_IDEAL = 0.005
TOL_SPEF = 0.03


def _flow_module(name):
    path = ROOT / "flow" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"onslew_flow_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def chain():
    """{'cell', 'inp', 'out', 'w'}: the chain cell, its one input and output pin, its width."""
    cell = chain_cell()
    pi = pininfo(cell)
    ins = [p for p, k in pi.items() if k == "I"]
    outs = [p for p, k in pi.items() if k == "O"]
    if len(ins) != 1 or len(outs) != 1:
        raise ValueError(f"chain cell {cell}: want one input and one output, CDL has {ins}, {outs}")
    return {"cell": cell, "inp": ins[0], "out": outs[0], "w": load(cell).w}


def block_cells():
    """The cells the block places: the chain cell, the tap, the fillers."""
    return [chain()["cell"], tap()] + fillers()


def core_side(n, cell_w, row_h, site_w):
    """Core side (um): the smallest multiple of both the site width and the row height that
    holds n cells of cell_w x row_h at UTIL."""
    unit = math.lcm(round(site_w * 1000), round(row_h * 1000)) / 1000
    side = math.sqrt(n * cell_w * row_h / UTIL)
    return round(math.ceil(side / unit) * unit, 6)


# -- place and route ------------------------------------------------------------------------

def tracks():
    """make_tracks arguments: Metal1-5 on the site centres (x) and the Metal1 pitch (y), as the
    template puts the pins (KIT-FACTS); TopMetal1/2 as the kit's tech LEF says."""
    out = []
    for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        out += [m, T.x_site(0), T.W, T.track_y(0), table()["routing"]["Metal1"]["pitch"]]
    lef = kit_path(TECH_LEF).read_text()
    for m in ("TopMetal1", "TopMetal2"):
        body = re.search(rf"^LAYER {m}\b(.*?)^END {m}", lef, re.S | re.M).group(1)
        pitch = float(re.search(r"PITCH\s+(\S+)", body).group(1))
        off = float(re.search(r"OFFSET\s+(\S+)", body).group(1))
        out += [m, off, pitch, off, pitch]
    return " ".join(str(v) for v in out)


def pnr(d, n=300, tap_dist=18, lib=LIB, lef=LEF, extra_env=None):
    """Write the netlist and run flow/block.tcl in d. Returns a dict of results.
    extra_env: more ONS_* settings for the script (tests use ONS_DRT_END_ITER)."""
    d = Path(d)
    ch = chain()
    (d / f"{TOP}.v").write_text(_flow_module("chain").chain(n, ch["cell"], ch["inp"], ch["out"], TOP))
    side = core_side(n, ch["w"], T.H, T.W)
    env = {
        "ONS_TAP_CELL": tap(), "ONS_FILL_CELLS": " ".join(fillers()),
        "ONS_TECH_LEF": str(kit_path(TECH_LEF)), "ONS_LEF": str(Path(lef).resolve()),
        "ONS_LIB": str(Path(lib).resolve()), "ONS_VERILOG": str(d / f"{TOP}.v"), "ONS_TOP": TOP,
        "ONS_OUT": str(d), "ONS_RCX_RULES": str(kit_path(RCX_RULES)), "ONS_SITE": T.site,
        "ONS_CORE": f"{side}", "ONS_MARGIN": f"{2 * T.H:.2f}", "ONS_TAP_DIST": f"{tap_dist}",
        "ONS_THREADS": f"{THREADS}", "ONS_TRACKS": tracks(), "ONS_RAIL_W": f"{T.rail_w}",
        **(extra_env or {}),
    }
    saved = {k: os.environ.get(k) for k in env}
    os.environ.update(env)
    try:
        t0 = time.time()
        rc, text = run([tool("openroad"), "-no_init", "-exit", str(ROOT / "flow" / "block.tcl")],
                       d, "openroad.log")
        secs = time.time() - t0
    finally:
        for k, v in saved.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
    m = re.search(r"^ONS_DRT_VIOLATIONS (\d+)", text, re.M)
    rt = re.search(r"^ONS_ROUTE_SECONDS ([\d.]+)", text, re.M)
    outs = {k: d / f"{TOP}.routed.{k}" for k in ("def", "v", "spef")}
    ok_run = rc == 0 and m is not None and all(p.exists() for p in outs.values())
    rpt = d / f"{TOP}.drt.rpt"
    return {
        "ok_run": ok_run, "rc": rc, "log": d / "openroad.log", "seconds": secs,
        "route_seconds": float(rt.group(1)) if rt else None,
        "violations": int(m.group(1)) if m else None,
        "report_violations": drt_report_count(rpt) if rpt.exists() else None,
        "core": side, **outs,
    }


def drt_report_count(rpt):
    """Violations listed in a detailed-route DRC report (-output_drc)."""
    return len(re.findall(r"^\s*violation type:", Path(rpt).read_text(errors="replace"), re.M))


# -- GDS, DRC, LVS --------------------------------------------------------------------------

def merge_gds(d, def_path, gds_dir, lef=LEF):
    """DEF + cells' GDS -> d/chain.gds (problems listed when a cell has no GDS)."""
    out = d / f"{TOP}.gds"
    gds = [gds_dir / f"{c}.gds" for c in block_cells()]
    problems = _flow_module("def2gds").merge(def_path, TOP, out,
                                             [kit_path(TECH_LEF), lef], gds)
    return out, problems


def lvs_layout(gds, out):
    """The block's GDS with the text labels inside the cells removed (the top-level pin labels
    stay). The kit's LVS runs flat: a cell's labels (A, Y, VDD, VSS) would name the block's nets
    and make every labelled net a top-level port, and its strict port check then fails on
    names such as 'A|in'. Its deep mode keeps the cells but sees our tapless cells with
    floating bulk pins. Labels are not mask data; the devices and wires compared are unchanged."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    n = 0
    for c in ly.each_cell():
        if c.cell_index() == top.cell_index():
            continue
        for li in ly.layer_indexes():
            shapes = c.shapes(li)
            texts = list(shapes.each(db.Shapes.STexts))
            for s in texts:
                shapes.erase(s)
            n += len(texts)
    ly.write(str(out))
    return out, n


def drc(gds, top, name):
    """The kit's DRC (onslew.tools.drc.drc, one thread). Returns ({rule: markers}, run dir)."""
    return kit_drc(gds, top, name), BUILD / "drc" / name


def cdl(verilog, out):
    out.write_text(_flow_module("v2cdl").to_cdl(Path(verilog).read_text()))
    return out


# -- STA ------------------------------------------------------------------------------------

STA_TCL = """read_liberty {lib}
read_verilog {verilog}
link_design {top}
{spef}
set_input_transition {slew} [get_ports in]
set_load {load} [get_ports out]
report_checks -from [get_ports in] -to [get_ports out] -unconstrained -digits 6
report_checks -from [get_ports in] -rise_to [get_ports out] -unconstrained -digits 6 -format end
report_checks -from [get_ports in] -fall_to [get_ports out] -unconstrained -digits 6 -format end
exit
"""


def chain_tables(lib):
    """The chain cell's tables and input pin capacitance per edge, as OpenSTA uses them on a
    max path."""
    ch = chain()
    L = liberty.read(lib)
    cell = L.one("cell", ch["cell"])
    a = cell.one("pin", ch["inp"])
    y = cell.one("pin", ch["out"])
    t = y.one("timing")
    tabs = {k: liberty.table(t.one(k)) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    cap = float(a.attr("capacitance"))
    caps = {}
    for e in ("rise", "fall"):
        # a max-delay path loads a pin with the top of its *_capacitance_range, when given
        rng = a.cplx(f"{e}_capacitance_range")
        caps[e] = max(float(v) for v in rng) if rng else float(a.attr(f"{e}_capacitance", cap))
    return tabs, caps


def sta(d, verilog, lib=LIB, spef=None, tag="sta"):
    """OpenSTA from in to out. Returns {'rise': ns, 'fall': ns, 'max': ns, 'stages': [...], 'log': p}
    (rise/fall: the arrival of that edge at out)."""
    tabs, caps = chain_tables(lib)
    ch = chain()
    slew = tabs["cell_rise"][0][0]                       # first slew index: no extrapolation
    load = caps["rise"]                                  # out loaded like one more stage
    script = d / f"{tag}.tcl"
    script.write_text(STA_TCL.format(lib=Path(lib).resolve(), verilog=Path(verilog).resolve(),
                                     top=TOP, spef=f"read_spef {Path(spef).resolve()}" if spef else "",
                                     slew=slew, load=load))
    rc, text = run([tool("sta"), "-no_init", "-exit", str(script)], d, f"{tag}.log")
    ends = re.findall(r"^out \(output\)\s+\S+\s+(\S+)\s+\S+", text, re.M)
    arr = re.search(r"^\s*(\S+)\s+data arrival time", text, re.M)
    stages = [float(x) for x in re.findall(
        rf"^\s+(\S+)\s+\S+ [\^v] u\d+/{re.escape(ch['out'])} \({re.escape(ch['cell'])}\)", text, re.M)]
    if rc != 0 or len(ends) != 2 or arr is None:
        return {"ok_run": False, "log": d / f"{tag}.log", "rc": rc}
    rise, fall = float(ends[0]), float(ends[1])
    return {"ok_run": True, "rise": rise, "fall": fall, "max": float(arr.group(1)),
            "stages": stages, "log": d / f"{tag}.log", "input_slew": slew, "out_load": load}


def spef_wire_caps(spef):
    """{net name: total wire capacitance (pF)} from a SPEF's *D_NET lines (name map applied)."""
    text = Path(spef).read_text()
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1], re.M))
    out = {}
    for key, c in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        out[names.get(key, key).replace("\\", "")] = float(c)
    return out


def chain_model(lib, n, first_edge, input_slew, out_load, wire_caps=None):
    """Arrival at the chain's output for an input edge ('rise' or 'fall'), stage by stage from the
    Liberty tables: stage i sees the previous stage's output transition and a load of the next
    A pin (its capacitance for that edge) plus the net's wire capacitance (lumped). The output
    port carries out_load (what the STA script sets) plus its wire."""
    tabs, caps = chain_tables(lib)
    wire_caps = wire_caps or {}
    edge, slew, t = first_edge, input_slew, 0.0
    for i in range(n):
        out_edge = "fall" if edge == "rise" else "rise"
        net = "out" if i == n - 1 else f"n{i + 1}"
        c = (out_load if i == n - 1 else caps[out_edge]) + wire_caps.get(net, 0.0)
        i1, i2, rows = tabs[f"cell_{out_edge}"]
        t += interp(i1, i2, rows, slew, c)
        i1, i2, rows = tabs[f"{out_edge}_transition"]
        slew = interp(i1, i2, rows, slew, c)
        edge = out_edge
    return t, edge


def sta_check(n, res, lib, wire_caps, tol):
    """(ok, text): STA arrival at out (both edges) against chain_model within tol."""
    lines, ok = [], res.get("ok_run", False)
    if not ok:
        return False, f"STA did not run; see {res['log']}"
    for first in ("rise", "fall"):
        model, last = chain_model(lib, n, first, res["input_slew"], res["out_load"], wire_caps)
        got = res[last]
        err = got / model - 1
        good = math.isfinite(got) and got > 0 and abs(err) <= tol
        ok = ok and good
        lines.append(f"in {first} -> out {last}: STA {got:.4f} ns, model {model:.4f} ns ({err:+.2%}, tol {tol:.1%})")
    return ok, "; ".join(lines)


# -- the whole block --------------------------------------------------------------------------

def lef_current(cells):
    return LEF.exists() and LEF.read_text() == lef_text(cells)


def _lef_verdict(d):
    """(ok, text): lib/onslew.lef equals the LEF written from every cell of the library."""
    cells, errors = build_each(out=d / "gds")
    if errors:
        return False, "cannot write the LEF: " + "; ".join(str(e) for e in errors.values())
    if lef_current(cells):
        return True, "lib/onslew.lef is current"
    return False, "lib/onslew.lef differs from the cells: run python3 -m onslew.views.lef"


def block(n=300, name="block", tap_dist=18, lib=LIB, say=print, steps=("lef", "pnr", "drc", "lvs", "sta")):
    """Run every step; say() gets one verdict line per step. Returns (all ok, results dict)."""
    d = run_dir("block", name)
    build(block_cells(), out=d / "gds")
    res = {"dir": d}
    ok = True

    def verdict(step, good, text):
        nonlocal ok
        ok = ok and good
        say(f"{step:4s} {'PASS' if good else 'FAIL'}  {text}")

    if "lef" in steps:
        verdict("LEF", *_lef_verdict(d))
    if not Path(lib).exists():
        verdict("PNR", False, f"no Liberty {lib}")
        return False, res
    p = pnr(d, n, tap_dist, lib)
    res["pnr"] = p
    good = p["ok_run"] and p["violations"] == 0 and p["report_violations"] == 0
    verdict("PNR", good, f"{n} {chain()['cell']}, core {p['core']} um, route violations {p['violations']} "
            f"(report lists {p['report_violations']}), route {p['route_seconds']} s, "
            f"OpenROAD {p['seconds']:.1f} s; {p['log']}")
    if not p["ok_run"]:
        return False, res
    gds, problems = merge_gds(d, p["def"], d / "gds")
    res["gds"] = gds
    if problems:
        verdict("GDS", False, "; ".join(problems))
    else:
        res["png"] = png(gds, d / f"{TOP}.png", top=TOP, width=1000, height=1000,
                         hide=("TopMetal", "TopVia"))
    if "drc" in steps:
        t0 = time.time()
        counts, dd = drc(gds, TOP, f"block_{name}")
        res["drc"] = counts
        verdict("DRC", not counts, f"{sum(counts.values())} markers {dict(sorted(counts.items()))} "
                f"({time.time() - t0:.0f} s); {dd}; picture {res.get('png')}")
    if "lvs" in steps:
        t0 = time.time()
        lgds, nlab = lvs_layout(gds, d / f"{TOP}_lvs.gds")
        c = cdl(p["v"], d / f"{TOP}.cdl")
        good, dl = lvs(lgds, c, TOP, f"block_{name}")
        res["lvs"], res["cdl"], res["lvs_gds"] = good, c, lgds
        verdict("LVS", good, f"{'match' if good else 'NO MATCH'} ({time.time() - t0:.0f} s); {dl}")
    if "sta" in steps:
        ideal = sta(d, p["v"], lib, None, "sta_ideal")
        wired = sta(d, p["v"], lib, p["spef"], "sta_spef")
        res["sta_ideal"], res["sta_spef"] = ideal, wired
        wc = spef_wire_caps(p["spef"])
        g1, t1 = sta_check(n, ideal, lib, None, TOL_IDEAL)
        g2, t2 = sta_check(n, wired, lib, wc, TOL_SPEF)
        verdict("STA", g1, f"ideal wires: {t1}")
        verdict("STA", g2, f"with SPEF: {t2}; {wired['log']}")
    return ok, res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--n", type=int, default=300, help="cells in the chain")
    ap.add_argument("--name", default="block")
    ap.add_argument("--tap-dist", type=float, default=18)
    a = ap.parse_args(argv)
    try:
        ok, _ = block(a.n, a.name, a.tap_dist)
    except NoKit as e:
        print(e)
        return 3
    except ToolError as e:
        print(f"FAIL  {e}")
        return 1
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
