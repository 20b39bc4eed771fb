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
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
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
