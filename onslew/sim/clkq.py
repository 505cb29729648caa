"""Clock-to-output delay of a positive-edge register: the bench that sets our SDFF beside the
kit's flip-flop (SPEC.yaml `sdff_targets`).

    clk_to_q(netlist, subckt, pin_order, corner, clock, data, output, ties=None, load_f=10e-15)
        -> {"rise": ns, "fall": ns}     (the output's rising and its falling edge)

`netlist` is any SPICE file holding `.subckt <subckt> <pin_order>`: our hand CDL made into X
lines (onslew.library.netlist.cdl_to_spice; schematic_spice here), our Magic extraction
(onslew.tools.extract.extract) or a kit cell extracted alone (onslew.tools.extract.extract_top). The DUT
is instantiated by pin name. Supplies: VDD / VPWR on an ideal source, VSS / VGND on ground;
`ties` {pin: "VDD"|"VSS"} holds the other inputs (e.g. RESET_B of sg13g2_dfrbp_1); any pin left
over is an output left open.

Conventions come from the kit's Liberty of the corner (onslew.pdk.conventions): the input
transition is the first index of its delay tables (index_1[0]), driven as onslew.char.comb drives its
inputs (linear ramp whose lower-upper threshold time is that transition, onslew.pdk.conventions.ramp_ns); the
delay is from the clock crossing input_threshold_pct_rise to the output crossing
output_threshold_pct_rise / _fall (50 % / 50 % in the kit). Data and clock use the same ramp.

Stimulus (fixed; times in ns): the clock rises N_EDGES times, at T0_NS + k PERIOD_NS; D is 0
before the first edge, 1 before the second, 0 before the third, each change SETUP_NS before the
edge (and half a clock period after the previous rising edge, well outside any hold window).
The first edge only sets a known state; the second and third each must toggle the output, once
each way. Which of the two is the output's rise and which its fall is read from the waveform,
so inverting (Q_N) and non-inverting (Q) outputs take the same bench.
"""
from pathlib import Path

from onslew.library.netlist import cdl_to_spice, subckt_pins
from onslew.pdk.conventions import conventions, ramp_ns
from onslew.pdk.spec import CORNERS
from onslew.sim.comb import GROUND, POWER
from onslew.sim.spice import header, ngspice, OPTIONS
from onslew.sim.waves import crossings, pwl_text, read_wrdata, tran_lines, value_at
from onslew.tools.runs import run_dir, ToolError

T0_NS = 0.5          # first rising clock edge (the DC operating point settles before it)
PERIOD_NS = 2.0      # clock period; high for half of it. A flip-flop with clk->Q of a few
                     # hundred ps at the slow corner is settled long before the next edge.
N_EDGES = 3
SETUP_NS = 0.5       # D changes this long before each rising edge (setup times here ~0.1 ns)
SETTLED = 0.05       # output within 5 % of a rail just before the next edge, or an error


def stimulus(vdd, ramp_ns):
    """PWL points (t ns, V) of the clock and the data; the clock's rising edge times."""
    edges = [T0_NS + k * PERIOD_NS for k in range(N_EDGES)]
    clk = [(0.0, 0.0)]
    for t in edges:
        clk += [(t, 0.0), (t + ramp_ns, vdd), (t + PERIOD_NS / 2, vdd),
                (t + PERIOD_NS / 2 + ramp_ns, 0.0)]
    d = [(0.0, 0.0)]
    level = 0
    for k, t in enumerate(edges[1:], 1):
        new = k % 2           # 1 before the second edge, 0 before the third
        tc = t - SETUP_NS
        d += [(tc, level * vdd), (tc + ramp_ns, new * vdd)]
        level = new
    # edge times at the input threshold are computed by the caller from the ramp
    return clk, d, edges


def rail_distance(v, vdd):
    """V from v to the nearer rail (0 or vdd): how far the output is from having settled."""
    return min(abs(v), abs(v - vdd))


class ClkQ(dict):
    """{"rise": ns, "fall": ns}, with .run_dir."""
    run_dir = None


def clk_to_q(netlist, subckt, pin_order, corner, clock, data, output, ties=None,
             load_f=10e-15, name=None, slew_ns=None):
    """Clock-to-output delays (ns) of the output's rising and falling edge at `corner`, load
    `load_f` farad on the output, input transition `slew_ns` (default: the kit's first
    delay-table index at that corner)."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner}; known: {', '.join(CORNERS)}")
    conv = conventions(corner)
    vdd = CORNERS[corner]["vdd"]
    slew = conv["index_1"][0] if slew_ns is None else slew_ns
    ramp = ramp_ns(slew, conv, "rise")
    if abs(ramp - ramp_ns(slew, conv, "fall")) > 1e-12:
        raise ValueError("rise and fall ramps differ in the kit's conventions; the bench assumes one")
    net = register_nodes(pin_order, clock, data, output, "vdd", ties, where=subckt)
    clk, d, edges = stimulus(vdd, ramp)
    stop = edges[-1] + PERIOD_NS - 0.01
    lines = [f"* clk_to_q {subckt} {corner} load={load_f:g} F slew={slew} ns",
             header(corner).rstrip(), OPTIONS,
             f".include {Path(netlist).resolve()}",
             f"Vvdd vdd 0 {vdd}",
             f"Vclk clk 0 PWL({pwl_text(clk)})",
             f"Vd d 0 PWL({pwl_text(d)})",
             f"Xdut {' '.join(net[p] for p in pin_order)} {subckt}",
             f"Cload q 0 {load_f:g}",
             ".control",
             "set wr_singlescale", "set wr_vecnames",
             *tran_lines(stop),
             "wrdata wave.txt v(clk) v(d) v(q)",
             ".endc", ".end", ""]
    rd = run_dir("clkq", name or f"{subckt}_{corner}")
    ngspice("\n".join(lines), rd, "clkq")
    t, w = read_wrdata(rd / "wave.txt", ["clk", "d", "q"])
    t = [x * 1e9 for x in t]
    vin = vdd * conv["input_threshold_pct_rise"] / 100.0
    ck = [tc for tc, e in crossings(t, w["clk"], vin) if e == "rise"]
    if len(ck) != N_EDGES:
        raise ToolError(f"{rd}: {len(ck)} rising clock crossings, want {N_EDGES}")
    res = ClkQ()
    res.run_dir = rd
    for k in (1, 2):
        nxt = edges[k] + PERIOD_NS
        before = value_at(t, w["q"], edges[k] - 0.01)
        after = value_at(t, w["q"], min(nxt, stop) - 0.01)
        if rail_distance(before, vdd) > SETTLED * vdd or rail_distance(after, vdd) > SETTLED * vdd:
            raise ToolError(f"{rd}: output not at a rail around edge {k + 1} "
                            f"({before:.3f} V before, {after:.3f} V after)")
        if (before > vdd / 2) == (after > vdd / 2):
            raise ToolError(f"{rd}: output did not toggle at clock edge {k + 1} "
                            f"(D {'rose' if k == 1 else 'fell'} before it)")
        edge = "rise" if after > before else "fall"
        vout = vdd * conv[f"output_threshold_pct_{edge}"] / 100.0
        xs = [tc for tc, e in crossings(t, w["q"], vout) if e == edge and ck[k] < tc < nxt]
        if not xs:
            raise ToolError(f"{rd}: no {edge} crossing of the output after clock edge {k + 1}")
        res[edge] = xs[0] - ck[k]
    return res


def register_nodes(pin_order, clock, data, output, vdd_node, ties=None, open_ok=True, where=""):
    """{pin: bench node} for a register bench: clock 'clk', data 'd', output 'q', power pins on
    vdd_node, ground pins on '0', `ties` {pin: 'VDD'|'VSS'} held there; any other pin is left
    open ('open_<pin>') when open_ok, else an error. Every named pin must exist."""
    ties = dict(ties or {})
    for p in (clock, data, output, *ties):
        if p not in pin_order:
            raise ValueError(f"{where} has no pin {p} (pins {list(pin_order)})")
    net = {}
    for p in pin_order:
        if p in ties:
            if ties[p] not in ("VDD", "VSS"):
                raise ValueError(f"tie {p} to VDD or VSS, not {ties[p]}")
            net[p] = vdd_node if ties[p] == "VDD" else "0"
        elif p in (clock, data, output):
            net[p] = {clock: "clk", data: "d", output: "q"}[p]
        elif p in POWER:
            net[p] = vdd_node
        elif p in GROUND:
            net[p] = "0"
        elif open_ok:
            net[p] = f"open_{p}"
        else:
            raise ValueError(f"{where}: pin {p} is not in the bench; it drives no other pin")
    return net


def schematic_spice(cdl, subckt, out_dir):
    """A SPICE copy of a hand CDL (M lines made X lines, onslew.library.netlist.cdl_to_spice) in
    out_dir; returns (path, pins of `.SUBCKT subckt`)."""
    out = Path(out_dir) / f"{subckt}.spice"
    cdl_to_spice(cdl, out)
    return out, subckt_pins(out, subckt)
