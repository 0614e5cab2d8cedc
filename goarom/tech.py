"""SKY130 layers and the design rules that the generators use.

Lengths are integers in nm on the 5 nm grid, areas in nm2. Rules are named as
in the SKY130 rule manual.
"""

KIT = "sky130"
DBU_UM = 0.001
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

LABELS = {
    "poly": (66, 5),
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}

PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
}

RULES = {
    "nwell.1": 840,      # width
    "nwell.2a": 1270,    # spacing
    "difftap.1": 150,    # width
    "difftap.3": 270,    # spacing
    "difftap.8": 180,    # nwell enclosure of p+ diff
    "difftap.9": 340,    # n+ diff to nwell
    "difftap.10": 180,   # nwell enclosure of n+ tap
    "difftap.11": 130,   # p+ tap to nwell
    "poly.1a": 150,      # width
    "poly.1b": 350,      # pfet_01v8_lvt gate length
    "poly.2": 210,       # spacing
    "poly.4": 75,        # spacing to diff
    "poly.7": 250,       # diff extension beyond gate
    "poly.8": 130,       # poly extension beyond gate
    "licon.1": 170,      # size
    "licon.2": 170,      # spacing
    "licon.5a": 40,      # diff enclosure
    "licon.5c": 60,      # diff enclosure, one direction
    "licon.7": 120,      # tap enclosure, one direction
    "licon.8": 50,       # poly enclosure
    "licon.8a": 80,      # poly enclosure, one direction
    "licon.11": 55,      # diff contact to gate
    "licon.14": 190,     # poly contact to diff
    "licon.15": 100,     # npc enclosure of poly contact
    "npc.1": 270,        # width
    "npc.2": 270,        # spacing
    "li.1": 170,         # width
    "li.3": 170,         # spacing
    "li.5": 80,          # enclosure of licon, one direction
    "li.6": 56100,       # area
    "ct.1": 170,         # mcon size
    "ct.2": 190,         # mcon spacing
    "m1.1": 140,         # width
    "m1.2": 140,         # spacing
    "m1.4": 30,          # enclosure of mcon
    "m1.5": 60,          # enclosure of mcon, one direction
    "m1.6": 83000,       # area
    "via.1a": 150,       # size
    "via.2": 170,        # spacing
    "via.4a": 55,        # met1 enclosure
    "via.5a": 85,        # met1 enclosure, one direction
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,          # enclosure of via
    "m2.5": 85,          # enclosure of via, one direction
    "m2.6": 67600,       # area
    "via2.1a": 200,      # size
    "via2.2": 200,       # spacing
    "via2.4": 40,        # met2 enclosure
    "via2.5": 85,        # met3 enclosure, one direction
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,          # enclosure of via2
    "m3.6": 240000,      # area
    "nsd.1": 380,        # nsdm width
    "nsd.2": 380,        # nsdm spacing
    "nsd.5a": 125,       # enclosure of diff
    "psd.1": 380,
    "psd.2": 380,
    "psd.5a": 125,
    "lvtn.1a": 380,      # width
    "lvtn.2": 380,       # spacing
    "lvtn.4b": 180,      # enclosure of gate
}

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
}

# smallest drawn sizes of the lvt devices that the kit models
MIN_WIDTH = {"nfet": 420, "pfet": 420}
MIN_LENGTH = {"nfet": 150, "pfet": 350}


class TechError(ValueError):
    pass


def rule(name):
    return RULES[name]


def check_kit(kit):
    if kit != KIT:
        raise TechError(f"unknown kit {kit!r}: goarom draws for {KIT} only")


def on_grid(value):
    return value % GRID == 0


def snap_up(value):
    return -(-value // GRID) * GRID


def nm(um):
    """A length in um as integer nm, refusing one off the 5 nm grid."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6 or not on_grid(value):
        raise TechError(f"{um} um is off the {GRID} nm grid")
    return value
