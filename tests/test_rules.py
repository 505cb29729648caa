"""The rule table is the kit's, regenerated; no rule number is typed in the project's code."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_rules_yaml_regenerates_identically(tmp_path):
    out = tmp_path / "rules.yaml"
    subprocess.run([sys.executable, str(ROOT / "tech" / "make_rules.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "tech" / "rules.yaml").read_text(), \
        "tech/rules.yaml differs from the kit: run `make rules` and review the change"


def test_rules_yaml_follows_the_kit_deck(kit):
    import json
    import yaml
    deck = json.loads((kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    ours = yaml.safe_load((ROOT / "tech" / "rules.yaml").read_text())
    assert ours["drc"] == deck["drc_rules"]


# Decimal figures that would be DRC values if they appeared in layout code. The layout and
# template code must name rules (R['Act_b']) instead. Fractions like 0.5 (halving) are allowed.
_NUMBER = re.compile(r"(?<![\w.])(0\.\d*[1-9]\d*|[1-9]\d*\.\d+)(?![\w.])")
_ALLOWED = {"0.5"}


def _numbers(path):
    name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path.name
    hits = []
    for i, line in enumerate(path.read_text().splitlines(), 1):
        code = line.split("#", 1)[0]
        code = re.sub(r'"""[\s\S]*?"""|"[^"]*"|\'[^\']*\'', "", code)
        for m in _NUMBER.finditer(code):
            if m.group(1) not in _ALLOWED:
                hits.append(f"{name}:{i}: {m.group(1)}")
    return hits


def _layout_sources():
    return sorted([ROOT / "onslew" / n for n in ("pdk/template.py", "layout/builder.py",
                                                 "layout/delaychain.py", "layout/sdff.py")]
                  + list((ROOT / "cells").glob("*/layout.py")))


@pytest.mark.kitfree
def test_no_typed_rule_numbers_in_layout_code():
    hits = [h for p in _layout_sources() for h in _numbers(p)]
    # device sizes are the cell's own design figures, stated again in its CDL and checked by LVS
    hits = [h for h in hits if not re.search(r"cells/[^/]+/layout.py:\d+: ", h) or not _is_device_size(h)]
    assert not hits, "numbers typed into layout code (name the kit rule instead):\n" + "\n".join(hits)


def _is_device_size(hit):
    path, line, _ = hit.split(":", 2)
    text = (ROOT / path).read_text().splitlines()[int(line) - 1]
    return re.match(r"\s*W[NP]\d*\s*(,\s*W[NP]\d*\s*)*=", text) is not None


@pytest.mark.kitfree
def test_typed_number_scan_can_fail(tmp_path):
    bad = tmp_path / "layout.py"
    bad.write_text("X = 0.21  # Act.b written as a number\nY = R['Act_b'] * 0.5\n")
    assert _numbers(bad) == ["layout.py:1: 0.21"]
