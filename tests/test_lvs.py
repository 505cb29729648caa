"""Kit LVS (verdict from the log; device-less cells have nothing to compare): ons_inv_1 between taps matches its hand CDL; a layout
without the poly contact of A, and one with A and Y labels swapped, do not."""
from onslew import BUILD
from onslew.damage import remove_poly_contact, swap_labels
from onslew.lvs import lvs
from onslew.netlist import between_taps_cdl


def _cdl(cell):
    d = BUILD / "cdl"
    d.mkdir(parents=True, exist_ok=True)
    return between_taps_cdl(cell, d / f"{cell}_taps.cdl")


def test_inv_matches(taps_gds):
    ok, d = lvs(taps_gds["ons_inv_1"], _cdl("ons_inv_1"), "ons_inv_1_taps", "t_inv")
    assert ok, f"LVS mismatch, see {d}"


def test_missing_poly_contact_is_caught(taps_gds):
    bad = remove_poly_contact(taps_gds["ons_inv_1"], BUILD / "gds" / "damaged_nopolycont.gds",
                              "ons_inv_1_taps", "ons_inv_1")
    ok, d = lvs(bad, _cdl("ons_inv_1"), "ons_inv_1_taps", "t_nopolycont")
    assert not ok, f"LVS passed a layout without the poly contact of A: {d}"


def test_swapped_labels_are_caught(taps_gds):
    bad = swap_labels(taps_gds["ons_inv_1"], BUILD / "gds" / "damaged_swap.gds",
                      "ons_inv_1_taps", "ons_inv_1", "A", "Y")
    ok, d = lvs(bad, _cdl("ons_inv_1"), "ons_inv_1_taps", "t_swap")
    assert not ok, f"LVS passed a layout with A and Y swapped: {d}"
