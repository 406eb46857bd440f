"""Issue 6: the routed block. Results come from `python -m ovgate block` (build/block/rowcells/);
the damaged copy is cut, extracted and compared here, in a private directory."""
import re

import pytest

from ovgate import cells, paths
from ovgate.block import flow, gds, rtl
from ovgate.char import liberty
from ovgate.views.lef import row_cells

from conftest import load_json

BLOCK = "rowcells"
OUT = paths.BUILD / "block" / BLOCK


@pytest.fixture(scope="module")
def res():
    return load_json(OUT / "results.json")


def test_netlist_uses_every_logic_cell():
    """Taps, fillers and decaps come from the flow; every cell with logic (and the flip-flop)
    must be in the netlist."""
    text = (flow.BLOCKS / BLOCK / f"{BLOCK}.v").read_text()
    used = set(re.findall(r"^\s*(ovgate__\w+)\s", text, re.M))
    assert used == set(cells.names(("logic", "tie", "flop")))


def test_routed_block_has_every_row_cell(res):
    """Every row cell with a Liberty view, so that the block is timed; the clock gates and
    latches route in the Release 3 latch array, built for them."""
    kinds = [k for k in liberty.LIBERTY_KINDS if k not in ("icg", "latch")]
    assert set(res["instances"]) == set(cells.names(kinds)) & set(row_cells())
    assert 50 <= sum(res["instances"].values()) <= 500


def test_detailed_route_clean(res):
    assert res["pnr"]["drt_violations"] == 0
    assert res["pnr"]["antenna_violations"] == 0


def test_placement_clean(res):
    assert res["pnr"]["placement_errors"] == 0


@pytest.mark.parametrize("deck", ["drc_magic", "drc_klayout"])
def test_merged_gds_drc_clean(res, deck):
    assert res[deck] == 0, load_json(OUT / "drc" / f"{BLOCK}.{deck[4:]}.json")["violations"][:5]


def test_lvs_matches_routed_netlist(res):
    assert res["lvs"]["match"], res["lvs"]["detail"]
    out = (OUT / "lvs" / f"{BLOCK}.lvs.out").read_text()
    assert "Final result: Circuits match uniquely." in out


@pytest.mark.parametrize("corner", flow.CORNERS)
def test_sta_with_our_liberty(res, corner):
    t = res["sta"][corner]
    assert t["liberty"] == str(flow.liberty(corner)), "timed with a Liberty other than lib/"
    assert not t["warnings"], t["warnings"]
    assert t["worst_data"]["delay_ns"] > 0 and t["clock_tree_max"]["delay_ns"] > 0


def test_low_voltage_is_slower(res):
    s = res["sta"]
    assert s["0v50"]["worst_data"]["delay_ns"] > 10 * s["1v80"]["worst_data"]["delay_ns"]


def test_flow_effort_within_its_count_limits(res):
    """Placement and routing effort by count (flow.EFFORT), not wall-clock time (README: Run times)."""
    assert res["pnr"]["gpl_iterations"] > 0 and res["pnr"]["drt_iterations"] > 0, res["pnr"]
    assert flow.effort_fails(res["pnr"]) == []


def test_effort_limit_fails_one_past_it():
    at = dict(flow.EFFORT)
    assert flow.effort_fails(at) == []
    for k in flow.EFFORT:
        assert len(flow.effort_fails(dict(at, **{k: at[k] + 1}))) == 1, k


def test_flow_is_deterministic(res, tmp_path):
    """Same netlist, same inputs: a second run gives the same DEF, SPEF and figures, so the
    committed report does not change on `make`."""
    again = flow.flow(BLOCK, out=tmp_path)
    assert (tmp_path / f"{BLOCK}.def").read_text() == (OUT / f"{BLOCK}.def").read_text()

    def spef(p):        # less its *DATE line
        return re.sub(r'^\*DATE .*$', "", p.read_text(), flags=re.M)
    assert spef(tmp_path / f"{BLOCK}.spef") == spef(OUT / f"{BLOCK}.spef")
    assert flow.report(again, tmp_path / "report.md").read_text() == flow.report(res, tmp_path / "r0.md").read_text()


@pytest.mark.damage("routed wire cut in the merged block GDS", "netgen LVS of the block")
@pytest.mark.parametrize("block", [BLOCK, "latcharray"])
def test_cut_wire_fails_lvs(tmp_path, block):
    """Damaged copy: a 0.4 um gap in the longest routed met2 wire must break LVS."""
    out = paths.BUILD / "block" / block
    cut = tmp_path / f"{block}.gds"
    gds.cut_longest_wire(out / f"{block}.gds", block, cut)
    r = flow.layout_vs_netlist(block, cut, out / f"{block}_pg.v", tmp_path)
    assert not r["match"], "LVS still matches with a routed wire cut"


# every routed block at every supply it has a clock period for (its config.tcl)
CORNER_RUNS = [(b, s) for b in ("rowcells", "latcharray") for s in rtl.clock_periods(flow.BLOCKS / b)]


def corner_sta(block, supply):
    return load_json(paths.BUILD / "block" / block / "results.json")["corner_sta"][supply]


@pytest.mark.parametrize("block, supply", CORNER_RUNS)
def test_timed_at_every_signoff_corner(block, supply):
    """Issue 16: OpenSTA multi-corner over every committed sign-off Liberty at the supply, no
    warning; each corner's closing period agrees with its setup slack at the SDC's period."""
    r = corner_sta(block, supply)
    assert list(r["corners"]) == list(flow.signoff_libs(supply)) and len(r["corners"]) >= 3, r["corners"]
    assert not r["warnings"], r["warnings"]
    for c, t in r["corners"].items():
        assert t["closes_at_ns"] > 0, c
        assert (t["setup_slack_ns"] >= 0) == (t["closes_at_ns"] <= r["period_ns"]), (c, t)


@pytest.mark.parametrize("block, supply", CORNER_RUNS)
def test_hold_met_at_every_corner(block, supply):
    r = corner_sta(block, supply)
    worst = min(r["corners"].items(), key=lambda kv: kv[1]["hold_at_close_ns"])
    assert worst[1]["hold_at_close_ns"] >= 0, f"hold violated at {worst[0]} (at its closing period): {worst[1]}"
