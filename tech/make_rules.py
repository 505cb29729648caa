#!/usr/bin/env python3
"""Write tech/rules.yaml from the kit: DRC rule values, routing pitches, layer numbers.

Sources (all under $PDK_ROOT/ihp-sg13g2):
  libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json   key drc_rules (um)
  libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef                      PITCH/WIDTH/OFFSET, MANUFACTURINGGRID
  libs.tech/klayout/tech/sg13g2.lyp                                layer/datatype by name

Nothing here is typed by hand: every number comes from one of those files.
Usage: make_rules.py [OUT]   (default tech/rules.yaml; '-' for stdout)
"""
import json
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onslew.pdk.kit import kit_path  # noqa: E402

import yaml  # noqa: E402

# Layers the library draws or reads, by the kit's names (purpose as in sg13g2.lyp).
LAYERS = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.pin",
          "Metal1.text", "Via1.drawing", "Metal2.drawing", "Metal2.pin", "Metal2.text",
          "NWell.drawing", "pSD.drawing", "nSD.drawing", "prBoundary.boundary", "Metal1.filler"]
LEF_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def lef_layers(text):
    out = {}
    for m in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        if name not in LEF_LAYERS:
            continue
        d = {}
        for key in ("DIRECTION", "PITCH", "OFFSET", "WIDTH"):
            k = re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M)
            if k:
                v = k.group(1)
                d[key.lower()] = v.lower() if key == "DIRECTION" else float(v)
        out[name] = d
    return out


def build():
    deck = kit_path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    lef = kit_path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    lyp = kit_path("libs.tech/klayout/tech/sg13g2.lyp")
    drc = json.loads(deck.read_text())["drc_rules"]
    text = lef.read_text()
    grid = float(re.search(r"MANUFACTURINGGRID\s+(\S+)\s*;", text).group(1))
    layers = {}
    for p in ET.parse(lyp).getroot().iter("properties"):
        n, s = p.findtext("name"), p.findtext("source")
        if n in LAYERS and s:
            ly, dt = s.split("@")[0].split("/")
            layers[n] = [int(ly), int(dt)]
    missing = [n for n in LAYERS if n not in layers]
    if missing:
        raise SystemExit(f"make_rules: layers not found in {lyp}: {missing}")
    return {
        "source": {
            "drc_rules": str(deck.relative_to(kit_path(""))),
            "tech_lef": str(lef.relative_to(kit_path(""))),
            "layers": str(lyp.relative_to(kit_path(""))),
        },
        "grid": grid,
        "layers": layers,
        "routing": lef_layers(text),
        "drc": {k: drc[k] for k in sorted(drc)},
    }


def dump(data):
    return ("# Written by tech/make_rules.py from the kit. Do not edit: run `make rules`.\n"
            + yaml.safe_dump(data, sort_keys=False, default_flow_style=False))


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).with_name("rules.yaml"))
    text = dump(build())
    if out == "-":
        sys.stdout.write(text)
    else:
        Path(out).write_text(text)
        print(f"rules: wrote {out}")
