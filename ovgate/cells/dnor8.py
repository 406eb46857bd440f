"""Footless 8-input domino NOR, the keeper study cells (issue 4).

Dynamic node D: precharge pfet on CLK, eight nfet_01v8_lvt pull-downs A0..A7, output
inverter D -> Y, and a pfet keeper driven by
  conv: an inverter of D (the conventional keeper);
  cf:   NAND2(D, CLK), the contention-free keeper of the CF-Domino paper. Its clock
        devices stay at minimum size (0.42 / 0.15) so the clock load barely grows.
Both drives use the same devices (0.42 / 0.15), so the two cells differ only in the keeper drive.

Plan, left to right: four pull-down pairs (source, gate, drain, gate, source) with the
precharge and keeper pfets above them, the keeper drive, the output inverter. D joins the
pull-down drains on the li1 bar; a second row of poly contacts just above the bar (the
"tier") takes the precharge and keeper gates, and the keeper drive's output reaches its
keeper on li1 along that tier. D to the keeper drive and output inverter, and (cf) CLK to
the NAND, run on met1 between the rails.

The keeper W/L are parameters, so the study builds weakened and mis-driven variants as
real layouts (`draw(..., drive=..., lk=...)`).
"""
import math
from functools import partial

from ..devices import (BAR_Y0, BAR_Y1, HALF, L, LIC, P_Y1, PAD_Y0, PAD_Y1, PCON_Y0, PCON_Y1P,
                       diff_strip, gate, gate_to_pad, gate_x, inverter_stage, li_column,
                       output_pin, pcon, source_to_rail)
from ..rules import RULES as R
from ..template import SITE, frame, site_x

W_PD = 0.84          # pull-down nfet_01v8_lvt, one per input
W_PRE = 0.84         # precharge pfet
W_DRV = 0.42         # keeper drive (inverter or NAND2) devices, minimum size
WN_OUT, WP_OUT = 0.42, 1.68   # output inverter, skewed for the rising output of evaluation
WK = 0.42            # keeper pfet width
# keeper length: the weakest keeper that holds 10 % VDD noise margin at the worst corner
# (ss_n40C_0v50, where the cold pfet_01v8 is weakest against the lvt leakage); see
# reports/keeper_study.md for the sweep and the extracted re-measurement
LK = 1.2

ENC = R["li.enc.licon.1dir"]
TIER_CUT = BAR_Y1 + R["li.space"] + ENC          # poly contacts just above the D bar
TIER = (TIER_CUT - ENC, TIER_CUT + LIC + ENC)    # their li1 pads
TIER_WMAX = P_Y1 - (TIER_CUT + LIC + R["pcon.diff.space"])   # widest pfet above the tier
MET1_W = R["mcon.size"] + 2 * R["met1.enc.mcon.1dir"]
PAIRS = 4
PD_COL = 1           # first pull-down column
PRE_COL = 1          # precharge source; its drain is the first pull-down drain column


def via(c, x, y):
    c.square("mcon", x, y, R["mcon.size"])


def met1_path(c, pts):
    """A met1 wire through points (um), wide enough to enclose an mcon at every corner."""
    h = MET1_W / 2
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        c.box("met1", min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def pulldown_pair(c, a):
    """Two pull-downs sharing drain column a+1; their inputs are pads at columns a and a+2."""
    ny0, ny1, cuts = diff_strip(c, "n", a, a + 2, W_PD)
    source_to_rail(c, "n", a, cuts[0])
    source_to_rail(c, "n", a + 2, cuts[2])
    li_column(c, a + 1, cuts[1][0] - ENC, BAR_Y1)
    pads = []
    for col, gx in ((a, gate_x(a)), (a + 2, gate_x(a + 1))):
        p = gate_to_pad(c, "n", gx - L / 2, gx + L / 2, ny0, ny1, col, PCON_Y0)
        pads.append((p[0], PAD_Y0, p[2], PAD_Y1))
        c.box("li1", *pads[-1])
    return pads


def pfet_to_d(c, d_col, s_col, w, gx0, gx1, pad_col):
    """A pfet from D (column d_col) to VPWR (s_col), gate gx0..gx1 contacted on the tier."""
    if w > TIER_WMAX + 1e-9:
        raise ValueError(f"pfet W {w} um leaves no room for its tier contact (max {TIER_WMAX:.2f})")
    lo, hi = sorted((d_col, s_col))
    py0, py1, cuts = diff_strip(c, "p", lo, hi, w, contacts=[d_col, s_col])
    li_column(c, d_col, BAR_Y0, cuts[0][1] + ENC)
    source_to_rail(c, "p", s_col, cuts[1])
    pad = gate_to_pad(c, "p", gx0, gx1, py0, py1, pad_col, TIER_CUT)
    c.box("li1", *pad)
    return pad


def keeper_columns(lk):
    """Columns the keeper's contacts span: its gate sits between them with licon.11 to both."""
    return max(1, math.ceil((lk + LIC + 2 * R["licon.gate.space"]) / SITE - 1e-9))


def shared_gate(c, gx, ny0, py1, pad_col, cut_y0):
    """A gate over both strips, contacted at pad_col with cut bottom cut_y0; returns its pad."""
    gate(c, gx, ny0 - R["poly.endcap"], py1 + R["poly.endcap"])
    pad = pcon(c, site_x(pad_col), cut_y0)
    e1 = R["poly.enc.licon.1dir"]
    c.box("poly", site_x(pad_col), cut_y0 - e1, gx, cut_y0 + LIC + e1)
    c.box("li1", *pad)
    return pad


def nand2(c, col):
    """NAND2 of CLK (gate col|col+1, pad at col) and D (gate col+1|col+2, upper pad at col+2).

    Series nfets VGND-CLK-D-K (no contact between them), parallel pfets VPWR-K-VPWR.
    Returns (CLK pad, D pad); K is the li1 column at col+1.
    """
    ny0, ny1, ncuts = diff_strip(c, "n", col, col + 2, W_DRV, contacts=[col, col + 2])
    py0, py1, pcuts = diff_strip(c, "p", col, col + 2, W_DRV)
    source_to_rail(c, "n", col, ncuts[0])
    source_to_rail(c, "p", col, pcuts[0])
    source_to_rail(c, "p", col + 2, pcuts[2])
    jog = (PAD_Y0, PAD_Y0 + R["li.width"])
    li_column(c, col + 2, ncuts[1][0] - ENC, jog[1])
    c.box("li1", site_x(col + 1) - HALF, jog[0], site_x(col + 2) + HALF, jog[1])
    li_column(c, col + 1, jog[0], pcuts[1][1] + ENC)
    clk = shared_gate(c, gate_x(col), ny0, py1, col, PCON_Y0)
    d = shared_gate(c, gate_x(col + 1), ny0, py1, col + 2, PCON_Y1P - LIC)
    clk = (clk[0], PAD_Y0, clk[2], PAD_Y1)
    c.box("li1", *clk)
    return clk, d


def draw(name, drive, wk=WK, lk=LK):
    """drive: "inv" (conventional keeper) or "nand" (contention-free keeper)."""
    m = keeper_columns(lk)
    k_d = PD_COL + 3                           # keeper drain: the column between pairs 1 and 2
    k_s = k_d + m
    d0 = max(PD_COL + 4 * PAIRS, k_s + 2)      # keeper drive, clear of pull-downs and keeper
    o0 = d0 + 4                                # output inverter
    right = site_x(o0 + 1) + HALF + R["diff.enc.licon"] + R["diff.cell.margin"]
    c = frame(name, math.ceil(right / SITE - 1e-9))

    pads = []
    for p in range(PAIRS):
        pads += pulldown_pair(c, PD_COL + 4 * p)
    for i, pad in enumerate(pads):
        c.pin("li1", f"A{i}", *pad)

    # precharge: source PRE_COL, drain = first pull-down drain column
    gx = gate_x(PRE_COL)
    clk = pfet_to_d(c, PRE_COL + 1, PRE_COL, W_PRE, gx - L / 2, gx + L / 2, PRE_COL)
    c.pin("li1", "CLK", *clk)
    # keeper: drain k_d, source k_s, gate centred between them, contacted at k_d + 1
    gx0 = (site_x(k_d) + site_x(k_s)) / 2 - lk / 2
    pfet_to_d(c, k_d, k_s, wk, gx0, gx0 + lk, k_d + 1)

    # D bar over all pull-down drains, on to the keeper drive's first column
    c.box("li1", site_x(PD_COL + 1) - HALF, BAR_Y0, site_x(d0) + HALF, BAR_Y1)
    yd = (BAR_Y0 + BAR_Y1) / 2
    via(c, site_x(d0), yd)
    if drive == "inv":
        s = inverter_stage(c, d0, 1, W_DRV, W_DRV)
        li_column(c, d0, PAD_Y1, BAR_Y0)             # its input pad up to the D bar
        k_col = s.drains[0]
    elif drive == "nand":
        clk2, dpad = nand2(c, d0)
        k_col = d0 + 1
        via(c, site_x(d0 + 2), yd)
        # CLK from its pin over the tier, down the free column d0-1, into the NAND pad
        yc = (PAD_Y0 + PAD_Y1) / 2
        via(c, site_x(PRE_COL), (TIER[0] + TIER[1]) / 2)
        via(c, site_x(d0), yc)
        met1_path(c, [(site_x(PRE_COL), (TIER[0] + TIER[1]) / 2),
                      (site_x(d0 - 1), (TIER[0] + TIER[1]) / 2),
                      (site_x(d0 - 1), yc), (site_x(d0), yc)])
    else:
        raise ValueError(f"{name}: keeper drive must be 'inv' or 'nand', not {drive!r}")
    # K: keeper drive output along the tier to the keeper's gate pad
    c.box("li1", site_x(k_d + 1) - HALF, TIER[0], site_x(k_col) + HALF, TIER[1])

    out = inverter_stage(c, o0, 1, WN_OUT, WP_OUT)
    yo = PAD_Y1 - LIC / 2
    via(c, site_x(o0), yo)
    met1_path(c, [(site_x(d0), yd), (site_x(o0), yd), (site_x(o0), yo)])
    output_pin(c, "Y", out)
    return c


INPUTS = ["CLK"] + [f"A{i}" for i in range(8)]
FUNCTION = {"Y": "CLK & (" + "|".join(f"A{i}" for i in range(8)) + ")"}
CELLS = {f"ovgate__dnor8_{v}": dict(draw=partial(draw, f"ovgate__dnor8_{v}", drive), kind="study",
                                    inputs=INPUTS, outputs=["Y"], function=FUNCTION)
         for v, drive in (("conv", "inv"), ("cf", "nand"))}
