"""SKY130 logic (periphery) rules and GDS layers used by our own layouts."""

# GDS LAYERS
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
    "li": (67, 20),
    "li.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
}

# Values in um, keyed by the names of the kit's periphery rule tables.
RULES = {
    # NWELL
    "nwell.1": 0.84,       # width
    "nwell.2a": 1.27,      # spacing
    # LVTN
    "lvtn.1a": 0.38,       # width
    "lvtn.2": 0.38,        # spacing
    "lvtn.4b": 0.18,       # enclosure of gate
    "lvtn.13": 0.265,      # area, um2
    # DIFF AND TAP
    "difftap.1": 0.15,     # width
    "difftap.2": 0.42,     # channel width outside areaid.sc
    "difftap.3": 0.27,     # spacing
    "difftap.8": 0.18,     # nwell enclosure of p+ diff
    "difftap.9": 0.34,     # n+ diff to nwell
    "difftap.10": 0.18,    # nwell enclosure of n+ tap
    "difftap.11": 0.13,    # p+ tap to nwell
    # IMPLANTS
    "n/psd.1": 0.38,       # width
    "n/psd.2": 0.38,       # spacing
    "n/psd.5a": 0.125,     # enclosure of diff
    "n/psd.5b": 0.125,     # enclosure of tap
    "n/psd.7": 0.13,       # implant to diff or tap of the other type
    "n/psd.10a": 0.265,    # nsdm area, um2
    "n/psd.10b": 0.255,    # psdm area, um2
    # POLY
    "poly.1a": 0.15,       # width
    "poly.1b": 0.35,       # channel length of a pfet under lvtn
    "poly.2": 0.21,        # spacing
    "poly.4": 0.075,       # poly on field to diff
    "poly.5": 0.055,       # poly on field to tap
    "poly.7": 0.25,        # diff extension beyond gate
    "poly.8": 0.13,        # poly extension beyond diff
    # NPC
    "npc.1": 0.27,         # width
    "npc.2": 0.27,         # spacing
    "npc.4": 0.09,         # spacing to gate
    # LICON
    "licon.1": 0.17,       # size
    "licon.2": 0.17,       # spacing
    "licon.5a": 0.04,      # diff enclosure
    "licon.5c": 0.06,      # diff enclosure on two opposite sides
    "licon.7": 0.12,       # tap enclosure on two opposite sides
    "licon.8": 0.05,       # poly enclosure
    "licon.8a": 0.08,      # poly enclosure on two opposite sides
    "licon.9": 0.11,       # poly licon to psdm
    "licon.11": 0.055,     # diff licon to gate
    "licon.13": 0.09,      # diff licon to npc
    "licon.14": 0.19,      # poly licon to diff or tap
    "licon.15": 0.10,      # npc enclosure of poly licon
    # LI
    "li.1": 0.17,          # width
    "li.3": 0.17,          # spacing
    "li.5": 0.08,          # licon enclosure on two opposite sides
    "li.6": 0.0561,        # area, um2
    # MCON
    "ct.1": 0.17,          # size
    "ct.2": 0.19,          # spacing
    # MET1
    "m1.1": 0.14,          # width
    "m1.2": 0.14,          # spacing
    "m1.4": 0.03,          # mcon enclosure
    "m1.5": 0.06,          # mcon enclosure on two opposite sides
    "m1.6": 0.083,         # area, um2
    # VIA
    "via.1a": 0.15,        # size
    "via.2": 0.17,         # spacing
    "via.4a": 0.055,       # met1 enclosure
    "via.5a": 0.085,       # met1 enclosure on two opposite sides
    # MET2
    "m2.1": 0.14,          # width
    "m2.2": 0.14,          # spacing
    "m2.4": 0.055,         # via enclosure
    "m2.5": 0.085,         # via enclosure on two opposite sides
    "m2.6": 0.0676,        # area, um2
    # VIA2
    "via2.1a": 0.20,       # size
    "via2.2": 0.20,        # spacing
    "via2.4": 0.04,        # met2 enclosure
    "via2.4a": 0.085,      # met2 enclosure on two opposite sides
    # MET3
    "m3.1": 0.30,          # width
    "m3.2": 0.30,          # spacing
    "m3.4": 0.065,         # via2 enclosure
    "m3.6": 0.24,          # area, um2
}

GRID_UM = 0.005
DBU_UM = 0.001


class RuleError(ValueError):
    pass


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise RuleError(f"no rule named {name!r}") from None


def nm(name):
    """A length rule in integer nanometres (database units)."""
    return round(rule(name) / DBU_UM)


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise RuleError(f"no layer named {name!r}") from None


def require(value_um, name, what, minimum_um=None):
    """Raise RuleError when value_um is below rule name, or below minimum_um built from the rules that name lists."""
    limit = rule(name) if minimum_um is None else minimum_um
    if value_um < limit - 1e-9:
        raise RuleError(f"{what} = {value_um:.4g} um is below {name} ({limit:.4g} um)")
    return value_um


def require_area(area_um2, name, what):
    if area_um2 < rule(name) - 1e-12:
        raise RuleError(f"{what} area {area_um2:.4g} um2 is below {name} ({rule(name):.4g} um2)")
    return area_um2


def on_grid(value_um, what):
    if abs(value_um / GRID_UM - round(value_um / GRID_UM)) > 1e-6:
        raise RuleError(f"{what} = {value_um} um is off the {GRID_UM} um manufacturing grid")
    return value_um
