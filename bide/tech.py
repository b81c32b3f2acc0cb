"""SG13G2 technology data for bf33."""

# Layers by the kit's names, as (GDS layer, datatype)
LAYERS = {
    "Activ.drawing": (1, 0),
    "GatPoly.drawing": (5, 0),
    "Cont.drawing": (6, 0),
    "Metal1.drawing": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD.drawing": (14, 0),
    "Via1.drawing": (19, 0),
    "Metal2.drawing": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2.drawing": (29, 0),
    "Metal3.drawing": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell.drawing": (31, 0),
    "ThickGateOx.drawing": (44, 0),
    "prBoundary.boundary": (189, 4),
}

# Rule values in nm, keyed by rule name of "SG13G2 Layout Rules", section 5 and 7
RULES = {
    # Activ
    "Act.a": 150,    # width
    "Act.b": 210,    # space
    "Act.c": 230,    # drain/source extension past the gate
    # ThickGateOx
    "TGO.a": 270,    # extension over Activ
    "TGO.c": 340,    # extension over a gate
    "TGO.e": 860,    # space
    "TGO.f": 860,    # width
    # GatPoly
    "Gat.a3": 450,   # 3.3 V NFET length
    "Gat.a4": 400,   # 3.3 V PFET length
    "Gat.b": 180,    # space
    "Gat.b1": 250,   # space between unrelated 3.3 V gates
    "Gat.c": 180,    # end cap past Activ
    "Gat.d": 70,     # space to Activ
    # NWell
    "NW.a": 620,     # width
    "NW.c1": 620,    # enclosure of P+Activ in ThickGateOx
    "NW.d1": 620,    # space to N+Activ in ThickGateOx
    "NW.e1": 620,    # enclosure of an NWell tie in ThickGateOx
    "NW.f1": 620,    # space to a substrate tie in ThickGateOx
    # pSD
    "pSD.a": 310,    # width
    "pSD.b": 310,    # space
    "pSD.c": 180,    # enclosure of P+Activ in NWell
    "pSD.c1": 30,    # enclosure of P+Activ in PWell
    "pSD.d": 180,    # space to N+Activ in PWell
    "pSD.d1": 30,    # space to N+Activ in NWell
    "pSD.i1": 400,   # enclosure of a PFET gate in ThickGateOx
    "pSD.j1": 400,   # space to an NFET gate in ThickGateOx
    # Cont
    "Cnt.a": 160,    # width
    "Cnt.b": 180,    # space
    "Cnt.c": 70,     # Activ enclosure
    "Cnt.d": 70,     # GatPoly enclosure
    "Cnt.e": 140,    # contact on GatPoly to Activ
    "Cnt.f": 110,    # contact on Activ to GatPoly
    "Cnt.g2": 90,    # pSD overlap of a contact on pSD Activ
    # Metal1
    "M1.a": 160,     # width
    "M1.b": 180,     # space
    "M1.c1": 50,     # endcap enclosure of Cont
    "M1.e": 220,     # space beside a line wider than 0.3 um
    # Via1 and Metal2
    "V1.a": 190,     # width
    "V1.b": 220,     # space
    "V1.c": 10,      # Metal1 enclosure
    "V1.c1": 50,     # Metal1 endcap enclosure
    "M2.a": 200,     # width
    "M2.b": 210,     # space
    "M2.c": 5,       # Metal2 enclosure of Via1
    "M2.c1": 50,     # Metal2 endcap enclosure of Via1
    # Latch-up
    "LU.a": 20000,   # P+Activ in NWell to an NWell tie
    "LU.b": 20000,   # N+Activ in PWell to a substrate tie
}

# M1.e applies beside Metal1 wider than this
WIDE_METAL1 = 300

# Least areas in um2
AREAS = {
    "Act.d": 0.122,
    "Gat.e": 0.09,
    "pSD.k": 0.25,
    "M1.d": 0.09,
    "M2.d": 0.144,
}

# Grid and routing pitches of the tech LEF, in nm
GRID = 5
METAL1_PITCH = 420
METAL2_PITCH = 480
METAL3_PITCH = 420
DBU_PER_UM = 1000


def um(value_nm):
    """Convert nm to um."""
    return value_nm / DBU_PER_UM
