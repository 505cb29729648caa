"""A register's characterisation alone, its tables printed (the characteriser: onslew.char.seq).

CLI: python3 -m onslew.pipeline.seqbench --cell C [--corner X] [--points KIND[:a[:b[:c]]] ...]
     [--jobs N] [--liberty]   (KIND: an item kind of onslew.char.seqbench.KINDS, a.. its
     arguments, e.g. constraints:0:1, mpw:0:high, clkq:3:6; prints the tables, the runs per
     kind, wall and CPU time)
"""
import argparse
import resource
import sys
import time

from onslew.char.pool import run_items
from onslew.char.seq import flat, jobs, reduce
from onslew.char.seqbench import dut_of, KINDS
from onslew.char.seqclkq import run_clkq, run_clkq_row, run_leak, run_maxtran, run_passive
from onslew.char.seqcons import run_constraints, run_mpw
from onslew.library.cells import of_kind
from onslew.pdk.conventions import conventions
from onslew.pdk.spec import CORNERS
from onslew.tools.extract import between_taps_extracted
from onslew.views.libwriter import liberty_cell


# ---------------------------------------------------------------- CLI
def extract_cell(cell):
    """Magic R+C extraction of the cell between taps (as onslew.char.comb.extract_cells). Returns
    (spice path, width um)."""
    spice, built = between_taps_extracted(cell, f"seqchar_{cell}")
    return spice, built[cell][0].w


def _select(items, points):
    """Items whose kind and leading arguments match one of points ('kind[:a[:b[:c]]]')."""
    if not points:
        return items
    names = {run_clkq: "clkq", run_clkq_row: "clkq", run_passive: "passive", run_leak: "leak",
             run_mpw: "mpw",
             run_maxtran: "maxtran", run_constraints: "constraints"}
    out = []
    for fn, args in items:
        kind = names[fn]
        rest = [str(a) for a in args[4:]]
        rest = [{"True": "high", "False": "low"}.get(a, a) for a in rest]
        for p in points:
            f = p.split(":")
            if f[0] == kind and all(x == y for x, y in zip(f[1:], rest)):
                out.append((fn, args))
                break
    return out


def _show(d, conv):
    i1 = conv["index_1"]
    print(f"  max_transition CLK {d['max_transition']:.4g} ns (resolution "
          f"{d['max_transition_resolution']:.2g}); last characterised {d['last_clk_transition']}")
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        print(f"  {t} (rows CLK transition, columns load):")
        for s, row in zip(i1, d["tables"][t]):
            print(f"    {s:7.4f}: " + " ".join(f"{x:9.5f}" for x in row))
    for kind in ("setup", "hold"):
        for e in ("rise", "fall"):
            print(f"  {kind} {e}_constraint (rows D transition, columns CLK transition), "
                  f"resolution {d[kind + '_resolution'] * 1000:.2f} ps:")
            for s, row in zip(d["constraint_index"][0], d[kind][e]):
                print(f"    {s:7.4f}: " + " ".join(f"{x:9.5f}" for x in row))
    for e in ("rise", "fall"):
        print(f"  min_pulse_width {e} ({'high' if e == 'rise' else 'low'}): "
              + " ".join(f"{x:.5f}" for x in d["mpw"][e]))
    for pin in ("clk", "d"):
        c = d[f"{pin}_cap"]
        print(f"  {pin} cap {c['capacitance']:.5f} pF: rise {c['rise']:.5f} {c['rise_range']}, "
              f"fall {c['fall']:.5f} {c['fall_range']}")
    for stored in (0, 1):
        for e in ("rise", "fall"):
            print(f"  CLK passive {e} (stored {stored}): "
                  + " ".join(f"{x:.5f}" for x in d["clk_power"][stored][e]))
    for k, v in sorted(d["leakage"].items()):
        print(f"  leakage CLK={k[0]} D={k[1]} stored={k[2]}: {v:.2f} pW")
    print(f"  cell_leakage {d['cell_leakage']:.2f} pW")


def _cpu():
    """CPU seconds (user + system) of this process and its finished descendants (the pool's
    workers and their ngspice runs): the cost on an idle machine, whatever else runs."""
    return sum(resource.getrusage(w).ru_utime + resource.getrusage(w).ru_stime
               for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.pipeline.seqbench", description=__doc__.split("\n")[0])
    ap.add_argument("--cell", required=True, choices=of_kind("sequential"))
    ap.add_argument("--corner", action="append", choices=list(CORNERS), help="default: all")
    ap.add_argument("--points", action="append", default=[],
                    help="KIND[:a[:b[:c]]] (kinds " + ", ".join(KINDS) + "); default: all")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--liberty", action="store_true", help="print the cell's Liberty lines")
    a = ap.parse_args(argv)
    nl, width = extract_cell(a.cell)
    dut = dut_of(a.cell, nl)
    for corner in a.corner or list(CORNERS):
        conv = conventions(corner)
        items = _select(jobs(dut, corner, conv), a.points)
        t0, c0 = time.time(), _cpu()
        got, _ = run_items([(k, fn, args) for k, (fn, args) in enumerate(items)], a.jobs,
                           label=f"seqchar {a.cell} {corner}")
        res = flat(got[k] for k in range(len(items)))
        dt, cpu = time.time() - t0, _cpu() - c0
        counts = {}
        for r in res:
            n, k = counts.get(r["kind"], (0, 0))
            counts[r["kind"]] = (n + 1, k + r["sims"])
        print(f"seqchar {a.cell} {corner}: {len(items)} items, "
              f"{sum(k for _, k in counts.values())} simulations in {dt:.1f} s on {a.jobs} "
              f"processes, {cpu:.0f} s of CPU; " + ", ".join(f"{kind} {n} items / {k} sims" for kind, (n, k) in counts.items()))
        if a.points:
            for r in res:
                print(f"  {r['kind']} {r['key']}: {r['value']}")
            continue
        d = reduce(dut, corner, conv, res)
        d["width"] = width
        _show(d, conv)
        if a.liberty:
            print("\n".join(liberty_cell(a.cell, d, conv)))


if __name__ == "__main__":
    sys.exit(main())
