"""The pictures of lab 2's handout (labs/delay/pictures/), made from the project's own sources:

  schematic.png       the four-inverter delay cell (schemdraw): S1 small, S2 narrow and long,
                      S3 wide and long, S4 the output inverter; each cell's sizes are in its hand
                      CDL (cells/<cell>/<cell>.cdl)
  reference_<cell>.png  each reference layout between two taps (KLayout, the kit's colours)
  delay_vs_load.png   delay against load at typ of our delay cells and the kit's dlygate family,
                      from the Liberty files (onslew.reports.dlyreport.plot, as lib/delay_cells.png)

    python3 labs/delay/pictures.py          (make lab-pictures LAB=delay)
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE / "pictures"
sys.path.insert(0, str(HERE.parents[1]))            # run alone: the repository

from onslew import BUILD  # noqa: E402
from onslew.layout.arrays import between_taps  # noqa: E402
from onslew.layout.picture import png  # noqa: E402
from onslew.pipeline.lab import read_lab  # noqa: E402
from onslew.reports.dlyreport import plot  # noqa: E402

LAB = HERE.name


def schematic(out):
    import matplotlib
    matplotlib.use("Agg")
    import schemdraw
    import schemdraw.elements as elm
    import schemdraw.logic as logic
    schemdraw.config(fontsize=10)
    roles = ("S1\nsmall: a small\ninput capacitance", "S2\nnarrow, long L:\ncharges S3 slowly",
             "S3\nwide, long L:\nS2's load", "S4\nthe output\ninverter")
    with schemdraw.Drawing(show=False) as d:
        d += (a := elm.Dot(open=True).at((0, 0)).label("A", loc="left"))
        at = a.center
        for k, role in enumerate(roles):
            d += (g := logic.Not().at(at).right().label(role, loc="bottom", fontsize=8))
            net = f"n{k + 1}" if k < 3 else "X"
            d += elm.Line().at(g.out).right(0.8)
            if k < 3:
                d += elm.Label().at(g.out).label(net, loc="top")
            at = (g.out[0] + 0.8, g.out[1])
        d += elm.Dot(open=True).at(at).label("X", loc="right")
        d += elm.Label().at((0, -3.2)).label(
            "X = A, four inverters; the delay comes from S2 and S3 (long channels). W/L of every "
            "device: the cell's hand CDL.", loc="right", fontsize=9)
        d.save(str(out), dpi=90)
    return out


def reference(cell, out):
    lib, top = between_taps(cell)
    p = BUILD / "labs" / LAB / "pictures" / f"{top}.gds"
    p.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(p))
    return png(p, out, top=top, width=1200, height=600)


def main():
    OUT.mkdir(exist_ok=True)
    made = [schematic(OUT / "schematic.png")]
    made += [reference(c, OUT / f"reference_{c}.png") for c in read_lab(LAB)["cells"]]
    made.append(plot(OUT / "delay_vs_load.png"))
    for p in made:
        print(f"picture: {p}")


if __name__ == "__main__":
    main()
