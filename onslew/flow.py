"""`make`: build every cell from source, sign it off, characterise, write the views, route the
block and sign it off. One verdict line per step; exit status 1 if any step failed.

Views are written into lib/ (committed): after `make`, `git diff lib/` shows what changed.
"""
import subprocess
import sys
import time
import traceback

from . import BUILD, ROOT

RESULTS = []


def step(name):
    def wrap(fn):
        def run(*a, **k):
            t0 = time.time()
            print(f"..... {name}", flush=True)
            try:
                ok, detail = fn(*a, **k)
            except Exception as e:  # a tool that breaks is a failed step, said plainly
                ok, detail = False, f"{type(e).__name__}: {e}"
                if "ONSLEW_VERBOSE" in __import__("os").environ:
                    traceback.print_exc()
            dt = time.time() - t0
            RESULTS.append((name, ok))
            print(f"{'PASS' if ok else 'FAIL'}  {name:<28} {detail}  [{dt:.0f} s]", flush=True)
            return ok
        return run
    return wrap


def _rules():
    out = BUILD / "rules.yaml"
    out.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "tech" / "make_rules.py"), str(out)], check=True,
                   stdout=subprocess.DEVNULL)
    same = out.read_text() == (ROOT / "tech" / "rules.yaml").read_text()
    return same, "tech/rules.yaml matches the kit" if same else "tech/rules.yaml differs from the kit: run `make rules`"


def main():
    from .arrays import abutment_array, between_taps
    from .build import CELLS, build

    step("rules = kit")(_rules)()
    built = {}

    def _build():
        built.update(build(CELLS))
        return True, ", ".join(f"{c} {b.w:g} um" for c, (b, _) in built.items())
    step("build cells")(_build)()
    if not built:
        return finish()

    from .drc import drc
    taps = {}
    for cell in CELLS:
        if cell != "ons_tap":
            lib, top = between_taps(cell, built)
            taps[cell] = BUILD / "gds" / f"{top}.gds"
            lib.write_gds(str(taps[cell]))
    lib, arr = abutment_array(built)
    arr_gds = BUILD / "gds" / f"{arr}.gds"
    lib.write_gds(str(arr_gds))

    def _drc(gds, top):
        m = drc(gds, top)
        return not m, "0 markers" if not m else f"{sum(m.values())} markers: " + ", ".join(
            f"{k} {v}" for k, v in sorted(m.items()))
    step("DRC ons_tap alone")(_drc)(built["ons_tap"][1], "ons_tap")
    for cell, g in taps.items():
        step(f"DRC {cell} between taps")(_drc)(g, f"{cell}_taps")
    step("DRC 3-row abutment array")(_drc)(arr_gds, arr)

    from .lvs import lvs
    from .netlist import between_taps_cdl

    def _lvs(cell):
        cdl = between_taps_cdl(cell, BUILD / "gds" / f"{cell}_taps.cdl")
        ok, d = lvs(taps[cell], cdl, f"{cell}_taps")
        return ok, "netlists match" if ok else f"netlists differ, see {d}"
    step("LVS ons_inv_1 between taps")(_lvs)("ons_inv_1")

    from .extract import extract
    from .funcsim import funcsim
    from .spice import CORNERS
    spice = {}

    def _ext(cell):
        spice[cell] = extract(taps[cell], cell)
        return True, f"Magic R+C: {spice[cell].relative_to(BUILD.parent)}"
    step("extract ons_inv_1")(_ext)("ons_inv_1")
    for corner in CORNERS:
        def _sim(corner=corner):
            r = funcsim("ons_inv_1", spice["ons_inv_1"], corner, name=f"flow_{corner}")
            return r.ok, r.summary()
        if "ons_inv_1" in spice:
            step(f"sim ons_inv_1 = model, {corner}")(_sim)()

    def _lib():
        from . import charlib, report, verilog
        paths, dt = charlib.generate()
        verilog.write()
        report.write()
        return True, "lib/: " + ", ".join(p.name for p in paths.values()) + ", onslew.v, REPORT.md"
    step("characterise, Liberty, Verilog")(_lib)()

    def _lef():
        from . import lef
        p = lef.write(built=built)
        return True, f"{p.relative_to(ROOT)}"
    step("LEF")(_lef)()

    def _sta_libs():
        from .charlib import lib_path
        tcl = "".join(f"read_liberty {lib_path(c)}\n" for c in CORNERS) + "exit\n"
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit"], input=tcl, text=True,
                           capture_output=True)
        bad = [l for l in (p.stdout + p.stderr).splitlines() if "Warning" in l or "Error" in l]
        return p.returncode == 0 and not bad, "OpenSTA reads both Liberty files" if not bad else bad[0]
    step("OpenSTA reads Liberty")(_sta_libs)()

    def _block():
        p = subprocess.run([sys.executable, "-m", "onslew.block"], cwd=ROOT)
        return p.returncode == 0, "routed, DRC and LVS clean (verdicts above)" if p.returncode == 0 else "see above"
    step("block: route, DRC, LVS, STA")(_block)()

    def _xor():
        from .xor import find_copies
        found, st = find_copies([g for _, g in built.values()], "full")
        return not found, f"{st['ours']} cells vs {st['kit_cells']} kit cells: " + (
            "no copy" if not found else "; ".join(f"{m} = {k}" for m, _, k, _ in found))
    step("no kit copies (XOR)")(_xor)()
    return finish()


def finish():
    bad = [n for n, ok in RESULTS if not ok]
    print(f"{'PASS' if not bad else 'FAIL'}  make: {len(RESULTS) - len(bad)} of {len(RESULTS)} steps pass"
          + (f"; failed: {', '.join(bad)}" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
