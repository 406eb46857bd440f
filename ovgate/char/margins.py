"""reports/margins.md and build/margins/*.png: the margins of every clock gate and latch (issue 13).

Each cell on its RC extraction, with its load (4 fF per drive unit), the kit's dlclkp_1 and
dlclkp_4 beside the clock gates on the same bench (extracted as kit_compare does). One ngspice
session per corner sources one circuit per cell in turn; every step alters the supply and the
input PWLs in place. The time plan is in units of the cell's own delay `u` at the supply:
  probe     the clock (a latch: D, GATE open) rises with the enable high: the 50 % delay,
            re-probed with ramps of itself until it settles (none within PROBE expected
            delays: fail);
  function  (sequence()) a clock gate passes if both enabled pulses reach GOOD of VDD and the
            gated cycle between stays below QUIET, the enable moving 5 delays before the edge
            that samples it; a latch if it writes 1 and 0 and holds each for 15 delays.
Lowest supply: bisection (STEP) from LOW (must fail) to 0.5 V (must pass; else 1.8 V is
tried) of `function`; a process's figure is the highest over its temperatures, and that
corner binds. At 0.5 V: the clock stopped high for STOP (latches: each value held for STOP),
charge sharing on the domino gates, and the shortest CLK high phase (sim.constraints).
Keeper and feedback strength: the weak pfets resized step by step in a copy of the extracted
netlist (ladder()) until the cell fails `function` or the stopped clock; the ratioed writes
also the other way, stronger, until the write fails.
"""
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells, paths
from ..extract import net_of
from ..sim import constraints, ngspice
from ..sim.corner import LEAK_OPTIONS, Deck, timing
from ..tools import FlowError, progress
from . import icg_compare as ic
from .datasheet import md_table
from .liberty import num

# the corners, their supply replaced by the bisection's: each process at -40 and 100 C, tt also at 25 C
CORNERS = ("tt_n40C_0v50", "tt_025C_0v50", "tt_100C_0v50", "ss_n40C_0v50", "ss_100C_0v50",
           "ff_n40C_0v50", "ff_100C_0v50")
KIT_LABELS = ("dlclkp_1", "dlclkp_4")
LOW, START, HIGH = 0.05, 0.5, 1.8   # V: the bracket's failing end, its passing end, the fallback
STEP = 0.01                          # V: the bisection stops at this bracket
GOOD, QUIET = constraints.GOOD, constraints.QUIET
HALF = 10                            # a clock half period, in the cell's own delays
PROBE = 100                          # the probe transient: this many expected delays
SLOPE = 0.03                         # V per e-fold of delay below threshold (n kT/q is 25-40 mV
                                     # from -40 to 100 C): the probe's estimate, 100x generous
TMAX = 0.25                          # step limit of the judge transient, in delays
GUESS_TRIES = 8                      # tenths of the guess tried (the subthreshold extrapolation
                                     # overshoots by up to 1e5 above threshold)
PROBES, SETTLED = 8, 0.01            # probes with ramps of the last delay, until it moves < 1 %
SLOWEST = 10e-3                      # s: the longest delay the probe waits PROBE times for
FIRST_GUESS = 3e-6                   # s: the probe's expected delay at START with no reference
NOISE = QUIET                        # the level of a domino gate's quiet GATE during the stop (of VDD)
WEAKER = (2, 4, 8, 16, 32, 64, 128, 256)   # keeper / feedback pfet lengths, x drawn
STRONGER = (1, 2, 4, 8, 16)                # ratioed feedback pfet at the least length, widths x drawn
LEAK_FLOOR_OP = 1e-18                      # A: an op current below it is not resolved (abstol)
LMIN, LMAX = 0.15, 20.0                    # um: the pfet model's range of lengths
PULSE_SPAN = 10                            # the min pulse width's bracket, in the cell's delays
STOP = 1.0                           # s: the clock stopped high (issue 13: at least 1 s at 0.5 V)


def sequence(test, kind, domino, u):
    """The waves (time in delays u, level) of each input, the end, and the checks {name: (meas,
    node, from, to (delays), 1: above GOOD / 0: below QUIET / None: read only)} of a test:
      function  clock gate: enabled pulse, gated cycle, enabled pulse; latch: write 1, hold it
                while D falls, write 0, hold it while D rises (15 delays each)
      stopped   clock gate: GATE low through a CLK low phase, then CLK stopped high for STOP
                with GATE rising 5 delays in (a latch-based gate must block it; a domino gate's
                GATE, low by its constraint, rises to NOISE only: the keeper holds D against
                the stack partly on): GCLK must stay low
      stopped1, stopped0  latch: the value written, then held for STOP while D takes the other
      share     domino gate: an enabled cycle, GATE falls while CLK is low, then two gated
                cycles: GCLK must stay below QUIET (the droop of D is read too)"""
    s = STOP / u
    if test == "function" and kind == "icg":
        return dict(clock=[(0, 0), (10, 1), (20, 0), (30, 1), (40, 0), (50, 1), (60, 0)],
                    data=[(0, 1), (25, 0), (45, 1)], end=65,
                    checks=dict(pulse1=("max", "out", 10, 20, 1), gated=("max", "out", 25, 45, 0),
                                pulse2=("max", "out", 50, 60, 1), after=("find", "out", 64, None, 0)))
    if test == "function":
        return dict(clock=[(0, 1), (10, 0), (30, 1), (40, 0)], data=[(0, 0), (5, 1), (15, 0), (45, 1)], end=60,
                    checks=dict(write1=("find", "out", 10, None, 1), hold1=("min", "out", 10, 30, 1),
                                write0=("find", "out", 40, None, 0), hold0=("max", "out", 40, 60, 0)))
    if test == "stopped" and kind == "icg":
        return dict(clock=[(0, 0), (10, 1)], data=[(0, 0), (15, NOISE if domino else 1)], end=10 + s,
                    checks=dict(stopped=("max", "out", 10, 10 + s, 0)))
    if test in ("stopped1", "stopped0"):      # no write after the long hold: its step would miss it
        q = int(test[-1])
        return dict(clock=[(0, 1), (10, 0)], data=[(0, q), (15, 1 - q)], end=10 + s,
                    checks={f"held{q}": ("min" if q else "max", "out", 10, 10 + s, q)})
    if test == "share" and domino:
        return dict(clock=[(0, 0), (10, 1), (20, 0), (30, 1), (40, 0), (50, 1), (60, 0)], data=[(0, 1), (25, 0)],
                    end=65, checks=dict(share=("max", "out", 25, 65, 0), droop=("min", "dyn", 25, 65, None)))
    raise ValueError(f"no {test} sequence for a {'domino ' if domino else ''}{kind}")


RESULTS = paths.BUILD / "margins" / "results.json"
REPORT = paths.REPORTS / "margins.md"
PLOT = paths.BUILD / "margins" / "lowest_supply.png"


def duts(ours=None, kit=KIT_LABELS):
    """Our clock gates and latches `ours` (default all) and the kit gates `kit` (extracted into
    build/margins/kit/), as icg_compare.duts gives them."""
    ours = list(ours if ours is not None else cells.names(("icg", "latch")))
    out = ic.our_duts(ours) if ours else []
    for label, sub, kind, load in ic.kit_duts():
        if label in kit:
            out.append(dict(label=label, cell=sub, kind=kind, domino=False, load=load,
                            spice=str(ic.extract_kit(sub, paths.stage_dir("margins", "kit"))), needs=[]))
    return out


def devices(spice):
    """The transistors of an extracted netlist: [{name, d, g, s (nets), kind, w, l}]."""
    out = []
    for line in re.sub(r"\n\+", " ", Path(spice).read_text()).splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and len(f) > 5 and "fet_01v8" in f[5]:
            size = dict(re.findall(r"\b([wl])=([\d.eE+-]+)", line))
            out.append(dict(name=f[0], d=net_of(f[1]), g=net_of(f[2]), s=net_of(f[3]), gate_node=f[2], kind=f[5],
                            w=float(size["w"]), l=float(size["l"])))
    return out


def weak_pfets(spice):
    """The keeper of a domino gate, the feedback pullup of a tg latch, the pair of a jam latch:
    in these cells the only pfets drawn longer than the minimum length."""
    devs = devices(spice)
    short = min(x["l"] for x in devs)
    return [x for x in devs if "pfet" in x["kind"] and x["l"] > short]


def resized(spice, sizes, out):
    """A copy of an extracted netlist at `out` with the devices named in `sizes` ({name: {w, l,
    n}}, or None: removed) resized; n > 1 makes the device a series stack of n, each of length l (the models
    end at L 20 um: a longer gate is drawn as a stack). Everything else (the parasitics, the
    drain areas) as extracted."""
    lines = re.sub(r"\n\+", " ", Path(spice).read_text()).splitlines()
    done = set()
    for i, line in enumerate(lines):
        name = line.split()[0] if line.split() else ""
        if name not in sizes:
            continue
        done.add(name)
        if sizes[name] is None:             # removed
            lines[i] = ""
            continue
        size = dict(sizes[name])
        n = size.pop("n", 1)
        for k, v in size.items():
            line, count = re.subn(rf"\b{k}=[\d.eE+-]+", f"{k}={v:.6g}", line)
            if count != 1:
                raise FlowError(f"{spice}: {name} has no single {k}= to resize")
        f = line.split()
        nodes = [f[1]] + [f"{name}_stack{j}" for j in range(1, n)] + [f[3]]
        lines[i] = "\n".join(" ".join([f"{name}" + (f"_{j}" if j else ""), nodes[j], f[2], nodes[j + 1]] + f[4:])
                             for j in range(n))
    if done != set(sizes):
        raise FlowError(f"{spice}: devices {sorted(set(sizes) - done)} not found to resize")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def dynamic_node(spice):
    """The dynamic node of a domino gate, the one net gating the transistors on GCLK: the node
    at the gate of the first of them (the RC netlist has a node per terminal)."""
    stage = [x for x in devices(spice) if "GCLK" in (x["d"], x["s"])]
    if len({x["g"] for x in stage}) != 1:
        raise FlowError(f"{spice}: the output stage on GCLK is gated by {sorted({x['g'] for x in stage})}, "
                        "not one dynamic node")
    return stage[0]["gate_node"]


class Bench:
    """One cell alone in a circuit, its supply and inputs altered step by step."""

    def __init__(self, corner, dut):
        self.dut, self.kind = dut, dut["kind"]
        d = Deck(corner)
        d.includes.update(ic.special_models(d.section))
        clk, en, out = constraints.pins(self.kind)
        d.lines += [f"Vclk clk 0 {ngspice.pwl([(0, 0), (1, 0)])}",
                    f"Ven en 0 {ngspice.pwl([(0, 0), (1, 0)])}", f"Cl out 0 {dut['load']:.6g}"]
        d.add(dut["cell"], "dut", {"VPWR": "vdd", "VPB": "vdd", clk: "clk", en: "en", out: "out"}, Path(dut["spice"]))
        self.deck = d

    def text(self):
        save = ("out", "clk", "en") + ((self.node("dyn"),) if self.dut["domino"] else ())
        return self.deck.netlist(f"margins {self.deck.corner} {self.dut['label']}", save)

    def _sources(self, v, u, waves):
        """alter lines: the supply at v, each input's wave (time in units of u, ramps of u)."""
        ctl = [f"alter vdd dc = {v:.6g}"]
        for src, steps in (("vclk", waves["clock"]), ("ven", waves["data"])):
            pts = constraints.points(steps, u, v, u)
            ctl.append(f"alter @{src}[pwl] = [ " + " ".join(f"{a:.6g}" for p in pts for a in p) + " ]")
        return ctl

    def probe(self, s, v, guess):
        """The cell's delay (s) at supply v from one edge with ramps of `guess`, or None if
        none comes within PROBE guesses (negative: the output crossed before the input)."""
        # the edge 10 guesses in, as in the judged sequences: the kit's dlclkp_4 at tt 100 C,
        # 0.5 V, settles from its operating point slower than one guess and missed an edge at 1
        edge = {"icg": dict(clock=[(0, 0), (10, 1)], data=[(0, 1)]),
                "latch": dict(clock=[(0, 1)], data=[(0, 0), (10, 1)])}[self.kind]
        trig = "clk" if self.kind == "icg" else "en"
        s.optional.add("mgd")
        rows = s.results(*self._sources(v, guess, edge), "option trtol=1",
                         f"tran {guess / 100:.4g} {PROBE * guess:.4g} 0 {guess:.4g}",
                         f"meas tran mgd TRIG v({trig}) VAL={v / 2} RISE=1 TARG v(out) VAL={v / 2} RISE=1",
                         'echo "RESULT d=$&mgd"')
        d = rows[-1].get("d")
        return d if isinstance(d, float) else None

    def judge(self, s, v, u, test="function"):
        """{check: passed} of one sequence of SEQUENCES at supply v with delay u."""
        seq = sequence(test, self.kind, self.dut["domino"], u)
        # the stopped clock changes nothing for most of its run: its step limit is 1/200 of it
        tmax = seq["end"] * u / 200 if test.startswith("stopped") else TMAX * u
        ctl = self._sources(v, u, seq) + ["option trtol=1", f"tran {u / 100:.4g} {seq['end'] * u:.4g} 0 {tmax:.4g}"]
        for name, (fn, node, a, b, _) in seq["checks"].items():
            span = f"at={a * u:.6g}" if fn == "find" else f"from={a * u:.6g} to={b * u:.6g}"
            ctl += [f"meas tran mg_{name} {fn} v({self.node(node)}) {span}", f'echo "RESULT q={name} v=$&mg_{name}"']
        vals = {r["q"]: r["v"] for r in s.results(*ctl)}
        self.last = vals
        return {name: (vals[name] > GOOD * v) if high else (vals[name] < QUIET * v)
                for name, (*_, high) in seq["checks"].items() if high is not None}

    def node(self, name):
        """A net of the bench ('out'), or 'dyn': the dynamic node of a domino gate (the gate of
        its output stage), inside the instance."""
        if name != "dyn":
            return name
        return f"xdut.{dynamic_node(self.dut['spice'])}"

    def stopped(self, s, v, u):
        """{check: passed} of the stopped clock (a latch: both values held), and what it read."""
        tests = ("stopped",) if self.kind == "icg" else ("stopped1", "stopped0")
        checks, read = {}, {}
        for x in tests:
            checks.update(self.judge(s, v, u, x))
            read.update(self.last)
        self.last = read
        return checks

    def works(self, s, v, guess):
        """(passed, delay or None, the checks that failed) at supply v. The delay is probed
        again with input ramps of the last result until it moves by less than SETTLED: it
        then no longer depends on the guess (one probe moved a kit gate's bound by 10 mV)."""
        # no edge, or one before the input's middle: the guess (the ramp) was too long (the kit's
        # dlclkp_4 at ff 100 C, 0.5 V, gives no pulse at all on a 30x too slow CLK ramp; a tenth
        # still waits 10 old guesses for the edge), or once 10x too short (no edge in the window)
        for g in [guess, guess / 10, min(guess * 10, SLOWEST)] + [guess / 10 ** k for k in range(2, GUESS_TRIES)]:
            u = self.probe(s, v, g)
            if u is not None and u > 0:
                break
        for _ in range(PROBES if u and u > 0 else 0):   # to the delay at ramps of itself
            new = self.probe(s, v, u)
            if new is None or new <= 0:    # its own ramp still too slow for it: a tenth of it
                new = self.probe(s, v, u / 10)
            if new is None or new <= 0:
                break
            last, u = u, new
            if abs(u - last) < SETTLED * last:
                break
        u = u if u and u > 0 else None
        if u is None:
            return False, None, ["no output edge"]
        checks = self.judge(s, v, u)
        return all(checks.values()), u, [k for k, ok in checks.items() if not ok]


def lowest(s, bench):
    """Bisect the lowest supply of one cell in session s: {vmin, delay, fails_below, why}."""
    ref = None                                   # (supply, delay) of the last pass

    def guess(v):
        return FIRST_GUESS if ref is None else min(ref[1] * math.exp(max(ref[0] - v, 0) / SLOPE) * 1.5, SLOWEST)

    def at(v):
        nonlocal ref
        ok, u, why = bench.works(s, v, guess(v))
        if ok:
            ref = (v, u)
        return ok, why
    hi = next((v for v in (START, HIGH) if at(v)[0]), None)
    if hi is None:
        return dict(vmin=None, delay=None, fails_below=None, why=at(START)[1])
    lo = LOW if hi == START else START
    ok, why = at(lo)
    if ok:
        return dict(vmin=lo, delay=ref[1], fails_below=None, why=[])
    while hi - lo > STEP + 1e-9:
        mid = round((hi + lo) / 2, 4)
        ok, w = at(mid)
        if ok:
            hi = mid
        else:
            lo, why = mid, w
    # the bound is run once more; a cell on the edge of passing there is tried STEP higher
    while not (again := at(hi))[0]:
        lo, why, hi = hi, again[1], round(hi + STEP, 4)
    return dict(vmin=hi, delay=ref[1], fails_below=lo, why=why)


def strengths(s, corner, wd, devs):
    """The on current (A) of each pfet {kind, w, l, n} alone at START (|Vgs| = |Vds| = VDD),
    by `op` with the leakage options (the default gmin swamps a long keeper's femtoamperes)."""
    d = Deck(corner)
    for k, dev in enumerate(devs):
        nodes = [f"r{k}"] + [f"r{k}_{j}" for j in range(1, dev.get("n", 1))] + ["0"]
        d.lines += [f"Vr{k} vdd r{k} 0"] + [f"Xr{k}_{j} {nodes[j + 1]} 0 {nodes[j]} vdd {dev['kind']} "
                                            f"w={dev['w']:.6g} l={dev['l']:.6g}" for j in range(len(nodes) - 1)]
    (wd / "strengths.cir").write_text(d.netlist(f"margins {corner} pfet strengths"))
    s("source strengths.cir")
    rows = s.results(f"alter vdd dc = {START:g}", LEAK_OPTIONS, "op",
                     *[x for k in range(len(devs)) for x in (f"let i{k} = i(vr{k})", f'echo "RESULT k={k} i=$&i{k}"')])
    s("remcirc", "destroy all")
    return [next(r["i"] for r in rows if r.get("k") == k) for k in range(len(devs))]


def weaker(dev, f):
    """The sizes of a pfet `f` times longer (a stack of pieces no longer than LMAX)."""
    n = math.ceil(dev["l"] * f / LMAX - 1e-9)
    return dict(l=dev["l"] * f / n, n=n)


def stronger(dev, f):
    """The sizes of a pfet at the least length, `f` times wider."""
    return dict(l=LMIN, w=dev["w"] * f)


LADDERS = {"weaker": (weaker, WEAKER), "stronger": (stronger, STRONGER)}


def ladder(s, corner, dut, wd, way, guess):
    """Resize the cell's weak pfets step by step (`way`: weaker, or stronger for a ratioed
    write) until it fails at START (weaker: the function or the stopped clock; stronger: the
    function, the write must win); returns {steps: [{factor (None: as drawn), sizes, ok, why,
    strength}], factor: the last passing step's, current_ratio: the on current drawn / weakest
    passing (stronger: strongest passing / drawn; None where the op cannot resolve it), bound:
    whether the last step passed too (the margin is then a lower bound), drawn_ok}."""
    fn, factors = LADDERS[way]
    weak = weak_pfets(dut["spice"])
    steps = []
    for f in (None,) + factors:                  # None: as drawn
        sizes = {x["name"]: fn(x, f) if f else dict(l=x["l"]) for x in weak}
        spice = resized(dut["spice"], sizes, wd / f"{dut['label']}_{way}_{f or 'drawn'}.spice")
        b = Bench(corner, dict(dut, spice=str(spice)))
        name = f"{dut['label']}_{way}_{f or 'drawn'}.cir"
        (wd / name).write_text(b.text())
        s(f"source {name}")
        ok, u, why = b.works(s, START, guess)
        if ok and way == "weaker":
            held = b.stopped(s, START, u)
            ok, why = all(held.values()), [k for k, good in held.items() if not good]
        steps.append(dict(factor=f, sizes=sizes[weak[0]["name"]], ok=ok, why=why))
        s("remcirc", "destroy all")
        if not ok:
            break
    for x, i in zip(steps, strengths(s, corner, wd, [dict(weak[0], **x["sizes"]) for x in steps])):
        x["strength"] = i
    passed = [x for x in steps if x["ok"]]
    last = passed[-1] if passed else None
    # the current ratio, where the op resolves the current (a long stack at -40 C carries < 1 aA)
    i0, i1 = steps[0]["strength"], last and last["strength"]
    ratio = (i0 / i1 if way == "weaker" else i1 / i0) if last and min(i0, i1) > LEAK_FLOOR_OP else None
    return dict(steps=steps, factor=last and last["factor"], current_ratio=ratio,
                bound=steps[-1]["ok"], drawn_ok=steps[0]["ok"])


def at_nominal(s, b):
    """The checks at START with the cell as drawn: its delay, the stopped clock (GCLK's
    highest / a latch's Q) and, for a domino gate, the charge-sharing sequence."""
    ok, u, why = b.works(s, START, FIRST_GUESS)
    out = dict(ok=ok, why=why, delay=u)
    if u:
        out["stopped"] = dict(ok=all(b.stopped(s, START, u).values()), **b.last)
        if b.dut["domino"]:
            out["share"] = dict(ok=all(b.judge(s, START, u, "share").values()), **b.last)
    return out


def pulse_high(s, corner, dut, wd, delay):
    """The shortest CLK high phase that still gives a full GCLK pulse at START (the Liberty's
    min_pulse_width), bisected by sim.constraints on a time plan of the cell's own delay: its
    bracket is 0 to PULSE_SPAN delays."""
    d = Deck(corner)
    d.includes.update(ic.special_models(d.section))
    t = dict(timing(START), half=4 * PULSE_SPAN * delay)
    bench = constraints.Bench(d, t, [(dut["cell"], "icg", dut["domino"], dut["load"], ("pulse_high",), Path(dut["spice"]))])
    name = f"{dut['label'].replace(' ', '_')}_pulse.cir"
    (wd / name).write_text(d.netlist(f"margins {corner} {dut['label']} pulse_high", [f"{i}_o" for *_, i in bench.tests]))
    s(f"source {name}")
    (width,) = constraints.run(s, bench).values()
    s("remcirc", "destroy all")
    return width


def simulate(corner, ds, wd):
    """One session in wd: every margin of every dut at one corner. {label: result}."""
    out = {}
    with ngspice.Session(wd, corner) as s:
        for dut in ds:
            b = Bench(corner, dut)
            name = f"{dut['label'].replace(' ', '_')}.cir"
            (wd / name).write_text(b.text())
            s(f"source {name}")
            r = out[dut["label"]] = lowest(s, b)
            r["nominal"] = at_nominal(s, b)
            s("remcirc", "destroy all")
            if dut["kind"] == "icg" and r["nominal"]["delay"]:
                r["nominal"]["pulse_high"] = pulse_high(s, corner, dut, wd, r["nominal"]["delay"])
            if dut["label"] in cells.CELLS and weak_pfets(dut["spice"]) and r["nominal"]["delay"]:
                ways = ("weaker", "stronger") if not dut["domino"] else ("weaker",)
                r.update({w: ladder(s, corner, dut, wd, w, r["nominal"]["delay"]) for w in ways})
    return out


def measure(ds, workdir, corners=CORNERS):
    """{duts, values: {corner: {label: result}}}: one session per corner under workdir/<corner>/."""
    progress(f"margins: lowest supply of {len(ds)} cells at {len(corners)} corners, one session each")
    with ThreadPoolExecutor(len(corners)) as ex:
        vals = dict(zip(corners, ex.map(lambda c: simulate(c, ds, workdir / c), corners)))
    return dict(duts=[{k: d[k] for k in ("label", "kind", "load")} for d in ds], values=vals)


def ordered(res):
    """The corners of a results dict in CORNERS' order (its JSON has them sorted)."""
    return sorted(res["values"], key=lambda c: CORNERS.index(c) if c in CORNERS else len(CORNERS))


def binding(res):
    """{label: {process: (vmin or None, [binding corners])}}: the highest lowest supply over
    each process's temperatures (None, failing up to HIGH, is the highest), and every corner
    at which it is reached."""
    out = {}
    for d in res["duts"]:
        per = out.setdefault(d["label"], {})
        for c in ordered(res):
            p, v = ngspice.CORNERS[c][0], res["values"][c][d["label"]]["vmin"]
            key = math.inf if v is None else v
            worst = per.get(p)
            old = None if worst is None else (math.inf if worst[0] is None else worst[0])
            if old is None or key > old:
                per[p] = (v, [c])
            elif key == old:
                worst[1].append(c)
    return out


def _mv(v):
    if v is None:
        return f"fails up to {HIGH:g} V"
    return f"{v * 1e3:.0f}" if v <= START else f"fails at {START:g} V; {v * 1e3:.0f}"


def report(res):
    bind = binding(res)
    procs = sorted({ngspice.CORNERS[c][0] for c in res["values"]}, key="tt ss ff".split().index)
    corners = ordered(res)
    out = ["# Margins of the clock gates and latches", "",
           "Written by `python -m ovgate margins` (`make margins`, run by `make`); plot: "
           "`build/margins/lowest_supply.png`. All cells are Magic RC extractions (the kit's dlclkp_1 and "
           "dlclkp_4 copied out of the kit GDS and extracted as in reports/icg_compare.md), on the same bench, "
           "one interactive ngspice session per corner sourcing one circuit per cell in turn; every bisection "
           "step alters the supply and the input waves in place.", "",
           "## Lowest supply", "",
           f"- Bisection from {LOW:g} V (must fail) to {START:g} V (must pass; else {HIGH:g} V) until the "
           f"bracket is {STEP * 1e3:.0f} mV; the passing bound is run once more (if it fails then, the "
           f"supply {STEP * 1e3:.0f} mV higher is tried) and reported.",
           "- Each step first measures the cell's own delay at that supply with input ramps of one delay (probed again "
           f"with ramps of the last result until it moves by less than {SETTLED:.0%}; clock gate: CLK -> GCLK rise with "
           "GATE high; latch: D -> Q rise with GATE open; 50 % to 50 %), then runs the judged sequence with "
           f"every time in units of that delay and input ramps of one delay: a clock half period is {HALF} "
           "delays and the enable changes 5 delays before the edge that samples it.",
           f"- A clock gate passes if both enabled pulses reach {GOOD:.0%} of VDD during their CLK high phase, "
           f"the gated cycle in between stays below {QUIET:.0%} and GCLK is low again at the end. A latch passes "
           f"if it writes 1 and 0 (Q past {GOOD:.0%} / below {QUIET:.0%} of VDD as GATE closes, 5 delays after D) "
           "and holds each for 15 delays while D takes the other value.",
           f"- Loads: {ic.UNIT_LOAD * 1e15:g} fF per drive unit (ours drive 4: 16 fF, drive 16: 64 fF, latches "
           "4 / 16 fF; dlclkp_1 4 fF, dlclkp_4 16 fF).",
           "- Corners: " + ", ".join(f"`{c}`" for c in corners) + " (their supply replaced). The figure "
           "of a process is the highest over its temperatures; the corner that binds is named.", ""]
    heads = ["cell"] + [f"{p} mV" for p in procs] + [f"{p} binds at" for p in procs] + ["tt 25 C delay there"]
    rows = []
    for d in res["duts"]:
        b, tt = bind[d["label"]], res["values"].get("tt_025C_0v50", {}).get(d["label"])
        rows.append([d["label"]] + [_mv(b[p][0]) for p in procs] + [", ".join(f"`{c}`" for c in b[p][1]) for p in procs]
                    + [f"{num(tt['delay'] * 1e6)} us" if tt and tt["delay"] else "-"])
    out += ["### Clock gates", "", md_table(heads, [r for r, d in zip(rows, res["duts"]) if d["kind"] == "icg"]), "",
            "### Latches", "", md_table(heads, [r for r, d in zip(rows, res["duts"]) if d["kind"] == "latch"]), "",
            "### Every corner", "", "The lowest supply (mV) and what fails 10 mV below it.", "",
            md_table(["cell"] + corners,
                     [[d["label"]] + [f"{_mv(r['vmin'])} ({', '.join(r['why']) or '-'})"
                                      for r in (res["values"][c][d["label"]] for c in corners)]
                      for d in res["duts"]]), ""]
    return "\n".join(out + nominal_section(res) + keeper_section(res))


def _per_corner(res, kinds, fmt):
    """A table of one figure per cell (rows, of `kinds`) and corner (columns)."""
    rows = [[d["label"]] + [fmt(d, res["values"][c][d["label"]]) for c in ordered(res)]
            for d in res["duts"] if d["kind"] in kinds]
    return md_table(["cell"] + ordered(res), rows)


def _nominal(d, r, fn):
    n = r["nominal"]
    return fn(n) if n["delay"] else f"no edge at {START:g} V"


def _stopped(d, r):
    def f(n):
        x, mark = n["stopped"], "" if n["stopped"]["ok"] else " FAIL"
        if d["kind"] == "icg":
            return f"{x['stopped'] * 1e3:.3g}{mark}"
        return f"{x['held1'] * 1e3:.0f} / {x['held0'] * 1e3:.3g}{mark}"
    return _nominal(d, r, f)


def _share(d, r):
    return _nominal(d, r, lambda n: f"{(START - n['share']['droop']) * 1e3:.3g} / {n['share']['share'] * 1e3:.3g}"
                    + ("" if n["share"]["ok"] else " FAIL"))


def nominal_section(res):
    """At START: the stopped clock, charge sharing, the minimum CLK high phase."""
    domino = [d for d in res["duts"] if d.get("domino")]
    out = [f"## At {START:g} V: stopped clock, charge sharing, minimum CLK high phase", "",
           f"Each cell at {START:g} V, its time plan in units of its own delay there (as above).", "",
           f"### Clock stopped high for {STOP:g} s", "",
           f"Clock gates: GATE low through a CLK low phase, then CLK high for {STOP:g} s; GATE rises 5 delays "
           "into it (a latch-based gate must block it); a domino gate's GATE, which must not change while CLK is "
           f"high, rises only to {NOISE:.0%} of VDD (a quiet input's noise by our own mark): its keeper holds "
           f"the dynamic node against a stack partly on. Pass: GCLK below {QUIET:.0%} of VDD for the whole "
           f"stop. Latches: Q held at 1, then at 0, each for {STOP:g} s with GATE low while D takes the other "
           f"value. Highest GCLK (mV; latches: lowest Q holding 1 / highest Q holding 0, mV):", "",
           _per_corner(res, ("icg", "latch"), _stopped), ""]
    if domino:
        out += ["### Charge sharing on the domino gates", "",
                "An enabled cycle (D discharged through the stack), GATE falls while CLK is low (D precharges), "
                "then two gated cycles: the droop of the dynamic node D (mV below VDD) / the highest GCLK (mV). "
                f"Pass: GCLK within {QUIET:.0%} of VDD of its rail. With GATE at the top of the stack and CLK at "
                "its foot, the node between them is discharged in every evaluate phase and never shares charge "
                "with D while GATE is low: what droops D is the CLK edge's coupling.", "",
                _per_corner(res, ("icg",), lambda d, r: _share(d, r) if d.get("domino") else "-"), ""]
    out += ["### Minimum CLK high phase", "",
            "The shortest CLK high phase that still gives a full GCLK pulse (the Liberty's min_pulse_width), "
            f"bisected by `sim.constraints` ({constraints.STEPS} steps) on a bracket of {PULSE_SPAN} delays of "
            "the cell, with the same load (ns):", "",
            _per_corner(res, ("icg",), lambda d, r: _nominal(d, r, lambda n: num(n["pulse_high"] * 1e9))), ""]
    return out


def _ladder(d, r, way):
    x = r.get(way)
    if not x:
        return "-"
    if not x["drawn_ok"]:
        return "drawn fails"
    def size(f):
        return "drawn" if f is None else f"{f}x L" if way == "weaker" else f"L min, {f}x W"
    last = x["steps"][-1]
    text = ("every step to " if x["bound"] else "") + size(x["factor"])
    if x["current_ratio"]:
        text += f" (I {num(x['current_ratio'])}x)"
    if not x["bound"]:
        text += f"; {size(last['factor'])} fails: {', '.join(last['why'])}"
    return text


def keeper_section(res):
    return ["## Keeper and feedback strength", "",
            "The weak pfets of each cell (the domino keeper, the tg latches' feedback pullup, the jam "
            "latches' pair: in these cells the only pfets drawn longer than the minimum) resized in a copy of "
            "the extracted netlist (not of the layout: the device's parasitics stay as extracted, and a "
            "re-extraction per step would cost more than the whole bisection; the drain areas stay as drawn), "
            f"step by step, until the cell fails at {START:g} V.", "",
            f"- Weaker: the length times {', '.join(map(str, WEAKER))} (pieces no longer than {LMAX:g} um in "
            "series: the models end there). A step passes if the cell works on the bench of the lowest supply "
            f"and holds the clock stopped for {STOP:g} s. The figure is the last passing length over the drawn "
            "one (>=: every step passed) and, where the `op` resolves it, the on current (|Vgs| = |Vds| = VDD) "
            "of the drawn device over the weakest passing one: the drawn keeper's margin.",
            f"- Stronger (ratioed writes only: tg and jam): the length at {LMIN:g} um, then the width times "
            f"{', '.join(map(str, STRONGER[1:]))}; a step passes if the cell works on the same bench (the write "
            "must win within 5 of its delays). The figure is the widest passing width over the drawn one, and "
            "the current ratio strongest passing / drawn.", "",
            "### Weaker", "", _per_corner(res, ("icg", "latch"), lambda d, r: _ladder(d, r, "weaker")), "",
            "### Stronger", "", _per_corner(res, ("icg", "latch"), lambda d, r: _ladder(d, r, "stronger")), ""]


def plot(res, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    bind = binding(res)
    procs = [p for p in ("tt", "ss", "ff") if any(p in b for b in bind.values())]
    labels = [d["label"] for d in res["duts"]]
    fig, ax = plt.subplots(figsize=(13, 4.5))
    w = 0.8 / len(procs)
    for j, p in enumerate(procs):
        ys = [(bind[l][p][0] or HIGH) * 1e3 for l in labels]
        ax.bar([i + (j - len(procs) / 2 + 0.5) * w for i in range(len(labels))], ys, w, label=f"{p} (worst temperature)")
    ax.set_xticks(range(len(labels)), [l.replace("ovgate__", "") for l in labels], rotation=45, ha="right", fontsize=7)
    ax.set(ylabel="lowest supply (mV)", title="Lowest working supply, period scaled with each cell's own delay")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out


def write(corners=CORNERS):
    RESULTS.write_text(json.dumps(measure(duts(), RESULTS.parent, corners), indent=0, sort_keys=True))
    res = json.loads(RESULTS.read_text())        # the report is written from what the tests read
    REPORT.write_text(report(res))
    plot(res, PLOT)
    return REPORT
