"""The cells with no logic get a stated DC test instead of the vector check (the request; issue
20): the capacitance VPWR-VGND and leakage of decap_8 and the fillers and the tap's well ties,
stated in ovgate/check/nologic.py and their datasheets, re-measured on the Magic RC extraction at
typical and slow corners of both supplies, all in one ngspice session in a scratch folder. Copies just past each limit, on
each side, fail the same check; the decap's leakage agrees with the Liberty's."""
import pytest
from liberty.parser import parse_liberty

from ovgate import paths
from ovgate.check import nologic
from ovgate.sim import ngspice


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """{variant: {corner: {figure: value}}}."""
    got = nologic.measure(tmp_path_factory.mktemp("nologic"))
    return {label: {c: got[c][label] for c in nologic.CORNERS} for label in got[nologic.CORNERS[0]]}


@pytest.mark.parametrize("cell", nologic.CAP)
def test_capacitance_and_leakage_as_stated(measured, cell):
    assert nologic.fails(measured[cell], cell) == []


def test_tap_ties_the_wells_as_stated(measured):
    assert nologic.fails(measured["row"], nologic.TAP) == []


def _damage(cell, label, what, figure, per_corner):
    return pytest.param(cell, label, figure, per_corner, id=label.replace(" ", "-"),
                        marks=pytest.mark.damage(what, f"stated DC test ({figure}, tests/test_nologic.py)"))


DAMAGED = [
    *(_damage(cell, f"{cell} {d}", f"{cell} with its capacitors (and devices' widths, areas and perimeters) "
              f"{abs(f - 1) * 100:.0f} % {'larger' if f > 1 else 'smaller'}", "capacitance", 1)
      for cell in nologic.CAP for d, f in nologic.SCALED.items()),
    *(_damage(cell, f"{cell} {d}", f"{cell} leaking {abs(f):g}x the leakage floor, "
              f"{'VPWR to VGND' if f > 0 else 'VGND to VPWR'}", "leakage", 1)
      for cell in nologic.CAP for d, f in nologic.LEAKS.items() if abs(f) > 1),
    _damage(nologic.TAP, "row R+11%", "inv_2 between taps with every resistor 11 % larger", "bulk", 2),
    _damage(nologic.TAP, "row R-11%", "inv_2 between taps with every resistor 11 % smaller", "bulk", 2),
    _damage(nologic.TAP, "row untied", "the taps' contacts removed (inv_2 between taps)", "bulk", 2),
]


@pytest.mark.parametrize("cell, label, figure, per_corner", DAMAGED)
def test_copy_past_a_limit_fails(measured, cell, label, figure, per_corner):
    """Each damaged copy fails at every corner, on the figure it moves and no other."""
    fails = nologic.fails(measured[label], cell)
    assert len(fails) == per_corner * len(nologic.CORNERS) and all(figure in f for f in fails), fails


@pytest.mark.parametrize("cell", nologic.CAP)
def test_leak_just_inside_the_floor_passes(measured, cell):
    inside = [d for d, f in nologic.LEAKS.items() if abs(f) < 1]
    assert inside and all(nologic.fails(measured[f"{cell} {d}"], cell) == [] for d in inside)


def _liberty_leak(corner):
    """decap_8's cell_leakage_power (nW) in the committed Liberty of `corner`, as amperes."""
    lib = parse_liberty((paths.LIB / f"ovgate__{corner}.lib").read_text())
    cell = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == nologic.DECAP)
    return float(cell["cell_leakage_power"]) * 1e-9 / ngspice.CORNERS[corner][2]


def test_decap_leakage_agrees_with_liberty(measured):
    """The Liberty's leakage (the sim stage's figure) at every corner with a committed file is
    the re-measured one, both as recorded (0 below the floor)."""
    lib = {c: _liberty_leak(c) for c in nologic.CORNERS if (paths.LIB / f"ovgate__{c}.lib").exists()}
    assert sorted(lib) == ["ss_n40C_0v50", "tt_025C_0v50", "tt_025C_1v80"], lib
    assert nologic.leak_disagreements(measured[nologic.DECAP], lib, "Liberty") == []


def test_leakage_agreement_fails_just_past_its_tolerance():
    """The agreement check on figures a step past TOLERANCE, each side, and past the floor."""
    floor, c = nologic.LEAK_FLOOR, nologic.CORNERS[0]

    def disagree(measured, other):
        return nologic.leak_disagreements({c: {"leak": measured}}, {c: other}, "Liberty")
    assert disagree(10 * floor, 10.9 * floor) == [] and disagree(10 * floor, 9.1 * floor) == []
    assert disagree(0.0, 0.9 * floor) == [] and disagree(0.9 * floor, 0.0) == []
    for m, o in ((10 * floor, 11.2 * floor), (10 * floor, 8.9 * floor), (0.0, 1.1 * floor), (1.1 * floor, 0.0)):
        assert len(disagree(m, o)) == 1, (m, o)
