"""One ngspice session per corner: vector checks, characterization and leakage of every cell.

Every cell is instantiated from its Magic RC extraction in one deck:
- vector instances: a PWL per input stepping through vectors.sequence(), outputs sampled
  at the end of each step (and the delay of each output change measured);
- characterization instances (Liberty corners only): one per logic arc and load, the
  input rising then falling; one transient per input slew (the PWLs altered in place);
- leakage instances: one per cell and input state, read by `op` with gmin lowered
  (cookbook section 8: the default gmin swamps 0.5 V leakage); a clock gate's, latch's or
  flip-flop's held states by a transient; at the sign-off corners every state written and
  relaxed (Relaxed).
Results go to build/sim/<corner>/results.json.
"""
import itertools
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial

from .. import cells, paths
from ..tools import FlowError, progress
from . import constraints, netlist, ngspice, vectors

LIBERTY_CORNERS = ("tt_025C_0v50", "tt_025C_1v80")
# every corner with a Liberty (issue 16, `make corners`; the tt two come from the sim stage): at
# 0.5 V typical, slow and fast at -40 and 100 C and the supply tolerance a sign-off derates by,
# at 1.8 V the kit's own corners
SIGNOFF_CORNERS = ("tt_025C_0v50", "ss_n40C_0v50", "ss_100C_0v50", "ff_n40C_0v50", "ff_100C_0v50",
                   "ss_n40C_0v45", "ff_n40C_0v55", "tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95")
# typical and both slow corners at each supply: the slower one is named in the report
CHECK_CORNERS = LIBERTY_CORNERS + ("ss_100C_0v50", "ss_n40C_0v50", "ss_100C_1v80", "ss_n40C_1v80")
VECTOR_KINDS = ("logic", "tie", "study", "icg", "latch", "flop")
# the ratioed writes of the clock gates and latches must also win at ff, cold and hot (issue 11);
# these corners run their vectors only and are judged apart (reports/clock_gates.md, tests)
ROBUST_CORNERS = ("ff_n40C_0v50", "ff_100C_0v50")
LEAK_KINDS = ("logic", "tie", "decap", "icg", "latch", "flop")
CHAR_KINDS = ("logic", "icg", "latch", "flop")
EDGE_KINDS = ("latch", "flop")   # an output arc from the clock edge (add_edges, EDGE_BENCH) besides add_arcs' arcs
VEC_LOAD = 5e-15                 # F on every vector output: a few gate inputs
HOLD = 1e-3                      # s a latch (a flip-flop's slave) holds at 0.5 V (issue 11: no droop beyond 10 %)

# time scale per supply: the 0.5 V cells are about 1000x slower (cookbook section 8).
# Characterization transients run with trtol=1 (CHAR_OPTIONS) and a maximum step `tmax` of
# `half`/20: against a reference at tmax = half/1200 (icg_cfb_4 at tt 0.5 V), the delay is
# within 0.4 %, the energy 0.3 % and the 20-80 % transition at the smallest load 7.6 %, where
# the default trtol with tmax = half/240 gave 0.15 %, 2 % and 18 %, in 1.7x the time
TIMING = {
    1.8: dict(vec_step=5e-9, vec_edge=50e-12, leak_hold=20e-6,
              slews=(0.01, 0.04, 0.15, 0.5, 1.5),           # ns, 20-80 %
              half=8e-9, tmax=0.4e-9),
    0.5: dict(vec_step=10e-6, vec_edge=50e-9, leak_hold=2e-3,
              slews=(10.0, 40.0, 150.0, 500.0, 1500.0),
              half=12e-6, tmax=0.6e-6),
}
CHAR_OPTIONS = "option trtol=1"
# cold ss at 0.5 V is ~30x slower than tt (inv_2 on 5 fF: 1.2 us against 40 ns; the
# svt pfet is then deep below threshold), and the ratioed write of the tg latch fights its
# feedback there for 100 to 300 us (100 us steps failed, 300 us passed): its steps are 30x longer
SLOW_STEP = {("ss", 0.5): 30, ("ss", 0.45): 100}     # at 0.45 V the tg write took 2.2x its 0.5 V time
# the characterization's time scale at a corner against tt at its supply: the edge window
# `half`, its step limit and the slew index (so the corner's Liberty index) are multiplied by
# it, and each corner's tables cover its own edges in as many time steps as tt's. The 1-2-5
# step at or above the ratio to tt of buf_16's and icg_cfb_4's delays on their largest load,
# rise and fall (measured; dlx_tg_1's D->Q in brackets): ss_n40C_0v50 111-146x (143-309x),
# ss_n40C_0v45 370-507x (412-687x), ff_n40C_0v50 5.4-12.5x, ff_n40C_0v55 2.4-5.1x,
# ss_100C_0v50 0.05-0.42x (0.04-0.6x), ff_100C_0v50 0.006-0.034x, ss_n40C_1v60 1.2-1.6x,
# ff_n40C_1v95 0.77-0.88x (scale 1)
TIME_SCALE = {"ss_n40C_0v50": 200, "ss_n40C_0v45": 500, "ff_n40C_0v50": 20, "ff_n40C_0v55": 10,
              "ss_100C_0v50": 0.5, "ff_100C_0v50": 0.05, "ss_n40C_1v60": 2}
LOAD_PER_UM = 0.1e-12            # F per um of output transistor width: the largest load
LOAD_STEPS = (0.005, 0.02, 0.08, 0.3, 1.0)   # fractions of the largest load
SLEW_FRACTION = 0.6              # a 20-80 % slew is 0.6 of the full linear ramp
VEC_POINTS = 10                  # least time points per vector step
SETTLE = 0.1                     # first edge at this fraction of `half`
LEAK_OPTIONS = "option gmin=1e-18 abstol=1e-18 reltol=1e-4"   # below every leakage read
# the held states' transient: abstol 1e-18 stalled at 1.8 V ("timestep too small" at a write
# edge); these cells leak picoamperes or more in every state, 1e-15 A is 0.1 % of that
HELD_OPTIONS = "option gmin=1e-18 abstol=1e-15 reltol=1e-4"
LEAK_FLOOR = 1e-16               # A: below it an .op reading is solver noise, recorded as 0
                                 # (the tie cell, both devices on, read -4e-18 and -1.5e-17 A;
                                 # decap_8 leaks nothing the models know: check/nologic.py)
# the leakage `.op` reads the supply current on the capacitance-only extraction: a double holding
# a node near VPWR resolves it to 1e-16 V, which through the RC extraction's 0.1 Ohm rail
# resistors is 1e-15 A of rounding (decap_8 read 6.3e-16 A at tt 0.5 V and 4.1e-15 A at 1.8 V,
# nand2_2 moved by 1.6 %, 6.6e-15 A, against the same `.op` on the C extraction); at DC its
# resistors carry nothing the figures need
# at the sign-off corners (`make corners`) each cell's leakage, every state, is read by Relaxed:
# the .op of all cells in one circuit found no solution at the ss cold corners (ngspice's last
# resort, a transient op, ended unsettled: -100 nA), nor did mux2_1's eight states in one circuit
# at ss_n40C_1v60, nor mux2_1's state 4 alone at ss_n40C_0v45; at ss, cold, below 1 V the held
# states leak femtoamperes, below what the held transient resolves (readings of -3.7e-14..1e-13 A
# at ss_n40C_0v50), abstol 1e-18 stalled it at its first write, as at 1.8 V, and an .op from a
# .nodeset of the stored value found half-way (metastable) solutions of the latches' loops
WRITTEN = 3                      # vector steps of Relaxed's writing transient: write, close, the state held a step
LOST = 0.1                       # of the supply: an output further from its held value lost the state
RELAX_STOP = 1e3                 # s a written state relaxes (Relaxed): femtoamperes into femtofarads
                                 # settle its floating nodes in seconds at ss cold (SETTLED checks it)
SETTLED = 0.05                   # its mean current over the last two decades: apart by at most this


def timing(vdd, section="tt", corner=None):
    t = dict(TIMING[min(TIMING, key=lambda v: abs(v - vdd))])
    t["vec_step"] *= SLOW_STEP.get((section, vdd), 1)
    s = TIME_SCALE.get(corner, 1)
    if s != 1:
        t.update(half=t["half"] * s, tmax=t["tmax"] * s, slews=tuple(round(x * s, 9) for x in t["slews"]))
    return t


def loads(cell):
    """Load index (F) of a cell: scaled by the width driving its first output."""
    e = cells.get(cell)
    w = netlist.output_width(netlist.rc_netlist(cell), cell, e["outputs"][0])
    return [round(f * w * LOAD_PER_UM, 18) for f in LOAD_STEPS]


class Deck:
    def __init__(self, corner, prefix="m", extraction="rc"):
        self.section, self.temp, self.vdd = ngspice.CORNERS[corner]
        self.extraction = extraction        # of every cell it instantiates (netlist.rc_netlist)
        self.corner = corner
        self.lines, self.includes = [], set()
        self.meas = []          # (control line, meas name, key) in order
        self.ramps = []         # characterization input sources: (name, points for a slew)
        self.nodesets = []      # .nodeset lines: the state a clock gate or latch starts from
        self.n, self.prefix = 0, prefix     # measure names: prefix and number, unique per session

    def add(self, cell, inst, nets, spice=None):
        """An instance of `cell` from its extraction (the deck's: RC, or `c` for a DC figure), or
        from the netlist `spice` (a kit cell's)."""
        sp = spice or netlist.rc_netlist(cell, self.extraction)
        self.includes.add(sp)
        nets = dict(nets, VGND="0", VNB="0")
        self.lines.append(netlist.instance(inst, cell, netlist.ports(sp, cell), nets))

    def supply(self, inst):
        """A 0 V ammeter feeding one instance's VPWR and VPB; returns its net and source."""
        self.lines.append(f"Vp_{inst} vdd p_{inst} 0")
        return f"p_{inst}", f"Vp_{inst}"

    def measure(self, spec, key):
        self.n += 1
        name = f"{self.prefix}{self.n}"
        self.meas.append((f"meas tran {name} {spec}", name, key))

    def netlist(self, title, save=()):
        """The circuit's text; `save`: the only vectors a transient keeps (a session holds the
        plot of every step until the circuit is removed)."""
        return "\n".join([f"* {title}", ngspice.header(self.section).strip(), f".temp {self.temp}", ".options klu",
                          f"Vdd vdd 0 {self.vdd}"] + [f".include {p}" for p in sorted(map(str, self.includes))]
                         + self.lines + [f".nodeset {n}" for n in self.nodesets]
                         + ([".save " + " ".join(save)] if save else []) + [".end", ""])


def drive(d, cell, inst, seq, step, edge):
    """An instance of `cell` whose inputs step through `seq` (one state per step) and whose
    outputs carry VEC_LOAD; returns the instance name."""
    e = cells.get(cell)
    v = d.vdd
    p, _ = d.supply(inst)
    nets = dict(VPWR=p, VPB=p)
    for pin in e["inputs"]:
        pts, prev = [(0, seq[0][pin] * v)], seq[0][pin]
        for k, st in enumerate(seq[1:], 1):
            if st[pin] != prev:
                pts += [(k * step, prev * v), (k * step + edge, st[pin] * v)]
                prev = st[pin]
        net = f"{inst}_{pin}"
        d.lines.append(f"V{net} {net} 0 {ngspice.pwl(pts)}")
        nets[pin] = net
    for o in e["outputs"]:
        net = f"{inst}_{o}"
        nets[o] = net
        d.lines.append(f"C{net} {net} 0 {VEC_LOAD:g}")
    d.add(cell, inst, nets)
    return inst


def add_vectors(d, cell, t):
    e = cells.get(cell)
    seq = vectors.sequence(cell)
    step, edge, v = t["vec_step"], t["vec_edge"], d.vdd
    inst = drive(d, cell, f"vec_{cell}", seq, step, edge)
    sequential = e["kind"] in vectors.SEQUENTIAL
    expect = (vectors.expected(cell, seq) if sequential else
              [vectors.outputs(cell, s) for s in seq] if "function" in e else None)
    for k in range(len(seq)):
        for o in e["outputs"]:
            d.measure(f"find v({inst}_{o}) at={(k + 1) * step - edge:.6g}", ("vec", cell, k, o))
            if sequential and k:
                # the whole step, for the glitch check where the model holds the output
                for fn in ("max", "min"):
                    d.measure(f"{fn} v({inst}_{o}) from={k * step:.6g} to={(k + 1) * step:.6g}",
                              (f"v{fn}", cell, k, o))
            moved = [p for p in e["inputs"] if seq[k][p] != seq[k - 1][p]] if k else []
            if moved and expect and expect[k][o] != expect[k - 1][o] and expect[k - 1][o] is not None:
                # delay of each output change: from the input edge to the output crossing
                d.measure(f"TRIG v({inst}_{moved[0]}) VAL={v / 2} TD={k * step:.6g} CROSS=1 "
                          f"TARG v({inst}_{o}) VAL={v / 2} TD={k * step:.6g} CROSS=1", ("vdelay", cell, k, o))
    if e.get("domino"):
        vio = vectors.violation(cell)
        inst = drive(d, cell, f"vio_{cell}", vio, step, edge)
        for k in range(len(vio)):
            d.measure(f"max v({inst}_GCLK) from={k * step:.6g} to={(k + 1) * step:.6g}", ("vio", cell, k, "GCLK"))
    return len(seq) * step


def store(cell, q):
    """Two input states that leave a clock gate, latch or flip-flop holding q: written with
    its clock open, then the clock closed (a flip-flop: D set while CLK is low, then a CLK rise)."""
    e = cells.get(cell)
    write = {"icg": dict(CLK=0, GATE=q), "latch": dict(GATE=1, D=q), "flop": dict(CLK=0, D=q)}[e["kind"]]
    return [write, dict(write, **{e["clock"]: 1 - write[e["clock"]]})]


def add_hold(d, cell, t):
    """A latch (a flip-flop) written with each value, then held opaque (CLK low: the slave
    holds) for HOLD while D takes the other value: Q's excursion over the hold (the leakage
    against the storage). Returns the end."""
    step, edge = t["vec_step"], t["vec_edge"]
    clock = cells.get(cell)["clock"]
    for value in (0, 1):
        seq = store(cell, value) + [{clock: 0, "D": 1 - value}]
        inst = drive(d, cell, f"hold_{cell}_{value}", seq, step, edge)
        for fn in ("max", "min"):
            d.measure(f"{fn} v({inst}_Q) from={2 * step:.6g} to={2 * step + HOLD:.6g}", (f"hold{fn}", cell, value, "Q"))
    return 2 * step + HOLD


RAMP_POINTS = 10                 # PWL corners along each characterization ramp (see ramp_points)


def ramp_points(t1, t2, v, slew_ns):
    """An input that rises at t1 and falls at t2, each ramp drawn through RAMP_POINTS corners:
    ngspice sets a time point at every corner, so a ramp far shorter than the step limit is
    still resolved. With the two corners alone (trtol=1, tmax = half/20) the input charge of
    inv_2 at tt 0.5 V was off by up to 28 % and its 20-80 % transition by up to 33 %, against
    a reference at a 100x smaller step."""
    r = slew_ns * 1e-9 / SLEW_FRACTION
    up = [(t1 + r * k / RAMP_POINTS, v * k / RAMP_POINTS) for k in range(RAMP_POINTS + 1)]
    up += [(t, v) for t in (t1 + r * (1 + 2 ** k / 4) for k in range(7)) if t < (t1 + t2) / 2]
    return [(0, 0)] + up + [(t2 + t - t1, v - x) for t, x in up]


def add_arcs(d, cell, t):
    """Characterization instances of one cell: per arc and load, input rises at t1, falls at t2."""
    v, half = d.vdd, t["half"]
    t1, t2 = SETTLE * half, (1 + SETTLE) * half
    for a, (pin, out, sense, side) in enumerate(vectors.arcs(cell)):
        for j, cl in enumerate(loads(cell)):
            inst = f"ch_{cell}_{a}_{j}"
            p, vp = d.supply(inst)
            nets = dict(VPWR=p, VPB=p, **{pin: f"{inst}_in", out: f"{inst}_out"})
            for s, val in side.items():
                nets[s] = "vdd" if val else "0"
            for o in cells.get(cell)["outputs"]:
                if o not in nets:
                    nets[o] = f"{inst}_{o}"
                    d.lines.append(f"C{inst}_{o} {inst}_{o} 0 {VEC_LOAD:g}")
            d.lines.append(f"Vin_{inst} {inst}_in 0 {ngspice.pwl(ramp_points(t1, t2, v, t['slews'][0]))}")
            d.ramps.append((f"Vin_{inst}", partial(ramp_points, t1, t2, v)))
            d.lines.append(f"Cl_{inst} {inst}_out 0 {cl:.6g}")
            d.add(cell, inst, nets)
            i, o = f"v({inst}_in)", f"v({inst}_out)"
            out_first = "RISE" if sense == "positive_unate" else "FALL"
            out_second = "FALL" if out_first == "RISE" else "RISE"
            key = (cell, a, j)
            for edge_in, edge_out, t0, t9 in (("RISE", out_first, t1, t2), ("FALL", out_second, t2, t2 + half)):
                d.measure(f"TRIG {i} VAL={v / 2} {edge_in}=1 TARG {o} VAL={v / 2} {edge_out}=1",
                          ("delay", *key, edge_out.lower()))
                lo, hi = 0.2 * v, 0.8 * v
                if edge_out == "RISE":
                    spec = f"TRIG {o} VAL={lo} RISE=1 TARG {o} VAL={hi} RISE=1"
                else:
                    spec = f"TRIG {o} VAL={hi} FALL=1 TARG {o} VAL={lo} FALL=1"
                d.measure(spec, ("tran", *key, edge_out.lower()))
                d.measure(f"INTEG i({vp}) FROM={t0:.6g} TO={t9:.6g}", ("qsup", *key, edge_out.lower()))
                d.measure(f"INTEG i(Vin_{inst}) FROM={t0:.6g} TO={t9:.6g}", ("qin", *key, edge_in.lower()))


def edge_points(h, v, slew_ns, pulses):
    """PWL of an enable pin high over each (start, end) span (fractions of h; a span that
    starts before 0 holds the pin high from the start)."""
    r = slew_ns * 1e-9 / SLEW_FRACTION
    pts = [(0, v if pulses[0][0] < 0 else 0)]
    for a, b in pulses:
        pts += ([] if a < 0 else [(a * h, 0), (a * h + r, v)]) + [(b * h, v), (b * h + r, 0)]
    return pts


# latch GATE -> Q and flip-flop CLK -> Q (fractions of `half`), the clock high over each span
# (the first from before 0), D rising and falling, the measured rise and fall windows, and the
# clock rises before the measured two. Latch: GATE open at the start stores D = 0, D rises while
# GATE is low, the first measured pulse raises Q, D falls, the second lowers Q. Flip-flop: CLK
# low at the start (the master holds D = 0 at the operating point), a first rise stores it
# (the slave holds no known value before), then the measured two as the latch's. The slowest
# input ramp (0.31 of `half` at 1.8 V) fits between the edges.
EDGE_BENCH = {"latch": dict(pulses=((-1.0, 0.0), (0.5, 0.9), (1.3, 1.7)), d=(0.4, 1.25),
                            windows={"rise": (0.5, 1.3), "fall": (1.3, 2 + SETTLE)}, before=0),
              "flop": dict(pulses=((0.1, 0.45), (0.8, 1.15), (1.5, 1.85)), d=(0.6, 1.3),
                           windows={"rise": (0.8, 1.5), "fall": (1.5, 2 + SETTLE)}, before=1)}


def add_edges(d, cell, t):
    """The latch's GATE -> Q arc, the flip-flop's CLK -> Q (rising_edge) per load on its
    EDGE_BENCH: Q rises at one clock rise and falls at the next; delay, transition and supply
    charge as add_arcs measures them."""
    v, h = d.vdd, t["half"]
    a = len(vectors.arcs(cell))
    clock = cells.get(cell)["clock"]
    bench = EDGE_BENCH[cells.get(cell)["kind"]]
    for j, cl in enumerate(loads(cell)):
        inst = f"ed_{cell}_{j}"
        p, vp = d.supply(inst)
        nets = dict(VPWR=p, VPB=p, **{clock: f"{inst}_g"}, D=f"{inst}_d", Q=f"{inst}_out")
        points = partial(edge_points, h, v, pulses=bench["pulses"])
        d.lines += [f"Vg_{inst} {inst}_g 0 {ngspice.pwl(points(t['slews'][0]))}",
                    f"Vd_{inst} {inst}_d 0 {ngspice.pwl(ramp_points(bench['d'][0] * h, bench['d'][1] * h, v, t['slews'][0]))}",
                    f"Cl_{inst} {inst}_out 0 {cl:.6g}"]
        d.ramps.append((f"Vg_{inst}", points))
        d.add(cell, inst, nets)
        g, o = f"v({inst}_g)", f"v({inst}_out)"
        for n, edge in ((bench["before"] + 1, "rise"), (bench["before"] + 2, "fall")):
            t0, t9 = bench["windows"][edge]
            key, td = (cell, a, j, edge), f"TD={t0 * h:.6g}"
            d.measure(f"TRIG {g} VAL={v / 2} RISE={n} TARG {o} VAL={v / 2} {edge.upper()}=1 {td}", ("delay", *key))
            lo, hi = (0.2 * v, 0.8 * v) if edge == "rise" else (0.8 * v, 0.2 * v)
            d.measure(f"TRIG {o} VAL={lo} {edge.upper()}=1 {td} TARG {o} VAL={hi} {edge.upper()}=1 {td}", ("tran", *key))
            d.measure(f"INTEG i({vp}) FROM={t0 * h:.6g} TO={t9 * h:.6g}", ("qsup", *key))


# the quiet benches: each input switching with the other one holding the output low
QUIET_SIDE = {"icg": {"CLK": {"GATE": 0}, "GATE": {"CLK": 0}}, "latch": {"GATE": {"D": 0}, "D": {"GATE": 0}},
              "flop": {"CLK": {"D": 0}, "D": {"CLK": 0}}}


def add_quiet(d, cell, t):
    """The enable pin switching while the output holds: a clock gate's CLK with GATE low (the
    energy of a gated-off cycle, its most used figure) and its GATE with CLK low, a latch's
    GATE with D = Q = 0 and its D with GATE low, a flip-flop's CLK with D = Q = 0 and its D
    with CLK low. Supply and input charge per edge."""
    v, half = d.vdd, t["half"]
    t1, t2 = SETTLE * half, (1 + SETTLE) * half
    e = cells.get(cell)
    for pin, side in QUIET_SIDE[e["kind"]].items():
        inst = f"qt_{cell}_{pin}"
        p, vp = d.supply(inst)
        nets = dict(VPWR=p, VPB=p, **{pin: f"{inst}_in"}, **{s: "vdd" if b else "0" for s, b in side.items()})
        for o in e["outputs"]:
            nets[o] = f"{inst}_{o}"
            d.lines.append(f"C{inst}_{o} {inst}_{o} 0 {VEC_LOAD:g}")
            d.nodesets.append(f"v({inst}_{o})=0")
        d.lines.append(f"Vin_{inst} {inst}_in 0 {ngspice.pwl(ramp_points(t1, t2, v, t['slews'][0]))}")
        d.ramps.append((f"Vin_{inst}", partial(ramp_points, t1, t2, v)))
        d.add(cell, inst, nets)
        for edge, t0, t9 in (("rise", t1, t2), ("fall", t2, t2 + half)):
            d.measure(f"INTEG i({vp}) FROM={t0:.6g} TO={t9:.6g}", ("qquiet", cell, pin, edge))
            d.measure(f"INTEG i(Vin_{inst}) FROM={t0:.6g} TO={t9:.6g}", ("qpin", cell, pin, edge))


def leak_states(cell):
    """Input states, and for a latch-based clock gate or a latch with its clock closed, each
    value it may hold: [(inputs, {output: value held})]."""
    e = cells.get(cell)
    states = [dict(zip(e["inputs"], st)) for st in itertools.product((0, 1), repeat=len(e["inputs"]))]
    if e["kind"] not in vectors.SEQUENTIAL:
        return [(s, {}) for s in states]
    if e.get("domino"):
        return [(s, {"GCLK": s["CLK"] & s["GATE"]}) for s in states]
    out = []
    for s in states:
        closed = e["kind"] == "flop" or s[e["clock"]] == (1 if e["kind"] == "icg" else 0)
        held = [{o: q} for o in e["outputs"] for q in (0, 1)] if closed else [vectors.expected(cell, [s])[0]]
        out += [(s, h) for h in held]
    return out


def add_leakage(d, cell, decks=None):
    """Static instances, one per state, its inputs at their values, read by `op` (or relaxed from
    the written state: Relaxed), each in a deck of its own from `decks(k)`, if given; returns
    [(state with the value held, supply source)]."""
    e = cells.get(cell)
    rows = []
    for k, (st, held) in enumerate(leak_states(cell)):
        d = decks(k) if decks else d
        inst = f"lk_{cell}_{k}"
        p, vp = d.supply(inst)
        nets = dict(VPWR=p, VPB=p, **{pin: ("vdd" if b else "0") for pin, b in st.items()})
        for o in e["outputs"]:
            nets[o] = f"{inst}_{o}"
        d.add(cell, inst, nets)
        rows.append((dict(st, **held), vp))
    return rows


def write_states(d, cell, t):
    """One instance per state that writes it and holds it from 2 vector steps on: a clock gate,
    latch or flip-flop written with its clock open, closed (a gate or latch: its clock straight
    to the state's value), then its inputs moved to the state; a logic cell's inputs at the
    state throughout. Returns [(instance, state with the value held)]."""
    e = cells.get(cell)
    rows = []
    for k, (st, held) in enumerate(leak_states(cell)):
        seq = [st, st]
        if e["kind"] in vectors.SEQUENTIAL:
            seq = store(cell, held[e["outputs"][0]])
            if e["kind"] != "flop":
                seq[1] = dict(seq[0], **{e["clock"]: st[e["clock"]]})
        rows.append((drive(d, cell, f"lk_{cell}_{k}", seq + [st], t["vec_step"], t["vec_edge"]), dict(st, **held)))
    return rows


def held_stop(t):
    return 3 * t["vec_step"] + t["leak_hold"]


def add_held_leakage(d, cell, t):
    """A clock gate or latch in each state it may hold (write_states), held; its mean supply
    current over the second half of the hold, and its output at the end, in a transient with
    the leakage options. (An `op` fell into the other state of the loop; a floating stack node
    drifting for milliseconds at 0.5 V made a single sample swing by +-0.15 nA, its mean settles.)"""
    out = cells.get(cell)["outputs"][0]
    stop = held_stop(t)
    rows = []
    for k, (inst, state) in enumerate(write_states(d, cell, t)):
        vp = f"Vp_{inst}"
        d.measure(f"avg i({vp}) from={stop - t['leak_hold'] / 2:.6g} to={stop - t['leak_hold'] / 100:.6g}",
                  ("leak", cell, k))
        d.measure(f"find v({inst}_{out}) at={stop - t['leak_hold'] / 100:.6g}", ("leakv", cell, k, out))
        rows.append((state, vp))
    return rows


class Relaxed:
    """A cell's leakage at a sign-off corner, every state a solved figure (issue 16). A transient
    (HELD_OPTIONS) writes each state (write_states); then each state in a circuit of its own,
    the cell's inputs at the state, every node started at its voltage at that transient's last
    point (.ic), relaxes in a transient (HELD_OPTIONS, to RELAX_STOP) to its operating point:
    its mean supply current over the last decade is the leakage, its output there is read back.
    A state the transient does not write is the cell's failure; one that leaves its held value
    (by more than LOST of the supply) while it relaxes, whose current has not settled (its last
    two decades' means apart by more than SETTLED) or whose transient fails is left unresolved,
    never a number. Both on the extraction's devices and capacitance (`c`): at DC its wire
    resistors carry femtoamperes and drop nothing, and in the RC netlist they set the resolution
    of the supply current (mux2_1 read 12.5 fA in every state at ss_n40C_0v45 there, 1.0-1.4 fA
    here). Why relaxed, not `op`: at ss cold below 1 V an `op` at gmin 1e-18 does not converge
    from the written state, nor stay in it from a settled one (it lost dfxtp_1's and icg_tg_4's
    held 0, and gmin stepping ends in the loop's middle); the transient's held mean could not
    resolve femtoamperes (abstol 1e-15, its floating nodes still moving; abstol 1e-18 stalled it
    at its first write)."""

    def __init__(self, cell, tran, states, circuit):
        self.cell, self.tran, self.circuit = cell, tran, circuit
        self.states = states        # [(index, its own deck, instance, state with the value held, supply source)]

    def run(self, session, wd, vdd):
        """Run in `session` with the writing transient's circuit sourced: (RESULT rows, unresolved states)."""
        out = session(HELD_OPTIONS, "set filetype=ascii", self.tran, f"write written_{self.cell}.raw", strict=False)
        bad = ngspice.errors(out, written=True)
        if bad:
            raise FlowError(f"{bad[0].strip()} ({len(bad)} such lines)")
        last = ngspice.last_point((wd / f"written_{self.cell}.raw").read_text())
        held = [o for o in cells.get(self.cell)["outputs"] if o in self.states[0][3]]   # a logic cell's: none

        def off(k, inst, st, v):
            """The held outputs of state k that are not at their values, by `v(node)`."""
            return [f"state {k}: {o} {v(f'{inst}_{o}'):.3g} V" for o in held if abs(v(f"{inst}_{o}") - st[o] * vdd) > LOST * vdd]
        lost = [x for k, _, inst, st, _ in self.states for x in off(k, inst, st, lambda n: last[f"v({n})".lower()])]
        if lost:
            raise FlowError(f"the writing transient lost the held state ({'; '.join(lost)})")
        rows, unresolved = [], []
        for k, d, inst, st, vp in self.states:
            mine = {f"{inst}_{o}".lower() for o in cells.get(self.cell)["outputs"]}    # not the inputs: sources here
            d.lines += [f".ic {n}" for n in ngspice.nodesets(last, lambda n: n.startswith(f"x{inst}.".lower()) or n in mine)]
            name = f"leak_{self.cell}_{k}.cir"
            (wd / name).write_text(self.circuit(d, [f"{vp}#branch"] + [f"{inst}_{o}" for o in held]))
            session("remcirc", "destroy all", f"source {name}")     # the last circuit (the run's caller drops this one)
            end, ten = 0.9 * RELAX_STOP, RELAX_STOP / 10
            out = session(HELD_OPTIONS, f"tran {ten / 1e9:.4g} {RELAX_STOP:.4g} 0 {ten:.4g}",
                          f"meas tran leak avg i({vp}) from={ten:.4g} to={end:.4g}",
                          f"meas tran before avg i({vp}) from={ten / 10:.4g} to={ten:.4g}",
                          f'echo "RESULT k=leak v=$&leak"', f'echo "RESULT k=before v=$&before"',
                          *[f'meas tran {o} find v({inst}_{o}) at={end:.4g}' for o in held],
                          *[f'echo "RESULT k={o} v=$&{o}"' for o in held], strict=False)
            bad = ngspice.errors(out)
            got = {r["k"]: r["v"] for r in ngspice.parse_results(out)}
            left = ([f"state {k}: {bad[0].strip()}"] if bad else
                    [x + " (left the held state while it relaxed)" for x in off(k, inst, st, lambda n: got[n.removeprefix(f"{inst}_")])])
            if not left and abs(got["leak"] - got["before"]) > SETTLED * abs(got["leak"]) + LEAK_FLOOR:
                left = [f"state {k}: not settled ({got['before']:.3g} A, then {got['leak']:.3g} A)"]
            if left:
                unresolved += left
            else:
                rows.append(dict(k=f"leak/{self.cell}/{k}", v=got["leak"]))
        return rows, unresolved


def build(corner, characterize, vector_kinds=None, signoff=False):
    """The circuits of one corner's session, [(file, netlist, commands)], and what their
    RESULT lines mean.

    Separate circuits, sourced one after the other by one session: every transient evaluates
    every instance of its circuit, and its cost grows faster than the instances (4, 16, 64
    copies of icg_cfb_4: 1.0, 3.2, 17.3 s), so the characterization, the vectors and the
    constraints run one circuit per cell (a cell's figures then do not depend on which other
    cells share its time steps), and the leakage (one operating point) has one of its own; a
    circuit costs 0.1 s of model parse. `vector_kinds`: the cells whose vectors run (default: the
    clock gates, latches and flip-flop at a robustness corner, every cell with logic otherwise);
    `signoff`: each cell's leakage written and relaxed, a circuit per state (Relaxed)."""
    dl = Deck(corner, "l", "c")      # the leakage: on the C extraction (LEAK_FLOOR)
    t = timing(dl.vdd, dl.section, corner)
    robust = corner in ROBUST_CORNERS
    vec_cells = cells.names(vector_kinds or (vectors.SEQUENTIAL if robust else VECTOR_KINDS))
    vecs = {}                    # cell: (deck, stop); unique measure names across the decks
    for i, c in enumerate(vec_cells):
        dv = Deck(corner, f"v{i}_")
        stop = add_vectors(dv, c, t)
        if dv.vdd < 1 and cells.get(c)["kind"] in ("latch", "flop"):
            stop = max(stop, add_hold(dv, c, t))
        vecs[c] = dv, stop
    char_cells = cells.names(CHAR_KINDS) if characterize else []
    chars = {}
    for c in char_cells:
        chars[c] = dc = Deck(corner, "c")
        add_arcs(dc, c, t)
        if cells.get(c)["kind"] in vectors.SEQUENTIAL:
            add_quiet(dc, c, t)
        if cells.get(c)["kind"] in EDGE_KINDS:
            add_edges(dc, c, t)
    leak, dh = {}, Deck(corner, "h")
    relaxed = {}        # signoff: cell -> (its writing transient's deck, [(state, its own deck, instance)])
    # leakage for the Liberty corners, the only ones that use it: at ss cold the held transient
    # crawls, and the .op of the stacked cells (nor2, mux2: fA through two off devices, at
    # abstol) found no solution at ss_n40C_0v50 and ss_n40C_1v80 (the sign-off corners: Relaxed)
    for c in cells.names(LEAK_KINDS) if characterize else []:
        if signoff:
            dw, ops = Deck(corner, "w", "c"), {}
            leak[c] = add_leakage(None, c, lambda k: ops.setdefault(k, Deck(corner, "l", "c")))
            relaxed[c] = dw, [(k, ops[k], inst) for k, (inst, _) in enumerate(write_states(dw, c, t))]
        elif cells.get(c)["kind"] in vectors.SEQUENTIAL:
            leak[c] = add_held_leakage(dh, c, t)
        else:
            leak[c] = add_leakage(dl, c)

    def echo(meas, suffix=""):
        return [x for spec, name, key in meas
                for x in (spec, f'echo "RESULT k={"/".join(map(str, key))}{suffix} v=$&{name}"')]

    def saves(meas):
        """Only the vectors that are measured: `meas` on a plot of every node costs more than
        the transients themselves."""
        used = " ".join(spec for spec, _, _ in meas)
        probes = sorted(set(re.findall(r"\bv\(([^)]+)\)", used)))
        return probes + [f"{x}#branch" for x in sorted(set(re.findall(r"\bi\(([^)]+)\)", used)))]

    def circuit(d, save):
        return d.netlist(f"ovgate corner {corner}", save)

    circuits = []
    for c, dc in chars.items():
        ctl = []
        for s in t["slews"]:
            # `alter` of each PWL: no `reset`, which would re-read the whole circuit per slew
            ctl += [f"alter @{n}[pwl] = [ " + " ".join(f"{x:.6g}" for pt in points(s) for x in pt) + " ]"
                    for n, points in dc.ramps]
            ctl += [f"tran {t['tmax'] / 10:.4g} {(2 + SETTLE) * t['half']:.4g} 0 {t['tmax']:.4g}"] + echo(dc.meas, f"/{s}")
        circuits.append((f"char_{c}.cir", circuit(dc, saves(dc.meas)), [CHAR_OPTIONS] + ctl))
    def op_circuit(name, d, mine):
        """Leakage by `op` of the states `mine`, [(cell, state index)], in deck d."""
        probes = [(c, k, leak[c][k][1]) for c, k in mine]
        ctl = [LEAK_OPTIONS, "op"] + [f'echo "RESULT k=leak/{c}/{k} v=$&i({vp})"' for c, k, vp in probes]
        circuits.append((name, circuit(d, [f"{vp}#branch" for _, _, vp in probes]), ctl))

    def held_circuit(name, d):
        vmax = t["vec_step"] / VEC_POINTS
        circuits.append((name, circuit(d, saves(d.meas)),
                         [HELD_OPTIONS, f"tran {vmax / 10:.4g} {held_stop(t):.4g} 0 {t['leak_hold'] / 100:.4g}"]
                         + echo(d.meas)))
    if dl.lines:
        op_circuit("leak.cir", dl, [(c, k) for c in leak if cells.get(c)["kind"] not in vectors.SEQUENTIAL
                                    for k in range(len(leak[c]))])
    if dh.lines:
        held_circuit("held.cir", dh)
    for c, (dw, ops) in relaxed.items():
        # its last point only is kept, with every node: where each state starts to relax
        tran = f"tran {t['vec_step'] / VEC_POINTS / 10:.4g} {WRITTEN * t['vec_step']:.4g} {0.99 * WRITTEN * t['vec_step']:.4g} {t['vec_step'] / VEC_POINTS:.4g}"
        circuits.append((f"written_{c}.cir", circuit(dw, None), Relaxed(c, tran, [
            (k, d, inst, leak[c][k][0], leak[c][k][1]) for k, d, inst in ops], circuit)))
    vmax = t["vec_step"] / VEC_POINTS
    for c, (dv, stop) in vecs.items():
        circuits.append((f"vectors_{c}.cir", circuit(dv, saves(dv.meas)),
                         [f"tran {vmax / 10:.4g} {stop:.4g} 0 {vmax:.4g}"] + echo(dv.meas)))
    for c in char_cells:       # the constraints, bisected by constraints.run in the same session
        e = cells.get(c)
        if e["kind"] in vectors.SEQUENTIAL:
            dk = Deck(corner, "k")
            bench = constraints.Bench(dk, t, [(c, e["kind"], bool(e.get("domino")), loads(c)[1], None, None)])
            circuits.append((f"constraints_{c}.cir", circuit(dk, [f"{i}_o" for *_, i in bench.tests]), bench))
    meta = dict(corner=corner, vdd=dl.vdd, temp=dl.temp, timing=t, vec_cells=vec_cells,
                char_cells=char_cells, loads={c: loads(c) for c in char_cells},
                arcs={c: vectors.arcs(c) for c in char_cells},
                sequences={c: vectors.sequence(c) for c in vec_cells},
                leak_states={c: [s for s, _ in rows] for c, rows in leak.items()},
                optional=[name for dv, _ in vecs.values() for _, name, key in dv.meas if key[0] == "vdelay"])
    return circuits, meta


def failing_cell(circuit, message):
    """The cell a session failure belongs to: the one whose instance the message names (a
    singular matrix names its node, e.g. m.xlk_ovgate__buf_4_0.x1...), else the circuit's own."""
    named = [c for c in cells.names() if re.search(rf"{c}_\d+\.", message)]
    own = [c for c in cells.names() if re.fullmatch(rf"[a-z]+_{c}(_\d+)?\.cir", circuit)]   # <stage>_<cell>[_<state>]
    return ", ".join(named or own) or "(several)"


def run(corner, characterize, stage="sim", vector_kinds=None, signoff=False, outdir=None):
    """Simulate one corner; returns the results dict (also written to build/<stage>/<corner>/, or
    to `outdir`, a test's own folder).

    `signoff` (the sign-off corners, where a ratioed write may lose; build's too): a cell whose
    circuit fails (a measure that finds no crossing, a bisection whose bracket does not hold, a
    lost stored state, an operating point not found) is recorded in `failed` with the message,
    its figures left out, and the session goes on with the other cells; otherwise the first
    failure is an error."""
    circuits, meta = build(corner, characterize, vector_kinds, signoff)
    wd = outdir or paths.stage_dir(stage, corner)
    rows, seconds, failed, unresolved = [], {}, {}, {}
    with ngspice.Session(wd, corner, optional=meta["optional"]) as session:
        for name, netlist, commands in circuits:
            t0 = time.time()
            (wd / name).write_text(netlist)
            try:
                session(f"source {name}")
                if isinstance(commands, constraints.Bench):
                    lost = [] if signoff else None
                    found = constraints.run(session, commands, lost)
                    rows += [dict(k=f"cons/{c}/{check}", v=x) for (c, check), x in found.items()]
                    for why in lost or []:
                        cell, why = why.split(" ", 1)
                        failed.setdefault(cell, []).append(f"constraint {why}")
                elif isinstance(commands, Relaxed):
                    found, left = commands.run(session, wd, meta["vdd"])
                    rows += found
                    if left:
                        unresolved[commands.cell] = left
                else:
                    out = session(*commands, strict=not signoff)
                    # signoff, a failed measure gives no number (judged below), the rest stand; a
                    # failed operating point (its numbers are no solution) fails the whole circuit
                    unsolved = [l for l in ngspice.errors(out, session.optional, written=name.startswith("held"))
                                if "meas" not in l]
                    if unsolved:
                        raise FlowError(f"{unsolved[0].strip()} ({len(unsolved)} such lines)")
                    rows += ngspice.parse_results(out)
            except FlowError as e:
                cell = failing_cell(name, str(e))
                if not signoff or cell == "(several)":
                    raise FlowError(f"{corner} {name}: cell {cell}: {e}") from None
                failed.setdefault(cell, []).append(f"{name}: {e}")
            session("remcirc", "destroy all")       # the finished circuit and its plots
            part = name.split("_")[0].removesuffix(".cir")
            seconds[part] = round(seconds.get(part, 0) + time.time() - t0, 1)
    values = {r["k"]: r["v"] for r in rows}
    # an output change the model expects but the layout never makes: the vector check's
    # samples report it; its delay is simply absent
    for k in [k for k, v in values.items() if k.startswith("vdelay/") and not isinstance(v, float)]:
        del values[k]
    bad = [k for k, v in values.items() if not isinstance(v, float)]
    for k in [k for k, v in values.items() if k.startswith("leak/") and k not in bad]:
        if abs(values[k]) < LEAK_FLOOR:
            values[k] = 0.0
    lost = [k for k, x in values.items() if k.startswith("leakv/") and isinstance(x, float)
            and abs(x - meta["leak_states"][k.split("/")[1]][int(k.split("/")[2])][k.split("/")[3]] * meta["vdd"])
            > LOST * meta["vdd"]]
    if signoff:
        for keys, what in ((bad, "gave no number"), (lost, "lost the held state")):
            for cell in sorted({k.split("/")[1] for k in keys}):
                mine = [k for k in keys if k.split("/")[1] == cell]
                failed.setdefault(cell, []).append(f"{len(mine)} measures {what} (first: {mine[0]})")
        held_lost = {"leak/" + "/".join(k.split("/")[1:3]) for k in lost}     # leakv/<cell>/<state>/<pin>
        values = {k: v for k, v in values.items() if k not in bad and k not in held_lost}
        bad, lost = [], []
    if bad:
        raise FlowError(f"{corner}: measure {bad[0]} gave no number ({len(bad)} such; log {wd / corner}.log)")
    if lost:
        raise FlowError(f"{corner}: the leakage operating point lost the stored state: {lost[:3]}")
    res = dict(meta, values=values, circuit_seconds=seconds, failed=failed, unresolved=unresolved)
    (wd / "results.json").write_text(json.dumps(res, indent=0, sort_keys=True))
    return res


def load(corner, stage="sim"):
    p = paths.BUILD / stage / corner / "results.json"
    if not p.exists():
        raise FlowError(f"{corner}: no simulation results {p}; run 'python -m ovgate {stage}'")
    return json.loads(p.read_text())


def run_all(corners, characterize=(), jobs=8, **kw):
    """Run several corners in parallel sessions (one session per corner); `kw` as `run`'s."""
    def one(c):
        t0 = time.time()
        r = run(c, c in characterize, **kw)
        r["seconds"] = round(time.time() - t0, 1)
        progress(f"sim {c}: {len(r['values'])} results in {r['seconds']} s ("
                 + ", ".join(f"{k} {v} s" for k, v in r["circuit_seconds"].items()) + ")"
                 + "".join(f"\n  {c}: FAILED {cell}: {why[0][:300]}" for cell, why in r["failed"].items()))
        return c, r
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return dict(ex.map(one, corners))
