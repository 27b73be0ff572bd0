# SKY130 rules that the drawing engine builds to, in 5 nm units.
# Names follow the kit's periphery rule table; standard-cell values apply under areaid.standardc.

GRID = 1

# DIFFUSION
DIFF_WIDTH = 30                 # difftap.1
DIFF_SPACING = 54               # difftap.3
NWELL_ENCLOSES_PDIFF = 36       # difftap.8
NWELL_TO_NDIFF = 68             # difftap.9
NWELL_ENCLOSES_NTAP = 36        # difftap.10
STANDARD_CELL_LEAST_WIDTH = {"n": 72, "p": 84}  # 0.36 and 0.42 um

# POLY
POLY_WIDTH = 30                 # poly.1a
POLY_SPACING = 42               # poly.2
POLY_TO_DIFF = 15               # poly.4
DIFF_EXTENDS_GATE = 50          # poly.7
POLY_ENDCAP = 26                # poly.8

# CONTACTS
LICON = 34                      # licon.1
LICON_SPACING = 34              # licon.2
DIFF_ENCLOSES_LICON = 8         # licon.5a
DIFF_ENCLOSES_LICON_END = 12    # licon.5c
TAP_ENCLOSES_LICON_END = 24     # licon.7
POLY_ENCLOSES_LICON = 10        # licon.8
POLY_ENCLOSES_LICON_END = 16    # licon.8a
LICON_TO_GATE = 10              # licon.11a, standard cells
POLY_LICON_TO_DIFF = 38         # licon.14
NPC_ENCLOSES_POLY_LICON = 20    # licon.15
NPC_SPACING = 54                # npc.2

# LOCAL INTERCONNECT
LI_WIDTH = 34                   # li.1
LI_SPACING = 34                 # li.3
LI_ENCLOSES_LICON_END = 16      # li.5
MCON = 34                       # ct.1
MCON_SPACING = 38               # mcon.2
MET1_WIDTH = 28                 # met1.1
MET1_SPACING = 28               # met1.2
MET1_ENCLOSES_MCON = 6          # met1.4
MET1_ENCLOSES_MCON_END = 12     # met1.5
MET1_AREA = 3320                # met1.6, 0.083 um2 in square grid units
MET1_TRACK = 68                 # the met1 pitch of the kit's hd technology LEF

# VIA TO METAL2
VIA = 30                        # via.1a
MET1_ENCLOSES_VIA = 11          # via.4a
MET1_ENCLOSES_VIA_END = 17      # via.5a

# IMPLANTS
IMPLANT_WIDTH = 76              # nsd.1, psd.1
IMPLANT_ENCLOSES_DIFF = 25      # nsd.5a, psd.5a

# LATCH-UP
TAP_DISTANCE = 3000             # LU.2, 15 um

CONTACTED_GATE_PITCH = POLY_WIDTH + 2 * LICON_TO_GATE + LICON
