# ---------------------------------------------------------------------------
# rules.py   SG13G2 layout rules used by the generators
# ---------------------------------------------------------------------------
# Values in um, from the kit's Magic DRC deck. Magic draws a via as the cut
# plus the least Metal2 enclosure, so VIA1 and VIA2 are 0.20 and not 0.19.

GRID = 0.005

# ---------------------------------------------------------------------------
# Front end
# ---------------------------------------------------------------------------
ACTIV_WIDTH        = 0.15    # Act.a
ACTIV_SPACE        = 0.21    # Act.b
ACTIV_PAST_GATE    = 0.23    # Act.c
POLY_WIDTH         = 0.13    # Gat.a
POLY_SPACE         = 0.18    # Gat.b
POLY_PAST_ACTIV    = 0.18    # Gat.c
POLY_TO_ACTIV      = 0.07    # Gat.d
NWELL_WIDTH        = 0.62    # NW.a
NWELL_SPACE        = 0.62    # NW.b
NWELL_OVER_PACTIV  = 0.31    # NW.c
NWELL_TO_NACTIV    = 0.31    # NW.d
NWELL_OVER_NTAP    = 0.24    # NW.e
PTAP_TO_NWELL      = 0.24    # NW.f
PFET_TO_TAP        = 0.33    # pSD.i with pSD.d1
NFET_TO_TAP        = 0.33    # pSD.j with pSD.c1

# ---------------------------------------------------------------------------
# Contacts
# ---------------------------------------------------------------------------
CONT_SIZE          = 0.16    # Cnt.a
CONT_SPACE         = 0.18    # Cnt.b
ACTIV_OVER_CONT    = 0.07    # Cnt.c
POLY_OVER_CONT     = 0.07    # Cnt.d
POLYCONT_TO_ACTIV  = 0.14    # Cnt.e
CONT_TO_GATE       = 0.11    # Cnt.f
M1_ENDCAP          = 0.05    # M1.c1

# ---------------------------------------------------------------------------
# Metals
# ---------------------------------------------------------------------------
M1_WIDTH           = 0.16    # M1.a
M1_SPACE           = 0.18    # M1.b
M1_WIDE_SPACE      = 0.22    # M1.e
M1_AREA            = 0.09    # M1.d
VIA1_SIZE          = 0.20    # V1.a with M2.c
M1_OVER_VIA1       = 0.005   # V1.c less M2.c
VIA_ENDCAP         = 0.045   # V1.c1 less M2.c
M2_WIDTH           = 0.20    # M2.a
M2_SPACE           = 0.21    # M2.b
M2_AREA            = 0.144   # M2.d
VIA2_SIZE          = 0.20    # V2.a with V2.c
M3_WIDTH           = 0.20    # M3.a
M3_SPACE           = 0.21    # M3.b
M3_AREA            = 0.144   # M3.d
VIA3_SIZE          = 0.20    # V3.a with V3.c
M4_WIDTH           = 0.20    # M4.a
M4_SPACE           = 0.21    # M4.b
M4_AREA            = 0.144   # M4.d
VIA4_SIZE          = 0.20    # V4.a with V4.c
M5_WIDTH           = 0.20    # M5.a


def snap(value):
    return round(round(value / GRID) * GRID, 4)
