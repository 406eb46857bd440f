"""reports/keeper_study.md and the plots in build/study/ from the per-corner results."""
import json

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .. import paths  # noqa: E402
from ..cells import dnor8  # noqa: E402
from ..char import precision  # noqa: E402
from ..char.precision import figure  # noqa: E402
from . import analyze, bench, run, variants  # noqa: E402

NAMES = {"conv": "conventional", "cf": "contention-free", "conv_weak": "conv, keeper L=2.0 (fault)",
         "cf_weak": "cf, keeper L=2.0 (fault)", "cf_nand_as_inv": "cf, NAND->inverter (fault)"}
SLOW_05 = ("ss_n40C_0v50", "ss_100C_0v50")
LATE_LABEL = f"cf contention {100 * analyze.LATE_SHARE:g} % of conv"


def times(x):
    """A factor to 3 digits, as '230x' or '4,240x'."""
    return f"{float(f'{x:.3g}'):,.0f}x" if x >= 100 else f"{x:.3g}x"


def si(x, unit, from_op=False):
    """x to 3 digits with a unit prefix; `from_op`: a figure read from an `.op`, printed to its
    precision (ovgate.char.precision)."""
    for f, p in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(x) < f * 1000:
            return f"{figure(x / f, '.3g', from_op)} {p}{unit}"
    return f"{figure(x, '.3g', from_op)} {unit}"


def slow_corner(results):
    """The ss corner with the longer chain delay at 0.5 V, and its 1.8 V twin."""
    have = [c for c in SLOW_05 if c in results]
    if not have:
        return None, None
    slow = max(have, key=lambda c: max(r["delay"] for r in results[c]["chain"].values()))
    return slow, slow.replace("0v50", "1v80")


def waves(corner):
    return analyze.Waves(paths.BUILD / "study" / corner, analyze_meta(corner)["waves"])


def analyze_meta(corner):
    return json.loads((paths.BUILD / "study" / corner / "results.json").read_text())


def extracted_sweep(results, version):
    """{L: [(margin at the slow ramp, holds 10 %) per corner]} over the extracted layouts."""
    out = {}
    for c, r in results.items():
        for key, lk in r["keeper_l"].items():
            if key.split("_")[0] == version and key in r["margin_slow"]:
                m = min(r["margin"][key], r["margin_slow"][key])
                out.setdefault(lk, []).append((r["margin_slow"][key], m >= 0.1 * r["vdd"]))
    return dict(sorted(out.items()))


def plot_margins(corners, out):
    fig, axs = plt.subplots(1, len(corners), figsize=(4.2 * len(corners), 3.6))
    for ax, c in zip(np.atleast_1d(axs), corners):
        W, vdd = waves(c), analyze_meta(c)["vdd"]
        tr = analyze_meta(c)["timing"]["ramp"]
        for key in ("conv", "cf", "conv_weak", "cf_weak"):
            w = W(f"dnm_{key}")
            m = w["time"] >= tr / 5
            ax.plot(w["ramp"][m] / vdd, w[f"dnm_{key}"][m] / vdd, label=NAMES[key],
                    ls="--" if "weak" in key else "-")
        ax.axhline(analyze.NM_FRACTION, color="k", lw=0.5)
        ax.axvline(0.1, color="k", lw=0.5, ls=":")
        ax.set(title=c, xlabel="tied inputs / VDD", ylabel="D / VDD", xlim=(0, 0.4))
    np.atleast_1d(axs)[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    plt.close(fig)


def plot_overlap(corners, out):
    """Top: the keeper and pull-down channel currents of the three versions in the switching
    evaluation; bottom: the keeper's charge delivered into D so far during the discharge, over
    all the charge the pull-down removes in it (its end value is the contention), against the
    zero-overlap mark."""
    fig, axs = plt.subplots(2, len(corners), figsize=(4.2 * len(corners), 7), squeeze=False)
    for i, c in enumerate(corners):
        r = analyze_meta(c)
        h = r["timing"]["half"]
        W = waves(c)
        w = analyze.window(W("ipd_conv"), h, 2 * h)
        ipd = np.abs(w["ipd_conv"])
        # zoom on the discharge: three times as long as the pull-down stays above 1 % of its peak
        t_end = 3 * (w["time"][ipd > analyze.OVERLAP_FRACTION * ipd.max()][-1] - h)
        for key, col in (("conv", "C0"), ("cf", "C1"), ("cf_nand_as_inv", "C3")):
            w = analyze.window(W(f"ipd_{key}"), h, h + t_end)
            t, ik, ip = (w["time"] - h) * 1e9, np.abs(w[f"ikeep_{key}"]), np.abs(w[f"ipd_{key}"])
            axs[0, i].plot(t, ip, color=col, lw=0.8, label=f"pull-down, {NAMES[key]}")
            axs[0, i].plot(t, ik, color=col, ls="--", label=f"keeper, {NAMES[key]}")
            o = r["overlap"][key]
            on, qk, _ = analyze.discharge(w["time"], ik, ip, o["pd_peak"])
            q = np.concatenate([[0], np.cumsum(qk * on)])
            axs[1, i].plot(t, q / o["q_pd"], color=col, ls=":" if key == "conv" else "-",
                           label=f"{NAMES[key]}: {o['contention']:.2g}")
        axs[0, i].axhline(analyze.OVERLAP_FRACTION * ipd.max(), color="k", lw=0.5, label="old mark: 1 % of pull-down peak")
        axs[0, i].set(title=f"{c} (skew 0)", ylabel="|channel current| (A)", yscale="log",
                      ylim=(1e-14 * ipd.max(), 3 * ipd.max()))
        axs[1, i].axhline(analyze.CONTENTION_MAX, color="k", lw=0.6, label=f"zero-overlap mark {analyze.CONTENTION_MAX:g}")
        axs[1, i].set(xlabel="time after CLK edge start (ns)", yscale="log", ylim=(1e-14, 1),
                      ylabel="keeper charge in the discharge / pull-down's")
        axs[1, i].legend(fontsize=6, loc="lower right")
    axs[0, 0].legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    plt.close(fig)


def plot_bars(results, corners, out):
    fig, axs = plt.subplots(1, 3, figsize=(13, 3.6))
    x = np.arange(len(corners))
    for i, key in enumerate(variants.CELLS):
        ch = [results[c]["chain"][key] for c in corners]
        norm = [results[c]["chain"]["conv"] for c in corners]
        axs[0].bar(x + 0.4 * i, [a["delay"] / b["delay"] for a, b in zip(ch, norm)], 0.4, label=NAMES[key])
        axs[1].bar(x + 0.4 * i, [a["energy_switching"] * 1e15 for a in ch], 0.4, label=NAMES[key])
        axs[2].bar(x + 0.4 * i, [a["energy_idle"] * 1e15 for a in ch], 0.4, label=NAMES[key])
    for ax, t, y in zip(axs, ("chain delay / conventional", "energy, switching cycle", "energy, idle cycle"),
                        ("ratio", "fJ", "fJ")):
        ax.set(title=t, ylabel=y, xticks=x + 0.2)
        ax.set_xticklabels(corners, rotation=20, fontsize=7)
        if y == "fJ":
            ax.set_yscale("log")
    axs[0].set_ylim(0, 1.3)
    axs[0].legend(fontsize=7, loc="upper center", ncol=2)
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    plt.close(fig)


def curve(results, key):
    """{corner: the curve points of one version, by keeper length}."""
    return {c: [p for p in r["curve"] if p["key"] == key] for c, r in results.items() if r.get("curve")}


def at_equal_margin(results, corner):
    """Per conventional point: (L, margin, conv delay, cf delay at the same margin, interpolated
    over the cf curve's margins; a margin past the cf curve's ends by less than run.CURVE_STEP
    takes the end point's)."""
    conv, cf = curve(results, "conv")[corner], curve(results, "cf")[corner]
    cf = sorted(cf, key=lambda p: p["margin"])
    m_cf, d_cf = [p["margin"] for p in cf], [p["delay"] for p in cf]
    return [(p["lk"], p["margin"], p["delay"], float(np.interp(p["margin"], m_cf, d_cf)))
            for p in conv if m_cf[0] - run.CURVE_STEP <= p["margin"] <= m_cf[-1] + run.CURVE_STEP]


def plot_curve(results, out):
    corners = list(curve(results, "conv"))
    fig, axs = plt.subplots(2, len(corners), figsize=(5.2 * len(corners), 7), squeeze=False)
    for i, c in enumerate(corners):
        vdd = results[c]["vdd"]
        for key, col in (("conv", "C0"), ("cf", "C1")):
            pts = curve(results, key)[c]
            m = [100 * p["margin"] / vdd for p in pts]
            axs[0, i].plot(m, [p["delay"] * 1e9 for p in pts], "o-", color=col, label=NAMES[key])
            axs[1, i].plot(m, [p["energy_switching"] * 1e15 for p in pts], "o-", color=col,
                           label=f"{NAMES[key]}, switching cycle")
            axs[1, i].plot(m, [p["energy_idle"] * 1e15 for p in pts], "s--", color=col,
                           label=f"{NAMES[key]}, idle cycle")
            if key == "conv":
                for p, x in zip(pts, m):
                    axs[0, i].annotate(f"L={p['lk']:g}", (x, p["delay"] * 1e9), fontsize=7,
                                       textcoords="offset points", xytext=(3, 4))
        for ax in axs[:, i]:
            ax.axvline(10, color="k", lw=0.5, ls=":")
            ax.set_xlabel("noise margin (% of VDD)")
        axs[0, i].set(title=f"{c}: 3-stage chain, FO3", ylabel="delay (ns)")
        axs[1, i].set(ylabel="energy per cycle (fJ)", yscale="log")
    axs[0, 0].legend(fontsize=7)
    axs[1, 0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    plt.close(fig)


def plot_late(results, out):
    corners = [c for c, r in results.items() if r.get("late")]
    fig, axs = plt.subplots(1, len(corners), figsize=(5.2 * len(corners), 3.8), squeeze=False)
    for ax, c in zip(axs[0], corners):
        r = results[c]
        unit, scale = ("ps", 1e12) if r["vdd"] > 1 else ("ns", 1e9)
        for key, col, ls in (("conv", "C0", "-"), ("cf", "C1", "-"), ("cf_nand_as_inv", "C3", ":")):
            rows = r["late"][key]["rows"]
            ax.plot([x["skew"] * scale for x in rows], [x["contention"] for x in rows], "o", ls=ls, color=col,
                    label=NAMES[key])
        ax.axhline(analyze.CONTENTION_MAX, color="k", lw=0.6, ls=":", label="zero-overlap mark")
        if r["late"]["cf"]["keeper_on"] is not None:
            ax.axvline(r["late"]["cf"]["keeper_on"] * scale, color="C1", lw=0.6, ls="--", label="cf keeper on (K at VDD/2)")
        if r["late_threshold"] is not None:
            ax.axvline(r["late_threshold"] * scale, color="k", lw=0.6, label=f"threshold ({LATE_LABEL})")
        ax.set(title=f"{c}: late data, one stage at FO3", xlabel=f"data after CLK ({unit})",
               ylabel="contention (keeper charge / pull-down's)", yscale="log")
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=120)
    plt.close(fig)


def curve_section(results):
    if not curve(results, "conv"):
        return []
    slow = max(abs(p["margin"] - p["margin_slow"]) for pts in curve(results, "conv").values() for p in pts)
    L = ["## Keeper-strength curve: delay and energy at equal noise margin", "",
         "Every gate of both chains (the three stages and their loads) with its keeper length set to "
         f"each of {', '.join(f'{lk:g}' for lk in bench.CURVE_LK)} um (W {dnor8.WK} um as drawn), in a copy of "
         "the extracted netlist whose keeper length is a parameter (`variants.swept`: every parasitic and "
         "drain area as extracted, `alterparam` + `reset` in each chain's circuit), and the margin bench "
         f"of each length; the {dnor8.LK} um row is the library cells'. Noise margin at the ramp (the "
         f"{bench.SLOW_CHECK}x slower ramp moves it by {slow * 1e3:.1f} mV at most). Contention = the keeper's "
         "charge over the pull-down's in the stage-1 discharge, skew 0 (as in the overlap table). "
         "Plot: `build/study/keeper_curve.png`.", ""]
    for c in curve(results, "conv"):
        vdd = results[c]["vdd"]
        conv, cf = curve(results, "conv")[c], curve(results, "cf")[c]
        L += [f"{c}:", "",
              "| L (um) | noise margin conv / cf | delay conv | delay cf | cf / conv | energy switching conv / cf "
              "| energy idle conv / cf | contention conv / cf | conv keeper peak / pull-down peak |",
              "|---|---|---|---|---|---|---|---|---|"]
        for a, b in zip(conv, cf):
            L.append(f"| {a['lk']:g} | {a['margin'] * 1e3:.1f} / {b['margin'] * 1e3:.1f} mV "
                     f"({100 * a['margin'] / vdd:.1f} %) | {si(a['delay'], 's')} | {si(b['delay'], 's')} | "
                     f"{b['delay'] / a['delay']:.3f} | {si(a['energy_switching'], 'J')} / {si(b['energy_switching'], 'J')} | "
                     f"{si(a['energy_idle'], 'J')} / {si(b['energy_idle'], 'J')} | "
                     f"{a['overlap']['contention']:.2g} / {b['overlap']['contention']:.2g} | "
                     f"{a['overlap']['keeper_peak_ratio']:.2g} |")
        eq = at_equal_margin(results, c)
        gain = [1 - d_cf / d_conv for _, _, d_conv, d_cf in eq]
        dm = max(abs(a["margin"] - b["margin"]) for a, b in zip(conv, cf))
        lib = [1 - d_cf / d_conv for lk, _, d_conv, d_cf in eq if lk == dnor8.LK]
        fast = min(conv, key=lambda p: p["delay"])
        L += ["", f"At equal noise margin (the two versions' margins differ by {dm * 1e3:.2f} mV at most, "
              f"so equal margin is equal keeper; the cf delay is interpolated at the conventional "
              f"point's margin) the contention-free chain is {100 * min(gain):.1f} to {100 * max(gain):.1f} % "
              f"faster, most at L = {eq[int(np.argmax(gain))][0]:g} um ({100 * lib[0]:.1f} % at the library "
              f"keeper). The conventional chain is fastest at L = {fast['lk']:g} um"
              + (f" and slower again at {conv[-1]['lk']:g} um (+{100 * (conv[-1]['delay'] / fast['delay'] - 1):.1f} %)"
                 if fast is not conv[-1] else ", the weakest keeper") +
              "; the contention-free chain's switching energy is "
              + ", ".join(f"{100 * (b['energy_switching'] / a['energy_switching'] - 1):+.0f} %" for a, b in zip(conv, cf))
              + f" and its idle energy {min(b['energy_idle'] / a['energy_idle'] for a, b in zip(conv, cf)):.3g} to "
              f"{max(b['energy_idle'] / a['energy_idle'] for a, b in zip(conv, cf)):.3g}x the conventional's "
              "(L as in the table).", ""]
        if conv[0]["margin"] >= 0.1 * vdd >= conv[-1]["margin"]:
            at = [float(np.interp(0.1 * vdd, *zip(*sorted((p["margin"], p["delay"]) for p in pts))))
                  for pts in (conv, cf)]
            L += [f"At the paper's 10 % of VDD ({100 * vdd:.0f} mV, interpolated): conventional "
                  f"{si(at[0], 's')}, contention-free {si(at[1], 's')} ({100 * (1 - at[1] / at[0]):.1f} % faster).", ""]
        else:
            L += [f"Every length holds more than 10 % of VDD here (the weakest {100 * conv[-1]['margin'] / vdd:.1f} %).", ""]
        over = [(a, b) for a, b in zip(conv, cf) if not run.overlap_free(b["overlap"])]
        L += [f"Zero-overlap mark ({analyze.CONTENTION_MAX:g}) along the curve: the contention-free keeper "
              + ("meets it at every length" if not over else
                 "exceeds it at L = " + ", ".join(f"{b['lk']:g} um ({b['overlap']['contention']:.2g}, "
                                                 f"{times(a['overlap']['contention'] / b['overlap']['contention'])} "
                                                 "below the conventional keeper's)" for a, b in over)
                 + ": the NAND output dips at the CLK edge before D falls, and a keeper that strong "
                 "conducts a little in the dip")
              + f"; the weakest conventional keeper (L = {conv[-1]['lk']:g} um) reads "
              f"{conv[-1]['overlap']['contention']:.2g}, {times(conv[-1]['overlap']['contention'] / analyze.CONTENTION_MAX)} "
              "past the mark.", ""]
    faults = {c: [p for p in r["curve"] if p["key"] == variants.SWEPT_FAULT] for c, r in results.items() if r.get("curve")}
    L += ["Planted fault: the conventional cell's copy with the length parameter on the precharge pfet "
          "instead of the keeper; its margins over the same lengths, "
          + "; ".join(f"{c}: " + ", ".join(f"{p['margin'] * 1e3:.1f}" for p in pts) + " mV" for c, pts in faults.items())
          + ", do not fall step by step, and the check that passes both curves above (a weaker keeper: "
          "a lower margin at every step, by more than 1 mV) fails it.", ""]
    L += ["Against the paper (0.25 um, 2.5 V, Vt scaled from 450 to 200 mV: 20 % less delay and 13 % "
          "less dynamic power at constant noise margin): the contention-free chain is faster at equal "
          "noise margin at every point here, by the percentages above, and its dynamic energy is lower "
          "only in the switching cycle. The gain follows the keeper's peak current against the "
          "pull-down's (last column): it is large only where the keeper is a good part of the "
          "pull-down (the 0.15 um keeper at 0.5 V), and the library keeper, sized for the cold "
          "corner's leakage, is a few percent of it at 1.8 V and a tenth of a percent at 0.5 V. "
          "Two effects bend the curves: a longer keeper "
          "brings more gate capacitance onto D (its channel charge, coupled to the keeper gate, which "
          "swings against D), which is why the conventional chain slows again past its fastest "
          "length; and in a chain on one clock, stages 2 and 3 get their data a stage delay after "
          "the CLK edge, late enough for the contention-free keeper to be on already (next section), "
          "so its delay too depends on the keeper. Its idle cycle costs more at every length: the "
          "NAND output, the keeper gate, swings every cycle in which D stays high, and the keeper's "
          "gate grows with L.", ""]
    return L


def late_section(results):
    corners = [c for c, r in results.items() if r.get("late")]
    if not corners:
        return []
    L = ["## Late data: when the contention-free keeper overlaps again", "",
         "One stage of each version at fan-out 3 (conventional loads), on a clock of its own; in cycle k "
         "the data (A0) rises the k-th skew of the table after the CLK edge starts, with the same ramp, and falls with "
         "CLK. The contention-free keeper turns on one NAND delay after CLK if D is still high; data "
         "arriving later discharges D against it. Per skew: the contention (the keeper's charge over "
         "the pull-down's in the discharge, as in the overlap table; **over** = past the zero-overlap "
         "mark) and the data-to-Y delay (50 %). Threshold: the skew at which the contention-free "
         f"keeper's contention reaches {100 * analyze.LATE_SHARE:g} % of the conventional's (linear "
         "between the skews). The "
         "NAND-as-inverter fault runs beside them. Plot: `build/study/late_data.png`.", ""]
    for c in corners:
        r = results[c]
        conv, cf, bad = (r["late"][k]["rows"] for k in ("conv", "cf", "cf_nand_as_inv"))
        L += [f"{c}:", "", "| data after CLK | conv: contention, delay | cf: contention, delay | cf / conv "
              "| fault: contention |", "|---|---|---|---|---|"]
        for a, b, f, x in zip(conv, cf, bad, analyze.late_shares(cf, conv)):
            L.append(f"| {si(a['skew'], 's')} | {a['contention']:.2g}, {si(a['delay'], 's')} | "
                     f"{b['contention']:.2g}{'' if run.overlap_free(b) else ' **over**'}, "
                     f"{si(b['delay'], 's')} | {x:.2g} | {f['contention']:.2g} |")
        on, thr = r["late"]["cf"]["keeper_on"], r["late_threshold"]
        first = next((b["skew"] for b in cf if not run.overlap_free(b)), None)
        stage = r["chain"]["cf"]["stage_delays"]
        L += ["", f"The contention-free keeper's gate (the NAND output) crosses VDD/2 "
              f"{si(on, 's') if on is not None else 'never'} after the CLK edge starts; the overlap is back "
              f"({LATE_LABEL}) for data {si(thr, 's') if thr is not None else 'never, in the sweep,'} after "
              f"the CLK edge starts, and its contention is over the zero-overlap mark "
              f"({analyze.CONTENTION_MAX:g}) from data {si(first, 's') if first is not None else 'never'} after it" +
              f". In the library chain stage 2 gets its data {si(stage[0], 's')} after CLK (50 %) and stage 3 "
              f"{si(stage[1], 's')}: " + ("both past" if thr is not None and stage[0] > thr else
                                          "stage 3 past" if thr is not None and stage[1] > thr else "before") +
              " the threshold. The NAND-as-inverter fault overlaps at every skew, as the conventional "
              f"keeper does; at skew 0 it reads a contention of {bad[0]['contention']:.3g} here (step "
              f"limit h/{bench.VEC_POINTS}), {r['overlap']['cf_nand_as_inv']['contention']:.3g} in its "
              f"bench of the overlap table (h/{bench.CHAIN_POINTS}).", ""]
    L += ["So the contention-free keeper protects only data that arrives within about a NAND delay of "
          "the clock edge, as the paper says in words (it delays the clock by two inverters between "
          "stages and never lets it arrive after the data). With one clock for the whole chain, as "
          "here, the later stages get their data past the threshold and lose part of the advantage "
          "(the curve above: the contention-free chain's delay follows the keeper too).", ""]
    return L


def overlap_section(results, corners):
    mark, clear = analyze.CONTENTION_MAX, analyze.CONTENTION_CLEAR
    keys = ("cf", "conv", "cf_nand_as_inv")
    L = ["## Overlap current (discharging evaluation, stage 1 of each chain)", "",
         "Channel currents (`@m.<path>[id]` of the BSIM4 device: conduction only, no "
         "displacement current) of the keeper and the A0 pull-down. Data-to-clock skew **0**: A0 "
         "rises with the CLK edge (same ramp). The paper's contention is the keeper's current "
         "flowing into D while the pull-down discharges it, so: **discharge** = the time the "
         f"pull-down's current exceeds {100 * analyze.OVERLAP_FRACTION:g} % of its own peak; **contention** = "
         "the keeper's charge delivered into D in the discharge over the charge the pull-down "
         "removes in it. Both charges are the corner's own, so the measure scales with the "
         f"corner's currents. Pass mark (the request's zero overlap): contention < **{mark:g}** for "
         "the contention-free cell, i.e. the keeper adds under that fraction to the charge the "
         "pull-down must move (and so to the discharge time); the conventional cell and the "
         f"NAND-as-inverter fault must exceed it; the tests ask each to stay {clear:g}x clear of the "
         "mark. (In the chains, stages 2 and 3 see their data one and two stage delays after the "
         "common clock edge; the overlap figures are stage 1's.) Plot: "
         "`build/study/overlap_current.png` (top: the currents; bottom: the keeper's charge so far "
         "in the discharge over the pull-down's, against the mark).", "",
         "Per version: contention (keeper charge / pull-down charge in the discharge), **over** = "
         "past the mark; then how far the good cell sits below the mark and the fault above it; "
         "then the old measure.", "",
         "| corner | " + " | ".join(NAMES[k] for k in keys)
         + " | cf below, fault above the mark | old: 1 % overlap time cf / conv / fault "
         "| old: keeper peak / pull-down peak cf / conv / fault |", "|---|" + "---|" * (len(keys) + 3)]
    for c in corners:
        o = results[c]["overlap"]
        L.append(f"| {c} | " + " | ".join(
            f"{o[k]['contention']:.2g}{'' if run.overlap_free(o[k]) else ' **over**'} "
            f"({si(o[k]['q_during'], 'C')} / {si(o[k]['q_pd'], 'C')})" for k in keys)
            + f" | {times(mark / o['cf']['contention'])}, {times(o['cf_nand_as_inv']['contention'] / mark)} | "
            + " / ".join(si(o[k]["t"], "s") for k in keys) + " | "
            + " / ".join(f"{o[k]['keeper_peak_ratio']:.2g}" for k in keys) + " |")
    low = [c for c in corners if results[c]["vdd"] < 1]
    fault = {c: results[c]["overlap"]["cf_nand_as_inv"] for c in corners}
    good = max(results[c]["overlap"]["cf"]["contention"] for c in corners)
    bad = min(f["contention"] for f in fault.values())
    L += ["", f"Across the corners the contention-free keeper delivers at most {good:.2g} of the "
          f"pull-down's charge and the fault at least {bad:.2g}: the mark {mark:g} sits "
          f"{times(mark / good)} above the one and {times(bad / mark)} below the other (the gap's "
          f"geometric middle: {np.sqrt(good * bad):.2g}). The conventional cell reads as the fault "
          "does: the fault is its keeper drive in the contention-free cell's layout.", ""]
    if low:
        L += ["Why the old measure (time with both currents above 1 % of the pull-down's peak) "
              "read zero for the fault at 0.5 V: the fault's keeper is fully on from the CLK edge "
              "(its gate, the inverter of the precharged D, is low) until D has fallen, but its peak "
              "is only " + ", ".join(f"{fault[c]['keeper_peak_ratio']:.2g} ({c})" for c in low)
              + " of the pull-down's (" + ", ".join(f"{fault[c]['keeper_peak_ratio']:.2g} at {c}"
                                                    for c in corners if c not in low) + "). "
              "At 0.5 V both devices are below threshold, the keeper (a regular-Vt pfet_01v8, drawn "
              f"{dnor8.LK} um long to hold D against the lvt leakage at the cold corner) much deeper "
              "than the lvt pull-down, so a level fixed at 1 % of the pull-down's peak lies above "
              "anything the keeper can give, on or off, and the check could not fail. The charge share "
              "has no such level: it counts whatever the keeper delivers while the pull-down "
              "discharges D, "
              + ", ".join(f"{fault[c]['contention']:.2g} for the fault at {c} ({si(fault[c]['q_during'], 'C')})"
                          for c in low) + ", and the contention-free keeper, off, stays far below.", ""]
    return L


def main_corners(results):
    """(typical and slow corners of each supply, the slow ones at 0.5 and 1.8 V)."""
    slow05, slow18 = slow_corner(results)
    return [c for c in ("tt_025C_1v80", slow18, "tt_025C_0v50", slow05) if c in results], slow05, slow18


def write(results):
    """The plots into build/study/, the report into reports/ (its leakage figures, read from an
    `.op`, kept as committed where they agree within their precision: ovgate.char.precision)."""
    out = paths.stage_dir("study")
    main = main_corners(results)[0]
    plot_margins(main, out / "noise_margin.png")
    plot_overlap(main, out / "overlap_current.png")
    plot_bars(results, main, out / "delay_energy.png")
    if curve(results, "conv"):
        plot_curve(results, out / "keeper_curve.png")
        plot_late(results, out / "late_data.png")
    return precision.write(paths.REPORTS / "keeper_study.md", lambda: text(results))


def text(results):
    """reports/keeper_study.md."""
    _, slow05, slow18 = main_corners(results)
    other = [c for c in SLOW_05 if c != slow05 and c in results]

    L = []
    L += ["# Keeper study: conventional vs contention-free keeper on the 8-input domino NOR", "",
          "Regenerate with `python -m ovgate study` (plots in `build/study/`: `noise_margin.png`, "
          "`overlap_current.png`, `delay_energy.png`, `keeper_curve.png`, `late_data.png`). All figures below are from the Magic RC "
          "extraction (`build/ext/<cell>/<cell>_rc.spice`) unless marked schematic.", "",
          "Cells: `ovgate__dnor8_conv` (keeper gate = inverter of D) and `ovgate__dnor8_cf` "
          "(keeper gate = NAND2(D, CLK), clock devices 0.42/0.15). Both: precharge pfet 0.84/0.15, "
          f"pull-downs nfet_01v8_lvt {dnor8.W_PD}/0.15 x 8, output inverter {dnor8.WN_OUT}/{dnor8.WP_OUT}, "
          f"keeper pfet_01v8 W/L = {dnor8.WK}/{dnor8.LK} um.", "",
          f"Slow corner: **{slow05 or 'not simulated'}** (chain delay at 0.5 V "
          + ", ".join(f"{c}: {si(max(r['delay'] for r in results[c]['chain'].values()), 's')}"
                      for c in SLOW_05 if c in results)
          + f"); at 1.8 V its twin {slow18}.", ""]

    # sizing
    L += ["## Keeper sizing (noise margin, paper's definition)", "",
          "Margin = the tied-input voltage at which D first drops 10 % of VDD in evaluation, "
          "quasi-static transient (CLK up slowly, inputs ramped 0 -> VDD over "
          f"{bench.TIMING[1.8]['ramp'] * 1e6:g} us at 1.8 V, {bench.TIMING[0.5]['ramp']:g} s at 0.5 V; "
          f"repeated {bench.SLOW_CHECK}x slower, the change is given). Target: >= 10 % of VDD.", "",
          "Schematic sweep of the keeper length (W = 0.42 um, hand-written schematic, default "
          "junction areas), conventional cell; the contention-free cell is within 1 mV of it:", ""]
    corners = [c for c in results]
    L += ["| L (um) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for lk in bench.SWEEP_LK:
        row = []
        for c in corners:
            s = [x for x in results[c]["sweep"] if x["key"] == "conv" and x["lk"] == lk][0]
            ok = s["margin_slow"] >= 0.1 * results[c]["vdd"]
            row.append(f"{s['margin_slow'] * 1e3:.0f} mV{'' if ok else ' FAIL'}")
        L.append(f"| {lk} | " + " | ".join(row) + " |")
    L += ["", f"Chosen: **L = {dnor8.LK} um** for both cells. The margin is bound at {slow05} "
          "(cold pfet_01v8 against lvt leakage): there the keeper holds 10 % up to L = 1.3 um and "
          "at 1.4 um it can no longer hold D at all, a cliff, not a slope. 1.2 um is the weakest "
          "keeper of the sweep one step clear of that cliff; at 1.8 V every length holds far "
          "above 10 %.", "",
          "Extracted re-measurement (margin at the ramp / change with the 10x slower ramp):", "",
          "| corner | " + " | ".join(NAMES[k] for k in ("conv", "cf", "conv_weak", "cf_weak")) + " |",
          "|---|---|---|---|---|"]
    for c in corners:
        r = results[c]
        cells_ = []
        for k in ("conv", "cf", "conv_weak", "cf_weak"):
            m, ms = r["margin"][k], r["margin_slow"][k]
            ok = min(m, ms) >= 0.1 * r["vdd"]
            change = round((ms - m) * 1e3, 1) + 0.0          # + 0.0: never '-0.0'
            cells_.append(f"{ms * 1e3:.1f} mV = {100 * ms / r['vdd']:.1f} % ({change:+.1f} mV)"
                          f"{'' if ok else ' **FAIL**'}")
        L.append(f"| {c} | " + " | ".join(cells_) + " |")
    L += ["", "Extracted keeper-length sweep (layouts drawn with each length, margin at the 10x "
          "slower ramp; conventional, the contention-free cell within a few mV):", "",
          "| L (um) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    sweep = extracted_sweep(results, "conv")
    for lk, row in sweep.items():
        L.append(f"| {lk} | " + " | ".join(f"{m * 1e3:.0f} mV{'' if ok else ' FAIL'}" for m, ok in row) + " |")
    holds = [lk for lk, row in sweep.items() if all(ok for _, ok in row)]
    edge = f" (its worst margin {min(m for m, _ in sweep[max(holds)]) * 1e3:.1f} mV, at the target)" if holds else ""
    L += ["", f"On the extracted layouts (drain junctions smaller than the schematic's default areas, "
          f"so less leakage) the weakest keeper of the sweep that holds 10 % at every corner is "
          f"L = {max(holds) if holds else 'none'} um{edge}; the binding corner there is tt_025C_0v50, not the "
          f"cold one. The library keeper stays at {dnor8.LK} um: the schematic's cliff at "
          f"{slow05} shows how abruptly the margin is lost once leakage wins, and the layout "
          f"headroom covers neighbours and wiring the cell alone does not see. The shrunk keeper "
          f"(L = {variants.WEAK_LK} um, planted fault) fails the 10 % test on its extracted layout.", ""]

    L += overlap_section(results, corners)

    # delay and energy
    L += ["## 3-stage chain at fan-out 3: delay and energy", "",
          "Each stage's output drives A0 of three gates (next stage + two dummies; the last stage "
          "three dummies), all on one clock; other inputs low. Delay: CLK rise (50 %) to stage-3 "
          "output rise (50 %). Energy per cycle (evaluate + following precharge) of the three chain "
          "gates from VPWR and their CLK pins; switching = stage-1 A0 high, idle = all inputs low. "
          f"Half period {si(bench.TIMING[1.8]['half'], 's')} at 1.8 V, "
          f"{si(bench.TIMING[0.5]['half'], 's')} at 0.5 V.", "",
          "| corner | version | delay | energy switching (of it CLK) | energy idle (of it CLK) |",
          "|---|---|---|---|---|"]
    for c in corners:
        for k in variants.CELLS:
            ch = results[c]["chain"][k]
            L.append(f"| {c} | {NAMES[k]} | {si(ch['delay'], 's')} | {si(ch['energy_switching'], 'J')} "
                     f"({si(ch['energy_switching_clk'], 'J')}) | {si(ch['energy_idle'], 'J')} "
                     f"({si(ch['energy_idle_clk'], 'J')}) |")
    L += ["", "At 1.8 V the contention-free chain is faster (no keeper fight) and its switching energy "
          "lower, as in the paper; its idle cycle costs more, because the NAND output (the keeper "
          "gate) swings every cycle whenever D stays high, and its clock pins add the NAND's clock "
          "gates. At 0.5 V the half period is set by the slowest corner, so idle energy there is "
          "mostly leakage, and the keepers, far below the pull-downs' strength, no longer set the "
          "delay.", "",
          "## Leakage (one gate, VPWR current at op, loop state preset and checked)", "",
          "States: pre = CLK low, inputs low; hold = CLK high, inputs low (D kept high); "
          "eval = CLK high, A0 high (D low); `.op` with gmin and abstol 1e-18 as in the corner "
          "sessions. At ss_n40C_0v50 the currents are tens of fA and below the solvers' agreement "
          "(KLU and Sparse 1.3 differed by up to 20 fA there): read them as an order of magnitude. "
          f"Read from an `.op`, every figure of this table holds to {precision.OP_PRECISION:.1e} of itself "
          "between hosts (`ovgate/char/precision.py`), and this report keeps its committed digits within that.", "",
          "| corner | version | pre | hold | eval |", "|---|---|---|---|---|"]
    for c in corners:
        for k in variants.CELLS:
            lk = results[c]["leakage"][k]
            L.append(f"| {c} | {NAMES[k]} | " + " | ".join(si(lk[s], "A", from_op=True) for s in bench.LEAK_STATES) + " |")

    L += [""] + curve_section(results) + late_section(results)
    L += ["## Vector checks", "",
          "Precharge/evaluate cycles with all inputs low, each input high alone, all low; Y sampled "
          "at the end of every phase, full swing = within 5 % of the rail.", ""]
    for c in corners:
        v = results[c]["vectors"]
        L.append(f"- {c}: " + ", ".join(f"{NAMES[k]} {'pass' if v[k]['ok'] else 'FAIL: ' + '; '.join(v[k]['fails'][:3])}"
                                          for k in variants.CELLS))
    L.append("")
    if other:
        L += [f"The other ss corner ({', '.join(other)}) is in the tables for completeness.", ""]
    return "\n".join(L)
