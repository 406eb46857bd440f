"""Decoupling capacitor: an nfet with its gate on VPWR and its source/drain on VGND, and a
pfet with its gate on VGND and its source/drain on VPWR (MOS capacitors between the rails).

Each device is one long gate between contact columns at the strip ends, the most gate area
the 8 sites hold. The strips grow towards the nwell edge as far as the rules allow: the
nfet stops nwell.space.ndiff below the nwell, the pfet lvtn.pfet.space above the lvtn band,
and between them sit the two poly contacts (nfet gate at the left end, pfet gate at the
right end), in different columns so that only the poly spacing between the gates binds.
"""
from ..devices import (HALF, LI_END, N_Y0, P_Y1, diff_strip, gate_to_pad, li_column,
                       source_to_rail)
from ..rules import RULES as R, TEMPLATE as T
from ..template import H, frame, site_x

SITES = 8
LEFT, RIGHT = 1, 6                  # contact columns: the outermost the cell margin allows

# a poly contact in the gap keeps licon.14 from the strip it faces and li.space from its li1
PAD_OFFSET = max(R["pcon.diff.space"], LI_END + R["li.space"] + R["li.enc.licon.1dir"])
# from a strip's edge to the far side of its contact's poly: the other gate's endcap must
# clear this by poly.space
PAD_REACH = PAD_OFFSET + R["licon.size"] + R["poly.enc.licon.1dir"]
GAP = PAD_REACH + R["poly.space"] + R["poly.endcap"]
N_Y1 = T["nwell.y"] - R["nwell.space.ndiff"]
P_Y0 = max(T["nwell.y"] + R["lvtn.pfet.space"], N_Y1 + GAP)


def draw(name="ovgate__decap_8"):
    c = frame(name, SITES)
    gx0 = site_x(LEFT) + HALF + R["licon.gate.space"]
    gx1 = site_x(RIGHT) - HALF - R["licon.gate.space"]
    ny0, ny1, (n_left, n_right) = diff_strip(c, "n", LEFT, RIGHT, N_Y1 - N_Y0, (LEFT, RIGHT))
    py0, py1, (p_left, p_right) = diff_strip(c, "p", LEFT, RIGHT, P_Y1 - P_Y0, (LEFT, RIGHT))
    n_pad = gate_to_pad(c, "n", gx0, gx1, ny0, ny1, LEFT, ny1 + PAD_OFFSET)
    p_pad = gate_to_pad(c, "p", gx0, gx1, py0, py1, RIGHT, py0 - PAD_OFFSET - R["licon.size"])
    source_to_rail(c, "n", LEFT, n_left)
    source_to_rail(c, "p", RIGHT, p_right)
    # nfet gate up the left column to VPWR, pfet gate down the right column to VGND
    li_column(c, LEFT, n_pad[1], H)
    li_column(c, RIGHT, 0, p_pad[3])
    return c


CELLS = {"ovgate__decap_8": dict(draw=draw, kind="decap", inputs=[], outputs=[])}
