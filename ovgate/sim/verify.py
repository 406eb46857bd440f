"""Vector check: the sampled outputs of each corner's simulation against the Verilog model.

Icarus Verilog runs lib/ovgate.v (as regenerated from the registry) on the same vector
sequences; every sample must equal the model's value and lie within 10 % of a rail. For the
clock gates and latches also: over every step in which the model holds an output, the output
stays within 10 % of that rail the whole step (no glitch); and at 0.5 V a latch holds each
value for HOLD with D at the other value, within 10 % of the rail (no droop).
"""
import fcntl
import json

from .. import cells, paths
from ..tools import run
from . import vectors
from ..views import verilog

SWING = 0.1        # a sample must be within this fraction of VDD from its rail


def testbench(seqs):
    """One Verilog testbench applying every cell's sequence, printing each output per step."""
    lines = ["`timescale 1ns / 1ps", "module tb;"]
    body = []
    for c, seq in seqs.items():
        e = cells.get(c)
        u = c.replace("ovgate__", "")
        lines += [f"    reg {u}_{p};" for p in e["inputs"]] + [f"    wire {u}_{o};" for o in e["outputs"]]
        conn = ", ".join(f".{p}({u}_{p})" for p in e["inputs"] + e["outputs"])
        lines.append(f"    {c} {u} ({conn});")
        body.append(f"        // {c}")
        for k, s in enumerate(seq):
            body += [f"        {u}_{p} = {v};" for p, v in s.items()]
            body.append("        #10;")
            body += [f'        $display("VEC {c} {k} {o} %b", {u}_{o});' for o in e["outputs"]]
    return "\n".join(lines + ["    initial begin"] + body + ["        $finish;", "    end", "endmodule", ""])


def model_values(seqs, wd=None):
    """{(cell, step, output): '0'|'1'|'x'} from Icarus, run in wd (a test's own folder), by
    default build/sim/verilog."""
    wd = wd or paths.stage_dir("sim", "verilog")
    with open(wd / "lock", "w") as lock:       # the stages' parallel checks share the default
        fcntl.flock(lock, fcntl.LOCK_EX)
        (wd / "ovgate.v").write_text(verilog.text())
        (wd / "tb.v").write_text(testbench(seqs))
        run(["iverilog", "-g2005", "-o", "tb.vvp", "ovgate.v", "tb.v"], cwd=wd, log=wd / "iverilog.log")
        out = run(["vvp", "-n", "tb.vvp"], cwd=wd, log=wd / "vvp.log")
    vals = {}
    for line in out.splitlines():
        if line.startswith("VEC "):
            _, c, k, o, v = line.split()
            vals[(c, int(k), o)] = v
    return vals


def _undefined(cell, seq):
    """(step, output) where the reference holds no value yet: a flip-flop before its first
    CLK rise (model and circuit alike start in an unknown state)."""
    if cells.get(cell)["kind"] != "flop":
        return set()
    return {(k, o) for k, out in enumerate(vectors.expected(cell, seq)) for o, q in out.items() if q is None}


def check(results, report=None, workdir=None):
    """Compare every corner's samples with the model. Returns a list of failure strings
    (each naming cell, corner, step, output); writes them and the sample counts to `report`.
    `workdir`: where Icarus runs (model_values)."""
    seqs = {}
    for res in results.values():
        seqs.update(res["sequences"])
    model = model_values(seqs, workdir)
    fails, summary = [], {}
    for corner, res in results.items():
        vdd = res["vdd"]
        for c in res["vec_cells"]:
            n = 0
            undefined = _undefined(c, res["sequences"][c])
            for k, s in enumerate(res["sequences"][c]):
                for o in cells.get(c)["outputs"]:
                    got = res["values"][f"vec/{c}/{k}/{o}"]
                    want = model.get((c, k, o))
                    if want == "x" and (k, o) in undefined:
                        continue
                    logic = 1 if got > vdd / 2 else 0
                    where = f"{c} {corner} step {k} inputs {s} {o}={got:.4g} V"
                    if want not in ("0", "1"):
                        fails.append(f"{where}: Verilog model gives {want}")
                    elif logic != int(want):
                        fails.append(f"{where}: model says {want}")
                    elif abs(got - logic * vdd) > SWING * vdd:
                        fails.append(f"{where}: not within {SWING:.0%} of the rail")
                    n += 1
                    if k and f"vmax/{c}/{k}/{o}" in res["values"] and model.get((c, k - 1, o)) == want \
                            and want in ("0", "1"):
                        rail = int(want) * vdd
                        worst = max((res["values"][f"v{fn}/{c}/{k}/{o}"] for fn in ("min", "max")),
                                    key=lambda x: abs(x - rail))
                        if abs(worst - rail) > SWING * vdd:
                            fails.append(f"{where}: glitch to {worst:.4g} V while the model holds {want}")
            for value in (0, 1):
                if f"holdmin/{c}/{value}/Q" in res["values"]:
                    worst = max((res["values"][f"hold{fn}/{c}/{value}/Q"] for fn in ("min", "max")),
                                key=lambda x: abs(x - value * vdd))
                    if abs(worst - value * vdd) > SWING * vdd:
                        fails.append(f"{c} {corner} hold of {value}: Q reaches {worst:.4g} V")
            summary.setdefault(c, {})[corner] = n
    if report:
        report.write_text(json.dumps(dict(samples=summary, failures=fails), indent=1, sort_keys=True))
    return fails
