# IHP SG13G2 GDS layers (layer, datatype), drawing purpose
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

NAMES = {
    ACTIV: "Activ", CONT: "Cont", NSD_BLOCK: "nSD.block", PSD: "pSD", NWELL: "NWell",
    PWELL_BLOCK: "PWell.block", METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3",
    METAL4: "Metal4", METAL5: "Metal5", TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2",
}
