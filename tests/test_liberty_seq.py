"""Release 2b: the clock gates' and latches' Liberty (issue 12), as a clock-tree engineer
loads it: OpenSTA times gated latches with zero warnings, Yosys reads the files and maps an
inferred latch onto ours, the attributes the tools key on are there, and one setup and one
hold per clock gate re-simulate within 10 % of their tables."""
import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from ovgate import cells, paths
from ovgate.char import spotcheck
from ovgate.sim import corner

from conftest import sta_clean

LIBS = {c: paths.LIB / f"ovgate__{c}.lib" for c in corner.LIBERTY_CORNERS}
CASES = paths.ROOT / "tests" / "cases"
ICGS = cells.names(("icg",))
LATCHES = cells.names(("latch",))


def _cells(name):
    return {str(c.args[0]).strip('"'): c for c in parse_liberty(LIBS[name].read_text()).get_groups("cell")}


def _pins(cell):
    return {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}


def _attr(group, key):
    return str(group[key]).strip('"') if group.get(key) is not None else None


@pytest.mark.parametrize("name", corner.LIBERTY_CORNERS)
def test_clock_gates_as_tools_read_them(name):
    lib = _cells(name)
    for c in ICGS:
        cell, pins = lib[c], _pins(lib[c])
        domino = cells.get(c)["domino"]
        assert _attr(cell, "clock_gating_integrated_cell") == ("none_posedge" if domino else "latch_posedge"), c
        assert _attr(pins["CLK"], "clock_gate_clock_pin") == "true" and _attr(pins["CLK"], "clock") == "true", c
        assert _attr(pins["GATE"], "clock_gate_enable_pin") == "true", c
        assert _attr(pins["GCLK"], "clock_gate_out_pin") == "true", c
        assert _attr(pins["GCLK"], "function"), f"{c}: GCLK needs a plain function (Yosys)"
        assert bool(cell.get_groups("statetable")) == (not domino), c
        types = {_attr(t, "timing_type") for t in pins["GATE"].get_groups("timing")}
        assert types == {"setup_rising", "hold_falling" if domino else "hold_rising"}, (c, types)
        assert {_attr(t, "timing_type") for t in pins["CLK"].get_groups("timing")} == {"min_pulse_width"}, c
        assert any(_attr(p, "when") == "!GATE" for p in pins["CLK"].get_groups("internal_power")), \
            f"{c}: the energy of a gated-off CLK cycle"
        assert {_attr(p, "related_ground_pin") for p in pins.values()} == {"VGND"}, c
        assert len(cell.get_groups("leakage_power")) >= 4, c


@pytest.mark.parametrize("name", corner.LIBERTY_CORNERS)
def test_latches_as_tools_read_them(name):
    lib = _cells(name)
    for c in LATCHES:
        cell, pins = lib[c], _pins(lib[c])
        (latch,) = cell.get_groups("latch")
        assert _attr(latch, "enable") == "GATE" and _attr(latch, "data_in") == "D", c
        assert {_attr(t, "timing_type") for t in pins["D"].get_groups("timing")} == {"setup_falling", "hold_falling"}, c
        assert {_attr(t, "timing_type") for t in pins["Q"].get_groups("timing")} == {"combinational", "rising_edge"}, c
        assert {_attr(t, "timing_type") for t in pins["GATE"].get_groups("timing")} == {"min_pulse_width"}, c


@pytest.mark.parametrize("name", corner.LIBERTY_CORNERS)
def test_opensta_times_gated_latches(tmp_path, name):
    out = sta_clean(tmp_path, LIBS[name], CASES / "gated_latches.v", "gated_latches", "en d", "q*")
    assert "ovgate__icg_" in out and "slack" in out, out


@pytest.mark.parametrize("name", corner.LIBERTY_CORNERS)
def test_yosys_reads_and_maps_a_latch(tmp_path, name):
    # simplemap: with a flip-flop in the library too, dfflibmap legalizes fine-grained cells only
    script = (f"read_liberty -lib {LIBS[name]}; read_verilog {CASES / 'latch_word.v'}; proc; simplemap; "
              f"dfflibmap -liberty {LIBS[name]}; stat")
    p = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out[-3000:]
    mapped = re.findall(r"^\s+\d+\s+(ovgate__dlx_\w+)$|^\s+(ovgate__dlx_\w+)\s+\d+$", out, re.M)
    assert mapped, out[-3000:]
    assert "$_DLATCH" not in out.split("Printing statistics")[-1], "a latch left unmapped"


def _scale(name):
    """Each clock gate's CLK -> GCLK delay at its table point: the time scale of its constraints."""
    return {c: max(p["rise"], p["fall"]) for c, p in spotcheck.table_points(LIBS[name].read_text()).items()}


@pytest.mark.parametrize("name", corner.LIBERTY_CORNERS)
@pytest.mark.damage("a Liberty setup value shifted by half the gate's delay", "setup and hold re-bisected within 10 %")
def test_setup_and_hold_resimulate_within_10_percent(name, tmp_path):
    points = spotcheck.constraint_points(LIBS[name].read_text())
    assert sorted(points) == ICGS and all(set(p) == {"setup_rise", "hold_rise"} for p in points.values())
    measured = spotcheck.resimulate_constraints(points, name, tmp_path)
    scale = _scale(name)
    assert spotcheck.compare_constraints(points, measured, scale) == []
    victim = ICGS[0]
    shifted = {c: dict(p) for c, p in points.items()}
    shifted[victim]["setup_rise"] += 0.5 * scale[victim]
    bad = spotcheck.compare_constraints(shifted, measured, scale)
    assert len(bad) == 1 and bad[0].startswith(f"{victim}: setup_rise"), bad
