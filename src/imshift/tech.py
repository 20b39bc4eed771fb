"""IHP SG13G2 layers and the layout rules that our generators use.

Values are in um, from the SG13G2 Layout Rules (chapter 5 and section 7.2).
"""
import os
from pathlib import Path

KIT = "ihp-sg13g2"

# grid
GRID = 0.005
DBU = 0.001

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "prBoundary": (189, 4),
    # fill, which the density rules count with the drawn layer
    "Activ.filler": (1, 22),
    "GatPoly.filler": (5, 22),
    "Metal1.filler": (8, 22),
    "Metal2.filler": (10, 22),
    "Metal3.filler": (30, 22),
    "Metal4.filler": (50, 22),
    "Metal5.filler": (67, 22),
    "TopMetal1.filler": (126, 22),
    # what keeps fill away: the kit's exclusion layers and the layers that fill rules name
    "Activ.nofill": (1, 23),
    "GatPoly.nofill": (5, 23),
    "nSD.block": (7, 21),
    "Metal1.nofill": (8, 23),
    "Metal1.slit": (8, 24),
    "Metal2.nofill": (10, 23),
    "Metal2.slit": (10, 24),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "nBuLay": (32, 0),
    "PWell.block": (46, 21),
    "NoMetFiller": (160, 0),
}

# NWell
NW_A = 0.62
NW_B = 0.62
NW_B1 = 1.80
NW_C = 0.31
NW_C1 = 0.62
NW_D = 0.31
NW_D1 = 0.62
NW_E = 0.24
NW_E1 = 0.62
NW_F = 0.24
NW_F1 = 0.62

# Activ
ACT_A = 0.15
ACT_B = 0.21
ACT_C = 0.23
ACT_D = 0.122

# ThickGateOx
TGO_A = 0.27
TGO_B = 0.27
TGO_C = 0.34
TGO_D = 0.34
TGO_E = 0.86
TGO_F = 0.86

# GatPoly
GAT_A = 0.13
GAT_A1 = 0.13
GAT_A2 = 0.13
GAT_A3 = 0.45
GAT_A4 = 0.40
GAT_B = 0.18
GAT_B1 = 0.25
GAT_C = 0.18
GAT_D = 0.07
GAT_E = 0.09

# pSD
PSD_A = 0.31
PSD_B = 0.31
PSD_C = 0.18
PSD_C1 = 0.03
PSD_D = 0.18
PSD_D1 = 0.03
PSD_I = 0.30
PSD_I1 = 0.40
PSD_J = 0.30
PSD_J1 = 0.40
PSD_K = 0.25

# Cont
CNT_A = 0.16
CNT_B = 0.18
CNT_C = 0.07
CNT_D = 0.07
CNT_E = 0.14
CNT_F = 0.11
CNT_G1 = 0.09
CNT_G2 = 0.09

# Metal1
M1_A = 0.16
M1_B = 0.18
M1_C = 0.00
M1_C1 = 0.05
M1_D = 0.09
M1_E = 0.22

# Via1
V1_A = 0.19
V1_B = 0.22
V1_C = 0.01
V1_C1 = 0.05

# Metal2
M2_A = 0.20
M2_B = 0.21
M2_C = 0.005
M2_C1 = 0.05
M2_D = 0.144
M2_E = 0.24

# Metal1 and Metal(n) global density, %
M1_J = 35.0
M1_K = 60.0
MN_J = 35.0
MN_K = 60.0

# Activ:filler (AFIL_G and AFIL_G1 in %)
AFIL_A = 5.00
AFIL_A1 = 1.00
AFIL_B = 0.42
AFIL_C = 1.10
AFIL_C1 = 0.42
AFIL_D = 1.00
AFIL_E = 1.00
AFIL_G = 35.0
AFIL_G1 = 55.0
AFIL_I = 1.50

# GatPoly:filler (GFIL_G in %)
GFIL_A = 5.00
GFIL_B = 0.70
GFIL_C = 0.80
GFIL_D = 1.10
GFIL_E = 1.10
GFIL_F = 1.10
GFIL_G = 15.0
GFIL_J = 0.18

# Metal(n):filler
MFIL_A1 = 1.00
MFIL_A2 = 5.00
MFIL_B = 0.42
MFIL_C = 0.42
MFIL_D = 1.00


class KitError(RuntimeError):
    pass


def kit_root(name=KIT):
    """The kit's folder under $PDK_ROOT; only the kit we draw for is accepted."""
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported: imshift draws for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"{path} does not exist: install {KIT} under $PDK_ROOT")
    return path


def snap(value):
    """Round to the 5 nm drawing grid."""
    return round(round(value / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
