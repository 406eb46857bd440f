"""Magic in batch mode: one place for the script preamble and for judging the run.

A Tcl error silently ends a Magic batch script with exit code 0, so every command goes
through `run`, which prints TCL_ERROR, and a script must reach its DONE marker.

Magic's RC extraction depends on where its data lands in memory: with address-space
randomisation the same GDS gave RC netlists whose elements came in another order and whose
values moved in the 6th digit (5 of 24 extractions of one cell), enough to move a near-cliff
noise margin of the keeper study by 0.7 mV between two makes. So Magic runs with randomisation
off (`setarch -R`) and a fixed environment (the caller's, e.g. make's jobserver settings, had
changed the output again), and `isolated` runs it in a fresh directory whose path always has
the same length (a deeper working directory changed the netlist too; the same length under
another name did not), so a clone anywhere extracts the same netlists.
"""
import os
import platform
import re
import shutil
import tempfile
from pathlib import Path

from . import paths
from .tools import FlowError, need, run

PREAMBLE = r"""proc run {args} { if {[catch {uplevel 1 $args} e]} { puts "TCL_ERROR in '$args': $e" } }
puts "MAGIC_TECH [tech name]"
gds readonly true
"""


ENV = ("PATH", "HOME", "PDK_ROOT", "PDK", "MAGTYPE")


def load(gds, top):
    """Tcl that reads a GDS and makes `top` the current, selected cell."""
    return f"run gds read {{{gds}}}\nrun load {top}\nselect top cell\n"


def batch(body, cwd, name, what):
    """Run PREAMBLE + body in Magic with the kit's magicrc; returns the output."""
    need("magic")
    tcl = cwd / f"{name}.tcl"
    tcl.write_text(PREAMBLE + body + "\nputs MAGIC_DONE\nquit -noprompt\n")
    log = cwd / f"{name}.log"
    # Magic reads the kit named by paths (PDK_ROOT has a default there, the magicrc has another)
    env = {k: os.environ[k] for k in ENV if k in os.environ} | dict(PDK_ROOT=str(paths.PDK_ROOT), PDK=paths.PDK_NAME)
    out = run(["setarch", platform.machine(), "-R", "magic", "-dnull", "-noconsole", "-rcfile",
               str(paths.MAGICRC), tcl.name], cwd=cwd, log=log, env=env)
    # without its tech (no magicrc, or a kit folder the magicrc cannot find) Magic reads no GDS
    # and knows no DRC style, yet ends the script as if all went well
    tech = re.search(r"^MAGIC_TECH (.*)$", out, re.M)
    if not tech or tech.group(1) != paths.KIT:
        seen = f"it has tech '{tech.group(1)}'" if tech else "it quit before the script"
        raise FlowError(f"{what} failed: Magic did not load the {paths.KIT} tech ({seen}) from {paths.MAGICRC} "
                        f"with PDK_ROOT={env['PDK_ROOT']} (log {log})")
    if "MAGIC_DONE" not in out or "TCL_ERROR" in out:
        err = [l for l in out.splitlines() if "TCL_ERROR" in l][:3]
        raise FlowError(f"{what} failed: {err or 'script did not complete'} (log {log})")
    return out


def isolated(gds, top, body, cwd, name, what):
    """batch() on a copy of `gds` in a fresh /tmp directory of fixed path length; everything
    Magic writes there (paths in `body` relative to it) is then moved into `cwd`."""
    work = Path(tempfile.mkdtemp(prefix="ovgate-magic-", dir="/tmp"))
    try:
        shutil.copy(gds, work / "layout.gds")
        return batch(load("layout.gds", top) + body, work, name, what)
    except FlowError as e:
        raise FlowError(str(e).replace(str(work), str(cwd))) from None
    finally:
        (work / "layout.gds").unlink()
        shutil.copytree(work, cwd, dirs_exist_ok=True)
        shutil.rmtree(work)
