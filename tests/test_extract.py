"""Magic extraction holds exactly the devices of the hand CDL: a poly that runs into an Activ
without crossing it (a sliver transistor the kit's LVS lets through and ngspice cannot run) is
caught, and the undamaged cell extracts."""
import gdstk
import pytest

from onslew import BUILD
from onslew.library.cells import chain_cell, of_kind
from onslew.tools.runs import ToolError
from onslew.tools.extract import device_counts, extract
from onslew.library.netlist import cdl_path
from onslew.pdk.rules import R, layer


def _stub(src, out, cell):
    """A copy of src with a poly bar reaching Gat.c into the top of the cell's lowest Activ."""
    lib = gdstk.read_gds(str(src))
    c = {x.name: x for x in lib.cells}[cell]
    act = [p for p in c.polygons if (p.layer, p.datatype) == layer("Activ.drawing")]
    (x0, _), (_, y1) = min(act, key=lambda p: p.bounding_box()[0][1]).bounding_box()
    ly, dt = layer("GatPoly.drawing")
    c.add(gdstk.rectangle((x0 + R["Cnt_c"], y1 - R["Gat_c"]), (x0 + R["Cnt_c"] + R["Gat_a"], y1 + R["Gat_c"]),
                          layer=ly, datatype=dt))
    lib.write_gds(str(out))
    return out


CELL = chain_cell()           # the smallest inverter


def test_extraction_has_the_cdl_devices(spice):
    got = device_counts(spice[CELL], r"^X")
    assert got == device_counts(cdl_path(CELL), r"^M") and sum(got.values()) >= 2


def test_missing_device_is_caught(taps_gds):
    """The other side: the extraction holds fewer devices than asked (the row said to hold the
    cell twice)."""
    with pytest.raises(ToolError, match="holds the devices"):
        extract(taps_gds[CELL], CELL, name="test_too_few", row=[CELL, CELL])


def test_sliver_device_is_caught(taps_gds):
    bad = _stub(taps_gds[CELL], BUILD / "gds" / "damaged_poly_stub.gds", CELL)
    with pytest.raises(ToolError, match="holds the devices"):
        extract(bad, CELL, name="test_poly_stub")


SEQ = [c for c in of_kind("sequential")]


def _named(spice):
    """Net names of an extracted netlist: the node tokens of its device and R/C lines, with
    Magic's fragment suffixes (.t0, .n1) cut."""
    names = set()
    for line in spice.read_text().splitlines():
        if line[:1] in "XRC" and not line.startswith("Xext"):
            names |= {t.split(".")[0] for t in line.split()[1:5]}
    return names


@pytest.mark.parametrize("cell", SEQ)
def test_inner_nets_are_named_in_the_extraction(spice, cell):
    from onslew.library.cells import desc
    assert set(desc(cell)["nets"]) <= _named(spice[cell]), desc(cell)["nets"]


def test_unnamed_inner_net_is_seen(taps_gds):
    from onslew.library.cells import desc
    cell = SEQ[0]
    lib = gdstk.read_gds(str(taps_gds[cell]))
    c = {x.name: x for x in lib.cells}[cell]
    net = desc(cell)["nets"][0]
    gone = [lb for lb in c.labels if lb.text == net]
    assert gone
    for lb in gone:
        c.remove(lb)
    bad = BUILD / "gds" / "damaged_unnamed.gds"
    lib.write_gds(str(bad))
    assert net not in _named(extract(bad, cell, name="test_unnamed"))
