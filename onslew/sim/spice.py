"""ngspice runs: one folder per run, the kit's .spiceinit beside the deck, one thread.

Corners are named as the kit's Liberty files name them and come from ../shared/spec/SPEC.yaml
(onslew.pdk.spec): model section, supply, temperature and RC corner for each (the kit's corner
section sets neither voltage nor temperature). CORNERS keeps SPEC.yaml's order (typ first).

"Timestep too small" at a quiet stretch of a run is decided by the step history alone (the
same deck aborts every time, a copy whose stop time differs by a few ps does not; seen on the
kit's inverter schematic at 0.3 pF and on the Magic R+C netlists). ngspice() therefore retries
such a run a fixed number of times (RETRIES), each time with the stop time of its `tran` line
moved RETRY_SHIFT_NS later; measurements never read past the original stop time.
"""
import re
import shutil
from pathlib import Path

from onslew.pdk.kit import kit_path, tool
from onslew.pdk.spec import CORNERS
from onslew.tools.runs import run, ToolError

RUNS = 0             # ngspice runs started by this process (onslew.char.comb counts simulations)
RETRIES = 4
RETRY_SHIFT_NS = 0.0371
# Charge tolerance 100x tighter than ngspice's default (1e-14 C). With the default, a quiet
# stretch of the SDFF schematic (2 ps maximum step) aborted with "Timestep too small" at a clock
# corner, with the step history alone deciding (8 of 8 time-shifted copies of one deck failed at
# the same edge; 0 of 8 with this option; also cured: a 1 ps maximum step, at twice the run time).
OPTIONS = ".option chgtol=1e-16"
TSTEP_MAX = "2p"     # 2 ps maximum step (KIT-FACTS: as accurate as 0.2 ps, no 'timestep too small')


def header(corner):
    c = CORNERS[corner]
    return (f".lib cornerMOSlv.lib {c['lib']}\n"
            f".temp {c['temp']:g}\n"
            f".param vdd={c['vdd']}\n")


def ngspice(deck_text, d, name="deck", retries=None):
    """Write deck_text to d/name.sp, run ngspice -b there. Returns the log text.
    The deck must hold its own .control block; `set num_threads=1` is added to it."""
    global RUNS
    RUNS += 1
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_path("libs.tech/ngspice/.spiceinit"), d / ".spiceinit")
    if ".control" not in deck_text:
        raise ValueError("deck has no .control block")
    deck_text = deck_text.replace(".control", ".control\nset num_threads=1", 1)
    shiftable = shift_stop(deck_text, RETRY_SHIFT_NS) != deck_text     # it has a tran line
    for k in range((RETRIES if retries is None else retries) + 1):
        (d / f"{name}.sp").write_text(shift_stop(deck_text, k * RETRY_SHIFT_NS) if k else deck_text)
        rc, text = run([tool("ngspice"), "-b", f"{name}.sp"], d, f"{name}.log")
        if "Timestep too small" not in text or not shiftable:
            break
    if rc != 0 or re.search(r"^(Error|.*fatal)", text, re.M | re.I) or "Timestep too small" in text:
        raise ToolError(f"ngspice failed on {d / name}.sp (exit {rc}); see {d / name}.log")
    return text


_TRAN = re.compile(r"^(\s*tran\s+\S+\s+)([0-9.eE+-]+)(n?)(\b.*)$", re.M)
_STOP = re.compile(r"^(\s*stop\s+when\s+time\s*>\s*)([0-9.eE+-]+)(n?)(.*)$", re.M)


def shift_stop(text, dt_ns):
    """The deck with the stop time of its tran line (and of a `stop when time >` line) dt_ns
    later."""
    def sub(m):
        v = float(m.group(2)) * (1.0 if m.group(3) else 1e9) + dt_ns
        return f"{m.group(1)}{v:.6f}n{m.group(4)}"
    return _STOP.sub(sub, _TRAN.sub(sub, text))


def meas(text, name):
    """Value of a .meas result `name = value` in an ngspice log."""
    m = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        raise ToolError(f"measurement {name} missing from ngspice output")
    return float(m.group(1))
