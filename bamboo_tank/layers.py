# SG13G2 layers

# GDS layer and datatype of each drawing layer that the generators draw and the checks read,
# from the kit's KLayout layer properties, sg13g2.lyp
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "PolyRes": (128, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}


def named(name):
    """A layer as (name, layer, datatype)."""
    return (name, *LAYERS[name])
