"""Bad input gets a clear error, a non-zero exit, and loses nothing already built."""
import hashlib
import os
import shutil
import subprocess
import sys

import pytest

from ovgate import paths

from conftest import ovgate


# what the stages below read and rewrite, copied from build/ into the test's scratch build (tests
# beside these write in build/ too, so its own digests would not hold still)
BUILT = ["gds/*", "placement/ovgate__inv_2__row.gds", "drc/ovgate__inv_2__row.*", "ext/ovgate__inv_2/*",
         "xor/ovgate__inv_2.json", "sim/tt_025C_*/results.json", "lib/*", "block/rowcells/*"]


def _scratch_build(tmp_path):
    b = tmp_path / "build"
    for pattern in BUILT:
        found = [p for p in paths.BUILD.glob(pattern) if p.is_file()]
        assert found, f"build/{pattern}: nothing built (run make)"
        for p in found:
            (b / p.relative_to(paths.BUILD)).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(p, b / p.relative_to(paths.BUILD))
    return b


def _built(b):
    """Every file of the build with its digest and modification time: a stage that rewrote
    anything, even with the same bytes, shows."""
    return {str(p): (hashlib.sha1(p.read_bytes()).hexdigest(), p.stat().st_mtime_ns)
            for p in sorted(b.rglob("*")) if p.is_file()}


def test_unknown_cell():
    r = ovgate("draw", "ovgate__nosuch_1")
    assert r.returncode == 2
    assert "unknown cell 'ovgate__nosuch_1'" in r.stderr and "ovgate__inv_2" in r.stderr


def test_missing_tool_keeps_build(tmp_path):
    """magic absent from PATH: the DRC stage says so, exits non-zero, and rewrites nothing built."""
    build = _scratch_build(tmp_path)
    before = _built(build)
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("klayout", "netgen"):
        os.symlink(shutil.which(tool), bindir / tool)
    r = ovgate("drc", "ovgate__inv_2", "--deck", "magic", env={"PATH": str(bindir), "OVGATE_BUILD": str(build)})
    assert r.returncode != 0
    assert "required tool 'magic' not found on PATH" in r.stderr
    assert _built(build) == before


@pytest.mark.damage("rule value not a number", "rule table check")
def test_broken_rule_value_is_refused(tmp_path):
    """A rule that is not a number stops the draw before anything is written."""
    src = tmp_path / "src"
    shutil.copytree(paths.ROOT / "ovgate", src / "ovgate")
    rules = src / "ovgate" / "rules.py"
    rules.write_text(rules.read_text().replace('"li.width": 0.17,', '"li.width": "0.17um",'))
    r = ovgate("draw", "ovgate__inv_2", env={"OVGATE_BUILD": str(tmp_path / "build")}, cwd=src)
    assert r.returncode != 0
    assert "li.width" in r.stderr
    assert not (tmp_path / "build" / "gds" / "ovgate__inv_2.gds").exists()


# every stage that reads or writes for the kit, as a user runs it (issue 20)
KIT_STAGES = [("draw", "ovgate__inv_2"), ("drc", "ovgate__inv_2", "--deck", "magic"),
              ("drc", "ovgate__inv_2", "--deck", "klayout"), ("extract", "ovgate__inv_2"), ("lvs", "ovgate__inv_2"),
              ("xor", "ovgate__inv_2"), ("sim", "--corners", "tt_025C_0v50"), ("lib",), ("block",)]


def _kit_cases(tmp_path):
    root = tmp_path / "pdk"
    root.mkdir()
    return {"PDK=nokit": ({"PDK": "nokit"}, f"kit 'nokit' not found: {paths.PDK_ROOT / 'nokit'} missing "
                                            f"(PDK_ROOT={paths.PDK_ROOT}, PDK=nokit)"),
            "empty PDK_ROOT": ({"PDK_ROOT": str(root), "PDK": "sky130A"},
                               f"kit 'sky130A' not found: {root / 'sky130A'} missing (PDK_ROOT={root}, PDK=sky130A)")}


@pytest.mark.damage("kit missing (PDK=nokit, or a PDK_ROOT without it) at every stage", "tools.need_kit")
@pytest.mark.parametrize("case", ["PDK=nokit", "empty PDK_ROOT"])
def test_missing_kit_stops_every_stage(tmp_path, case):
    """Each stage stops in one line naming the missing kit folder and the PDK_ROOT/PDK values,
    exits 2, prints no traceback, and leaves every built file as it was."""
    env, line = _kit_cases(tmp_path)[case]
    build = _scratch_build(tmp_path)
    before = _built(build)
    for stage in KIT_STAGES:
        r = ovgate(*stage, env=env | {"OVGATE_BUILD": str(build)})
        assert (r.returncode, r.stderr) == (2, f"ovgate {stage[0]}: error: {line}\n"), stage
    assert _built(build) == before


def test_kit_under_another_name_is_refused(tmp_path):
    """The rule table is sky130A's: the kit's very files under another name are refused too."""
    root = tmp_path / "pdk"
    root.mkdir()
    (root / "nokit").symlink_to(paths.PDK_ROOT / paths.KIT)
    r = ovgate("draw", "ovgate__inv_2", env={"PDK_ROOT": str(root), "PDK": "nokit", "OVGATE_BUILD": str(tmp_path)})
    assert r.returncode == 2
    assert r.stderr == (f"ovgate draw: error: kit 'nokit' is not sky130A, the kit the rule table is for "
                        f"(PDK_ROOT={root}, PDK=nokit)\n")


def test_kit_without_a_stage_file_is_refused(tmp_path):
    """A kit folder that lacks the file a stage reads (here the netgen setup of lvs) is named."""
    kit = tmp_path / "pdk" / "sky130A"
    kit.mkdir(parents=True)
    r = ovgate("lvs", "ovgate__inv_2", env={"PDK_ROOT": str(tmp_path / "pdk"), "PDK": "sky130A",
                                            "OVGATE_BUILD": str(tmp_path)})
    assert r.returncode == 2
    assert f"kit 'sky130A' incomplete: {kit}/libs.tech/netgen/sky130A_setup.tcl missing" in r.stderr


@pytest.mark.parametrize("case", ["PDK=nokit", "empty PDK_ROOT"])
def test_setup_refuses_missing_kit(tmp_path, case):
    """scripts/setup.sh says it in the stages' words, before it installs anything."""
    env, line = _kit_cases(tmp_path)[case]
    r = subprocess.run(["bash", "scripts/setup.sh", sys.executable, str(tmp_path / "venv")], cwd=paths.ROOT,
                       env=dict(os.environ, **env), capture_output=True, text=True, timeout=60)
    assert (r.returncode, r.stderr) == (1, f"[setup] error: {line}\n")
    assert not (tmp_path / "venv").exists()
