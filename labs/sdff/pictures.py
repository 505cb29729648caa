"""The pictures of lab 1's handout (labs/sdff/pictures/), made from the project's own sources:

  schematic.png   the circuit of ons_sdff_1 (hand CDL: device names and sizes), drawn with
                  schemdraw: pulse generator, first stage with its keeper, second stage, latch
  reference.png   the reference layout (the library's ons_sdff_1) between two taps, KLayout
                  with the kit's colours (onslew.layout.picture)
  waveforms.png   the reference's Magic R+C extraction at typ latching a 1 and then a 0: CLK,
                  D, the inner nodes X, S, Y and the output Q_N (ngspice)

    python3 labs/sdff/pictures.py          (make lab-pictures LAB=sdff)
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE / "pictures"
CELL = "ons_sdff_1"


def sizes():
    """{device: 'W/L'} from the hand CDL."""
    from onslew.library.netlist import devices
    from onslew.library.netlist import cdl_path
    return {n: f"{d.w:g}/{d.l:g}" for n, d in devices(cdl_path(CELL), CELL).items()}


def schematic(out):
    import matplotlib
    matplotlib.use("Agg")
    import schemdraw
    import schemdraw.elements as elm
    import schemdraw.logic as logic
    z = sizes()
    schemdraw.config(fontsize=10)
    fs = 8

    def gate(el, net):                     # a short lead from the gate with its net's name
        return elm.Line().at(el.gate).right(0.6).label(net, loc="right", fontsize=fs)

    with schemdraw.Drawing(show=False) as d:
        # pulse generator (bottom left): CLK -> INV1 -> CKB -> INV2 -> CKD; S = NAND(CKD, X)
        y0 = -2.5
        d += elm.Label().at((0, y0 + 1.6)).label("pulse generator", loc="right", fontsize=11)
        d += (clk := elm.Dot(open=True).at((0, y0)).label("CLK", loc="left"))
        d += (i1 := logic.Not().at(clk.center).right()
              .label(f"INV1\nMN1 {z['MN1']}\nMP1 {z['MP1']}", loc="bottom", fontsize=fs))
        d += elm.Label().at(i1.out).label("CKB", loc="top")
        d += (i2 := logic.Not().at(i1.out).right()
              .label(f"INV2\nMN2 {z['MN2']}\nMP2 {z['MP2']}", loc="bottom", fontsize=fs))
        d += elm.Label().at(i2.out).label("CKD", loc="top")
        d += elm.Line().at(i2.out).right(0.6)
        d += (nd := logic.Nand(inputs=2).anchor("in1")
              .label(f"NAND\nMN3A {z['MN3A']} MN3B {z['MN3B']}\nMP3A {z['MP3A']} MP3B {z['MP3B']}",
                     loc="bottom", fontsize=fs))
        d += elm.Line().at(nd.in2).left(0.6).label("X", loc="left")
        d += elm.Line().at(nd.out).right(0.6).label("S", loc="right")

        # first stage: MPPRE precharges X; MNEVD - MNEVC - MNEVS discharge it; keeper INV3/INV4
        x0 = 14.0
        d += elm.Label().at((x0 - 5, 7.4)).label("first stage and keeper", loc="right", fontsize=11)
        d += elm.Vdd().up().at((x0, 6.0))
        d += (pre := elm.PFet().right().at((x0, 6.0)).anchor("source").label(f"MPPRE {z['MPPRE']}", loc="left", fontsize=fs))
        d += gate(pre, "CLK")
        d += (xn := elm.Dot().at(pre.drain))
        d += (ev1 := elm.NFet().right().at(xn.center).anchor("drain").label(f"MNEVD {z['MNEVD']}", loc="left", fontsize=fs))
        d += gate(ev1, "D")
        d += (ev2 := elm.NFet().right().at(ev1.source).anchor("drain").label(f"MNEVC {z['MNEVC']}", loc="left", fontsize=fs))
        d += gate(ev2, "CLK")
        d += (ev3 := elm.NFet().right().at(ev2.source).anchor("drain").label(f"MNEVS {z['MNEVS']}", loc="left", fontsize=fs))
        d += gate(ev3, "S")
        d += elm.Ground().at(ev3.source)
        d += elm.Line().at(xn.center).left(2.0).label("X", loc="top")
        d += (k3 := logic.Not().left().label(f"INV3 {z['MNK3']}", loc="top", fontsize=fs))
        d += elm.Label().at(k3.out).label("XB", loc="left")
        d += elm.Line().at(k3.out).down(1.4)
        d += (k4 := logic.Not().right().label(f"INV4 (keeper)\nMNK4 {z['MNK4']}\nMPK4 {z['MPK4']}",
                                              loc="bottom", fontsize=fs))
        d += elm.Wire("-|").at(k4.out).to((xn.center[0] - 0.6, xn.center[1]))

        # second stage: MPY (gate X) pulls Y up; MNYX (X) - MNYC (CLK) pull it down
        x1 = 20.5
        d += elm.Label().at((x1 - 1, 7.4)).label("second stage", loc="right", fontsize=11)
        d += elm.Vdd().up().at((x1, 6.0))
        d += (py := elm.PFet().right().at((x1, 6.0)).anchor("source").label(f"MPY {z['MPY']}", loc="left", fontsize=fs))
        d += gate(py, "X")
        d += (yn := elm.Dot().at(py.drain))
        d += (nyx := elm.NFet().right().at(yn.center).anchor("drain").label(f"MNYX {z['MNYX']}", loc="left", fontsize=fs))
        d += gate(nyx, "X")
        d += (nyc := elm.NFet().right().at(nyx.source).anchor("drain").label(f"MNYC {z['MNYC']}", loc="left", fontsize=fs))
        d += gate(nyc, "CLK")
        d += elm.Ground().at(nyc.source)

        # latch and output: INV5 drives Q_N, the weak INV6 feeds it back to Y
        x2 = 24.5
        d += elm.Label().at((x2, 8.6)).label("static output latch", loc="right", fontsize=11)
        d += elm.Line().at(yn.center).to((x2, yn.center[1])).label("Y", loc="top")
        d += (o5 := logic.Not().at((x2, yn.center[1])).right()
              .label(f"INV5\nMNO {z['MNO']}\nMPO {z['MPO']}", loc="bottom", fontsize=fs))
        d += elm.Line().at(o5.out).right(1.2)
        d += elm.Dot(open=True).label("Q_N", loc="right")
        d += elm.Line().at((o5.out[0] + 0.5, o5.out[1])).up(1.6)
        d += (o6 := logic.Not().left().label(f"INV6 (weak)\nMNFB {z['MNFB']}\nMPFB {z['MPFB']}",
                                             loc="top", fontsize=fs))
        d += elm.Wire("-|").at(o6.out).to((x2 - 0.6, yn.center[1]))
        d += elm.Label().at((0, -6.0)).label("W/L in um (ons_sdff_1.cdl). The semidynamic flip-flop of "
                                             "Klass et al. 1999 (Fig. 3): S = NAND(CKD, X) shuts the "
                                             "evaluation off only while X is high (conditional shutoff).",
                                             loc="right", fontsize=9)
        d.save(str(out), dpi=90)
    return out


def reference(out):
    from onslew import BUILD
    from onslew.layout.arrays import between_taps
    from onslew.layout.picture import png
    lib, top = between_taps(CELL)
    p = BUILD / "labs" / "sdff" / "pictures" / f"{top}.gds"
    p.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(p))
    return png(p, out, top=top, width=1400, height=700)


def waveforms(out):
    """Latch a 1, then a 0: CLK, D, X, S, Y, Q_N of the reference's extraction at typ."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from onslew.library.cells import desc
    from onslew.sim.clkq import register_nodes
    from onslew.sim.spice import OPTIONS
    from onslew.sim.waves import read_wrdata, tran_lines
    from onslew.tools.extract import between_taps_extracted
    from onslew.library.netlist import subckt_pins
    from onslew.tools.runs import run_dir
    from onslew.sim.spice import header, ngspice
    from onslew.pdk.spec import CORNERS
    corner = next(iter(CORNERS))
    vdd = CORNERS[corner]["vdd"]
    d = run_dir("labs", "sdff_waveforms")
    nl = between_taps_extracted(CELL, "labs_sdff_waveforms", out=d)[0]
    c = desc(CELL)
    node = register_nodes(subckt_pins(nl, CELL), c["clock"], c["data"], c["output"], "vdd", {},
                          where=str(nl))
    tr = 0.05
    clk = [(0, 0)]
    for t in (0.5, 2.5, 4.5):                              # three rising edges, 1 ns high
        clk += [(t, 0), (t + tr, vdd), (t + 1.0, vdd), (t + 1.0 + tr, 0)]
    dat = [(0, 0), (1.8, 0), (1.8 + tr, vdd), (3.8, vdd), (3.8 + tr, 0)]   # D = 0, 1, 0
    pwl = lambda pts: " ".join(f"{t:.4f}n {v:.4g}" for t, v in pts)  # noqa: E731
    inner = [n for n in ("X", "S", "Y") if n in c["nets"]]
    probes = " ".join(f"v(xdut.xext.{n.lower()})" for n in inner)
    deck = [f"* lab 1 handout: {CELL} latching a 1 and a 0", header(corner).rstrip(), OPTIONS,
            f".include {nl}", f"Vvdd vdd 0 {vdd}", f"Vclk clk 0 PWL({pwl(clk)})",
            f"Vd d 0 PWL({pwl(dat)})",
            f"Xdut {' '.join(node[p] for p in subckt_pins(nl, CELL))} {CELL}", "Cload q 0 10f",
            ".control", "set wr_singlescale", "set wr_vecnames", *tran_lines(6.5),
            f"wrdata wave.txt v(clk) v(d) {probes} v(q)", ".endc", ".end", ""]
    ngspice("\n".join(deck), d, "waves")
    names = ["clk", "d"] + [n.lower() for n in inner] + ["q"]
    t, w = read_wrdata(d / "wave.txt", names)
    t = [x * 1e9 for x in t]
    labels = {"clk": "CLK", "d": "D", "q": "Q_N", "x": "X", "s": "S", "y": "Y"}
    fig, axs = plt.subplots(len(names), 1, figsize=(9, 1.1 * len(names) + 0.6), sharex=True)
    for ax, n in zip(axs, names):
        ax.plot(t, w[n], lw=1.2, color="tab:red" if n == "q" else "tab:blue")
        ax.set_ylabel(labels[n], rotation=0, ha="right", va="center")
        ax.set_ylim(-0.15, vdd + 0.15)
        ax.set_yticks([0, vdd])
        ax.grid(alpha=0.3)
    axs[0].set_title(f"{CELL}, Magic R+C extraction, {corner}, 10 fF. A 0 taken at 0.5 ns; a 1 at "
                     "2.5 ns: X falls, Y rises, Q_N falls;\na 0 at 4.5 ns: X stays high, S shuts "
                     "the stack off, Y falls, Q_N rises", fontsize=9)
    axs[-1].set_xlabel("time (ns)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def main():
    OUT.mkdir(exist_ok=True)
    for fn, name in ((schematic, "schematic.png"), (reference, "reference.png"), (waveforms, "waveforms.png")):
        p = fn(OUT / name)
        print(f"lab sdff: {Path(p).relative_to(HERE.parents[1])}")


if __name__ == "__main__":
    sys.path.insert(0, str(HERE.parents[1]))
    sys.exit(main())
