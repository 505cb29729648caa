"""The rule table (tech/rules.yaml, written from the kit) and the template (tech/template.yaml)."""
import math
from functools import lru_cache

import yaml

from onslew import ROOT


@lru_cache(None)
def table():
    return yaml.safe_load((ROOT / "tech" / "rules.yaml").read_text())


class Rules:
    """R['Act_b'] -> value in um, by the kit's rule name. Unknown names are an error."""

    def __getitem__(self, name):
        drc = table()["drc"]
        if name not in drc:
            raise KeyError(f"rule {name} is not in tech/rules.yaml")
        return drc[name]


R = Rules()


def grid():
    return table()["grid"]


def layer(name):
    return tuple(table()["layers"][name])


def pitch(metal):
    return table()["routing"][metal]["pitch"]


def up(v):
    """Round up to the manufacturing grid."""
    g = grid()
    return round(math.ceil(round(v / g, 6)) * g, 6)


def down(v):
    g = grid()
    return round(math.floor(round(v / g, 6)) * g, 6)


def snap(v):
    g = grid()
    return round(round(v / g) * g, 6)


@lru_cache(None)
def template_choices():
    return yaml.safe_load((ROOT / "tech" / "template.yaml").read_text())
