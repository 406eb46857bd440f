"""The row template: 16 tracks of 0.34 um, 0.46 um sites, met1 rails, nwell at 2.72 um.

Every cell gets prBoundary, areaid.standardc, rails (met1 over li1, joined by mcons),
the nwell over the upper half, and the VPB/VNB well labels. Implants and lvtn span the
full cell width so that abutted cells merge them into one continuous shape.
"""
from .geometry import Canvas
from .rules import RULES, TEMPLATE

T = TEMPLATE
H = T["row.height"]
SITE = T["site.width"]


def site_x(k):
    """Centre of site k: where li1 pins and contact columns sit."""
    return SITE / 2 + k * SITE


def frame(name, sites, logic=True):
    """Start a cell `sites` sites wide; logic cells also get the implant and lvtn bands."""
    c = Canvas(name)
    w = sites * SITE
    c.width = w
    c.box("prBoundary", 0, 0, w, H)
    c.box("areaid.sc", 0, 0, w, H)
    hr, hl = T["rail.width"] / 2, T["li.rail.width"] / 2
    for net, y in (("VGND", 0.0), ("VPWR", H)):
        c.box("li1", 0, y - hl, w, y + hl)
        c.pin("met1", net, 0, y - hr, w, y + hr)
        for k in range(sites):
            c.square("mcon", site_x(k), y, RULES["mcon.size"])
    c.box("nwell", 0, T["nwell.y"], w, H)
    # well pins, as the kit marks them: VPB on the nwell, VNB on the substrate
    s = RULES["licon.size"] / 2
    c.box("nwell.pin", site_x(0) - s, H - 2 * s, site_x(0) + s, H)
    c.text("nwell.label", "VPB", site_x(0), H - s)
    c.box("pwell.pin", site_x(0) - s, 0, site_x(0) + s, 2 * s)
    c.text("pwell.label", "VNB", site_x(0), s)
    c.ports += ["VPB", "VNB"]
    if logic:
        c.box("nsdm", 0, 0, w, T["nwell.y"])
        c.box("psdm", 0, T["nwell.y"], w, H)
        c.box("lvtn", 0, 0, w, T["nwell.y"])
    return c
