"""The one rule table: kit layers, sky130 DRM values used by the drawing code, template constants.

All lengths in um. Each DRM value carries its rule id. Drawing code reads only from here.
`check()` rejects values that cannot be drawn and warns about values below the DRM.
"""
# layer name -> (GDS layer, datatype), as in libs.tech/klayout/tech/sky130A.lyp
LAYERS = {
    "nwell": (64, 20), "nwell.pin": (64, 16), "nwell.label": (64, 5),
    "pwell.pin": (122, 16), "pwell.label": (64, 59),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5), "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "areaid.sc": (81, 4), "prBoundary": (235, 4),
    # above met1: only routed blocks draw them (the DRC checks read them back)
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}

# DRM minima (the values the table may never go below) -- rule id in the comment
DRM = {
    "diff.width": 0.15,          # difftap.1
    "fet.width": 0.42,           # difftap.2 (transistor width)
    "diff.space": 0.27,          # difftap.3
    "nwell.enc.pdiff": 0.18,     # difftap.8
    "nwell.enc.ntap": 0.18,      # difftap.10
    "nwell.space.ndiff": 0.34,   # difftap.9
    "nwell.width": 0.84,         # nwell.1
    "poly.width": 0.15,          # poly.1a
    "poly.space": 0.21,          # poly.2
    "poly.diff.space": 0.075,    # poly.4
    "diff.ext.poly": 0.25,       # poly.7 (diffusion beyond gate)
    "poly.endcap": 0.13,         # poly.8
    "licon.size": 0.17,          # licon.1
    "licon.space": 0.17,         # licon.2
    "diff.enc.licon": 0.04,      # licon.5a
    "diff.enc.licon.1dir": 0.06, # licon.5c
    "tap.enc.licon.1dir": 0.12,  # licon.7
    "poly.enc.licon": 0.05,      # licon.8
    "poly.enc.licon.1dir": 0.08, # licon.8a
    "licon.gate.space": 0.055,   # licon.11
    "pcon.diff.space": 0.19,     # licon.14
    "npc.enc.pcon": 0.10,        # licon.15
    "li.width": 0.17,            # li.1
    "li.space": 0.17,            # li.3
    "li.enc.licon.1dir": 0.08,   # li.5
    "li.area": 0.0561,           # li.6
    "mcon.size": 0.17,           # ct.1
    "mcon.space": 0.19,          # ct.2
    "met1.enc.mcon.1dir": 0.06,  # ct.4 / met1.5
    "met1.width": 0.14,          # met1.1
    "met1.space": 0.14,          # met1.2
    "met1.enc.mcon": 0.03,       # met1.4
    "npc.space": 0.27,           # npc.2
    "implant.enc.diff": 0.125,   # nsd.5a / psd.5a
    "implant.width": 0.38,       # nsd.1 / psd.1
    "lvtn.enc.gate": 0.18,       # lvtn.4b
    "lvtn.pfet.space": 0.35,     # lvtn.3a
}

# values the drawing uses; a value may be larger than its DRM minimum, never smaller
RULES = dict(DRM)
RULES.update({
    "gate.length": 0.15,         # poly.1a: minimum L of nfet_01v8_lvt / pfet_01v8
    "gate.pitch": 0.46,          # one contacted gate per site: licon + 2*licon.11 + L < 0.46
    "diff.cell.margin": 0.135,   # half of difftap.3, so abutting cells keep diff.space
    "poly.cell.margin": 0.105,   # half of poly.2
})

# template constants (16 tracks of 0.34 um)
TEMPLATE = {
    "track": 0.34,
    "tracks": 16,
    "site.width": 0.46,
    "row.height": 5.44,
    "rail.width": 0.96,          # met1 power rails, centred on y=0 and y=row.height
    "li.rail.width": 0.34,       # li1 rails under met1, centred the same way
    "nwell.y": 2.72,             # nwell edge
    "ndiff.y0": 0.50,            # nfet diffusion bottom (clears the flipped row below)
    "pdiff.y1": 4.94,            # pfet diffusion top
    "nfet.wmax": 0.84,           # tallest nfet finger the gap layout allows
    "pfet.wmax": 1.68,           # tallest pfet finger
    "tap.width": 0.38,           # tap diffusion in the tap cell
    "dbu": 0.001,
}


def check():
    """Reject a table that cannot be drawn; warn (naming the rule) where it is below the DRM.

    A value below its DRM minimum is still drawn, so that DRC reports the violation
    with its rule id: the checks, not this function, are the sign-off.
    """
    import sys
    for name, v in list(RULES.items()) + list(TEMPLATE.items()):
        if not isinstance(v, (int, float)) or v < 0:
            raise ValueError(f"rule table: {name} = {v!r} is not a non-negative number (um)")
    for name, minimum in DRM.items():
        if RULES[name] < minimum - 1e-9:
            print(f"ovgate: WARNING rule table: {name} = {RULES[name]} is below the DRM minimum "
                  f"{minimum}; layouts will fail DRC", file=sys.stderr)
    if abs(TEMPLATE["track"] * TEMPLATE["tracks"] - TEMPLATE["row.height"]) > 1e-9:
        raise ValueError("rule table: row.height must equal tracks * track")


check()
