"""SKY130 layers and rules for the layout generators."""

# Rule values are in um and carry the kit's rule names from the SkyWater
# periphery rules (sky130A, libs.tech/klayout/drc/sky130A_mr.drc checks them).

DBU = 0.001

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "npc": (95, 20),
    "hvi": (75, 20),
    "urpm": (79, 20),
    "poly_res": (66, 13),
    "poly_pin": (66, 16),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "prbndry": (235, 4),
    "capm": (89, 44),
}

RULES = {
    # nwell
    "nwell.1": 0.84,        # width
    "nwell.2a": 1.27,       # spacing
    # diffusion and tap
    "difftap.1": 0.15,      # width
    "difftap.2": 0.15,      # transistor gate width
    "difftap.3": 0.27,      # diff spacing
    "difftap.8": 0.18,      # nwell enclosure of p+ diff
    "difftap.9": 0.34,      # n+ diff to nwell spacing
    "difftap.10": 0.18,     # nwell enclosure of n+ tap
    "difftap.11": 0.13,     # p+ tap to nwell spacing
    "tap.min_width": 0.29,  # tap width over a licon (licon.7)
    # poly
    "poly.1a": 0.15,        # width
    "poly.2": 0.21,         # spacing
    "poly.4": 0.075,        # poly to diff spacing
    "poly.5": 0.055,        # poly to tap spacing
    "poly.7": 0.25,         # diff extension beyond gate
    "poly.8": 0.13,         # gate extension beyond diff (endcap)
    # licon
    "licon.1": 0.17,        # size
    "licon.2": 0.17,        # spacing
    "licon.5a": 0.04,       # diff enclosure
    "licon.5c": 0.06,       # diff enclosure, one pair of sides
    "licon.7": 0.12,        # tap enclosure in one direction
    "licon.8": 0.05,        # poly enclosure
    "licon.8a": 0.08,       # poly enclosure, one pair of sides
    "licon.11": 0.055,      # diff licon to gate spacing
    "licon.14": 0.19,       # poly licon to diff spacing
    "licon.9": 0.11,        # poly licon to psdm spacing
    "npc.1": 0.27,          # npc width
    "npc.2": 0.27,          # npc spacing
    "npc.4": 0.09,          # npc to gate spacing
    "npc.5": 0.1,           # npc enclosure of poly licon
    # local interconnect
    "li.1": 0.17,           # width
    "li.3": 0.17,           # spacing
    "li.5": 0.08,           # licon enclosure, one pair of sides
    "li.6": 0.0561,         # area (um2)
    # mcon and met1
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    "ct.4": 0.0,            # li enclosure of mcon
    "m1.1": 0.14,           # width
    "m1.2": 0.14,           # spacing
    "m1.4": 0.03,           # mcon enclosure
    "m1.5": 0.06,           # mcon enclosure, one pair of sides
    "m1.6": 0.083,          # area (um2)
    "m1.3ab": 0.28,         # spacing to met1 wider than 3 um
    # via and met2
    "via.1a": 0.15,         # size
    "via.2": 0.17,          # spacing
    "via.4a": 0.055,        # met1 enclosure
    "via.5a": 0.085,        # met1 enclosure, one pair of sides
    "m2.1": 0.14,           # width
    "m2.2": 0.14,           # spacing
    "m2.3ab": 0.28,         # spacing to met2 wider than 3 um
    "m2.4": 0.055,          # via enclosure
    "m2.5": 0.085,          # via enclosure, one pair of sides
    "m2.6": 0.0676,         # area (um2)
    # via2 and met3
    "via2.1a": 0.2,         # size
    "via2.2": 0.2,          # spacing
    "via2.4": 0.04,         # met2 enclosure
    "via2.5": 0.085,        # met2 enclosure, one pair of sides
    "m3.1": 0.3,            # width
    "m3.2": 0.3,            # spacing
    "m3.4": 0.065,          # via2 enclosure
    "m3.3cd": 0.4,          # spacing to met3 wider than 3 um
    "m3.6": 0.24,           # area (um2)
    # via3 and met4
    "via3.1": 0.2,          # size
    "via3.2": 0.2,          # spacing
    "via3.4": 0.06,         # met3 enclosure
    "via3.5": 0.09,         # met3 enclosure, one pair of sides
    "m4.1": 0.3,            # width
    "m4.2": 0.3,            # spacing
    "m4.3": 0.065,          # via3 enclosure
    "m4.4a": 0.24,          # area (um2)
    "m4.5ab": 0.4,          # spacing to met4 wider than 3 um
    # MIM capacitor
    "capm.1": 1.0,          # capm width
    "capm.2a": 0.84,        # capm spacing
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    "capm.5": 0.14,         # capm spacing to via3
    # implants
    "nsd.1": 0.38,          # width
    "nsd.2": 0.38,          # spacing
    "nsd.5a": 0.125,        # enclosure of diff
    "psd.1": 0.38,
    "psd.2": 0.38,
    "psd.5a": 0.125,
    "lvtn.1a": 0.38,        # width
    "lvtn.2": 0.38,         # spacing
    "lvtn.4b": 0.18,        # enclosure of gate
    # latch-up
    "LU.2": 15.0,           # n+ diff to p+ tap distance, maximum (Magic full rules)
    "LU.3": 15.0,           # p+ diff to n+ tap distance, maximum (Magic full rules)
    # precision poly resistor (res_xhigh_po)
    "poly.9": 0.48,         # resistor poly to other poly and to diff/tap
    "licon.1b": 0.19,       # slotted licon width in a resistor head
    "licon.1c": 2.0,        # slotted licon length
    "licon.2c": 0.51,       # slotted licon spacing, long edges facing
    "p+poly.1a": 0.35,      # body width as Magic checks it, also along a strip (l less 0.16)
    "urpm.1a": 1.27,        # urpm width
    "rpm.3": 0.2,           # urpm enclosure of the resistor poly
    "rpm.4": 0.11,          # psdm enclosure of the resistor poly
    "rpm.5": 0.095,         # npc enclosure of the resistor poly
    "rpm.6": 0.2,           # urpm to nsdm spacing
}

# Average DC current limits at Tj = 90 C from the kit's sky130_fd_sc_hd tech LEF
# (DCCURRENTDENSITY AVERAGE), in mA per um of width or mA per cut
CURRENT_DENSITY = {
    "met1": 2.8,
    "met2": 2.8,
    "met3": 6.8,
    "met4": 6.8,
    "mcon": 0.36,
    "via": 0.29,
    "via2": 0.48,
    "via3": 0.48,
}

# Slotted licons in each head of a res_xhigh_po, by strip width (rpm.1g to rpm.1k)
XHIGH_PO_SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}

# Grid of every drawn edge
GRID = 0.005


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)
