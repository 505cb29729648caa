"""ngspice runs: one folder per run, the kit's .spiceinit beside the deck, one thread.

Corners are named as the kit's Liberty files name them. Model section, supply and
temperature for each (the kit's corner section sets neither voltage nor temperature).
"""
import re
import shutil
from pathlib import Path

from .drc import ToolError
from .kit import kit_path, tool
from .runs import run

CORNERS = {
    "typ_1p20V_25C": {"lib": "mos_tt", "vdd": 1.20, "temp": 25},
    "slow_1p08V_125C": {"lib": "mos_ss", "vdd": 1.08, "temp": 125},
}
TSTEP_MAX = "2p"     # 2 ps maximum step (KIT-FACTS: as accurate as 0.2 ps, no 'timestep too small')


def header(corner):
    c = CORNERS[corner]
    return (f".lib cornerMOSlv.lib {c['lib']}\n"
            f".temp {c['temp']}\n"
            f".param vdd={c['vdd']}\n")


def ngspice(deck_text, d, name="deck"):
    """Write deck_text to d/name.sp, run ngspice -b there. Returns the log text.
    The deck must hold its own .control block; `set num_threads=1` is added to it."""
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_path("libs.tech/ngspice/.spiceinit"), d / ".spiceinit")
    if ".control" not in deck_text:
        raise ValueError("deck has no .control block")
    deck_text = deck_text.replace(".control", ".control\nset num_threads=1", 1)
    (d / f"{name}.sp").write_text(deck_text)
    rc, text = run([tool("ngspice"), "-b", f"{name}.sp"], d, f"{name}.log")
    if rc != 0 or re.search(r"^(Error|.*fatal)", text, re.M | re.I):
        raise ToolError(f"ngspice failed on {d / name}.sp (exit {rc}); see {d / name}.log")
    return text


def meas(text, name):
    """Value of a .meas result `name = value` in an ngspice log."""
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        raise ToolError(f"measurement {name} missing from ngspice output")
    return float(m.group(1))
