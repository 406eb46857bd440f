"""The clock gates and latches beside the kit's (reports/icg_compare.md, issue 12).

The full comparison runs in `make icg-compare`; here its core runs on one of our gates and
its kit counterpart at 1.8 V (the faster supply), the committed report is regenerated from
the stage's own results, and damaged inputs are caught: the request's planted fault (enable
and clock swapped on a clock gate) by the bench's gating check, and a broken figure by the
ratios."""
import copy
import math
import re

import pytest

from ovgate.char import icg_compare as ic, precision
from ovgate.tools import FlowError

from conftest import load_json, once_per_run

CELL, KIT = "ovgate__icg_cfb_4", "dlclkp_4"
CORNER = "tt_025C_1v80"


def _pair(wd):
    ds = ic.duts([CELL], kit_dir=wd / "kit")
    return ic.measure(ds, wd, corners=(CORNER,))


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return once_per_run("icg_compare_pair", lambda: _pair(tmp_path_factory.mktemp("icg_compare")))


def test_pair_is_our_gate_and_its_kit_counterpart(pair):
    assert [d["label"] for d in pair["duts"]] == [CELL, KIT]
    assert pair["duts"][1]["cell"] == "sky130_fd_sc_hd__dlclkp_4"
    assert [d["load"] for d in pair["duts"]] == [16e-15, 16e-15]


@pytest.mark.parametrize("label", [CELL, KIT])
def test_both_gate_on_the_bench(pair, label):
    v, vdd = pair["values"][CORNER][label], 1.8
    assert v["max_on"] > 0.9 * vdd and v["end_on"] < 0.1 * vdd, "the enabled cycle passes a full pulse"
    assert v["max_off"] < 0.1 * vdd, "the disabled cycle is blocked"
    f = ic.figures(CORNER, pair["duts"][[d["label"] for d in pair["duts"]].index(label)], v)
    # 1.8 V, 16 fF: both are gates of a few hundred ps, not a stuck or absent edge
    assert 30e-12 < f["d_rise"] < 1e-9 and 30e-12 < f["d_fall"] < 1e-9
    assert f["e_on"] > f["e_off"] > 0
    assert 0 < f["leakage"] < 1e-8 and 0.5e-15 < f["cap"] < 20e-15


def test_ratios_finite_and_the_gate_faster_leakier(pair):
    (_, pairs), = ic.compare(pair).values()
    (a, b, r), = pairs
    assert (a, b) == (CELL, KIT)
    assert all(math.isfinite(x) and x > 0 for x in r.values())
    assert set(r) >= {"delay", "e_on", "e_off", "leakage", "cap", "area", "gmean"}
    assert r["leakage"] > 10, "nfet_01v8_lvt + pfet_01v8 leak far more than nfet_01v8 + pfet_01v8_hvt"
    assert r["area"] == pytest.approx(ic.area(CELL) / ic.kit_area("sky130_fd_sc_hd__dlclkp_4"))


def test_report_regenerates_equal_to_the_committed_one():
    """Byte for byte, except the figures from the leakage `op`, each within its precision
    (ovgate.char.precision, issue 20)."""
    res = load_json(ic.RESULTS)
    diffs = precision.differences(ic.REPORT.read_text(), *precision.renders(lambda: ic.report(res)))
    assert diffs == [], "reports/icg_compare.md differs from its results:\n" + "\n".join(diffs)


def test_report_holds_every_cell():
    text = ic.REPORT.read_text()
    for label in [d["label"] for d in ic.our_duts()] + [label for label, *_ in ic.kit_duts()]:
        assert f"| {label} |" in text, label


@pytest.mark.damage("clock gate with GATE and CLK swapped, on the icg-compare bench", "gating check of the bench")
def test_enable_and_clock_swapped_caught(tmp_path):
    """The request's planted fault: inside the subcircuit GATE and CLK trade nodes (the
    ports keep their names, which is how the bench connects them)."""
    ds = ic.our_duts([CELL])
    text = open(ds[0]["spice"]).read()
    head = re.search(rf"^\.subckt {CELL} .*$", text, re.M).group(0)
    body = re.sub(r"(?<![\w#])(CLK|GATE)(?=[\s.]|$)", lambda m: {"CLK": "GATE", "GATE": "CLK"}[m.group(1)],
                  text, flags=re.M)
    bad = tmp_path / "swapped.spice"
    bad.write_text(body.replace(re.search(rf"^\.subckt {CELL} .*$", body, re.M).group(0), head))
    assert bad.read_text() != text
    ds[0]["spice"] = str(bad)
    with pytest.raises(FlowError, match="enabled cycle|disabled cycle"):
        ic.measure(ds, tmp_path, corners=(CORNER,), parts=("bench",))


@pytest.mark.damage("a kit figure broken in the icg-compare results (delay NaN, energy negative)", "ratios")
@pytest.mark.parametrize("quantity, value", [("d_rise", float("nan")), ("q_off", -1e-12)])
def test_broken_figure_caught(pair, quantity, value):
    res = copy.deepcopy(pair)
    res["values"][CORNER][KIT][quantity] = value
    with pytest.raises(FlowError, match="no ratio"):
        ic.report(res)
