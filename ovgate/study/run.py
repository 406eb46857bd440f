"""`python -m ovgate study`: build the study layouts, three ngspice sessions per corner (all
in parallel), analyse, and write the plots and reports/keeper_study.md."""
import json
import time
from concurrent.futures import ThreadPoolExecutor

from .. import paths
from ..sim import ngspice
from ..tools import progress
from . import analyze, bench, variants

# tt and both slow corners at both supplies: the report names the slower ss at 0.5 V
CORNERS = ("tt_025C_1v80", "tt_025C_0v50", "ss_n40C_0v50", "ss_100C_0v50",
           "ss_n40C_1v80", "ss_100C_1v80")


SESSIONS = ("margin", "chains", "vectors")     # per corner, longest first


def session(corner, name, deck):
    """One deck (and the circuits it sources) in its own folder build/study/<corner>/<name>/
    (each ngspice process writes its .spiceinit, deck, log and waves there alone); returns
    (RESULT rows, wall seconds)."""
    t0 = time.time()
    wd = paths.stage_dir("study", corner, name)
    deck, files = deck
    for f, text in files.items():
        (wd / f).write_text(text)
    rows, _ = ngspice.session(deck, wd, name=name)
    return rows, round(time.time() - t0, 1)


def analyse(name, meta, rows, seconds):
    wd = paths.stage_dir("study", name)
    res = analyze.analyze(analyze.Waves(wd, meta["waves"]), meta, [r for r in rows if "leak" in r])
    res.update(seconds=seconds, waves=meta["waves"])
    (wd / "results.json").write_text(json.dumps(res, indent=1))
    progress(f"study {name}: sessions " + ", ".join(f"{k} {v} s" for k, v in seconds.items()))
    return res


def simulate(corners=CORNERS, jobs=None):
    """Build every study layout, then run the three sessions of every corner side by side
    (margins first: the longest); returns {corner: results}."""
    rc = variants.build_all()
    built = {c: bench.Deck(c, rc).build() for c in corners}
    todo = [(c, n) for n in SESSIONS for c in corners]
    progress(f"study: {len(rc)} layouts extracted; {len(todo)} sessions ({len(corners)} corners)")
    with ThreadPoolExecutor(max_workers=jobs or len(todo)) as ex:
        done = dict(zip(todo, ex.map(lambda j: session(*j, built[j[0]][0][j[1]]), todo)))
    return {c: analyse(c, built[c][1], [r for n in SESSIONS for r in done[c, n][0]],
                       {n: done[c, n][1] for n in SESSIONS}) for c in corners}


def main(corners=CORNERS, jobs=None, write_report=True):
    from . import report
    t0 = time.time()
    results = simulate(corners, jobs)
    wall = time.time() - t0
    if write_report:
        report.write(results)
    # run times stay out of the committed report: printed, and kept in build/study/times.json
    times = dict(wall=round(wall, 1), sessions={c: r["seconds"] for c, r in results.items()})
    (paths.stage_dir("study") / "times.json").write_text(json.dumps(times, indent=1))
    progress(f"study: done in {wall:.0f} s wall (session times in build/study/times.json)")
    return results



def margin_ok(r, key):
    """The noise test: >= 10 % of VDD at the ramp and at the 10x slower ramp."""
    return min(r["margin"][key], r["margin_slow"][key]) >= 0.1 * r["vdd"]


def overlap_free(o):
    """The zero-overlap pass mark on an overlap figure (analyze.overlap): the keeper delivers
    into D under CONTENTION_MAX of the charge the pull-down removes in the discharge."""
    return o["contention"] < analyze.CONTENTION_MAX


def contention_text(o):
    return (f"keeper charge {o['q_during']:.3g} C = {o['contention']:.3g} of the pull-down's "
            f"{o['q_pd']:.3g} C (mark {analyze.CONTENTION_MAX:g})")


# a weaker keeper must lower the margin by more than this per step of the curve (its steps
# move it by 20 mV or more; the 10x slower ramp moves a margin by under 0.5 mV)
CURVE_STEP = 1e-3


def curve_points(r, key):
    """One version's keeper-strength curve (or the planted fault's, margins only), by length."""
    return sorted((p for p in r.get("curve", []) if p["key"] == key), key=lambda p: p["lk"])


def curve_failures(r, key):
    """Where physics says the curve must be monotone, with a longer (weaker) keeper: a lower
    noise margin (every version); for the conventional keeper less contention, and a faster
    chain up to the drawn keeper (beyond it, at 1.8 V, the longer keeper's gate capacitance on
    D outweighs the contention it removes: reports/keeper_study.md)."""
    pts, bad = curve_points(r, key), []
    m = [p["margin"] for p in pts]
    if not all(a - b > CURVE_STEP for a, b in zip(m, m[1:])):
        bad.append(f"{r['corner']}: {key} noise margin does not fall with a weaker keeper: "
                   + ", ".join(f"L {p['lk']:g} {p['margin'] * 1e3:.1f} mV" for p in pts))
    if key == "conv":
        q = [p["overlap"]["contention"] for p in pts]
        d = [p["delay"] for p in pts if p["lk"] <= r["keeper_l"][key]]
        if not all(a > b for a, b in zip(q, q[1:])):
            bad.append(f"{r['corner']}: conventional contention does not fall with a weaker keeper: {q}")
        if not all(a > b for a, b in zip(d, d[1:])):
            bad.append(f"{r['corner']}: conventional chain not faster with a weaker keeper: {d}")
    return bad


def late_failures(r, key):
    """The late-data check of a contention-free keeper: no overlap with data on the clock edge
    (the first skew: the zero-overlap pass mark, overlap_free), and the overlap back past the
    threshold (every later skew: contention at least LATE_SHARE of the conventional one's)."""
    rows, conv, bad = r["late"][key]["rows"], r["late"]["conv"]["rows"], []
    share = analyze.late_shares(rows, conv)
    if not overlap_free(rows[0]):
        bad.append(f"{r['corner']}: {key} keeper overlaps the pull-down with data on the clock edge "
                   f"({contention_text(rows[0])})")
    thr = r["late_threshold"]
    if thr is None or any(s < analyze.LATE_SHARE for x, s in zip(rows, share) if x["skew"] > thr):
        bad.append(f"{r['corner']}: {key} keeper's overlap not back past the threshold {thr}")
    return bad


def failures(results):
    """The study's pass marks that do not hold: 10 % VDD margin of both cells, a contention-free
    keeper with zero overlap (overlap_free) everywhere, a conventional one past the same mark
    everywhere, vectors; at the curve's corners the monotone curve and the late-data check."""
    bad = []
    for c, r in results.items():
        for k in variants.CELLS:
            if not margin_ok(r, k):
                bad.append(f"{c}: {k} noise margin {r['margin'][k] * 1e3:.1f} mV < 10 % of VDD")
            if not r["vectors"][k]["ok"]:
                bad.append(f"{c}: {k} vectors: {r['vectors'][k]['fails'][0]}")
        if not overlap_free(r["overlap"]["cf"]):
            bad.append(f"{c}: contention-free keeper overlaps the pull-down: {contention_text(r['overlap']['cf'])}")
        if overlap_free(r["overlap"]["conv"]):
            bad.append(f"{c}: conventional keeper shows no overlap: {contention_text(r['overlap']['conv'])}")
        if r.get("curve"):
            bad += curve_failures(r, "conv") + curve_failures(r, "cf") + late_failures(r, "cf")
    return bad
