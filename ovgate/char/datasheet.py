"""One datasheet per cell: build/datasheets/<cell>.md with a layout picture, and the same
text without the picture for datasheets/<cell>.md (committed).

Figures come from the corner simulations in build/sim/ (ovgate.sim.corner): delays and
energy interpolated in the characterization tables at a fan-out-of-4 load, leakage per
input state, and for study cells the delays measured on the vector run.
"""
import functools
import os
import re
from pathlib import Path

import jinja2
import klayout.lay as lay
from scipy.interpolate import RegularGridInterpolator

from .. import cells, paths
from ..check import nologic
from ..sim import corner as simcorner
from ..sim import ngspice, vectors
from ..sim.vectors import liberty_function
from ..template import H
from . import liberty
from .liberty import num

KIND_TEXT = {
    "logic": "Row logic cell, characterized in lib/ovgate__tt_025C_0v50.lib and lib/ovgate__tt_025C_1v80.lib.",
    "tie": "Tie cell: constant outputs. Liberty: area, leakage and pins only.",
    "tap": "Well tap: ties the nwell to VPWR and the substrate to VGND. No transistors.",
    "fill": "Filler: rails and wells only. No transistors.",
    "decap": "Decoupling capacitor between VPWR and VGND. Liberty: area, leakage and pins only.",
    "study": ("Study cell (footless domino, keeper study): Verilog model and vector checks, no Liberty. "
              "Delays below are from the vector run, outputs loaded with "
              f"{simcorner.VEC_LOAD * 1e15:g} fF."),
}
KIND_TEXT.update({
    "icg": ("Integrated clock gate, pins as sky130_fd_sc_hd__dlclkp: GCLK = CLK & (GATE held from the "
            "last CLK-low phase). Characterized in lib/ovgate__tt_025C_0v50.lib and _1v80.lib "
            "(clock_gating_integrated_cell); vector checks with glitch-free GATE changes while CLK is high."),
    "latch": ("Transparent latch, pins as sky130_fd_sc_hd__dlxtp: Q follows D while GATE is high. Verilog "
              "model, characterized in lib/ovgate__tt_025C_0v50.lib and _1v80.lib (latch group); vector "
              "checks with D changing in both phases and a 1 ms hold at 0.5 V."),
    "flop": ("Positive-edge D flip-flop, pins as sky130_fd_sc_hd__dfxtp: Q takes D at each CLK rise. Verilog "
             "model, characterized in lib/ovgate__tt_025C_0v50.lib and _1v80.lib (ff group); vector checks "
             "with D changing while CLK is high and while it is low (no transparency) and a 1 ms hold at 0.5 V."),
})
DOMINO_TEXT = (" Domino gate: it cannot block a GATE rise while CLK is high, and after a GATE fall while "
               "CLK is high its dynamic node floats, so GATE must change only while CLK is low (setup to "
               "the CLK rise, hold to the CLK fall).")
LYP = paths.PDK / "libs.tech/klayout/tech/sky130A.lyp"
PIXELS = 600                 # picture height


def picture(cell, out):
    """PNG of the cell's GDS, the kit's layer colours, height PIXELS."""
    gds = paths.gds(cell)
    if not gds.exists():
        raise FileNotFoundError(f"{cell}: {gds} missing; run 'python -m ovgate draw {cell}'")
    w = cells.get(cell)["draw"]().width
    return gds_picture(gds, out, max(160, int(PIXELS * w / H)), PIXELS)


def gds_picture(gds, out, width, height):
    """PNG of a GDS's top cell, the whole hierarchy, the kit's layer colours."""
    v = lay.LayoutView()
    v.load_layout(str(gds))
    v.load_layer_props(str(LYP))
    v.max_hier()
    v.zoom_fit()
    v.save_image(str(out), width, height)
    return out


def md_table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    return "\n".join(lines + ["| " + " | ".join(map(str, r)) + " |" for r in rows])


def fo4_point(t, cin_pf, slew_index=1):
    """Delays (ns) and energy per output transition (fJ) at load 4 x Cin, the second slew."""
    slews, loads = t["slews"], t["loads"]
    load = 4 * cin_pf

    def at(q):
        f = RegularGridInterpolator((slews, loads), t[q], bounds_error=False, fill_value=None)
        return float(f([[slews[slew_index], load]])[0])
    return dict(load=load, slew=slews[slew_index], rise=at("cell_rise"), fall=at("cell_fall"),
                tr=at("rise_transition"), tf=at("fall_transition"),
                energy=(at("rise_power") + at("fall_power")) / 2 * 1e3)


def context(cell, results):
    e = cells.get(cell)
    lc = {c: results[c] for c in simcorner.LIBERTY_CORNERS}
    by_v = {round(r["vdd"], 2): r for r in lc.values()}
    w = cells.get(cell)["draw"]().width
    ctx = dict(name=cell, kind_text=KIND_TEXT[e["kind"]], area=liberty.area_text(cell), width=num(w),
               height=num(H), functions=[(o, liberty_function(f).replace("|", "\\|")) for o, f in e.get("function", {}).items()],
               delay_text="", extra="")
    pins, delays, leakage, heads = [], [], [], []
    tables = {v: liberty.arc_tables(r, cell) for v, r in by_v.items()} if e["kind"] == "logic" else {}
    sequential = e["kind"] in vectors.SEQUENTIAL
    for p in e["inputs"]:
        if sequential:
            caps = {v: sum(liberty.quiet(r, cell, p)[0]) / 2 * 1e3 for v, r in by_v.items()}
        else:
            caps = {v: next(((a["rise_cap"] + a["fall_cap"]) / 2 * 1e3 for a in t if a["pin"] == p), None)
                    for v, t in tables.items()}
        pins.append((p, "input", num(caps[0.5]) if caps else "-", num(caps[1.8]) if caps else "-"))
    pins += [(o, "output", "-", "-") for o in e["outputs"]]
    pins += [(s, "supply" if s in ("VPWR", "VGND") else "well", "-", "-") for s in ("VPWR", "VGND", "VPB", "VNB")]
    if e["kind"] == "logic":
        heads = ["corner", "arc", "load (fF)", "input slew (ns)", "delay rise (ns)", "delay fall (ns)",
                              "transition rise (ns)", "transition fall (ns)", "energy per transition (fJ)"]
        ctx["delay_text"] = ("Interpolated in the characterization tables at a fan-out-of-4 load (4 x the cell's "
                             "own input capacitance) and the second slew index; energy = supply energy per "
                             "output transition, internal plus C V^2 / 2.")
        for v in sorted(tables):
            r = by_v[v]
            for t in tables[v]:
                cin = next((a["rise_cap"] + a["fall_cap"]) / 2 for a in tables[v] if a["pin"] == t["pin"])
                f = fo4_point(t, cin)
                energy = f["energy"] + 0.5 * f["load"] * v * v * 1e3
                delays.append((r["corner"], f"{t['pin']}->{t['out']}", num(f["load"] * 1e3), num(f["slew"]),
                               num(f["rise"]), num(f["fall"]), num(f["tr"]), num(f["tf"]), num(energy)))
        ctx["extra"] = balance(cell, results)
    elif sequential:
        ctx["extra"] = seq_figures(cell, e, by_v)
        heads = ["corner", "arc", "output rise (ns)", "output fall (ns)"]
        ctx["delay_text"] = ("Vector run at every checked corner, outputs loaded with "
                             f"{simcorner.VEC_LOAD * 1e15:g} fF: mean over the steps in which the input moves the output.")
        if e.get("domino"):
            ctx["kind_text"] += DOMINO_TEXT
        for name, r in results.items():
            arcs = vector_delays(r, cell)
            for pin, o in sorted({(p, o) for p, o, _ in arcs}):
                delays.append((name, f"{pin} -> {o}", *(num(arcs[(pin, o, up)]) if (pin, o, up) in arcs else "-"
                                                        for up in (True, False))))
    elif e["kind"] == "study":
        heads = ["corner", "evaluate: data -> Y rise (ns)", "precharge: CLK -> Y fall (ns)"]
        ctx["delay_text"] = "Mean over the vector steps that move the output (one input high at a time)."
        for name, r in results.items():
            up, down = [], []
            for k, val in r["values"].items():
                if k.startswith(f"vdelay/{cell}/"):
                    step, o = int(k.split("/")[2]), k.split("/")[3]
                    rising = r["values"][f"vec/{cell}/{step}/{o}"] > r["vdd"] / 2
                    (up if rising else down).append(val)
            if up and down:
                delays.append((name, num(sum(up) / len(up) * 1e9), num(sum(down) / len(down) * 1e9)))
    if cell in by_v[0.5]["leak_states"]:
        for k, s in enumerate(by_v[0.5]["leak_states"][cell]):
            val = {v: by_v[v]["values"][f"leak/{cell}/{k}"] * v * 1e12 for v in by_v}
            leakage.append((liberty.when(s) or "(no inputs)", num(val[0.5]), num(val[1.8])))
    simulated = e["kind"] in simcorner.VECTOR_KINDS + simcorner.LEAK_KINDS
    ctx["source"] = "Area from the drawn cell boundary; no transistors" + UNSIMULATED.get(e["kind"], ", nothing to simulate.") \
        if not simulated else (
        f"`python -m ovgate sim`: one ngspice session per corner on the Magic RC extraction "
        f"`build/ext/{cell}/{cell}_rc.spice` (kit models, corners {', '.join(results)}); results in "
        "`build/sim/<corner>/results.json`. Area from the drawn cell boundary. "
        + ("Leakage: each state it may hold, written and then held in a transient with gmin 1e-18."
           if leakage and sequential else "Leakage: `.op` per input state with gmin 1e-18." if leakage else ""))
    ctx["extra"] += signoff_section(cell, signoff_points()) + stated_section(cell, e["kind"])
    ctx.update(pins=md_table(["pin", "direction", "capacitance 0.5 V (fF)", "capacitance 1.8 V (fF)"], pins),
               delays=md_table(heads, delays) if delays else "",
               leakage=md_table(["state", "0.5 V (pW)", "1.8 V (pW)"], leakage) if leakage else "")
    return ctx


def vector_delays(r, cell):
    """Mean vector-run delay (ns) of each (input, output, output rising) over the steps in
    which that input moves the output."""
    e, seq, arcs = cells.get(cell), r["sequences"][cell], {}
    for k, val in r["values"].items():
        if k.startswith(f"vdelay/{cell}/"):
            step, o = int(k.split("/")[2]), k.split("/")[3]
            pin = next(p for p in e["inputs"] if seq[step][p] != seq[step - 1][p])
            up = r["values"][f"vec/{cell}/{step}/{o}"] > r["vdd"] / 2
            arcs.setdefault((pin, o, up), []).append(val)
    return {a: sum(v) / len(v) * 1e9 for a, v in arcs.items()}


def balance(cell, results):
    """Rise against fall of each arc at 0.5 V, typical and slow (the vector run): the balance
    near threshold, where the series pfets of a nor2 are the hard case."""
    rows = []
    for name, r in results.items():
        if r["vdd"] > 1 or not name.startswith(("tt", "ss")):
            continue
        arcs = vector_delays(r, cell)
        for pin, o in sorted({(p, o) for p, o, _ in arcs}):
            up, down = arcs.get((pin, o, True)), arcs.get((pin, o, False))
            rows.append((name, f"{pin}->{o}", num(up) if up else "-", num(down) if down else "-",
                         f"{up / down:.2f}" if up and down else "-"))
    return "\n".join(["## Rise and fall at 0.5 V", "",
                      f"Vector run (every input transition), output loaded with {simcorner.VEC_LOAD * 1e15:g} fF, "
                      f"input edges {results[simcorner.LIBERTY_CORNERS[0]]['timing']['vec_edge'] * 1e9:g} ns: "
                      "mean 50 % delay of the steps in which the input moves the output.", "",
                      md_table(["corner", "arc", "rise (ns)", "fall (ns)", "rise / fall"], rows), ""])


def seq_figures(cell, e, by_v):
    """The Liberty figures of a clock gate or latch: its arcs at 4 fF per drive unit and the
    second slew, the energy of an enabled and of a gated-off cycle, its constraints."""
    drive = int(cell.rsplit("_", 1)[1])
    load = 4e-3 * drive                  # pF
    rows, cons = [], []
    for v in sorted(by_v):
        r = by_v[v]
        arcs = liberty.arc_tables(r, cell) + ([liberty.edge_tables(r, cell)] if e["kind"] in simcorner.EDGE_KINDS else [])
        slew_i = 1
        for t in arcs:
            f = fo4_point(t, load / 4, slew_i)
            energy = f["energy"] * 2 + f["load"] * v * v * 1e3         # a full cycle: both edges
            rows.append((r["corner"], f"{t['pin']} -> {t['out']}", num(f["load"] * 1e3), num(f["slew"]),
                         num(f["rise"]), num(f["fall"]), num(energy)))
        if e["kind"] == "icg":
            _, quiet = liberty.quiet(r, cell, "CLK")
            rows.append((r["corner"], "CLK, GATE low (gated off)", "-", num(r["timing"]["slews"][slew_i]), "-", "-",
                         num((quiet["rise"][slew_i] + quiet["fall"][slew_i]) * 1e3)))
        cons.append((r["corner"], *(num(r["values"][f"cons/{cell}/{c}"] * 1e9) if f"cons/{cell}/{c}" in r["values"] else "-"
                                    for c in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_high", "pulse_low"))))
    clock, data = e["clock"], next(p for p in e["inputs"] if p != e["clock"])
    edge = "fall" if e["kind"] == "latch" else "rise"
    hold_ref = "fall" if e.get("domino") else edge
    return "\n".join([
        "## Liberty figures", "",
        f"From the characterization tables, at {4:g} fF per drive unit ({load * 1e3:g} fF) and the second input "
        "slew; energy per cycle = supply energy of both output edges, internal plus C V^2.", "",
        md_table(["corner", "arc", "load (fF)", "input slew (ns)", "delay rise (ns)", "delay fall (ns)",
                  "energy per cycle (fJ)"], rows), "",
        "## Timing constraints (ns)", "",
        f"Setup of {data} to the {clock} {edge}, hold to the {clock} {hold_ref} (rising / falling {data}), "
        f"minimum {clock} pulse widths: bisection of the output's pass/fail, sim/constraints.py.", "",
        md_table(["corner", f"setup {data} rise", f"setup {data} fall", f"hold {data} rise", f"hold {data} fall",
                  f"{clock} high min", f"{clock} low min"], cons), ""])


@functools.lru_cache(maxsize=1)
def signoff_points():
    """{corner: (spotcheck.table_points of its committed Liberty, {left-out cell: why})} of every
    sign-off corner with a file in lib/ (`make corners` writes them)."""
    from .spotcheck import table_points
    out = {}
    for c in simcorner.SIGNOFF_CORNERS:
        f = paths.LIB / f"ovgate__{c}.lib"
        if f.exists():
            text = f.read_text()
            out[c] = table_points(text), dict(re.findall(r"^/\* (\S+) is left out: (.*?) \*/$", text, re.M))
    return out


# a cell without transistors: where its figures come from
UNSIMULATED = {"tap": ": its ties are measured in a row with an inverter (above).",
               "fill": ": its capacitance and leakage between the rails are measured on its extraction (above)."}
# why a cell between the rails leaks nothing
NOTHING_LEAKS = {
    "decap": "The kit's models have no gate tunnelling and each device's source, drain and bulk sit on one net: "
             "nothing leaks.",
    "fill": "No devices: its extraction (the test's own: `make` extracts only the cells LVS checks) is six linear "
            "capacitors among its four ports, the same at every corner (between the rails: VPWR to the substrate, the "
            "nwell to the substrate, VGND to the nwell, rail to rail), and nothing conducts between them."}


def stated_section(cell, kind):
    """Markdown: the stated DC figures of a cell with no logic (check/nologic.py), which
    tests/test_nologic.py re-measures, or "" for any other cell."""
    head = ["## Stated DC figures", "",
            f"Re-measured by `tests/test_nologic.py` on the Magic RC extraction (check/nologic.py), within "
            f"{nologic.TOLERANCE * 100:g} % of these; copies just past each limit fail the same check.", ""]
    if cell in nologic.CAP:
        rows = [(c, num(ngspice.CORNERS[c][2]), num(cap * 1e15), f"below {nologic.LEAK_FLOOR:g} A (0)")
                for c, cap in nologic.CAP[cell].items()]
        return "\n".join(head + [
            f"Capacitance VPWR-VGND: small-signal, `ac` at {nologic.AC_FREQ / 1e6:g} MHz on the DC bias, VPB on "
            "VPWR and VNB on VGND. Leakage: `.op`, the current returned through VGND and VNB. " + NOTHING_LEAKS[kind], "",
            md_table(["corner", "VPWR (V)", "capacitance (fF)", "leakage"], rows), ""])
    if kind == "tap":
        rows = [(rail, f"{nologic.BULK[rail]} bulk ({'nwell' if rail == 'VPWR' else 'substrate'})", num(r))
                for rail, r in nologic.TIES.items()]
        return "\n".join(head + [
            f"Ties: {nologic.ROW_CELL} between two taps, flattened, its RC extraction's resistance from each rail's "
            f"port to the device bulk it ties ({nologic.TIE_PROBE * 1e3:g} mV between them, every corner the same); "
            "without the taps' contacts the bulks float.", "",
            md_table(["rail", "reaches", "resistance (Ohm)"], rows), ""])
    return ""


def signoff_section(cell, points):
    """Markdown: the cell's first delay arc at the middle point of each sign-off corner's table
    (that corner's own slew index, the same loads), or why the corner's file has no model of it."""
    rows = []
    for c, (pts, left) in points.items():
        if cell in pts:
            p = pts[cell]
            rows.append((c, f"{p['pin']} -> {p['out']}", num(p["slew"]), num(p["load"] * 1e3), num(p["rise"]), num(p["fall"])))
        elif cell in left:
            rows.append((c, "not modelled: " + left[cell].split(" (")[0] + " (its header says what fails)", "-", "-", "-", "-"))
    if not rows:
        return ""
    return "\n".join(["", "## Sign-off corners", "",
                      "The first delay arc at the middle point of each corner's table in lib/ovgate__<corner>.lib "
                      "(`make corners`; each corner's own slew index, the same loads).", "",
                      md_table(["corner", "arc", "input slew (ns)", "load (fF)", "delay rise (ns)", "delay fall (ns)"], rows),
                      ""])


def render(ctx, picture_name=None):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(liberty.TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return env.get_template("datasheet.md.j2").render(picture=picture_name, **ctx)


def write_all(results, install=False, outdir=None):
    """Every datasheet with its picture into outdir (build/datasheets by default); `install`: the
    text also into datasheets/."""
    out = outdir or paths.stage_dir("datasheets")
    written = []
    for cell in cells.names():
        ctx = context(cell, results)
        png = picture(cell, out / f"{cell}.png")
        (out / f"{cell}.md").write_text(render(ctx, os.path.basename(png)))
        if install:
            d = paths.ROOT / "datasheets"
            d.mkdir(exist_ok=True)
            (d / f"{cell}.md").write_text(render(ctx))
        written.append(out / f"{cell}.md")
    return written
