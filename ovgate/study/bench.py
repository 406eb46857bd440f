"""The ngspice sessions of one corner holding every experiment of the keeper study.

Three sessions per corner (chains, vectors and leakage, margins); each runs one circuit per
bench, with its own sources, sourced one after another (Deck.session), each session in a folder
of its own; waveforms go to <session>/<circuit>*.txt via wrdata and the analysis is done in
Python (analyze.py). Timeline, with h
the half clock period:
- chains: 3 stages of each NOR at fan-out 3 (the paper's workload), a switching cycle
  (stage-1 A0 rises with CLK: data-to-clock skew 0) then a non-switching one, 0..5h;
- overlap: stage 1 of each chain, and the NAND-replaced-by-inverter fault at fan-out 3;
- vectors: precharge/evaluate cycles, all inputs low, each input high alone, 0..20h;
- noise margin (quasi-static, cookbook 10): CLK rises slowly, then all inputs, tied, ramp
  0 -> VDD over `ramp`; the schematic keeper-length sweep runs on the same ramp, twice (the
  second time 10x slower, to show the margin is quasi-static);
- leakage: static instances read by `op`, loop state preset by .nodeset;
- keeper-strength curve (CURVE_CORNERS only): each chain again with the keeper length of
  every one of its gates set to each of CURVE_LK (alterparam + reset), and the margin bench
  of each length (and of the planted fault variants.SWEPT_FAULT);
- late data (CURVE_CORNERS only): a lone stage of each version and of the NAND-as-inverter
  fault at fan-out 3, cycle k's data rising LATE[k] (x the supply's `late` unit) after the
  CLK edge, 0..2 len(LATE) h.
"""
from functools import partial

from ..cells import dnor8
from ..sim import netlist, ngspice
from ..sim.corner import LEAK_OPTIONS
from . import netinfo, variants

# time scale per supply: h fits the slowest corner's chain (ss_n40C_0v50: about 37 us);
# the margin ramps are long enough that 10x slower moves the margin by < 1 mV (3 mV for
# the weak keeper at ss_n40C_0v50), i.e. quasi-static
# `late`: the unit of the late-data skews, about twice the NAND's delay (the keeper turning
# on) at tt (reports/keeper_study.md)
TIMING = {1.8: dict(half=2e-9, edge=20e-12, ramp=10e-6, late=100e-12),
          0.5: dict(half=200e-6, edge=20e-9, ramp=10.0, late=200e-9)}
SLOW_CHECK = 10                      # factor of the slower repeat of the margin ramp
VEC_POINTS = 10                      # least time points per vector phase (as sim/corner.py)
# least time points per chain half period: the idle cycle's CLK-pin energy (under 1 fJ for the
# conventional cell at 1.8 V) is the figure most sensitive to the grid; at h/100 it is within
# 5 % of a run at h/500 (h/50 gave +19 %); delays and switching energies moved < 0.2 %
CHAIN_POINTS = 100
SWEEP_LK = (1.0, 1.1, 1.2, 1.3, 1.4, 1.6, 2.0)   # schematic keeper lengths (um) for sizing
FANOUT, STAGES = 3, 3
VEC_LOAD = 5e-15                     # F on each vector output
# gmin/abstol: cookbook 8 (0.5 V leakage); trtol=1 keeps steps short through every edge, so the
# 0.5 V currents are resolved for the overlap and energy integrals
OPTIONS = ".options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear trtol=1 klu"
# the quasi-static margin ramps need no trtol=1: it only shortened the steps after D had
# collapsed (the margins of all 24 benches were identical to 1 uV without it, 30 % fewer points)
MARGIN_OPTIONS = OPTIONS.replace(" trtol=1", "")
# the margin transients stop once the tied inputs reach this fraction of VDD: every margin
# measured is below 0.36 VDD but the curve's strongest keepers', and one above this stops
# the study (no crossing found)
MARGIN_MAX = 0.8
MARGIN_GROUP = 4                     # margin benches per circuit (Deck.session)
LEAK_STATES = {"pre": dict(CLK=0), "hold": dict(CLK=1), "eval": dict(CLK=1, A0=1)}
# the keeper-strength curve: keeper lengths (um, W as drawn) from the strongest the models
# allow to the shrunk keeper of the planted fault, at tt on both supplies
CURVE_CORNERS = ("tt_025C_1v80", "tt_025C_0v50")
CURVE_LK = (0.15, 0.3, 0.6, dnor8.LK, 2.0)
CURVE_PARAM = "lkc"                  # the global parameter the chains' keepers follow
# late data: data-to-clock skews of the late-data cycles, in units of TIMING[..]["late"];
# one per vector cycle
LATE = (0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.5)
LATE_KEYS = ("conv", "cf", "cf_nand_as_inv")


def timing(vdd):
    return TIMING[min(TIMING, key=lambda v: abs(v - vdd))]


def pulses(v, edge, spans):
    """PWL points of a signal low except high over each (t_rise, t_fall) span."""
    pts = [(0, 0)]
    for t0, t1 in spans:
        pts += [(t0, 0), (t0 + edge, v), (t1, v), (t1 + edge, 0)]
    return pts


def sweep_subckt(key):
    """The hand-written schematic with the keeper length as parameter lk."""
    cell = variants.CELLS[key]
    return netlist.length_param(cell, "XK", "lk", dnor8.LK, f"{cell}_sch")


class Deck:
    def __init__(self, corner, rc):
        self.corner = corner
        self.section, self.temp, self.vdd = ngspice.CORNERS[corner]
        self.t = timing(self.vdd)
        self.rc = rc                       # study key -> RC netlist
        self.curve = corner in CURVE_CORNERS
        self.roles = {k: netinfo.roles(p) for k, p in rc.items()}
        self.lines, self.saves, self.nodesets = [], [], []

    def source(self, name, pts):
        self.lines.append(f"V{name} {name} 0 {ngspice.pwl(pts)}")
        return name

    def supply(self, name):
        """A supply of its own, so its current is read alone."""
        self.lines.append(f"V{name} {name} 0 {self.vdd}")
        return name

    def save(self, label, vec):
        self.saves.append((label, vec))

    def gate(self, key, inst, vpwr, clk, pins, y, lk=None, swept=None):
        """One extracted dnor8; inputs not in `pins` are tied low; `lk`: the keeper length of
        a library cell's swept copy (variants.swept: of `swept`, by default of `key`)."""
        sub = variants.name(key)
        nets = dict(VGND="0", VNB="0", VPWR=vpwr, VPB=vpwr, CLK=clk, Y=y)
        nets.update({f"A{i}": pins.get(f"A{i}", "0") for i in range(8)})
        ports = netlist.ports(self.rc[key], sub)
        self.lines.append(netlist.instance(inst, sub, ports, nets) if lk is None else
                          f"{netlist.instance(inst, variants.swept_name(swept or key), ports, nets)} lk={lk}")

    # --- experiments -----------------------------------------------------------------
    def chain(self, key, ck, data, lk=None):
        """STAGES gates in series, each output on A0 of FANOUT gates (the next stage + dummies),
        every one with keeper length `lk` (None: as drawn)."""
        vpwr = self.supply(f"ch_{key}")
        dck = self.source(f"ckd_{key}", ck)
        clk = self.source(f"ck_{key}", ck)
        prev = data
        for s in range(1, STAGES + 1):
            y = f"y_{key}_{s}"
            self.gate(key, f"ch_{key}_{s}", vpwr, clk, {"A0": prev}, y, lk)
            for j in range(FANOUT - (s < STAGES)):
                self.gate(key, f"ld_{key}_{s}_{j}", "vdd", dck, {"A0": y}, f"ldy_{key}_{s}_{j}", lk)
            prev = y
        self.save(f"ck_{key}", f"v({clk})")
        self.save(f"ich_{key}", f"i(V{vpwr})")
        self.save(f"ick_{key}", f"i(V{clk})")
        for s in range(1, STAGES + 1):
            self.save(f"y_{key}_{s}", f"v(y_{key}_{s})")
        self.overlap_probes(key, f"ch_{key}_1")

    def overlap_probes(self, key, inst, tag=None):
        r, tag = self.roles[key], tag or key
        self.save(f"d_{tag}", r.probe(inst))
        self.save(f"ikeep_{tag}", r.current(inst, "keeper"))
        self.save(f"ipd_{tag}", r.current(inst, "pulldown"))

    def stage(self, key, tag, clk, data):
        """A lone stage at fan-out 3 (library conventional loads) on `clk` and `data`, probed
        as `tag`: the overlap fault check and the late-data bench."""
        self.gate(key, f"ov_{tag}", self.supply(f"ov_{tag}"), clk, {"A0": data}, f"y_{tag}")
        for j in range(FANOUT):
            self.gate("conv", f"ldf_{tag}_{j}", "vdd", clk, {"A0": f"y_{tag}"}, f"ldfy_{tag}_{j}")
        self.overlap_probes(key, f"ov_{tag}", tag)
        return f"ov_{tag}"

    def late_data(self, key):
        """Cycle k: precharge, then CLK rises and the data LATE[k] units after it (same ramp)."""
        v, h, e, u = self.vdd, self.t["half"], self.t["edge"], self.t["late"]
        clk = self.source("lck", pulses(v, e, [((2 * k + 1) * h, (2 * k + 2) * h) for k in range(len(LATE))]))
        data = self.source("late", pulses(v, e, [((2 * k + 1) * h + s * u, (2 * k + 2) * h)
                                                 for k, s in enumerate(LATE)]))
        self.save("lck", f"v({clk})")
        self.save("late", f"v({data})")
        inst = self.stage(key, f"late_{key}", clk, data)
        self.save(f"k_late_{key}", self.roles[key].probe(inst, self.roles[key].k_node))
        self.save(f"y_late_{key}", f"v(y_late_{key})")

    def vectors(self, key):
        """Cycle k: precharge (CLK low) then evaluate with the k-th input pattern."""
        v, h, e = self.vdd, self.t["half"], self.t["edge"]
        pats = vector_patterns()
        clk = self.source(f"vck_{key}", pulses(v, e, [((2 * k + 1) * h, (2 * k + 2) * h)
                                                     for k in range(len(pats))]))
        pins = {}
        for i in range(8):
            spans = [((2 * k + 1) * h, (2 * k + 2) * h) for k, p in enumerate(pats) if p[f"A{i}"]]
            pins[f"A{i}"] = self.source(f"va_{key}_{i}", pulses(v, e, spans))
        y = f"vy_{key}"
        self.gate(key, f"vec_{key}", "vdd", clk, pins, y)
        self.lines.append(f"C{y} {y} 0 {VEC_LOAD:g}")
        self.save(y, f"v({y})")

    def margin(self, key, clk, ramp, lk=None, tag=None, swept=None):
        inst = f"nm_{tag or key}"
        self.gate(key, inst, "vdd", clk, {f"A{i}": ramp for i in range(8)}, f"{inst}_y", lk, swept)
        self.save(f"dnm_{tag or key}", self.roles[key].probe(inst))

    def sweep_margin(self, key, clk, ramp, lk=None, tag=None):
        """The hand-written schematic's margin bench at keeper length lk (the sizing sweep)."""
        self.lines.append(f"X{tag} {clk} {' '.join([ramp] * 8)} {tag}_y 0 0 vdd vdd "
                          f"{variants.CELLS[key]}_sch lk={lk}")
        self.save(f"d{tag}", f"v(x{tag}.d)")

    def swept(self, fault=False):
        """The library cells' keeper-length copies (subckt definitions for `extra`), and the
        planted fault's."""
        return [variants.swept(k, self.rc[k]) for k in variants.CELLS] + (
            [variants.swept(variants.SWEPT_FAULT, self.rc["conv"])] if fault else [])

    def leakage(self, key):
        for state, pins in LEAK_STATES.items():
            inst = f"lk_{key}_{state}"
            nets = {p: ("vdd" if b else "0") for p, b in pins.items()}
            self.gate(key, inst, self.supply(inst), nets.pop("CLK"), nets, f"{inst}_y")
            if state == "hold":                       # D held high by the keeper: Y low
                self.nodesets += [f"v({inst}_y)=0", f"{self.roles[key].probe(inst)}={self.vdd}"]

    def take(self):
        """The benches collected so far (lines, saves, nodesets), and start a new circuit."""
        taken = self.lines, self.saves, self.nodesets
        self.lines, self.saves, self.nodesets = [], [], []
        return taken

    def build(self):
        """Returns ({session name: (deck, {sourced file: text})}, meta): three sessions, each
        one ngspice process running one circuit per bench (Deck.session). chains: each chain
        over 0..5h (again for each curve length), the overlap fault; vectors: each cell's
        vector sequence over 20h, the late-data stages, then `op` of the leakage instances;
        margin: the margin benches MARGIN_GROUP to a circuit, the ramp twice, the second time
        SLOW_CHECK times slower."""
        v, t = self.vdd, self.t
        h, e, tr = t["half"], t["edge"], t["ramp"]
        ck = pulses(v, e, [(h, 2 * h), (3 * h, 4 * h)])
        tran = f"tran {e / 4:.4g} {5 * h:.4g} 0 {h / CHAIN_POINTS:.4g}"
        chains = []
        for key in variants.CELLS:
            self.chain(key, ck, self.data(ck), f"{{{CURVE_PARAM}}}" if self.curve else None)
            runs = [tran, f"wrdata chains_{key}.txt"]
            for j, lk in curve_runs(self.curve):
                runs += [f"alterparam {CURVE_PARAM} = {lk}", "reset", tran, f"wrdata chains_{key}_lk{j}.txt"]
            extra = [variants.swept(key, self.rc[key]), f".param {CURVE_PARAM}={self.roles[key].keeper_l}"]
            chains.append(self.circuit(f"chains_{key}", runs, extra if self.curve else ()))
        self.stage("cf_nand_as_inv", "cf_nand_as_inv", self.source("ck_cf_nand_as_inv", ck), self.data(ck))
        chains.append(self.circuit("fault", [tran, "wrdata fault.txt"]))

        vec = []
        for key in variants.CELLS:
            self.vectors(key)
            vec.append(self.circuit(f"vectors_{key}", [
                f"tran {e / 4:.4g} {2 * len(vector_patterns()) * h + 2 * e:.4g} 0 {h / VEC_POINTS:.4g}",
                f"wrdata vectors_{key}.txt"]))
        for key in LATE_KEYS if self.curve else ():
            self.late_data(key)
            vec.append(self.circuit(f"late_{key}", [
                f"tran {e / 4:.4g} {2 * len(LATE) * h + 2 * e:.4g} 0 {h / VEC_POINTS:.4g}",
                f"wrdata late_{key}.txt"]))
        for key in variants.CELLS:
            self.leakage(key)
        leak = [f"lk_{k}_{s}" for k in variants.CELLS for s in LEAK_STATES]
        self.saves += [(None, f"i(V{n})") for n in leak] + [(None, f"v({n}_y)") for n in leak]
        # last in its session: the leakage options stay set
        vec.append(self.circuit("leakage", [LEAK_OPTIONS, "op"] + [
            f'echo "RESULT leak={n} i=$&i(V{n}) y=$&v({n}_y)"' for n in leak]))

        # margin benches, each a call with (clk, ramp): the study's layouts, the curve's lengths
        # and its planted fault, the schematic sizing sweep
        benches = [partial(self.margin, k) for k in self.rc if k != "cf_nand_as_inv"]
        benches += [partial(self.margin, k, lk=lk, tag=f"{k}_lk{j}") for j, lk in curve_runs(self.curve)
                    for k in variants.CELLS]
        fault = variants.SWEPT_FAULT
        benches += [partial(self.margin, "conv", lk=lk, tag=f"{fault}_lk{j}", swept=fault)
                    for j, lk in enumerate(CURVE_LK) if self.curve]
        sweep = []
        for key in variants.CELLS:
            for j, lk in enumerate(SWEEP_LK):
                benches.append(partial(self.sweep_margin, key, lk=lk, tag=f"sw_{key}_{j}"))
                sweep.append(dict(key=key, lk=lk, label=f"dsw_{key}_{j}"))
        extra = [f".param tr={tr}"] + [sweep_subckt(k) for k in variants.CELLS] + (self.swept(True) if self.curve else [])
        margin = []
        for g in range(0, len(benches), MARGIN_GROUP):
            mck, ramp = margin_sources(self)
            for bench_ in benches[g:g + MARGIN_GROUP]:
                bench_(mck, ramp)
            ramps = []
            for suffix, r in (("", tr), ("_slow", tr * SLOW_CHECK)):
                ramps += [f"alterparam tr = {r:.6g}", "reset",
                          f"tran {r / 5000:.4g} {ramp_time(MARGIN_MAX) * r:.4g} 0 {r / 500:.4g}",
                          f"wrdata margin_{g // MARGIN_GROUP}{suffix}.txt"]
            margin.append(self.circuit(f"margin_{g // MARGIN_GROUP}", ramps, extra, MARGIN_OPTIONS))
        sessions = {"chains": self.session(chains), "vectors": self.session(vec),
                    "margin": self.session(margin)}
        meta = dict(corner=self.corner, vdd=v, temp=self.temp, timing=t, sweep=sweep,
                    waves={f"{n}/{f}": labels for n, (_, _, w) in sessions.items() for f, labels in w.items()},
                    patterns=vector_patterns(), slow_check=SLOW_CHECK,
                    keeper_l={k: r.keeper_l for k, r in self.roles.items()},
                    curve=[dict(j=j, lk=lk) for j, lk in curve_runs(self.curve)],
                    curve_fault=[dict(j=j, lk=lk) for j, lk in enumerate(CURVE_LK)] if self.curve else [],
                    late=[round(s * t["late"], 15) for s in LATE] if self.curve else [])
        return {n: (deck, files) for n, (deck, files, _) in sessions.items()}, meta

    def data(self, ck):
        """The chains' data: stage-1 A0 high over the first evaluate phase (skew 0)."""
        self.save("data", "v(data)")
        return self.source("data", ck[:5])

    def circuit(self, name, control, extra=(), options=OPTIONS):
        """The benches collected so far as circuit `name` (and start a new one): a dict of its
        name, text, control commands (each `wrdata <file>` gets the labelled vectors appended)
        and {wave file: labels}."""
        lines, saves, nodesets = self.take()
        labels = [label for label, _ in saves if label]
        labelled = " ".join(vec for label, vec in saves if label)
        text = [f"* ovgate keeper study, corner {self.corner}, {name}", ngspice.header(self.section).strip(),
                f".temp {self.temp}", options, f"Vdd vdd 0 {self.vdd}", *extra]
        text += [f".include {p}" for p in sorted(set(self.rc.values()))]
        text += lines + [f".nodeset {n}" for n in nodesets]
        text += [".save " + " ".join(vec for _, vec in saves)]
        return dict(name=name, text="\n".join(text),
                    control=[f"{c} {labelled}" if c.startswith("wrdata ") else c for c in control],
                    waves={c.split()[1]: labels for c in control if c.startswith("wrdata ")})

    @staticmethod
    def session(circuits):
        """One ngspice session running `circuits` one after another: the first is the deck,
        each other is sourced into it from <name>.cir. A circuit per bench, because a
        transient steps through every event of its circuit: benches side by side cost more
        than apart (one corner's 24 margin benches: 28 s of CPU in one circuit, 8 s in four).
        Returns (deck, {file name: text}, {wave file: labels})."""
        first, rest = circuits[0], circuits[1:]
        ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", *first["control"]]
        for c in rest:
            ctl += [f"source {c['name']}.cir", *c["control"]]
        deck = "\n".join([first["text"], *ctl, "quit", ".endc", ".end", ""])
        return (deck, {f"{c['name']}.cir": c["text"] + "\n.end\n" for c in rest},
                {f: labels for c in circuits for f, labels in c["waves"].items()})


def curve_runs(curve):
    """(index, keeper length) of the curve's points other than the drawn keeper (whose figures
    are the library cells'); none outside CURVE_CORNERS."""
    return [(j, lk) for j, lk in enumerate(CURVE_LK) if lk != dnor8.LK] if curve else []


def ramp_time(fraction):
    """When the tied inputs reach `fraction` of VDD, in units of tr."""
    return 0.2 + 0.8 * fraction


def margin_sources(deck):
    """Precharge, CLK up over tr/100..tr/10, then the tied inputs ramp 0 -> VDD over tr/5..tr."""
    v = deck.vdd
    deck.lines += [f"Vmck mck 0 PWL(0 0 {{tr/100}} 0 {{tr/10}} {v})",
                   f"Vramp ramp 0 PWL(0 0 {{tr/5}} 0 {{tr}} {v})"]
    deck.save("ramp", "v(ramp)")
    return "mck", "ramp"


def vector_patterns():
    """All inputs low, each input high alone, all low again."""
    zero = {f"A{i}": 0 for i in range(8)}
    return [zero] + [dict(zero, **{f"A{i}": 1}) for i in range(8)] + [zero]
