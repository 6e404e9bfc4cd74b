# ---------------------------------------------------------------------------
# rules.py   SG13G2 layers and drawing rules in nanometres
# ---------------------------------------------------------------------------

# ===========================================================================
# Layers (GDS layer, datatype)
# ===========================================================================
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

PIN_DATATYPE   = 2
LABEL_DATATYPE = 25

# ===========================================================================
# Rule values (nm)
# ===========================================================================
GRID             = 5
FINGER_MAX       = 10000       # widest finger of the kit's lv MOS model
CONT_SIZE        = 160
POLY_ENC_CONT    = 70
M1_END_CONT      = 50
VIA_SIZE         = 190         # Via1 to Via4
VIA_END          = 50
TOPVIA1_SIZE     = 420
TOPVIA1_TM1_ENC  = 420
TM1_WIDTH        = 1640
NWELL_ENC_ACTIV  = 310
NWELL_GAP        = 3000        # NBL.c between the taps of wells of different nets

# ===========================================================================
# Routing pattern (nm)
# ===========================================================================
BAR_HEIGHT       = 260         # horizontal Metal1 bar for S, D and G
BAR_GAP          = 180
MIN_BAR_LENGTH   = 360         # M1.d, 0.09 um2 at the bar height
SLOT_PITCH       = 420         # vertical Metal2 stubs, 0.21 um apart
STUB_WIDTH       = 200
M2_SPACE         = 210         # M2.b
NEUTRAL_REACH    = 520         # held gate stubs beside diode drains, past their track
TRACK_PITCH      = 500         # horizontal Metal3 tracks
TRACK_WIDTH      = 200
WIDE_TRACKS      = 3           # tracks held by a net that carries the stage current
TRACK_GAP        = 250         # end to end on one track
MIN_TRACK_LENGTH = 800         # Mn.d, 0.144 um2 at the track width
VIA_REACH        = VIA_SIZE // 2 + VIA_END
TILE_GAP         = 220         # Act.b with margin
CHANNEL_MARGIN   = 250
RAIL_WIDTH       = 2000
RAIL_VIA_PITCH   = 3000
RAIL_GAP         = 240         # M1.e beside a rail wider than 0.3 um
TAP_LENGTH       = 780
NTAP_LENGTH      = 1000        # NBL.a wants the buried layer of ntap1 1 um wide
