"""GDS layer map of sky130A: name -> {purpose: (layer, datatype)}.

Numbers from the kit's GDS layer map (libs.tech/klayout/tech). The 'res' purpose on poly is the
poly resistor's body marker (poly.rs).
"""

LAYERS = {
    "nwell": {"drawing": (64, 20), "pin": (64, 16), "label": (64, 5)},
    "diff": {"drawing": (65, 20)},
    "tap": {"drawing": (65, 44)},
    "poly": {"drawing": (66, 20), "pin": (66, 16), "label": (66, 5), "res": (66, 13)},
    "licon1": {"drawing": (66, 44)},
    "npc": {"drawing": (95, 20)},
    "nsdm": {"drawing": (93, 44)},
    "psdm": {"drawing": (94, 20)},
    "lvtn": {"drawing": (125, 44)},
    "li1": {"drawing": (67, 20), "pin": (67, 16), "label": (67, 5)},
    "mcon": {"drawing": (67, 44)},
    "met1": {"drawing": (68, 20), "pin": (68, 16), "label": (68, 5)},
    "via": {"drawing": (68, 44)},
    "met2": {"drawing": (69, 20), "pin": (69, 16), "label": (69, 5)},
    "via2": {"drawing": (69, 44)},
    "met3": {"drawing": (70, 20), "pin": (70, 16), "label": (70, 5)},
    "via3": {"drawing": (70, 44)},
    "met4": {"drawing": (71, 20), "pin": (71, 16), "label": (71, 5)},
    "capm": {"drawing": (89, 44)},
    "urpm": {"drawing": (79, 20)},
    "prbndry": {"drawing": (235, 4)},
}


def gds(name, purpose="drawing"):
    """(layer, datatype) of a layer and purpose; an unknown one is an error, never a guess."""
    try:
        return LAYERS[name][purpose]
    except KeyError:
        raise KeyError(f"layer {name}/{purpose} is not in the sky130A layer map") from None
