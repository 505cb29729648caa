"""Functional simulation: the extracted ons_inv_1 matches its Verilog model at both corners,
and a damaged model or a damaged netlist is caught."""
import re

import pytest

from onslew import BUILD
from onslew.extract import extract
from onslew.funcsim import FuncSimFailure, _level, funcsim, pininfo, vectors
from onslew.spice import CORNERS

CELL = "ons_inv_1"


@pytest.fixture(scope="module")
def inv_spice(taps_gds):
    return extract(taps_gds[CELL], CELL, name="test_funcsim_inv")


def _damaged(tmp_name, text):
    d = BUILD / "test_funcsim"
    d.mkdir(parents=True, exist_ok=True)
    p = d / tmp_name
    p.write_text(text)
    return p


def test_pininfo_and_vectors():
    assert pininfo(CELL) == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert vectors(1) == [(0,), (1,), (0,), (1,), (0,)]
    v2 = vectors(2)
    assert set(v2) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for i in range(2):      # every input rises and falls
        bits = [v[i] for v in v2]
        assert any(a < b for a, b in zip(bits, bits[1:])) and any(a > b for a, b in zip(bits, bits[1:]))


def test_levels():
    assert [_level(v, 1.2) for v in (0.0, 0.24, 0.25, 0.6, 0.95, 0.96, 1.2)] == \
        ["0", "0", "X", "X", "X", "1", "1"]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_extracted_inverter_passes(inv_spice, corner):
    r = funcsim(CELL, inv_spice, corner, name=f"test_funcsim_ok_{corner}")
    assert r.ok, r.summary()
    assert len(r.vectors) == 5
    vdd = CORNERS[corner]["vdd"]
    for v in r.vectors:
        assert v.expected["Y"] == str(1 - v.inputs["A"])
        assert abs(v.volts["Y"] - vdd * (1 - v.inputs["A"])) < 0.02 * vdd   # settled at the rail
    r.raise_if_failed()


def test_damaged_model_fails(inv_spice):
    model = _damaged("buf_model.v", "`timescale 1ns/1ps\nmodule ons_inv_1 (A, Y);\n"
                     "  input A;\n  output Y;\n  assign Y = A;\nendmodule\n")
    r = funcsim(CELL, inv_spice, "typ_1p20V_25C", model=model, name="test_funcsim_badmodel")
    assert not r.ok
    assert len(r.failures()) == 5
    assert all(v.got["Y"] != v.expected["Y"] for v in r.vectors)
    with pytest.raises(FuncSimFailure, match="5 of 5 vectors differ"):
        r.raise_if_failed()


def test_model_with_x_fails(inv_spice):
    model = _damaged("x_model.v", "`timescale 1ns/1ps\nmodule ons_inv_1 (A, Y);\n"
                     "  input A;\n  output Y;\n  assign Y = 1'bx;\nendmodule\n")
    r = funcsim(CELL, inv_spice, "typ_1p20V_25C", model=model, name="test_funcsim_xmodel")
    assert len(r.failures()) == 5 and r.vectors[0].expected["Y"] == "x"


def _wrapper_edit(spice, old, new):
    text = spice.read_text()
    assert old in text
    return text.replace(old, new)


def test_swapped_pins_netlist_fails(inv_spice):
    # the cell's A and Y swapped: the source drives the real output, the "output" is the gate
    bad = _damaged("swapped.spice", _wrapper_edit(inv_spice, f".subckt {CELL} A Y VDD VSS",
                                                  f".subckt {CELL} Y A VDD VSS"))
    for corner in CORNERS:
        r = funcsim(CELL, bad, corner, name=f"test_funcsim_swapped_{corner}")
        assert not r.ok and len(r.failures()) == 5, r.summary()


def test_missing_pmos_fails(inv_spice):
    text = inv_spice.read_text()
    lines = [l for l in text.splitlines() if not re.search(r"\bsg13_lv_pmos\b", l)]
    assert len(lines) == len(text.splitlines()) - 1
    bad = _damaged("nopmos.spice", "\n".join(lines) + "\n")
    r = funcsim(CELL, bad, "slow_1p08V_125C", name="test_funcsim_nopmos")
    assert not r.ok
    assert all(v.got["Y"] != "1" for v in r.vectors)       # nothing pulls Y high
    assert {v.index for v in r.failures()} == {v.index for v in r.vectors if v.expected["Y"] == "1"}


def test_mid_rail_output_is_x(inv_spice):
    # the output held at VDD/2 by a source: every sample is X, a failure whatever is expected
    text = inv_spice.read_text().rstrip()
    assert text.endswith(".ends")
    bad = _damaged("midrail.spice", text[:-len(".ends")] + "Vmid Y VSS 0.6\n.ends\n")
    r = funcsim(CELL, bad, "typ_1p20V_25C", name="test_funcsim_midrail")
    assert [v.got["Y"] for v in r.vectors] == ["X"] * 5
    assert not r.ok
