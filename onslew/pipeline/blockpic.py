"""The routed block as a picture (build/block/<name>/tdc.png): the merged GDS drawn with the kit's
colours, the clock tree (its buffers and the registers they drive, hatched blue, a line from
each buffer to what its net drives) and the delay line (its cells hatched red, a line from each
to the next) marked, a title and a 10 um scale bar. The marks exist only in the picture."""
import re
from pathlib import Path

import klayout.db as db

from onslew.layout.picture import Note, png
from onslew.pdk.template import T
from onslew.pipeline import tdc

CLOCK_LAYER = (1100, 0)
LINE_LAYER = (1101, 0)
BLUE, RED = 0x2050ff, 0xe02020
# not drawn: the top metals of the supply grid (they cover the cells) and every text layer (the
# cells' pin names repeat in every row)
HIDE = ("TopMetal", "TopVia", "Substrate.text", "NWell.text", "Metal1.text", "Metal2.text",
        "Metal3.text", "Metal4.text", "Metal5.text")


def def_placement(def_path):
    """({instance: (cell, x0, y0) um}, {net: (use, [(instance, pin)])}, dbu) of a routed DEF."""
    text = Path(def_path).read_text()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    comps = text.split("COMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    inst = {m.group(1): (m.group(2), int(m.group(3)) / dbu, int(m.group(4)) / dbu)
            for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)\s+[^;\n]*?\+\s+(?:PLACED|FIXED)\s+"
                                 r"\(\s*(-?\d+)\s+(-?\d+)\s*\)", comps, re.M)}
    nets = {}
    body = text.split("\nNETS", 1)[1].split("END NETS", 1)[0]
    for stmt in body.split(";"):
        m = re.match(r"\s*-\s+(\S+)(.*)", stmt, re.S)
        if not m:
            continue
        use = re.search(r"\+ USE (\w+)", m.group(2))
        conns = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", m.group(2).split("+", 1)[0])
        nets[m.group(1)] = (use.group(1) if use else "SIGNAL", conns)
    return inst, nets, dbu


def picture(gds, def_path, out, title=None, width=1400):
    inst, nets, _ = def_placement(def_path)
    r = tdc.roles()
    delay = {c for c, _, _ in r["delay"]}
    widths = {}
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(tdc.TOP)
    lc, ll = ly.layer(*CLOCK_LAYER), ly.layer(*LINE_LAYER)

    def box(name):
        cell, x, y = inst[name]
        w = widths.setdefault(cell, ly.cell(cell).dbbox().width() if ly.cell(cell) else T.W)
        return db.DBox(x, y, x + w, y + T.H)
    clock_insts = set()
    notes = []
    for net, (use, conns) in nets.items():
        if use != "CLOCK":
            continue
        members = [i for i, _ in conns if i != "PIN" and i in inst]
        clock_insts.update(members)
        drivers = [i for i, p in conns if i in inst and inst[i][0] in r["clock"] and p != "A"]
        for dr in drivers:
            a = box(dr).center()
            for i in members:
                if i != dr:
                    b = box(i).center()
                    notes.append(Note(a.x, a.y, b.x, b.y, "", kind="line"))
    for i in clock_insts:
        top.shapes(lc).insert(box(i))
    line = sorted((i for i, v in inst.items() if v[0] in delay), key=lambda i: int(re.sub(r"\D", "", i) or 0))
    for k, i in enumerate(line):
        top.shapes(ll).insert(box(i))
        if k:
            a, b = box(line[k - 1]).center(), box(i).center()
            notes.append(Note(a.x, a.y, b.x, b.y, "", kind="line"))
    marked = Path(out).with_suffix(".marked.gds")
    ly.write(str(marked))
    bb = top.dbbox()
    notes.append(Note(bb.left + 2, bb.bottom + 2, bb.left + 12, bb.bottom + 2, "10 um", kind="ruler"))
    notes.append(Note(bb.left + 2, bb.top - 2, bb.left + 2, bb.top - 2,
                      title or f"{tdc.TOP}: {len(line)}-tap time-to-digital converter, routed; blue: clock "
                               f"tree ({len([i for i in clock_insts if inst[i][0] in r['clock']])} buffers "
                               f"and the registers), red: the delay line", kind="line"))
    return png(marked, out, top=tdc.TOP, width=width, height=width, hide=HIDE,
               notes=notes, text_size=1.5, highlight=[(*CLOCK_LAYER, BLUE), (*LINE_LAYER, RED)])
