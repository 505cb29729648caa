"""Functional simulation of combinational cells (onslew.sim.comb): the vectors, the levels, the
extracted cells' outputs settle at the rails, and a damaged model or a damaged netlist of every
combinational cell is caught. (Each cell passing at every corner: test_cells::test_sim.)"""
import re

import pytest

from onslew import BUILD
from onslew.library.cells import of_kind
from onslew.sim.comb import FuncSimFailure, logic_level, funcsim, pininfo, vectors
from onslew.pdk.spec import CORNERS

COMB = of_kind("combinational") or [None]      # never empty: pytest would skip (_ports fails on None)
TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"


def _damaged(cell, tmp_name, text):
    d = BUILD / "test_funcsim" / cell
    d.mkdir(parents=True, exist_ok=True)
    p = d / tmp_name
    p.write_text(text)
    return p


def _ports(cell):
    assert cell, "no combinational cell in the library"
    pins = pininfo(cell)
    return [p for p, k in pins.items() if k == "I"], [p for p, k in pins.items() if k == "O"]


@pytest.mark.kitfree
def test_vectors():
    assert vectors(1) == [(0,), (1,), (0,), (1,), (0,)]
    v2 = vectors(2)
    assert set(v2) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for i in range(2):      # every input rises and falls
        bits = [v[i] for v in v2]
        assert any(a < b for a, b in zip(bits, bits[1:])) and any(a > b for a, b in zip(bits, bits[1:]))


@pytest.mark.kitfree
def test_levels():
    assert [logic_level(v, 1.2) for v in (0.0, 0.24, 0.25, 0.6, 0.95, 0.96, 1.2)] == \
        ["0", "0", "X", "X", "X", "1", "1"]


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", COMB)
def test_outputs_settle_at_the_rails(spice, cell, corner):
    r = funcsim(cell, spice[cell], corner, name=f"test_funcsim_ok_{cell}_{corner}")
    assert r.ok, r.summary()
    ins, outs = _ports(cell)
    assert len(r.vectors) == len(vectors(len(ins)))
    vdd = CORNERS[corner]["vdd"]
    for v in r.vectors:
        for p in outs:
            assert abs(v.volts[p] - vdd * int(v.expected[p])) < 0.02 * vdd   # settled at the rail


def _wrapped_model(cell, body):
    """A model of `cell` whose outputs are `body` (Verilog expressions of the hand model's
    outputs, named <out>_ref): the hand model renamed, instantiated inside."""
    from onslew.views.verilog import model_path
    ins, outs = _ports(cell)
    ref = re.sub(rf"\bmodule\s+{re.escape(cell)}\b", f"module {cell}_ref", model_path(cell).read_text())
    conns = ", ".join([f".{p}({p})" for p in ins] + [f".{p}({p}_ref)" for p in outs])
    top = [f"module {cell} ({', '.join(ins + outs)});"] + [f"  input {p};" for p in ins] \
        + [f"  output {p};" for p in outs] + [f"  wire {p}_ref;" for p in outs] \
        + [f"  {cell}_ref r ({conns});"] + [f"  assign {p} = {body(p)};" for p in outs] + ["endmodule", ""]
    return ref + "\n" + "\n".join(top)


@pytest.mark.parametrize("cell", COMB)
def test_damaged_model_fails(spice, cell):
    model = _damaged(cell, "not_model.v", _wrapped_model(cell, lambda p: f"~{p}_ref"))
    r = funcsim(cell, spice[cell], TYP, model=model, name=f"test_funcsim_badmodel_{cell}")
    assert not r.ok
    assert len(r.failures()) == len(r.vectors)
    n = len(r.vectors)
    with pytest.raises(FuncSimFailure, match=f"{n} of {n} vectors differ"):
        r.raise_if_failed()


@pytest.mark.parametrize("cell", COMB)
def test_model_with_x_fails(spice, cell):
    model = _damaged(cell, "x_model.v", _wrapped_model(cell, lambda p: "1'bx"))
    r = funcsim(cell, spice[cell], TYP, model=model, name=f"test_funcsim_xmodel_{cell}")
    assert len(r.failures()) == len(r.vectors)
    assert set(r.vectors[0].expected.values()) == {"x"}


def _wrapper_edit(spice, old, new):
    text = spice.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("cell", COMB)
def test_swapped_pins_netlist_fails(spice, cell):
    # the first input and the output swapped: the source drives the real output
    from onslew.library.netlist import pins
    order = pins(cell)
    ins, outs = _ports(cell)
    a, y = order.index(ins[0]), order.index(outs[0])
    swapped = list(order)
    swapped[a], swapped[y] = swapped[y], swapped[a]
    bad = _damaged(cell, "swapped.spice", _wrapper_edit(
        spice[cell], f".subckt {cell} {' '.join(order)}", f".subckt {cell} {' '.join(swapped)}"))
    for corner in CORNERS:
        r = funcsim(cell, bad, corner, name=f"test_funcsim_swapped_{cell}_{corner}")
        assert not r.ok, r.summary()


@pytest.mark.parametrize("cell", COMB)
def test_missing_pmos_fails(spice, cell):
    text = spice[cell].read_text()
    lines = [l for l in text.splitlines() if not re.search(r"\bsg13_lv_pmos\b", l)]
    assert len(lines) < len(text.splitlines())
    bad = _damaged(cell, "nopmos.spice", "\n".join(lines) + "\n")
    r = funcsim(cell, bad, SLOW, name=f"test_funcsim_nopmos_{cell}")
    assert not r.ok
    _, outs = _ports(cell)
    assert all(v.got[p] != "1" for v in r.vectors for p in outs)       # nothing pulls high
    assert {v.index for v in r.failures()} == \
        {v.index for v in r.vectors if "1" in v.expected.values()}


@pytest.mark.parametrize("cell", COMB)
def test_mid_rail_output_is_x(spice, cell):
    # the output held at VDD/2 by a source: every sample is X, a failure whatever is expected
    _, outs = _ports(cell)
    text = spice[cell].read_text().rstrip()
    assert text.endswith(".ends")
    bad = _damaged(cell, "midrail.spice", text[:-len(".ends")] + f"Vmid {outs[0]} VSS 0.6\n.ends\n")
    r = funcsim(cell, bad, TYP, name=f"test_funcsim_midrail_{cell}")
    assert [v.got[outs[0]] for v in r.vectors] == ["X"] * len(r.vectors)
    assert not r.ok
