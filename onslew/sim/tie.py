"""The DC test of a tie cell (cells/README.md, kind `tie`), its simulation against the Verilog
model.

The Verilog model (cells/<cell>/<cell>.v, run by Icarus) says which constant each output holds;
cell.yaml `outputs` must say the same. ngspice then solves the operating point of the netlist
(a Magic extraction, or the hand CDL made simulatable) at a corner with every output loaded at
once: a current source draws `dc.current_ua` out of each output that holds 1 (the cell sources it
from VDD) and pushes it into each output that holds 0 (the cell sinks it to VSS). An output
passes when it lies within `dc.tolerance_pct` % of VDD of its rail; anything else, the wrong rail
included, fails. The same deck with no load gives the leakage power (onslew.char.comb).

    r = tiesim(cell, spice, corner, model=None, name=None)
    r.ok, r.summary(), r.failures(), r.raise_if_failed(), r.run_dir, r.outputs

No gate of a tie cell sits on a supply net (supply_gates lists those that do, from the CDL).
"""
from dataclasses import dataclass, field
from pathlib import Path

from onslew.library.cells import desc
from onslew.library.netlist import cdl_path, devices, pininfo
from onslew.pdk.spec import CORNERS
from onslew.sim.comb import model_file, verilog_levels
from onslew.sim.spice import header, meas, ngspice
from onslew.tools.runs import run_dir

POWER, GROUND = "VDD", "VSS"


class TieSimFailure(AssertionError):
    pass


def stated(cell):
    """(outputs {pin: 0|1}, current in A, tolerance as a fraction of VDD) from cell.yaml."""
    d = desc(cell)
    return dict(d["outputs"]), d["dc"]["current_ua"] * 1e-6, d["dc"]["tolerance_pct"] / 100.0


def verdict(v, const, vdd, tol):
    """(passes, deviation from the output's rail as a fraction of VDD, signed: positive toward
    the other rail)."""
    dev = (vdd - v) / vdd if const == 1 else v / vdd
    return abs(dev) <= tol, dev


@dataclass
class Output:
    pin: str
    model: str               # the Verilog model's value: '0' | '1' | 'x' | 'z'
    const: int               # cell.yaml's constant
    volts: float
    dev: float               # fraction of VDD away from its rail (verdict)
    ok: bool

    def __str__(self):
        return (f"{self.pin}: model {self.model}, {self.volts:.4f} V, "
                f"{100 * self.dev:+.3f} % of VDD from its rail")


@dataclass
class TieResult:
    cell: str
    corner: str
    current: float           # A
    tol: float
    outputs: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    run_dir: Path = None

    @property
    def ok(self):
        return not self.problems and bool(self.outputs) and all(o.ok for o in self.outputs)

    def failures(self):
        return self.problems + [str(o) for o in self.outputs if not o.ok]

    def summary(self):
        head = (f"DC at {self.current * 1e6:g} uA per output, within {100 * self.tol:g} % of VDD: "
                + "; ".join(str(o) for o in self.outputs))
        if self.ok:
            return head
        return head + " -- FAIL: " + "; ".join(self.failures())

    def raise_if_failed(self):
        if not self.ok:
            raise TieSimFailure(f"{self.cell} at {self.corner}: {self.summary()} (see {self.run_dir})")
        return self


def dc_deck(cell, spice, corner, loads):
    """An operating-point deck: the netlist's `.subckt cell`, VDD from an ideal source, VSS on
    ground, `loads` {output pin: current in A, positive = drawn out of the pin}."""
    vdd = CORNERS[corner]["vdd"]
    pins = pininfo(cell)
    node = {}
    for p, k in pins.items():
        if p == POWER:
            node[p] = "vdd_net"
        elif p == GROUND:
            node[p] = "0"
        elif k == "O":
            node[p] = f"out_{p}"
        else:
            raise ValueError(f"{cell}: pin {p} ({k}): a tie cell has outputs and the supplies only")
    lines = [f"* tiesim {cell} {corner}", f".include {Path(spice).resolve()}",
             header(corner).rstrip(), f"Vvdd vdd_net 0 {vdd}",
             f"Xdut {' '.join(node[p] for p in pins)} {cell}"]
    for p, i in loads.items():
        lines.append(f"Iload_{p} {node[p]} 0 DC {i:.6e}")
    lines += [".control", "op"]
    for p in loads:
        lines += [f"let v_{p.lower()} = v({node[p]})", f"print v_{p.lower()}"]
    lines += [f"let p_vdd = -i(Vvdd) * {vdd}", "print p_vdd", ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(cell, spice, corner, loads, d):
    """({pin: volts}, supply power W) of dc_deck in run folder d."""
    text = ngspice(dc_deck(cell, spice, corner, loads), d, "dc")
    return {p: meas(text, f"v_{p.lower()}") for p in loads}, meas(text, "p_vdd")


def tiesim(cell, spice, corner, model=None, name=None):
    """The DC test of the tie cell `cell` on `spice` at `corner` against its Verilog model."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}; known: {', '.join(CORNERS)}")
    consts, cur, tol = stated(cell)
    pins = pininfo(cell)
    outs = [p for p, k in pins.items() if k == "O"]
    model = model_file(cell, model)
    d = run_dir("tie", name or f"{cell}_{corner}")
    res = TieResult(cell, corner, cur, tol, run_dir=d)
    if sorted(outs) != sorted(consts):
        res.problems.append(f"the CDL's outputs {outs} are not cell.yaml's outputs {sorted(consts)}")
        return res
    exp = verilog_levels(cell, model, [], outs, [()], d)[0]
    for p in outs:
        if exp[p] != str(consts[p]):
            res.problems.append(f"{p}: the Verilog model holds {exp[p]}, cell.yaml says {consts[p]}")
    volts, _ = operating_point(cell, spice, corner,
                               {p: (cur if consts[p] == 1 else -cur) for p in outs}, d)
    vdd = CORNERS[corner]["vdd"]
    for p in outs:
        ok, dev = verdict(volts[p], consts[p], vdd, tol)
        res.outputs.append(Output(p, exp[p], consts[p], volts[p], dev, ok and exp[p] == str(consts[p])))
    return res


def supply_gates(cell, cdl=None):
    """[(device, gate net)] of the hand CDL's devices whose gate is a supply net."""
    return [(n, d.g) for n, d in devices(cdl or cdl_path(cell), cell).items()
            if d.g in (POWER, GROUND)]
