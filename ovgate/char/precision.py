"""The precision of the figures read from a leakage `.op`, and the committed reports that print them
(issue 20).

A leakage `.op` stops once its Newton steps fall within its tolerance (LEAK_OPTIONS: reltol 1e-4),
at a point that depends on where it started (the node voltages a seeding transient left) and on
the last bits of every device evaluation. Measured (README, Corners and figures): one state's
current moved by up to 1.2e-4, the figures printed from them by up to 6.5e-5, under a perturbed
seeding transient, another vntol or reltol, or libm without FMA; a tighter tolerance does not
converge (reltol 1e-5 left a held state, 1e-6 fell through every stepping method). A figure within
that much of a rounding boundary therefore prints either way from host to host: dlclkp_1's
leakage in reports/icg_compare.md, 0.0183050 pW, read 0.01831 on one machine, 0.0183 on another.

So the reports mark those figures (`op`), and a report is rendered three times: as printed, with
each op figure in full (`exact`) and as the unit of its last printed digit (`unit`). A committed
report agrees with a regenerated one when their text is identical except at op figures, where the
committed number must be the rounding of a value within OP_PRECISION of the regenerated figure.
`write` leaves a committed report that agrees as it is, so `make` leaves git status clean on any
host; everything else in it, and every other committed file, is compared byte for byte.
"""
import re
from decimal import Decimal

from .. import paths
from .liberty import num

OP_PRECISION = 2.5e-4    # relative: twice the largest spread measured in one state's current (1.2e-4)

_mode = None             # None: as printed; "exact": op figures in full; "unit": their last digit's unit


def op(x, spec=None):
    """A figure computed from `.op` currents, as num() (or format(x, spec)) prints it."""
    scale = 100 if spec and spec.endswith("%") else 1
    if _mode == "exact":
        return repr(float(x) * scale)
    text = num(x) if spec is None else format(x, spec)
    return repr(unit(text, spec)) if _mode == "unit" else text


def figure(x, spec=None, from_op=False):
    """x as num() (or format(x, spec)) prints it; a figure computed from `.op` currents by `op`."""
    return op(x, spec) if from_op else num(x) if spec is None else format(x, spec)


def unit(text, spec=None):
    """The unit of the last digit of `text`, a number as num() (spec None), format(x, '.Ng'),
    '.Nf' or '.N%' prints it (a percentage in percent)."""
    if spec and spec[-1] in "f%":
        return 10.0 ** -int(spec[1:-1])
    digits = 4 if spec is None else int(spec[1:-1])
    return 10.0 ** (Decimal(text).adjusted() - digits + 1) if float(text) else 0.0


def renders(render):
    """(as printed, op figures in full, op figures as units) of the text `render()` returns."""
    global _mode
    out = []
    for mode in (None, "exact", "unit"):
        _mode = mode
        try:
            out.append(render())
        finally:
            _mode = None
    return tuple(out)


# a number standing on its own: not part of a name (tt_025C_0v50, dlclkp_1, um2), a unit may follow
NUMBER = re.compile(r"((?<![\w.])-?\d+(?:\.\d+)?(?:e[-+]?\d+)?(?![\w.]*\d))")


def tolerance(committed, printed, exact, unit_text, precision=OP_PRECISION):
    """How far the committed number of an op figure may lie from the regenerated figure `exact`:
    half its last digit's unit (scaled to its own exponent where the rounding crossed one) and
    `precision` of the figure."""
    u = float(unit_text)
    if u and float(committed) and float(printed):
        u = min(u, u * 10.0 ** (Decimal(committed).adjusted() - Decimal(printed).adjusted()))
    return u / 2 + precision * abs(float(exact))


def differences(committed, printed, exact, unit_text, precision=OP_PRECISION):
    """Where the committed text departs from the regenerated one (its three renders) beyond the
    precision, one line each; [] when it agrees."""
    c, p, x, u = (NUMBER.split(t) for t in (committed, printed, exact, unit_text))
    if not (len(p) == len(x) == len(u) and p[0::2] == x[0::2] == u[0::2]):
        raise ValueError("the renders of a report differ outside its op figures")
    if len(c) != len(p) or c[0::2] != p[0::2]:
        at = next(i for i, (a, b) in enumerate(zip(committed.splitlines() + [""], printed.splitlines() + [""]))
                  if a != b)
        return [f"line {at + 1}: the text differs ({committed.splitlines()[at:at + 1]} against "
                f"{printed.splitlines()[at:at + 1]})"]
    out = []

    def line(i):
        return "".join(c[:i]).count("\n") + 1
    for i in range(1, len(p), 2):
        if x[i] == p[i] and u[i] == p[i]:
            if c[i] != p[i]:
                out.append(f"line {line(i)}: {c[i]} against {p[i]} (not an op figure: must be identical)")
        elif abs(float(c[i]) - float(x[i])) > tolerance(c[i], p[i], x[i], u[i], precision):
            out.append(f"line {line(i)}: {c[i]} against {float(x[i]):.7g} ({p[i]}), beyond "
                       f"{tolerance(c[i], p[i], x[i], u[i], precision):.3g}: half its last digit and "
                       f"{precision:g} of the figure")
    return out


def rendered(path):
    """The three renders of the report `path` that its stage last wrote into build/reports/."""
    d = paths.BUILD / "reports"
    return tuple((d / f"{path.stem}{tag}{path.suffix}").read_text() for tag in ("", ".exact", ".unit"))


def write(path, render):
    """Write the report `render()` gives to `path`, unless the file there agrees with it within
    the precision (then it is left as it is); its three renders go to build/reports/."""
    texts = renders(render)
    d = paths.stage_dir("reports")
    for tag, text in zip(("", ".exact", ".unit"), texts):
        (d / f"{path.stem}{tag}{path.suffix}").write_text(text)
    if not path.exists() or differences(path.read_text(), *texts):
        path.write_text(texts[0])
    return path
