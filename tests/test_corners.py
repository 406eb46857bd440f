"""Issue 16: the sign-off corners' Liberty (`make corners`, not run by CI; committed in lib/).
OpenSTA, liberty-parser, areas and the slow corner's re-simulated arcs are in test_liberty.py;
the routed block's multi-corner timing in test_block.py."""
import re

import pytest

from ovgate import cells, paths
from ovgate.char import liberty
from ovgate.sim import corner, ngspice
from ovgate.sim.ngspice import CORNERS

LIBS = {c: paths.LIB / f"ovgate__{c}.lib" for c in corner.SIGNOFF_CORNERS}
CHARACTERIZED = [c for c in corner.SIGNOFF_CORNERS if c not in corner.LIBERTY_CORNERS]


def test_every_signoff_corner_is_committed():
    assert [c for c, p in LIBS.items() if not p.exists()] == [], "run 'make corners' and commit lib/"


@pytest.mark.parametrize("name", CHARACTERIZED)
def test_corner_file_covers_the_registry(name):
    """Each corner file holds (or names as left out) every Liberty cell of the registry: a cell
    added since `make corners` last ran makes the committed corner files stale."""
    text = LIBS[name].read_text()
    have = set(re.findall(r'^    cell \("(\S+)"\)', text, re.M)) | set(liberty.left_out(text))
    stale = sorted(set(cells.names(liberty.LIBERTY_KINDS)) - have)
    assert not stale, f"{LIBS[name]} lacks {stale}: run 'make corners' and commit lib/"


def cell_group(name, cell):
    """The text of `cell`'s group in a corner's Liberty, None if it is not there."""
    text = LIBS[name].read_text()
    start = text.find(f'    cell ("{cell}")')
    if start < 0:
        return None
    end = text.find('\n    cell ("', start + 1)
    return text[start:end if end > 0 else None]


def tt_of(name):
    return min(corner.LIBERTY_CORNERS, key=lambda c: abs(CORNERS[c][2] - CORNERS[name][2]))     # at its supply


@pytest.mark.parametrize("cell", cells.names(corner.CHAR_KINDS))
@pytest.mark.parametrize("name", CHARACTERIZED)
def test_cell_works_at_corner(name, cell):
    """A cell works at every sign-off corner: it is in that corner's Liberty (not left out as
    failing there) with every timing group it has at tt (arcs, setup, hold, pulse widths)."""
    group = cell_group(name, cell)
    assert group is not None, f"{cell} left out at {name}: {liberty.left_out(LIBS[name].read_text()).get(cell)}"
    assert group.count("timing ()") == cell_group(tt_of(name), cell).count("timing ()"), f"{cell} at {name}"


@pytest.mark.parametrize("name", CHARACTERIZED)
def test_left_out_cells_are_named(name):
    """A cell missing from a corner's Liberty is named in its header with what failed; the cells
    there are those of tt, and dont_use marks the same cells as at tt."""
    text = LIBS[name].read_text()
    left = liberty.left_out(text)
    assert all(why.strip() for why in left.values()), left
    present = set(re.findall(r'^    cell \("(\S+)"\)', text, re.M))
    tt = LIBS[tt_of(name)].read_text()
    assert present | set(left) == set(re.findall(r'^    cell \("(\S+)"\)', tt, re.M)) and not present & set(left)
    assert all(("dont_use : true;" in cell_group(name, c)) == ("dont_use : true;" in cell_group(tt_of(name), c))
               for c in present), name


@pytest.mark.parametrize("name", CHARACTERIZED)
def test_leakage_resolved_at_corner(name):
    """Every state's leakage at every sign-off corner is a solved figure (not left out as within
    the held transient's resolution of zero, nor an operating point not found)."""
    left = re.findall(r'    cell \("(\S+)"\) \{\n\s*/\* leakage not resolved at this corner \((.*)\)', LIBS[name].read_text())
    assert not left, "; ".join(f"{c}: {why[:200]}" for c, why in left)


@pytest.mark.damage("a held state set to relax from the other value's storage (its output still at the held one)",
                    "sim/corner.py Relaxed: the output read back after it relaxes")
def test_relaxed_state_that_leaves_its_value_is_no_number(monkeypatch, tmp_path):
    """The sign-off leakage (Relaxed) of dlx_cfb_1 at tt 0.5 V, its state 0 (GATE low, D low,
    holding 0) started from the storage of its state 1 (holding 1): that state is unresolved,
    said so, and gives no number; the others are figures."""
    cell = "ovgate__dlx_cfb_1"
    build, last_point = corner.build, ngspice.last_point

    def only_cell(*a, **k):
        circuits, meta = build(*a, **k)
        return [c for c in circuits if c[0] == f"written_{cell}.cir"], meta

    def swapped(raw):
        p = last_point(raw)
        mine, other = f"v(xlk_{cell}_0.", f"v(xlk_{cell}_1."
        return {n: p[n.replace(mine, other)] if n.startswith(mine) else x for n, x in p.items()}
    monkeypatch.setattr(corner, "build", only_cell)
    monkeypatch.setattr(ngspice, "last_point", swapped)
    res = corner.run("tt_025C_0v50", True, signoff=True, outdir=tmp_path)
    assert [w for w in res["unresolved"][cell] if "left the held state" in w and w.startswith("state 0:")], res["unresolved"]
    leaks = sorted(k for k in res["values"] if k.startswith(f"leak/{cell}/"))
    assert leaks == [f"leak/{cell}/{k}" for k in range(1, len(corner.leak_states(cell)))], leaks
