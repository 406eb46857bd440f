"""Release 2a: the clock gates and latches after extraction (issue 11).

Their DRC, LVS, XOR and LEF checks run with every other cell (test_signoff.py, test_lef.py)
and their vectors with every other cell at tt and the slow corners (test_sim.py): the glitch
and hold checks live in the same verify.check. Here: what the sequences cover, the domino
constraint shown by a vector outside it, the checks catching planted glitches and droops, the
ratioed writes at ff cold and hot, and the Verilog models under Yosys."""
import copy
import subprocess

import pytest
import simrun

from ovgate import cells, paths
from ovgate.sim import corner, vectors, verify


ICGS = cells.names(("icg",))
LATCHES = cells.names(("latch",))


@pytest.fixture(scope="module")
def results():
    return simrun.results()


@pytest.fixture(scope="module")
def robust():
    return simrun.robust()


def _edges(seq):
    return [(a, b) for a, b in zip(seq, seq[1:])]


@pytest.mark.parametrize("cell", ICGS)
def test_clock_gate_sequence(cell):
    seq = vectors.sequence(cell)
    edges = _edges(seq)
    # every CLK edge with GATE held high and held low
    for g in (0, 1):
        for c0 in (0, 1):
            assert any(a == dict(CLK=c0, GATE=g) and b == dict(CLK=1 - c0, GATE=g) for a, b in edges), (cell, g, c0)
    # GATE changing in the CLK-low phase, both directions
    assert {(a["GATE"], b["GATE"]) for a, b in edges if not a["CLK"] and not b["CLK"] and a != b} == {(0, 1), (1, 0)}
    while_high = {(a["GATE"], b["GATE"]) for a, b in edges if a["CLK"] and b["CLK"] and a != b}
    if cells.get(cell)["domino"]:
        assert while_high == set(), "a domino gate's vectors change GATE only while CLK is low"
        assert any(a["CLK"] and b["CLK"] and b["GATE"] > a["GATE"] for a, b in _edges(vectors.violation(cell)))
    else:
        assert while_high == {(0, 1), (1, 0)}


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_sequence(cell):
    seq = vectors.sequence(cell)
    edges = _edges(seq)
    for gate in (0, 1):      # D changes in the transparent and the opaque phase, both ways
        assert {(a["D"], b["D"]) for a, b in edges if a["GATE"] == b["GATE"] == gate and a != b} == {(0, 1), (1, 0)}
    stored = {s["D"] for a, s in edges if a["GATE"] and not s["GATE"]}
    assert stored == {0, 1}, "both values are latched and held"


@pytest.mark.parametrize("name", corner.LIBERTY_CORNERS)
def test_domino_constraint_is_real(results, name):
    """Outside its constraint (GATE rising while CLK is high) a domino gate fires a GCLK pulse
    the model does not have: the vector shows what goes wrong, the constraint is needed."""
    r = results[name]
    step = next(k for k, (a, b) in enumerate(_edges(vectors.VIOLATION_STEPS), 1) if a[0] and b[0] and b[1] > a[1])
    for cell in ICGS:
        if cells.get(cell)["domino"]:
            assert r["values"][f"vio/{cell}/{step}/GCLK"] > 0.9 * r["vdd"], (cell, name)


def _first(r, prefix):
    return next(k for k in sorted(r["values"]) if k.startswith(prefix))


def test_glitch_check_catches_a_glitch(results, tmp_path):
    name = corner.LIBERTY_CORNERS[0]
    r = copy.deepcopy(results[name])
    cell = "ovgate__icg_cfb_4"
    key = _first(r, f"vmax/{cell}/")
    assert verify.check({name: r}, workdir=tmp_path) == []
    _, _, k, o = key.split("/")
    low = r["values"][f"vec/{cell}/{k}/{o}"] < r["vdd"] / 2
    r["values"][key if low else key.replace("vmax", "vmin")] = r["vdd"] / 2
    assert any(cell in f and "glitch" in f for f in verify.check({name: r}, workdir=tmp_path))


def test_hold_check_catches_a_droop(results, tmp_path):
    name = corner.LIBERTY_CORNERS[0]
    r = copy.deepcopy(results[name])
    cell = LATCHES[0]
    assert f"holdmin/{cell}/1/Q" in r["values"], "the 1 ms hold runs at 0.5 V"
    r["values"][f"holdmin/{cell}/1/Q"] = 0.8 * r["vdd"]
    assert any(cell in f and "hold of 1" in f for f in verify.check({name: r}, workdir=tmp_path))


@pytest.mark.parametrize("name", ("tt_025C_0v50", "ss_n40C_0v50"))
def test_latches_hold_a_millisecond(results, name):
    r = results[name]
    for cell in LATCHES:
        for value in (0, 1):
            for fn in ("min", "max"):
                assert abs(r["values"][f"hold{fn}/{cell}/{value}/Q"] - value * r["vdd"]) <= 0.1 * r["vdd"]


@pytest.mark.parametrize("name", corner.ROBUST_CORNERS)
@pytest.mark.parametrize("cell", ICGS + LATCHES)
def test_ratioed_writes_win_at_ff(robust, cell, name, tmp_path):
    """Vectors at ff, cold and hot (issue 11: ratioed writes must win at ss and ff; the ss
    corners are the slow corners of test_sim)."""
    r = copy.deepcopy(robust[name])
    r["vec_cells"] = [cell]
    assert verify.check({name: r}, workdir=tmp_path) == []


def test_yosys_reads_the_models(tmp_path):
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {paths.LIB / 'ovgate.v'}; hierarchy; proc; check -assert"],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
