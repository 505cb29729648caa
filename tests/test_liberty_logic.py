"""Each cell's Liberty logic against its hand-written Verilog model and its simulated behaviour.

The Liberty writer takes a cell's function and sense from its cell.yaml; nothing else held them
against the cell. Here, for every cell of every corner's committed Liberty file, with code of
its own (a reader of Liberty's boolean syntax, testbenches, decks and reductions written here;
shared are only the Liberty parser, Icarus and ngspice runners and the corner table):

  - pins: the Liberty's signal pins and their `direction` are the model's ports
    (cells/<cell>/<cell>.v, `input` / `output` declarations); a physical cell has none;
  - combinational and tie cells: the model run in Icarus on every input vector gives a truth
    table. Each output's `function`, evaluated here, equals it on every vector; each timing arc
    (related_pin -> output) has the `timing_sense` of the table's unateness in that pin
    (positive_unate: the output never falls where the pin rises, others held; negative_unate:
    never rises; non_unate: both), and an arc exists exactly for each input the output depends
    on;
  - sequential cells: the model run in Icarus on a walk that flips every input from every
    state (twice round) is held against the register the Liberty describes, run here: the `ff`
    group's state takes `next_state` where `clocked_on` goes 0 -> 1, the other variable is its
    complement, each output is its `function` of them; sampled after every step once the state
    is known. The model's own active edge (the input and direction whose change moved the
    output) decides the clock: `clock : true` on exactly that pin, the output arcs from it
    `rising_edge` (or `falling_edge`) and `non_unate` when the output both rose and fell at
    it, setup / hold `_rising` (or `_falling`) from it;
  - simulated behaviour: each combinational cell's Magic R+C extraction at the typical corner,
    every input vector at its rail in one DC operating point of its own (one instance a vector):
    the output levels (below 10 % or above 90 % of VDD) make the same truth table as the model.
    (The extraction against the model on transients at every corner, and the registers'
    extraction against their model: tests/test_cells.py and tests/test_seqsim.py; the tie cells'
    constants against an operating point: tests/test_liberty_independent.py.)

Each check is a function problems(...) -> [messages]. Planted copies of the typ Liberty, each one
edit (tests/libedit.py) of every cell of the kind, must fail, naming the cell and pin: a function
complemented, a sense flipped, an input's direction turned to output, a tie's constant flipped,
next_state complemented, clocked_on complemented, the clock arc's timing_type on the other edge,
setup / hold on the other edge, `clock : true` moved off the clock. A garbled function, a model
that gives x, and a model that does not compile are errors, not passes.

Cost: one Icarus run per cell (about 0.1 s), one ngspice operating point per combinational cell
(the extraction is the session's `spice` fixture), no transient.
"""
import itertools
import re

import pytest

from onslew import ROOT
from onslew.pdk import liberty as L
from onslew.pdk.spec import CORNERS
from onslew.library.cells import desc, names, of_kind
from onslew.library.loader import folder
from onslew.library.netlist import pins as cdl_pins
from onslew.sim.spice import header, meas, ngspice
from onslew.tools.icarus import icarus
from onslew.tools.runs import run_dir, ToolError
from onslew.views.libwriter import lib_path

import libedit

CORNER_NAMES = list(CORNERS)
TYP = CORNER_NAMES[0]
COMB, SEQ, TIE, PHYS = of_kind("combinational"), of_kind("sequential"), of_kind("tie"), of_kind("physical")
LEVEL_LO, LEVEL_HI = 0.1, 0.9      # fractions of VDD: a DC output level below / above is 0 / 1


# ---------------------------------------------------------------- Liberty's boolean syntax
class FunctionError(ValueError):
    pass


_TOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\].]*)|([01])|([!'&*|+^()]))")


def parse_function(s):
    """A Liberty function string as a callable of {name: 0|1} -> 0|1, and the names it reads.
    Precedence (Liberty): inversion (! prefix, ' postfix), then ^, then AND (&, *, or two
    operands side by side), then OR (|, +)."""
    toks, pos = [], 0
    s = s.strip()
    while pos < len(s):
        m = _TOK.match(s, pos)
        if not m or m.end() == pos:
            raise FunctionError(f"function {s!r}: cannot read at {s[pos:]!r}")
        toks.append(("name", m.group(1)) if m.group(1) else ("const", int(m.group(2))) if m.group(2)
                    else ("op", m.group(3)))
        pos = m.end()
        while pos < len(s) and s[pos].isspace():
            pos += 1
    if not toks:
        raise FunctionError("an empty function")
    i = 0
    used = set()

    def peek():
        return toks[i] if i < len(toks) else (None, None)

    def primary():
        nonlocal i
        kind, v = peek()
        if kind == "name":
            i += 1
            used.add(v)
            f = lambda env, v=v: env[v]                      # noqa: E731
        elif kind == "const":
            i += 1
            f = lambda env, v=v: v                           # noqa: E731
        elif (kind, v) == ("op", "("):
            i += 1
            f = disj()
            if peek() != ("op", ")"):
                raise FunctionError(f"function {s!r}: ')' missing")
            i += 1
        else:
            raise FunctionError(f"function {s!r}: operand expected, got {v!r}")
        while peek() == ("op", "'"):
            i += 1
            f = lambda env, g=f: 1 - g(env)                  # noqa: E731
        return f

    def unary():
        nonlocal i
        if peek() == ("op", "!"):
            i += 1
            g = unary()
            return lambda env: 1 - g(env)
        return primary()

    def xor():
        nonlocal i
        f = unary()
        while peek() == ("op", "^"):
            i += 1
            g = unary()
            f = lambda env, a=f, b=g: a(env) ^ b(env)        # noqa: E731
        return f

    def conj():
        nonlocal i
        f = xor()
        while True:
            kind, v = peek()
            if (kind, v) in (("op", "&"), ("op", "*")):
                i += 1
            elif not (kind in ("name", "const") or (kind, v) in (("op", "("), ("op", "!"))):
                return f
            g = xor()
            f = lambda env, a=f, b=g: a(env) & b(env)        # noqa: E731

    def disj():
        nonlocal i
        f = conj()
        while peek() in (("op", "|"), ("op", "+")):
            i += 1
            g = conj()
            f = lambda env, a=f, b=g: a(env) | b(env)        # noqa: E731
        return f

    f = disj()
    if i != len(toks):
        raise FunctionError(f"function {s!r}: cannot read from {toks[i][1]!r}")
    return f, used


# ---------------------------------------------------------------- the hand-written model
def model_file(cell):
    return folder(cell) / f"{cell}.v"


def model_ports(cell):
    """{port: 'input'|'output'|'inout'} of the model's declarations."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", model_file(cell).read_text(), flags=re.S)
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\b", text)
    if not m:
        raise ToolError(f"{model_file(cell)}: no module {cell}")
    body = text[m.end():text.index("endmodule", m.end())]
    out = {}
    for d, rest in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for p in rest.split(","):
            p = re.sub(r"\b(wire|reg)\b|\[[^\]]*\]", "", p).strip()
            if p:
                out[p] = d
    return out


def model_run(cell, vectors, d):
    """(inputs, outputs, [(vector, {output: '0'|'1'|'x'|'z'})]): the model in Icarus, each
    vector (tuple of 0|1, the model's inputs in order) applied in turn and the outputs read 1 ns
    later. vectors(n) gives the vectors for n inputs."""
    ports = model_ports(cell)
    ins = [p for p, k in ports.items() if k == "input"]
    outs = [p for p, k in ports.items() if k == "output"]
    seq = vectors(len(ins))
    tb = ["`timescale 1ns/1ps", "module onslew_liblogic_tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    tb.append(f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});")
    tb.append("  initial begin")
    for k, v in enumerate(seq):
        tb += [f"    {p} = 1'b{b};" for p, b in zip(ins, v)]
        tb.append(f"    #1; $display(\"S {k}{' %b' * len(outs)}\"{''.join(', ' + o for o in outs)});")
    tb += ["    $finish;", "  end", "endmodule", ""]
    rc, text = icarus(d, tb, model_file(cell))
    got = {int(m.group(1)): m.group(2).split() for m in re.finditer(r"^S (\d+) ?(.*)$", text, re.M)}
    if rc != 0 or len(got) != len(seq):
        raise ToolError(f"{cell}: vvp gave {len(got)} of {len(seq)} steps (exit {rc}); see {d}")
    return ins, outs, [(v, dict(zip(outs, got[k]))) for k, v in enumerate(seq)]


def model_table(cell, d):
    """(inputs, outputs, {input vector: {output: level}}): the model on every input vector."""
    ins, outs, run = model_run(cell, lambda n: list(itertools.product((0, 1), repeat=n)), d)
    return ins, outs, dict(run)


def unateness(ins, table, out, pin):
    """'positive_unate', 'negative_unate', 'non_unate' of out in pin over the truth table, or
    None where out does not depend on pin."""
    k = ins.index(pin)
    up = down = False
    for v, o in table.items():
        if v[k]:
            continue
        w = v[:k] + (1,) + v[k + 1:]
        a, b = o[out], table[w][out]
        if (a, b) == ("0", "1"):
            up = True
        elif (a, b) == ("1", "0"):
            down = True
    return {(True, False): "positive_unate", (False, True): "negative_unate",
            (True, True): "non_unate"}.get((up, down))


# ---------------------------------------------------------------- checks
def pins_of(lib, cell):
    """{pin: direction} of the Liberty's signal pins."""
    return {p.args[0]: (p.attr("direction") or "").strip() for p in lib.one("cell", cell).sub("pin")}


def pin_problems(lib, cell, ports):
    got, want = pins_of(lib, cell), dict(ports)
    return [f"{cell}/{p}: direction {got.get(p)!r} in the Liberty, {want.get(p)!r} in the model"
            for p in sorted(set(got) | set(want)) if got.get(p) != want.get(p)]


def logic_problems(lib, cell, ins, outs, table):
    """A combinational or tie cell's functions, arcs and senses against the model's table."""
    bad = []
    c = lib.one("cell", cell)
    for o in outs:
        p = c.sub("pin", o)
        if len(p) != 1:
            bad.append(f"{cell}/{o}: {len(p)} pin groups")
            continue
        p = p[0]
        fs = p.attr("function")
        if fs is None:
            bad.append(f"{cell}/{o}: no function")
            continue
        f, used = parse_function(fs)
        if used - set(ins):
            bad.append(f"{cell}/{o}: function {fs!r} reads {sorted(used - set(ins))}, not inputs")
            continue
        for v, got in table.items():
            want = str(f(dict(zip(ins, v))))
            if got[o] != want:
                bad.append(f"{cell}/{o}: function {fs!r} gives {want} at "
                           f"{dict(zip(ins, v))}, the model {got[o]}")
        arcs = {}
        for t in p.sub("timing"):
            rp = (t.attr("related_pin") or "").strip()
            arcs.setdefault(rp, []).append((t.attr("timing_sense") or "").strip())
        for pin in ins:
            u = unateness(ins, table, o, pin)
            senses = arcs.pop(pin, [])
            if u is None and senses:
                bad.append(f"{cell}/{o}: an arc from {pin}, on which the model's {o} does not depend")
            elif u is not None and senses != [u]:
                bad.append(f"{cell}/{o}: timing from {pin}: timing_sense {senses or 'missing'}, "
                           f"the model's {o} is {u} in {pin}")
        for rp in arcs:
            bad.append(f"{cell}/{o}: an arc from {rp!r}, not an input of the model")
    return bad


def walk(n):
    """Input vectors (tuples of n bits): from all zeros, every bit flipped from every state and
    back, twice round (every single-input change from every state, the state known the second
    time)."""
    seq = [(0,) * n]
    for _ in range(2):
        for s in itertools.product((0, 1), repeat=n):
            for b in range(n):
                seq.append(s)
                seq.append(s[:b] + (1 - s[b],) + s[b + 1:])
    return seq


def model_trace(cell, d):
    """(inputs, outputs, [(vector, {output: level})]) of the model on walk()."""
    return model_run(cell, walk, d)


def active_edges(ins, outs, trace):
    """{(input, 'rising'|'falling'): {'rise', 'fall'}}: which input change moved which output
    which way in the model (from a known level)."""
    out = {}
    for (v0, o0), (v1, o1) in zip(trace, trace[1:]):
        flipped = [i for i in range(len(ins)) if v0[i] != v1[i]]
        for o in outs:
            if o0[o] in "01" and o1[o] in "01" and o0[o] != o1[o]:
                k = flipped[0]
                out.setdefault((ins[k], "rising" if v1[k] else "falling"), set()).add(
                    "rise" if o1[o] == "1" else "fall")
    return out


def register_problems(lib, cell, ins, outs, trace):
    """A sequential cell's ff group, functions, clock pin and arcs against the model's trace."""
    c = lib.one("cell", cell)
    ffs = c.sub("ff")
    if len(ffs) != 1 or len(ffs[0].args) != 2:
        return [f"{cell}: {len(ffs)} ff groups (one ff (IQ, IQN) expected)"]
    ff = ffs[0]
    iq, iqn = ff.args
    clk_f, clk_used = parse_function(ff.attr("clocked_on") or "")
    nxt_f, nxt_used = parse_function(ff.attr("next_state") or "")
    bad = [f"{cell}: ff reads {sorted(u - set(ins))}, not inputs of the model"
           for u in (clk_used | nxt_used,) if u - set(ins)]
    funcs = {}
    for o in outs:
        p = c.sub("pin", o)
        fs = p[0].attr("function") if len(p) == 1 else None
        if fs is None:
            bad.append(f"{cell}/{o}: no function")
            continue
        funcs[o] = parse_function(fs)
        if funcs[o][1] - set(ins) - {iq, iqn}:
            bad.append(f"{cell}/{o}: function {fs!r} reads {sorted(funcs[o][1] - set(ins) - {iq, iqn})}")
    if bad:
        return bad
    state, last_clk = None, None
    for k, (v, got) in enumerate(trace):
        env = dict(zip(ins, v))
        clk = clk_f(env)
        if last_clk == 0 and clk == 1:
            state = nxt_f(env)
        last_clk = clk
        if state is None:
            continue
        env.update({iq: state, iqn: 1 - state})
        for o, (f, _) in funcs.items():
            want = str(f(env))
            if got[o] != want:
                bad.append(f"{cell}/{o}: step {k} {dict(zip(ins, v))}: the Liberty's register gives "
                           f"{want}, the model {got[o]}")
                break
        if len(bad) > 3:
            break
    if state is None:
        bad.append(f"{cell}: clocked_on {ff.attr('clocked_on')!r} never goes 0 -> 1 on the walk")
    edges = active_edges(ins, outs, trace)
    if len(edges) != 1:
        return bad + [f"{cell}: the model's outputs move on {sorted(edges)}, not on one clock edge"]
    (clock, edge), dirs = next(iter(edges.items()))
    for p in c.sub("pin"):
        name, is_clock = p.args[0], (p.attr("clock") or "").strip() == "true"
        if is_clock != (name == clock):
            bad.append(f"{cell}/{name}: clock : {p.attr('clock')!r}, the model's clock is {clock}")
        for t in p.sub("timing"):
            tt = (t.attr("timing_type") or "combinational").strip()
            rp = (t.attr("related_pin") or "").strip()
            if tt.endswith("_edge") or tt.startswith(("setup_", "hold_")):
                want = f"{edge}_edge" if tt.endswith("_edge") else f"{tt.split('_')[0]}_{edge}"
                if tt != want or rp != clock:
                    bad.append(f"{cell}/{name}: timing_type {tt} from {rp}, the model's register "
                               f"takes on the {edge} edge of {clock} ({want} from {clock})")
            if tt.endswith("_edge"):
                sense = (t.attr("timing_sense") or "").strip()
                want = "non_unate" if dirs == {"rise", "fall"} else \
                    ("positive_unate" if (dirs == {"rise"}) == (edge == "rising") else "negative_unate")
                if sense != want:
                    bad.append(f"{cell}/{name}: timing_sense {sense or 'missing'} from {rp}, the "
                               f"model's output {'both rises and falls' if len(dirs) == 2 else next(iter(dirs)) + 's'} "
                               f"at the {edge} edge ({want})")
    return bad


# ---------------------------------------------------------------- the model, once per worker
@pytest.fixture(scope="module")
def models():
    class Models(dict):
        def __missing__(self, cell):
            d = run_dir("test_liberty_logic", cell)
            self[cell] = model_trace(cell, d) if cell in SEQ else model_table(cell, d)
            return self[cell]
    return Models()


def library(corner):
    return L.read(lib_path(corner))


def problems(lib, cell, models):
    if cell in PHYS:
        return pin_problems(lib, cell, model_ports(cell))
    ports = model_ports(cell)
    bad = pin_problems(lib, cell, ports)
    if cell in SEQ:
        return bad + register_problems(lib, cell, *models[cell])
    return bad + logic_problems(lib, cell, *models[cell])


@pytest.mark.parametrize("corner", CORNER_NAMES)
@pytest.mark.parametrize("cell", names())
def test_liberty_logic_is_the_model(models, cell, corner):
    lib = library(corner)
    assert cell in [c.args[0] for c in lib.sub("cell")], f"{cell} is not in {lib_path(corner)}"
    assert problems(lib, cell, models) == []


# ---------------------------------------------------------------- planted copies
def _flip_sense(s):
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
            "non_unate": "positive_unate"}[s]


def plants(lib, cell):
    """[(kind, edit for tests/libedit.py, what the message must name)] for one cell: each kind
    of planted fault this cell's Liberty entries allow."""
    c = lib.one("cell", cell)
    other_edge = {"rising": "falling", "falling": "rising"}
    out = []
    for p in c.sub("pin"):
        name, fs = p.args[0], p.attr("function")
        where = {"cell": cell, "pin": name}
        if (p.attr("direction") or "").strip() == "input":
            out.append(("direction", {**where, "attribute": "direction", "from": "input",
                                      "to": "output"}, f"{cell}/{name}"))
        if fs is not None and not c.sub("ff"):
            out.append(("function", {**where, "attribute": "function", "from": fs,
                                     "to": f"!({fs})"}, f"{cell}/{name}"))
        if fs is not None and c.sub("ff"):
            iq, iqn = c.one("ff").args
            swap = {iq: iqn, iqn: iq}
            out.append(("function", {**where, "attribute": "function", "from": fs,
                                     "to": re.sub(r"\w+", lambda m: swap.get(m.group(), m.group()), fs)},
                        f"{cell}/{name}"))
        for t in p.sub("timing"):
            sel = {**where, "timing_related_pin": (t.attr("related_pin") or "").strip(),
                   "timing_type": (t.attr("timing_type") or "").strip()}
            tt, s = sel["timing_type"], (t.attr("timing_sense") or "").strip()
            if s:
                out.append(("sense" if tt == "combinational" else "edge sense",
                            {**sel, "attribute": "timing_sense", "from": s, "to": _flip_sense(s)},
                            f"{cell}/{name}"))
            if tt.endswith("_edge"):
                edge = tt[:-len("_edge")]
                out.append(("edge", {**sel, "attribute": "timing_type", "from": tt,
                                     "to": f"{other_edge[edge]}_edge"}, f"{cell}/{name}"))
            if tt.startswith(("setup_", "hold_")):
                kind, edge = tt.split("_")
                out.append((kind, {**sel, "attribute": "timing_type", "from": tt,
                                   "to": f"{kind}_{other_edge[edge]}"}, f"{cell}/{name}"))
        if (p.attr("clock") or "").strip() == "true":
            out.append(("clock", {**where, "attribute": "clock", "from": "true", "to": "false"},
                        f"{cell}/{name}"))
    for ff in c.sub("ff"):
        for a in ("next_state", "clocked_on"):
            v = ff.attr(a)
            out.append((a, {"cell": cell, "attribute": a, "from": v, "to": f"!({v})"}, f"{cell}"))
    return out


NEED = {"combinational": {"direction", "function", "sense"},
        "tie": {"function"},
        "sequential": {"direction", "function", "edge", "edge sense", "setup", "hold",
                       "next_state", "clocked_on", "clock"}}


@pytest.mark.parametrize("cell", [c for c in names() if c not in PHYS])
def test_planted_liberty_logic_fails(models, cell):
    """Every planted copy of the typ Liberty fails for this cell, naming the cell and pin; the
    unedited text passes; every kind of NEED is planted."""
    text = lib_path(TYP).read_text()
    lib = L.parse(text)
    assert problems(lib, cell, models) == []
    cases = plants(lib, cell)
    need = NEED[desc(cell)["kind"]]
    assert need <= {k for k, _, _ in cases}, f"{cell}: nothing to plant for {sorted(need - {k for k, _, _ in cases})}"
    for kind, edit, name in cases:
        bad = problems(L.parse(libedit.apply(text, edit)), cell, models)
        assert any(name in b for b in bad), f"{cell}: the planted {kind} ({edit}) gives {bad}"


@pytest.mark.kitfree
def test_function_reader():
    cases = {"!A": {0: 1, 1: 0}, "A'": {0: 1, 1: 0}, "A": {0: 0, 1: 1}, "1": {0: 1, 1: 1},
             "0": {0: 0, 1: 0}, "(A)": {0: 0, 1: 1}, "!(!A)": {0: 0, 1: 1}}
    for s, tab in cases.items():
        f, _ = parse_function(s)
        assert {a: f({"A": a}) for a in (0, 1)} == tab, s
    two = {"A&B": [0, 0, 0, 1], "A B": [0, 0, 0, 1], "A*B": [0, 0, 0, 1], "A|B": [0, 1, 1, 1],
           "A+B": [0, 1, 1, 1], "A^B": [0, 1, 1, 0], "!A&B": [0, 1, 0, 0], "!(A&B)": [1, 1, 1, 0],
           "A|B&!A": [0, 1, 1, 1], "A^B&B": [0, 1, 0, 0], "(A+B)'": [1, 0, 0, 0]}
    for s, tab in two.items():
        f, used = parse_function(s)
        assert [f({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == tab, s
        assert used == {"A", "B"}, s
    for s in ("", "A &", "(A", "A)", "A $ B", "!"):
        with pytest.raises(FunctionError):
            parse_function(s)


@pytest.mark.kitfree
def test_unateness_and_walk():
    ins = ["A", "B"]
    nand = {(a, b): {"Y": str(1 - (a & b))} for a in (0, 1) for b in (0, 1)}
    xor = {(a, b): {"Y": str(a ^ b)} for a in (0, 1) for b in (0, 1)}
    buf = {(a, b): {"Y": str(a)} for a in (0, 1) for b in (0, 1)}
    assert unateness(ins, nand, "Y", "A") == "negative_unate"
    assert unateness(ins, xor, "Y", "B") == "non_unate"
    assert unateness(ins, buf, "Y", "A") == "positive_unate"
    assert unateness(ins, buf, "Y", "B") is None
    seq = walk(2)
    assert all(sum(x != y for x, y in zip(a, b)) <= 1 for a, b in zip(seq, seq[1:]))
    moves = {(a, b) for a, b in zip(seq, seq[1:]) if a != b}
    assert len(moves) == 8                      # every single-input change from every state


def test_model_that_gives_x_fails(models):
    """An output the model leaves unknown fails the function check (x is no level)."""
    cell = (COMB or TIE)[0]
    ins, outs, table = models[cell]
    lib = library(TYP)
    bad = logic_problems(lib, cell, ins, outs, {v: {o: "x" for o in outs} for v in table})
    assert bad and all("the model x" in b for b in bad if "function" in b), bad


# ---------------------------------------------------------------- the extraction, DC
def dc_table(cell, netlist, corner, ins, outs):
    """{vector: {output: '0'|'1'|'x'}}: one instance of the extracted cell per input vector,
    inputs on the rails, one operating point."""
    vdd = CORNERS[corner]["vdd"]
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    lines = [f"* DC truth table of {cell} {corner}", header(corner), f".include {netlist}",
             f"Vdd vdd 0 {vdd}"]
    for k, v in enumerate(vecs):
        nets = {"VDD": "vdd", "VSS": "0"}
        nets.update({p: ("vdd" if b else "0") for p, b in zip(ins, v)})
        nets.update({o: f"o{k}_{o}" for o in outs})
        lines.append(f"X{k} {' '.join(nets[p] for p in cdl_pins(cell))} {cell}")
    lines += [".control", "op"] + [f"print v(o{k}_{o})" for k in range(len(vecs)) for o in outs]
    lines += [".endc", ".end", ""]
    log = ngspice("\n".join(lines), run_dir("test_liberty_logic", f"dc_{cell}_{corner}"), "dc")
    out = {}
    for k, v in enumerate(vecs):
        out[v] = {}
        for o in outs:
            x = meas(log, f"v(o{k}_{o.lower()})") / vdd
            out[v][o] = "0" if x < LEVEL_LO else "1" if x > LEVEL_HI else "x"
    return out


@pytest.mark.parametrize("cell", COMB or [None])
def test_liberty_logic_is_the_extraction(models, spice, cell):
    assert cell, "no combinational cell in the library"
    ins, outs, _ = models[cell]
    table = dc_table(cell, spice[cell], TYP, ins, outs)
    assert logic_problems(library(TYP), cell, ins, outs, table) == [], table
    # the same check on the extraction's table fails a copy with the function complemented
    text = lib_path(TYP).read_text()
    fs = library(TYP).one("cell", cell).one("pin", outs[0]).attr("function")
    damaged = L.parse(libedit.apply(text, {"cell": cell, "pin": outs[0], "attribute": "function",
                                           "from": fs, "to": f"!({fs})"}))
    assert any("function" in b for b in logic_problems(damaged, cell, ins, outs, table))
