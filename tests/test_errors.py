"""Bad input gets a clear error, a non-zero exit, and loses nothing already built."""
import hashlib
import os
import shutil

import pytest

from ovgate import paths

from conftest import ovgate


def _digest(d):
    return {p.name: hashlib.sha1(p.read_bytes()).hexdigest() for p in sorted(d.glob("*.gds"))}


def test_unknown_cell():
    r = ovgate("draw", "ovgate__nosuch_1")
    assert r.returncode == 2
    assert "unknown cell 'ovgate__nosuch_1'" in r.stderr and "ovgate__inv_2" in r.stderr


def test_missing_tool_keeps_build(tmp_path):
    """magic absent from PATH: the DRC stage says so, exits non-zero, GDS untouched."""
    before = _digest(paths.BUILD / "gds")
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("klayout", "netgen"):
        os.symlink(shutil.which(tool), bindir / tool)
    r = ovgate("drc", "ovgate__inv_2", "--deck", "magic", env={"PATH": str(bindir)})
    assert r.returncode != 0
    assert "required tool 'magic' not found on PATH" in r.stderr
    assert _digest(paths.BUILD / "gds") == before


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
