"""Every width, spacing and enclosure the sky130A geometry uses, in integer nm.

Each number carries the name of the kit's periphery rule it comes from, as the kit's KLayout deck
names it (libs.tech/klayout/drc). Where the geometry takes more than the minimum, its comment says
why. Every value is a multiple of the 5 nm manufacturing grid.
"""

GRID = 5                 # manufacturing grid, nm

# --- diffusion and tap
DIFF_W_MIN = 150         # difftap.1_a: min diff width in periphery
DIFFTAP_SPACE = 270      # difftap.3: min difftap spacing
NWELL_ENC_NTAP = 180     # difftap.10: nwell enclosure of n-tap
NWELL_ENC_PDIFF = 180    # difftap.8: nwell enclosure of p+ diff
NWELL_W = 840            # nwell.1: min nwell width
NWELL_SPACE = 1270       # nwell.2a: min spacing of nwells on different nets
DIFF_NWELL_SPACE = 340   # difftap.9: n+ diff to nwell spacing
TAP_W = 290              # > difftap.1_c (0.15): wide enough for a licon with 60 nm on each side

# --- poly
POLY_W = 150             # poly.1a: min poly width
POLY_SPACE = 210         # poly.2: min poly spacing
POLY_ENDCAP = 130        # poly.7: poly extension beyond diff
SD_EXT = 250             # poly.8: diff extension beyond poly (source/drain)

# --- licon (contact to diff, tap and poly)
LICON = 170              # licon.3 (and licon.1: square 0.17)
LICON_SPACE = 170        # licon.2: min licon spacing in periphery
LICON_DIFF_ENC = 40      # licon.5a: diff enclosure of licon
LICON_DIFF_ENC2 = 60     # licon.5c: diff enclosure of licon on one of two adjacent sides
LICON_TAP_ENC = 120      # licon.7: tap enclosure of licon in one direction (both sides)
LICON_GATE_SPACE = 55    # licon.11: licon on diff to gate spacing
LICON_POLY_ENC = 50      # licon.8: poly enclosure of poly licon
LICON_POLY_ENC2 = 80     # licon.8a: poly enclosure of poly licon on one of two adjacent sides
NPC_ENC_LICON = 100      # licon.9: npc enclosure of poly licon
LICON_POLY_DIFF = 190    # licon.14: poly licon to diff spacing
NPC_GATE_SPACE = 90      # npc.4: npc to gate spacing
NPC_W = 270              # npc.1: min npc width

# --- li1 and mcon
LI_W = 170               # li.1: min li width
LI_SPACE = 170           # li.3: min li spacing
LI_ENC_LICON2 = 80       # li.5: li enclosure of licon on two adjacent edges
MCON = 170               # ct.1_a/b: mcon is 0.17 square
MCON_SPACE = 190         # ct.2: min mcon spacing
LI_ENC_MCON2 = 0         # ct.4: mcon covered by li (no enclosure asked)

# --- met1, via, met2
M1_W = 140               # m1.1
M1_SPACE = 140           # m1.2
M1_ENC_MCON = 30         # m1.4
M1_ENC_MCON2 = 60        # m1.5: on two adjacent edges
M1_AREA = 83000          # m1.6: min area, nm^2 (0.083 um^2)
VIA = 150                # via.1a: via is 0.15 square
VIA_SPACE = 170          # via.2
M1_ENC_VIA = 55          # via.4a
M1_ENC_VIA2 = 85         # via.5a: on two adjacent edges
M2_W = 140               # m2.1
M2_SPACE = 140           # m2.2
M2_ENC_VIA = 55          # m2.4
M2_ENC_VIA2 = 85         # m2.5: on two adjacent edges
M2_AREA = 67600          # m2.6: min area, nm^2
VIA2 = 200               # via2.1a: via2 is 0.2 square
M2_ENC_VIA2_LO = 40      # via2.4: m2 enclosure of via2
M2_ENC_VIA2_HI = 85      # via2.4a (Magic): m2 enclosure of via2 in one direction
M3_ENC_VIA2 = 65         # m3.4: m3 enclosure of via2
M3_ENC_VIA2_HI = 85      # via2.5: m3 enclosure of via2 on two adjacent edges
M3_W = 300               # m3.1: min m3 width
LI_AREA = 56100          # li.6: min li area, nm^2
M3_AREA = 240000         # m3.6: min m3 area, nm^2

# --- via3, met4 and the MiM capacitor (capm)
# Where Magic's full rules ask more than the KLayout deck, Magic's number is taken, since signoff
# runs both.
VIA3 = 200               # via3.1_a: via3 is 0.2 square
VIA3_SPACE = 200         # via3.2
M3_ENC_VIA3 = 60         # via3.4
M3_ENC_VIA3_2 = 90       # via3.5: on two adjacent edges
M4_ENC_VIA3 = 65         # m4.3
M4_W = 300               # m4.1
M4_AREA = 240000         # m4.4a: min area, nm^2
M3_SPACE = 300           # m3.2
M3_WIDE_SPACE = 400      # m3.3cd: to met3 over 3 um wide (a MiM bottom plate)
M4_SPACE = 300           # m4.2
CAPM_M3_ENC = 140        # capm.3: met3 (the bottom plate) encloses capm
CAPM_VIA3_ENC = 140      # capm.4: capm encloses via3
CAPM_VIA3_SPACE = 140    # capm.5: capm to a via3 outside it
CAPM_VIA2_SPACE = 100    # capm.8 (Magic): via2 to capm
CAPM_M3_SPACE = 1340     # capm.11 (Magic): capm to met3 that is not its own plate (KLayout: 0.5)
BOT_PLATE_SPACE = 1200   # capm.2b, capm.2b_a: a bottom plate to another plate or to other met3

# --- the precision poly resistor (res_xhigh_po: poly under urpm, body marked poly.rs)
RPO_LICON_W = 190        # licon.1b: the resistor head's contact slot is 0.19 wide
RPO_LICON_L = 2000       # licon.1c: and 2.0 long
RPO_POLY_ENC = 80        # licon.8a: poly past the slot at the resistor's end
RPO_HEAD = RPO_LICON_L + RPO_POLY_ENC   # poly of one head, outside the body marker
RPO_LI_PAST = 80         # li.5: li1 past the slot's ends (Magic: licon.1c + li.5 = 2.16 um)
URPM_ENC = 200           # rpm.3: urpm encloses the resistor's poly
URPM_W = 1270            # urpm.1a: min urpm width
NPC_ENC_RPO = 95         # npc over the resistor's poly, as Magic's GDS output draws it around xpc
RPO_SPACE = 210          # poly.2 (Magic: between precision resistors)
RPO_DIFF_SPACE = 480     # poly.9 (Magic): resistor poly to diffusion or tap

# --- implants and thresholds
IMPLANT_ENC = 125        # psd.5a / nsd.5a: implant enclosure of diff or tap
IMPLANT_W = 380          # nsd.1 / psd.1: min implant width
IMPLANT_SPACE = 380      # nsd.2 / psd.2: min implant spacing
LVTN_ENC_GATE = 180      # lvtn.4b: lvtn enclosure of an lvt gate
LVTN_W = 380             # lvtn.1a: min lvtn width
LVTN_GATE_L = 350        # poly.1b: min lvtn gate width (the nfet_01v8_lvt bins start at 0.15 um)

# --- derived pitches of this library (chosen, not kit rules)
SD = 290                 # source/drain region between gates: licon + 2 x 60 (licon.11 asks 55)
M1_COL = 290             # met1 over a source/drain column: a via1 fits with 70 nm (via.4a) each side
M2_TRACK_W = 300         # met2 bus: via1 + 75 nm each side (m2.4), long in x (m2.5)
M2_TRACK_PITCH = 500     # 300 wide + 200 apart (m2.2 asks 140)
BAR_H = 350              # poly gate bar: licon + 90 each side (licon.8, licon.8a)
LI_BAR_H = 250           # li1 over the gate bar: licon + 40 each side, 80 at the ends (li.5)
M1_BAR_H = 290           # met1 over the gate bar: mcon + 60 each side (m1.5)
RING_GAP = 400           # from any drawn shape of the core to the guard ring's tap (difftap.3 + margin)
# A ring's side strip ends on the inner edge of a long strip, whose cuts sit 60 nm inside that edge
# (licon.5c, m1.5), so the side strip's end cuts keep licon.2 and ct.2 across it: max(50, 70).
RING_SIDE_INSET = max(LICON_SPACE - 2 * LICON_DIFF_ENC2, MCON_SPACE - 2 * M1_ENC_MCON2)

# --- the block grid: met2 and met4 rows, met3 columns, one pitch for all three
BLOCK_WIRE = 300         # m3.1, m4.1 (m2.1 asks 140)
BLOCK_CUTS = {"via": VIA, "via2": VIA2, "via3": VIA3}
CUT_SPACE = {"via": VIA_SPACE, "via2": 200, "via3": VIA3_SPACE}     # via.2, via2.2, via3.2
# One square pad on every metal of every block via: via3 with via3.5's 90 nm, the largest enclosure
# on two adjacent edges that any of them asks (via.5a, m2.5, via2.4a in Magic, via2.5, m4.3). A wire
# ends a half pad past its point, flush with the pad: a 5 nm step there failed via2.5.
BLOCK_PAD = VIA3 + 2 * M3_ENC_VIA3_2
BLOCK_SPACE = {"met2": M2_SPACE, "met3": M3_SPACE, "met4": M4_SPACE}
BLOCK_PITCH = BLOCK_PAD + max(BLOCK_SPACE.values())
BLOCK_EXTENSION = BLOCK_PAD // 2
# Block wires keep this far from a primitive's bounding box: capm.2b's 1.2 um from a MiM bottom
# plate's tab, the widest any edge asks, and half a pad.
BLOCK_HALO = BOT_PLATE_SPACE + BLOCK_EXTENSION


def snap(v):
    """Round a length in nm to the 5 nm manufacturing grid."""
    return int(round(v / GRID)) * GRID


def from_um(um):
    """A length in um, as a parameter gives it, in nm on the grid."""
    return snap(float(um) * 1000)


def check_grid(*values):
    for v in values:
        if int(v) % GRID:
            raise ValueError(f"{v} nm is off the {GRID} nm manufacturing grid")
