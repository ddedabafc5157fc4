"""The SKY130 GDS layer map patap draws on, in one place: (layer, datatype) by name."""

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_PIN = (67, 16)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
POLY_RES_ID = (66, 13)
RPM = (86, 20)
URPM = (79, 20)

# Routing layers that carry pins: drawing layer -> (pin layer, label layer). A pin is the pin shape AND a
# label (FLOW-NOTES: text alone gives a subcircuit with no pins).
PIN_LAYERS = {
    "li": (LI_PIN, LI_LABEL),
    "met1": (MET1_PIN, MET1_LABEL),
    "met2": (MET2_PIN, MET2_LABEL),
}
DRAWING = {"li": LI, "met1": MET1, "met2": MET2}

BY_NAME = {name: value for name, value in globals().items()
           if isinstance(value, tuple) and len(value) == 2 and name.isupper()}
