# ----------------------------------------------------------------------
# sg13g2.py   IHP SG13G2 layers, rules and device names
# ----------------------------------------------------------------------

NAME = "sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
DBU = 0.001
GRID = 0.005

# ----------------------------------------------------------------------
# GDS layers (layer, datatype)
# ----------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "MIM":        (36, 0),
    "Substrate":  (40, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "HeatTrans":  (51, 0),
    "Via4":       (66, 0),
    "Metal5":     (67, 0),
    "EXTBlock":   (111, 0),
    "TopVia1":    (125, 0),
    "TopMetal1":  (126, 0),
    "Vmim":       (129, 0),
    "TopVia2":    (133, 0),
    "TopMetal2":  (134, 0),
}

# Port pins and labels sit on the metal's pin (2) and text (25) datatypes.
PIN_DATATYPE = 2
LABEL_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# ----------------------------------------------------------------------
# Design rules (um), named as in the SG13G2 layout rules
# ----------------------------------------------------------------------

RULES = {
    "Act.a":   0.15,    # Activ width
    "Act.b":   0.21,    # Activ space
    "Act.c":   0.23,    # Activ source/drain extension past GatPoly
    "Gat.a1":  0.13,    # 1.2 V NFET channel length
    "Gat.b":   0.18,    # GatPoly space
    "Gat.c":   0.18,    # GatPoly end cap over Activ
    "Gat.d":   0.07,    # GatPoly space to Activ
    "Gat.e":   0.09,    # GatPoly area (um2)
    "pSD.a":   0.31,    # pSD width
    "pSD.c1":  0.03,    # pSD enclosure of P+Activ in PWell
    "pSD.d":   0.18,    # pSD space to unrelated N+Activ in PWell
    "pSD.j":   0.30,    # pSD space to NFET gate
    "Cnt.a":   0.16,    # Cont width, exact
    "Cnt.b":   0.18,    # Cont space
    "Cnt.b1":  0.20,    # Cont space in arrays over 4 by 4
    "Cnt.c":   0.07,    # Activ enclosure of Cont
    "Cnt.d":   0.07,    # GatPoly enclosure of Cont
    "Cnt.e":   0.14,    # Cont on GatPoly space to Activ
    "Cnt.f":   0.11,    # Cont on Activ space to GatPoly
    "M1.a":    0.16,    # Metal1 width
    "M1.b":    0.18,    # Metal1 space
    "M1.c1":   0.05,    # Metal1 end cap enclosure of Cont
    "M1.d":    0.09,    # Metal1 area (um2)
    "M1.e":    0.22,    # Metal1 space beside a line wider than 0.3 um
    "Mn.a":    0.20,    # Metal2 to Metal5 width
    "Mn.b":    0.21,    # Metal2 to Metal5 space
    "Mn.c1":   0.05,    # Metal(n) end cap enclosure of Via(n-1)
    "Mn.d":    0.144,   # Metal(n) area (um2)
    "Mn.e":    0.24,    # Metal(n) space beside a line wider than 0.39 um
    "V1.a":    0.19,    # Via1 width, exact
    "V1.b":    0.22,    # Via1 space
    "V1.c":    0.01,    # Metal1 enclosure of Via1
    "V1.c1":   0.05,    # Metal1 end cap enclosure of Via1
    "Vn.a":    0.19,    # Via2 to Via4 width, exact
    "Vn.b":    0.22,    # Via2 to Via4 space
    "Vn.c":    0.005,   # Metal(n) enclosure of Via(n)
    "Vn.c1":   0.05,    # Metal(n) end cap enclosure of Via(n)
    "LU.b":    20.0,    # N+Activ in PWell to the nearest substrate tie
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
FINGER_WIDTH_RANGE = (0.15, 10.0)
LENGTH_RANGE = (0.13, 10.0)

# Gate recognition of the centroid check and the peer comparison
GATE_LAYERS = ("Activ", "GatPoly")
