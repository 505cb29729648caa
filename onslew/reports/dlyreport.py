"""The delay cells beside the kit's: lib/REPORT.md's section "Delay cells beside the kit's" and
the picture lib/delay_cells.png, both from the Liberty files (ours and the kit's), nothing
simulated here.

The delay cells are the combinational cells whose cell.yaml says `delay_cell: true`; the kit
cells beside them are their compare_with `cell` and its `family` (a list of kit cells), in the
order first named. Figures at the table centre (onslew.views.verilog.POINT) of each corner:
  delay          mean of cell_rise and cell_fall
  delay per um2  delay over the cell's area (what a delay line costs in silicon)
  input cap      the input pin's `capacitance`
  energy         the internal energy of a transition: mean of the output arc's rise_power and
                 fall_power (pJ; the load's C VDD^2 / 2 comes on top, the same for every cell)
  leakage        cell_leakage_power
  spread         delay at slow over delay at fast (how much the delay moves across corners)
The goal (issue 8): each of our delay cells at least the best delay per um2 of the kit's family
at typ; a miss is a row in UNMET.md (verdicts(), gathered by onslew/pipeline/unmet.py, held by tests/test_unmet.py).

    python3 -m onslew.reports.dlyreport [--png FILE]     rewrites the picture (REPORT.md: onslew.reports.report)
"""
import argparse
import sys
from pathlib import Path

from onslew import ROOT
from onslew.library.cells import desc, of_kind
from onslew.pdk import liberty as L
from onslew.pdk.kit import KIT_LIB, kit_path
from onslew.pdk.liberty import fmt
from onslew.views.libwriter import lib_path
from onslew.views.verilog import POINT

CORNERS_R = ("typ_1p20V_25C", "slow_1p08V_125C")
SPREAD = ("slow_1p08V_125C", "fast_1p32V_m40C")
PNG = ROOT / "lib" / "delay_cells.png"
PLOT_CORNER = "typ_1p20V_25C"


def cells():
    """Our delay cells, in the library's order."""
    return [c for c in of_kind("combinational") if desc(c).get("delay_cell")]


def family():
    """The kit cells set beside them: each delay cell's compare_with cell and family."""
    out = []
    for c in cells():
        cw = desc(c).get("compare_with") or {}
        for k in [cw.get("cell")] + list(cw.get("family") or []):
            if k and k not in out:
                out.append(k)
    return out


def _lib(side, corner, lib_dir=None):
    return L.read(lib_path(corner, lib_dir) if side == "ours" else kit_path(KIT_LIB.format(corner=corner)))


def _arc(c):
    outs = [p for p in c.sub("pin") if p.attr("direction", "").strip('"') == "output"]
    ins = [p for p in c.sub("pin") if p.attr("direction", "").strip('"') == "input"]
    if len(outs) != 1 or len(ins) != 1:
        raise ValueError(f"{c.args[0]}: a delay cell has one input and one output")
    return ins[0], outs[0]


def cell_figures(lib, cell):
    """The figures of the module's docstring (but spread) of one cell of a parsed library."""
    c = lib.one("cell", cell)
    inp, out = _arc(c)
    t = out.one("timing")
    i, j = POINT
    x1, x2, _ = L.table(t.one("cell_rise"))
    slew, load = x1[i], x2[j]

    def at(group, name):
        a1, a2, rows = L.table(group.one(name))
        return L.interp(a1, a2, rows, slew, load)
    f = {"area": float(c.attr("area")), "leakage": float(c.attr("cell_leakage_power")),
         "capacitance": float(inp.attr("capacitance")), "slew": slew, "load": load}
    f["delay"] = (at(t, "cell_rise") + at(t, "cell_fall")) / 2
    f["rise_fall"] = (at(t, "cell_rise"), at(t, "cell_fall"))
    pw = [g for g in out.sub("internal_power") if g.attr("related_pin", "").strip('"') == inp.args[0]]
    f["energy"] = (at(pw[0], "rise_power") + at(pw[0], "fall_power")) / 2 if pw else float("nan")
    f["per_um2"] = f["delay"] / f["area"]
    return f


def figures(lib_dir=None):
    """{corner: {cell: figures}} for ours and the kit's family, with 'spread' at typ."""
    out = {}
    for corner in sorted(set(CORNERS_R) | set(SPREAD)):
        ours, kit = _lib("ours", corner, lib_dir), _lib("kit", corner)
        out[corner] = {**{c: cell_figures(ours, c) for c in cells()},
                       **{k: cell_figures(kit, k) for k in family()}}
    for c in cells() + family():
        out[CORNERS_R[0]][c]["spread"] = out[SPREAD[0]][c]["delay"] / out[SPREAD[1]][c]["delay"]
    return out


def best_kit(figs, corner=CORNERS_R[0]):
    """(kit cell, delay per um2) of the kit's family at its best."""
    return max(((k, figs[corner][k]["per_um2"]) for k in family()), key=lambda kv: kv[1])


def verdicts(figs=None):
    """[(figure, measured text, met)]: each delay cell's delay per um2 at typ against the kit's
    best (UNMET.md holds the missed ones as worded here)."""
    figs = figures() if figs is None else figs
    k, best = best_kit(figs)
    return [(f"{c} delay per um2 at typ (table centre) against the kit's best ({k})",
             f"{figs[CORNERS_R[0]][c]['per_um2']:.4g} ns/um2 against {best:.4g}",
             figs[CORNERS_R[0]][c]["per_um2"] >= best) for c in cells()]


COLS = (("area", "area um^2"), ("delay", "delay ns"), ("per_um2", "delay per um^2 ns"),
        ("capacitance", "input cap pF"), ("energy", "internal energy pJ"),
        ("leakage", "leakage pW"))


def render(lib_dir=None, figs=None):
    """The lines of the section."""
    if not cells():
        return []
    figs = figures(lib_dir) if figs is None else figs
    k, best = best_kit(figs)
    lines = ["# Delay cells beside the kit's", "",
             "Generated by `python3 -m onslew.reports.report` (onslew/reports/dlyreport.py) from lib/onslew_<corner>.lib",
             "and the kit's Liberty files. Table centre (input transition "
             f"{fmt(figs[CORNERS_R[0]][cells()[0]]['slew'])} ns, load {fmt(figs[CORNERS_R[0]][cells()[0]]['load'])} pF);",
             "delay = mean of cell_rise and cell_fall; internal energy = mean of rise_power and",
             "fall_power (the load's C VDD^2 / 2 comes on top, the same for every cell); spread = delay",
             f"at {SPREAD[0]} over delay at {SPREAD[1]}. Ours: the Magic R+C extraction. The kit's: its Liberty.",
             "Picture: lib/delay_cells.png (delay against load, typ).", ""]
    for corner in CORNERS_R:
        lines += [f"## {corner} (delay cells)", "",
                  "| cell | " + " | ".join(h for _, h in COLS)
                  + (" | spread slow / fast |" if corner == CORNERS_R[0] else " |"),
                  "|---|" + "---|" * (len(COLS) + (corner == CORNERS_R[0]))]
        for c in cells() + family():
            f = figs[corner][c]
            row = f"| {c} | " + " | ".join(fmt(f[key]) for key, _ in COLS)
            if corner == CORNERS_R[0]:
                row += f" | {f['spread']:.3f}"
            lines.append(row + " |")
        lines.append("")
    lines += ["## The goal: delay per um^2", "",
              f"The kit's best at typ: {k}, {best:.4g} ns/um^2."]
    for fig, val, met in verdicts(figs):
        lines.append(f"- {fig}: {val}: {'met' if met else 'NOT MET (a row in UNMET.md)'}.")
    lines.append("")
    return lines


def plot_data(lib_dir=None, corner=PLOT_CORNER):
    """{cell: (loads pF, delays ns)}: the mean of cell_rise and cell_fall against load at the
    centre transition, for ours and the kit's family."""
    out = {}
    for side, names in (("ours", cells()), ("kit", family())):
        lib = _lib(side, corner, lib_dir)
        for n in names:
            t = _arc(lib.one("cell", n))[1].one("timing")
            i1, i2, rise = L.table(t.one("cell_rise"))
            _, _, fall = L.table(t.one("cell_fall"))
            i = POINT[0]
            out[n] = (list(i2), [(r + f) / 2 for r, f in zip(rise[i], fall[i])])
    return out


def plot(out=None, lib_dir=None):
    """Write the picture (PNG, no timestamp: the same bytes on every run)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = plot_data(lib_dir)
    ours = set(cells())
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for n, (x, y) in data.items():
        ax.plot(x, y, marker="o" if n in ours else "s", linestyle="-" if n in ours else "--",
                label=n + ("" if n in ours else " (kit)"))
    i1 = L.table(_arc(_lib("ours", PLOT_CORNER, lib_dir).one("cell", cells()[0]))[1]
                 .one("timing").one("cell_rise"))[0]
    ax.set_xlabel("load (pF)")
    ax.set_ylabel("delay, mean of rise and fall (ns)")
    ax.set_title(f"Delay cells at {PLOT_CORNER}, input transition {fmt(i1[POINT[0]])} ns")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    out = Path(out or PNG)
    fig.savefig(out, format="png", metadata={"Software": None})
    plt.close(fig)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.reports.dlyreport")
    ap.add_argument("--png", type=Path, default=None, help=f"output (default {PNG.relative_to(ROOT)})")
    a = ap.parse_args(argv)
    print(f"dlyreport: {plot(a.png)}")


if __name__ == "__main__":
    sys.exit(main())
