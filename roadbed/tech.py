# ============================================================================
# tech.py    SKY130 layers, drawing rules and device limits
# ============================================================================
"""Layer numbers and rule values for drawing on sky130A.

Every length is in um and every value sits on the 5 nm manufacturing grid.
The name beside a rule is the one used by the kit's DRC decks (the KLayout
deck sky130A_mr.drc and Magic's sky130A.tech).
"""

GRID = 0.005
DBU = 0.001

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via":    (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
}

# Cell boundary (prBoundary), read by Magic as the cell's fixed box
BOUNDARY = (235, 4)

# Text labels and pin shapes of the routing layers
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Routing stack from the bottom, and the cut between each layer and the next
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

DIFF_WIDTH          = 0.15    # difftap.1
DIFF_SPACE          = 0.27    # difftap.3, also nFET to p-tap
POLY_WIDTH          = 0.15    # poly.1a
POLY_SPACE          = 0.21    # poly.2
POLY_DIFF_SPACE     = 0.075   # poly.4
POLY_TAP_SPACE      = 0.055   # poly.5
DIFF_PAST_GATE      = 0.25    # poly.7
POLY_PAST_DIFF      = 0.13    # poly.8

LICON               = 0.17    # licon.1, exact size
LICON_SPACE         = 0.17    # licon.2
LICON_DIFF_ENC      = 0.04    # licon.5a
LICON_DIFF_ENC_END  = 0.06    # licon.5c, one direction
LICON_TAP_ENC_END   = 0.12    # licon.7, one direction
LICON_GATE_SPACE    = 0.055   # licon.11
LICON_POLY_ENC      = 0.05    # licon.8
LICON_POLY_ENC_END  = 0.08    # licon.8a, one direction
POLY_LICON_DIFF     = 0.19    # licon.14
POLY_LICON_PDIFF    = 0.235   # licon.9 with psdm.5a
NPC_LICON_ENC       = 0.10    # licon.15
NPC_WIDTH           = 0.27    # npc.1
NPC_DIFF_LICON      = 0.09    # licon.4

IMPLANT_WIDTH       = 0.38    # nsd.1, psd.1
IMPLANT_SPACE       = 0.38    # nsd.2, psd.2
IMPLANT_DIFF_ENC    = 0.125   # nsd.5a, psd.5a
TAP_MIN_AREA        = 0.07011  # nsd.10b, psd.10b

NWELL_WIDTH         = 0.84    # nwell.1
NWELL_SPACE         = 1.27    # nwell.2a
NWELL_PDIFF_ENC     = 0.18    # difftap.8
NWELL_NTAP_ENC      = 0.18    # difftap.10
NWELL_NDIFF_SPACE   = 0.34    # difftap.9
NWELL_PTAP_SPACE    = 0.13    # difftap.11

LVTN_WIDTH          = 0.38    # lvtn.1a
LVTN_GATE_ENC       = 0.18    # lvtn.4b

# ----------------------------------------------------------------------------
# Back end: width, space, cut size and enclosures (all sides, two ends)
# ----------------------------------------------------------------------------

LI_WIDTH            = 0.17    # li.1
LI_SPACE            = 0.17    # li.3
LI_LICON_ENC_END    = 0.08    # li.5
LI_MIN_AREA         = 0.0561  # li.6

MET_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}   # li.1 m1.1 m2.1 m3.1 m4.1
MET_SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}   # li.3 m1.2 m2.2 m3.2 m4.2
MET_AREA  = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}  # li.6 m1.6 m2.6 m3.6 m4.4a

CUT_SIZE  = {"mcon": 0.17, "via": 0.15, "via2": 0.20, "via3": 0.20}               # ct.1 via.1a via2.1a via3.1
CUT_SPACE = {"mcon": 0.19, "via": 0.17, "via2": 0.20, "via3": 0.20}               # ct.2 via.2 via2.2 via3.2

# Enclosure of each cut by the layer below and the layer above: (all sides, two opposite ends)
CUT_BELOW = {"mcon": (0.0, 0.0),        # ct.4
             "via":  (0.055, 0.085),    # via.4a, via.5a
             "via2": (0.04, 0.085),     # via2.4, via2.5
             "via3": (0.06, 0.09)}      # via3.4, via3.5
CUT_ABOVE = {"mcon": (0.03, 0.06),      # m1.4, m1.5
             "via":  (0.055, 0.085),    # m2.4, m2.5
             "via2": (0.065, 0.065),    # m3.4
             "via3": (0.065, 0.065)}    # m4.3

# Half the spacing that governs each layer at a cell boundary, so two cells
# abutted at their boundaries keep the full spacing. nwell.2a also covers the
# n-well to diffusion rules (difftap.9, difftap.11), because the implants lie
# inside their own half spacing.
HALF_SPACE = {
    "nwell": 0.635,   # nwell.2a
    "diff":  0.135,   # difftap.3
    "tap":   0.135,   # difftap.3
    "poly":  0.105,   # poly.2
    "licon": 0.085,   # licon.2
    "li":    0.085,   # li.3
    "mcon":  0.095,   # ct.2
    "met1":  0.07,    # m1.2
    "via":   0.085,   # via.2
    "met2":  0.07,    # m2.2
    "via2":  0.10,    # via2.2
    "met3":  0.15,    # m3.2
    "via3":  0.10,    # via3.2
    "met4":  0.15,    # m4.2
    "nsdm":  0.19,    # nsd.2
    "psdm":  0.19,    # psd.2
    "npc":   0.135,   # npc.2
    "lvtn":  0.19,    # lvtn.2
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Bin limits of the kit's models (models_fet.spice): W per finger and L, um.
# lvt devices keep L at or above 0.35 um, the project's floor for matching.

PREFIX = "sky130_fd_pr__"

DEVICES = {
    "nfet_01v8_lvt": {"type": "n", "lvt": True,  "w_min": 0.42, "w_max": 100.0, "l_min": 0.35, "l_max": 20.0},
    "pfet_01v8_lvt": {"type": "p", "lvt": True,  "w_min": 0.42, "w_max": 100.0, "l_min": 0.35, "l_max": 20.0},
    "nfet_01v8":     {"type": "n", "lvt": False, "w_min": 0.42, "w_max": 100.0, "l_min": 0.15, "l_max": 20.0},
}


def snap(value):
    """Round a length in um to the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def length(value):
    """A length in um as text, to the nm and without trailing zeros."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def nm(value):
    """A length in um as integer database units (1 nm)."""
    return int(round(value / DBU))
