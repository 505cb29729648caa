"""The calibration section of lib/REPORT.md, "Same bench, same extraction", from the committed
lib/calibration.yaml (onslew.reports.calibrate writes it; rendering reads only committed files
and the kit). The four netlists of each calibrated pair (our cell, the kit cell):
  ons_ext  our cell, Magic R+C extraction between two taps (the netlist of our Liberty);
  kit_ext  the kit cell, Magic R+C extraction of the kit's layout (sg13g2_stdcell.gds, cell
           extracted alone: it holds its own bulk ties), pins as in the kit's CDL;
  kit_sch  the kit cell, the kit's schematic netlist (sg13g2_stdcell.spice: devices with their
           junction areas, no wiring parasitics);
  ons_sch  our cell, its hand CDL (M lines turned into X lines, as the kit's models are
           subcircuits; no junction areas, no parasitics).
"""
from pathlib import Path

import yaml

from onslew import ROOT
from onslew.library.cells import tap
from onslew.library.netlist import cdl_path, device_lines
from onslew.pdk import liberty as L
from onslew.pdk.conventions import conventions, kit_lib
from onslew.pdk.kit import KIT_CDL, kit_path
from onslew.pdk.liberty import fmt
from onslew.pdk.spec import spec
from onslew.pdk.template import T
from onslew.reports.pairs import calibrated, figures, rows
from onslew.views.verilog import POINT


# ---------------------------------------------------------------- calibration (simulates)
CAL_FILE = ROOT / "lib" / "calibration.yaml"
# the table centre first, then the four corners of the 7x7 table
CAL_POINTS = [POINT, (0, 0), (0, 6), (6, 0), (6, 6)]
DUTS = ("ons_ext", "kit_ext", "kit_sch", "ons_sch")
CAL_FIGS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
            "cap_rise", "cap_fall")


def duts(pair):
    """{key: (column heading, what it is)} of the four netlists of a pair."""
    o, k = pair.ours, pair.kit
    return {
        "ons_ext": (f"{o} extracted", f"Magic R+C of {o} between two {tap()} (our Liberty's netlist)"),
        "kit_ext": (f"{k} extracted", f"Magic R+C of the kit's {k} layout, extracted alone"),
        "kit_sch": (f"{k} schematic", "the kit's sg13g2_stdcell.spice subcircuit (junction areas, no wiring)"),
        "ons_sch": (f"{o} schematic", f"{o}'s hand CDL (no junction areas, no wiring)"),
    }


FULL_CORNER = "typ_1p20V_25C"     # the corner whose whole table the kit cell is run over
FULL_DUTS = ("kit_ext", "kit_sch")


def read_calibration(path=None):
    """{our cell: calibration document}. The file holds one document per pair of calibrated(),
    in that order; each document's `duts` must describe its pair."""
    path = Path(path or CAL_FILE)
    docs = list(yaml.safe_load_all(path.read_text()))
    pairs = calibrated()
    if len(docs) != len(pairs):
        raise ValueError(f"{path} holds {len(docs)} calibration(s), the library compares "
                         f"{len(pairs)} cell(s) ({', '.join(p.ours for p in pairs)}): run "
                         "`make calibrate`")
    out = {}
    for n, (p, doc) in enumerate(zip(pairs, docs), 1):
        want = {k: v[1] for k, v in duts(p).items()}
        if any(want.get(k) != v for k, v in doc.get("duts", {}).items()):
            raise ValueError(f"{path}: document {n} is not the calibration of {p.ours} vs {p.kit}: "
                             "run `make calibrate`")
        out[p.ours] = doc
    return out


def kit_point(pair, corner, point):
    """Kit Liberty figures of the pair's kit cell at a table point."""
    return figures(kit_lib(corner), pair.kit, point, inp=pair.inp, out=pair.out)


def cal_rows(inp):
    """(label, unit, Liberty key, bench figure from a calibration point / leakage)."""
    return [
        ("cell_rise", "ns", "cell_rise", lambda p, lk: p["cell_rise"]),
        ("cell_fall", "ns", "cell_fall", lambda p, lk: p["cell_fall"]),
        ("rise_transition", "ns", "rise_transition", lambda p, lk: p["rise_transition"]),
        ("fall_transition", "ns", "fall_transition", lambda p, lk: p["fall_transition"]),
        (f"input capacitance {inp}", "pF", "capacitance",
         lambda p, lk: (p["cap_rise"] + p["cap_fall"]) / 2),
        # onslew.char.comb's leakage keys: "!A" = the input low, "A" = the input high
        ("cell_leakage_power", "pW", "cell_leakage_power", lambda p, lk: (lk["!A"] + lk["A"]) / 2),
    ]


BENCH_COLS = DUTS


# Calibration targets (the bench against the kit's typ Liberty, on the kit's cells): SPEC.yaml
# calibration_targets, table_rel (delays and transitions over the table), cap_rel (pin capacitance).
CAL_TARGET = {k: float(spec()["calibration_targets"][k]) for k in ("table_rel", "cap_rel")}
# Table regions the residue is reported by: index positions of the 7x7 tables.
SLEW_REGIONS = (("fast", (0, 1, 2)), ("medium", (3, 4)), ("slow", (5, 6)))
LOAD_REGIONS = (("smallest", (0,)), ("light", (1, 2)), ("medium", (3, 4)), ("heavy", (5, 6)))
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_tables(pair, corner):
    """{table: rows} of the kit cell's one arc, and its input pin's capacitance figures."""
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
    """Capacitance figures of a netlist as onslew.char.comb reduces them (mean and range over the points)."""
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
             "Generated from lib/calibration.yaml (made by `python3 -m onslew.reports.calibrate`):",
             "onslew.char.comb's own point and leakage benches (inputs: the driver waveform of",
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
    o, kc = pair.ours, pair.kit
    first = next(iter(data.values()))[0]
    sites = round(first["area"] / (T.W * T.H))
    lines = [f"# {o} beside the kit's {kc}", "",
             "Generated by `python3 -m onslew.reports.report` from lib/onslew_<corner>.lib and the kit's",
             "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_<corner>.lib (figures as the files hold them;",
             "ours interpolated where a table point below says so).",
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
