"""Vector checks on the extracted RC netlists against the Verilog model (Icarus), at the
typical and both slow corners, 0.5 V and 1.8 V; and the committed Verilog model."""
import copy
import subprocess

import pytest
import simrun

from ovgate import cells, paths
from ovgate.sim import corner, verify, vectors
from ovgate.views import verilog


@pytest.fixture(scope="module")
def results():
    return simrun.results()


def test_every_cell_matches_verilog_full_swing(results, tmp_path):
    fails = verify.check(results, workdir=tmp_path)
    assert fails == [], "\n".join(fails[:20])
    for c in cells.names(corner.VECTOR_KINDS):
        for name, r in results.items():
            assert c in r["vec_cells"], f"{c} not simulated at {name}"
            samples = [k for k in r["values"] if k.startswith(f"vec/{c}/")]
            assert len(samples) == len(r["sequences"][c]) * len(cells.get(c)["outputs"]), (c, name)


def test_vectors_cover_every_input_transition():
    for c in cells.names(("logic",)):
        seq = vectors.sequence(c)
        seen = {(tuple(sorted(a.items())), tuple(sorted(b.items()))) for a, b in zip(seq, seq[1:])}
        ins = cells.get(c)["inputs"]
        need = 2 ** len(ins) * len(ins)      # every state, every single-input flip
        assert len(seen) >= need, f"{c}: {len(seen)} transitions, need {need}"


def test_study_sequences_precharge_evaluate():
    for c in cells.names(("study",)):
        clk = vectors.clock_pin(c)
        data = [p for p in cells.get(c)["inputs"] if p != clk]
        evaluated = [tuple(p for p in data if s[p]) for s in vectors.sequence(c) if s[clk]]
        assert () in evaluated and all((p,) in evaluated for p in data), c
        # a footless domino: no data input high while precharging
        assert all(not any(s[p] for p in data) for s in vectors.sequence(c) if not s[clk]), c


def test_check_catches_wrong_and_weak_samples(results, tmp_path):
    name = corner.LIBERTY_CORNERS[0]
    r = copy.deepcopy(results[name])
    cell = cells.names(("logic",))[0]
    out = cells.get(cell)["outputs"][0]
    key = f"vec/{cell}/0/{out}"
    vdd, v = r["vdd"], r["values"][key]
    r["values"][key] = vdd - v                           # the other logic level
    assert any(cell in f and "model says" in f for f in verify.check({name: r}, workdir=tmp_path))
    r["values"][key] = 0.75 * vdd if v > vdd / 2 else 0.25 * vdd   # right level, short swing
    assert any(cell in f and "rail" in f for f in verify.check({name: r}, workdir=tmp_path))


def test_slow_corner_named(results):
    """Both slow corners ran; the slower one at 0.5 V is the cold one (see the report)."""
    def mean_delay(r):
        d = [v for k, v in r["values"].items() if k.startswith("vdelay/")]
        assert d, "no vector delays measured"
        return sum(d) / len(d)
    assert mean_delay(results["ss_n40C_0v50"]) > mean_delay(results["ss_100C_0v50"])


def test_committed_verilog_equals_registry():
    assert (paths.LIB / "ovgate.v").read_text() == verilog.text(), \
        "lib/ovgate.v differs from the registry: run 'python -m ovgate verilog'"


@pytest.mark.parametrize("power_pins", [False, True])
def test_verilog_compiles(tmp_path, power_pins):
    cmd = ["iverilog", "-g2005", "-o", str(tmp_path / "a.vvp")] + (["-DUSE_POWER_PINS"] if power_pins else [])
    p = subprocess.run(cmd + [str(paths.LIB / "ovgate.v")], capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr.strip(), p.stderr
