"""Liberty: regenerated equals committed, OpenSTA and liberty-parser read it, and one arc
per cell re-simulates within 10 % of its table (and a halved delay is caught)."""
import re
import subprocess

import pytest
import simrun
from liberty.parser import parse_liberty

from ovgate import cells, paths
from ovgate.char import liberty, spotcheck
from ovgate.sim import corner

LIBS = {c: paths.LIB / f"ovgate__{c}.lib" for c in corner.SIGNOFF_CORNERS}


@pytest.fixture(scope="module")
def results():
    return simrun.results()


@pytest.mark.parametrize("name", corner.LIBERTY_CORNERS)
def test_committed_equals_regenerated(results, name, tmp_path):
    out = liberty.write(results[name], tmp_path)
    assert LIBS[name].read_text() == out.read_text(), \
        f"{LIBS[name]} differs from {out}: characterization changed; install with 'python -m ovgate lib --install'"


@pytest.mark.parametrize("name", corner.SIGNOFF_CORNERS)
def test_liberty_parser_reads_every_cell(name):
    """Every cell, less those a sign-off corner's header names as left out (not working there:
    each an UNMET.md row of test_corners.py)."""
    text = LIBS[name].read_text()
    lib = parse_liberty(text)
    got = {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}
    assert sorted(got) == [c for c in cells.names(liberty.LIBERTY_KINDS) if c not in liberty.left_out(text)]
    for n, c in got.items():
        assert {str(g.args[0]).strip('"') for g in c.get_groups("pg_pin")} == {"VPWR", "VGND", "VPB", "VNB"}, n
        if cells.get(n)["kind"] == "logic":
            outs = [p for p in c.get_groups("pin") if str(p["direction"]) == "output"]
            assert all(p.get_groups("timing") and p.get_groups("internal_power") for p in outs), n
            assert c.get_groups("leakage_power"), n


@pytest.mark.parametrize("name", corner.SIGNOFF_CORNERS)
def test_opensta_reads_and_times(tmp_path, name):
    logic = cells.names(("logic",))
    # a chain through every logic cell, plus a tie cell driving nothing
    wires, insts, prev = [], [], "a"
    for k, c in enumerate(logic):
        e = cells.get(c)
        insts.append(f"  {c} u{k} (.{e['inputs'][0]}(in_{k}), .{e['outputs'][0]}(n{k}));")
        wires += [f"in_{k}", f"n{k}"]
        insts.append(f"  assign in_{k} = {prev};")
        prev = f"n{k}"
    v = tmp_path / "chain.v"
    v.write_text("module chain (a, y);\n  input a; output y;\n  wire " + ", ".join(wires) + ";\n"
                 + "\n".join(insts) + f"\n  assign y = {prev};\nendmodule\n")
    tcl = tmp_path / "sta.tcl"
    left = liberty.left_out(LIBS[name].read_text())
    tcl.write_text("\n".join([f"read_liberty {LIBS[name]}"]
                             + [f"report_lib_cell ovgate__{name}/{c}" for c in cells.names(liberty.LIBERTY_KINDS)
                                if c not in left]
                             + [f"read_verilog {v}", "link_design chain",
                                "create_clock -name clk -period 1000000", "set_input_delay 0 -clock clk [get_ports a]",
                                "set_output_delay 0 -clock clk [get_ports y]", "set_load 0.005 [get_ports y]",
                                "report_checks -path_delay max", "exit", ""]))
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"\b(Warning|Error)\b", out), out
    assert "slack (MET)" in out and all(f"({c})" in out for c in logic), out


def halve_cell_rise(text, cell):
    """A damaged copy: every value of the first cell_rise table of `cell` halved."""
    start = text.index(f'cell ("{cell}")')
    t0 = text.index("cell_rise", start)
    v0 = text.index("values(", t0)
    v1 = text.index(");", v0)
    halved = re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", lambda m: liberty.lib_num(float(m.group(0)) / 2), text[v0:v1])
    return text[:v0] + halved + text[v1:]


@pytest.mark.parametrize("name", spotcheck.SPOT_CORNERS)
@pytest.mark.damage("a Liberty delay halved", "one arc re-simulated within 10 % of its table")
def test_arc_resimulates_within_10_percent(name, tmp_path):
    text = LIBS[name].read_text()
    points = spotcheck.table_points(text)
    assert sorted(points) == cells.names(corner.CHAR_KINDS)
    measured = spotcheck.resimulate(points, name, tmp_path)
    fails = spotcheck.compare(points, measured)
    assert fails == [], "\n".join(fails)
    victim = cells.names(("logic",))[0]
    damaged = spotcheck.compare(spotcheck.table_points(halve_cell_rise(text, victim)), measured)
    assert len(damaged) == 1 and damaged[0].startswith(f"{victim}: cell_rise"), damaged


def test_datasheets_committed_equal_regenerated(results, tmp_path):
    """Every cell has a datasheet; the committed text is what the simulation gives now,
    and the build version carries a layout picture."""
    from ovgate.char import datasheet
    for p in datasheet.write_all(results, outdir=tmp_path):
        cell = p.stem
        committed = paths.ROOT / "datasheets" / f"{cell}.md"
        assert committed.exists(), f"{committed} missing: run 'python -m ovgate datasheets --install'"
        assert committed.read_text() == datasheet.render(datasheet.context(cell, results)), cell
        png = p.with_suffix(".png")
        assert png.stat().st_size > 1000 and f"]({png.name})" in p.read_text(), cell
    assert sorted(p.stem for p in (paths.ROOT / "datasheets").glob("*.md")) == cells.names()


@pytest.mark.parametrize("name", corner.SIGNOFF_CORNERS)
def test_area_equals_lef_size(name):
    """Areas to 4 decimals as the kit writes them, equal to the LEF SIZE product."""
    from ovgate.check import lef_layout
    sizes = lef_layout.parse_lef((paths.LIB / "ovgate.lef").read_text())
    text = LIBS[name].read_text()
    got = dict(re.findall(r'cell \("(\S+)"\) \{.*?area : ([\d.]+);', text, re.S))
    sizes = {c: m for c, m in sizes.items() if c not in liberty.left_out(text)}
    assert sorted(got) == sorted(sizes)
    for cell, mac in sizes.items():
        w, h = mac["size"]
        assert got[cell] == f"{w * h:.4f}", f"{cell}: Liberty area {got[cell]} vs LEF {w} x {h}"
