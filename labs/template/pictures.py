"""The pictures of lab 3's handout (labs/template/pictures/), made from the project's own sources:

  template.png    the row template of tech/TEMPLATE.md (every figure from onslew.pdk.template.T),
                  eight sites wide: the outline, the VDD and VSS rails, the 12 Metal1 tracks, the
                  Metal2 tracks on the site centres, the NWell and the pSD band, the NMOS and PMOS
                  bands, with a legend (matplotlib)
  reference.png   the reference submission: the top cell onslew_template placing the eight
                  library cells (KLayout, the kit's colours)

    python3 labs/template/pictures.py          (make lab-pictures LAB=template)
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE / "pictures"
sys.path.insert(0, str(HERE.parents[1]))            # run alone: the repository

from onslew import BUILD  # noqa: E402
from onslew.layout.picture import png  # noqa: E402
from onslew.pdk.template import T  # noqa: E402
from onslew.pipeline.lab import read_lab, write_lab_gds  # noqa: E402

LAB = HERE.name
SITES = 8


def template(out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.patches as mp
    import matplotlib.pyplot as plt
    w = SITES * T.W
    fig, ax = plt.subplots(figsize=(10, 8), dpi=100)
    ax.add_patch(mp.Rectangle((-T.nw_ext, T.y_nw), w + 2 * T.nw_ext, T.nw_top - T.y_nw, fc="#c8e6c9",
                              ec="#2e7d32", lw=1.5, label=f"NWell (from y_nw {T.y_nw:g} um)"))
    ax.add_patch(mp.Rectangle((-T.psd_ext, T.y_nw), w + 2 * T.psd_ext, T.psd_top - T.y_nw, fc="none",
                              ec="#e65100", lw=1.5, ls="--", hatch="//", label=f"pSD band (to {T.psd_top:g} um)"))
    ax.add_patch(mp.Rectangle((0, T.n_lo), w, T.n_hi - T.n_lo, fc="#bbdefb", ec="none", alpha=0.6,
                              label=f"NMOS band {T.n_lo:g}-{T.n_hi:g} um"))
    ax.add_patch(mp.Rectangle((0, T.p_lo), w, T.p_hi - T.p_lo, fc="#f8bbd0", ec="none", alpha=0.6,
                              label=f"PMOS band {T.p_lo:g}-{T.p_hi:g} um"))
    for k in range(T.tracks):
        y = T.track_y(k)
        ax.plot([0, w], [y, y], color="#1565c0", lw=0.8, label="Metal1 tracks (12)" if k == 0 else None)
    for k in range(SITES):
        x = T.x_site(k)
        ax.plot([x, x], [-0.3, T.H + 0.3], color="#6a1b9a", lw=0.8, ls=":",
                label="Metal2 tracks and pin bars: site centres" if k == 0 else None)
    for y, name in ((0.0, "VSS"), (T.H, "VDD")):
        ax.add_patch(mp.Rectangle((0, y - T.rail_w / 2), w, T.rail_w, fc="#90caf9", ec="#0d47a1", lw=1.5,
                                  label="Metal1 rails" if name == "VSS" else None))
        ax.text(w / 2, y, f"{name} rail, {T.rail_w:g} um, centred on the edge", ha="center", va="center",
                fontsize=11, fontweight="bold", color="#0d47a1", zorder=5,
                bbox={"boxstyle": "round,pad=0.2", "fc": "white", "ec": "#0d47a1"})
    ax.add_patch(mp.Rectangle((0, 0), w, T.H, fc="none", ec="black", lw=2,
                              label=f"outline: {T.H:g} um tall, {T.W:g} um sites"))
    for k in range(SITES + 1):
        ax.text(k * T.W, -0.55, f"{k * T.W:g}", ha="center", fontsize=8)
    ax.set_xlim(-0.6, w + 0.6)
    ax.set_ylim(-0.8, T.nw_top + 0.3)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"The row template, site {T.site}: {T.W:g} x {T.H:g} um, {T.tracks} Metal1 tracks")
    ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=9)
    fig.tight_layout()
    fig.savefig(out, metadata={"Software": None})
    plt.close(fig)
    return Path(out)


def reference(out):
    doc = read_lab(LAB)
    p = write_lab_gds(LAB, BUILD / "labs" / LAB / "pictures")["reference"][doc["top"]]
    return png(p, out, top=doc["top"], width=1600, height=500)


def main():
    OUT.mkdir(exist_ok=True)
    for p in (template(OUT / "template.png"), reference(OUT / "reference.png")):
        print(f"picture: {p}")


if __name__ == "__main__":
    main()
