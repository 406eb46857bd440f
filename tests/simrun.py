"""One simulation of every corner per test run (an ngspice session per corner), shared by
the test modules and the pytest-xdist workers."""
from ovgate.sim import corner

from conftest import once_per_run


def _simulate():
    corner.run_all(corner.CHECK_CORNERS, characterize=corner.LIBERTY_CORNERS)
    return {c: corner.load(c) for c in corner.CHECK_CORNERS}


def results():
    return once_per_run("sim", _simulate)
