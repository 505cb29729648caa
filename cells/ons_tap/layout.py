"""ons_tap: the separate tap cell. ptap under VSS, ntap under VDD, both contacted to the rails."""
from onslew.layout.builder import CellBuilder
from onslew.pdk.rules import template_choices
from onslew.pdk.template import T


def build():
    c = CellBuilder("ons_tap", template_choices()["tap_sites"])
    c.frame()
    c.tap_strip(0, "ptap")
    c.tap_strip(T.H, "ntap")
    return c
