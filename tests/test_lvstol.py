"""The kit LVS's tolerance on a MOS device's W and L (onslew.pdk.lvstol.mos_tolerance), and the
values the planted faults of BRIEF's ci_device_past_tolerance take from it
(onslew.library.damage.cdl_past_tolerance, inside_tolerance).

- KLAYOUT_RELATIVE is KLayout's own: the klayout module's netlist comparer matches two MOS
  devices whose W (or L) differ by 0.9 of it, either way, and not by 1.1 of it (the kit's LVS
  itself, on every cell with devices and on the chain cell: test_cells.py's
  test_lvs_inside_tolerance and test_lvs_just_past_tolerance).
- The kit's deck sets no tolerance of its own for a MOS device; a planted copy of a deck that
  sets one (a `tolerance(...)` call, an EqualDeviceParameters outside the classes of other
  devices) makes mos_tolerance an error, never a silent 1e-6; a deck that is not there too.
- The values: one grid step past the tolerance either way (more steps where the tolerance is
  larger than a step), written so that the CDL reads back the value; the twin 0.9 of the
  tolerance off.
Cost: under a CPU-second; the klayout module, no kit tool run."""
import klayout.db as db
import pytest

from onslew.library import damage as D
from onslew.library.netlist import devices
from onslew.pdk.rules import grid
from onslew.pdk import lvstol as L


def _netlist(w, l):
    n = db.Netlist()
    dc = db.DeviceClassMOS4Transistor()
    dc.name = "sg13_lv_nmos"
    n.add(dc)
    c = db.Circuit()
    c.name = "top"
    n.add(c)
    nets = [c.create_net(x) for x in "DGSB"]
    for x, net in zip("DGSB", nets):
        c.connect_pin(c.create_pin(x), net)
    dev = c.create_device(dc, "M0")
    for x, net in zip("DGSB", nets):
        dev.connect_terminal(x, net)
    dev.set_parameter("W", w)
    dev.set_parameter("L", l)
    return n


@pytest.mark.kitfree
@pytest.mark.parametrize("param", ["W", "L"])
@pytest.mark.parametrize("side", [1, -1])
def test_klayout_compares_within_the_stated_relative_tolerance(param, side):
    w, l = 1.2, 0.13
    for share, match in ((0.9, True), (1.1, False)):
        f = 1 + side * share * L.KLAYOUT_RELATIVE
        other = _netlist(w * f, l) if param == "W" else _netlist(w, l * f)
        assert db.NetlistComparer().compare(_netlist(w, l), other) is match, (param, side, share)


def _deck(tmp_path, rule_text, top_text="# the deck\n"):
    d = tmp_path / "lvs"
    (d / "rule_decks").mkdir(parents=True)
    (d / "sg13g2.lvs").write_text(top_text)
    (d / "rule_decks" / "devices.lvs").write_text(rule_text)
    return d


DIODE = """class EnDiode < RBA::DeviceClassDiode
  def initialize
    # 1% tolerance for A,P:
    p = RBA::EqualDeviceParameters::new(parameter_id('A'), 0.0, 0.01)
    self.equal_parameters = p
  end
end
"""


@pytest.mark.kitfree
def test_a_deck_without_a_mos_tolerance(tmp_path):
    d = _deck(tmp_path, DIODE + "# tolerance(\"sg13_lv_nmos\", \"W\", :absolute => 0.01) in a comment\n")
    assert [s[3] for s in L.tolerance_statements(d)] == ["DeviceClassDiode", "DeviceClassDiode"]
    assert L.mos_tolerance(1.2, d) == pytest.approx(1.2 * L.KLAYOUT_RELATIVE)


@pytest.mark.kitfree
@pytest.mark.parametrize("rule_text, top_text", [
    (DIODE, 'tolerance("sg13_lv_nmos", "W", :absolute => 0.01)\n'),
    (DIODE + "netlist.device_class_by_name('sg13_lv_pmos').equal_parameters = "
     "RBA::EqualDeviceParameters::new(RBA::DeviceClassMOS4Transistor::PARAM_L, 0.02, 0.0)\n", "\n"),
    ("class MyMos < RBA::DeviceClassMOS4Transistor\n  def initialize\n"
     "    self.equal_parameters = RBA::EqualDeviceParameters::new(parameter_id('W'), 0.01, 0.0)\n"
     "  end\nend\n", "\n"),
], ids=["tolerance-call", "outside-a-class", "in-a-mos-class"])
def test_a_deck_that_may_set_a_mos_tolerance_is_an_error(tmp_path, rule_text, top_text):
    d = _deck(tmp_path, rule_text, top_text)
    with pytest.raises(L.DeckError, match="cannot tell apart from a MOS"):
        L.mos_tolerance(1.2, d)


@pytest.mark.kitfree
def test_no_deck_is_an_error(tmp_path):
    with pytest.raises(L.DeckError, match="no LVS deck"):
        L.tolerance_statements(tmp_path / "nothing")
    (tmp_path / "lvs").mkdir()
    (tmp_path / "lvs" / "sg13g2.lvs").write_text("\n")
    with pytest.raises(L.DeckError, match="no LVS deck"):
        L.tolerance_statements(tmp_path / "lvs")


def test_the_kits_deck_sets_none_for_a_mos_device():
    """The kit's deck is read (it sets tolerances, of other devices only) and leaves KLayout's."""
    found = L.tolerance_statements()
    assert found and {s[3] for s in found} <= set(L.OTHER_CLASSES), found
    assert L.mos_tolerance(1.2) == pytest.approx(1.2 * L.KLAYOUT_RELATIVE)


@pytest.fixture
def no_deck(monkeypatch):
    """mos_tolerance without the kit: a deck with no tolerance statement."""
    monkeypatch.setattr(L, "tolerance_statements", lambda deck=None: [])


@pytest.mark.kitfree
def test_past_tolerance_is_the_first_grid_step_past_it(no_deck, monkeypatch):
    g = grid()
    assert L.past_tolerance(1.2, 1) == pytest.approx(1.2 + g)
    assert L.past_tolerance(1.2, -1) == pytest.approx(1.2 - g)
    assert L.past_tolerance(0.5, 1) == pytest.approx(0.5 + g)
    # a tolerance of 2.4 grid steps: three steps past it
    monkeypatch.setattr(L, "KLAYOUT_RELATIVE", 2.4 * g / 1.2)
    assert L.past_tolerance(1.2, 1) == pytest.approx(1.2 + 3 * g)
    assert L.past_tolerance(1.2, -1) == pytest.approx(1.2 - 3 * g)
    with pytest.raises(ValueError, match="side"):
        L.past_tolerance(1.2, 0)


CDL = """.SUBCKT x A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
"""


def entry(what, **args):
    return {"what": what, "args": args}


@pytest.mark.kitfree
@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("side", [1, -1])
def test_cdl_past_tolerance(tmp_path, no_deck, param, side):
    src = tmp_path / "x.cdl"
    src.write_text(CDL)
    out = D.apply("x", entry("cdl_past_tolerance", device="MP0", param=param, side=side), src, tmp_path / "y.cdl")
    before, after = devices(src, "x"), devices(out, "x")
    assert after["MN0"] == before["MN0"]
    old, new = getattr(before["MP0"], param), getattr(after["MP0"], param)
    assert new == pytest.approx(old + side * grid())
    other = "l" if param == "w" else "w"
    assert getattr(after["MP0"], other) == getattr(before["MP0"], other)
    assert [x for x in out.read_text().splitlines() if not x.startswith("MP0")] == \
        [x for x in CDL.splitlines() if not x.startswith("MP0")]


@pytest.mark.kitfree
def test_cdl_past_tolerance_errors(tmp_path, no_deck):
    src = tmp_path / "x.cdl"
    src.write_text(CDL)
    for args, says in (({"device": "MP9", "param": "w", "side": 1}, "no device line MP9"),
                       ({"device": "MP0", "param": "m", "side": 1}, "param is w or l"),
                       ({"device": "MP0", "param": "w", "side": 2}, "side is")):
        with pytest.raises(ValueError, match=says):
            D.apply("x", entry("cdl_past_tolerance", **args), src, tmp_path / "y.cdl")
    with pytest.raises(ValueError, match="no device line MP0"):
        D.cdl_past_tolerance(src, tmp_path / "y.cdl", "z", "MP0", "w", 1)
    tiny = tmp_path / "tiny.cdl"
    tiny.write_text(CDL.replace("w=740.00n", "w=5.00n"))
    with pytest.raises(ValueError, match="no device"):
        D.cdl_past_tolerance(tiny, tmp_path / "y.cdl", "x", "MN0", "w", -1)


@pytest.mark.kitfree
@pytest.mark.parametrize("side", [1, -1])
def test_inside_tolerance(tmp_path, no_deck, side):
    src = tmp_path / "x.cdl"
    src.write_text(CDL)
    out = D.inside_tolerance(src, tmp_path / "y.cdl", "x", side=side)
    text = out.read_text()
    assert text != CDL
    for name, before in devices(src, "x").items():
        line = next(x for x in text.splitlines() if x.startswith(name + " "))
        kv = dict(t.split("=", 1) for t in line.split()[6:])
        w, l = float(kv["w"].rstrip("n")) / 1000, float(kv["l"].rstrip("n")) / 1000
        assert (w / before.w - 1) / L.KLAYOUT_RELATIVE == pytest.approx(0.9 * side, rel=1e-3)
        assert (l / before.l - 1) / L.KLAYOUT_RELATIVE == pytest.approx(-0.9 * side, rel=1e-3)
    with pytest.raises(ValueError, match="no device line"):
        D.inside_tolerance(src, tmp_path / "z.cdl", "nothing")


@pytest.mark.kitfree
def test_cdl_ports_swapped(tmp_path):
    src = tmp_path / "x.cdl"
    src.write_text(CDL)
    out = D.apply("x", entry("cdl_ports_swapped", ports=["A", "Y"]), src, tmp_path / "y.cdl")
    assert out.read_text() == CDL.replace(".SUBCKT x A Y VDD VSS", ".SUBCKT x Y A VDD VSS")
    out = D.apply("x", entry("cdl_ports_swapped", ports=["VSS", "A"]), src, tmp_path / "y.cdl")
    assert out.read_text().splitlines()[0] == ".SUBCKT x VSS Y VDD A"
    for ports, says in ((["A", "Q"], "no port Q"), (["A", "A"], "two different ports"), (["A"], "two different")):
        with pytest.raises(ValueError, match=says):
            D.apply("x", entry("cdl_ports_swapped", ports=ports), src, tmp_path / "y.cdl")
    with pytest.raises(ValueError, match="no .SUBCKT z"):
        D.cdl_ports_swapped(src, tmp_path / "y.cdl", "z", ["A", "Y"])
