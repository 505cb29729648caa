"""No cell of ours is a copy of a kit cell (KLayout XOR of Activ, GatPoly, Metal1), and the
check does find copies: renamed, flipped, shifted, or re-wired kit cells."""
import klayout.db as db
import pytest

from onslew.pdk.kit import kit_path
from onslew.pdk.rules import layer
from onslew.tools.runs import run_dir
from onslew.tools.xor import MODES, STDCELL, equal, find_copies, kit_gds_files, prints

KIT_CELL = "sg13g2_inv_1"


def test_kit_files_include_stdcell_and_others():
    files = kit_gds_files()
    assert files[0] == kit_path(STDCELL)
    assert len(files) > 1          # IO, pr, SRAM libraries too


@pytest.mark.parametrize("mode", sorted(MODES))
def test_no_cell_of_ours_equals_a_kit_cell(cells, mode):
    found, st = find_copies([p for _, p in cells.all().values()], mode)
    assert st["ours"] >= 1 and st["kit_cells"] > 80
    assert found == [], f"kit copies ({mode}): {found}"


def _kit_copy(d, name, trans=None, shift=None, drop=(), nudge=None):
    """sg13g2_inv_1 flattened and renamed to name, optionally transformed, shifted away from
    its boundary, with layers dropped, or with one Activ shape grown by `nudge` DBU."""
    src = db.Layout()
    src.read(str(kit_path(STDCELL)))
    out = db.Layout()
    out.dbu = src.dbu
    c = out.create_cell(name)
    c.copy_tree(src.cell(KIT_CELL))
    c.flatten(True)
    if trans is not None:
        c.transform(trans)
    for lname in drop:
        li = out.find_layer(*layer(lname))
        if li is not None:
            c.shapes(li).clear()
    if shift is not None:
        bnd = out.find_layer(*layer("prBoundary.boundary"))
        for li in out.layer_indexes():
            if li != bnd:
                c.shapes(li).transform(db.Trans(*shift))
    if nudge is not None:
        li = out.find_layer(*layer("Activ.drawing"))
        s = next(iter(c.shapes(li).each()))
        s.box = s.box.enlarged(nudge, 0) if s.is_box() else s.polygon.bbox().enlarged(nudge, 0)
    p = d / f"{name}.gds"
    out.write(str(p))
    return p


@pytest.fixture(scope="module")
def copies():
    d = run_dir("xor", "test_xor_copies")
    return {
        "ons_copy": _kit_copy(d, "ons_copy"),
        "ons_copy_mx": _kit_copy(d, "ons_copy_mx", trans=db.Trans(db.Trans.M0)),
        "ons_copy_my": _kit_copy(d, "ons_copy_my", trans=db.Trans(db.Trans.M90)),
        "ons_copy_r180": _kit_copy(d, "ons_copy_r180", trans=db.Trans(db.Trans.R180)),
        "ons_copy_moved": _kit_copy(d, "ons_copy_moved", shift=(240, 70)),
        "ons_copy_rewired": _kit_copy(d, "ons_copy_rewired", drop=("Metal1.drawing",)),
        "ons_near": _kit_copy(d, "ons_near", nudge=5),
    }


def _hits(found):
    return {(m, k): how for m, f, k, how in found}


def test_renamed_kit_copy_is_found(copies):
    found, st = find_copies([copies[n] for n in ("ons_copy", "ons_copy_mx", "ons_copy_my",
                                                  "ons_copy_r180", "ons_copy_moved")], "full")
    hits = _hits(found)
    assert hits.get(("ons_copy", KIT_CELL)) == "as drawn"
    assert hits.get(("ons_copy_moved", KIT_CELL)) == "as drawn"
    assert hits.get(("ons_copy_mx", KIT_CELL)) == "mirrored in x"
    assert hits.get(("ons_copy_my", KIT_CELL)) == "mirrored in y"
    assert hits.get(("ons_copy_r180", KIT_CELL)) == "rotated 180"
    assert st["seconds"] < 30


def test_rewired_copy_is_found_by_devices_only(copies):
    full, _ = find_copies([copies["ons_copy_rewired"]], "full")
    dev, _ = find_copies([copies["ons_copy_rewired"]], "devices")
    assert ("ons_copy_rewired", KIT_CELL) not in _hits(full)
    assert _hits(dev).get(("ons_copy_rewired", KIT_CELL)) == "as drawn"


def test_a_5nm_change_is_not_equal(copies):
    for mode in MODES:
        found, _ = find_copies([copies["ons_near"]], mode)
        assert ("ons_near", KIT_CELL) not in _hits(found), mode


def test_a_5nm_change_fails_the_xor_itself(copies):
    """Past the size/area prefilter: the XOR alone tells the 5 nm change apart."""
    for mode in MODES:
        kit = prints(kit_path(STDCELL), mode, cells={KIT_CELL})[0]
        near = prints(copies["ons_near"], mode)[0]
        same = prints(copies["ons_copy_mx"], mode)[0]
        assert equal(kit, near, prefilter=False) is None, mode
        assert equal(kit, same, prefilter=False) == "mirrored in x", mode
