"""lib/REPORT.md: every combinational cell with a `compare_with` in its cell.yaml beside that
kit cell, read from both Liberty files; for the pairs whose compare_with says `calibrate: true`
(calibrated(): the library's inverter and the kit's) the calibration section "Same bench, same
extraction"; then the row cells' summary (row_cells_section: every combinational, tie and
filler cell with a compare_with, at typ and slow, and what the taller row does to each), and
the sequential cells' sections (sequential_sections()).

Same table point in both (both libraries share the kit's indices): the table centre,
index_1[3] / index_2[3] (onslew.verilog.POINT). Corners: typ_1p20V_25C and slow_1p08V_125C.

Calibration (`--calibrate`, the only step that simulates): onslew.charlib's own point and
leakage benches (same ramp, thresholds, measurements) run on four netlists of each calibrated pair (our
cell, the kit cell), at the table centre and the four table corners (CAL_POINTS), both corners:
  ons_ext  our cell, Magic R+C extraction between two taps (the netlist of our Liberty);
  kit_ext  the kit cell, Magic R+C extraction of the kit's layout (sg13g2_stdcell.gds, cell
           extracted alone: it holds its own bulk ties), pins as in the kit's CDL;
  kit_sch  the kit cell, the kit's schematic netlist (sg13g2_stdcell.spice: devices with their
           junction areas, no wiring parasitics);
  ons_sch  our cell, its hand CDL (M lines turned into X lines, as the kit's models are
           subcircuits; no junction areas, no parasitics).
Every DUT is instantiated by pin name (the kit cell's pins are taken to carry our pins' names).
The results go to lib/calibration.yaml (committed): one YAML document per pair, in the order of
calibrated(); rendering REPORT.md reads only committed files (our Liberty, calibration.yaml) and
the kit.

CLI: python3 -m onslew.report [--lib DIR] [--out FILE] [--cal FILE]
     python3 -m onslew.report --calibrate [--jobs N]     (simulates, rewrites --cal, then renders)
"""
import argparse
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from . import liberty as L
from .charlib import lib_path
from .kit import KIT_CDL, KIT_GDS, KIT_LIB, KIT_SPICE, kit_path
from .netlist import cdl_to_spice, subckt_pins
from .spice import CORNERS
from .verilog import POINT



@dataclass(frozen=True)
class Pair:
    """One of our combinational cells and the kit cell its cell.yaml compares it with."""
    ours: str
    kit: str
    inp: str        # the one input pin (the kit cell's is taken to have the same name)
    out: str        # the one output pin
    sense: str

    @property
    def info(self):
        """What charlib's benches need to drive either cell."""
        return {"inputs": [self.inp], "output": self.out, "sense": self.sense}


def compared():
    """[Pair] of every combinational cell with a compare_with, in the library's order."""
    from .cells import compared as cells_compared, desc
    from .charlib import logic
    info = logic()
    return [Pair(c, desc(c)["compare_with"]["cell"], info[c]["inputs"][0], info[c]["output"],
                 info[c]["sense"]) for c in cells_compared("combinational")]


def calibrated():
    """[Pair] of the pairs whose compare_with says `calibrate: true`: the bench's calibration
    runs on them (lib/calibration.yaml, the section "Same bench, same extraction")."""
    from .cells import desc
    return [p for p in compared() if desc(p.ours)["compare_with"].get("calibrate") is True]


def pair_of(cell=None):
    pairs = compared()
    if not pairs:
        raise ValueError("no combinational cell has a compare_with in its cell.yaml")
    if cell is None:
        return pairs[0]
    for p in pairs:
        if p.ours == cell:
            return p
    raise ValueError(f"{cell} has no compare_with (compared: {', '.join(p.ours for p in pairs)})")


def rows(inp):
    """(label, unit, key) of the Liberty table, for a cell whose input is `inp`."""
    return [
        ("area", "um^2", "area"),
        ("cell_rise", "ns", "cell_rise"),
        ("cell_fall", "ns", "cell_fall"),
        ("rise_transition", "ns", "rise_transition"),
        ("fall_transition", "ns", "fall_transition"),
        (f"input capacitance {inp}", "pF", "capacitance"),
        (f"rise_capacitance {inp}", "pF", "rise_capacitance"),
        (f"fall_capacitance {inp}", "pF", "fall_capacitance"),
        ("cell_leakage_power", "pW", "cell_leakage_power"),
        (f"leakage, {inp} low", "pW", "leak_lo"),
        (f"leakage, {inp} high", "pW", "leak_hi"),
    ]


def figures(lib, cell, point=POINT, inp="A", out="Y", at=None):
    """The compared figures of a one-input cell (pins inp, out) of a parsed library: the delay
    tables at index point `point`, or at=(transition, load) interpolated bilinearly (a kit cell
    of another drive strength has other load indices)."""
    c = lib.one("cell", cell)
    t = c.one("pin", out).one("timing")
    i, j = point
    f = {"area": float(c.attr("area")),
         "cell_leakage_power": float(c.attr("cell_leakage_power"))}
    i1, i2, _ = L.table(t.one("cell_rise"))
    f["slew"], f["load"] = at or (i1[i], i2[j])
    f["on_grid"] = f["slew"] in i1 and f["load"] in i2
    f["index_2"] = list(i2)
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        a1, a2, rows = L.table(t.one(k))
        f[k] = L.interp(a1, a2, rows, f["slew"], f["load"]) if at else rows[i][j]
    a = c.one("pin", inp)
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        f[k] = float(a.attr(k))
    for lp in c.sub("leakage_power"):
        when = lp.attr("when").replace(" ", "")
        # input low: "!A" (ours) or "!A&Y" (kit); input high: "A" or "A&!Y"
        key = "leak_lo" if when.startswith(f"!{inp}") else "leak_hi"
        f[key] = float(lp.attr("value"))
    return f


def compare_load(ours_i2, kit_i2, load):
    """The load at which a cell and its kit cell are compared: our table centre's `load` if the
    kit cell's load indices hold it; else the kit's smallest index above it inside our indices'
    range (a larger drive's tables start their loads higher: its lightest load is no fair
    point). Ours, on the denser indices, are interpolated there; the kit's delay-against-load
    curve between its sparser indices is never read (its bend made a straight-line reading
    of the kit's sg13g2_inv_4 at 0.0648 pF 10 % fast)."""
    if any(abs(x - load) < 1e-12 for x in kit_i2):
        return load
    above = [x for x in kit_i2 if load < x <= ours_i2[-1]]
    if not above:
        raise ValueError(f"no load index of the kit cell {kit_i2} lies in ({load}, {ours_i2[-1]}]")
    return min(above)


def compare_pair(ours_lib, kit_lib, ours_cell, kit_cell, inp, out):
    """(ours, kit) figures of one pair at the table centre's transition and compare_load()."""
    ours = figures(ours_lib, ours_cell, inp=inp, out=out)
    kit = figures(kit_lib, kit_cell, inp=inp, out=out)
    load = compare_load(ours["index_2"], kit["index_2"], ours["load"])
    if load != ours["load"]:
        ours = figures(ours_lib, ours_cell, inp=inp, out=out, at=(ours["slew"], load))
    kit = figures(kit_lib, kit_cell, inp=inp, out=out, at=(ours["slew"], load))
    return ours, kit


def compare(lib_dir=None, pair=None):
    """{corner: (ours, kit)} figure dictionaries of a pair (default: the first)."""
    pair = pair or pair_of()
    out = {}
    for corner in CORNERS:
        ours, kit = compare_pair(L.read(lib_path(corner, lib_dir)),
                                 L.read(kit_path(KIT_LIB.format(corner=corner))),
                                 pair.ours, pair.kit, pair.inp, pair.out)
        if (ours["slew"], ours["load"]) != (kit["slew"], kit["load"]):
            raise ValueError(f"{corner}: table points differ: {ours['slew'], ours['load']} "
                             f"vs {kit['slew'], kit['load']}")
        out[corner] = (ours, kit)
    return out


# ---------------------------------------------------------------- calibration (simulates)
CAL_FILE = ROOT / "lib" / "calibration.yaml"
# the table centre first, then the four corners of the 7x7 table
CAL_POINTS = [POINT, (0, 0), (0, 6), (6, 0), (6, 6)]
DUTS = ("ons_ext", "kit_ext", "kit_sch", "ons_sch")
CAL_FIGS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
            "cap_rise", "cap_fall")


def duts(pair):
    """{key: (column heading, what it is)} of the four netlists of a pair."""
    from .cells import tap
    o, k = pair.ours, pair.kit
    return {
        "ons_ext": (f"{o} extracted", f"Magic R+C of {o} between two {tap()} (our Liberty's netlist)"),
        "kit_ext": (f"{k} extracted", f"Magic R+C of the kit's {k} layout, extracted alone"),
        "kit_sch": (f"{k} schematic", "the kit's sg13g2_stdcell.spice subcircuit (junction areas, no wiring)"),
        "ons_sch": (f"{o} schematic", f"{o}'s hand CDL (no junction areas, no wiring)"),
    }


def device_lines(path, name):
    """The device lines of subcircuit `name` of a CDL, as sorted token lists."""
    out, inside = [], False
    for line in Path(path).read_text().splitlines():
        t = line.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT":
            inside = len(t) > 1 and t[1] == name
        elif t[0].upper() == ".ENDS":
            inside = False
        elif inside and not t[0].startswith("*"):
            out.append(t)
    return sorted(out)


def cal_netlists(pair):
    """{dut key: (charlib cell key, netlist path, dut dict for charlib's benches)}."""
    from .arrays import between_taps
    from .build import build
    from .cells import tap
    from .extract import extract, extract_top
    from .netlist import cdl_path
    from .runs import run_dir
    from . import BUILD
    o, k, info = pair.ours, pair.kit, pair.info
    built = build([tap(), o])
    lib, top = between_taps(o, built)
    gds = BUILD / "gds" / f"{top}.gds"
    lib.write_gds(str(gds))
    kit_pins = subckt_pins(kit_path(KIT_CDL), k)
    d = run_dir("cal", f"{o}_cdl")
    return {
        "ons_ext": (o, extract(gds, o, name=f"cal_{o}"),
                    {"tag": f"cal_{o}_ons_ext", "info": info}),
        "kit_ext": (o, extract_top(kit_path(KIT_GDS), k, kit_pins, name=f"cal_{k}"),
                    {"tag": f"cal_{o}_kit_ext", "info": info, "subckt": f"{k}_rc",
                     "pins": kit_pins}),
        "kit_sch": (o, kit_path(KIT_SPICE),
                    {"tag": f"cal_{o}_kit_sch", "info": info, "subckt": k,
                     "pins": subckt_pins(kit_path(KIT_SPICE), k)}),
        "ons_sch": (o, cdl_to_spice(cdl_path(o), d / f"{o}.spice"),
                    {"tag": f"cal_{o}_ons_sch", "info": info}),
    }


FULL_CORNER = "typ_1p20V_25C"     # the corner whose whole table the kit cell is run over
FULL_DUTS = ("kit_ext", "kit_sch")


def cal_plan(corners=tuple(CORNERS), duts=DUTS):
    """{corner: {dut: [(i, j)]}}: the kit cell's two netlists over the whole 7x7 table at the
    typ corner (the table the bench must reproduce), every other (corner, netlist) at the
    table centre and the four table corners (CAL_POINTS)."""
    from .charlib import conventions
    out = {}
    for c in corners:
        n1, n2 = (len(conventions(c)[k]) for k in ("index_1", "index_2"))
        full = [(i, j) for i in range(n1) for j in range(n2)]
        out[c] = {k: (full if c == FULL_CORNER and k in FULL_DUTS else list(CAL_POINTS))
                  for k in duts}
    return out


def calibrate(pair=None, corners=tuple(CORNERS), points=None, duts=DUTS, jobs=None,
              leakage=True):
    """Run charlib's benches on the DUTs of a pair (default: the first compared()); points:
    the same points for every (corner, dut), or cal_plan()'s. Returns ({corner: {dut: {...}}},
    seconds)."""
    from .charlib import _run_leak, _run_point, conventions, run_items
    t0 = time.time()
    nets = cal_netlists(pair or calibrated()[0])
    plan = cal_plan(corners, duts)
    items = []
    for corner in corners:
        conv = conventions(corner)
        for k in duts:
            cell, nl, dut = nets[k]
            if leakage:
                items.append(((corner, k, "leak"), _run_leak, ((cell, str(nl), corner, dut),)))
            for i, j in (points or plan[corner][k]):
                items.append(((corner, k, i, j), _run_point,
                              ((cell, str(nl), corner, i, j, conv["index_1"][i],
                                conv["index_2"][j], conv, dut),)))
    got, _ = run_items(items, jobs, label="calibration")
    out = {c: {k: {"points": {}} for k in duts} for c in corners}
    for key, r in got.items():
        corner, k = key[:2]
        if key[2] == "leak":
            out[corner][k]["leakage"] = {w: round6(v) for w, v in r.items()}
        else:
            (i, j), fig = r
            out[corner][k]["points"][f"{i},{j}"] = {f: round6(fig[f]) for f in CAL_FIGS}
    for c in out:
        for k in out[c]:
            out[c][k]["points"] = dict(sorted(out[c][k]["points"].items(),
                                              key=lambda kv: tuple(map(int, kv[0].split(",")))))
    return out, time.time() - t0


def round6(x):
    return float(f"{x:.6g}")


def calibration_doc(pair, data):
    """The calibration document of one pair: calibrate()'s data and what it means."""
    from .charlib import conventions
    conv = {c: conventions(c) for c in data}
    return {"generated_by": "python3 -m onslew.report --calibrate",
            "bench": "onslew.charlib point and leakage decks (driver waveform, lib/driver_waveform.yaml)",
            "units": {"time": "ns", "capacitance": "pF", "leakage": "pW"},
            "duts": {k: duts(pair)[k][1] for k in next(iter(data.values()))},
            "index_1": {c: conv[c]["index_1"] for c in data},
            "index_2": {c: conv[c]["index_2"] for c in data},
            "results": data}


def write_calibration(data, path=None):
    """data: {our cell: calibrate() data}, for every pair of calibrated(). One YAML document per
    pair, in that order."""
    import yaml
    path = Path(path or CAL_FILE)
    pairs = calibrated()
    if sorted(data) != sorted(p.ours for p in pairs):
        raise ValueError(f"calibration data for {sorted(data)}; compared cells are "
                         f"{[p.ours for p in pairs]}")
    docs = [calibration_doc(p, data[p.ours]) for p in pairs]
    path.write_text(yaml.safe_dump_all(docs, sort_keys=False, width=100))
    return path


def read_calibration(path=None):
    """{our cell: calibration document}. The file holds one document per pair of calibrated(),
    in that order; each document's `duts` must describe its pair."""
    import yaml
    path = Path(path or CAL_FILE)
    docs = list(yaml.safe_load_all(path.read_text()))
    pairs = calibrated()
    if len(docs) != len(pairs):
        raise ValueError(f"{path} holds {len(docs)} calibration(s), the library compares "
                         f"{len(pairs)} cell(s) ({', '.join(p.ours for p in pairs)}): run "
                         "`python3 -m onslew.report --calibrate`")
    out = {}
    for n, (p, doc) in enumerate(zip(pairs, docs), 1):
        want = {k: v[1] for k, v in duts(p).items()}
        if any(want.get(k) != v for k, v in doc.get("duts", {}).items()):
            raise ValueError(f"{path}: document {n} is not the calibration of {p.ours} vs {p.kit}: "
                             "run `python3 -m onslew.report --calibrate`")
        out[p.ours] = doc
    return out


def calibration_mismatches(committed, fresh, rel=0.01, abs_ns=0.0005, abs_pf=1e-5, abs_pw=0.5):
    """[(corner, dut, point, figure, committed, fresh)] for every figure of `fresh` (a
    calibrate() result) that the committed calibration file does not hold within rel or the
    absolute tolerance (0.5 ps for times; 0.01 fF for capacitances, 0.5 pW for leakage)."""
    bad = []
    res = committed["results"]
    for corner, by_dut in fresh.items():
        for k, d in by_dut.items():
            for pt, figs in d["points"].items():
                for f, v in figs.items():
                    c = res.get(corner, {}).get(k, {}).get("points", {}).get(pt, {}).get(f)
                    a = abs_pf if f.startswith("cap") else abs_ns
                    if c is None or abs(c - v) > max(rel * abs(v), a):
                        bad.append((corner, k, pt, f, c, v))
            for w, v in d.get("leakage", {}).items():
                c = res.get(corner, {}).get(k, {}).get("leakage", {}).get(w)
                if c is None or abs(c - v) > max(rel * abs(v), abs_pw):
                    bad.append((corner, k, "leak", w, c, v))
    return bad


def kit_point(pair, corner, point):
    """Kit Liberty figures of the pair's kit cell at a table point."""
    from .charlib import kit_lib
    return figures(kit_lib(corner), pair.kit, point, inp=pair.inp, out=pair.out)


def fmt(x):
    return f"{x:.6g}"


def cal_rows(inp):
    """(label, unit, Liberty key, bench figure from a calibration point / leakage)."""
    return [
        ("cell_rise", "ns", "cell_rise", lambda p, lk: p["cell_rise"]),
        ("cell_fall", "ns", "cell_fall", lambda p, lk: p["cell_fall"]),
        ("rise_transition", "ns", "rise_transition", lambda p, lk: p["rise_transition"]),
        ("fall_transition", "ns", "fall_transition", lambda p, lk: p["fall_transition"]),
        (f"input capacitance {inp}", "pF", "capacitance",
         lambda p, lk: (p["cap_rise"] + p["cap_fall"]) / 2),
        # charlib's leakage keys: "!A" = the input low, "A" = the input high
        ("cell_leakage_power", "pW", "cell_leakage_power", lambda p, lk: (lk["!A"] + lk["A"]) / 2),
    ]


BENCH_COLS = DUTS


# Calibration targets of issue 6 (the bench against the kit's typ Liberty, on the kit's cells):
# delays and transitions within 3 % over the table, pin capacitance within 5 %.
CAL_TARGET = {"table_rel": 0.03, "cap_rel": 0.05}
# Table regions the residue is reported by: index positions of the 7x7 tables.
SLEW_REGIONS = (("fast", (0, 1, 2)), ("medium", (3, 4)), ("slow", (5, 6)))
LOAD_REGIONS = (("smallest", (0,)), ("light", (1, 2)), ("medium", (3, 4)), ("heavy", (5, 6)))
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_tables(pair, corner):
    """{table: rows} of the kit cell's one arc, and its input pin's capacitance figures."""
    from .charlib import kit_lib
    c = kit_lib(corner).one("cell", pair.kit)
    t = c.one("pin", pair.out).one("timing")
    tabs = {k: L.table(t.one(k))[2] for k in TABLES}
    a = c.one("pin", pair.inp)
    cap = {k: float(a.attr(k)) for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
    for e in ("rise", "fall"):
        cap[f"{e}_capacitance_range"] = tuple(L.numbers(" ".join(a.cplx(f"{e}_capacitance_range"))))
    return tabs, cap


def residues(pair, cal, dut, corner=FULL_CORNER):
    """{(i, j, table): bench / kit - 1} of a netlist over the points it was run at."""
    res = cal["results"][corner][dut]["points"]
    tabs, _ = kit_tables(pair, corner)
    out = {}
    for pt, figs in res.items():
        i, j = map(int, pt.split(","))
        for t in TABLES:
            out[(i, j, t)] = figs[t] / tabs[t][i][j] - 1
    return out


def bench_caps(cal, dut, corner=FULL_CORNER):
    """Capacitance figures of a netlist as charlib reduces them (mean and range over the points)."""
    pts = cal["results"][corner][dut]["points"].values()
    out = {}
    for e in ("rise", "fall"):
        cs = [p[f"cap_{e}"] for p in pts]
        out[f"{e}_capacitance"] = sum(cs) / len(cs)
        out[f"{e}_capacitance_range"] = (min(cs), max(cs))
    out["capacitance"] = (out["rise_capacitance"] + out["fall_capacitance"]) / 2
    return out


def cap_residues(pair, cal, dut, corner=FULL_CORNER):
    """{figure: bench / kit - 1} of the input capacitance figures (ranges: min and max)."""
    _, kit = kit_tables(pair, corner)
    b = bench_caps(cal, dut, corner)
    out = {}
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        out[k] = b[k] / kit[k] - 1
    for e in ("rise", "fall"):
        for n, w in enumerate(("min", "max")):
            out[f"{e}_capacitance_range {w}"] = (b[f"{e}_capacitance_range"][n]
                                                 / kit[f"{e}_capacitance_range"][n] - 1)
    return out


def cal_verdicts(pair, cal):
    """[(figure, target, measured, met)] of the calibration targets, per netlist of the kit
    cell. measured: the worst |bench / kit - 1| over the typ table (tables) or the capacitance
    figures."""
    out = []
    for dut in FULL_DUTS:
        r = residues(pair, cal, dut)
        worst = max(abs(v) for v in r.values())
        out.append((f"{pair.kit} {dut}: delay and transition tables", CAL_TARGET["table_rel"],
                    round(worst, 3), worst <= CAL_TARGET["table_rel"]))
        c = cap_residues(pair, cal, dut)
        worst = max(abs(v) for v in c.values())
        out.append((f"{pair.kit} {dut}: input capacitance", CAL_TARGET["cap_rel"],
                    round(worst, 3), worst <= CAL_TARGET["cap_rel"]))
    return out


def _signed_worst(xs):
    return max(xs, key=abs)


def region_table(pair, cal, dut, corner=FULL_CORNER):
    """Markdown lines: the worst residue (signed, %) of the four tables per table region."""
    from .charlib import conventions
    conv = conventions(corner)
    r = residues(pair, cal, dut, corner)
    rng = lambda idx, ks: (f"{fmt(idx[ks[0]])}" if len(ks) == 1  # noqa: E731
                           else f"{fmt(idx[ks[0]])}-{fmt(idx[ks[-1]])}")
    head = [f"{n} ({rng(conv['index_2'], ks)} pF)" for n, ks in LOAD_REGIONS]
    lines = ["| input transition | " + " | ".join(head) + " |",
             "|---|" + "---|" * len(head)]
    for sn, si in SLEW_REGIONS:
        row = []
        for _, lj in LOAD_REGIONS:
            xs = [v for (i, j, _), v in r.items() if i in si and j in lj]
            row.append(f"{100 * _signed_worst(xs):+.1f} %" if xs else "")
        lines.append(f"| {sn} ({rng(conv['index_1'], si)} ns) | " + " | ".join(row) + " |")
    return lines


def render_calibration(pair, data, cal):
    """The section "Same bench, same extraction" of a pair from its calibration document."""
    res = cal["results"]
    pt0 = f"{POINT[0]},{POINT[1]}"
    o, kc = pair.ours, pair.kit
    names = duts(pair)
    heads = [names[k][0] for k in BENCH_COLS]
    lines = ["## Same bench, same extraction", "",
             "Generated from lib/calibration.yaml (made by `python3 -m onslew.report --calibrate`):",
             "onslew.charlib's own point and leakage benches (inputs: the driver waveform of",
             "lib/driver_waveform.yaml, 20-80 % time = table transition; input capacitance: charge",
             "to the input's 50 % crossing over 50 % of VDD) run on four netlists, each instantiated",
             "by pin name:", ""]
    for k in BENCH_COLS:
        lines.append(f"- **{names[k][0]}**: {cal['duts'][k]}.")
    lines += ["",
              "Bench columns give the figures at the table point itself (input capacitance: mean of the",
              "rise and fall figures at that point); the Liberty columns give the files' figures (ours:",
              "input capacitance is the mean over the 49 points). Ratios are to the kit's Liberty.",
              ""]
    for corner, (ours, kit) in data.items():
        r = res[corner]
        lines += [f"### {corner}: table centre (input transition {fmt(ours['slew'])} ns, "
                  f"load {fmt(ours['load'])} pF)", "",
                  f"| figure | unit | {o} Liberty | " + " | ".join(heads)
                  + f" | {kc} kit Liberty |",
                  "|---|---|---|" + "---|" * len(heads) + "---|"]
        for label, unit, key, get in cal_rows(pair.inp):
            row = [fmt(ours[key])]
            for k in BENCH_COLS:
                v = get(r[k]["points"][pt0], r[k]["leakage"])
                row.append(f"{fmt(v)} ({v / kit[key]:.3f})")
            row.append(fmt(kit[key]))
            lines.append(f"| {label} | {unit} | " + " | ".join(row) + " |")
        lines.append("")
    # the whole typ table, by region
    tgt = CAL_TARGET
    lines += [f"### The bench on {kc} over the kit's whole {FULL_CORNER} table", "",
              f"Worst residue (bench / kit's Liberty - 1, signed) of cell_rise, cell_fall, rise_transition "
              f"and fall_transition in each region of the 7x7 table. Target: within "
              f"{100 * tgt['table_rel']:g} % everywhere.", ""]
    worst = {}
    for dut in FULL_DUTS:
        rr = residues(pair, cal, dut)
        worst[dut] = max(rr.items(), key=lambda kv: abs(kv[1]))
        per = {t: max(abs(v) for (_, _, tt), v in rr.items() if tt == t) for t in TABLES}
        lines += [f"**{names[dut][0]}** (worst {100 * worst[dut][1]:+.1f} % at index "
                  f"({worst[dut][0][0]}, {worst[dut][0][1]}) of {worst[dut][0][2]}; per table: "
                  + ", ".join(f"{t} {100 * v:.1f} %" for t, v in per.items()) + "):", ""]
        lines += region_table(pair, cal, dut) + [""]
    _, kitcap = kit_tables(pair, FULL_CORNER)
    lines += [f"Input capacitance of {kc} (pF; the bench's mean and range over the 49 points, as our "
              f"Liberty reduces them; target within {100 * tgt['cap_rel']:g} %):", "",
              "| figure | " + " | ".join(names[d][0] for d in FULL_DUTS) + " | kit Liberty |",
              "|---|" + "---|" * len(FULL_DUTS) + "---|"]
    bc = {d: bench_caps(cal, d) for d in FULL_DUTS}
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        lines.append(f"| {k} | " + " | ".join(f"{fmt(bc[d][k])} ({bc[d][k] / kitcap[k]:.3f})"
                                              for d in FULL_DUTS) + f" | {fmt(kitcap[k])} |")
    for e in ("rise", "fall"):
        k = f"{e}_capacitance_range"
        lines.append(f"| {k} | " + " | ".join(
            f"{fmt(bc[d][k][0])}, {fmt(bc[d][k][1])}" for d in FULL_DUTS)
            + f" | {fmt(kitcap[k][0])}, {fmt(kitcap[k][1])} |")
    lines.append("")
    from .netlist import cdl_path
    sch = max(abs(res[c]["ons_sch"]["points"][p][f] / res[c]["kit_sch"]["points"][p][f] - 1)
              for c in res for p in res[c]["ons_sch"]["points"] for f in CAL_FIGS)
    same = device_lines(cdl_path(o), o) == device_lines(kit_path(KIT_CDL), kc)
    lines += [f"The device lines of {o}'s hand CDL and of the kit's CDL for {kc} are "
              f"{'identical' if same else 'different'}; the two schematic columns differ by at most "
              f"{100 * sch:.2f} % at every point (the kit's .spice gives junction areas, the CDL none; the kit's "
              "model subcircuit computes them when they are not given).", ""]
    cs = {d: max(abs(v) for v in cap_residues(pair, cal, d).values()) for d in FULL_DUTS}
    sm = {d: max(abs(v) for (_, j, _), v in residues(pair, cal, d).items() if j == 0) for d in FULL_DUTS}
    rest = {d: max(abs(v) for (_, j, _), v in residues(pair, cal, d).items() if j > 0) for d in FULL_DUTS}
    lines += ["What the numbers show: "
              f"on the kit's schematic netlist the bench reproduces the kit's {FULL_CORNER} tables within "
              f"{100 * abs(worst['kit_sch'][1]):.1f} % and its input capacitance within {100 * cs['kit_sch']:.1f} %; "
              f"on the kit's layout extracted by our Magic flow it is within {100 * rest['kit_ext']:.1f} % at every "
              f"load but the smallest, and {100 * sm['kit_ext']:.1f} % off at the smallest load "
              f"({fmt(kit_point(pair, FULL_CORNER, (0, 0))['load'])} pF), "
              f"with its input capacitance {100 * cs['kit_ext']:.1f} % off. "
              "The kit's Liberty follows the schematic: where the extraction's own wiring capacitance is "
              "comparable with the load (the smallest load, the input pin) the extracted layout reads slower "
              "and heavier than the kit's tables. Our Liberty is made from our extracted layouts, so it "
              "carries that wiring; the kit's does not.", ""]
    for fig, target, got, met in cal_verdicts(pair, cal):
        lines.append(f"- {fig}: within {100 * target:g} %, measured {100 * got:.1f} %: "
                     + ("met" if met else "**not met** (a row in UNMET.md)"))
    lines.append("")
    return lines


def render_pair(pair, data, cal=None):
    """The lines of one pair: its Liberty figures beside the kit's, then its calibration."""
    from .cells import tap
    from .template import T
    o, kc = pair.ours, pair.kit
    first = next(iter(data.values()))[0]
    sites = round(first["area"] / (T.W * T.H))
    lines = [f"# {o} beside the kit's {kc}", "",
             "Generated by `python3 -m onslew.report` from lib/onslew_<corner>.lib and the kit's",
             "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_<corner>.lib (figures as the files hold them).",
             "Both tables use the kit's indices; the point is the table centre",
             f"(index_1[{POINT[0]}], index_2[{POINT[1]}]), the point of the specify delays in lib/onslew.v.",
             "", f"How ours were made: ngspice on the Magic R+C extraction of {o} between two",
             f"{tap()} cells, input driven by the driver waveform (lib/driver_waveform.yaml) whose",
             "20-80 % time is the table transition; input capacitance = the charge the input draws",
             "to its 50 % crossing over 50 % of VDD, mean over the 49 points (the extraction includes",
             f"the pin wiring). Area: ours is {sites} sites of {T.W:g} x {T.H:g} um ({T.tracks} tracks), "
             "the kit's 0.48 x 3.78 um rows.",
             ""]
    for corner, (ov, kv) in data.items():
        lines += [f"## {corner}", "",
                  f"Table point: input transition {fmt(ov['slew'])} ns, load {fmt(ov['load'])} pF"
                  + ("." if ov["on_grid"] else f" ({kc}'s load indices, made for its drive, do not "
                     "hold our table centre's load: compared at its next index above it, ours "
                     "interpolated bilinearly there)."), "",
                  f"| figure | unit | {o} | {kc} | ours / kit |",
                  "|---|---|---|---|---|"]
        for label, unit, key in rows(pair.inp):
            r = ov[key] / kv[key] if kv[key] else float("nan")
            lines.append(f"| {label} | {unit} | {fmt(ov[key])} | {fmt(kv[key])} | {r:.3f} |")
        lines.append("")
    if cal is not None:
        lines += render_calibration(pair, data, cal)
    return lines


# ---------------------------------------------------------------- the row cells' summary
ROW_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
ROW_KINDS = ("combinational", "tie", "physical")
KIT_ROW_H = 3.78        # the kit's row height (um), for the sites of its cells
SPEED_SAME = 0.03       # a delay ratio within 3 % of 1 counts as the kit's speed


def _kit_cells(cell):
    from .cells import desc
    k = desc(cell)["compare_with"]["cell"]
    return list(k) if isinstance(k, list) else [k]


def row_pairs():
    """[(our cell, kind, [kit cells])]: every combinational (but the delay cells), tie and
    filler cell with a compare_with (a tie cell may name several kit cells: its outputs are
    theirs together)."""
    from .cells import compared as cells_compared, desc
    out = []
    for kind in ROW_KINDS:
        for c in cells_compared(kind):
            if kind == "physical" and desc(c)["role"] != "filler":
                continue
            if desc(c).get("delay_cell"):          # their own section (onslew.dlyreport)
                continue
            out.append((c, kind, _kit_cells(c)))
    return out


def row_figures(lib_dir=None):
    """{(cell, corner): {ours: {...}, kit: {...}}}: area (the kit cells' sum), sites, delay and
    transition (mean of rise and fall) and input capacitance at the table centre for a
    combinational cell, leakage (the kit cells' sum) for every cell."""
    from .template import T
    res = {}
    for corner in ROW_CORNERS:
        ol = L.read(lib_path(corner, lib_dir))
        kl = L.read(kit_path(KIT_LIB.format(corner=corner)))
        for cell, kind, kits in row_pairs():
            figs = {}
            if kind == "combinational":
                pr = next(p for p in compared() if p.ours == cell)
                pair_figs = dict(zip(("ours", "kit"), compare_pair(ol, kl, cell, kits[0], pr.inp, pr.out)))
            for side, lib, names in (("ours", ol, [cell]), ("kit", kl, kits)):
                f = {"area": sum(float(lib.one("cell", n).attr("area")) for n in names),
                     "leakage": sum(float(lib.one("cell", n).attr("cell_leakage_power")) for n in names)}
                f["sites"] = round(f["area"] / (T.W * (T.H if side == "ours" else KIT_ROW_H)), 3)
                if kind == "combinational":
                    g = pair_figs[side]
                    f["load"] = g["load"]
                    f["delay"] = (g["cell_rise"] + g["cell_fall"]) / 2
                    f["transition"] = (g["rise_transition"] + g["fall_transition"]) / 2
                    f["capacitance"] = g["capacitance"]
                figs[side] = f
            res[(cell, corner)] = figs
    return res


ROW_COLS = (("sites", "sites"), ("area", "area um^2"), ("load", "load pF"), ("delay", "delay ns"),
            ("transition", "transition ns"), ("capacitance", "input cap pF"),
            ("leakage", "leakage pW"))


def _ratio(o, k):
    return o / k if k else float("nan")


def row_cells_section(lib_dir=None, figs=None):
    """The lines of the section "Row cells beside the kit's"."""
    from .template import T
    figs = row_figures(lib_dir) if figs is None else figs
    if not figs:
        return []
    tall = T.H / KIT_ROW_H
    lines = ["# Row cells beside the kit's", "",
             "Generated by `python3 -m onslew.report` from lib/onslew_<corner>.lib and the kit's Liberty",
             "files. Delay and transition: the mean of the rise and fall figures at the table centre",
             f"(index_1[{POINT[0]}], index_2[{POINT[1]}]); where the kit cell's load indices, made for its",
             "drive, do not hold that load, at its next index above it (column `load`), ours interpolated",
             "there. Input capacitance: the Liberty `capacitance`;",
             "area and leakage of a tie cell against the sum of the kit cells it stands for (ours has",
             f"both outputs in one cell). Our row is {T.H:g} um, the kit's {KIT_ROW_H:g} um: the same",
             f"number of sites costs {tall:.3f} x the kit's area.", ""]
    for corner in ROW_CORNERS:
        lines += [f"## {corner} (row cells)", "",
                  "| cell | kit | " + " | ".join(f"{h} (ours / kit)" for _, h in ROW_COLS) + " |",
                  "|---|---|" + "---|" * len(ROW_COLS)]
        for cell, kind, kits in row_pairs():
            o, k = figs[(cell, corner)]["ours"], figs[(cell, corner)]["kit"]
            cols = []
            for key, _ in ROW_COLS:
                if key in o:
                    cols.append(f"{fmt(o[key])} / {fmt(k[key])} ({_ratio(o[key], k[key]):.3f})")
                else:
                    cols.append("-")
            lines.append(f"| {cell} | {' + '.join(kits)} | " + " | ".join(cols) + " |")
        lines.append("")
    lines += ["## What the taller row does", ""]
    for cell, kind, kits in row_pairs():
        t, sl = figs[(cell, ROW_CORNERS[0])], figs[(cell, ROW_CORNERS[1])]
        o, k = t["ours"], t["kit"]
        a = _ratio(o["area"], k["area"])
        words = [f"- **{cell}** ({fmt(o['sites'])} sites against {fmt(k['sites'])} of "
                 f"{' + '.join(kits)}): area {a:.2f} x the kit's"
                 + (" (the taller row costs area)" if a > 1 + 1e-9 else
                    " (fewer sites pay for the taller row)" if a < tall - 1e-9 else "")]
        if "delay" in o:
            dt = _ratio(o["delay"], k["delay"])
            ds = _ratio(sl["ours"]["delay"], sl["kit"]["delay"])
            cap = _ratio(o["capacitance"], k["capacitance"])
            speed = ("faster than the kit's" if dt < 1 - SPEED_SAME else
                     "slower than the kit's" if dt > 1 + SPEED_SAME else "the kit's speed")
            words.append(f"delay {dt:.2f} x at typ and {ds:.2f} x at slow ({speed}), "
                         f"transition {_ratio(o['transition'], k['transition']):.2f} x, "
                         f"input capacitance {cap:.2f} x")
        lk = _ratio(o["leakage"], k["leakage"])
        if k["leakage"]:
            words.append(f"leakage {lk:.2f} x at typ")
        lines.append("; ".join(words) + ".")
    def at_typ(c, key):
        f = figs[(c, ROW_CORNERS[0])]
        return _ratio(f["ours"][key], f["kit"][key]) if key in f["ours"] else None
    cs = [c for c, _, _ in row_pairs()]
    buys = [c for c in cs if at_typ(c, "delay") is not None and at_typ(c, "delay") < 1 - SPEED_SAME]
    costs = [c for c in cs if at_typ(c, "area") > 1 + 1e-9]
    saves = [c for c in cs if at_typ(c, "area") < 1 - 1e-9]
    lines += ["", f"The height buys speed (delay at typ more than {100 * SPEED_SAME:g} % under the kit's) in: "
              + (", ".join(buys) or "none") + ".",
              "It costs area (more than the kit's) in: " + (", ".join(costs) or "none") + ".",
              "It saves area (wide devices in one finger, or two cells in one) in: "
              + (", ".join(saves) or "none") + ".", ""]
    return lines


def read_row_section(text):
    """{(cell, corner, column key): (ours, kit)} from a REPORT.md's row-cells tables."""
    res, corner = {}, None
    for line in text.splitlines():
        m = re.match(r"## (\S+) \(row cells\)$", line)
        if m:
            corner = m.group(1)
            continue
        if line.startswith("#"):
            corner = None
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if corner and len(cells) == 2 + len(ROW_COLS) and not cells[0].startswith(("cell", "---")):
            for (key, _), col in zip(ROW_COLS, cells[2:]):
                m = re.match(r"(\S+) / (\S+) \(", col)
                if m:
                    res[(cells[0], corner, key)] = (float(m.group(1)), float(m.group(2)))
    return res


def sequential_sections():
    """The lines of lib/REPORT.md's sections on the sequential cells, each beside its
    compare_with kit flip-flop: clock to output after extraction of both, area, device count,
    from the committed lib/sequential.yaml (onslew.seqcmp). The Liberty figures of these cells
    join them once the cells are characterised."""
    from . import seqcmp
    if not seqcmp.cells():
        return []
    return seqcmp.render(seqcmp.read())


def compare_all(lib_dir=None):
    """{our cell: compare()} for every pair."""
    return {p.ours: compare(lib_dir, p) for p in compared()}


def render(data=None, cal=None, lib_dir=None):
    """REPORT.md's text: every pair of compared() (data {cell: compare()}, cal {cell: its
    calibration document}, or no calibration section when cal is None), then the sequential
    cells' sections."""
    data = compare_all(lib_dir) if data is None else data
    lines = []
    for p in compared():
        lines += render_pair(p, data[p.ours], None if cal is None else cal.get(p.ours))
    lines += row_cells_section(lib_dir)
    from . import dlyreport
    lines += dlyreport.render(lib_dir)
    lines += sequential_sections()
    from . import seqreport
    from .cells import compared as cells_compared
    if cells_compared("sequential"):
        from . import seqcal
        lines += seqreport.render(lib_dir)
        lines += seqcal.render()
    return "\n".join(lines)


def write(lib_dir=None, out=None, cal=None):
    """Render REPORT.md from our Liberty files, the committed calibration file and the kit."""
    out = Path(out or ROOT / "lib" / "REPORT.md")
    cal = Path(cal or CAL_FILE)
    if not cal.exists():
        raise FileNotFoundError(f"{cal} missing: run `python3 -m onslew.report --calibrate`")
    out.write_text(render(compare_all(lib_dir), read_calibration(cal)))
    return out


def read_report(path):
    """{(our cell, corner, figure label): (ours, kit)} from a REPORT.md (the Liberty tables
    under each "# <cell> beside the kit's <kit cell>")."""
    res, corner, cell, labels = {}, None, None, set()
    for line in Path(path).read_text().splitlines():
        m = re.match(r"# (\S+) beside the kit's (\S+)$", line)
        if m:
            cell, corner = m.group(1), None
            labels = {r[0] for r in rows(pair_of(cell).inp)}
        if line.startswith("## "):
            corner = line[3:].strip()
            corner = corner if corner in CORNERS else None
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cell and corner and len(cells) == 5 and cells[0] in labels:
            res[(cell, corner, cells[0])] = (float(cells[2]), float(cells[3]))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.report")
    ap.add_argument("--lib", type=Path, default=None, help="folder of our Liberty files (lib/)")
    ap.add_argument("--out", type=Path, default=None, help="output (lib/REPORT.md)")
    ap.add_argument("--cal", type=Path, default=None, help="calibration file (lib/calibration.yaml)")
    ap.add_argument("--calibrate", action="store_true",
                    help="simulate the calibration benches and rewrite the calibration file first")
    ap.add_argument("--jobs", type=int, default=None, help="processes for --calibrate (default nproc)")
    a = ap.parse_args(argv)
    if a.calibrate:
        data, dt = {}, 0.0
        for p in calibrated():
            data[p.ours], t = calibrate(p, jobs=a.jobs)
            dt += t
        print(f"calibration: {write_calibration(data, a.cal)} ({dt:.1f} s)")
    print(f"report: {write(a.lib, a.out, a.cal)}")


if __name__ == "__main__":
    sys.exit(main())
