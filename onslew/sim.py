"""Simulation against the cell's Verilog model, by kind (onslew.cells):

  combinational  onslew.funcsim.funcsim: every input vector, outputs sampled as logic levels
  sequential     onslew.seqsim.seqsim: the register's bench (imported when first needed)
  tie            onslew.tiesim.tiesim: the stated DC test, outputs loaded, against the model
  physical       nothing to simulate: "no signal pins"

    r = simulate(cell, spice, corner, model=None, name=None)
    r.ok, r.summary(), r.failures(), r.raise_if_failed(), r.run_dir

spice holds `.subckt <cell> <pins of the hand CDL>`: an extraction (onslew.extract) or the hand
CDL made simulatable (onslew.netlist.cdl_to_spice).
"""
from dataclasses import dataclass
from pathlib import Path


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
    from .cells import kind
    k = kind(cell)
    if k == "combinational":
        from .funcsim import funcsim
        return funcsim(cell, spice, corner, model=model, name=name)
    if k == "sequential":
        from .seqsim import seqsim
        return seqsim(cell, spice, corner, model=model, name=name)
    if k == "tie":
        from .tiesim import tiesim
        return tiesim(cell, spice, corner, model=model, name=name)
    return NoSignal(cell, corner)
