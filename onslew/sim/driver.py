"""The input waveform of every characterisation bench: the output of a driver stage, scaled
to each table transition.

An ideal linear ramp read our figures 8-19 % off the kit's Liberty at medium and large
transitions, on the kit's own inverter; a real driver's output has a steeper middle and long
tails, and with it our bench reproduces the kit's tables (lib/REPORT.md, "Same bench").

The driver is tech/bench_driver.cdl (hand-written: one inverter of sg13_lv devices), loaded
with DRIVER_LOAD_PF and driven by a DRIVER_STEP_NS ramp, simulated once per corner and per
output edge. Its output is
  - cut where it is within CLIP of either rail, and stretched to run exactly from 0 to 1;
  - time-scaled to u units, one u being its lower -> upper slew threshold time (20-80 % in
    the kit's conventions), and shifted so that u = 0 where it crosses the delay threshold
    (50 %);
  - thinned to the points needed to keep it within THIN of the full waveform.
The result, per corner and edge, is the list of (u, x) in lib/driver_waveform.yaml
(committed; `python3 -m onslew.sim.driver` rewrites it, a test checks that it is what the driver
gives). A bench then drives an input of transition `slew` with

    pwl(corner, edge, slew, t_mid)  -> [(t ns, volts)]   crossing the delay threshold at t_mid
    extent(corner, edge, slew)      -> (ns before t_mid, ns after t_mid) the waveform lasts

whose lower -> upper threshold time is slew x slew_derate_from_library. Thresholds, derate and
supply come from the kit's Liberty of the corner and SPEC.yaml (onslew.pdk.conventions).

CLI: python3 -m onslew.sim.driver [--check]     (rewrite lib/driver_waveform.yaml | compare with it)
"""
import argparse
import sys
from functools import lru_cache
from pathlib import Path

import yaml

from onslew import ROOT
from onslew.library.netlist import cdl_to_spice
from onslew.pdk.conventions import conventions
from onslew.pdk.spec import CORNERS
from onslew.sim.spice import header, ngspice
from onslew.sim.waves import read_wrdata, value_at
from onslew.tools.runs import run_dir

DRIVER_CDL = ROOT / "tech" / "bench_driver.cdl"
DRIVER = "onslew_bench_driver"
DRIVER_LOAD_PF = 0.05     # the shape hardly depends on it (0.01-0.2 pF gave the same table figures within 0.1 %)
DRIVER_STEP_NS = 0.02     # a step for the driver's input
CLIP = 0.001              # the tails are cut where within 0.1 % of a rail
THIN = 0.001              # the thinned waveform is within 0.1 % of VDD of the simulated one
WAVE_FILE = ROOT / "lib" / "driver_waveform.yaml"
EDGES = ("rise", "fall")


def simulate(corner, edge):
    """The driver's output for one corner and output edge: (t ns, x 0..1 rising)."""
    vdd = CORNERS[corner]["vdd"]
    d = run_dir("wave", f"{corner}_{edge}")
    net = cdl_to_spice(DRIVER_CDL, d / "driver.spice")
    # the driver inverts: its output rises when its input falls
    a, b = (vdd, 0.0) if edge == "rise" else (0.0, vdd)
    t0 = 0.1
    stop = t0 + DRIVER_STEP_NS + 1.0 + 40 * DRIVER_LOAD_PF
    lines = [f"* bench driver {corner} {edge}", header(corner).rstrip(),
             f".include {net.resolve()}", f"Vvdd vdd 0 {vdd}",
             f"Vin a 0 PWL(0 {a} {t0}n {a} {t0 + DRIVER_STEP_NS}n {b})",
             f"Xdrv a y vdd 0 {DRIVER}", f"Cload y 0 {DRIVER_LOAD_PF}p",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 0.1p {stop:.4f}n 0 0.5p", "wrdata wave.txt v(y)", ".endc", ".end", ""]
    ngspice("\n".join(lines), d, "driver")
    t, w = read_wrdata(d / "wave.txt", ["y"])
    x = [v / vdd for v in w["y"]]
    if edge == "fall":
        x = [1.0 - v for v in x]
    return [ti * 1e9 for ti in t], x


def _cross(t, x, level):
    for k in range(1, len(x)):
        if x[k] >= level > x[k - 1] or (x[k] >= level and k == 1 and x[0] >= level):
            return t[k - 1] + (level - x[k - 1]) * (t[k] - t[k - 1]) / ((x[k] - x[k - 1]) or 1e-30)
    raise ValueError(f"the driver's output never reaches {level:.3f} VDD")


def normalise(t, x, lower, upper, mid):
    """(u, x) of a rising waveform: cut at CLIP, stretched to 0..1, one u = the lower -> upper
    threshold time, u = 0 at the mid threshold; lower/upper/mid as fractions of VDD."""
    i0 = max(k for k in range(len(x)) if x[k] <= CLIP)
    i1 = min(k for k in range(i0, len(x)) if x[k] >= 1 - CLIP)
    t, x = t[i0:i1 + 1], x[i0:i1 + 1]
    lo, hi = x[0], x[-1]
    x = [(v - lo) / (hi - lo) for v in x]
    for k in range(1, len(x)):                  # monotonic (numerical ripple in the tails)
        x[k] = min(1.0, max(x[k], x[k - 1]))
    x[0], x[-1] = 0.0, 1.0
    t_lo, t_hi, t_mid = _cross(t, x, lower), _cross(t, x, upper), _cross(t, x, mid)
    s = t_hi - t_lo
    return thin([((ti - t_mid) / s, v) for ti, v in zip(t, x)])


def thin(pts, tol=THIN):
    """Fewest points whose linear interpolation stays within tol of every dropped point."""
    out = [pts[0]]
    k = 0
    while k < len(pts) - 1:
        j = k + 2
        while j < len(pts):
            (u0, x0), (u1, x1) = pts[k], pts[j]
            ok = all(abs(x0 + (x1 - x0) * (pts[m][0] - u0) / (u1 - u0) - pts[m][1]) <= tol
                     for m in range(k + 1, j))
            if not ok:
                break
            j += 1
        k = j - 1
        out.append(pts[k])
    return [(round(u, 6), round(v, 6)) for u, v in out]


def make(corners=None):
    """{corner: {edge: [(u, x)]}} from fresh driver runs."""
    out = {}
    for corner in corners or CORNERS:
        conv = conventions(corner)
        out[corner] = {}
        for edge in EDGES:
            t, x = simulate(corner, edge)
            out[corner][edge] = normalise(
                t, x, conv[f"slew_lower_threshold_pct_{edge}"] / 100.0,
                conv[f"slew_upper_threshold_pct_{edge}"] / 100.0,
                conv[f"input_threshold_pct_{edge}"] / 100.0)
    return out


def write(data, path=None):
    path = Path(path or WAVE_FILE)
    head = ("# Written by `python3 -m onslew.sim.driver`: the input waveform of every characterisation bench,\n"
            "# per corner and edge, as (u, x): x the fraction of the swing (rising; a falling input is\n"
            "# 1 - x), u the time in units of the waveform's slew (lower -> upper threshold time),\n"
            "# u = 0 at the delay threshold. The output of tech/bench_driver.cdl under a step\n"
            f"# ({DRIVER_STEP_NS} ns, {DRIVER_LOAD_PF} pF load), cut within {CLIP} of the rails.\n")
    doc = {"driver": str(DRIVER_CDL.relative_to(ROOT)), "load_pf": DRIVER_LOAD_PF,
           "step_ns": DRIVER_STEP_NS, "clip": CLIP,
           "corners": {c: {e: [list(p) for p in pts] for e, pts in d.items()} for c, d in data.items()}}
    path.write_text(head + yaml.safe_dump(doc, sort_keys=False, default_flow_style=None, width=100))
    return path


@lru_cache(maxsize=None)
def read_file(path):
    p = Path(path)
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: run `python3 -m onslew.sim.driver`")
    d = yaml.safe_load(p.read_text())
    return {c: {e: [tuple(x) for x in pts] for e, pts in v.items()} for c, v in d["corners"].items()}


def shape(corner, edge, path=None):
    """[(u, x)] of the committed waveform (rising x; `edge` is the input's edge)."""
    data = read_file(str(path or WAVE_FILE))
    if corner not in data:
        raise KeyError(f"{path or WAVE_FILE} has no waveform for {corner}: run `python3 -m onslew.sim.driver`")
    return data[corner][edge]


def extent(corner, edge, slew, path=None):
    """(ns before, ns after) the delay-threshold crossing that the waveform lasts."""
    s = shape(corner, edge, path)
    k = slew * conventions(corner)["slew_derate_from_library"]
    return -s[0][0] * k, s[-1][0] * k


def pwl(corner, edge, slew, t_mid, path=None):
    """[(t ns, volts)] of an input edge of transition `slew` (ns) crossing the delay threshold
    at t_mid (ns); edge 'rise' goes 0 -> VDD, 'fall' VDD -> 0."""
    vdd = CORNERS[corner]["vdd"]
    k = slew * conventions(corner)["slew_derate_from_library"]
    return [(t_mid + u * k, (x if edge == "rise" else 1.0 - x) * vdd)
            for u, x in shape(corner, edge, path)]


def mismatches(a, b, tol=2 * THIN):
    """Where two waveform sets differ by more than tol (in x, at every u of either)."""
    out = []
    for c in sorted(set(a) | set(b)):
        for e in EDGES:
            pa, pb = a.get(c, {}).get(e), b.get(c, {}).get(e)
            if pa is None or pb is None:
                out.append((c, e, "missing"))
                continue
            bad = [(u, x, _interp(q, u)) for p, q in ((pa, pb), (pb, pa)) for u, x in p
                   if abs(_interp(q, u) - x) > tol]
            if bad:
                out.append((c, e, *bad[0]))
    return out


def _interp(pts, u):
    return value_at([p[0] for p in pts], [p[1] for p in pts], u)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.sim.driver", description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="compare with the committed file, write nothing")
    a = ap.parse_args(argv)
    data = make()
    if a.check:
        bad = mismatches(read_file(str(WAVE_FILE)), data)
        print("wave: the committed waveform is what the driver gives" if not bad else f"wave: differs: {bad[:4]}")
        return 1 if bad else 0
    n = ", ".join(f"{c} {len(d['rise'])}/{len(d['fall'])} points" for c, d in data.items())
    print(f"wave: {write(data)} ({n})")


if __name__ == "__main__":
    sys.exit(main())
