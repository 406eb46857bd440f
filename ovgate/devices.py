"""Shared device structures: finger strips, gate poly, poly contacts, and the inverter stage.

Contact columns sit on site centres (x = 0.23 + 0.46k), gates between them on site edges,
so every drain and every poly-contact pad lands on a routing track. The gap between the
nfet and pfet strips holds, bottom to top: the poly bar with the input contact, and the
li1 bar that joins the drains of a multi-finger stage.
"""
import math
from dataclasses import dataclass

from .rules import RULES as R, TEMPLATE as T
from .template import H, SITE, site_x

LIC = R["licon.size"]
HALF = LIC / 2
L = R["gate.length"]
LI_END = R["li.enc.licon.1dir"] - R["diff.enc.licon.1dir"]   # li1 beyond a diffusion end

# vertical plan of the gap, derived from the tallest fingers the template allows
N_Y0 = T["ndiff.y0"]
P_Y1 = T["pdiff.y1"]
N_LI_TOP = N_Y0 + T["nfet.wmax"] + LI_END
P_LI_BOT = P_Y1 - T["pfet.wmax"] - LI_END
PCON_Y0 = max(N_LI_TOP + R["li.space"] + R["li.enc.licon.1dir"],
              N_Y0 + T["nfet.wmax"] + R["pcon.diff.space"])
PAD_Y0 = PCON_Y0 - R["li.enc.licon.1dir"]
BAR_Y1 = P_LI_BOT - R["li.space"]
BAR_Y0 = BAR_Y1 - R["li.width"]
PAD_Y1 = BAR_Y0 - R["li.space"]
PCON_Y1P = P_LI_BOT - R["li.space"] - R["li.enc.licon.1dir"]   # top of an upper pcon


def gate_x(col):
    """x centre of the gate to the right of contact column `col`."""
    return site_x(col) + SITE / 2


def diff_strip(c, kind, col0, col1, w, contacts=None):
    """Diffusion from column col0 to col1 with a contact column at each of `contacts`
    (default: every column); returns (y0, y1, [cut spans in the order of contacts])."""
    y0, y1 = (N_Y0, N_Y0 + w) if kind == "n" else (P_Y1 - w, P_Y1)
    e = R["diff.enc.licon"]
    c.box("diff", site_x(col0) - HALF - e, y0, site_x(col1) + HALF + e, y1)
    cols = range(col0, col1 + 1) if contacts is None else contacts
    cuts = [c.contact_column("licon1", site_x(k), y0, y1, R["diff.enc.licon.1dir"]) for k in cols]
    return y0, y1, cuts


def li_column(c, col, y0, y1):
    c.box("li1", site_x(col) - HALF, y0, site_x(col) + HALF, y1)


def source_to_rail(c, kind, col, cut):
    """li1 from a source contact column to its rail."""
    lo, hi = cut
    if kind == "n":
        li_column(c, col, 0, hi + R["li.enc.licon.1dir"])
    else:
        li_column(c, col, lo - R["li.enc.licon.1dir"], H)


def pcon(c, x, y0):
    """Poly contact with its npc and poly landing, cut bottom at y0; returns the li1 pad box."""
    e, e1 = R["poly.enc.licon"], R["poly.enc.licon.1dir"]
    c.box("licon1", x - HALF, y0, x + HALF, y0 + LIC)
    c.box("poly", x - HALF - e, y0 - e1, x + HALF + e, y0 + LIC + e1)
    n = R["npc.enc.pcon"]
    c.box("npc", x - HALF - n, y0 - n, x + HALF + n, y0 + LIC + n)
    return (x - HALF, y0 - R["li.enc.licon.1dir"], x + HALF, y0 + LIC + R["li.enc.licon.1dir"])


def gate(c, x, y0, y1):
    c.box("poly", x - L / 2, y0, x + L / 2, y1)


def gate_to_pad(c, kind, gx0, gx1, dy0, dy1, pad_col, cut_y0):
    """A gate of its own over diffusion dy0..dy1, contacted in the gap at site `pad_col`.

    The gate spans gx0..gx1; its end nearest the pad rises (nfet) or drops (pfet) at
    minimum length to a poly contact with cut bottom at cut_y0, so an nfet gate and a
    pfet gate on the same line stay separate polys. Returns the li1 pad box.
    """
    e1, end = R["poly.enc.licon.1dir"], R["poly.endcap"]
    c.box("poly", gx0, dy0 - end, gx1, dy1 + end)
    pad = pcon(c, site_x(pad_col), cut_y0)
    bar_y0, bar_y1 = cut_y0 - e1, cut_y0 + LIC + e1
    rx0 = gx0 if site_x(pad_col) < gx0 else gx1 - L
    if kind == "n":
        c.box("poly", rx0, dy1, rx0 + L, bar_y1)
    else:
        c.box("poly", rx0, bar_y0, rx0 + L, dy0)
    c.box("poly", site_x(pad_col), bar_y0, rx0 + L / 2, bar_y1)
    return pad


@dataclass
class Stage:
    col0: int
    nf: int
    pad: tuple          # li1 box of the input pad (at col0, in the gap)
    drains: list        # drain columns

    @property
    def out_col(self):
        return self.drains[len(self.drains) // 2]


def inverter_stage(c, col0, nf, wn, wp):
    """An nf-finger inverter: strips from col0 to col0+nf, sources at even offsets.

    The input pad sits on the source column col0 (no li1 crosses the gap there); the
    drains rise through the gap and, for several fingers, meet on the li1 bar.
    """
    col1 = col0 + nf
    ny0, ny1, ncuts = diff_strip(c, "n", col0, col1, wn)
    py0, py1, pcuts = diff_strip(c, "p", col0, col1, wp)
    drains = []
    for i, k in enumerate(range(col0, col1 + 1)):
        if i % 2 == 0:
            source_to_rail(c, "n", k, ncuts[i])
            source_to_rail(c, "p", k, pcuts[i])
        else:
            drains.append(k)
            li_column(c, k, ncuts[i][0] - R["li.enc.licon.1dir"], pcuts[i][1] + R["li.enc.licon.1dir"])
    for k in range(col0, col1):
        gate(c, gate_x(k), ny0 - R["poly.endcap"], py1 + R["poly.endcap"])
    pad = pcon(c, site_x(col0), PCON_Y0)
    c.box("poly", site_x(col0), pad[1] + R["li.enc.licon.1dir"] - R["poly.enc.licon.1dir"],
          gate_x(col1 - 1), pad[3] - R["li.enc.licon.1dir"] + R["poly.enc.licon.1dir"])
    pad = (pad[0], PAD_Y0, pad[2], PAD_Y1)
    c.box("li1", *pad)
    if len(drains) > 1:
        c.box("li1", site_x(drains[0]) - HALF, BAR_Y0, site_x(drains[-1]) + HALF, BAR_Y1)
    return Stage(col0, nf, pad, drains)


def chain(c, stages, col0=1):
    """Inverter stages left to right, one empty column apart, each driving the next."""
    out, col = [], col0
    for nf, wn, wp in stages:
        s = inverter_stage(c, col, nf, wn, wp)
        if out:
            prev = out[-1]
            c.box("li1", site_x(prev.drains[-1]) - HALF, s.pad[1], site_x(col) + HALF,
                  s.pad[1] + 2 * R["li.enc.licon.1dir"] + LIC)
        out.append(s)
        col += nf + 2
    return out


def chain_sites(stages, col0=1):
    """Sites a chain of (nf, wn, wp) stages needs, diffusion kept clear of the right edge."""
    last = col0 + sum(nf + 2 for nf, _, _ in stages) - 2
    right = site_x(last) + HALF + R["diff.enc.licon"] + R["diff.cell.margin"]
    return math.ceil(right / SITE - 1e-9)


def output_pin(c, name, stage):
    """The output pin: the drain column of `stage` across the gap."""
    x = site_x(stage.out_col)
    c.pin("li1", name, x - HALF, N_LI_TOP, x + HALF, P_LI_BOT)


def input_pin(c, name, stage):
    c.pin("li1", name, *stage.pad)
