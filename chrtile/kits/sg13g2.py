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
    "SalBlock":   (28, 0),
    "PolyRes":    (128, 0),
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
    "V1.b1":   0.29,    # Via1 space, one way, in arrays over 3 by 3
    "Vn.a":    0.19,    # Via2 to Via4 width, exact
    "Vn.b":    0.22,    # Via2 to Via4 space
    "Vn.c":    0.005,   # Metal(n) enclosure of Via(n)
    "Vn.c1":   0.05,    # Metal(n) end cap enclosure of Via(n)
    "Vn.b1":   0.29,    # Via1 to Via4 space, one way, in arrays over 3 by 3
    "LU.b":    20.0,    # N+Activ in PWell to the nearest substrate tie

    # MIM capacitor, TopVia1 and TopMetal1
    "MIM.a":   1.14,    # MIM width
    "MIM.b":   0.60,    # MIM space
    "MIM.c":   0.60,    # Metal5 enclosure of MIM
    "MIM.d":   0.36,    # MIM enclosure of TopVia1
    "MIM.e":   0.60,    # TopMetal1 space to MIM
    "MIM.f":   1.30,    # MIM area per device (um2), least
    "MIM.g":   5625.0,  # MIM area per device (um2), most
    "TV1.a":   0.42,    # TopVia1 width, exact
    "TV1.b":   0.42,    # TopVia1 space
    "TV1.c":   0.10,    # Metal5 enclosure of TopVia1
    "TV1.d":   0.42,    # TopMetal1 enclosure of TopVia1
    "TM1.a":   1.64,    # TopMetal1 width
    "TM1.b":   1.64,    # TopMetal1 space or notch
    "TV2.a":   0.90,    # TopVia2 width, exact
    "TV2.b":   1.06,    # TopVia2 space
    "TV2.c":   0.50,    # TopMetal1 enclosure of TopVia2
    "TV2.d":   0.50,    # TopMetal2 enclosure of TopVia2
    "TM2.a":   2.00,    # TopMetal2 width
    "TM2.b":   2.00,    # TopMetal2 space or notch

    # rppd resistor, SalBlock and EXTBlock
    "Rppd.a":  0.50,    # rppd GatPoly width
    "Rppd.b":  0.18,    # pSD enclosure of rppd GatPoly
    "Rppd.c":  0.20,    # SalBlock space to Cont, exact
    "Rppd.d":  0.18,    # EXTBlock enclosure of rppd GatPoly
    "Rppd.e":  0.50,    # SalBlock length over rppd
    "Sal.c":   0.20,    # SalBlock extension over GatPoly
    "EXTB.c":  0.31,    # EXTBlock space to pSD

    # NWell, PMOS implant and well ties
    "NW.a":    0.62,    # NWell width
    "NW.b":    0.62,    # NWell space or notch, same net
    "NW.c":    0.31,    # NWell enclosure of P+Activ
    "NW.d":    0.31,    # NWell space to external N+Activ
    "NW.e":    0.24,    # NWell enclosure of an NWell tie in N+Activ
    "NW.f":    0.24,    # NWell space to a substrate tie in P+Activ
    "Gat.a2":  0.13,    # 1.2 V PFET channel length
    "Act.d":   0.122,   # Activ area (um2)
    "pSD.b":   0.31,    # pSD space or notch
    "pSD.c":   0.18,    # pSD enclosure of P+Activ in NWell
    "pSD.d1":  0.03,    # pSD space to N+Activ in NWell
    "pSD.i":   0.30,    # pSD enclosure of PFET gate
    "pSD.k":   0.25,    # pSD area (um2)
    "Cnt.g1":  0.09,    # pSD space to Cont on nSD-Activ
    "Cnt.g2":  0.09,    # pSD overlap of Cont on pSD-Activ
    "LU.a":    20.0,    # P+Activ in NWell to the nearest NWell tie
    "LU.d":    6.0,     # NWell tie Activ beyond its last Cont
    "LU.d1":   6.0,     # substrate tie Activ beyond its last Cont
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

# ----------------------------------------------------------------------
# Wide-line spacing thresholds, for the router
# ----------------------------------------------------------------------
RULES.update({
    "M1.e.w":  0.30,    # Metal1 line width above which M1.e applies
    "Mn.e.w":  0.39,    # Metal2 to Metal5 line width above which Mn.e applies
})

# preferred routing direction of each metal
DIRECTIONS = {"Metal1": "v", "Metal2": "h", "Metal3": "v", "Metal4": "h", "Metal5": "v"}
