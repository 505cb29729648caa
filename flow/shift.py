"""Verilog of the template lab's small block (hand-netlisted): a shift register of N registers with
an inverter pair between them, outputs through the stronger inverter, constants from the tie cell.

    IN -> inv -> reg0's D; reg k's Q_N -> inv -> reg k+1's D; Q k = !Q_N k through the strong
    inverter: Q k = !IN, k + 1 rising CLK edges later
    TIE_HI, TIE_LO from the tie cell; CLK to every register (OpenROAD's CTS builds the tree)

The cells are given by role (onslew.pipeline.labset passes the student's cells); this file
names no cell:
    register (cell, clock, data, output); inv (cell, in, out); strong (cell, in, out);
    tie (cell, high pin, low pin)
"""


def shift(n, register, inv, strong, tie, module="shift"):
    if n < 1:
        raise ValueError("the shift register needs a register")
    rc, ck, dp, qp = register
    ic, ii, io = inv
    sc, si, so = strong
    tc, hi, lo = tie
    ports = ["IN", "CLK"] + [f"Q{k}" for k in range(n)] + ["TIE_HI", "TIE_LO"]
    L = [f"// {n}-stage shift register: Q k = !IN, k + 1 rising CLK edges later",
         f"module {module} ({', '.join(ports)});", "  input IN;", "  input CLK;"]
    L += [f"  output Q{k};" for k in range(n)] + ["  output TIE_HI;", "  output TIE_LO;"]
    L += [f"  wire d{k};" for k in range(n)] + [f"  wire qn{k};" for k in range(n)]
    L.append(f"  {tc} u_tie (.{hi}(TIE_HI), .{lo}(TIE_LO));")
    for k in range(n):
        src = "IN" if k == 0 else f"qn{k - 1}"
        L.append(f"  {ic} u_in{k} (.{ii}({src}), .{io}(d{k}));")
        L.append(f"  {rc} u_reg{k} (.{ck}(CLK), .{dp}(d{k}), .{qp}(qn{k}));")
        L.append(f"  {sc} u_out{k} (.{si}(qn{k}), .{so}(Q{k}));")
    L.append("endmodule")
    return "\n".join(L) + "\n"
