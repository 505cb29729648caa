"""The routed block: a time-to-digital converter (onslew.pipeline.tdc: every cell of the library
by its role, flow/tdc.py's netlist, the SDC from SPEC.yaml) placed and routed by plain OpenROAD
(flow/block.tcl: floorplan on our site, taps, PDN, placement, CTS from the clock-tree buffers,
fillers, global and detailed route), then signed off.

    python3 -m onslew.pipeline.block [--name block] [--tap-dist 18]

Steps, one verdict line each on stdout (exit 1 when any fails, 3 when the kit or a tool is missing):
  LEF     lib/onslew.lef equals the one regenerated from the cells (the flow reads the committed one)
  PNR     flow/block.tcl; detailed-route violations 0; every cell of the library placed
  DRC     the kit's DRC (full rule set, --no_density) on the DEF merged with the cells' GDS
          (flow/def2gds.py); zero markers
  LVS     the kit's LVS against a CDL written from the routed Verilog (flow/v2cdl.py) and the
          cells' hand CDL; the verdict is read from the log
  STA     OpenRCX parasitics at every corner with the RC rules SPEC.yaml pairs with it
          (flow/rcx.tcl), OpenSTA per corner (onslew.pipeline.blocksta): setup at SPEC.yaml's
          setup corners, hold at its hold corners, no violation; worst slacks printed; a corner
          that times nothing or leaves something untimed (INF slack; an unclocked register, an
          unconstrained endpoint, a port without its delay in check_setup; any warning of
          OpenSTA's) fails as undecided; the SDC and settings OpenSTA used equal SPEC.yaml (no
          command it does not give)
  SIM     Icarus on the routed netlist with OpenSTA's SDF at typ: the thermometer code for
          several START-to-CLK delays, against the code the timing predicts (within one tap);
          ngspice on a slice of the first taps (onslew.pipeline.blocksim)
  PNG     the routed block with the clock tree and the delay line marked
Outputs under build/block/<name>/.
"""
import argparse
import re
import sys
import time
from pathlib import Path

import klayout.db as db

from onslew import BUILD, ROOT
from onslew.library.build import build, build_each
from onslew.pdk import liberty
from onslew.pdk.kit import kit_path, NoKit, tool
from onslew.pdk.rules import table
from onslew.pdk.spec import CORNERS
from onslew.pdk.template import T
from onslew.pipeline import blocksim, blocksta, tdc
from onslew.pipeline.blockpic import picture
from onslew.pipeline.tdc import TOP
from onslew.tools.drc import drc as kit_drc
from onslew.tools.lvs import lvs
from onslew.tools.runs import run, run_dir, ToolError
from onslew.views.lef import lef_text
from onslew.views.libwriter import lib_path

CORNER = next(iter(CORNERS))      # typ: the corner of placement, CTS and the gate-level check
LEF = ROOT / "lib" / "onslew.lef"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
THREADS = 2
UTIL = 0.5           # cell area / core area, for the core side


def block_cells():
    """The cells the block places (onslew.pipeline.tdc.block_cells)."""
    return tdc.block_cells()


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


def tdc_design():
    """The block's design: {top, netlist, sdc, roles, width (um of cells), lib}."""
    text = tdc.netlist()
    lib = lib_path(CORNER)
    return {"top": TOP, "netlist": text, "sdc": tdc.sdc(liberty.read(lib)), "roles": tdc.roles(),
            "width": tdc.cells_width(text), "lib": lib}


def pnr(d, tap_dist=18, lef=LEF, extra_env=None, design=None):
    """Write the netlist and the SDC of `design` (default tdc_design()), run flow/block.tcl in d.
    Returns a dict of results. extra_env: more ONS_* settings for the script (tests use
    ONS_DRT_END_ITER)."""
    d = Path(d)
    des = design or tdc_design()
    top = des["top"]
    (d / f"{top}.v").write_text(des["netlist"])
    lib = Path(des["lib"])
    sdc = d / f"{top}.sdc"
    sdc.write_text(des["sdc"])
    side = tdc.core_side(des["width"], T.H, T.W, UTIL)
    r = des["roles"]
    env = {
        "ONS_TAP_CELL": r["tap"][0], "ONS_FILL_CELLS": " ".join(r["fillers"]),
        "ONS_CTS_BUFS": " ".join(r["clock"]), "ONS_SDC": str(sdc),
        "ONS_TECH_LEF": str(kit_path(TECH_LEF)), "ONS_LEF": str(Path(lef).resolve()),
        "ONS_LIB": str(lib.resolve()), "ONS_VERILOG": str(d / f"{top}.v"), "ONS_TOP": top,
        "ONS_OUT": str(d), "ONS_SITE": T.site,
        "ONS_CORE": f"{side}", "ONS_MARGIN": f"{2 * T.H:.2f}", "ONS_TAP_DIST": f"{tap_dist}",
        "ONS_THREADS": f"{THREADS}", "ONS_TRACKS": tracks(), "ONS_RAIL_W": f"{T.rail_w}",
        **(extra_env or {}),
    }
    t0 = time.time()
    rc, log = run([tool("openroad"), "-no_init", "-exit", str(ROOT / "flow" / "block.tcl")],
                  d, "openroad.log", extra_env=env)
    secs = time.time() - t0
    m = re.search(r"^ONS_DRT_VIOLATIONS (\d+)", log, re.M)
    rt = re.search(r"^ONS_ROUTE_SECONDS ([\d.]+)", log, re.M)
    nb = re.search(r"^ONS_CTS_BUFFERS (\d+)", log, re.M)
    outs = {k: d / f"{top}.routed.{k}" for k in ("def", "v", "sim.v", "odb")}
    ok_run = rc == 0 and m is not None and all(p.exists() for p in outs.values())
    rpt = d / f"{top}.drt.rpt"
    return {
        "ok_run": ok_run, "rc": rc, "log": d / "openroad.log", "seconds": secs,
        "route_seconds": float(rt.group(1)) if rt else None,
        "violations": int(m.group(1)) if m else None,
        "report_violations": drt_report_count(rpt) if rpt.exists() else None,
        "cts_buffers": int(nb.group(1)) if nb else None,
        "core": side, "sdc": sdc, "netlist": d / f"{top}.v",
        **{k.replace(".", "_"): v for k, v in outs.items()},
    }


def drt_report_count(rpt):
    """Violations listed in a detailed-route DRC report (-output_drc)."""
    return len(re.findall(r"^\s*violation type:", Path(rpt).read_text(errors="replace"), re.M))


def placed_cells(def_path):
    """{cell: instances} of a routed DEF's COMPONENTS."""
    out = {}
    for c in re.findall(r"^\s*-\s+\S+\s+(\S+)", Path(def_path).read_text().split("COMPONENTS", 1)[1]
                        .split("END COMPONENTS", 1)[0], re.M):
        out[c] = out.get(c, 0) + 1
    return out


# -- GDS, DRC, LVS --------------------------------------------------------------------------

def merge_gds(d, def_path, gds_dir, lef=LEF, cells=None, top=TOP):
    """DEF + cells' GDS (gds_dir/<cell>.gds of `cells`, default block_cells()) -> d/<top>.gds
    (problems listed when a cell has no GDS)."""
    out = Path(d) / f"{top}.gds"
    gds = [gds_dir / f"{c}.gds" for c in (cells or block_cells())]
    problems = tdc.flow_module("def2gds").merge(def_path, top, out, [kit_path(TECH_LEF), lef], gds)
    return out, problems


def lvs_layout(gds, out, top=TOP):
    """The block's GDS with the text labels inside the cells removed (the top-level pin labels
    stay). The kit's LVS runs flat: a cell's labels (A, Y, VDD, VSS) would name the block's nets
    and make every labelled net a top-level port, and its strict port check then fails on
    names such as 'A|in'. Its deep mode keeps the cells but sees our tapless cells with
    floating bulk pins. Labels are not mask data; the devices and wires compared are unchanged."""
    ly = db.Layout()
    ly.read(str(gds))
    topc = ly.cell(top)
    n = 0
    for c in ly.each_cell():
        if c.cell_index() == topc.cell_index():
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
    out.write_text(tdc.flow_module("v2cdl").to_cdl(Path(verilog).read_text()))
    return out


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


STEPS = ("lef", "pnr", "drc", "lvs", "sta", "sim", "png")


def block(name="block", tap_dist=18, say=print, steps=STEPS):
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
    p = pnr(d, tap_dist)
    res["pnr"] = p
    placed = placed_cells(p["def"]) if p["ok_run"] else {}
    missing = sorted(set(block_cells()) - set(placed))
    good = p["ok_run"] and p["violations"] == 0 and p["report_violations"] == 0 and not missing
    verdict("PNR", good, f"core {p['core']} um, {sum(placed.values())} instances of "
            f"{len(placed)} cells{' (not placed: ' + ', '.join(missing) + ')' if missing else ''}, "
            f"{p['cts_buffers']} clock-tree buffers, route violations {p['violations']} "
            f"(report lists {p['report_violations']}), route {p['route_seconds']} s, "
            f"OpenROAD {p['seconds']:.1f} s; {p['log']}")
    res["placed"] = placed
    if not p["ok_run"]:
        return False, res
    gds, problems = merge_gds(d, p["def"], d / "gds")
    res["gds"] = gds
    if problems:
        verdict("GDS", False, "; ".join(problems))
    if "drc" in steps:
        t0 = time.time()
        counts, dd = drc(gds, TOP, f"block_{name}")
        res["drc"] = counts
        verdict("DRC", not counts, f"{sum(counts.values())} markers {dict(sorted(counts.items()))} "
                f"({time.time() - t0:.0f} s); {dd}")
    if "lvs" in steps:
        t0 = time.time()
        lgds, nlab = lvs_layout(gds, d / f"{TOP}_lvs.gds")
        c = cdl(p["v"], d / f"{TOP}.cdl")
        good, dl = lvs(lgds, c, TOP, f"block_{name}")
        res["lvs"], res["cdl"], res["lvs_gds"] = good, c, lgds
        verdict("LVS", good, f"{'match' if good else 'NO MATCH'} ({time.time() - t0:.0f} s); {dl}")
    if "sta" in steps or "sim" in steps:
        res["rcx"] = blocksta.rcx(d, p["odb"])
    if "sta" in steps:
        res["sta"] = {c: blocksta.sta(d, c, p["v"], res["rcx"][c]["spef"], p["sdc"]) for c in CORNERS}
        for c, s in res["sta"].items():
            good, checks = blocksta.verdict(s)
            verdict("STA", good, f"{c} (RC {Path(res['rcx'][c]['rcx_rules']).name}): worst setup slack "
                    f"{s['setup_slack']:.3f} ns, worst hold slack {s['hold_slack']:.3f} ns; checked: "
                    f"{', '.join(checks) or 'none'}{'; limits: ' + s['violators'] if s['violators'] else ''}"
                    f"{'; undecided: ' + '; '.join(s['undecided']) if s['undecided'] else ''}")
        used = {c: {**res["sta"][c]["used"], "rcx_rules": res["rcx"][c]["rcx_rules"]} for c in CORNERS}
        res["used"] = used
        bad = sorted({b for c in CORNERS for b in blocksta.problems(
            used, res["sta"][c]["readback"], tdc.params()["clock_period_ns"],
            tdc.output_ports(tdc.params()["taps"]))})
        verdict("SDC", not bad, "the SDC, derates, limits and corner-RC pairs OpenSTA used equal "
                "SPEC.yaml" if not bad else "; ".join(bad))
    if "sim" in steps:
        n = tdc.params()["taps"]
        data_pin = tdc.roles()["registers"][0][2]
        tm = blocksta.timing(d, p["v"], res["rcx"][CORNER]["spef"], p["sdc"], CORNER, n, data_pin)
        res["timing"] = tm
        g = blocksim.gate_level(d, p["sim_v"], tm, n)
        res["gate"] = g
        verdict("SIM", g["ok"], g["text"])
        s = blocksim.slice_check(d, p["sim_v"], res["rcx"][CORNER]["spef"], tm, g)
        res["slice"] = s
        verdict("SIM", s["ok"], s["text"])
    if "png" in steps:
        res["png"] = picture(gds, p["def"], d / f"{TOP}.png")
        verdict("PNG", res["png"].stat().st_size > 0, f"{res['png']}")
    return ok, res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--name", default="block")
    ap.add_argument("--tap-dist", type=float, default=18)
    a = ap.parse_args(argv)
    try:
        ok, _ = block(a.name, a.tap_dist)
    except NoKit as e:
        print(e)
        return 3
    except ToolError as e:
        print(f"FAIL  {e}")
        return 1
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
