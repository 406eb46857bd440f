"""Issue 2: every cell DRC-clean in both decks (between taps and in the abutment array),
LVS-clean against its hand-written schematic, and equal to no kit cell."""
import pytest

from ovgate import paths
from ovgate.check import xor_kit

from conftest import ALL_CELLS, LVS_CELLS, load_json


@pytest.mark.parametrize("deck", ["magic", "klayout"])
@pytest.mark.parametrize("cell", ALL_CELLS)
def test_drc_between_taps(cell, deck):
    r = load_json(paths.BUILD / "drc" / f"{cell}__row.{deck}.json")
    assert r["count"] == 0, f"{cell}: {deck} DRC errors: {r['violations'][:5]}"


@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_drc_abutment_array(deck):
    r = load_json(paths.BUILD / "drc" / f"ovgate__abutment.{deck}.json")
    assert r["count"] == 0, f"abutment array: {deck} DRC errors: {r['violations'][:5]}"


def test_abutment_array_has_every_cell():
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(paths.BUILD / "placement" / "ovgate__abutment.gds"))
    placed = {c.name for c in ly.each_cell()} - {"ovgate__abutment"}
    assert placed == set(ALL_CELLS)


@pytest.mark.parametrize("cell", LVS_CELLS)
def test_lvs(cell):
    r = load_json(paths.BUILD / "ext" / cell / f"{cell}.lvs.json")
    assert r["match"], f"{cell}: LVS mismatch: {r['detail']}"


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_no_kit_cell_equal(cell):
    r = load_json(paths.BUILD / "xor" / f"{cell}.json")
    assert not r["equal"], f"{cell} equals kit cell {r['closest']} (d={r['score']})"


def test_xor_finds_a_kit_copy(tmp_path):
    """The XOR check can fail: a kit cell renamed as ours scores 0 against the kit."""
    import klayout.db as db
    kit = db.Layout()
    kit.read(str(paths.KIT_GDS[0]))
    ly = db.Layout()
    ly.dbu = kit.dbu
    c = ly.create_cell("ovgate__copy")
    c.copy_tree(kit.cell("sky130_fd_sc_hd__inv_2"))
    g = tmp_path / "copy.gds"
    ly.write(str(g))
    name, d = xor_kit.KitLibrary([paths.KIT_GDS[0]]).closest(g, "ovgate__copy")
    assert name == "sky130_fd_sc_hd__inv_2" and d < xor_kit.EQUAL
