"""PNG pictures of layouts, drawn by KLayout with the kit's layer colours (sg13g2.lyp)."""
import sys
from pathlib import Path

from .kit import kit_path


def png(gds, out, top=None, width=900, height=900, box=None, hide=()):
    import klayout.lay as lay
    import klayout.db as db
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "3")
    view.set_config("default-text-size", "0.2")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit_path("libs.tech/klayout/tech/sg13g2.lyp")))
    ly = view.active_cellview().layout()
    if top:
        view.active_cellview().cell = ly.cell(top)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        name = lp.source
        if any(name.startswith(h) for h in hide):
            lp.visible = False
        it.next()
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
