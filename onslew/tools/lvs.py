"""The kit's LVS (run_lvs.py). Its exit status says nothing: the verdict is read from the log.
The script starts `klayout` itself: a missing one is NoKit, named, before any run.
How far apart a MOS W or L of the layout and of the schematic may lie and still match:
onslew.pdk.lvstol."""
import re
import sys
from pathlib import Path

from onslew.pdk.kit import kit_path, tools
from onslew.tools.runs import programs, run, run_dir, ToolError

MATCH = "Congratulations! Netlists match."


def lvs(gds, cdl, top, name=None):
    """True when the kit's LVS matches top in gds against cdl, else False (details in the run dir)."""
    tools(programs("lvs"))
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    d = run_dir("lvs", name or top)
    script = kit_path("libs.tech/klayout/tech/lvs/run_lvs.py")
    rc, text = run([sys.executable, str(script), f"--layout={gds}", f"--netlist={cdl}",
                    f"--topcell={top}", f"--run_dir={d}"], d, "lvs.log")
    logs = [p for p in d.glob(f"{top}*.log")] + [d / "lvs.log"]
    body = "\n".join(p.read_text(errors="replace") for p in logs if p.exists())
    if "LVS Total Run time" not in body and "Status" not in body:
        raise ToolError(f"LVS of {top} did not run to the end (exit {rc}); see {d}")
    if re.search(r"IGNORE_TOP_PORTS_MISMATCH option: true", body, re.I):
        raise ToolError(f"LVS of {top} ran with top-port mismatches ignored (the deck enabled it); see {d}")
    ok = MATCH in body and "don't match" not in body.lower() and re.search(r"Status\s*\|\s*PASS", body) is not None
    return ok, d


def extract_net(gds, cdl, top, name):
    """The kit's LVS run for its extraction only (--net_only); the extracted netlist's path."""
    tools(programs("lvs"))
    d = run_dir("lvs", name)
    script = kit_path("libs.tech/klayout/tech/lvs/run_lvs.py")
    rc, text = run([sys.executable, str(script), f"--layout={Path(gds).resolve()}",
                    f"--netlist={Path(cdl).resolve()}", f"--topcell={top}", f"--run_dir={d}",
                    "--net_only"], d, "lvs.log")
    out = d / f"{top}_extracted.cir"
    if not out.exists():
        raise ToolError(f"the kit's LVS extracted nothing from {gds} (exit {rc}); see {d}")
    return out
