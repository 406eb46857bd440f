"""Tap cell: ties the nwell (VPB) to VPWR and the substrate (VNB) to VGND."""
from ..rules import RULES as R, TEMPLATE as T
from ..template import H, frame

SITES = 2   # 0.92 um: the tap keeps difftap.3 to any neighbour's diffusion


def draw(name="ovgate__tap_1"):
    c = frame(name, SITES, logic=False)
    x = c.width / 2
    hw = T["tap.width"] / 2
    lic, e = R["licon.size"], R["tap.enc.licon.1dir"]
    enc = R["implant.enc.diff"]
    # the taps keep an implant width of rail strip (below) between them and the rails
    ntap_y1 = min(H - R["nwell.enc.ntap"] - R["diff.cell.margin"], H - R["implant.width"] - enc)
    ptap_y0 = max(T["ndiff.y0"], R["implant.width"] + enc)
    # implants only around the taps: full-height bands would meet the logic cells'
    # opposite implants corner to corner at the nwell edge (nsdm.1/psdm.1)
    for y0, y1, imp in ((ptap_y0, ptap_y0 + lic + 2 * e, "psdm"),
                        (ntap_y1 - lic - 2 * e, ntap_y1, "nsdm")):
        c.box("tap", x - hw, y0, x + hw, y1)
        c.box(imp, 0, y0 - enc, c.width, y1 + enc)
        c.box("licon1", x - lic / 2, y0 + e, x + lic / 2, y1 - e)
        # li1 from the contact to the rail it ties to
        rail = 0 if imp == "psdm" else H
        c.box("li1", x - lic / 2, min(rail, y0 + e - R["li.enc.licon.1dir"]),
              x + lic / 2, max(rail, y1 - e + R["li.enc.licon.1dir"]))
    # the strips: along the rails the neighbours' bands (nsdm+lvtn at VGND, psdm at VPWR) run through
    # the tap, so a tap never leaves a notch in a band that the flipped row beside it meets
    # corner to corner across the shared rail (psdm.1/psdm.2, nsdm.1/nsdm.2, lvtn.1a/lvtn.2)
    for imp in ("nsdm", "lvtn"):
        c.box(imp, 0, 0, c.width, ptap_y0 - enc)
    c.box("psdm", 0, ntap_y1 + enc, c.width, H)
    return c


CELLS = {"ovgate__tap_1": dict(draw=draw, kind="tap", inputs=[], outputs=[])}
