"""Damaged copies, each caught by the ordinary check (issue 5). Built in scratch dirs only."""
import shutil

import pytest

from ovgate import paths
from ovgate.check import drc_klayout, drc_magic, lvs
from ovgate.devices import PCON_Y0
from ovgate.extract import extract
from ovgate.template import site_x

import damage
from conftest import ovgate


@pytest.mark.damage("spacing cut below its rule (li.space 0.12 in the rule table)", "Magic drc(full) + KLayout sky130A_mr (li.3)")
def test_spacing_below_rule_fails_both_decks(tmp_path):
    """li.space edited below the DRM in a copy of the rule table: both decks name li.3 (inv_16: its drain bar sits one li.space from the sources)."""
    src = tmp_path / "src"
    shutil.copytree(paths.ROOT / "ovgate", src / "ovgate")
    rules = src / "ovgate" / "rules.py"
    text = rules.read_text()
    assert '"gate.length": 0.15,' in text
    rules.write_text(text.replace('"gate.length": 0.15,', '"gate.length": 0.15,\n    "li.space": 0.12,'))
    env = {"OVGATE_BUILD": str(tmp_path / "build")}
    r = ovgate("draw", "ovgate__inv_16", "ovgate__tap_1", env=env, cwd=src)
    assert r.returncode == 0, r.stderr
    assert "li.space = 0.12 is below the DRM minimum 0.17" in r.stderr
    r = ovgate("drc", "ovgate__inv_16", env=env, cwd=src)
    assert r.returncode == 1
    assert "(li.3)" in r.stderr                      # Magic, with a coordinate
    assert "klayout sky130A_mr: li.3 at" in r.stderr  # the kit deck


def _lvs_copy(cell, gds, tmp_path):
    out = tmp_path / "ext"
    out.mkdir()
    spice, _ = extract(cell, gds=gds, outdir=out)
    return lvs.compare(spice, cell, paths.SCHEMATICS / f"{cell}.spice", cell, out, cell)


@pytest.mark.damage("only contact of a node removed (inv_2 input poly contact)", "netgen LVS")
def test_only_contact_removed_fails_lvs(tmp_path):
    """inv_2's input reaches its gate through one poly contact: remove it."""
    cell = "ovgate__inv_2"
    bad = tmp_path / f"{cell}.gds"
    damage.remove_at(paths.gds(cell), cell, (66, 44), site_x(1), PCON_Y0 + 0.085, bad)
    r = _lvs_copy(cell, bad, tmp_path)
    assert not r["match"]


@pytest.mark.parametrize("deck", [drc_magic, drc_klayout])
def test_damage_does_not_fool_drc_on_good_cell(deck, tmp_path):
    """Control: the untouched copy is clean, so the failures above come from the damage."""
    from ovgate import placement
    gds, top = placement.between_taps("ovgate__inv_2", outdir=tmp_path)
    assert deck.check(gds, top, outdir=tmp_path)["count"] == 0


@pytest.mark.damage("inner node cut (buf_4 stage link)", "netgen LVS")
def test_inner_node_cut_fails_lvs(tmp_path):
    """buf_4's inner node: the li1 link from the first stage's drain to the second's input."""
    cell = "ovgate__buf_4"
    bad = tmp_path / f"{cell}.gds"
    x = site_x(3)   # the empty column between the two stages (devices.chain)
    damage.cut(paths.gds(cell), cell, (67, 20), (x - 0.1, PCON_Y0 - 0.2, x + 0.1, PCON_Y0 + 0.4), bad)
    assert not _lvs_copy(cell, bad, tmp_path)["match"]


SWAPS = [pytest.param("ovgate__dnor8_cf", "CLK", "A0", id="dnor8_cf-CLK-A0",
                      marks=pytest.mark.damage("two inputs swapped (dnor8_cf CLK/A0)", "netgen LVS")),
         pytest.param("ovgate__icg_cfb_4", "CLK", "GATE", id="icg_cfb_4-CLK-GATE",
                      marks=pytest.mark.damage("enable and clock swapped on a clock gate (icg_cfb_4 CLK/GATE pins)",
                                               "netgen LVS"))]


@pytest.mark.parametrize("cell, a, b", SWAPS)
def test_inputs_swapped_fails_lvs(tmp_path, cell, a, b):
    """Two inputs of an asymmetric cell trade labels: a swap netgen must see (the domino NOR's
    CLK and A0; the request's planted fault, a clock gate's enable and clock)."""
    bad = tmp_path / f"{cell}.gds"
    damage.swap_labels(paths.gds(cell), cell, a, b, bad)
    assert not _lvs_copy(cell, bad, tmp_path)["match"]
