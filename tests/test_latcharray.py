"""Issue 15: the latch array from RTL to a signed-off layout. Results come from
`python -m ovgate block latcharray` (build/block/latcharray/, run by `make`); the damaged
netlist is simulated here, in a private directory."""
import re

import pytest

from ovgate import cells, paths
from ovgate.block import flow, rtl
from ovgate.char import liberty
from ovgate.views.lef import row_cells

from conftest import load_json

BLOCK = "latcharray"
OUT = paths.BUILD / "block" / BLOCK
SRC = flow.BLOCKS / BLOCK


@pytest.fixture(scope="module")
def res():
    return load_json(OUT / "results.json")


def test_routed_block_uses_every_liberty_cell(res):
    assert set(cells.names(liberty.LIBERTY_KINDS)) & set(row_cells()) <= set(res["instances"])
    assert set(res["instances"]) <= set(cells.names())


def test_synthesis_onto_our_liberty_only(res):
    assert res["synth"] and all(c.startswith("ovgate__") for c in res["synth"]), res["synth"]
    assert res["synth"]["ovgate__dfxtp_1"] == 31                    # 4 + 8 + 8 + 3 + 8 port and pipeline flops
    latches = sum(n for c, n in res["synth"].items() if "__dlx_" in c)
    assert latches == 64 + 4                                        # the words and the lock-up latches


def test_each_word_has_its_own_latch_cell_and_gate(res):
    """The words' latches were mapped word by word (synth.tcl's word_latch) behind their gates."""
    words = {r["role"]: r["cells"] for r in res["roles"]}
    table = dict(zip(*[iter(re.search(r"set word_latch \{([^}]*)\}", (SRC / "synth.tcl").read_text()).group(1).split())] * 2))
    for w, cell in table.items():
        assert words[f"word {w} latches"] == {cell: 8}
    assert sum(words["word gates"].values()) == 8 and sum(words["bank gates"].values()) == 4


def test_clock_tree_from_cts_with_our_clock_buffer(res):
    ct = res["clock_tree"]
    assert ct["buffers_inserted"] > 0 and set(ct["cells"]) == {"ovgate__clkbuf_16"}
    assert "clock tree" in {r["role"] for r in res["roles"]}


def test_layout_signed_off(res):
    assert res["pnr"]["drt_violations"] == 0 and res["pnr"]["antenna_violations"] == 0
    assert res["pnr"]["placement_errors"] == 0
    assert res["drc_magic"] == 0, load_json(OUT / "drc" / f"{BLOCK}.magic.json")["violations"][:5]
    assert res["drc_klayout"] == 0, load_json(OUT / "drc" / f"{BLOCK}.klayout.json")["violations"][:5]
    assert res["lvs"]["match"], res["lvs"]["detail"]
    assert "Final result: Circuits match uniquely." in (OUT / "lvs" / f"{BLOCK}.lvs.out").read_text()


def test_setup_and_hold_met_at_half_a_volt(res):
    t = res["sta"]
    assert t["liberty"] == str(flow.liberty("0v50")), "timed with a Liberty other than lib/"
    assert t["period_ns"] == rtl.clock_periods(SRC)["0v50"]
    assert t["worst_setup_slack_ns"] >= 0 and t["worst_hold_slack_ns"] >= 0
    assert t["setup_flop_path"]["slack_ns"] >= 0 and t["gating_setup"]["slack_ns"] >= 0
    assert t["gating_hold"]["slack_ns"] >= 0
    assert not t["warnings"], t["warnings"]
    assert not t["limit_violations"], t["limit_violations"]
    assert t["latency_ns"][1] > t["latency_ns"][0] > 0 and t["power_w"]["Total"] > 0


def test_gate_level_simulation_reads_every_word_back(res):
    g = res["gate_sim"]
    assert g["checked"] == 16 and g["errors"] == 0, g["mismatches"]


def test_flow_effort_within_its_count_limits(res):
    """Placement and routing effort by count (flow.EFFORT), not wall-clock time (README: Run times)."""
    assert res["pnr"]["gpl_iterations"] > 0 and res["pnr"]["drt_iterations"] > 0, res["pnr"]
    assert flow.effort_fails(res["pnr"]) == []


@pytest.mark.damage("one word's enable and clock swapped at its clock gate (routed netlist)",
                    "gate-level simulation of the routed netlist")
def test_swapped_gate_pins_fail_the_gate_level_simulation(tmp_path):
    damaged = tmp_path / f"{BLOCK}.v"
    damaged.write_text(rtl.swap_gate_pins((OUT / f"{BLOCK}.v").read_text(), "word_gate_2"))
    assert damaged.read_text() != (OUT / f"{BLOCK}.v").read_text()
    g = rtl.gate_sim(BLOCK, SRC, damaged, tmp_path / "sim")
    assert g["errors"] > 0 and any("word 2" in m for m in g["mismatches"]), g


def test_transistor_level_simulation_writes_reads_and_holds():
    """ngspice on the extracted block at tt 0.5 V (make's latcharray-spice stage)."""
    s = load_json(OUT / "spice.json")
    assert s["corner"] == "tt_025C_0v50" and s["period_ns"] == rtl.clock_periods(SRC)["0v50"]
    assert len(set(s["writes"].values())) == len(s["writes"]) == 2       # two words, different patterns
    assert s["read"] == s["writes"]
    assert s["held_value"] == s["held_pattern"] and s["held_max_swing_v"] < 0.1 * s["vdd"]
    assert s["passed"]
