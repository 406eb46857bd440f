"""The keeper study on extracted netlists: noise margins, overlap, planted faults, vectors.

One study simulation (one ngspice session per corner, corners in parallel) is shared by
all tests of a run, also across pytest-xdist workers (file lock + the run's id).
"""
import os
import re

import numpy as np
import pytest

from ovgate import paths
from ovgate.study import analyze, bench, netinfo, report, run, variants

from conftest import once_per_run

# typical and the slow corner (ss_n40C: the slower ss at 0.5 V, reports/keeper_study.md)
CORNERS = ("tt_025C_1v80", "ss_n40C_1v80", "tt_025C_0v50", "ss_n40C_0v50")


@pytest.fixture(scope="session")
def study():
    # as many ngspice sessions at once as the test run has workers (pytest -n; one without it)
    jobs = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    return once_per_run("study", lambda: run.simulate(CORNERS, jobs))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", list(variants.CELLS))
def test_noise_margin_holds_10_percent(study, corner, key):
    r = study[corner]
    assert run.margin_ok(r, key), (f"{key} at {corner}: margin {r['margin'][key] * 1e3:.1f} mV "
                                   f"(10x slower ramp {r['margin_slow'][key] * 1e3:.1f} mV) < 10 % of {r['vdd']} V")


@pytest.mark.parametrize("corner", CORNERS)
def test_margin_is_quasi_static(study, corner):
    """The 10x slower ramp moves the library cells' margins by millivolts only."""
    r = study[corner]
    for key in variants.CELLS:
        assert abs(r["margin"][key] - r["margin_slow"][key]) < 0.005, (key, r["margin"][key], r["margin_slow"][key])


@pytest.mark.parametrize("corner", CORNERS)
def test_contention_free_keeper_has_zero_overlap(study, corner):
    """The request's pass mark, met with a clear margin: the keeper delivers into D less than
    CONTENTION_MAX / CONTENTION_CLEAR of the charge the pull-down removes."""
    o = study[corner]["overlap"]["cf"]
    assert run.overlap_free(o), f"{corner}: {run.contention_text(o)}"
    assert o["contention"] * analyze.CONTENTION_CLEAR < analyze.CONTENTION_MAX, f"{corner}: {run.contention_text(o)}"
    assert o["keeper_peak_ratio"] < 0.01      # and, as before issue 20, its peak far below the pull-down's


@pytest.mark.parametrize("corner", CORNERS)
def test_conventional_keeper_overlaps(study, corner):
    o = study[corner]["overlap"]["conv"]
    assert o["contention"] > analyze.CONTENTION_CLEAR * analyze.CONTENTION_MAX, f"{corner}: {run.contention_text(o)}"
    assert not run.overlap_free(o)


@pytest.mark.damage("cf keeper's NAND replaced by an inverter", "keeper/pull-down overlap check")
@pytest.mark.parametrize("corner", CORNERS)
def test_fault_nand_replaced_by_inverter_trips_overlap_check(study, corner):
    """Caught at every corner, 0.5 V too, with a clear margin past the mark."""
    o = study[corner]["overlap"]["cf_nand_as_inv"]
    assert not run.overlap_free(o), f"{corner}: {run.contention_text(o)}"
    assert o["contention"] > analyze.CONTENTION_CLEAR * analyze.CONTENTION_MAX, f"{corner}: {run.contention_text(o)}"
    in_place = dict(study[corner], overlap=dict(study[corner]["overlap"], cf=o))    # the fault as the cf cell
    assert any("contention-free keeper overlaps" in b for b in run.failures({corner: in_place}))


@pytest.mark.parametrize("factor, free", [(0.99, True), (1.01, False)])
def test_overlap_mark_just_past_its_limit(factor, free):
    """Synthetic discharge: a keeper delivering just under (just over) CONTENTION_MAX of the
    pull-down's charge passes (fails); the keeper's current once the discharge is over (here
    a tenth of the pull-down's peak, as a keeper holding D) is no contention."""
    t = np.linspace(0, 1e-9, 2001)
    ipd = 1e-4 * np.exp(-((t - 3e-10) / 1e-10) ** 2)
    hold = 1e-5 * np.exp(-((t - 8e-10) / 3e-11) ** 2)           # after the pull-down's 1 % point
    w = dict(time=t, ipd_x=ipd, ikeep_x=-(factor * analyze.CONTENTION_MAX * ipd + hold))
    o = analyze.overlap(w, "x", 0, 1e-9)
    assert o["contention"] == pytest.approx(factor * analyze.CONTENTION_MAX, rel=1e-9)
    assert run.overlap_free(o) is free


@pytest.mark.damage("keeper shrunk below its margin (L 2.0 um)", "noise-margin test")
@pytest.mark.parametrize("key", ["conv_weak", "cf_weak"])
def test_fault_shrunk_keeper_fails_noise_test(study, key):
    failing = [c for c in CORNERS if not run.margin_ok(study[c], key)]
    assert failing, {c: study[c]["margin"][key] for c in CORNERS}


def test_faults_are_real_damaged_layouts(study):
    """The variants come from their own extracted layouts: a longer keeper, and no NAND."""
    ext = paths.BUILD / "study" / "ext"
    for key in ("conv_weak", "cf_weak"):
        n = variants.name(key)
        assert netinfo.roles(ext / n / f"{n}_rc.spice").keeper_l == variants.WEAK_LK
    n = variants.name("cf_nand_as_inv")
    fault = (ext / n / f"{n}.spice").read_text()
    good = (paths.BUILD / "ext" / "ovgate__dnor8_cf" / "ovgate__dnor8_cf.spice").read_text()
    clk_gates = [len(re.findall(r"^X\S+ \S+ CLK ", t, re.M)) for t in (good, fault)]
    assert clk_gates == [3, 1], f"devices gated by CLK (cf, fault): {clk_gates}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", list(variants.CELLS))
def test_vectors_full_swing(study, corner, key):
    v = study[corner]["vectors"][key]
    assert len(v["samples"]) == 20
    assert v["ok"], v["fails"]


CURVE = [c for c in CORNERS if c in bench.CURVE_CORNERS]


@pytest.mark.parametrize("corner", CURVE)
@pytest.mark.parametrize("key", list(variants.CELLS))
def test_curve_monotone_where_physics_says(study, corner, key):
    """A weaker keeper: a lower margin (both versions); for the conventional one less
    contention and, up to the drawn keeper, a faster chain."""
    r = study[corner]
    assert len(run.curve_points(r, key)) == len(bench.CURVE_LK)
    assert not run.curve_failures(r, key)


@pytest.mark.parametrize("corner", CURVE)
def test_cf_faster_at_equal_noise_margin(study, corner):
    """The paper's claim, at every point of the curve: equal margin, less delay."""
    eq = report.at_equal_margin(study, corner)
    assert len(eq) == len(bench.CURVE_LK)
    assert all(d_cf < d_conv for _, _, d_conv, d_cf in eq), eq


@pytest.mark.damage("keeper-length sweep applied to the precharge pfet", "curve check (weaker keeper, lower margin)")
@pytest.mark.parametrize("corner", CURVE)
def test_fault_sweep_on_precharge_trips_curve_check(study, corner):
    bad = run.curve_failures(study[corner], variants.SWEPT_FAULT)
    assert bad and "noise margin does not fall" in bad[0], bad


@pytest.mark.parametrize("corner", CURVE)
def test_late_data_overlap_zero_early_back_past_threshold(study, corner):
    r = study[corner]
    assert not run.late_failures(r, "cf")
    thr, rows = r["late_threshold"], r["late"]["cf"]["rows"]
    assert rows[0]["skew"] < thr < rows[-1]["skew"]
    # the keeper turns on before the overlap is back: it takes the NAND delay and then some
    assert 0 < r["late"]["cf"]["keeper_on"] < thr
    assert r["late"]["conv"]["keeper_on"] is None
    # past the threshold the contention-free keeper fails the zero-overlap mark, as the conventional one
    assert all(not run.overlap_free(x) for x in rows if x["skew"] > thr)


@pytest.mark.damage("cf keeper's NAND replaced by an inverter", "late-data check (no overlap with data on the clock edge)")
@pytest.mark.parametrize("corner", CURVE)
def test_fault_nand_replaced_by_inverter_trips_late_data_check(study, corner):
    bad = run.late_failures(study[corner], "cf_nand_as_inv")
    assert bad and "with data on the clock edge" in bad[0], bad


@pytest.mark.parametrize("corner", CURVE)
def test_late_data_step_resolves_the_overlap(study, corner):
    """The late-data bench runs at the vectors' step limit (h/10): its skew-0 cycle must read
    the fault's overlap charge and contention as the chains' bench (h/100) does, within 5 %."""
    r = study[corner]
    late, ref = r["late"]["cf_nand_as_inv"]["rows"][0], r["overlap"]["cf_nand_as_inv"]
    for k in ("q_during", "contention"):
        assert late[k] == pytest.approx(ref[k], rel=0.05), (k, late, ref)


@pytest.mark.parametrize("corner", CORNERS)
def test_each_session_has_its_own_folder(study, corner):
    """One run folder a worker: each ngspice session of a corner ran in, and its waves came
    from, build/study/<corner>/<session>/."""
    wd = paths.BUILD / "study" / corner
    for name in run.SESSIONS:
        assert (wd / name / f"{name}.sp").exists() and (wd / name / ".spiceinit").exists(), name
    assert {f.split("/")[0] for f in study[corner]["waves"]} == set(run.SESSIONS)
