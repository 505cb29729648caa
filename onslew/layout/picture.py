"""PNG pictures of layouts, drawn by KLayout with the kit's layer colours (sg13g2.lyp).

Annotations (rulers, lines, notes) are KLayout view annotations: they exist only in the
picture, never in a GDS.
"""
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from onslew.pdk.kit import kit_path


@dataclass
class Note:
    """A ruler from (x1, y1) to (x2, y2) in um with a text. kind: 'ruler' (ticks and arrows at
    both ends), 'arrows' (arrows at both ends), 'line' (plain line, text at its end), or
    'circle' (an ellipse in the box of the two points, text beside it: a marker circled)."""
    x1: float
    y1: float
    x2: float
    y2: float
    text: str
    kind: str = "arrows"
    align: str = "center"   # text placement: 'center' (middle of the ruler), 'left', 'right'


def _annotation(n):
    a = lay.Annotation()
    a.p1 = db.DPoint(n.x1, n.y1)
    a.p2 = db.DPoint(n.x2, n.y2)
    a.fmt = n.text
    a.fmt_x = ""
    a.fmt_y = ""
    a.outline = lay.Annotation.OutlineEllipse if n.kind == "circle" else lay.Annotation.OutlineDiag
    a.style = {"ruler": lay.Annotation.StyleRuler, "arrows": lay.Annotation.StyleArrowBoth,
               "line": lay.Annotation.StyleLine, "circle": lay.Annotation.StyleLine}[n.kind]
    A = lay.Annotation
    if n.kind == "circle":
        a.main_position = A.PositionP2
        a.main_xalign = A.AlignLeft
    elif n.kind == "line":
        a.main_position = A.PositionP2
        a.main_xalign = A.AlignLeft
    else:
        a.main_position = A.PositionCenter
        a.main_xalign = {"center": A.AlignCenter, "left": A.AlignRight, "right": A.AlignLeft}[n.align]
        a.main_yalign = A.AlignBottom if n.align == "center" else A.AlignCenter
    return a


def png(gds, out, top=None, width=900, height=900, box=None, hide=(), notes=(),
        text_size=0.2, highlight=()):
    """Draw top (or the layout's top cell) of gds into the PNG out. box: (x0, y0, x1, y1) um to
    show; hide: prefixes of layer names (e.g. "TopMetal", "Metal1.text") or sources ("8/25") to hide; notes: Note annotations;
    highlight: [(layer, datatype, colour 0xRRGGBB)] drawn on top, filled (layers of the gds
    that the kit's layer table does not show, e.g. boxes added for the picture)."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "3")
    view.set_config("default-text-size", str(text_size))
    view.set_config("ruler-color", "#000000")
    view.set_config("ruler-halo", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit_path("libs.tech/klayout/tech/sg13g2.lyp")))
    ly = view.active_cellview().layout()
    if top:
        view.active_cellview().cell = ly.cell(top)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if any(lp.name.startswith(h) or lp.source.startswith(h) for h in hide):
            lp.visible = False
        it.next()
    for layer, datatype, colour in highlight:
        lp = lay.LayerPropertiesNode()
        lp.source = f"{layer}/{datatype}@1"
        lp.fill_color = colour
        lp.frame_color = colour
        lp.dither_pattern = 2            # hatched: the layout stays visible under it
        lp.width = 2
        view.insert_layer(view.end_layers(), lp)
    for n in notes:
        view.insert_annotation(_annotation(n))
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(str(out), width, height)
    return Path(out)


if __name__ == "__main__":
    gds, out = sys.argv[1], sys.argv[2]
    png(gds, out, top=sys.argv[3] if len(sys.argv) > 3 else None)
    print(f"picture: {out}")
