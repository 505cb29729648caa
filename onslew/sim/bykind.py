"""Simulation against the cell's Verilog model, by kind (onslew.library.cells):

  combinational  onslew.sim.comb.funcsim: every input vector, outputs sampled as logic levels
  sequential     onslew.sim.seq.seqsim: the register's bench
  tie            onslew.sim.tie.tiesim: the stated DC test, outputs loaded, against the model
  physical       nothing to simulate: "no signal pins"

    r = simulate(cell, spice, corner, model=None, name=None)
    r.ok, r.summary(), r.failures(), r.raise_if_failed(), r.run_dir

spice holds `.subckt <cell> <pins of the hand CDL>`: an extraction (onslew.tools.extract) or the hand
CDL made simulatable (onslew.library.netlist.cdl_to_spice).

CLI (any kind), the per-corner function check:
    python3 -m onslew.sim.bykind CELL SPICE [CORNER ...]              (default: every corner)
    python3 -m onslew.sim.bykind CELL --drawn-from CDL [CORNER ...]
one verdict line per corner on stdout (`simulate CELL CORNER PASS|FAIL  summary`), every corner
run whatever the others gave; exit 1 when one fails, 2 for a bad input (an unknown cell or
corner, a missing file, a cell whose layout is not drawn from a CDL), 3 when the kit or a program
is missing. With --drawn-from, the netlist is made first: the layout the cell's generator draws
from that CDL (a copy of its hand CDL, a device resized, say; onslew.library.build.drawn_from)
between two taps, Magic R+C extracted (onslew.tools.extract) in build/bykind/<cell>_<stem>/.
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from onslew.library.build import drawn_from
from onslew.library.cells import CellError, kind, names
from onslew.library.loader import NotDrawnFromCdl
from onslew.pdk.kit import NoKit
from onslew.pdk.spec import CORNERS
from onslew.sim.comb import funcsim
from onslew.sim.seq import seqsim
from onslew.sim.tie import tiesim
from onslew.tools.extract import between_taps_extracted
from onslew.tools.runs import run_dir, ToolError


@dataclass
class NoSignal:
    cell: str
    corner: str
    run_dir: Path = None
    ok: bool = True

    def summary(self):
        return "no signal pins (physical cell)"

    def failures(self):
        return []

    def raise_if_failed(self):
        return self


def simulate(cell, spice, corner, model=None, name=None):
    k = kind(cell)
    if k == "combinational":
        return funcsim(cell, spice, corner, model=model, name=name)
    if k == "sequential":
        return seqsim(cell, spice, corner, model=model, name=name)
    if k == "tie":
        return tiesim(cell, spice, corner, model=model, name=name)
    return NoSignal(cell, corner)


def drawn_netlist(cell, cdl):
    """The Magic R+C extraction of the layout that `cell`'s generator draws from `cdl`, between
    two taps: run folder build/bykind/<cell>_<the CDL's stem> (an older one moved aside)."""
    name = f"{cell}_{re.sub(r'[^A-Za-z0-9_-]', '_', Path(cdl).stem)}"
    d = run_dir("bykind", name)
    built = drawn_from(cell, cdl, d / "gds")
    print(f"simulate {cell}: the layout drawn from {cdl}; Magic R+C extraction ...",
          file=sys.stderr, flush=True)
    spice, _ = between_taps_extracted(cell, f"bykind_{name}", built=built, out=d / "gds")
    return spice


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m onslew.sim.bykind",
                                 description="A cell's netlist simulated against its Verilog model "
                                             "at each corner, by the cell's kind.")
    ap.add_argument("cell", help="library cell name")
    ap.add_argument("spice", nargs="?", help="netlist holding .subckt CELL (an extraction)")
    ap.add_argument("corners", nargs="*", metavar="CORNER", help=f"default: {' '.join(CORNERS)}")
    ap.add_argument("--drawn-from", metavar="CDL", help="simulate the layout drawn from this CDL copy")
    a = ap.parse_intermixed_args(argv)
    corners = list(a.corners)
    if a.drawn_from and a.spice:          # with --drawn-from, the first positional is a corner
        corners.insert(0, a.spice)
    try:
        if a.cell not in names():
            raise CellError(f"{a.cell} is not a library cell ({', '.join(names())})")
        bad = [c for c in corners if c not in CORNERS]
        if bad:
            raise CellError(f"unknown corner(s) {', '.join(bad)} (SPEC.yaml: {', '.join(CORNERS)})")
        if not a.drawn_from and not a.spice:
            raise CellError("give a SPICE netlist, or --drawn-from CDL")
        src = Path(a.drawn_from or a.spice)
        if not src.is_file():
            raise FileNotFoundError(f"no file {src}")
        spice = drawn_netlist(a.cell, src) if a.drawn_from else src
    except (CellError, FileNotFoundError, NotDrawnFromCdl) as e:
        print(f"simulate: error: {e}", file=sys.stderr)
        return 2
    except NoKit as e:
        print(f"simulate: {e}", file=sys.stderr)
        return 3
    except ToolError as e:
        print(f"simulate {a.cell}: FAIL  no netlist: {e}")
        return 1
    failed = 0
    for corner in corners or CORNERS:
        try:
            r = simulate(a.cell, spice, corner)
            ok, text = r.ok, r.summary()
        except NoKit as e:
            print(f"simulate: {e}", file=sys.stderr)
            return 3
        except (RuntimeError, OSError, ValueError) as e:
            ok, text = False, f"error: {e}"
        print(f"simulate {a.cell} {corner} {'PASS' if ok else 'FAIL'}  {text}", flush=True)
        failed += not ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
