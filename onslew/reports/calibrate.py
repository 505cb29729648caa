"""Calibration (the only part of lib/REPORT.md that simulates): onslew.char.comb's own point and
leakage benches (same input waveform, thresholds, measurements) run on the four netlists of
each calibrated pair (onslew.reports.calreport names them), at the table centre and the four
table corners (CAL_POINTS), every corner; the kit cell's two netlists over the whole table at
FULL_CORNER. Every DUT is instantiated by pin name (the kit cell's pins are taken to carry our
pins' names). The results go to lib/calibration.yaml (committed): one YAML document per pair,
in the order of calibrated().

CLI: python3 -m onslew.reports.calibrate [--cal FILE] [--jobs N]   (simulates, rewrites
     lib/calibration.yaml; `make calibrate` then renders lib/REPORT.md)
"""
import argparse
import sys
import time
from pathlib import Path

import yaml

from onslew import BUILD
from onslew.char.comb import run_leak, run_point
from onslew.char.pool import run_items
from onslew.layout.arrays import between_taps
from onslew.library.build import build
from onslew.library.cells import tap
from onslew.library.netlist import cdl_path, cdl_to_spice, subckt_pins
from onslew.pdk.conventions import conventions
from onslew.pdk.kit import KIT_CDL, KIT_GDS, kit_path, KIT_SPICE
from onslew.pdk.spec import CORNERS
from onslew.reports.calreport import (CAL_FIGS, CAL_FILE, CAL_POINTS, duts, DUTS, FULL_CORNER,
    FULL_DUTS)
from onslew.reports.pairs import calibrated
from onslew.tools.extract import extract, extract_top
from onslew.tools.runs import run_dir


def cal_netlists(pair):
    """{dut key: (onslew.char.comb cell key, netlist path, dut dict for its benches)}."""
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


def cal_plan(corners=tuple(CORNERS), duts=DUTS):
    """{corner: {dut: [(i, j)]}}: the kit cell's two netlists over the whole 7x7 table at the
    typ corner (the table the bench must reproduce), every other (corner, netlist) at the
    table centre and the four table corners (CAL_POINTS)."""
    out = {}
    for c in corners:
        n1, n2 = (len(conventions(c)[k]) for k in ("index_1", "index_2"))
        full = [(i, j) for i in range(n1) for j in range(n2)]
        out[c] = {k: (full if c == FULL_CORNER and k in FULL_DUTS else list(CAL_POINTS))
                  for k in duts}
    return out


def calibrate(pair=None, corners=tuple(CORNERS), points=None, duts=DUTS, jobs=None,
              leakage=True):
    """Run onslew.char.comb's benches on the DUTs of a pair (default: the first compared()); points:
    the same points for every (corner, dut), or cal_plan()'s. Returns ({corner: {dut: {...}}},
    seconds)."""
    t0 = time.time()
    nets = cal_netlists(pair or calibrated()[0])
    plan = cal_plan(corners, duts)
    items = []
    for corner in corners:
        conv = conventions(corner)
        for k in duts:
            cell, nl, dut = nets[k]
            if leakage:
                items.append(((corner, k, "leak"), run_leak, ((cell, str(nl), corner, dut),)))
            for i, j in (points or plan[corner][k]):
                items.append(((corner, k, i, j), run_point,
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
    conv = {c: conventions(c) for c in data}
    return {"generated_by": "python3 -m onslew.reports.calibrate",
            "bench": "onslew.char.comb point and leakage decks (driver waveform, lib/driver_waveform.yaml)",
            "units": {"time": "ns", "capacitance": "pF", "leakage": "pW"},
            "duts": {k: duts(pair)[k][1] for k in next(iter(data.values()))},
            "index_1": {c: conv[c]["index_1"] for c in data},
            "index_2": {c: conv[c]["index_2"] for c in data},
            "results": data}


def write_calibration(data, path=None):
    """data: {our cell: calibrate() data}, for every pair of calibrated(). One YAML document per
    pair, in that order."""
    path = Path(path or CAL_FILE)
    pairs = calibrated()
    if sorted(data) != sorted(p.ours for p in pairs):
        raise ValueError(f"calibration data for {sorted(data)}; compared cells are "
                         f"{[p.ours for p in pairs]}")
    docs = [calibration_doc(p, data[p.ours]) for p in pairs]
    path.write_text(yaml.safe_dump_all(docs, sort_keys=False, width=100))
    return path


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


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.reports.calibrate", description=__doc__.split("\n")[0])
    ap.add_argument("--cal", type=Path, default=None, help="calibration file (lib/calibration.yaml)")
    ap.add_argument("--jobs", type=int, default=None, help="processes (default nproc)")
    a = ap.parse_args(argv)
    data, dt = {}, 0.0
    for p in calibrated():
        data[p.ours], t = calibrate(p, jobs=a.jobs)
        dt += t
    print(f"calibration: {write_calibration(data, a.cal)} ({dt:.1f} s)")


if __name__ == "__main__":
    sys.exit(main())
