"""Energy per cycle of our registers from a transient: the independent side of the energy per
cycle that lib/REPORT.md derives from our Liberty (onslew/reports/seqreport.py). Nothing here is shared
with seqreport's figure code or the characterisers (onslew.char.comb, onslew.char.seq); only
seqreport's operating frequency ENERGY_MHZ is taken from it. verdicts() sets the two side by side.

Energy bench (typ): the register's Magic extraction between taps, clocked at
seqreport.ENERGY_MHZ, clock and data edges of SPEC.yaml's block clock transition built here
from lib/driver_waveform.yaml, SPEC's output load on the output. Per cycle: the energy from
VDD (VDD x its charge) plus what the clock's and the data's drivers take from their own
supply to charge those pins (VDD x the charge into the pin while it rises; a driver gives
none back on the fall). D toggling: D changes in the middle of every low phase; held: the
mean of D held at 0 and at 1. Averaged over CYCLES cycles after WARM cycles. Tolerance:
SPEC.yaml gates.arc_resim_vs_table (rel); a figure outside it is a row of UNMET.md.

Cells: every sequential cell with a compare_with (onslew.library.cells.compared). typ is the first
corner of onslew.pdk.spec.CORNERS. The figures go to lib/energy.yaml (committed), per cell
{transient_fj: {"D toggling": fJ, "D held": fJ}}; verdicts() reads that file and our Liberty
(seqreport.compare()) and simulates nothing.

    python3 -m onslew.reports.energy     extract each cell, simulate (3 ngspice runs per cell, all
                                 serially, in this process), rewrite lib/energy.yaml
"""
import argparse
import sys
import time
from pathlib import Path

import yaml

from onslew import BUILD, ROOT
from onslew.library.cells import compared, desc
from onslew.library.netlist import pins as cdl_pins
from onslew.pdk.spec import CORNERS, gate, spec
from onslew.reports.seqreport import compare, ENERGY_MHZ
from onslew.sim.spice import header, ngspice, OPTIONS, TSTEP_MAX
from onslew.sim.waves import read_wrdata
from onslew.tools.extract import between_taps_extracted
from onslew.tools.runs import run_dir

TYP = next(iter(CORNERS))
WARM, CYCLES = 2, 4
MODES = ("D toggling", "D held")
D_MODES = {"D toggling": ("toggle",), "D held": (0, 1)}     # runs averaged into each figure
ENERGY_FILE = ROOT / "lib" / "energy.yaml"
FIGURE = "{cell} energy per cycle from the Liberty ({mode}) against a transient"
DIGITS = 4          # significant digits kept in lib/energy.yaml


def cells():
    """The sequential cells with a compare_with."""
    return compared("sequential")


# ---------------------------------------------------------------- the bench
def edge(corner, e, slew, t_mid):
    doc = yaml.safe_load((ROOT / "lib" / "driver_waveform.yaml").read_text())
    vdd = CORNERS[corner]["vdd"]
    return [(t_mid + u * slew, (x if e == "rise" else 1 - x) * vdd) for u, x in doc["corners"][corner][e]]


def source(corner, v0, edges):
    pts = [(0.0, v0 * CORNERS[corner]["vdd"])]
    for e, slew, t in edges:
        pts += edge(corner, e, slew, t)
    return "PWL(" + " ".join(f"{t:.6f}n {v:.6g}" for t, v in pts) + ")"


def trapz(t, y, a, b):
    s = 0.0
    for k in range(1, len(t)):
        t0, t1 = max(t[k - 1], a), min(t[k], b)
        if t1 > t0:
            f = lambda x: y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])  # noqa: E731
            s += (f(t0) + f(t1)) / 2 * (t1 - t0)
    return s


def energy_per_cycle(cell, netlist, d_mode, kind="energy"):
    """fJ per cycle; d_mode 'toggle', 0 or 1. Run folder BUILD/<kind>/<cell>_<d_mode>."""
    d = desc(cell)
    vdd = CORNERS[TYP]["vdd"]
    sdc = spec()["block_sdc"]
    slew, load = float(sdc["clock_transition_ns"]), float(sdc["output_load_ff"])
    period = 1000.0 / ENERGY_MHZ
    n = WARM + CYCLES
    clk, dat = [], []
    level = 0 if d_mode == "toggle" else d_mode
    for k in range(n + 1):
        t = 1.0 + k * period
        clk += [("rise", slew, t), ("fall", slew, t + period / 2)]
        if d_mode == "toggle":
            dat.append(("rise" if level == 0 else "fall", slew, t + period * 0.75))
            level = 1 - level
    node = {d["clock"]: "clk", d["data"]: "d", d["output"]: "q", "VDD": "vdd", "VSS": "0"}
    lines = ["* energy per cycle, written in onslew/reports/energy.py", header(TYP).rstrip(), OPTIONS,
             f".include {netlist}", f"Vvdd vdd 0 {vdd}",
             f"Vclk clk 0 {source(TYP, 0, clk)}",
             f"Vd d 0 {source(TYP, 0 if d_mode == 'toggle' else d_mode, dat)}",
             f"Xdut {' '.join(node[p] for p in cdl_pins(cell))} {cell}", f"Cl q 0 {load}f",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {1.0 + (n + 1) * period:.4f}n 0 {TSTEP_MAX}",
             "wrdata w.txt i(vvdd) i(vclk) i(vd) v(clk) v(d)", ".endc", ".end", ""]
    rd = run_dir(kind, f"{cell}_{d_mode}")
    ngspice("\n".join(lines), rd, "energy")
    t, w = read_wrdata(rd / "w.txt", ["ivdd", "iclk", "id", "vclk", "vd"])
    t = [x * 1e9 for x in t]
    a, b = 1.0 + WARM * period - period / 4, 1.0 + n * period - period / 4
    e = -vdd * trapz(t, w["ivdd"], a, b)                  # C x V, t in ns -> nJ... scaled below
    for cur, v in (("iclk", "vclk"), ("id", "vd")):
        rising = [(-c if dv > 0 else 0.0) for c, dv in
                  zip(w[cur], [0.0] + [w[v][k] - w[v][k - 1] for k in range(1, len(t))])]
        e += vdd * trapz(t, [max(x, 0.0) for x in rising], a, b)
    return e * 1e-9 / CYCLES * 1e15                       # A x ns x V -> fJ per cycle


def transient(cell, netlist, kind="energy"):
    """{"D toggling": fJ, "D held": fJ} of one cell on its extraction `netlist` (three ngspice
    runs, serially)."""
    e = {dm: energy_per_cycle(cell, str(netlist), dm, kind) for mode in MODES for dm in D_MODES[mode]}
    return {mode: sum(e[dm] for dm in D_MODES[mode]) / len(D_MODES[mode]) for mode in MODES}


def extracted(cell):
    """The cell's Magic R+C extraction between two taps (as the tests' `spice` fixture)."""
    return between_taps_extracted(cell, f"energy_{cell}", out=BUILD / "energy" / "gds")[0]


def measure(cell_list=None):
    """The lib/energy.yaml document: {cell: {transient_fj: {mode: fJ}}}, DIGITS significant;
    the cells one after the other."""
    out = {}
    for c in (cells() if cell_list is None else cell_list):
        e = transient(c, extracted(c))
        out[c] = {"transient_fj": {m: float(f"{v:.{DIGITS}g}") for m, v in e.items()}}
    return out


# ---------------------------------------------------------------- the committed file
def write(doc, path=None):
    path = Path(path or ENERGY_FILE)
    sdc = spec()["block_sdc"]
    head = ("# Written by `python3 -m onslew.reports.energy` (simulates; bench in onslew/reports/energy.py, no code\n"
            "# shared with onslew/reports/seqreport.py's figures or the characterisers): energy per cycle in\n"
            f"# fJ of each sequential cell with a compare_with, transient at {TYP} on its Magic R+C\n"
            f"# extraction between taps, clock at {ENERGY_MHZ} MHz, clock and data edges of\n"
            f"# {sdc['clock_transition_ns']} ns (SPEC.yaml block_sdc, lib/driver_waveform.yaml),\n"
            f"# {sdc['output_load_ff']} fF on the output; the energy from VDD plus what the clock's\n"
            f"# and the data's drivers give to charge those pins, mean of {CYCLES} cycles after {WARM}.\n"
            "# D toggling: D changes every cycle; D held: the mean of D held at 0 and at 1.\n")
    path.write_text(head + yaml.safe_dump(doc, sort_keys=False))
    return path


def read(path=None):
    path = Path(path or ENERGY_FILE)
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run `python3 -m onslew.reports.energy`")
    return yaml.safe_load(path.read_text()) or {}


def mismatches(committed, fresh, rel):
    """[(cell, mode, committed, fresh)] where the committed figure is missing or differs from
    the fresh one by more than rel x |fresh|, and cells committed but not fresh."""
    out = []
    for cell, f in fresh.items():
        c = (committed.get(cell) or {}).get("transient_fj") or {}
        for mode, v in f["transient_fj"].items():
            if mode not in c:
                out.append((cell, mode, None, v))
            elif abs(c[mode] - v) > rel * abs(v):
                out.append((cell, mode, c[mode], v))
    out += [(cell, None, committed[cell], None) for cell in committed if cell not in fresh]
    return out


# ---------------------------------------------------------------- against our Liberty
def problems(lib_val, sim):
    """[] when the Liberty figure is within SPEC.yaml gates.arc_resim_vs_table (rel) of the
    transient's, else [(lib_val, sim)]."""
    rel = gate("arc_resim_vs_table")["rel"]
    return [] if abs(lib_val - sim) <= rel * abs(sim) else [(lib_val, sim)]


def liberty_fj():
    """{cell: {mode: fJ}}: the energy per cycle lib/REPORT.md derives from our typ Liberty."""
    data, _, _ = compare()
    return {cell: {"D toggling": 1000 * data[cell][TYP][0]["energy_toggle"],
                   "D held": 1000 * data[cell][TYP][0]["energy_held"]} for cell in data}


def verdicts(doc=None):
    """[(figure, measured text, met)]: per cell and mode, our Liberty's energy per cycle against
    the committed transient (doc: lib/energy.yaml's content, read when not given); measured =
    |Liberty / transient - 1| in %. Simulates nothing."""
    doc = read() if doc is None else doc
    lib = liberty_fj()
    out = []
    for cell in cells():
        if cell not in doc:
            raise KeyError(f"{cell} has no transient in {ENERGY_FILE.name}: run `python3 -m onslew.reports.energy`")
        sim = doc[cell]["transient_fj"]
        for mode in MODES:
            dev = lib[cell][mode] / sim[mode] - 1
            out.append((FIGURE.format(cell=cell, mode=mode), f"{100 * abs(dev):.1f} %",
                        not problems(lib[cell][mode], sim[mode])))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.reports.energy", description=__doc__.split("\n")[0])
    ap.parse_args(argv)
    t0 = time.time()
    doc = measure()
    print(f"energy: {write(doc)} ({time.time() - t0:.0f} s)")
    lib = liberty_fj()
    for cell, d in doc.items():
        print(f"energy {cell} {TYP}: transient {d['transient_fj']} fJ, Liberty "
              + str({m: round(v, 2) for m, v in lib[cell].items()}) + " fJ")
    for fig, val, met in verdicts():
        print(f"energy {fig}: {val}: {'met' if met else 'NOT met'}")


if __name__ == "__main__":
    sys.exit(main())
