"""The kit LVS's tolerance on a MOS device's W and L: how far apart a W (or L) of the layout and
of the schematic may lie and still match.

The kit's deck (libs.tech/klayout/tech/lvs) sets no tolerance of its own for a MOS device, so
KLayout's netlist compare decides: two values match while they differ by at most
KLAYOUT_RELATIVE of their mean (KIT-FACTS, LVS; tests/test_lvstol.py holds the figure to the
klayout module's comparer, tests/test_cells.py to the kit's LVS itself). A tolerance statement
of the deck that this code cannot tell to be another device's is an error (DeckError), never
read as none: tolerance_statements, mos_tolerance.

    mos_tolerance(value)          the tolerance on a W or L of `value` (um)
    past_tolerance(value, side)   the first value on the layout grid past it, above or below
    inside_tolerance(value, side) a value 0.9 of it off: LVS still matches
"""
import math
import re
from pathlib import Path

from onslew.pdk.kit import kit_path
from onslew.pdk.rules import grid

DECK = "libs.tech/klayout/tech/lvs"
KLAYOUT_RELATIVE = 1e-6
# device classes of KLayout whose tolerance statements leave a MOS device's W and L alone
OTHER_CLASSES = ("DeviceClassResistor", "DeviceClassResistorWithBulk", "DeviceClassCapacitor",
                 "DeviceClassCapacitorWithBulk", "DeviceClassInductor", "DeviceClassDiode",
                 "DeviceClassBJT3Transistor", "DeviceClassBJT4Transistor")
_SETS = re.compile(r"\btolerance\s*\(|EqualDeviceParameters|\bequal_parameters\s*=")
_CLASS = re.compile(r"^class\s+(\w+)\s*<\s*RBA::(\w+)")


class DeckError(RuntimeError):
    """The kit's LVS deck is missing, or sets a tolerance this module cannot read."""


def tolerance_statements(deck=None):
    """[(file, line number, text, base class or None)] of every statement of the kit's LVS deck
    (sg13g2.lvs and rule_decks/*.lvs; comments skipped) that sets a device parameter tolerance: a
    `tolerance(...)` call, an EqualDeviceParameters, an `equal_parameters =`; with the KLayout
    device class that the Ruby class around it derives from (None outside a class)."""
    deck = Path(deck or kit_path(DECK))
    top, rules = deck / "sg13g2.lvs", sorted((deck / "rule_decks").glob("*.lvs"))
    if not top.exists() or not rules:
        raise DeckError(f"no LVS deck in {deck} (want sg13g2.lvs and rule_decks/*.lvs)")
    out = []
    for f in [top] + rules:
        base = None
        for k, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
            code = line.split("#", 1)[0]
            m = _CLASS.match(code)
            if m:
                base = m.group(2)
            elif re.match(r"^end\b", code):
                base = None
            if _SETS.search(code):
                out.append((f, k, line.strip(), base))
    return out


def mos_tolerance(value, deck=None):
    """The largest difference (in value's unit) at which the kit's LVS still matches a MOS
    device's W or L of `value`: KLAYOUT_RELATIVE x value. DeckError when the deck sets a
    tolerance outside a class of OTHER_CLASSES (it may be a MOS device's)."""
    unknown = [s for s in tolerance_statements(deck) if s[3] not in OTHER_CLASSES]
    if unknown:
        f, k, text, base = unknown[0]
        raise DeckError(f"the kit's LVS deck sets a tolerance this code cannot tell apart from a MOS "
                        f"device's: {f}:{k}: {text} (in {'a class of ' + base if base else 'no class'}); "
                        f"onslew.pdk.lvstol.mos_tolerance would be wrong")
    return KLAYOUT_RELATIVE * abs(value)


def past_tolerance(value, side, deck=None):
    """The first value on the layout grid past the kit LVS's tolerance of a MOS W or L of `value`
    (um): value + side x n grid steps, n the least whole number with n steps > the tolerance
    (one step while the tolerance is under a grid step). side +1 above, -1 below."""
    if side not in (1, -1):
        raise ValueError(f"side is +1 or -1, got {side!r}")
    g = grid()
    n = math.floor(mos_tolerance(value, deck) / g) + 1
    return round(value + side * n * g, 6)


def inside_tolerance(value, side, deck=None, share=0.9):
    """value moved `share` of the kit LVS's tolerance (default 0.9: just inside it), up for side
    +1, down for -1."""
    if side not in (1, -1):
        raise ValueError(f"side is +1 or -1, got {side!r}")
    return value + side * share * mos_tolerance(value, deck)
