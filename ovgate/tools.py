"""Running the kit's tools: one place that finds them and turns failures into clear errors."""
import shutil
import subprocess
import sys

from . import paths


class FlowError(RuntimeError):
    """A stage failed; the message names the cell, the check and where."""


def need(tool):
    path = shutil.which(tool)
    if not path:
        raise FlowError(f"required tool '{tool}' not found on PATH (see README: Requirements)")
    return path


def need_kit(*files):
    """Refuse a kit that is missing, lacks a file the stage reads, or is not the one the rule table
    is for (paths.KIT), before the stage writes anything: one line naming what is wrong."""
    where = f"(PDK_ROOT={paths.PDK_ROOT}, PDK={paths.PDK_NAME})"
    for f in (paths.PDK, *files):
        if not f.exists():
            state = "not found" if f == paths.PDK else "incomplete"
            raise FlowError(f"kit '{paths.PDK_NAME}' {state}: {f} missing {where}")
    if paths.PDK_NAME != paths.KIT:
        raise FlowError(f"kit '{paths.PDK_NAME}' is not {paths.KIT}, the kit the rule table is for {where}")


def run(cmd, cwd=None, env=None, log=None, timeout=1800):
    """Run a tool; return its combined output. Raises FlowError if it cannot start or fails."""
    need(cmd[0])
    try:
        p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise FlowError(f"{cmd[0]} timed out after {timeout} s: {' '.join(map(str, cmd))}") from e
    out = p.stdout + p.stderr
    if log:
        with open(log, "w") as f:
            f.write(out)
    if p.returncode != 0:
        tail = "\n".join(out.splitlines()[-15:])
        raise FlowError(f"{cmd[0]} exited {p.returncode}: {' '.join(map(str, cmd))}\n{tail}")
    return out


def progress(msg):
    print(f"[ovgate] {msg}", file=sys.stderr, flush=True)
