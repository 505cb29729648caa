"""The register bench on the kit's own flip-flop: does onslew.char.seq reproduce the kit's typ
Liberty (clk->out within 3 %, setup and hold within 10 ps, issue 6)?

The kit flip-flop is the `compare_with` cell of our sequential cells (cell.yaml: cell, output,
ties; the clock and data pins carry our cells' names). onslew.char.seq's clk->out, setup and
hold benches run on two netlists of it at FULL_CORNER:
  kit_ext  the kit's layout extracted by our Magic R+C flow, alone (onslew.tools.extract.extract_top)
  kit_sch  the kit's schematic netlist (sg13g2_stdcell.spice)
every point of the 7x7 clk->out table and of both 4x4 constraint tables (D rising and falling).
Results go to lib/seqcal.yaml (committed; `python3 -m onslew.reports.seqcal` rewrites it, then
lib/REPORT.md); lib/REPORT.md reads them beside the kit's Liberty. Table entries the bench
could not characterise (a clock transition at which the kit flop fails on our bench) are
listed, not compared.

CLI: python3 -m onslew.reports.seqcal [--jobs N]
"""
import argparse
import sys
import time
from pathlib import Path

import yaml

from onslew import ROOT
from onslew.char import seq, seqclkq, seqcons
from onslew.char.pool import run_items
from onslew.char.seqbench import constraint_index, DUT, STEPS
from onslew.library.cells import compared, desc
from onslew.library.netlist import subckt_pins
from onslew.pdk import liberty as L
from onslew.pdk.conventions import conventions, kit_lib
from onslew.pdk.kit import KIT_CDL, KIT_GDS, kit_path, KIT_SPICE
from onslew.pdk.spec import spec
from onslew.tools.extract import extract_top

FULL_CORNER = "typ_1p20V_25C"
KINDS = ("clkq", "constraints")
SEQCAL_FILE = ROOT / "lib" / "seqcal.yaml"
DUTS = ("kit_ext", "kit_sch")
# SPEC.yaml calibration_targets: clk->out tables as table_rel, setup and hold as constraint_abs_ns
TARGET = {"clkq_rel": float(spec()["calibration_targets"]["table_rel"]),
          "constraint_abs_ns": float(spec()["calibration_targets"]["constraint_abs_ns"])}
CLKQ_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_register():
    """(kit cell, clock, data, output, ties) of the flip-flop our sequential cells compare with
    (one kit cell for all of them, or an error)."""
    regs = {}
    for c in compared("sequential"):
        d = desc(c)
        cw = d["compare_with"]
        regs[cw["cell"]] = (cw["cell"], d["clock"], d["data"], cw["output"],
                            dict(cw.get("ties") or {}))
    if len(regs) != 1:
        raise ValueError(f"the sequential cells compare with {sorted(regs) or 'no kit cell'}; "
                         "the calibration takes exactly one")
    return next(iter(regs.values()))


def kit_duts():
    """{dut key: seqbench.DUT} of the kit flip-flop's two netlists."""
    kc, clk, dat, out, ties = kit_register()
    cdl_pins = subckt_pins(kit_path(KIT_CDL), kc)
    ext = extract_top(kit_path(KIT_GDS), kc, cdl_pins, name=f"seqcal_{kc}")
    sch_pins = subckt_pins(kit_path(KIT_SPICE), kc)
    return {
        "kit_ext": DUT(f"{kc}_ext", str(ext), f"{kc}_rc", tuple(cdl_pins), clk, dat, out, False, ties),
        "kit_sch": DUT(f"{kc}_sch", str(kit_path(KIT_SPICE)), kc, tuple(sch_pins), clk, dat, out,
                       False, ties),
    }


def items(duts, corner=FULL_CORNER, kinds=KINDS, points=None):
    """[(key, fn, args)] for onslew.char.pool.run_items: seq.jobs() of each netlist, or, when
    `points` is given, only those points: [("clkq", i, j) | (kind, i, j, d_edge)]."""
    conv = conventions(corner)
    out = []
    for k, dut in duts.items():
        base = (dut, corner, conv, f"seqcal_{k}")
        if points is None:
            todo = seq.jobs(dut, corner, conv, base[3], kinds=kinds)
        else:
            todo = [(seqclkq.run_clkq, base + tuple(p[1:])) if p[0] == "clkq"
                    else (seqcons.run_constraint, base + tuple(p)) for p in points]
        out += [((k, n), fn, args) for n, (fn, args) in enumerate(todo)]
    return out


def collect(got):
    """{dut: {"clkq": {table: {"i,j": ns}}, "setup"/"hold": {edge: {"i,j": ns}},
    "failed": [...]}} from run results."""
    out = {}
    flat = [(k, r) for (k, _), rs in got.items() for r in (rs if isinstance(rs, list) else [rs])]
    for k, r in flat:
        d = out.setdefault(k, {"clkq": {t: {} for t in CLKQ_TABLES},
                               "setup": {"rise": {}, "fall": {}}, "hold": {"rise": {}, "fall": {}},
                               "failed": []})
        v = r["value"]
        if r["kind"] == "clkq":
            i, j = r["key"]
            if not v.get("ok"):
                d["failed"].append(f"clkq {i},{j}")
                continue
            for t in CLKQ_TABLES:
                d["clkq"][t][f"{i},{j}"] = round(v[t], 6)
        elif r["kind"] == "verify":
            if not v.get("ok"):
                d["failed"].append(f"verify {r['key']}: {v.get('why', '')}")
        elif r["kind"] in ("setup", "hold"):
            i, j, e = r["key"]
            if v.get("value") is None:
                d["failed"].append(f"{r['kind']} {e} {i},{j}: {v.get('why', '')}")
                continue
            d[r["kind"]][e][f"{i},{j}"] = round(v["value"], 6)
    for d in out.values():
        for part in ("clkq", "setup", "hold"):
            for t in d[part]:
                d[part][t] = dict(sorted(d[part][t].items(),
                                         key=lambda kv: tuple(map(int, kv[0].split(",")))))
        d["failed"].sort()
    return out


def calibrate(jobs=None, kinds=KINDS, points=None):
    t0 = time.time()
    got, sims = run_items(items(kit_duts(), kinds=kinds, points=points), jobs, label="seqcal")
    return collect(got), sum(sims.values()), time.time() - t0


def write(data, path=None):
    path = Path(path or SEQCAL_FILE)
    kc = kit_register()[0]
    head = ("# Written by `python3 -m onslew.reports.seqcal` (simulates): onslew.char.seq's clk->out, setup\n"
            f"# and hold benches on the kit's {kc} at {FULL_CORNER}, its layout extracted by our\n"
            "# Magic flow (kit_ext) and its schematic (kit_sch). ns; keys 'i,j' are table indices\n"
            f"# (clk->out: CLK transition, load; setup/hold: D transition, CLK transition).\n")
    doc = {"kit_cell": kc, "corner": FULL_CORNER, "bisection_steps": STEPS, "results": data}
    path.write_text(head + yaml.safe_dump(doc, sort_keys=False, width=100))
    return path


def read(path=None):
    path = Path(path or SEQCAL_FILE)
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run `python3 -m onslew.reports.seqcal`")
    return yaml.safe_load(path.read_text())


def kit_tables():
    """The kit flip-flop's typ tables: {"clkq": {table: rows}, "setup"/"hold": {edge: rows}}."""
    kc, clk, dat, out, _ = kit_register()
    c = kit_lib(FULL_CORNER).one("cell", kc)
    res = {}
    for t in c.one("pin", out).sub("timing"):
        if t.attr("related_pin").strip('"') == clk and t.attr("timing_type") == "rising_edge":
            res["clkq"] = {k: L.table(t.one(k))[2] for k in CLKQ_TABLES}
    for t in c.one("pin", dat).sub("timing"):
        kind = t.attr("timing_type").replace("_rising", "")
        if t.attr("related_pin").strip('"') == clk and kind in ("setup", "hold"):
            res[kind] = {"rise": L.table(t.one("rise_constraint"))[2],
                         "fall": L.table(t.one("fall_constraint"))[2]}
    return res


def residues(doc, dut):
    """({(table, i, j): bench / kit - 1} for clk->out, {(kind, edge, i, j): bench - kit (ns)})."""
    kit = kit_tables()
    r = doc["results"][dut]
    rel, ab = {}, {}
    for t, pts in r["clkq"].items():
        for p, v in pts.items():
            i, j = map(int, p.split(","))
            rel[(t, i, j)] = v / kit["clkq"][t][i][j] - 1
    for kind in ("setup", "hold"):
        for e, pts in r[kind].items():
            for p, v in pts.items():
                i, j = map(int, p.split(","))
                ab[(kind, e, i, j)] = v - kit[kind][e][i][j]
    return rel, ab


def verdicts(doc):
    """[(figure, target, measured, met)] per netlist: worst clk->out residue (relative) and
    worst setup/hold difference (ns); an entry the bench could not make counts as missed."""
    kc = doc["kit_cell"]
    out = []
    for dut in DUTS:
        rel, ab = residues(doc, dut)
        failed = doc["results"][dut]["failed"]
        w = max(abs(v) for v in rel.values())
        n_clkq = sum(1 for f in failed if f.startswith("clkq"))
        failed = [f for f in failed if not f.startswith("verify")]
        out.append((f"{kc} {dut}: clk->out tables", TARGET["clkq_rel"], round(w, 3),
                    w <= TARGET["clkq_rel"] and not n_clkq))
        w = max(abs(v) for v in ab.values()) if ab else float("inf")
        n_c = len(failed) - n_clkq
        out.append((f"{kc} {dut}: setup and hold tables", TARGET["constraint_abs_ns"],
                    round(w, 4), w <= TARGET["constraint_abs_ns"] and not n_c))
    return out


def measured_text(fig, got):
    return f"{100 * got:.1f} %" if "clk->out" in fig else f"{1000 * got:.1f} ps"


def render(doc=None):
    """lib/REPORT.md lines: the register bench on the kit flip-flop against its Liberty."""
    doc = read() if doc is None else doc
    kc = doc["kit_cell"]
    conv = conventions(FULL_CORNER)
    ci1, ci2 = constraint_index(FULL_CORNER)
    f = lambda x: f"{x:.6g}"  # noqa: E731
    lines = [f"# The register bench on the kit's {kc}", "",
             f"Generated from lib/seqcal.yaml (`python3 -m onslew.reports.seqcal`): onslew.char.seq's clk->out, "
             f"setup and hold benches (the same code that characterises our registers; inputs the driver "
             f"waveform) on {kc} at {FULL_CORNER}, on its layout extracted by our Magic flow "
             "(kit_ext) and on its schematic netlist (kit_sch), against the kit's Liberty. Targets: "
             f"clk->out within {100 * TARGET['clkq_rel']:g} %, setup and hold within "
             f"{1000 * TARGET['constraint_abs_ns']:g} ps.", ""]
    for dut in DUTS:
        rel, ab = residues(doc, dut)
        lines += [f"## {kc} {dut}", "",
                  "clk->out: worst residue (bench / kit - 1) per table and CLK transition (worst over the loads):", "",
                  "| CLK transition (ns) | " + " | ".join(CLKQ_TABLES) + " |",
                  "|---|" + "---|" * len(CLKQ_TABLES)]
        for i, s in enumerate(conv["index_1"]):
            row = []
            for t in CLKQ_TABLES:
                xs = [v for (tt, ii, _), v in rel.items() if tt == t and ii == i]
                row.append(f"{100 * max(xs, key=abs):+.1f} %" if xs else "not made")
            lines.append(f"| {f(s)} | " + " | ".join(row) + " |")
        lines += ["", "Setup and hold: bench - kit (ps) at each (D transition, CLK transition):", "",
                  "| constraint | D edge | D transition (ns) | " + " | ".join(f"CLK {f(x)}" for x in ci2) + " |",
                  "|---|---|---|" + "---|" * len(ci2)]
        for kind in ("setup", "hold"):
            for e in ("rise", "fall"):
                for i, s in enumerate(ci1):
                    row = [f"{1000 * ab[(kind, e, i, j)]:+.1f}" if (kind, e, i, j) in ab else "not made"
                           for j in range(len(ci2))]
                    lines.append(f"| {kind} | {e} | {f(s)} | " + " | ".join(row) + " |")
        failed = doc["results"][dut]["failed"]
        if failed:
            lines += ["", f"Not made on this netlist ({len(failed)}): " + "; ".join(failed[:6])
                      + (" ..." if len(failed) > 6 else "")]
        lines.append("")
    for fig, target, got, met in verdicts(doc):
        val = measured_text(fig, got)
        tv = f"{100 * target:g} %" if "clk->out" in fig else f"{1000 * target:g} ps"
        lines.append(f"- {fig}: within {tv}, measured {val}: "
                     + ("met" if met else "**not met** (a row in UNMET.md)"))
    lines.append("")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.reports.seqcal", description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=None, help="processes (default nproc)")
    a = ap.parse_args(argv)
    data, n, dt = calibrate(a.jobs)
    print(f"seqcal: {write(data)} ({n} simulations, {dt:.0f} s)")
    for v in verdicts(read()):
        print(f"seqcal {v[0]}: target {v[1]}, measured {v[2]}: {'met' if v[3] else 'NOT met'}")


if __name__ == "__main__":
    sys.exit(main())
