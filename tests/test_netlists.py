"""Whole-library netlists (onslew.views.netlists, written by `make`): lib/onslew.cdl,
lib/onslew.spice and lib/onslew_pwr.v are what the cells' sources give now; each check fails on a
damaged copy (a device line dropped, a model's supply port dropped, an X line made an M line
again). lib/onslew.spice runs in ngspice (an inverter of it at typ: its output the opposite rail
of its input), and lib/onslew_pwr.v compiles in Icarus with a netlist that connects the supply
pins. Cost: one ngspice run, one Icarus compile."""
import re
import subprocess

import pytest

from onslew import ROOT
from onslew.library.cells import chain_cell, view_order
from onslew.library.netlist import pininfo
from onslew.pdk.kit import tool
from onslew.pdk.spec import CORNERS
from onslew.sim.spice import header, meas, ngspice
from onslew.tools.runs import run_dir
from onslew.views import netlists as N


def stale(committed, fresh):
    """[name] of the files whose committed text differs from what the sources give now."""
    return [n for n in N.FILES if committed[n] != fresh[n]]


def _committed():
    return {n: (ROOT / "lib" / n).read_text() for n in N.FILES}


@pytest.mark.kitfree
def test_committed_netlists_are_current():
    assert stale(_committed(), N.texts()) == [], "run python3 -m onslew.views.netlists"


@pytest.mark.kitfree
def test_every_cell_in_each():
    c = _committed()
    for cell in view_order():
        assert re.search(rf"^\.SUBCKT {cell} ", c["onslew.cdl"], re.M | re.I), cell
        assert re.search(rf"^\.SUBCKT {cell} ", c["onslew.spice"], re.M | re.I), cell
        assert re.search(rf"^module {cell} \((.*, )?VDD, VSS\);", c["onslew_pwr.v"], re.M), cell
    assert not re.search(r"^M", c["onslew.spice"], re.M)


@pytest.mark.kitfree
@pytest.mark.parametrize("name, damage", [
    ("onslew.cdl", lambda t: re.sub(r"^M\S+ .*\n", "", t, count=1, flags=re.M)),
    ("onslew.spice", lambda t: re.sub(r"^X(\S+ .*sg13_lv_nmos)", r"M\1", t, count=1, flags=re.M)),
    ("onslew_pwr.v", lambda t: t.replace(", VDD, VSS);", ", VDD);", 1)),
])
def test_a_damaged_copy_is_stale(name, damage):
    c = _committed()
    bad = dict(c, **{name: damage(c[name])})
    assert bad[name] != c[name]
    assert stale(bad, N.texts()) == [name]


def test_spice_runs_in_ngspice():
    inv = chain_cell()
    pins = list(pininfo(inv))
    corner = next(iter(CORNERS))
    vdd = CORNERS[corner]["vdd"]
    net = {"VDD": "vdd", "VSS": "0"}
    ins = [p for p, k in pininfo(inv).items() if k == "I"]
    outs = [p for p, k in pininfo(inv).items() if k == "O"]
    net.update({ins[0]: "a", outs[0]: "y"})
    deck = "\n".join([f"* {inv} from lib/onslew.spice", header(corner).rstrip(),
                      f".include {ROOT / 'lib' / 'onslew.spice'}", f"VDD vdd 0 {vdd}", "VA a 0 0",
                      f"X1 {' '.join(net[p] for p in pins)} {inv}", ".control", "op",
                      "let ylo = v(y)", "print ylo", f"alter va dc={vdd}", "op", "let yhi = v(y)",
                      "print yhi", ".endc", ".end", ""])
    log = ngspice(deck, run_dir("test_netlists", "spice"), "inv")
    assert meas(log, "ylo") > 0.99 * vdd and meas(log, "yhi") < 0.01 * vdd


def test_pwr_models_compile_with_supply_pins(tmp_path):
    inv = chain_cell()
    pi = pininfo(inv)
    i, o = [p for p, k in pi.items() if k == "I"][0], [p for p, k in pi.items() if k == "O"][0]
    (tmp_path / "top.v").write_text(
        "module top (a, y);\n  input a;\n  output y;\n  wire VDD, VSS;\n"
        f"  {inv} u0 (.{i}(a), .{o}(y), .VDD(VDD), .VSS(VSS));\nendmodule\n")
    p = subprocess.run([tool("iverilog"), "-o", str(tmp_path / "sim"), str(tmp_path / "top.v"),
                        str(ROOT / "lib" / "onslew_pwr.v")], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    q = subprocess.run([tool("iverilog"), "-o", str(tmp_path / "sim2"), str(tmp_path / "top.v"),
                        str(ROOT / "lib" / "onslew.v")], capture_output=True, text=True)
    assert q.returncode != 0, "the plain models take the supply pins too: no need for onslew_pwr.v"


# -- port order: the order a user instantiates a cell by position -----------------------------------

def _orders(cdl, pwr, lef):
    """{cell: (lib/onslew.cdl .SUBCKT ports, lib/onslew_pwr.v module ports, lib/onslew.lef PINs)},
    each read from its own text."""
    sub = {m.group(1): m.group(2).split() for m in re.finditer(r"^\.SUBCKT (\S+) (.*)$", cdl, re.M | re.I)}
    mod = {m.group(1): [p.strip() for p in m.group(2).split(",")]
           for m in re.finditer(r"^module (\w+) \(([^)]*)\);", pwr, re.M)}
    pins = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", lef, re.M | re.S):
        pins[m.group(1)] = re.findall(r"^  PIN (\S+)$", m.group(2), re.M)
    return {c: (sub.get(c), mod.get(c), pins.get(c)) for c in view_order()}


def _lef():
    return (ROOT / "lib" / "onslew.lef").read_text()


def order_problems(orders):
    return [f"{c}: CDL {a}, Verilog {b}, LEF {p}" for c, (a, b, p) in orders.items()
            if not a or a != b or a != p]


@pytest.mark.kitfree
def test_port_orders_equal_in_cdl_verilog_and_lef():
    """Each cell's .SUBCKT line in lib/onslew.cdl lists its ports in the order of its module in
    lib/onslew_pwr.v and of its PINs in lib/onslew.lef (a user of any of them instantiates it by
    position); a copy of lib/onslew.cdl with two ports of one cell swapped fails the same check
    on that cell alone."""
    c = _committed()
    assert order_problems(_orders(c["onslew.cdl"], c["onslew_pwr.v"], _lef())) == []
    cell = chain_cell()
    line = re.search(rf"^\.SUBCKT {cell} (\S+) (\S+) ", c["onslew.cdl"], re.M)
    bad = c["onslew.cdl"].replace(line.group(0), f".SUBCKT {cell} {line.group(2)} {line.group(1)} ", 1)
    found = order_problems(_orders(bad, c["onslew_pwr.v"], _lef()))
    assert len(found) == 1 and found[0].startswith(f"{cell}:"), found


def _swapped_copy(tmp_path, cell):
    from onslew.library.damage import cdl_ports_swapped
    from onslew.library.netlist import cdl_path, ports
    return cdl_ports_swapped(cdl_path(cell), tmp_path / f"{cell}.cdl", cell, ports(cell)[:2])


@pytest.mark.kitfree
def test_a_cdl_with_ports_swapped_is_refused(tmp_path, monkeypatch):
    """lib/onslew.cdl is not written, and the cell gets no LEF MACRO, while a hand CDL lists its
    ports in another order than its Verilog model; the message names the cell and both orders.
    The same for a *.PININFO line in another order."""
    from onslew.library import netlist as NL
    from onslew.views import lef
    cell = chain_cell()
    hand = NL.cdl_path(cell)
    for bad in (_swapped_copy(tmp_path, cell), tmp_path / "pininfo.cdl"):
        if bad.name == "pininfo.cdl":
            text = hand.read_text()
            m = re.search(r"^\*\.PININFO (\S+) (\S+) ", text, re.M)
            bad.write_text(text.replace(m.group(0), f"*.PININFO {m.group(2)} {m.group(1)} "))
        monkeypatch.setattr(NL, "cdl_path", lambda c, bad=bad: bad if c == cell else hand.parent.parent / c / f"{c}.cdl")
        found = NL.port_order_problems(cell)
        assert len(found) == 1 and cell in found[0] and " ".join(NL.ports(cell)) in found[0], found
        with pytest.raises(ValueError, match=re.escape(cell)):
            N.cdl_text()
        with pytest.raises(ValueError, match="Verilog model and LEF order"):
            lef.macro(cell, None, 0)


@pytest.mark.kitfree
def test_lvs_rows_instantiate_by_the_verilog_order(tmp_path, monkeypatch):
    """The LVS rows of make and of the tests (onslew.library.netlist.row_cdl) and of the checker
    (onslew.pipeline.check.wrapper_cdl) instantiate the cell in its Verilog model's port order,
    whatever the order of its CDL's .SUBCKT line: a CDL with two ports swapped then connects the
    row's nets to the wrong pins, and the kit's LVS fails it (test_cells, test_lvsports)."""
    from onslew.layout.arrays import lvs_row
    from onslew.library import netlist as NL
    from onslew.pipeline import check
    cell = chain_cell()
    order = NL.ports(cell)
    bad = _swapped_copy(tmp_path, cell)
    assert NL.subckt_pins(bad, cell) != order
    text = NL.row_cdl(cell, lvs_row(cell), "top", tmp_path / "row.cdl", cell_cdl=bad).read_text()
    assert f".SUBCKT {cell} {' '.join(NL.subckt_pins(bad, cell))}" in text
    assert re.search(rf"^X\d+ {' '.join(order)} {cell}$", text, re.M), text
    assert f".SUBCKT top {' '.join(order)}" in text
    hand = NL.cdl_path(cell)
    monkeypatch.setattr(check, "cdl_path", lambda c: bad if c == cell else hand.parent.parent / c / f"{c}.cdl")
    text = check.wrapper_cdl(cell, "top", tmp_path / "wrap.cdl").read_text()
    assert f".SUBCKT {cell} {' '.join(NL.subckt_pins(bad, cell))}" in text
    assert re.search(rf"^X\d+ {' '.join(order)} {cell}$", text, re.M), text


@pytest.mark.kitfree
def test_cli_refusal_is_a_clear_error(tmp_path, monkeypatch, capsys):
    """`python3 -m onslew.views.netlists` on a hand CDL out of its port order: exit 1, one line
    naming the cell, no traceback and no file written."""
    from onslew.library import netlist as NL
    cell = chain_cell()
    hand = NL.cdl_path(cell)
    bad = _swapped_copy(tmp_path, cell)
    monkeypatch.setattr(NL, "cdl_path", lambda c: bad if c == cell else hand.parent.parent / c / f"{c}.cdl")
    out = tmp_path / "lib"
    assert N.main(["--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("netlists: error: ") and cell in err and "Traceback" not in err, err
    assert not out.exists() or not list(out.iterdir())


@pytest.mark.kitfree
def test_port_order_without_a_readable_model_is_an_error(tmp_path, monkeypatch):
    """A Verilog model with no `module <cell> (...);` line, or one with a supply port, gives no
    port order: an error naming the file, never an order taken from elsewhere."""
    from onslew.library import netlist as NL
    v = tmp_path / "x.v"
    v.write_text("// module x (A, Y); in a comment only\nmodule y (A, Y);\nendmodule\n")
    with pytest.raises(ValueError, match="has no `module x"):
        NL.model_ports(v, "x")
    v.write_text("module x (A, /* the input */ Y);\nendmodule\n")
    assert NL.model_ports(v, "x") == ["A", "Y"]
    cell = chain_cell()
    real = NL.cell_file

    def fake(c, ext, what):
        if c == cell and ext == "v":
            p = tmp_path / f"{cell}.v"
            p.write_text(f"module {cell} (A, Y, VDD);\nendmodule\n")
            return p
        return real(c, ext, what)
    monkeypatch.setattr(NL, "cell_file", fake)
    with pytest.raises(ValueError, match="supply port"):
        NL.ports(cell)
