"""Icarus Verilog: a testbench compiled with models and run, in a run folder."""
from pathlib import Path

from onslew.pdk.kit import tool
from onslew.tools.runs import run, ToolError


def icarus(d, tb_lines, models, gen=("-g2005",), defines=()):
    """Write tb_lines to d/tb.v, compile it with the Verilog `models` (a file or a list;
    iverilog's flags `gen`, `defines` as -D) and run it (vvp). Returns (vvp's exit status, its output).
    Models that do not compile are a ToolError naming the log."""
    d = Path(d)
    (d / "tb.v").write_text("\n".join(tb_lines))
    models = [models] if isinstance(models, (str, Path)) else list(models)
    rc, text = run([tool("iverilog"), *gen, *[f"-D{x}" for x in defines], "-o", "tb.vvp", "tb.v",
                    *[str(Path(m).resolve()) for m in models]], d, "iverilog.log")
    if rc != 0:
        raise ToolError(f"iverilog failed on {', '.join(map(str, models))} (exit {rc}); see "
                        f"{d / 'iverilog.log'}:\n{text.strip()}")
    return run([tool("vvp"), "-n", "tb.vvp"], d, "vvp.log")
