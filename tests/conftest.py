"""Shared test fixtures. The sign-off products are built by `make checks` (run by `make test`)."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ovgate import cells, unmet

ROOT = Path(__file__).resolve().parent.parent


def load_json(path):
    if not path.exists():
        pytest.fail(f"{path} missing: the stage that writes it did not run or crashed (see make output)")
    return json.loads(path.read_text())


def ovgate(*args, env=None, cwd=ROOT):
    """Run the CLI as a user would; returns CompletedProcess."""
    e = dict(os.environ)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "ovgate", *args], cwd=cwd, env=e,
                          capture_output=True, text=True, timeout=900)


@pytest.fixture
def scratch_build(tmp_path):
    """A private build/ for a test that damages things, so the real one is never touched."""
    b = tmp_path / "build"
    (b / "gds").mkdir(parents=True)
    return b


ALL_CELLS = cells.names()
LVS_CELLS = cells.names(cells.WITH_DEVICES)


RUN_DIR = []     # this test run's own folder, shared by its pytest-xdist workers (run_dir)


@pytest.fixture(scope="session", autouse=True)
def run_dir(tmp_path_factory):
    """pytest's base temporary folder of this run (each worker's lies inside it): nothing a test
    writes goes into build/, and two runs side by side share nothing."""
    base = tmp_path_factory.getbasetemp()
    RUN_DIR[:] = [base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base]
    return RUN_DIR[0]


def once_per_run(name, produce):
    """Run `produce()` once per test run, shared by all pytest-xdist workers (a file lock in the
    run's own folder), and return its JSON-able result to every caller."""
    import fcntl
    d = RUN_DIR[0]
    cache = d / f"{name}.json"
    with open(d / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if cache.exists():
            return json.loads(cache.read_text())
        res = produce()
        cache.write_text(json.dumps(res))
        return res


def sta_clean(tmp_path, lib, netlist, top, inputs, outputs, checks=""):
    """OpenSTA reads `lib` and `netlist`, clocks `clk` at 1 ms and reports min and max paths;
    returns its output after asserting it ran with no warning and no error."""
    tcl = tmp_path / "sta.tcl"
    tcl.write_text("\n".join([
        f"read_liberty {lib}", f"read_verilog {netlist}", f"link_design {top}",
        "create_clock -name clk -period 1000000 [get_ports clk]",
        f"set_input_delay 0 -clock clk [get_ports {{{inputs}}}]", f"set_output_delay 0 -clock clk [get_ports {outputs}]",
        "report_checks -path_delay min_max", f"report_check_types -max_delay -min_delay {checks}".strip(), "exit", ""]))
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"\b(Warning|Error)\b", out), out
    return out


pytest_plugins = ["pytester"]


# --- figures not yet met: the tests UNMET.md names are strict xfails, and nothing else skips
def pytest_collection_modifyitems(config, items):
    unmet.mark(items, unmet.rows())


# --- damaged copies: each test marked @pytest.mark.damage(what, caught_by) is listed at the end
def pytest_configure(config):
    config.addinivalue_line("markers", "damage(what, caught_by): a damaged copy and the check that must catch it")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    rep = (yield).get_result()
    m = item.get_closest_marker("damage")
    if m and rep.when == "call":
        rep.user_properties.append(("damage", (m.args[0], m.args[1])))


def pytest_terminal_summary(terminalreporter):
    rows = []
    for outcome in ("passed", "failed"):
        for rep in terminalreporter.stats.get(outcome, []):
            for k, v in getattr(rep, "user_properties", []):
                if k == "damage":
                    rows.append((v[0], v[1], "caught" if outcome == "passed" else "NOT CAUGHT", rep.nodeid))
    if rows:
        terminalreporter.section("damaged copies")
        for what, check, verdict, node in sorted(rows):
            terminalreporter.write_line(f"{verdict:10s} {what}  <-  {check}  [{node.split('::')[-1]}]")
