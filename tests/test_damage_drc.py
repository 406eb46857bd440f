"""Issue 20: a DRC count of zero errors means something only when the deck saw the layout.

Magic without its tech read no GDS, knew no drc(full) style, and reported 0 errors; so did both
decks given a top cell the GDS does not have. Each damaged case below must stop the check, and
test_good_row_is_clean is the good twin of them all: the same cell, kit and decks, clean. Every
copy is built in the test's own scratch folder.
"""
import klayout.db as db
import pytest

from ovgate import paths, placement
from ovgate.check import drc_input, drc_klayout, drc_magic
from ovgate.tools import FlowError

CELL = "ovgate__inv_2"
DECKS = [pytest.param(drc_magic, id="magic"), pytest.param(drc_klayout, id="klayout")]
MCON = (67, 44)


@pytest.fixture
def row(tmp_path):
    """The cell between two taps, as the drc stage checks it, placed in the scratch folder."""
    return placement.between_taps(CELL, tmp_path)


def _copy(gds, top, out, edit):
    """A copy of `gds` with edit(layout, top cell) applied."""
    ly = db.Layout()
    ly.read(str(gds))
    edit(ly, ly.cell(top))
    ly.write(str(out))
    return out


def _check(deck, gds, top, tmp_path):
    out = tmp_path / "drc"
    out.mkdir(exist_ok=True)
    return deck.check(gds, top, out)


@pytest.mark.parametrize("deck", DECKS)
def test_good_row_is_clean(deck, row, tmp_path):
    """The good twin of every case here: it passes every confirmation and has no error."""
    gds, top = row
    assert _check(deck, gds, top, tmp_path)["count"] == 0
    assert not (tmp_path / "drc" / f"{top}.magic.gds").exists()    # Magic's read-back, once compared


KIT_GONE = [pytest.param("MAGICRC", "PDK", id="magic-PDK=nokit",
                         marks=pytest.mark.damage("Magic without the kit (PDK=nokit)", "Magic tech check")),
            pytest.param("MAGICRC", "PDK_ROOT", id="magic-empty-PDK_ROOT",
                         marks=pytest.mark.damage("Magic with a PDK_ROOT without the kit", "Magic tech check")),
            pytest.param("KLAYOUT_DECK", "PDK", id="klayout-PDK=nokit",
                         marks=pytest.mark.damage("KLayout without the kit (PDK=nokit)", "KLayout DRC run"))]


@pytest.mark.parametrize("kit_file, how", KIT_GONE)
def test_deck_without_kit_fails(row, tmp_path, monkeypatch, kit_file, how):
    """Past the stages' own kit check (tools.need_kit): the deck itself must not report 0 errors.
    PDK=nokit: the kit files' paths lead nowhere; an empty PDK_ROOT: the magicrc is found but its
    `tech load $PDK_ROOT/sky130A/...` is not."""
    gds, top = row
    if how == "PDK":
        monkeypatch.setattr(paths, kit_file, paths.PDK_ROOT / "nokit" / getattr(paths, kit_file).relative_to(paths.PDK))
    else:
        monkeypatch.setattr(paths, "PDK_ROOT", tmp_path / "pdk")
    with pytest.raises(FlowError, match="did not load the sky130A tech" if kit_file == "MAGICRC" else "Unable to open"):
        _check(drc_magic if kit_file == "MAGICRC" else drc_klayout, gds, top, tmp_path)


def _renamed(ly, top):
    top.name = "ovgate__other"


def _emptied(ly, top):
    top.clear_insts()
    top.clear_shapes()


TOP_DAMAGE = [pytest.param(_renamed, "not a top cell", id="top-renamed",
                           marks=pytest.mark.damage("GDS whose top cell is not the one asked for",
                                                    "DRC input check (both decks)")),
              pytest.param(_emptied, "no shapes", id="top-empty",
                           marks=pytest.mark.damage("empty top cell", "DRC input check (both decks)"))]


@pytest.mark.parametrize("damage, error", TOP_DAMAGE)
@pytest.mark.parametrize("deck", DECKS)
def test_wrong_or_empty_top_cell_fails(deck, row, tmp_path, damage, error):
    """Magic made a new empty cell of a name the GDS lacked, and checked that."""
    gds, top = row
    bad = _copy(gds, top, tmp_path / "bad.gds", damage)
    with pytest.raises(FlowError, match=error):
        _check(deck, bad, top, tmp_path)


def test_subcell_asked_for_fails(row, tmp_path):
    """Asking for a cell inside the placement checks part of it: refused too."""
    gds, _ = row
    with pytest.raises(FlowError, match=f"{CELL}: not a top cell"):
        _check(drc_magic, gds, CELL, tmp_path)


def _one_mcon_fewer(ly, top):
    cell = ly.cell(CELL)
    shapes = cell.shapes(ly.find_layer(*MCON))
    shapes.erase(next(iter(shapes.each())))


def _one_mcon_more(ly, top):
    top.shapes(ly.find_layer(*MCON)).insert(db.Box(-5000, 0, -4830, 170))    # 0.17 um, clear of the row


SEEN = [pytest.param(_one_mcon_fewer, id="one-mcon-fewer"), pytest.param(_one_mcon_more, id="one-mcon-more")]


@pytest.mark.damage("deck saw one shape fewer / more than the GDS (one mcon)", "DRC saw-the-layout comparison")
@pytest.mark.parametrize("damage", SEEN)
@pytest.mark.parametrize("deck", DECKS)
def test_deck_seeing_other_shapes_fails(deck, row, tmp_path, monkeypatch, damage):
    """The deck reads a copy one smallest shape away from the layout it is judged against: a reader
    that lost or gained a shape, just past the comparison's limit (equality) on each side."""
    gds, top = row
    bad = _copy(gds, top, tmp_path / "bad.gds", damage)
    real = drc_input.top_cell
    monkeypatch.setattr(drc_input, "top_cell", lambda _, t: real(gds, t))
    with pytest.raises(FlowError, match=r"did not check the layout of .*67/44"):
        _check(deck, bad, top, tmp_path)


def _deck_copy(tmp_path, old, new):
    text = paths.KLAYOUT_DECK.read_text()
    assert old in text
    deck = tmp_path / paths.KLAYOUT_DECK.name
    deck.write_text(text.replace(old, new))
    return deck


DECK_DAMAGE = [pytest.param("if FEOL\n", "if false\n", "did not run FEOL section", id="feol-skipped",
                            marks=pytest.mark.damage("KLayout deck that skips a rule group asked for (FEOL)",
                                                     "KLayout rule-group check")),
               pytest.param('m1_wildcard = "68/20"', 'm1_wildcard = "68/21"', "polygons 68/20", id="met1-unread",
                            marks=pytest.mark.damage("KLayout deck that reads met1 from another layer",
                                                     "KLayout saw-the-layout comparison"))]


@pytest.mark.parametrize("old, new, error", DECK_DAMAGE)
def test_klayout_deck_not_checking_fails(row, tmp_path, monkeypatch, old, new, error):
    gds, top = row
    monkeypatch.setattr(paths, "KLAYOUT_DECK", _deck_copy(tmp_path, old, new))
    with pytest.raises(FlowError, match=error):
        _check(drc_klayout, gds, top, tmp_path)
