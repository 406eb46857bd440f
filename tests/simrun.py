"""One simulation of every corner per test run, shared by the test modules and the
pytest-xdist workers (file lock + the run's id): an ngspice session per corner."""
import fcntl
import os

from ovgate import paths
from ovgate.sim import corner


def results():
    d = paths.stage_dir("sim")
    run_id = os.environ.get("PYTEST_XDIST_TESTRUNUID", f"pid{os.getpid()}")
    stamp = d / "test_run_id"
    with open(d / "test.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (stamp.exists() and stamp.read_text() == run_id):
            stamp.unlink(missing_ok=True)
            corner.run_all(corner.CHECK_CORNERS, characterize=corner.LIBERTY_CORNERS)
            stamp.write_text(run_id)
        return {c: corner.load(c) for c in corner.CHECK_CORNERS}
