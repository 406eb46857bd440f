"""Issue 9.4: `make` on a clean clone leaves git status clean. `make test` builds everything
`make` builds first, so the reports below were rewritten by this build: each must equal the
committed one (no run times, no unstable figures).

Issue 20: the figures read from a leakage `.op` (icg-compare, kit-compare, the keeper study) are reproducible only
to OP_PRECISION (ovgate.char.precision); their reports keep the committed text where a regenerated
figure agrees with it within that, so the check above stays byte for byte, and the tests below hold
the committed op figures to it."""
import subprocess

import pytest

from ovgate import paths
from ovgate.char import precision

# the stages that write into reports/ directly, by their make stamp
STAMPS = ("block", "latcharray", "latcharray-spice", "study", "sim", "kit-compare", "datasheets", "margins")
TRACKED = ("reports", "lib", "datasheets", "UNMET.md")
# the reports that print op figures (precision.write)
SETTLED = ("icg_compare.md", "kit_compare.md", "keeper_study.md")


def test_make_leaves_committed_files_unchanged():
    missing = [s for s in STAMPS if not (paths.BUILD / "stamp" / s).exists()]
    if missing:
        pytest.fail(f"stages {missing} have not run: run `make` (or `make test`, which runs it) first")
    p = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *TRACKED],
                       cwd=paths.ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert p.stdout == "", f"make changed committed files (commit the regenerated ones, or fix what varies):\n{p.stdout}"


def renders(name):
    """(committed text, the three renders its stage wrote last) of a report."""
    path = paths.REPORTS / name
    if not (paths.BUILD / "reports" / f"{path.stem}.exact{path.suffix}").exists():
        pytest.fail(f"{name}: its stage has not written build/reports/: run `make` first")
    return (path.read_text(),) + precision.rendered(path)


def op_figures(printed, exact, unit):
    """Positions (in NUMBER.split) of the nonzero op figures of a report."""
    p, x, u = (precision.NUMBER.split(t) for t in (printed, exact, unit))
    return [i for i in range(1, len(p), 2) if (x[i], u[i]) != (p[i], p[i]) and float(x[i])]


@pytest.mark.parametrize("name", SETTLED)
def test_committed_op_figures_agree_within_precision(name):
    """Identical text to what its stage rendered last, except the op figures, each the rounding of
    a value within OP_PRECISION of the regenerated one."""
    committed, *texts = renders(name)
    assert op_figures(*texts), f"{name}: no op figure found: the reports no longer mark them"
    diffs = precision.differences(committed, *texts)
    assert diffs == [], f"{name}:\n" + "\n".join(diffs)


@pytest.mark.damage("an op figure of a committed report 1.1x its tolerance from the regenerated one "
                    "(0.9x passes), every such figure in turn", "ovgate.char.precision.differences")
@pytest.mark.parametrize("name", SETTLED)
def test_op_figure_past_its_precision_is_caught(name):
    committed, printed, exact, unit = renders(name)
    c, x = precision.NUMBER.split(committed), precision.NUMBER.split(exact)
    u, p = precision.NUMBER.split(unit), precision.NUMBER.split(printed)
    for i in op_figures(printed, exact, unit):
        t = precision.tolerance(c[i], p[i], x[i], u[i])
        away = 1 if float(x[i]) >= float(c[i]) else -1
        for factor, caught in ((1.1, True), (0.9, False)):
            moved = "".join(x[:i] + [repr(float(c[i]) + away * factor * t)] + x[i + 1:])
            diffs = precision.differences(committed, printed, moved, unit)
            assert bool(diffs) == caught, f"{name}: {c[i]} at {factor}x its tolerance {t:.3g}: {diffs}"


@pytest.mark.damage("a figure not from an .op one unit off in its last digit, and a word changed, in a "
                    "committed report", "ovgate.char.precision.differences (byte for byte beside the op figures)")
@pytest.mark.parametrize("name", SETTLED)
def test_other_change_is_caught(name):
    committed, printed, exact, unit = renders(name)
    c = precision.NUMBER.split(committed)
    ops = set(op_figures(printed, exact, unit))
    i = next(i for i in range(1, len(c), 2) if i not in ops and c[i][-1] in "12345678")
    damaged = "".join(c[:i] + [c[i][:-1] + str(int(c[i][-1]) + 1)] + c[i + 1:])
    assert any("not an op figure" in d for d in precision.differences(damaged, printed, exact, unit))
    assert precision.differences(committed.replace(" the ", " thy ", 1), printed, exact, unit)


def test_the_reported_flip_agrees():
    """The issue's case: dlclkp_1's leakage, committed 0.01831 pW, printed 0.0183 where the `.op`
    read 0.0183048810 (here with vntol 1e-9, as on the machine that reported it): the same figure
    within the precision; 0.01832, the next printed value, is not."""
    printed, exact, unit = "| dlclkp_1 | 0.0183 |", "| dlclkp_1 | 0.018304881 |", "| dlclkp_1 | 1e-05 |"
    assert precision.differences("| dlclkp_1 | 0.01831 |", printed, exact, unit) == []
    assert precision.differences("| dlclkp_1 | 0.01832 |", printed, exact, unit)
