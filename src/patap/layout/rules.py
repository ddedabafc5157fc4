"""Every SKY130 rule and drawing dimension the generators use, by name, in um.

Rule names in the comments are the kit's (KLayout deck sky130A_mr.drc / Magic sky130A.tech). Where patap draws
more than the minimum, the value is the one that passed both decks (shared/FLOW-NOTES.md) and the comment says
why. Generators import these names; no dimension is typed anywhere else.
"""

GRID = 0.005                     # x.1b: every vertex on the 5 nm grid
GDS_UNIT_M = 1e-6                # GDS user unit: coordinates are in um
GDS_PRECISION_M = 1e-9           # GDS database unit: 1 nm

# --- diffusion / implant ------------------------------------------------------------------------------------
DIFF_SPACE = 0.27                # diff/tap.3
DIFF_OVERHANG_GATE = 0.25        # poly.7: diffusion beyond a gate (Magic checks it between stacked gates too)
NSDM_ENC_DIFF = 0.125            # nsd.? enclosure of diff by nsdm (FLOW-NOTES: 0.125 passed)
NSDM_SPACE = 0.38                # nsd.2
PSDM_ENC_TAP = 0.125             # psd enclosure of tap (FLOW-NOTES: 0.125 passed)
PSDM_SPACE = 0.38                # psd.2: psdm to psdm

# --- nfet_01v8 -------------------------------------------------------------------------------------------
NFET_W_MIN = 0.42                # diff/tap.2 (transistor width)
NFET_L_MIN = 0.15                # poly.1a (gate length)

# --- poly ---------------------------------------------------------------------------------------------------
POLY_WIDTH = 0.15                # poly.1a
POLY_SPACE = 0.21                # poly.2
POLY_DIFF_SPACE = 0.075          # poly.4
GATE_ENDCAP = 0.15               # poly.8 is 0.13; 0.15 passed both decks

# --- contacts (licon) ---------------------------------------------------------------------------------------
LICON = 0.17                     # licon.1: square cut
LICON_SPACE = 0.17               # licon.2 (0.34 pitch)
LICON_DIFF_ENC = 0.04            # licon.5a
LICON_DIFF_ENC_END = 0.06        # licon.5c: in one direction
LICON_GATE_SPACE = 0.095         # licon.11 is 0.055; 0.095 gives the 0.36 S/D stripe that passed
SD_STRIPE = LICON + 2 * LICON_GATE_SPACE   # 0.36: contacted source/drain length along the channel
TAP_LICON_ENC_END = 0.12         # licon.7: tap enclosure of licon in one direction
POLY_LICON_ENC = 0.08            # licon.8a (0.05 all round, 0.08 in one direction: 0.08 all round here)
POLY_LICON_DIFF_SPACE = 0.34     # licon.14 is 0.19; 0.34 passed both decks
NPC_ENC_POLY_LICON = 0.10        # npc over poly licon (FLOW-NOTES: 0.10 passed)
NPC_WIDTH = 0.27                 # npc.1
NPC_SPACE = 0.27                 # npc.2

# --- local interconnect -------------------------------------------------------------------------------------
LI_WIDTH = 0.17                  # li.1
LI_SPACE = 0.17                  # li.3
LI_LICON_ENC_END = 0.08          # li.5: li over licon in one direction
LI_MIN_AREA = 0.0561             # li.6

# --- mcon / met1 --------------------------------------------------------------------------------------------
MCON = 0.17                      # ct.1
MCON_SPACE = 0.19                # ct.2 (0.36 pitch on a strap)
MCON_PITCH = 0.36
MET1_MCON_ENC = 0.03             # m1.4
MET1_MCON_ENC_END = 0.06         # m1.5: in one direction
MET1_WIDTH = 0.14                # m1.1
MET1_SPACE = 0.14                # m1.2
MET1_MIN_AREA = 0.083            # m1.6

# --- via / met2 ---------------------------------------------------------------------------------------------
VIA = 0.15                       # via.1a
VIA_SPACE = 0.17                 # via.2
MET1_VIA_ENC = 0.055             # via.4a
MET1_VIA_ENC_END = 0.085         # via.5a: in one direction
MET2_VIA_ENC = 0.055             # m2.4
MET2_VIA_ENC_END = 0.085         # m2.5: in one direction
MET2_WIDTH = 0.14                # m2.1
MET2_SPACE = 0.14                # m2.2
MET2_MIN_AREA = 0.0676           # m2.6

# --- tap ring -----------------------------------------------------------------------------------------------
TAP_RING_WIDTH = 0.34            # one licon with 0.085 of tap each side (passed both decks)
TAP_RING_LICON_PITCH = 0.34
RING_TO_DIFF = 0.6               # ring 0.6 from the devices (passed); also keeps nsdm and psdm apart

# --- patap drawing choices (not kit minima) -----------------------------------------------------------------
TRACK_WIDTH = VIA + 2 * MET1_VIA_ENC          # 0.26: a met1 track takes a via without widening
TRACK_SPACE = MET1_SPACE                      # 0.14
TRACK_PITCH = TRACK_WIDTH + TRACK_SPACE       # 0.40
BUS_WIDTH = 0.30                              # met2 bus: above via + 2 * m2.4 (0.26)
BUS_SPACE = 0.20                              # above m2.2 (0.14)
BUS_PITCH = BUS_WIDTH + BUS_SPACE
ROUTE_CLEARANCE = 0.30                        # field around the array before the ring: above every spacing
                                              # rule of li/met1/poly between the array and the ring
STACK_MID_DIFF = SD_STRIPE                    # 0.36: diffusion between two stacked gates on one strip. A dummy
                                              # slot contacts it (its stack node is tied to vss), so it takes a
                                              # licon with licon.11 to both gates: the S/D stripe that passed
                                              # (LICON_GATE_SPACE 0.095 each side); above poly.7's 0.25 (Magic
                                              # checks it between stacked gates) with or without the contact, so
                                              # every slot variant keeps one geometry
STRIP_SPACE = 0.30                            # between the cascode strip and the switch strip (> diff/tap.3)


def snap(value: float) -> float:
    """The nearest grid point: every coordinate passes here before it is drawn."""
    return round(round(value / GRID) * GRID, 4)


def rules() -> dict[str, float]:
    """Every rule value by name (for tests and reports)."""
    return {name: value for name, value in globals().items()
            if name.isupper() and isinstance(value, float)}

PIN_LENGTH = 0.50                             # length of a pin shape along its bus or ring side

# --- res_high_po_0p35 ---
# Magic reads the body as rpm & 66/13 & poly & psdm & npc (no urpm) and each head as the poly in rpm outside 66/13,
# grown 0.08 into the marker (its contact type xpc); extracted l = the marker's length (FLOW-NOTES, sky130A.tech).
RES_HPO_W = 0.35                 # the 0p35 model's one width: Magic extracts any other as another device
RES_HPO_L_MIN = 0.51             # Magic checks the body it reads (marker less 0.08 each end) against 0.35
                                 # (P+ poly.1a): l=0.50, the kit generator's lmin, fails; 0.51 passed
RES_HPO_SLOT_W = 0.19            # licon.1b: width of the poly-resistor contact slot
RES_HPO_SLOT_L = 2.0             # licon.1c: length of the slot, along the body
RES_HPO_SLOT_ENC = 0.08          # poly (licon.8a) and li (li.5) round the slot: 0.19 + 2 * 0.08 = RES_HPO_W
RES_HPO_HEAD = RES_HPO_SLOT_L + RES_HPO_SLOT_ENC  # 2.08 poly beyond the marker: Magic's xpc (+0.08) = 2.16,
                                                  # the "poly contact extends poly resistor" minimum
RES_HPO_RPM_ENC = 0.20           # rpm beyond poly (the kit's rpm generation: grow 0.2)
RES_HPO_RPM_WIDTH = 1.27         # rpm.1a
RES_HPO_RPM_SPACE = 0.84         # rpm.2: between separate rpm shapes (a row draws one rpm instead)
RES_HPO_PSDM_ENC = 0.11          # psdm over the whole resistor poly (the kit's psdm generation: grow 0.11)
RES_HPO_NPC_ENC = 0.095          # npc over the whole resistor poly (the kit's npc generation: grow 0.095)
RES_HPO_SPACE = 0.48             # body to body in a matched row: the kit generator's res_spacing (poly.9);
                                 # Magic's own minimum between resistors is 0.21 (poly.2)
RES_HPO_RING_SPACE = 1.0         # rpm to the inner edge of the tap ring (FLOW-NOTES: 1.0 passed)

# --- pfet_01v8, nwell, n+ tap, finger stacks ---
PFET_W_MIN = 0.42                # diff/tap.2 (transistor width)
PFET_L_MIN = 0.15                # poly.1a (gate length)
PSDM_ENC_DIFF = 0.125            # psdm over p+ diff: the 0.125 that passed for nsdm over n+ diff (FLOW-NOTES)
NSDM_ENC_TAP = 0.125             # nsdm over the n+ tap ring: as psdm over the p+ ring (FLOW-NOTES)
NWELL_ENC_PDIFF = 0.18           # diff/tap.8: nwell over p+ diff
NWELL_ENC_NTAP = 0.18            # diff/tap.10: nwell over n+ tap
NWELL_WIDTH = 0.84               # nwell.1
NWELL_SPACE = 1.27               # nwell.2a
PTAP_NWELL_SPACE = 0.13          # diff/tap.11: p+ tap to nwell
NDIFF_NWELL_SPACE = 0.34         # diff/tap.9: n+ diff to nwell
POLY_LICON_PDIFF_SPACE = 0.235   # licon.9 + psdm.5a: poly contact to p+ diff (a gate bar's contact keeps more)
GATE_BAR_WIDTH = LICON + 2 * POLY_LICON_ENC   # 0.33: a finger stack's vertical poly bar, as wide as its contact pad
GATE_BAR_GAP = GATE_ENDCAP + POLY_SPACE       # 0.36: diffusion to a gate bar: the other gate net's end-caps keep
                                              # poly.2 to it; its contact then sits 0.44 from the diffusion (licon.14)
WELL_RING_CLEARANCE = ROUTE_CLEARANCE         # 0.30: a stack's drawn extent (implant, poly, npc, li) to the inner
                                              # edge of its n+ tap ring: tap 0.425 from p+ diff (diff/tap.3), the
                                              # ring's nsdm 0.175 clear of the psdm, li/poly spacings kept

# --- cells built of finger stacks round one routing channel (the V-to-I) ---
STACK_GAP = 0.40                 # drawn extent to drawn extent of neighbouring stacks: above psd.2/nsd.2 (0.38),
                                 # npc.2 (0.27) and poly.2 (0.21) between their implants, contacts and bars
RES_ROW_GAP = RES_HPO_RING_SPACE # a resistor row's rpm to anything else drawn beside it, as to its tap ring
CHANNEL_SHIFT_STEP = 0.05        # the search for a column-collision-free offset of one row against the other
CHANNEL_SHIFT_MAX = 6.0          # ... at most this far either way
GUARD_STRIP_SPACE = RING_TO_DIFF # a p+ tap strip between a row of nfets and the channel: as far from their
                                 # diffusion as the ring (0.6), its psdm clear of their nsdm

# --- the R-2R ladder core: a matched row of res_high_po_0p35 columns over a block of switch pairs ---
RES_HPO_END_GAP = RES_HPO_SPACE  # poly end to poly end of two units stacked in one column (two series R units):
                                 # the body-to-body spacing of a matched row (poly.9), above li.3 and licon.2 between
                                 # the two heads' slots and straps
GAP_TRACK_WIDTH = 0.20           # a met1 track in the 0.48 gap between two resistor columns: 0.185 from the
                                 # neighbours' head landings (TRACK_WIDTH) on either side, above m1.2 (0.14)
SWITCH_GAP = DIFF_SPACE          # diffusion to diffusion between a bit's rail switch and its vss switch, and
                                 # between bits (diff/tap.3); their li straps are then 0.46 apart (li.3)

# ---- the r2r rail buffer's nfet row (blocks/r2r/cells/buffer_plan.py) ----
BLEED_UNDER_FOLLOWER = 1.2      # the follower's diffusion bottom to bleed0's diffusion top (bleed0's gate pad between)
BLEED_ROW_GAP = 1.0             # bleed0's diffusion bottom to bleed1's top: bleed1's gate pad (0.59 above its
                                # diffusion) keeps poly.2 to bleed0's end-cap and 0.49 licon to diffusion

# ---- the r2r DAC's top cell (blocks/r2r/cells/dac.py): three drawn cells as references (without their own rings),
# one channel, one ring ----
TOP_CHANNEL_CLEARANCE = 2 * MET1_SPACE + TRACK_SPACE   # 0.42: a placed cell's drawn extent to the nearest met1
                                         # track of the top's channel (above m1.2 to any met1 inside the extent)
TOP_CELL_GAP = RES_ROW_GAP               # between two cells placed one above the other (their drawn extents)

# ---- the resistor string's transmission-gate tree (blocks/string/cells/floorplan.py): rows of pass pairs, channel
# along x, each row's two gate nets on horizontal poly buses above and below it ----
RES_HPO_TAP_SPACE = 0.48        # poly.9: resistor poly (its heads too, Magic's xpc) to diffusion or tap
BUS_REACH = GATE_BAR_GAP        # 0.36: diffusion to the edge of a gate bus; the other gate's end-cap keeps poly.2
BUS_PAD_SPACE = LICON + 2 * POLY_LICON_ENC + POLY_SPACE   # 0.54: bus centre to the next row's bus centre: two
                                # contact pads side by side (poly.2 between them, li.3 and m1.2 kept too)
LICON_GATE_PAD_SPACE = POLY_LICON_DIFF_SPACE  # a bus's contact to the row's diffusion (licon.14 asks 0.19)
