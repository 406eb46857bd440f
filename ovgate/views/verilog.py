"""lib/ovgate.v: a Verilog functional model of every cell, from the registry.

As the kit's models: outputs, then inputs, then (with USE_POWER_PINS) VPWR VGND VPB VNB;
with power pins an output is X unless VPWR is 1 and VGND is 0 (the kit's pwrgood check).
A cell entry may give its own module body as `verilog` (study cells with state); otherwise
each output is assigned its `function`.
"""
from .. import cells, paths
from ..sim.netlist import SUPPLIES

HEADER = """// ovgate functional models, written by `python -m ovgate verilog` from the cell registry.
`timescale 1ns / 1ps
"""


def module(cell):
    e = cells.get(cell)
    pins = e["outputs"] + e["inputs"]
    lines = ["`celldefine", f"module {cell} ("]
    lines.append("    " + ", ".join(pins) if pins else "")
    lines += ["`ifdef USE_POWER_PINS", ("    , " if pins else "    ") + ", ".join(SUPPLIES), "`endif", ");"]
    lines += [f"    output {p};" for p in e["outputs"]] + [f"    input {p};" for p in e["inputs"]]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    inout {p};" for p in SUPPLIES]
    lines += ["    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);", "`else",
              "    wire pwrgood = 1'b1;", "`endif"] if e["outputs"] else ["`endif"]
    if "verilog" in e:
        body = e["verilog"].strip().splitlines()
        lines += [f"    {l}" for l in body]
        for o in e["outputs"]:
            if f"{o}_fn" not in e["verilog"]:
                raise ValueError(f"{cell}: its verilog body must drive {o}_fn (the output before the power check)")
    else:
        lines += [f"    wire {o}_fn = {f};" for o, f in e.get("function", {}).items()]
        missing = [o for o in e["outputs"] if o not in e.get("function", {})]
        if missing:
            raise ValueError(f"{cell}: no function for outputs {missing}")
    lines += [f"    assign {o} = pwrgood ? {o}_fn : 1'bx;" for o in e["outputs"]]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(l for l in lines if l != "")


def text():
    return HEADER + "\n" + "\n\n".join(module(c) for c in cells.names()) + "\n"


def write(path=None):
    path = path or paths.LIB / "ovgate.v"
    path.write_text(text())
    return path
