"""lib/REPORT.md: ons_inv_1 beside the kit's sg13g2_inv_1, read from both Liberty files, and
the calibration section "Same bench, same extraction".

Same table point in both (both libraries share the kit's indices): the table centre,
index_1[3] / index_2[3] (onslew.verilog.POINT). Corners: typ_1p20V_25C and slow_1p08V_125C.

Calibration (`--calibrate`, the only step that simulates): onslew.charlib's own point and
leakage benches (same ramp, thresholds, measurements) run on four netlists of the two
inverters, at the table centre and the four table corners (CAL_POINTS), both corners:
  ons_ext  ons_inv_1, Magic R+C extraction between two ons_tap (the netlist of our Liberty);
  kit_ext  sg13g2_inv_1, Magic R+C extraction of the kit's layout (sg13g2_stdcell.gds, cell
           extracted alone: it holds its own bulk ties), pins as in the kit's CDL;
  kit_sch  sg13g2_inv_1, the kit's schematic netlist (sg13g2_stdcell.spice: devices with their
           junction areas, no wiring parasitics);
  ons_sch  ons_inv_1, its hand CDL (M lines turned into X lines, as the kit's models are
           subcircuits; no junction areas, no parasitics).
Every DUT is instantiated by pin name. The results go to lib/calibration.yaml (committed);
rendering REPORT.md reads only committed files (our Liberty, calibration.yaml) and the kit.

CLI: python3 -m onslew.report [--lib DIR] [--out FILE] [--cal FILE]
     python3 -m onslew.report --calibrate [--jobs N]     (simulates, rewrites --cal, then renders)
"""
import argparse
import multiprocessing as mp
import re
import sys
import time
from pathlib import Path

from . import ROOT
from . import liberty as L
from .charlib import KIT_LIB, lib_path
from .kit import kit_path
from .spice import CORNERS
from .verilog import POINT

OURS, KIT = "ons_inv_1", "sg13g2_inv_1"
ROWS = [  # (label, unit, key)
    ("area", "um^2", "area"),
    ("cell_rise", "ns", "cell_rise"),
    ("cell_fall", "ns", "cell_fall"),
    ("rise_transition", "ns", "rise_transition"),
    ("fall_transition", "ns", "fall_transition"),
    ("input capacitance A", "pF", "capacitance"),
    ("rise_capacitance A", "pF", "rise_capacitance"),
    ("fall_capacitance A", "pF", "fall_capacitance"),
    ("cell_leakage_power", "pW", "cell_leakage_power"),
    ("leakage, A low", "pW", "leak_lo"),
    ("leakage, A high", "pW", "leak_hi"),
]


def figures(lib, cell, point=POINT):
    """The compared figures of an inverter cell (pins A, Y) of a parsed library."""
    c = lib.one("cell", cell)
    t = c.one("pin", "Y").one("timing")
    i, j = point
    f = {"area": float(c.attr("area")),
         "cell_leakage_power": float(c.attr("cell_leakage_power"))}
    i1, i2, _ = L.table(t.one("cell_rise"))
    f["slew"], f["load"] = i1[i], i2[j]
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        f[k] = L.table(t.one(k))[2][i][j]
    a = c.one("pin", "A")
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        f[k] = float(a.attr(k))
    for lp in c.sub("leakage_power"):
        when = lp.attr("when").replace(" ", "")
        # A low: "!A" (ours) or "!A&Y" (kit); A high: "A" or "A&!Y"
        key = "leak_lo" if when.startswith("!A") else "leak_hi"
        f[key] = float(lp.attr("value"))
    return f


def compare(lib_dir=None):
    """{corner: (ours, kit)} figure dictionaries."""
    out = {}
    for corner in CORNERS:
        ours = figures(L.read(lib_path(corner, lib_dir)), OURS)
        kit = figures(L.read(kit_path(KIT_LIB.format(corner=corner))), KIT)
        if (ours["slew"], ours["load"]) != (kit["slew"], kit["load"]):
            raise ValueError(f"{corner}: table points differ: {ours['slew'], ours['load']} "
                             f"vs {kit['slew'], kit['load']}")
        out[corner] = (ours, kit)
    return out


# ---------------------------------------------------------------- calibration (simulates)
CAL_FILE = ROOT / "lib" / "calibration.yaml"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# the table centre first, then the four corners of the 7x7 table
CAL_POINTS = [POINT, (0, 0), (0, 6), (6, 0), (6, 6)]
DUTS = {  # key: (column heading, what it is)
    "ons_ext": ("ons_inv_1 extracted", "Magic R+C of ons_inv_1 between two ons_tap (our Liberty's netlist)"),
    "kit_ext": ("sg13g2_inv_1 extracted", "Magic R+C of the kit's sg13g2_inv_1 layout, extracted alone"),
    "kit_sch": ("sg13g2_inv_1 schematic", "the kit's sg13g2_stdcell.spice subcircuit (junction areas, no wiring)"),
    "ons_sch": ("ons_inv_1 schematic", "ons_inv_1's hand CDL (no junction areas, no wiring)"),
}
CAL_FIGS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
            "cap_rise", "cap_fall")
INV_INFO = {"inputs": ["A"], "output": "Y", "sense": "negative_unate"}   # both inverters


def subckt_pins(path, name):
    """Pins of `.SUBCKT name ...` in a CDL / SPICE file, in order."""
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*\.SUBCKT\s+(\S+)\s+(.*)", line, re.I)
        if m and m.group(1) == name:
            return m.group(2).split()
    raise ValueError(f"{path} has no .SUBCKT {name}")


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


def cdl_to_spice(cdl, out):
    """A CDL whose M device lines are made X lines (the kit's ngspice models are subcircuits)."""
    lines = []
    for line in Path(cdl).read_text().splitlines():
        lines.append("X" + line[1:] if re.match(r"M\S+\s", line) else line)
    Path(out).write_text("\n".join(lines) + "\n")
    return out


def cal_netlists():
    """{dut key: (charlib cell key, netlist path, dut dict for charlib's benches)}."""
    from .arrays import between_taps
    from .build import build
    from .extract import extract, extract_top
    from .netlist import cdl_path
    from .runs import run_dir
    from . import BUILD
    built = build(["ons_tap", OURS])
    lib, top = between_taps(OURS, built)
    gds = BUILD / "gds" / f"{top}.gds"
    lib.write_gds(str(gds))
    kit_pins = subckt_pins(kit_path(KIT_CDL), KIT)
    d = run_dir("cal", "ons_inv_1_cdl")
    return {
        "ons_ext": (OURS, extract(gds, OURS, name="cal_ons_inv_1"),
                    {"tag": "cal_ons_ext", "info": INV_INFO}),
        "kit_ext": (OURS, extract_top(kit_path(KIT_GDS), KIT, kit_pins, name="cal_sg13g2_inv_1"),
                    {"tag": "cal_kit_ext", "info": INV_INFO, "subckt": f"{KIT}_rc",
                     "pins": kit_pins}),
        "kit_sch": (OURS, kit_path(KIT_SPICE),
                    {"tag": "cal_kit_sch", "info": INV_INFO, "subckt": KIT,
                     "pins": subckt_pins(kit_path(KIT_SPICE), KIT)}),
        "ons_sch": (OURS, cdl_to_spice(cdl_path(OURS), d / f"{OURS}.spice"),
                    {"tag": "cal_ons_sch", "info": INV_INFO}),
    }


def calibrate(corners=tuple(CORNERS), points=tuple(CAL_POINTS), duts=tuple(DUTS), jobs=2,
              leakage=True):
    """Run charlib's benches on the DUTs. Returns ({corner: {dut: {...}}}, seconds)."""
    from .charlib import MAX_JOBS, _run_leak, _run_point, conventions
    t0 = time.time()
    nets = cal_netlists()
    work, leak = [], []
    for corner in corners:
        conv = conventions(corner)
        for k in duts:
            cell, nl, dut = nets[k]
            if leakage:
                leak.append((cell, str(nl), corner, dut))
            for i, j in points:
                work.append((cell, str(nl), corner, i, j, conv["index_1"][i],
                             conv["index_2"][j], conv, dut))
    jobs = max(1, min(jobs, MAX_JOBS))
    if jobs > 1:
        with mp.get_context("fork").Pool(jobs) as pool:
            leaks = pool.map(_run_leak, leak, chunksize=1)
            res_pts = pool.map(_run_point, work, chunksize=1)
    else:
        leaks = [_run_leak(x) for x in leak]
        res_pts = [_run_point(x) for x in work]
    key = {v[2]["tag"]: k for k, v in nets.items()}
    out = {c: {k: {"points": {}} for k in duts} for c in corners}
    for job, lk in zip(leak, leaks):
        out[job[2]][key[job[3]["tag"]]]["leakage"] = {w: round6(v) for w, v in lk.items()}
    for job, ((i, j), r) in zip(work, res_pts):
        fig = {f: round6(r[f]) for f in CAL_FIGS}
        out[job[2]][key[job[8]["tag"]]]["points"][f"{i},{j}"] = fig
    return out, time.time() - t0


def round6(x):
    return float(f"{x:.6g}")


def write_calibration(data, path=None):
    import yaml
    from .charlib import conventions
    path = Path(path or CAL_FILE)
    conv = {c: conventions(c) for c in data}
    doc = {"generated_by": "python3 -m onslew.report --calibrate",
           "bench": "onslew.charlib point and leakage decks (linear ramp, 20-80 % = transition)",
           "units": {"time": "ns", "capacitance": "pF", "leakage": "pW"},
           "duts": {k: DUTS[k][1] for k in next(iter(data.values()))},
           "points": {c: {f"{i},{j}": {"slew": conv[c]["index_1"][i], "load": conv[c]["index_2"][j]}
                          for i, j in CAL_POINTS} for c in data},
           "results": data}
    path.write_text(yaml.safe_dump(doc, sort_keys=False, width=100))
    return path


def read_calibration(path=None):
    import yaml
    return yaml.safe_load(Path(path or CAL_FILE).read_text())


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


def kit_point(corner, point):
    """Kit Liberty figures of sg13g2_inv_1 at a table point."""
    from .charlib import kit_lib
    return figures(kit_lib(corner), KIT, point)


def fmt(x):
    return f"{x:.6g}"


CAL_ROWS = [  # (label, unit, Liberty key, bench figure from a calibration point / leakage)
    ("cell_rise", "ns", "cell_rise", lambda p, lk: p["cell_rise"]),
    ("cell_fall", "ns", "cell_fall", lambda p, lk: p["cell_fall"]),
    ("rise_transition", "ns", "rise_transition", lambda p, lk: p["rise_transition"]),
    ("fall_transition", "ns", "fall_transition", lambda p, lk: p["fall_transition"]),
    ("input capacitance A", "pF", "capacitance", lambda p, lk: (p["cap_rise"] + p["cap_fall"]) / 2),
    ("cell_leakage_power", "pW", "cell_leakage_power", lambda p, lk: (lk["!A"] + lk["A"]) / 2),
]
TIMES = CAL_ROWS[:4]
BENCH_COLS = ("ons_ext", "kit_ext", "kit_sch", "ons_sch")


def _pct(x):
    return f"{100 * (x - 1):+.1f} %"


def cal_summary(data, cal):
    """The figures the section's sentences quote (all from the committed files and the kit)."""
    res = cal["results"]
    pt0 = f"{POINT[0]},{POINT[1]}"
    s = {"layout": [], "extraction": [], "gap": [], "cap_layout": [], "corners": {}}
    for corner, (ours, kit) in data.items():
        r = res[corner]
        for _, _, key, get in TIMES:
            v = {k: get(r[k]["points"][pt0], None) for k in BENCH_COLS}
            s["layout"].append(v["ons_ext"] / v["kit_ext"])
            s["extraction"].append(v["kit_ext"] / v["kit_sch"])
            s["gap"] += [v[k] / kit[key] for k in BENCH_COLS]
        cap = {k: CAL_ROWS[4][3](r[k]["points"][pt0], None) for k in BENCH_COLS}
        s["cap_layout"].append(cap["ons_ext"] / cap["kit_ext"])
        for pt in r["kit_ext"]["points"]:
            i, j = map(int, pt.split(","))
            kp = kit_point(corner, (i, j))
            s["corners"].setdefault(pt, []).extend(
                r["kit_ext"]["points"][pt][key] / kp[key] for _, _, key, _ in TIMES)
    return s


def render_calibration(data, cal):
    """The section "Same bench, same extraction" from a calibration file's contents."""
    res = cal["results"]
    pt0 = f"{POINT[0]},{POINT[1]}"
    heads = [DUTS[k][0] for k in BENCH_COLS]
    lines = ["## Same bench, same extraction", "",
             "Generated from lib/calibration.yaml (made by `python3 -m onslew.report --calibrate`):",
             "onslew.charlib's own point and leakage benches (linear input ramp, 20-80 % time = table",
             "transition) run on four netlists, each instantiated by pin name:", ""]
    for k in BENCH_COLS:
        lines.append(f"- **{DUTS[k][0]}**: {cal['duts'][k]}.")
    lines += ["",
              "Bench columns give the figures at the table point itself (input capacitance: mean of the",
              "rise and fall input charge / VDD at that point); the Liberty columns give the files'",
              "figures (ours: input capacitance is the mean over the 49 points). Ratios are to the kit's Liberty.",
              ""]
    for corner, (ours, kit) in data.items():
        r = res[corner]
        lines += [f"### {corner}: table centre (input transition {fmt(ours['slew'])} ns, "
                  f"load {fmt(ours['load'])} pF)", "",
                  "| figure | unit | ons_inv_1 Liberty | " + " | ".join(heads)
                  + " | sg13g2_inv_1 kit Liberty |",
                  "|---|---|---|" + "---|" * len(heads) + "---|"]
        for label, unit, key, get in CAL_ROWS:
            row = [fmt(ours[key])]
            for k in BENCH_COLS:
                v = get(r[k]["points"][pt0], r[k]["leakage"])
                row.append(f"{fmt(v)} ({v / kit[key]:.3f})")
            row.append(fmt(kit[key]))
            lines.append(f"| {label} | {unit} | " + " | ".join(row) + " |")
        lines += ["", f"Bench on sg13g2_inv_1 extracted / kit's Liberty over the table ({corner}):", "",
                  "| input transition (ns) | load (pF) | cell_rise | cell_fall | rise_transition | fall_transition |",
                  "|---|---|---|---|---|---|"]
        for pt, figs in r["kit_ext"]["points"].items():
            i, j = map(int, pt.split(","))
            kp = kit_point(corner, (i, j))
            lines.append(f"| {fmt(kp['slew'])} | {fmt(kp['load'])} | "
                         + " | ".join(f"{figs[key] / kp[key]:.3f}" for _, _, key, _ in TIMES) + " |")
        lines.append("")
    s = cal_summary(data, cal)
    lay = max(abs(x - 1) for x in s["layout"])
    ext = (min(s["extraction"]), max(s["extraction"]))
    gap = (min(s["gap"]), max(s["gap"]))
    c_fast = [x for pt, xs in s["corners"].items() if pt == "0,6" for x in xs]
    c_slow = [x for pt, xs in s["corners"].items() if pt.startswith("6,") for x in xs]
    sch = max(abs(res[c]["ons_sch"]["points"][p][f] / res[c]["kit_sch"]["points"][p][f] - 1)
              for c in res for p in res[c]["kit_sch"]["points"] for f in CAL_FIGS)
    from .netlist import cdl_path
    same = device_lines(cdl_path(OURS), OURS) == device_lines(kit_path(KIT_CDL), KIT)
    lines += [f"The device lines of ons_inv_1's hand CDL and of the kit's CDL for sg13g2_inv_1 are "
              f"{'identical' if same else 'different'}; the two schematic columns differ by at most "
              f"{100 * sch:.2f} % at every point (the kit's .spice gives junction areas, the CDL none; the kit's "
              "model subcircuit computes them when they are not given).", ""]
    bench_bias = lay < 0.02 and max(abs(x - 1) for x in c_fast) < 0.01 and min(gap) < 0.95
    lines += ["What the numbers show: through the same bench, ons_inv_1 extracted and sg13g2_inv_1 extracted "
              f"differ by at most {100 * lay:.1f} % in delay and transition at the table centre (both corners), "
              f"and the kit's extracted layout is {_pct(ext[0])} to {_pct(ext[1])} from its schematic; "
              f"every netlist is {_pct(gap[0])} to {_pct(gap[1])} from the kit's Liberty there. "
              "Over the table, the bench on the kit's own extracted layout is within "
              f"{100 * max(abs(x - 1) for x in c_fast):.1f} % of the kit's Liberty at the fastest input "
              "and the largest load, but "
              f"{_pct(min(c_slow))} to {_pct(max(c_slow))} at the slowest input. "
              + ("So the delay gap between our Liberty and the kit's grows with the input transition and is "
                 "the same for the kit's layout as for ours: it lies in how the input is driven (our linear "
                 "ramp against the kit's characterisation waveform), not in our layout or our extraction. "
                 if bench_bias else
                 "These figures do not single out the bench as the cause of the gap. ")
              + "Input capacitance is the exception: ons_inv_1 extracted draws "
              f"{100 * (min(s['cap_layout']) - 1):.1f} % to {100 * (max(s['cap_layout']) - 1):.1f} % more input charge than sg13g2_inv_1 extracted through the same bench, "
              "a layout difference.", ""]
    return lines


def render(data, cal=None):
    lines = ["# ons_inv_1 beside the kit's sg13g2_inv_1", "",
             "Generated by `python3 -m onslew.report` from lib/onslew_<corner>.lib and the kit's",
             "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_<corner>.lib (figures as the files hold them).",
             "Both tables use the kit's indices; the point is the table centre",
             f"(index_1[{POINT[0]}], index_2[{POINT[1]}]), the point of the specify delays in lib/onslew.v.",
             "", "How ours were made: ngspice on the Magic R+C extraction of ons_inv_1 between two",
             "ons_tap cells, linear input ramp whose 20-80 % time is the table transition; input",
             "capacitance = input charge over the input ramp / VDD, mean over the 49 points (Magic counts",
             "sidewall capacitance about 40 % higher than klayout-pex, and the extraction includes",
             "the pin wiring). Area: ours is 3 sites of 0.48 x 5.04 um (12 tracks), the kit's 0.48 x 3.78 um rows.",
             ""]
    for corner, (o, k) in data.items():
        lines += [f"## {corner}", "",
                  f"Table point: input transition {fmt(o['slew'])} ns, load {fmt(o['load'])} pF.", "",
                  "| figure | unit | ons_inv_1 | sg13g2_inv_1 | ours / kit |",
                  "|---|---|---|---|---|"]
        for label, unit, key in ROWS:
            r = o[key] / k[key] if k[key] else float("nan")
            lines.append(f"| {label} | {unit} | {fmt(o[key])} | {fmt(k[key])} | {r:.3f} |")
        lines.append("")
    if cal is not None:
        lines += render_calibration(data, cal)
    return "\n".join(lines)


def write(lib_dir=None, out=None, cal=None):
    """Render REPORT.md from our Liberty files, the committed calibration file and the kit."""
    out = Path(out or ROOT / "lib" / "REPORT.md")
    cal = Path(cal or CAL_FILE)
    if not cal.exists():
        raise FileNotFoundError(f"{cal} missing: run `python3 -m onslew.report --calibrate`")
    out.write_text(render(compare(lib_dir), read_calibration(cal)))
    return out


def read_report(path):
    """{(corner, figure label): (ours, kit)} from a REPORT.md."""
    res, corner = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("## "):
            corner = line[3:].strip()
            corner = corner if corner in CORNERS else None
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if corner and len(cells) == 5 and cells[0] in {r[0] for r in ROWS}:
            res[(corner, cells[0])] = (float(cells[2]), float(cells[3]))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.report")
    ap.add_argument("--lib", type=Path, default=None, help="folder of our Liberty files (lib/)")
    ap.add_argument("--out", type=Path, default=None, help="output (lib/REPORT.md)")
    ap.add_argument("--cal", type=Path, default=None, help="calibration file (lib/calibration.yaml)")
    ap.add_argument("--calibrate", action="store_true",
                    help="simulate the calibration benches and rewrite the calibration file first")
    ap.add_argument("--jobs", type=int, default=2, help="processes for --calibrate (at most 2)")
    a = ap.parse_args(argv)
    if a.calibrate:
        data, dt = calibrate(jobs=a.jobs)
        print(f"calibration: {write_calibration(data, a.cal)} ({dt:.1f} s)")
    print(f"report: {write(a.lib, a.out, a.cal)}")


if __name__ == "__main__":
    sys.exit(main())
