"""Kit DRC, full rule set, --no_density: zero markers on the tap alone, each cell between taps,
and a three-row abutment array (one row mirrored); a spacing cut below M1.b is caught."""
import pytest

from onslew import BUILD
from onslew.arrays import abutment_array
from onslew.damage import m1_spacing_cut
from onslew.drc import drc


def test_tap_alone(cells):
    assert drc(cells["ons_tap"][1], "ons_tap", "t_tap") == {}


@pytest.mark.parametrize("cell", ["ons_inv_1", "ons_fill_1"])
def test_cell_between_taps(taps_gds, cell):
    assert drc(taps_gds[cell], f"{cell}_taps", f"t_{cell}_taps") == {}


def test_abutment_array(cells):
    lib, top = abutment_array(cells)
    p = BUILD / "gds" / f"{top}.gds"
    lib.write_gds(str(p))
    assert drc(p, top, "t_array") == {}


def test_spacing_cut_is_caught(taps_gds):
    bad = m1_spacing_cut(taps_gds["ons_inv_1"], BUILD / "gds" / "damaged_m1b.gds",
                         "ons_inv_1_taps", "ons_inv_1")
    markers = drc(bad, "ons_inv_1_taps", "t_damaged_m1b")
    assert markers.get("M1.b", 0) >= 1, markers
