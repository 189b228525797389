"""GDS layer/datatype pairs of sky130A (libs.tech/klayout/tech/sky130A.lyp), by the kit's names."""

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON1 = (66, 44)
NPC = (95, 20)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET2, MET3, MET4, MET5 = (69, 20), (70, 20), (71, 20), (72, 20)
VIA, VIA2, VIA3, VIA4 = (68, 44), (69, 44), (70, 44), (71, 44)
ROUTING = (LI1, MET1, MET2, MET3, MET4, MET5)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
AREAID_SC = (81, 4)
PR_BOUNDARY = (235, 4)
KIT_BOUNDARY = (236, 0)  # what sky130_fd_sc_hd's own GDS marks its cell boundary with

# pin shapes (datatype 16) and their text labels (datatype 5)
PIN_DATATYPE = 16
PIN = {"li1": (67, 16), "met1": (68, 16), "nwell": (64, 16), "pwell": (122, 16)}
LABEL = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}
DRAWN = {"li1": LI1, "met1": MET1, "poly": POLY}

# the layers a copy check compares
XOR_LAYERS = {"diff": DIFF, "tap": TAP, "poly": POLY, "li1": LI1, "met1": MET1}
