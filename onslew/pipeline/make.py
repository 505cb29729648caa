"""`make`: build every cell of the library from source, sign each off, characterise, write the
views, route the block and sign it off. One verdict line per step; exit status 1 if any step
failed, 3 (before any step) when the kit is missing or PDK names another kit (onslew.pdk.kit).

Every cell is a folder cells/<cell>/ with a cell.yaml (onslew.library.cells); nothing here names one.
Per cell, by kind:
  every cell       build; kit DRC (the tap alone, every other cell between two taps); kit LVS
                   (onslew.layout.arrays.lvs_row: between taps, or a cell without devices between two
                   combinational cells inside the taps)
  non-physical     Magic R+C extraction between taps; simulation against the Verilog model at
                   every corner (onslew.sim.bykind: funcsim, seqsim or tiesim by kind)
and for the library: the three-row abutment array through DRC, the views (Liberty of the
combinational and physical cells, lib/onslew.v, REPORT.md, LEF), the block, the labs' starter
and reference GDS (build/labs/<lab>/), the XOR. At the end: wall and CPU time and the counts of
tool runs (onslew.tools.runs).
The DRC, LVS and simulation work of different cells runs in parallel, at most `nproc`
processes, one run folder per job.

Views are written into lib/ (committed): after `make`, `git diff lib/` shows what changed.
"""
import concurrent.futures as cf
import multiprocessing as mp
import os
import resource
import shutil
import subprocess
import sys
import time
import traceback

from onslew import BUILD, ROOT
from onslew.layout.arrays import abutment_array, between_taps, lvs_lib, lvs_row
from onslew.library.build import build_each
from onslew.library.cells import check_library, kind, names, tap
from onslew.library.netlist import row_cdl
from onslew.pdk.kit import kit_root, NoKit
from onslew.pdk.spec import CORNERS, spec
from onslew.pipeline.lab import labs, write_lab_gds
from onslew.reports import dlyreport, report, seqcmp
from onslew.sim import driver as wave
from onslew.sim.bykind import simulate
from onslew.tools.drc import drc
from onslew.tools.extract import extract
from onslew.tools.lvs import lvs
from onslew.tools.runs import tally_counts
from onslew.tools.xor import find_copies
from onslew.views import lef, libwriter, netlists, verilog
from onslew.views.libwriter import lib_path
from onslew.views.sta import read_messages

RESULTS = []
BLOCK_PNG = ROOT / "lib" / "block.png"      # the routed block's picture (committed: it is small)
T0 = time.time()


def record(name, ok, detail, dt):
    RESULTS.append((name, ok))
    print(f"{'PASS' if ok else 'FAIL'}  {name:<34} {detail}  [{dt:.0f} s]", flush=True)
    return ok


def _said(e):
    if "ONSLEW_VERBOSE" in os.environ:
        traceback.print_exc()
    return f"{type(e).__name__}: {e}"


def step(name):
    def wrap(fn):
        def run(*a, **k):
            t0 = time.time()
            print(f"..... {name}", flush=True)
            try:
                ok, detail = fn(*a, **k)
            except Exception as e:  # a tool that breaks is a failed step, said plainly
                ok, detail = False, _said(e)
            return record(name, ok, detail, time.time() - t0)
        return run
    return wrap


def _rules():
    out = BUILD / "rules.yaml"
    out.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "tech" / "make_rules.py"), str(out)], check=True,
                   stdout=subprocess.DEVNULL)
    same = out.read_text() == (ROOT / "tech" / "rules.yaml").read_text()
    return same, "tech/rules.yaml matches the kit" if same else "tech/rules.yaml differs from the kit: run `make rules`"


# -- jobs (run in worker processes; arguments are paths and names) --------------------------

def _markers(m):
    return "0 markers" if not m else f"{sum(m.values())} markers: " + ", ".join(
        f"{k} {v}" for k, v in sorted(m.items()))


def job_drc(gds, top):
    m = drc(gds, top)
    return [(not m, _markers(m))]


def job_lvs(gds, cdl, top):
    ok, d = lvs(gds, cdl, top)
    return [(ok, "netlists match" if ok else f"netlists differ, see {d}")]


def job_sim(cell, gds, corners):
    """Extraction of '<cell>_taps' in gds, then the simulation at each corner."""
    spice = extract(gds, cell)
    out = [(True, f"Magic R+C: {spice}")]
    for corner in corners:
        try:
            r = simulate(cell, spice, corner, name=f"flow_{cell}_{corner}")
            out.append((r.ok, r.summary()))
        except Exception as e:      # noqa: BLE001 - one corner's failure is that step's verdict
            out.append((False, _said(e)))
    return out


def _run_job(fn, args, n):
    """Run a job; returns n (ok, detail, seconds) verdicts whatever happens."""
    t0 = time.time()
    try:
        res = fn(*args)
    except Exception as e:          # noqa: BLE001 - a broken tool is a failed step
        res = [(False, _said(e))]
    dt = time.time() - t0
    res = [(ok, d, dt) for ok, d in res]
    while len(res) < n:
        res.append((False, "not run: an earlier step of this cell failed", 0.0))
    return res


def workers():
    """Processes for the parallel steps: what `nproc` says (the CPUs this process may use)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # not on Linux
        return max(1, os.cpu_count() or 1)


def run_parallel(jobs):
    """jobs: [(step names, fn, args)]. Runs them on at most nproc processes and prints the
    verdicts in the order of the jobs."""
    n = min(workers(), len(jobs)) or 1
    print(f"..... {sum(len(j[0]) for j in jobs)} steps of {len(jobs)} jobs on {n} processes", flush=True)
    with cf.ProcessPoolExecutor(max_workers=n, mp_context=mp.get_context("fork")) as ex:
        futs = [ex.submit(_run_job, fn, args, len(names)) for names, fn, args in jobs]
        for (names, _, _), fut in zip(jobs, futs):
            try:
                res = fut.result()
            except Exception as e:  # noqa: BLE001 - a worker that dies
                res = [(False, _said(e), 0.0)] * len(names)
            for name, (ok, detail, dt) in zip(names, res):
                record(name, ok, detail, dt)


def main():

    try:
        kit_root()                           # a wrong PDK or a missing kit: before any step
    except NoKit as e:
        print(f"make: {e}", file=sys.stderr)
        return 3
    if not os.environ.get("ONSLEW_TALLY"):   # count the tool runs (onslew.tools.runs) for finish()
        BUILD.mkdir(parents=True, exist_ok=True)
        tally = BUILD / "make_tally.txt"
        tally.write_text("")
        os.environ["ONSLEW_TALLY"] = str(tally)

    step("rules = kit")(_rules)()
    lib_ok = step("cell descriptions")(lambda: (True, ", ".join(
        f"{c} ({kind(c)})" for c in check_library())))()
    if not lib_ok:
        return finish()
    cells, t = names(), tap()

    built, errors = {}, {}

    def _build(cell):
        b, e = build_each([cell])
        built.update(b)
        errors.update(e)
        if e:
            return False, str(e[cell])
        return True, f"{b[cell][0].w:g} um, {b[cell][1].relative_to(BUILD.parent)}"
    for cell in cells:
        step(f"build {cell}")(_build)(cell)

    gdsdir = BUILD / "gds"
    jobs, late = [], []

    def not_built(names_, why):
        for n in names_:
            late.append((n, False, f"not run: {why}"))

    taps = {}

    def taps_gds(cell):
        if cell not in taps:
            lib, top = between_taps(cell, built)
            taps[cell] = (gdsdir / f"{top}.gds", top)
            lib.write_gds(str(taps[cell][0]))
        return taps[cell]

    # DRC: the tap alone, every other cell between two taps, the abutment array
    for cell in cells:
        name = f"DRC {cell} alone" if cell == t else f"DRC {cell} between taps"
        if cell not in built or t not in built:
            not_built([name], f"{cell if cell not in built else t} not built")
        elif cell == t:
            jobs.append(([name], job_drc, (str(built[t][1]), t)))
        else:
            p, top = taps_gds(cell)
            jobs.append(([name], job_drc, (str(p), top)))
    missing = [c for c in cells if c not in built]
    if missing:
        not_built(["DRC 3-row abutment array"], f"not built: {', '.join(missing)}")
    else:
        lib, arr = abutment_array(built)
        p = gdsdir / f"{arr}.gds"
        lib.write_gds(str(p))
        jobs.append((["DRC 3-row abutment array"], job_drc, (str(p), arr)))

    # LVS of every cell in its row; extraction and simulation of every cell with signal pins
    for cell in cells:
        name = f"LVS {cell}"
        try:
            row = lvs_row(cell)
            need = sorted({n or cell for n in row} - set(built))
            if need:
                not_built([name], f"not built: {', '.join(need)}")
                continue
            lib, top = lvs_lib(cell, built)
            p = gdsdir / f"{top}.gds"
            lib.write_gds(str(p))
            cdl = row_cdl(cell, row, top, gdsdir / f"{top}.cdl")
            jobs.append(([name], job_lvs, (str(p), str(cdl), top)))
        except Exception as e:      # noqa: BLE001 - e.g. no hand-written CDL
            late.append((name, False, _said(e)))
    for cell in cells:
        if kind(cell) == "physical":
            continue
        names_ = [f"extract {cell}"] + [f"sim {cell} = model, {c}" for c in CORNERS]
        if cell not in built or t not in built:
            not_built(names_, f"{cell if cell not in built else t} not built")
            continue
        p, _ = taps_gds(cell)
        jobs.append((names_, job_sim, (cell, str(p), tuple(CORNERS))))

    run_parallel(jobs)
    for name, ok, detail in late:
        record(name, ok, detail, 0.0)

    def _wave():
        p = wave.write(wave.make())
        return True, f"{p.relative_to(ROOT)} from tech/bench_driver.cdl"
    step("bench input waveform")(_wave)()

    def _lib():
        paths, dt = libwriter.generate()
        verilog.write()
        nets = [q.name for q in netlists.write()]
        report.write()
        pics = [dlyreport.plot().name] if dlyreport.cells() else []
        return True, "lib/: " + ", ".join([p.name for p in paths.values()] + ["onslew.v"] + nets
                                          + ["REPORT.md"] + pics)
    step("characterise, Liberty, Verilog, netlists")(_lib)()

    def _seqcmp():
        docs = [seqcmp.measure(c) for c in seqcmp.cells()]
        seqcmp.write(docs)
        report.write()
        return True, "lib/sequential.yaml, REPORT.md: " + "; ".join(
            f"{d['cell']} clk->out {seqcmp.clk_to_out(d, c)['ratio']:.3f} of {d['kit']} at {c}"
            for d in docs for c in spec()["sdff_targets"]["clk_to_out_corners"])
    step("sequential cells vs the kit")(_seqcmp)()

    def _lef():
        p = lef.write(built=built)
        return True, f"{p.relative_to(ROOT)}"
    step("LEF")(_lef)()

    def _sta_libs():
        msgs, _ = read_messages([lib_path(c) for c in CORNERS], name="flow_read")
        return not msgs, ("OpenSTA reads the Liberty of every corner" if not msgs else msgs[0])
    step("OpenSTA reads Liberty")(_sta_libs)()

    def _block():
        p = subprocess.run([sys.executable, "-m", "onslew.pipeline.block"], cwd=ROOT)
        if p.returncode != 0:
            return False, "see above"
        shutil.copy(BUILD / "block" / "block" / "tdc.png", BLOCK_PNG)
        return True, (f"the time-to-digital converter routed and signed off at every corner (verdicts "
                      f"above); its picture: {BLOCK_PNG.relative_to(ROOT)}")
    step("block: route, DRC, LVS, STA, simulation")(_block)()

    def _labs():
        made = [f"{lab}: " + ", ".join(str(p.relative_to(BUILD.parent)) for w in write_lab_gds(lab).values()
                                        for p in w.values())
                for lab in labs()]
        return True, "; ".join(made) or "no lab"
    step("labs: starter and reference GDS")(_labs)()

    def _xor():
        if missing:
            return False, f"not built: {', '.join(missing)}"
        found, st = find_copies([g for _, g in built.values()], "full")
        return not found, f"{st['ours']} cells vs {st['kit_cells']} kit cells: " + (
            "no copy" if not found else "; ".join(f"{m} = {k}" for m, _, k, _ in found))
    step("no kit copies (XOR)")(_xor)()
    return finish()


def cpu_seconds():
    """User + sys of this process and of every child it waited for (pools, tools)."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def finish():
    bad = [n for n, ok in RESULTS if not ok]
    print(f"{'PASS' if not bad else 'FAIL'}  make: {len(RESULTS) - len(bad)} of {len(RESULTS)} steps pass"
          + (f"; failed: {', '.join(bad)}" if bad else ""))
    counts = tally_counts(os.environ.get("ONSLEW_TALLY", ""))
    cpu = cpu_seconds()
    print(f"make: {time.time() - T0:.0f} s wall, {cpu:.0f} s CPU ({cpu / 60:.1f} CPU-min) on "
          f"{workers()} processes; runs: " + (", ".join(f"{k} {v}" for k, v in counts.items()) or "none"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
