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
