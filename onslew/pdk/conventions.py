"""The kit's Liberty conventions, read from the kit's Liberty file of each corner (never typed
here): units, thresholds, slew derate, operating point, and the 7x7 table indices (index_1 input
transition, index_2 output load of INDEX_CELL's cell_rise table); and the library's design
limits of SPEC.yaml `liberty:`.

    kit_lib(corner)          the kit's Liberty of the corner, parsed (onslew.pdk.liberty), cached
    conventions(corner)      {threshold and unit attributes, index_1, index_2}
    ramp_ns(slew, conv, edge)  a linear ramp's 0-100 % time for a table transition
    limits()                 {max_transition, max_capacitance, min_capacitance}
"""
from onslew.pdk import liberty as L
from onslew.pdk.kit import KIT_LIB, kit_path
from onslew.pdk.spec import CORNERS, liberty_limits

INDEX_CELL = "sg13g2_inv_1"

_kit_cache = {}


def kit_lib(corner):
    if corner not in _kit_cache:
        _kit_cache[corner] = L.read(kit_path(KIT_LIB.format(corner=corner)))
    return _kit_cache[corner]


def conventions(corner):
    """Thresholds, derate, units, operating point and table indices from the kit's Liberty."""
    k = kit_lib(corner)
    f = lambda n: float(k.attr(n))  # noqa: E731
    conv = {n: f(n) for n in (
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage")}
    for n in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
              "pulling_resistance_unit"):
        conv[n] = k.attr(n)
    conv["capacitive_load_unit"] = k.cplx("capacitive_load_unit")
    if conv["time_unit"] != "1ns" or conv["capacitive_load_unit"] != ["1", "pf"] \
            or conv["leakage_power_unit"] != "1pW" or conv["voltage_unit"] != "1V":
        raise ValueError(f"kit units changed: {conv}; the scale factors here assume ns/pF/pW/V")
    i1, i2, _ = L.table(k.one("cell", INDEX_CELL).one("pin", "Y").one("timing").one("cell_rise"))
    conv["index_1"], conv["index_2"] = i1, i2
    c = CORNERS[corner]
    if abs(conv["nom_voltage"] - c["vdd"]) > 1e-9 or abs(conv["nom_temperature"] - c["temp"]) > 1e-9:
        raise ValueError(f"{corner}: kit Liberty says {conv['nom_voltage']} V "
                         f"{conv['nom_temperature']} C, onslew.pdk.spec.CORNERS {c}")
    return conv


def ramp_ns(slew, conv, edge):
    """Full 0-100 % time of a linear ramp whose lower-upper threshold time is slew x derate
    (the register benches' sharp reference edges; characterisation inputs use onslew.sim.driver)."""
    lo = conv[f"slew_lower_threshold_pct_{edge}"]
    hi = conv[f"slew_upper_threshold_pct_{edge}"]
    return slew * conv["slew_derate_from_library"] / ((hi - lo) / 100.0)


def limits():
    """The library's design limits (SPEC.yaml `liberty:`): max_transition (ns),
    max_capacitance and min_capacitance (pF)."""
    s = liberty_limits()
    return {"max_transition": float(s["max_transition_ns"]),
            "max_capacitance": float(s["max_capacitance_pf"]),
            "min_capacitance": float(s["min_capacitance_pf"])}
