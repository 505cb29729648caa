"""Simulation against the cell's Verilog model, by kind (onslew.library.cells):

  combinational  onslew.sim.comb.funcsim: every input vector, outputs sampled as logic levels
  sequential     onslew.sim.seq.seqsim: the register's bench
  tie            onslew.sim.tie.tiesim: the stated DC test, outputs loaded, against the model
  physical       nothing to simulate: "no signal pins"

    r = simulate(cell, spice, corner, model=None, name=None)
    r.ok, r.summary(), r.failures(), r.raise_if_failed(), r.run_dir

spice holds `.subckt <cell> <pins of the hand CDL>`: an extraction (onslew.tools.extract) or the hand
CDL made simulatable (onslew.library.netlist.cdl_to_spice).

CLI (any kind): python3 -m onslew.sim.bykind CELL SPICE [CORNER ...]   (default: every corner)
one verdict line per corner; exit 1 when one fails.
"""
import sys
from dataclasses import dataclass
from pathlib import Path

from onslew.library.cells import kind
from onslew.pdk.spec import CORNERS
from onslew.sim.comb import funcsim
from onslew.sim.seq import seqsim
from onslew.sim.tie import tiesim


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m onslew.sim.bykind CELL SPICE [CORNER ...]", file=sys.stderr)
        return 2
    cell, spice = argv[0], argv[1]
    bad = 0
    for corner in argv[2:] or CORNERS:
        r = simulate(cell, spice, corner)
        print(f"simulate {cell} {corner} {'PASS' if r.ok else 'FAIL'}  {r.summary()}")
        bad += not r.ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
