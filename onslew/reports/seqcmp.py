"""Our sequential cells beside their kit flip-flop (cell.yaml `compare_with`), after extraction
of both by the same Magic R+C flow, on the same bench (onslew.sim.clkq): clock to output, output
rising and falling, every corner; area; device count. SPEC's ratio (clk_to_out) is the worst
edge of ours over the worst edge of the kit's, each cell's own worst edge; REPORT.md's table
also gives the ratio output edge by output edge (ratios). The figures go to lib/sequential.yaml
(committed); lib/REPORT.md renders them (onslew.reports.report) and the target of
spec/SPEC.yaml `sdff_targets` is read there (onslew.pdk.spec), never typed.

    python3 -m onslew.reports.seqcmp          simulate, rewrite lib/sequential.yaml (`make seqcmp`
                                              then rewrites lib/REPORT.md)

Bench (onslew.sim.clkq.clk_to_q): the kit's first delay-table input transition on CLK and D,
SPEC.yaml sdff_targets.load_ff on the output, our Q_N against the kit cell's
`compare_with.output` with its other inputs held as `compare_with.ties` say. Ours is extracted
between two tap cells (onslew.tools.extract.extract), the kit cell alone (it holds its own
ties; onslew.tools.extract.extract_top), pins of the kit's CDL.
"""
import sys
from pathlib import Path

import yaml

from onslew import ROOT
from onslew.library.cells import desc, of_kind
from onslew.library.netlist import cdl_path, device_lines, pins, subckt_pins
from onslew.pdk import liberty as L
from onslew.pdk.kit import KIT_CDL, KIT_GDS, KIT_LIB, kit_path
from onslew.pdk.spec import CORNERS, spec
from onslew.pdk.template import T
from onslew.sim.clkq import clk_to_q
from onslew.tools.extract import between_taps_extracted, extract_top

SEQ_FILE = ROOT / "lib" / "sequential.yaml"
EDGES = ("rise", "fall")     # of the output, ours and the kit's alike


def load_f():
    """The comparison load on the compared output (F): SPEC.yaml sdff_targets.load_ff."""
    return spec()["sdff_targets"]["load_ff"] * 1e-15


def cells():
    """Sequential cells with a kit cell to compare with."""
    return [c for c in of_kind("sequential") if desc(c).get("compare_with")]


def device_count(cdl, cell):
    return len(device_lines(cdl, cell))


def kit_area(cell):
    lib = L.read(kit_path(KIT_LIB.format(corner=next(iter(CORNERS)))))
    return float(lib.one("cell", cell).attr("area"))


def measure(cell, corners=tuple(CORNERS)):
    """The comparison document of one cell: {cell, kit, load_pf, corners: {corner: {ours:
    {rise, fall}, kit: {rise, fall}}}, area_um2: {ours, kit}, devices: {ours, kit}}."""
    cw = desc(cell)["compare_with"]
    kit = cw["cell"]
    ours_nl, built = between_taps_extracted(cell, f"seqcmp_{cell}")
    kit_pins = subckt_pins(kit_path(KIT_CDL), kit)
    kit_nl = extract_top(kit_path(KIT_GDS), kit, kit_pins, name=f"seqcmp_{kit}")
    d = desc(cell)
    load = load_f()       # 10 fF x 1e12 is 0.010000000000000002: written rounded to 1e-9 pF
    doc = {"cell": cell, "kit": kit, "kit_output": cw["output"], "load_pf": round(load * 1e12, 9),
           "corners": {}}
    for c in corners:
        o = clk_to_q(ours_nl, cell, pins(cell), c, d["clock"], d["data"], d["output"],
                     load_f=load, name=f"seqcmp_{cell}_{c}")
        k = clk_to_q(kit_nl, f"{kit}_rc", kit_pins, c, d["clock"], d["data"], cw["output"],
                     ties=cw.get("ties"), load_f=load, name=f"seqcmp_{kit}_{c}")
        doc["corners"][c] = {"ours": {e: round(o[e], 6) for e in EDGES},
                             "kit": {e: round(k[e], 6) for e in EDGES}}
    doc["area_um2"] = {"ours": round(built[cell][0].w * T.H, 6), "kit": kit_area(kit)}
    doc["devices"] = {"ours": device_count(cdl_path(cell), cell),
                      "kit": device_count(kit_path(KIT_CDL), kit)}
    return doc


def ratios(doc, corner):
    """{edge: ours / kit} of clock to output, output edge by output edge (REPORT.md's table; not
    SPEC's ratio, which is clk_to_out)."""
    c = doc["corners"][corner]
    return {e: c["ours"][e] / c["kit"][e] for e in EDGES}


def clk_to_out(doc, corner):
    """SPEC.yaml sdff_targets.clk_to_out_ratio_max's ratio at one corner: the greater of our two
    output edges over the greater of the kit's two, each cell's own worst edge (which need not be
    the same edge): {ours, ours_edge, kit, kit_edge, ratio}. A corner or an edge the document
    does not hold is an error, never a figure."""
    c = doc["corners"].get(corner)
    if c is None:
        raise ValueError(f"lib/sequential.yaml: {doc['cell']} holds no clock to output at {corner} "
                         f"(run `python3 -m onslew.reports.seqcmp`)")
    worst = {}
    for who in ("ours", "kit"):
        missing = [e for e in EDGES if not isinstance(c.get(who, {}).get(e), (int, float))]
        if missing:
            raise ValueError(f"lib/sequential.yaml: {doc['cell']} {corner} {who}: no {', '.join(missing)}")
        worst[who] = max(EDGES, key=lambda e: c[who][e])
    o, k = c["ours"][worst["ours"]], c["kit"][worst["kit"]]
    return {"ours": o, "ours_edge": worst["ours"], "kit": k, "kit_edge": worst["kit"], "ratio": o / k}


def _figure(doc, corner):
    return (f"clk->{desc(doc['cell'])['output']} / kit clk->{doc['kit_output']}, {corner}, "
            f"worst edge over worst edge")


def verdicts(doc):
    """[(figure, target, measured, met)] against SPEC.yaml sdff_targets: clock to output at each
    of its clk_to_out_corners (clk_to_out: the worst edge of ours over the worst edge of the
    kit's) and area. The document must be of SPEC's compare_with cell at SPEC's load_ff."""
    t = spec()["sdff_targets"]
    if doc["kit"] != t["compare_with"]:
        raise ValueError(f"lib/sequential.yaml: {doc['cell']} is compared with {doc['kit']}, "
                         f"SPEC.yaml sdff_targets.compare_with is {t['compare_with']}")
    if abs(doc["load_pf"] * 1000 - t["load_ff"]) > 1e-9:
        raise ValueError(f"lib/sequential.yaml: {doc['cell']} at {doc['load_pf'] * 1000:g} fF, "
                         f"SPEC.yaml sdff_targets.load_ff is {t['load_ff']}")
    out = []
    for corner in t["clk_to_out_corners"]:
        r = clk_to_out(doc, corner)["ratio"]
        out.append((_figure(doc, corner), t["clk_to_out_ratio_max"], round(r, 3),
                    r <= t["clk_to_out_ratio_max"]))
    out.append(("area um2", t["area_um2_max"], doc["area_um2"]["ours"],
                doc["area_um2"]["ours"] <= t["area_um2_max"]))
    return out


def write(docs, path=None):
    path = Path(path or SEQ_FILE)
    head = ("# Written by `python3 -m onslew.reports.seqcmp` (simulates): our sequential cells and their\n"
            "# kit flip-flop, both Magic R+C extracted, same clk->out bench (onslew.sim.clkq). ns, um2.\n")
    path.write_text(head + yaml.safe_dump_all(docs, sort_keys=False))
    return path


def read(path=None):
    path = Path(path or SEQ_FILE)
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run `python3 -m onslew.reports.seqcmp`")
    return {d["cell"]: d for d in yaml.safe_load_all(path.read_text()) if d}


def mismatches(committed, fresh, rel, abs_ns):
    """[(cell, where, committed, fresh)] of delays that differ by more than rel and abs_ns, and
    of areas or device counts that differ at all."""
    out = []
    for cell, f in fresh.items():
        c = committed.get(cell)
        if c is None:
            out.append((cell, "missing", None, None))
            continue
        for corner, fc in f["corners"].items():
            for who in ("ours", "kit"):
                for e in EDGES:
                    a = c["corners"].get(corner, {}).get(who, {}).get(e)
                    b = fc[who][e]
                    if a is None or abs(a - b) > max(abs_ns, rel * abs(b)):
                        out.append((cell, f"{corner}/{who}/{e}", a, b))
        for k in ("area_um2", "devices"):
            if c.get(k) != f[k]:
                out.append((cell, k, c.get(k), f[k]))
    return out


def render(docs):
    """Markdown lines for lib/REPORT.md."""
    lines = []
    for cell, d in docs.items():
        out = desc(cell)["output"]
        lines += [f"# {cell} and the kit's {d['kit']}: clock to output after extraction", "",
                  f"Both extracted by the same Magic R+C flow ({cell} between two tap cells, "
                  f"{d['kit']} alone), the same bench (`onslew/sim/clkq.py`): the kit's first "
                  f"delay-table input transition on CLK and D, {d['load_pf'] * 1000:g} fF on the "
                  f"output; clock at 50 % to output at 50 %. Ours is {out}, the kit's "
                  f"{d['kit_output']}. Figures from `lib/sequential.yaml` "
                  f"(`python3 -m onslew.reports.seqcmp`).", "",
                  f"| corner | edge | {cell} clk->{out} (ns) | {d['kit']} clk->{d['kit_output']} (ns) | ratio, edge by edge (SPEC's ratio: below) |",
                  "|---|---|---|---|---|"]
        for corner in d["corners"]:
            r = ratios(d, corner)
            for e in EDGES:
                c = d["corners"][corner]
                lines.append(f"| {corner} | {out} {e} | {c['ours'][e]:.4f} | {c['kit'][e]:.4f} | {r[e]:.3f} |")
        lines += ["", f"| | {cell} | {d['kit']} |", "|---|---|---|",
                  f"| area (um2) | {d['area_um2']['ours']:g} | {d['area_um2']['kit']:g} |",
                  f"| transistors | {d['devices']['ours']} | {d['devices']['kit']} |", "",
                  "Targets (`spec/SPEC.yaml`, `sdff_targets`):", ""]
        for fig, target, got, met in verdicts(d):
            lines.append(f"- {fig}: at most {target}, measured {got}: "
                         + ("met" if met else "**not met** (a row in UNMET.md)"))
        lines.append("")
    return lines


def main(argv=None):
    docs = [measure(c) for c in cells()]
    print(f"seqcmp: {write(docs)}")
    for d in docs:
        for fig, target, got, met in verdicts(d):
            print(f"seqcmp {d['cell']}: {fig}: target {target}, measured {got}: {'met' if met else 'NOT MET'}")


if __name__ == "__main__":
    sys.exit(main())
