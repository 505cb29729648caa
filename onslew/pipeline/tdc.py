"""The routed block's design: a time-to-digital converter (flow/tdc.py writes the netlist,
flow/tdc.yaml holds our choices), its cells by role from cells/*/cell.yaml (this module names
no cell), and its SDC from spec/SPEC.yaml (onslew.views.sta.sdc_text).

Roles:
    delay      the combinational cells with `delay_cell: true`, cycled along the line
    registers  the sequential cells (the first at most taps, the others at every
               `other_register_every`-th tap)
    outputs    the combinational cells whose function is "!A", smallest first (T k through the
               smallest, through the next at every `wide_output_every`-th tap)
    clock      the combinational cells with a `balance` (the clock-tree buffers): CTS's list
    tie        the tie cell (ID_HI, ID_LO)
    tap, fillers   by their role
"""
import importlib.util
import math

import yaml

from onslew import ROOT
from onslew.library.cells import desc, fillers, of_kind, tap
from onslew.library.loader import load
from onslew.library.netlist import pininfo
from onslew.pdk.spec import spec
from onslew.views.sta import sdc_text

TOP = "tdc"
PARAMS = ROOT / "flow" / "tdc.yaml"
CLOCK = "CLK"
START = "START"


def params(path=PARAMS):
    return yaml.safe_load(path.read_text())


def flow_module(name):
    path = ROOT / "flow" / f"{name}.py"
    spec_ = importlib.util.spec_from_file_location(f"onslew_flow_{name}", path)
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    return mod


def _io(cell):
    pi = pininfo(cell)
    ins = [p for p, k in pi.items() if k == "I"]
    outs = [p for p, k in pi.items() if k == "O"]
    if len(ins) != 1 or len(outs) != 1:
        raise ValueError(f"{cell}: want one input and one output, its CDL has {ins}, {outs}")
    return ins[0], outs[0]


def roles():
    """{role: cells (with their pins)} as the module's doc says; a role without a cell is an error."""
    comb = of_kind("combinational")
    delay = [(c, *_io(c)) for c in comb if desc(c).get("delay_cell")]
    inv = sorted((c for c in comb if desc(c)["liberty"]["function"].replace(" ", "") == "!A"),
                 key=lambda c: (load(c).w, c))
    regs = [(c, desc(c)["clock"], desc(c)["data"], desc(c)["output"]) for c in of_kind("sequential")]
    clock = [c for c in comb if "balance" in desc(c)]
    ties = of_kind("tie")
    out = {"delay": delay, "registers": regs, "outputs": [(c, *_io(c)) for c in inv],
           "clock": clock, "tap": [tap()], "fillers": fillers()}
    if ties:
        o = desc(ties[0])["outputs"]
        hi = [p for p, v in o.items() if v == 1]
        lo = [p for p, v in o.items() if v == 0]
        out["tie"] = [(ties[0], hi[0], lo[0])] if hi and lo else []
    else:
        out["tie"] = []
    empty = [r for r, v in out.items() if r != "fillers" and not v]
    if empty:
        raise ValueError(f"the block needs a cell of each role; none for {', '.join(empty)}")
    return out


def block_cells():
    """Every cell the block places: its netlist's cells, the clock-tree buffers, tap, fillers."""
    r = roles()
    return sorted({c[0] if isinstance(c, tuple) else c for v in r.values() for c in v})


def netlist(n=None):
    """The block's Verilog (flow/tdc.py) with the library's cells."""
    p, r = params(), roles()
    return flow_module("tdc").tdc(n or p["taps"], r["delay"], r["registers"], r["outputs"], r["tie"][0],
                                   p["other_register_every"], p["wide_output_every"], TOP)


def netlist_cells(text):
    """{cell: count} of a netlist's instances."""
    out = {}
    for inst in flow_module("v2cdl").parse(text)[2]:
        out[inst[0]] = out.get(inst[0], 0) + 1
    return out


def output_ports(n):
    return [f"T{k}" for k in range(n)] + ["ID_HI", "ID_LO"]


def sdc(lib, n=None, period=None, block_sdc=None):
    """The block's SDC text: the clock on CLK, START's input delay and transition, the outputs'
    delay and load, from SPEC.yaml `block_sdc` (or the dict given), and the design limits of
    `liberty` (lib: our Liberty of the corner, parsed, for its units)."""
    p = params()
    return sdc_text(block_sdc or spec()["block_sdc"], period or p["clock_period_ns"], lib, CLOCK,
                    [START], output_ports(n or p["taps"]), limits=True)


def core_side(cells_w, row_h, site_w, util):
    """Core side (um): a multiple of both the site width and the row height holding cells of
    total width cells_w x row_h at utilisation util."""
    unit = math.lcm(round(site_w * 1000), round(row_h * 1000)) / 1000
    side = math.sqrt(cells_w * row_h / util)
    return round(math.ceil(side / unit) * unit, 6)


def cells_width(text):
    return sum(load(c).w * k for c, k in netlist_cells(text).items())

