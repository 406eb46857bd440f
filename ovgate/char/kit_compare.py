"""reports/kit_compare.md: each row logic cell beside the kit cell of the same name.

Kit cells are Magic-extracted (with R and C) from the kit GDS into build/kit/; nothing of
the kit leaves build/. Both sides run on one bench per supply, one ngspice session each:
  FO4:     ramp -> shaping copy -> cell -> four copies of the same cell (each with 2 fF)
  delay:   mean of the rise and fall 50 % delays, shaping-copy output to cell output
  energy:  energy from the cell's supply over one full cycle / 2 (per output transition)
  leakage: mean over input states, `op` with gmin lowered (cookbook section 8).
"""
import math
import re
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db

from .. import cells, paths
from ..extract import extract
from ..sim import netlist, ngspice, vectors
from ..sim.corner import LEAK_OPTIONS
from ..tools import FlowError, progress
from .liberty import area, num

KIT = "sky130_fd_sc_hd__"
KIT_LEF = paths.PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
CORNERS = ("tt_025C_1v80", "tt_025C_0v50")
# the kit's hvt pfets make it ~13000x slower at 0.5 V (cookbook section 8): halves ~10x its
# FO4 delay; the step limit resolves our cells, ~10x faster than the kit's there
HALF = {1.8: 5e-9, 0.5: 20e-6}
TMAX = {1.8: 10e-12, 0.5: 10e-9}
EDGE = {1.8: 50e-12, 0.5: 50e-9}
WIRE_CAP = 2e-15
WINDOW = (0.25, 2.0)      # energy integration window, in halves: both edges of one cycle


def kit_name(cell):
    return KIT + cell.split("__", 1)[1]


def kit_area(kcell):
    m = re.search(rf"MACRO {kcell}\n.*?SIZE ([\d.]+) BY ([\d.]+)", KIT_LEF.read_text(), re.S)
    if not m:
        raise FlowError(f"{kcell}: not in the kit LEF {KIT_LEF}")
    return float(m.group(1)) * float(m.group(2))


def extract_kit(kcell):
    """Copy one kit cell out of the kit GDS into build/kit/ and extract it there."""
    out = paths.stage_dir("kit", kcell)
    src = db.Layout()
    src.read(str(paths.KIT_GDS[0]))
    if src.cell(kcell) is None:
        raise FlowError(f"{kcell}: not in the kit GDS {paths.KIT_GDS[0]}")
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(kcell).copy_tree(src.cell(kcell))
    gds = out / f"{kcell}.gds"
    ly.write(str(gds))
    return netlist.canonical(extract(kcell, gds=gds, outdir=out)[1])


def bench(corner, pairs):
    """Deck for every (ours, kit) cell on the FO4 bench, and the RESULT keys it prints."""
    section, temp, vdd = ngspice.CORNERS[corner]
    half, edge = HALF[vdd], EDGE[vdd]
    lines, ctl, incl = [], [], set()
    for k, (cell, spice) in enumerate(c for p in pairs for c in p):
        name = cell.split("__", 1)[1] + ("_kit" if cell.startswith(KIT) else "")
        incl.add(spice)
        ports = netlist.ports(spice, cell)
        pin, out, sense, side = vectors.arcs(pairs[k // 2][0][0])[0]   # the kit cell has the same pins

        def inst(tag, a, y, sup="vdd"):
            nets = {"VPWR": sup, "VPB": sup, "VGND": "0", "VNB": "0", pin: a, out: y}
            nets.update({s: ("vdd" if v else "0") for s, v in side.items()})
            for p in ports:
                nets.setdefault(p, f"{name}_{tag}_{p}")
            return netlist.instance(f"{name}_{tag}", cell, ports, nets)
        lines += [f"Vin_{name} {name}_in 0 PWL(0 0 {half / 2:.6g} 0 {half / 2 + edge:.6g} {vdd} "
                  f"{1.5 * half:.6g} {vdd} {1.5 * half + edge:.6g} 0)",
                  inst("shape", f"{name}_in", f"{name}_a"),
                  f"Vp_{name} vdd {name}_p 0",
                  inst("dut", f"{name}_a", f"{name}_y", f"{name}_p")]
        for j in range(4):
            lines += [inst(f"ld{j}", f"{name}_y", f"{name}_o{j}"), f"C_{name}_{j} {name}_o{j} 0 {WIRE_CAP:g}"]
        for s, v in ((0, 0), (1, vdd)):
            lines += [f"Vl_{name}_{s} vdd {name}_l{s} 0", inst(f"lk{s}", "vdd" if v else "0", f"{name}_lk{s}",
                                                              f"{name}_l{s}")]
        a, y = f"v({name}_a)", f"v({name}_y)"
        first = "RISE" if sense == "positive_unate" else "FALL"
        for i, (ea, ey) in enumerate(((first, "RISE"), ("FALL" if first == "RISE" else "RISE", "FALL"))):
            # the shaping copy inverts or not like the cell: its output edge `ea` drives the cell
            ctl += [f"meas tran d{k}_{i} TRIG {a} VAL={vdd / 2} {ea}=1 TARG {y} VAL={vdd / 2} {ey}=1",
                    f'echo "RESULT cell={cell} q=delay{i} v=$&d{k}_{i}"']
        ctl += [f"meas tran e{k} INTEG i(Vp_{name}) FROM={WINDOW[0] * half:.6g} TO={WINDOW[1] * half:.6g}",
                f'echo "RESULT cell={cell} q=charge v=$&e{k}"']
    leak = []
    for k, (cell, spice) in enumerate(c for p in pairs for c in p):
        name = cell.split("__", 1)[1] + ("_kit" if cell.startswith(KIT) else "")
        leak += [f'echo "RESULT cell={cell} q=leak{s} v=$&i(Vl_{name}_{s})"' for s in (0, 1)]
    tmax = TMAX[vdd]
    deck = ([f"* kit compare {corner}", ngspice.header(section).strip(), f".temp {temp}", ".options klu",
             f"Vdd vdd 0 {vdd}"] + [f".include {s}" for s in sorted(incl)] + lines
            + [".control", f"tran {tmax / 10:.4g} {2 * half:.4g} 0 {tmax:.4g}"] + ctl
            + [LEAK_OPTIONS, "op"] + leak + ["quit", ".endc", ".end", ""])
    return "\n".join(deck)


def measure():
    """{corner: {cell: dict(delay, energy, leakage, area)}} for ours and the kit's."""
    pairs = []
    for c in cells.names(("logic",)):
        k = kit_name(c)
        progress(f"kit compare: {c} beside {k} (extracting the kit cell)")
        pairs.append(((c, netlist.rc_netlist(c)), (k, extract_kit(k))))
    def run(corner):
        progress(f"kit compare: simulating {corner}")
        return ngspice.session(bench(corner, pairs), paths.stage_dir("kit", "sim"), name=corner)[0]
    with ThreadPoolExecutor(len(CORNERS)) as ex:
        sessions = dict(zip(CORNERS, ex.map(run, CORNERS)))
    res = {}
    for corner, rows in sessions.items():
        vdd = ngspice.CORNERS[corner][2]
        r = {}
        for row in rows:
            r.setdefault(row["cell"], {})[row["q"]] = row["v"]
        window = (WINDOW[1] - WINDOW[0]) * HALF[vdd]
        res[corner] = {}
        for c, v in r.items():
            leak = (v["leak0"] + v["leak1"]) / 2 * vdd
            # the window is long at 0.5 V: take the leakage out of the cycle's energy
            res[corner][c] = dict(delay=(v["delay0"] + v["delay1"]) / 2, leakage=leak,
                                  energy=(v["charge"] * vdd - leak * window) / 2,
                                  area=kit_area(c) if c.startswith(KIT) else area(c))
    return pairs, res


def report(pairs, res):
    out = ["# ovgate row cells beside the sky130_fd_sc_hd cells", "",
           "Written by `python -m ovgate kit-compare`. Both sides are Magic RC extractions (ours from",
           "build/gds, the kit's copied out of the kit GDS into build/kit/), simulated together on one",
           "bench per supply (ngspice, kit models tt, 25 C; one session per supply):",
           "", "- FO4 delay: a shaping copy of the cell drives it, it drives four copies of itself",
           f"  (each loaded with {WIRE_CAP * 1e15:g} fF); mean of rise and fall 50 % delays.",
           "- Energy: from the cell's own supply over a full input cycle less its mean leakage over",
           "  that time, halved (per output transition; includes charging its four loads' inputs).",
           "- Leakage: mean of the two input states, `.op` with gmin 1e-18 (the kit cells leak tens of fA at 0.5 V; gmin 1e-15 added 2-13 %).",
           "- Area: ours from the drawn boundary (5.44 um row), the kit's from its LEF (2.72 um row).",
           "", "Ratio = ours / kit.", ""]
    for corner in CORNERS:
        vdd = ngspice.CORNERS[corner][2]
        t_unit, t_scale = ("ps", 1e12) if vdd > 1 else ("ns", 1e9)
        out += [f"## {corner}", "",
                f"| cell | area um2 | kit | ratio | FO4 delay {t_unit} | kit | ratio | energy fJ | kit | ratio "
                f"| leakage pW | kit | ratio |", "|" + "---|" * 13]
        for (c, _), (k, _) in pairs:
            a, b = res[corner][c], res[corner][k]
            cols = []
            for q, s in (("area", 1), ("delay", t_scale), ("energy", 1e15), ("leakage", 1e12)):
                cols += [num(a[q] * s), num(b[q] * s), f"{a[q] / b[q]:.2f}"]
            out.append(f"| {c} vs {k.replace(KIT, '')} | " + " | ".join(cols) + " |")
        gm = {q: math.prod(res[corner][c][q] / res[corner][k][q] for (c, _), (k, _) in pairs) ** (1 / len(pairs))
              for q in ("area", "delay", "energy", "leakage")}
        out += ["", "Geometric mean of the ratios: " + ", ".join(f"{q} {v:.2f}" for q, v in gm.items()) + ".", ""]
    out += ["Why: our cells use nfet_01v8_lvt with pfet_01v8 and 5.44 um rows (wider devices); the kit's",
            "hd cells use nfet_01v8 with pfet_01v8_hvt. The low-threshold devices buy speed near 0.5 V",
            "at the price of leakage.", ""]
    return "\n".join(out)


def write():
    pairs, res = measure()
    p = paths.REPORTS / "kit_compare.md"
    p.write_text(report(pairs, res))
    return p
