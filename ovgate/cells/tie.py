"""Tie cell: HI and LO for inputs held constant, with no gate tied to a rail directly.

The classic cross-coupled pair: the pfet (gate LO, source VPWR) drives HI and the nfet
(gate HI, source VGND) drives LO, so each output reaches its rail through a channel and
an ESD event on a rail never lands on a gate oxide. The nfet and pfet share a gate line
but have separate polys: the nfet gate is contacted low in the gap under HI's column,
the pfet gate high in the gap under LO's column. Unit devices: the outputs only hold gates.
"""
from ..devices import (HALF, L, LI_END, PCON_Y0, PCON_Y1P, chain_sites, diff_strip, gate_to_pad,
                       gate_x, li_column, source_to_rail)
from ..rules import RULES as R
from ..template import frame, site_x

WN, WP = 0.42, 0.84
LO_COL, HI_COL = 1, 2       # nfet drain / pfet source share column 1, the other pair column 2


def draw(name="ovgate__tie_1"):
    c = frame(name, chain_sites([(1, WN, WP)]))   # the footprint of a one-finger strip
    ny0, ny1, (n_lo, n_src) = diff_strip(c, "n", LO_COL, HI_COL, WN)
    py0, py1, (p_src, p_hi) = diff_strip(c, "p", LO_COL, HI_COL, WP)
    source_to_rail(c, "n", HI_COL, n_src)
    source_to_rail(c, "p", LO_COL, p_src)
    gx = gate_x(LO_COL)
    n_pad = gate_to_pad(c, "n", gx - L / 2, gx + L / 2, ny0, ny1, HI_COL, PCON_Y0)
    p_pad = gate_to_pad(c, "p", gx - L / 2, gx + L / 2, py0, py1, LO_COL, PCON_Y1P - R["licon.size"])
    enc = R["li.enc.licon.1dir"]
    # LO: nfet drain up to the pfet gate; HI: pfet drain down to the nfet gate
    li_column(c, LO_COL, n_lo[0] - enc, p_pad[3])
    li_column(c, HI_COL, n_pad[1], p_hi[1] + enc)
    lo_x, hi_x = site_x(LO_COL), site_x(HI_COL)
    c.pin("li1", "LO", lo_x - HALF, ny1 + LI_END, lo_x + HALF, p_pad[3])
    c.pin("li1", "HI", hi_x - HALF, n_pad[1], hi_x + HALF, py0 - LI_END)
    return c


CELLS = {"ovgate__tie_1": dict(draw=draw, kind="tie", inputs=[], outputs=["HI", "LO"],
                               function={"HI": "1'b1", "LO": "1'b0"})}
