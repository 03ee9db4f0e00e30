"""Layers and rules of sky130A, named after the rules of the kit's DRC decks (lengths in um)."""

KIT = "sky130A"
GRID = 0.005
DBU = 0.001

# layers as (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "hvi": (75, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "capm": (89, 44),
    "via3": (70, 44),         # via3 drawing, MiM top-plate contact on capm
    "met4": (71, 20),         # met4 drawing
    "met4_label": (71, 5),    # met4 label
    "met4_pin": (71, 16),     # met4 pin
    "rpm": (86, 20),
    "poly_res": (66, 13),
    "prbndry": (235, 4),
    "pnp": (82, 44),          # PNPID marker, which turns the nwell under it into Magic's pnp base
}

RULES = {
    # wells
    "nwell.1": 0.84,          # nwell width
    "nwell.2a": 1.27,         # nwell spacing
    # diffusion and tap
    "difftap.1": 0.15,        # diff and tap width
    "difftap.2": 0.42,        # transistor width (diffusion under a gate) outside SRAM
    "difftap.3": 0.27,        # diff and tap spacing
    "difftap.8": 0.18,        # nwell enclosure of p+ diffusion
    "difftap.9": 0.34,        # n+ diffusion to nwell spacing
    "difftap.10": 0.18,       # nwell enclosure of n+ tap
    "difftap.11": 0.13,       # p+ tap to nwell spacing
    "difftap.14": 0.29,       # thick-oxide diffusion width
    "difftap.15a": 0.30,      # thick-oxide diffusion spacing
    "difftap.15b": 0.37,      # thick-oxide n+ diffusion to n+ tap spacing
    "difftap.17": 0.33,       # nwell enclosure of thick-oxide p+ diffusion
    "difftap.19": 0.33,       # nwell enclosure of thick-oxide n+ tap
    "difftap.20": 0.76,       # thick-oxide diffusion in nwell to p+ tap
    # poly
    "poly.1a": 0.15,          # poly width (thin-oxide minimum channel length)
    "poly.1b": 0.5,           # thick-oxide channel length
    "poly.2": 0.21,           # poly spacing
    "poly.4": 0.075,          # poly to diffusion spacing
    "poly.5": 0.055,          # poly to tap spacing
    "poly.7": 0.25,           # diffusion extension beyond gate
    "poly.8": 0.13,           # poly extension beyond diffusion (end cap)
    # contacts
    "licon.1": 0.17,          # licon size
    "licon.2": 0.17,          # licon spacing
    "licon.5a": 0.04,         # diffusion enclosure of licon
    "licon.5c": 0.06,         # diffusion enclosure of licon on one pair of sides
    "licon.7": 0.12,          # tap enclosure of licon on one pair of sides
    "licon.8": 0.05,          # poly enclosure of licon
    "licon.8a": 0.08,         # poly enclosure of licon on one pair of sides
    "licon.11": 0.055,        # diffusion licon to gate spacing
    "licon.14": 0.19,         # poly licon to diffusion spacing
    "licon.9": 0.11,          # poly licon to psdm spacing
    "npc.1": 0.27,            # npc width
    "npc.enclosure": 0.1,     # npc enclosure of poly licon (licon.15)
    # local interconnect
    "li.1": 0.17,             # li width
    "li.3": 0.17,             # li spacing
    "li.5": 0.08,             # li enclosure of licon on one pair of sides
    "li.6": 0.0561,           # li area
    "ct.1": 0.17,             # mcon size
    "ct.2": 0.19,             # mcon spacing
    # metal 1 and via
    "m1.1": 0.14,             # met1 width
    "m1.2": 0.14,             # met1 spacing
    "m1.4": 0.03,             # met1 enclosure of mcon
    "m1.5": 0.06,             # met1 enclosure of mcon on one pair of sides
    "m1.6": 0.083,            # met1 area
    "m1.3ab": 0.28,           # met1 spacing to met1 wider than 3 um
    "via.1a": 0.15,           # via size
    "via.2": 0.17,            # via spacing
    "via.4a": 0.055,          # met1 enclosure of via
    "via.5a": 0.085,          # met1 enclosure of via on one pair of sides
    "m2.1": 0.14,             # met2 width
    "m2.2": 0.14,             # met2 spacing
    "m2.4": 0.055,            # met2 enclosure of via
    "m2.5": 0.085,            # met2 enclosure of via on one pair of sides
    "m2.6": 0.0676,           # met2 area
    "m2.3ab": 0.28,           # met2 spacing to met2 wider than 3 um
    "via2.1a": 0.2,           # via2 size
    "via2.2": 0.2,            # via2 spacing
    "via2.4": 0.04,           # met2 enclosure of via2
    "via2.5": 0.085,          # met2 enclosure of via2 on two adjacent sides
    "m3.1": 0.3,              # met3 width
    "m3.2": 0.3,              # met3 spacing
    "m3.3cd": 0.4,            # met3 spacing to met3 wider than 3 um
    "m3.4": 0.065,            # met3 enclosure of via2
    "m3.6": 0.24,             # met3 area
    "via3.1": 0.2,            # via3 size
    "via3.2": 0.2,            # via3 spacing
    "via3.4": 0.06,           # met3 enclosure of via3
    "via3.5": 0.09,           # met3 enclosure of via3 on two adjacent sides
    "m4.1": 0.3,              # met4 width
    "m4.2": 0.3,              # met4 spacing
    "m4.3": 0.065,            # met4 enclosure of via3
    "m4.4a": 0.24,            # met4 area
    "m4.5ab": 0.4,            # met4 spacing to met4 wider than 3 um
    "capm.1": 1.0,            # capm width
    "capm.2a": 0.84,          # capm spacing
    "capm.2b": 1.2,           # spacing of separate met3 bottom plates (capm grown by capm.3)
    "capm.3": 0.14,           # met3 enclosure of capm
    "capm.4": 0.14,           # capm enclosure of via3
    "capm.5": 0.14,           # capm spacing to via3
    "capm.11": 0.5,           # capm spacing to met3 not under capm
    # implants and markers
    "nsdm.2": 0.38,           # nsdm width
    "psdm.2": 0.38,           # psdm width
    "nsdm.1": 0.38,           # nsdm spacing
    "psdm.1": 0.38,           # psdm spacing
    "nsdm.enclosure": 0.125,  # implant enclosure of diffusion (nsd.5a, psd.5a)
    "lvtn.1a": 0.38,          # lvtn width
    "lvtn.4b": 0.18,          # lvtn enclosure of the gate
    "hvi.1": 0.6,             # hvi width
    "hvi.2a": 0.7,            # hvi spacing
    "hvi.enclosure": 0.18,    # hvi enclosure of diffusion (hvi.4)
    "hvi.5": 0.7,             # hvi to thin-oxide nwell spacing
    "hvntm.1": 0.7,           # hvntm width
    "hvntm.3": 0.185,         # hvntm enclosure of thick-oxide n diffusion, as Magic generates it
    "poly.3": 0.33,           # poly resistor width
    "poly.9": 0.48,           # poly resistor spacing to poly or diffusion
    "rpm.1a": 1.27,           # rpm width
    "rpm.2": 0.84,            # rpm spacing
    "rpm.3": 0.2,             # rpm enclosure of the poly resistor
    "rpm.4": 0.11,            # psdm enclosure of the poly resistor
    "rpm.5": 0.095,           # npc enclosure of the poly resistor
    "licon.1b": 0.19,         # licon width inside a poly resistor
    "licon.1c": 2.0,          # licon length inside a poly resistor
    "licon.2c": 0.51,         # spacing of the 2.0 um edges of poly resistor licons
    "rpm.head": 2.16,         # Magic: poly contact extends the poly resistor by licon.1c + li.5 (its xpc reaches 0.08 into the body)
    "P+poly.1a": 0.35,        # Magic: xhrpoly width, which also bounds the body length less 0.08 um at each end
}


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in letra.rules") from None


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"no layer named {name!r} in letra.rules") from None


def snap(value):
    """Round a length to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"kit {kit!r} is not served: the rules here are those of {KIT}")
