"""Hand-written CDL of the cells, and the small wrapper netlists the checks need."""
import re

from . import ROOT


def cell_file(cell, ext, what):
    """cells/<cell>/<cell>.<ext>, a hand-written source of the cell, or a clear error."""
    p = ROOT / "cells" / cell / f"{cell}.{ext}"
    if not p.exists():
        raise FileNotFoundError(f"no hand-written {what} for {cell}: {p}")
    return p


def cdl_path(cell):
    return cell_file(cell, "cdl", "CDL")


def pins(cell):
    """Pin names of the cell's .SUBCKT line, in order."""
    for line in cdl_path(cell).read_text().splitlines():
        m = re.match(r"\s*\.SUBCKT\s+(\S+)\s+(.*)", line, re.I)
        if m and m.group(1) == cell:
            return m.group(2).split()
    raise ValueError(f"{cdl_path(cell)} has no .SUBCKT {cell}")


def between_taps_cdl(cell, out):
    """CDL of '<cell>_taps' = ons_tap | cell | ons_tap, with the cells' own CDL included."""
    p = pins(cell)
    text = cdl_path(cell).read_text() + "\n" + cdl_path("ons_tap").read_text() + "\n"
    text += f".SUBCKT {cell}_taps {' '.join(p)}\n"
    text += "X0 VDD VSS ons_tap\n"
    text += f"X1 {' '.join(p)} {cell}\n"
    text += "X2 VDD VSS ons_tap\n.ENDS\n"
    out.write_text(text)
    return out


def pininfo(cell):
    """{pin: 'I'|'O'|'B'} from the `*.PININFO` line of the cell's hand CDL, in pin order."""
    text = cdl_path(cell).read_text()
    m = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{cdl_path(cell)} has no *.PININFO line")
    out = {}
    for tok in m.group(1).split():
        pin, _, d = tok.partition(":")
        d = d.upper()
        if d not in ("I", "O", "B"):
            raise ValueError(f"{cdl_path(cell)}: pin {pin} has direction {d!r} (want I, O or B)")
        out[pin] = d
    return out
