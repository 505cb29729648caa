"""Our combinational cells beside the kit's (cell.yaml `compare_with`), read from both Liberty files:
the pairs (compared(), calibrated(): those whose compare_with says `calibrate: true`,
pair_of()), and the figures of lib/REPORT.md's tables at the same point in both (both libraries
share the kit's indices): the table centre, index_1[3] / index_2[3] (onslew.views.verilog.POINT),
at typ_1p20V_25C and slow_1p08V_125C.
"""
from dataclasses import dataclass

from onslew.library.cells import compared as cells_compared, desc
from onslew.library.functions import logic
from onslew.pdk import liberty as L
from onslew.pdk.conventions import kit_lib
from onslew.pdk.kit import KIT_LIB, kit_path
from onslew.pdk.spec import CORNERS
from onslew.views.libwriter import lib_path
from onslew.views.verilog import POINT


@dataclass(frozen=True)
class Pair:
    """One of our combinational cells and the kit cell its cell.yaml compares it with."""
    ours: str
    kit: str
    inp: str        # the one input pin (the kit cell's is taken to have the same name)
    out: str        # the one output pin
    sense: str

    @property
    def info(self):
        """What onslew.char.comb's benches need to drive either cell."""
        return {"inputs": [self.inp], "output": self.out, "sense": self.sense}


def compared():
    """[Pair] of every combinational cell with a compare_with, in the library's order."""
    info = logic()
    return [Pair(c, desc(c)["compare_with"]["cell"], info[c]["inputs"][0], info[c]["output"],
                 info[c]["sense"]) for c in cells_compared("combinational")]


def calibrated():
    """[Pair] of the pairs whose compare_with says `calibrate: true`: the bench's calibration
    runs on them (lib/calibration.yaml, the section "Same bench, same extraction")."""
    return [p for p in compared() if desc(p.ours)["compare_with"].get("calibrate") is True]


def pair_of(cell=None):
    pairs = compared()
    if not pairs:
        raise ValueError("no combinational cell has a compare_with in its cell.yaml")
    if cell is None:
        return pairs[0]
    for p in pairs:
        if p.ours == cell:
            return p
    raise ValueError(f"{cell} has no compare_with (compared: {', '.join(p.ours for p in pairs)})")


def rows(inp):
    """(label, unit, key) of the Liberty table, for a cell whose input is `inp`."""
    return [
        ("area", "um^2", "area"),
        ("cell_rise", "ns", "cell_rise"),
        ("cell_fall", "ns", "cell_fall"),
        ("rise_transition", "ns", "rise_transition"),
        ("fall_transition", "ns", "fall_transition"),
        (f"input capacitance {inp}", "pF", "capacitance"),
        (f"rise_capacitance {inp}", "pF", "rise_capacitance"),
        (f"fall_capacitance {inp}", "pF", "fall_capacitance"),
        ("cell_leakage_power", "pW", "cell_leakage_power"),
        (f"leakage, {inp} low", "pW", "leak_lo"),
        (f"leakage, {inp} high", "pW", "leak_hi"),
    ]


def figures(lib, cell, point=POINT, inp="A", out="Y", at=None):
    """The compared figures of a one-input cell (pins inp, out) of a parsed library: the delay
    tables at index point `point`, or at=(transition, load) interpolated bilinearly (a kit cell
    of another drive strength has other load indices)."""
    c = lib.one("cell", cell)
    t = c.one("pin", out).one("timing")
    i, j = point
    f = {"area": float(c.attr("area")),
         "cell_leakage_power": float(c.attr("cell_leakage_power"))}
    i1, i2, _ = L.table(t.one("cell_rise"))
    f["slew"], f["load"] = at or (i1[i], i2[j])
    f["on_grid"] = f["slew"] in i1 and f["load"] in i2
    f["index_2"] = list(i2)
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        a1, a2, rows = L.table(t.one(k))
        f[k] = L.interp(a1, a2, rows, f["slew"], f["load"]) if at else rows[i][j]
    a = c.one("pin", inp)
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        f[k] = float(a.attr(k))
    for lp in c.sub("leakage_power"):
        when = lp.attr("when").replace(" ", "")
        # input low: "!A" (ours) or "!A&Y" (kit); input high: "A" or "A&!Y"
        key = "leak_lo" if when.startswith(f"!{inp}") else "leak_hi"
        f[key] = float(lp.attr("value"))
    return f


def compare_load(ours_i2, kit_i2, load):
    """The load at which a cell and its kit cell are compared: our table centre's `load` if the
    kit cell's load indices hold it; else the kit's smallest index above it inside our indices'
    range (a larger drive's tables start their loads higher: its lightest load is no fair
    point). Ours, on the denser indices, are interpolated there; the kit's delay-against-load
    curve between its sparser indices is never read (its bend made a straight-line reading
    of the kit's sg13g2_inv_4 at 0.0648 pF 10 % fast)."""
    if any(abs(x - load) < 1e-12 for x in kit_i2):
        return load
    above = [x for x in kit_i2 if load < x <= ours_i2[-1]]
    if not above:
        raise ValueError(f"no load index of the kit cell {kit_i2} lies in ({load}, {ours_i2[-1]}]")
    return min(above)


def compare_pair(ours_lib, kit_lib, ours_cell, kit_cell, inp, out):
    """(ours, kit) figures of one pair at the table centre's transition and compare_load()."""
    ours = figures(ours_lib, ours_cell, inp=inp, out=out)
    kit = figures(kit_lib, kit_cell, inp=inp, out=out)
    load = compare_load(ours["index_2"], kit["index_2"], ours["load"])
    if load != ours["load"]:
        ours = figures(ours_lib, ours_cell, inp=inp, out=out, at=(ours["slew"], load))
    kit = figures(kit_lib, kit_cell, inp=inp, out=out, at=(ours["slew"], load))
    return ours, kit


def compare(lib_dir=None, pair=None):
    """{corner: (ours, kit)} figure dictionaries of a pair (default: the first)."""
    pair = pair or pair_of()
    out = {}
    for corner in CORNERS:
        ours, kit = compare_pair(L.read(lib_path(corner, lib_dir)),
                                 L.read(kit_path(KIT_LIB.format(corner=corner))),
                                 pair.ours, pair.kit, pair.inp, pair.out)
        if (ours["slew"], ours["load"]) != (kit["slew"], kit["load"]):
            raise ValueError(f"{corner}: table points differ: {ours['slew'], ours['load']} "
                             f"vs {kit['slew'], kit['load']}")
        out[corner] = (ours, kit)
    return out
