"""Icarus Verilog: a testbench compiled with a model and run, in a run folder."""
from pathlib import Path

from onslew.pdk.kit import tool
from onslew.tools.runs import run, ToolError


def icarus(d, tb_lines, model):
    """Write tb_lines to d/tb.v, compile it with the Verilog `model` (iverilog -g2005) and run it
    (vvp). Returns (vvp's exit status, its output). A model that does not compile is a ToolError
    naming the log."""
    d = Path(d)
    (d / "tb.v").write_text("\n".join(tb_lines))
    rc, text = run([tool("iverilog"), "-g2005", "-o", "tb.vvp", "tb.v", str(Path(model).resolve())],
                   d, "iverilog.log")
    if rc != 0:
        raise ToolError(f"iverilog failed on {model} (exit {rc}); see {d / 'iverilog.log'}:\n{text.strip()}")
    return run([tool("vvp"), "-n", "tb.vvp"], d, "vvp.log")
