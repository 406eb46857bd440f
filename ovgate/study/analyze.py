"""Figures of the keeper study from one corner's waveforms (waves.txt) and op results.

Definitions (reports/keeper_study.md states them too):
- noise margin: the tied-input voltage at which D first falls below 90 % of VDD in
  evaluation (the paper's criterion); 0 if D is already below it before the ramp starts;
- overlap (contention), over the switching evaluation of stage 1: the discharge is the time
  the A0 pull-down's channel current exceeds 1 % of its own peak; `q_during` is the keeper's
  charge delivered into D in it, `q_pd` the charge the pull-down removes in it, and
  `contention` = q_during / q_pd (channel current = BSIM4 `id`, so displacement current is
  excluded). Both charges come from the same corner's currents, so the measure scales with
  the corner: the pass mark (run.overlap_free) is contention < CONTENTION_MAX at every
  corner. Kept for comparison, the old measure: the time (and the keeper's charge in it)
  during which both channel currents exceed 1 % of the pull-down's peak, and the keeper's
  peak over the pull-down's; at 0.5 V a fully-on keeper stays under that 1 % (its peak is
  0.1-0.9 % of the pull-down's), so the time read 0 for the NAND-as-inverter fault too;
- delay: CLK rise (50 %) to the stage-3 output rise (50 %), switching cycle;
- energy per cycle: VPWR and CLK-pin energy of the 3 chain gates over evaluate + the
  precharge that follows, switching cycle (h..3h) and non-switching cycle (3h..5h);
- leakage: VPWR current of one gate at `op`, per state of bench.LEAK_STATES;
- curve: delay, energies and margins again for each keeper length of bench.CURVE_LK;
- late data: the overlap of each late-data cycle, the data-to-Y delay, and the skew at which
  the contention-free keeper's contention reaches LATE_SHARE of the conventional one's
  (interpolated between the skews of the sweep).
"""
import numpy as np

from ..sim import vectors
from ..tools import FlowError
from . import bench, variants

OVERLAP_FRACTION = 0.01    # the discharge: the pull-down's current above this fraction of its peak
# the zero-overlap pass mark: the keeper may deliver into D less than this fraction of the charge
# the pull-down removes (it adds that fraction to the discharge). A keeper that is on during the
# discharge (the conventional one, the NAND-as-inverter fault) delivers 1e-3 (0.5 V) to 5e-2
# (1.8 V) of it, the contention-free keeper, off, 1e-12 to 2e-7 over the six corners
# (reports/keeper_study.md): the mark sits in the gap, 50x or more from each side
CONTENTION_MAX = 1e-5
CONTENTION_CLEAR = 10      # the good cell and the fault must each stay this factor clear of the mark
NM_FRACTION = 0.9          # D must stay above this fraction of VDD (10 % drop)
SWING = 0.05               # vector outputs within 5 % of the rail: full swing
SAMPLE = 0.05              # vectors sampled this fraction of h before each phase ends
LATE_SHARE = 0.5           # the overlap is back once the cf keeper's contention is half the conv one's


class Waves:
    """The wave files of one corner ({<session>/<file>: labels}, under the corner's folder wd),
    each loaded once when first asked for."""

    def __init__(self, wd, files):
        self.wd, self.files, self.loaded = wd, files, {}
        self.where = {}
        for f, labels in files.items():
            for label in labels:
                self.where.setdefault(label, f)

    def __call__(self, label, run=""):
        """The waves of the file holding `label`; `run`: the suffix of a repeat of that
        circuit's transient (`_slow`, `_lk<j>`)."""
        f = self.where[label].replace(".txt", f"{run}.txt")
        if f not in self.loaded:
            self.loaded[f] = load_waves(self.wd / f, self.files[f])
        return self.loaded[f]


def load_waves(path, labels):
    data = np.loadtxt(path, skiprows=1)
    if data.shape[1] != len(labels) + 1:
        raise FlowError(f"{path}: {data.shape[1]} columns for {len(labels)} saved vectors")
    w = {l: data[:, i + 1] for i, l in enumerate(labels)}
    w["time"] = data[:, 0]
    return w


def crossing(t, y, level, t0, rising):
    """First time after t0 that y crosses level in the given direction (linear interpolation)."""
    s = (y - level) if rising else (level - y)
    i0 = np.searchsorted(t, t0)
    idx = np.nonzero((s[i0:-1] < 0) & (s[i0 + 1:] >= 0))[0]
    if not len(idx):
        return None
    i = i0 + idx[0]
    return t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])


def margin(w, d_label, ramp_label, vdd, tr):
    t, d, vin = w["time"], w[d_label], w[ramp_label]
    ramp0 = bench.ramp_time(0) * tr
    before = (t > tr / 10) & (t <= ramp0)
    if np.any(d[before] < NM_FRACTION * vdd):
        return 0.0                           # not even held with the inputs at ground
    tc = crossing(t, d, NM_FRACTION * vdd, ramp0, rising=False)
    if tc is None:
        raise FlowError(f"{d_label}: D never fell below {NM_FRACTION} VDD during the input ramp (it stops "
                        f"at {bench.MARGIN_MAX} VDD: raise bench.MARGIN_MAX)")
    return float(np.interp(tc, t, vin))


def _integral(t, y, mask=None):
    y = y if mask is None else np.where(mask, y, 0.0)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def window(w, t0, t1):
    m = (w["time"] >= t0) & (w["time"] <= t1)
    return {k: v[m] for k, v in w.items()}


def discharge(t, ik, ipd, peak):
    """Per time step of (t, keeper current, pull-down current): whether it lies in the discharge
    (the pull-down above OVERLAP_FRACTION of `peak` at both ends), and the keeper's and the
    pull-down's charge in it."""
    on = ipd > OVERLAP_FRACTION * peak
    dt = np.diff(t)
    return on[1:] & on[:-1], 0.5 * (ik[1:] + ik[:-1]) * dt, 0.5 * (ipd[1:] + ipd[:-1]) * dt


def overlap(w, tag, t0, t1, skew=0.0):
    """The keeper's contention with the pull-down over t0..t1 (the module's definitions)."""
    s = window(w, t0, t1)
    t, ik, ipd = s["time"], np.abs(s[f"ikeep_{tag}"]), np.abs(s[f"ipd_{tag}"])
    peak = ipd.max()
    th = OVERLAP_FRACTION * peak
    both = (ik > th) & (ipd > th)
    mid = both[1:] & both[:-1]               # intervals with both above at both ends
    on, q, qpd = discharge(t, ik, ipd, peak)
    q_pd = float(np.sum(qpd[on]))
    q_during = float(np.sum(q[on]))
    return dict(contention=q_during / q_pd, q_during=q_during, q_pd=q_pd, t=float(np.sum(np.diff(t)[mid])),
                q=float(np.sum(q[mid])), keeper_peak_ratio=float(ik.max() / peak), pd_peak=float(peak), skew=skew)


def late(w, tag, vdd, h, skews):
    """Per late-data cycle k (data skews[k] after the CLK edge, both edges' starts): the
    overlap, the data-to-Y delay; and when the keeper gate (the NAND output) falls through
    VDD/2 after the CLK edge starts in the latest cycle (None: it never does, the
    conventional keeper is on all along)."""
    t, rows = w["time"], []
    for k, skew in enumerate(skews):
        t0 = (2 * k + 1) * h
        t_data = crossing(t, w["late"], vdd / 2, t0, rising=True)
        t_y = crossing(t, w[f"y_{tag}"], vdd / 2, t0, rising=True)
        if t_y is None or t_y > t0 + h:
            raise FlowError(f"late data {tag}, skew {skew:.3g} s: Y did not rise in the evaluate phase")
        rows.append(dict(overlap(w, tag, t0, t0 + h, skew), delay=t_y - t_data))
    t0 = (2 * len(skews) - 1) * h
    t_k = crossing(t, w[f"k_{tag}"], vdd / 2, t0, rising=False)
    return dict(rows=rows, keeper_on=None if t_k is None or t_k > t0 + h else t_k - t0)


def late_threshold(cf, conv):
    """The least skew at which the cf keeper's contention reaches LATE_SHARE of the
    conventional one's (linear between the sweep's skews); None: never in the sweep."""
    share = late_shares(cf, conv)
    for k in range(1, len(share)):
        if share[k] >= LATE_SHARE > share[k - 1]:
            s0, s1 = cf[k - 1]["skew"], cf[k]["skew"]
            return s0 + (s1 - s0) * (LATE_SHARE - share[k - 1]) / (share[k] - share[k - 1])
    return 0.0 if share[0] >= LATE_SHARE else None


def late_shares(rows, conv):
    """Per late-data skew: a version's contention over the conventional keeper's."""
    return [a["contention"] / b["contention"] for a, b in zip(rows, conv)]


def chain(w, key, vdd, h):
    t = w["time"]
    t_clk = crossing(t, w[f"ck_{key}"], vdd / 2, 0.5 * h, rising=True)
    t_out = crossing(t, w[f"y_{key}_{bench.STAGES}"], vdd / 2, 0.5 * h, rising=True)
    if t_clk is None or t_out is None or t_out > 2 * h:
        raise FlowError(f"chain {key}: stage-{bench.STAGES} output did not rise in the evaluate phase")
    stage = [crossing(t, w[f"y_{key}_{s}"], vdd / 2, 0.5 * h, rising=True) - t_clk
             for s in range(1, bench.STAGES + 1)]
    res = dict(delay=t_out - t_clk, stage_delays=stage)
    for name, (t0, t1) in (("energy_switching", (h, 3 * h)), ("energy_idle", (3 * h, 5 * h))):
        s = window(w, t0, t1)
        e_sup = -vdd * _integral(s["time"], s[f"ich_{key}"])
        e_clk = -_integral(s["time"], s[f"ck_{key}"] * s[f"ick_{key}"])
        res[name] = e_sup + e_clk
        res[name + "_clk"] = e_clk
    return res


def vector_check(w, key, vdd, h, patterns, function):
    """Y sampled at the end of every precharge (expect 0) and evaluate (expect the function)."""
    t, y = w["time"], w[f"vy_{key}"]
    fails, rows = [], []
    for k, pat in enumerate(patterns):
        for clk, t_end in ((0, (2 * k + 1) * h), (1, (2 * k + 2) * h)):
            vals = dict(pat, CLK=clk)
            expect = vectors.evaluate(function, vals)
            got = float(np.interp(t_end - SAMPLE * h, t, y))
            ok = got >= (1 - SWING) * vdd if expect else got <= SWING * vdd
            rows.append(dict(cycle=k, clk=clk, expect=expect, v=got, ok=ok))
            if not ok:
                high = [p for p, b in pat.items() if b] or ["none"]
                fails.append(f"cycle {k} ({'evaluate' if clk else 'precharge'}, high: {','.join(high)}): "
                             f"Y={got:.3f} V, expected {expect}")
    return dict(ok=not fails, fails=fails, samples=rows)


def margins(W, label, vdd, tr, slow_check):
    """(margin at the ramp, margin at the SLOW_CHECK times slower ramp) of one margin bench."""
    return (margin(W(label), label, "ramp", vdd, tr),
            margin(W(label, "_slow"), label, "ramp", vdd, tr * slow_check))


def analyze(W, meta, leak_rows):
    """W: the corner's Waves; leak_rows: the leakage op's RESULT rows."""
    vdd, t = meta["vdd"], meta["timing"]
    h, tr = t["half"], t["ramp"]
    res = dict(corner=meta["corner"], vdd=vdd, temp=meta["temp"], timing=t,
               keeper_l=meta["keeper_l"], margin={}, margin_slow={}, sweep=[], overlap={},
               chain={}, vectors={}, leakage={}, curve=[], late={})
    for key in meta["keeper_l"]:
        if f"dnm_{key}" in W.where:
            res["margin"][key], res["margin_slow"][key] = margins(W, f"dnm_{key}", vdd, tr, meta["slow_check"])
    for s in meta["sweep"]:
        m, ms = margins(W, s["label"], vdd, tr, meta["slow_check"])
        res["sweep"].append(dict(key=s["key"], lk=s["lk"], margin=m, margin_slow=ms))
    for key in list(variants.CELLS) + ["cf_nand_as_inv"]:
        res["overlap"][key] = overlap(W(f"ipd_{key}"), key, h, 2 * h)
    for key, cell in variants.CELLS.items():
        res["chain"][key] = chain(W(f"ck_{key}"), key, vdd, h)
        res["vectors"][key] = vector_check(W(f"vy_{key}"), key, vdd, h, meta["patterns"],
                                           variants.entry(key)["function"]["Y"])
        for c in meta["curve"]:
            m, ms = margins(W, f"dnm_{key}_lk{c['j']}", vdd, tr, meta["slow_check"])
            w = W(f"ck_{key}", f"_lk{c['j']}")
            res["curve"].append(dict(key=key, lk=c["lk"], margin=m, margin_slow=ms, **chain(w, key, vdd, h),
                                     overlap=overlap(w, key, h, 2 * h)))
        if meta["curve"]:                  # the drawn keeper's point: the library cell's figures
            res["curve"].append(dict(key=key, lk=meta["keeper_l"][key], margin=res["margin"][key],
                                     margin_slow=res["margin_slow"][key], **res["chain"][key],
                                     overlap=res["overlap"][key]))
    for c in meta["curve_fault"]:
        m, ms = margins(W, f"dnm_{variants.SWEPT_FAULT}_lk{c['j']}", vdd, tr, meta["slow_check"])
        res["curve"].append(dict(key=variants.SWEPT_FAULT, lk=c["lk"], margin=m, margin_slow=ms))
    res["curve"].sort(key=lambda p: (p["key"], p["lk"]))
    if meta["late"]:
        res["late"] = {k: late(W(f"ipd_late_{k}"), f"late_{k}", vdd, h, meta["late"]) for k in bench.LATE_KEYS}
        res["late_threshold"] = late_threshold(res["late"]["cf"]["rows"], res["late"]["conv"]["rows"])
    for r in leak_rows:
        _, key, state = r["leak"].split("_", 2)
        y = r["y"]
        want_low = state in ("pre", "hold")     # D high (precharged or kept) in these states
        if (y > 0.5 * vdd) == want_low:
            raise FlowError(f"{meta['corner']}: leakage op of {r['leak']} settled in the wrong "
                            f"keeper-loop state (Y={y:.3g} V)")
        res["leakage"].setdefault(key, {})[state] = -r["i"]
    return res
