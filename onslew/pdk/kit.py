"""Where the kit is. A missing or unknown kit is an error that says `nokit`, and so is a PDK
variable that names any kit but KIT_NAME (unset or empty PDK is KIT_NAME), and a program that is
not on PATH (tool, tools: named)."""
import os
import shutil
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
# Files every step leans on; a kit without them is not the kit we know.
KIT_FILES = [
    "libs.tech/klayout/tech/drc/run_drc.py",
    "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "libs.tech/klayout/tech/lvs/run_lvs.py",
    "libs.tech/klayout/tech/sg13g2.lyp",
    "libs.tech/ngspice/.spiceinit",
    "libs.tech/magic/ihp-sg13g2.magicrc",
    "libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules",
    "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
]


# The kit's standard-cell views the pipe reads (relative to the kit root).
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NoKit(RuntimeError):
    pass


def kit_name():
    """The kit the PDK variable names: unset or empty is ours; anything but KIT_NAME is an error."""
    given = os.environ.get("PDK")
    if given and given != KIT_NAME:
        raise NoKit(f"nokit: PDK={given} is not a kit this project runs on; it runs on {KIT_NAME} "
                    f"alone: unset PDK or set PDK={KIT_NAME}")
    return KIT_NAME


def kit_root():
    kit_name()                               # a wrong PDK fails before anything looks for files
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("nokit: PDK_ROOT is not set (the IHP kit is looked for at $PDK_ROOT/ihp-sg13g2)")
    kit = Path(root) / KIT_NAME
    if not kit.is_dir():
        raise NoKit(f"nokit: {kit} does not exist (PDK_ROOT={root})")
    missing = [f for f in KIT_FILES if not (kit / f).exists()]
    if missing:
        raise NoKit(f"nokit: {kit} lacks " + ", ".join(missing))
    return kit


def kit_path(rel):
    return kit_root() / rel


def tool(name):
    """A program on PATH, or a clear error."""
    return tools([name])[name]


def tools(names):
    """{name: path} of every program of `names` on PATH; one NoKit naming every missing one
    (a grader looks for all it will run before anything is graded)."""
    found = {n: shutil.which(n) for n in names}
    missing = [n for n, p in found.items() if not p]
    if missing:
        raise NoKit("nokit: " + "; ".join(f"the program `{n}` is not on PATH" for n in missing))
    return found


def env():
    """Environment for every tool run: PDK names this project's one kit (KIT_NAME)."""
    e = dict(os.environ)
    e["PDK"] = KIT_NAME
    kit_root()
    return e
