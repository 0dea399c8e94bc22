"""Tie cell udon_sc_hd__conb_1: HI (tie-high) and LO (tie-low) in one cell, no gate on a rail.

    x: nfet diode (gate = drain = x, source VGND) holds x near VGND -> pfet (gate x) pulls HI to VPWR
    y: pfet diode (gate = drain = y, source VPWR) holds y near VPWR -> nfet (gate y) pulls LO to VGND
Each output gate is driven by a diode-connected keeper, never by a rail: an ESD or supply event on a
rail reaches no gate oxide directly, and the circuit has one DC state (not a latch), whatever the
load does at power-up. The DC test (characterization/tie.py) replaces a logic test.

Columns (one diffusion each side, gates x and y):
    nfet:  x    | gate x |  VGND  | gate y |  LO
    pfet:  HI   | gate x |  VPWR  | gate y |  y
"""
from . import core
from . import draw as D
from .spec import CellSpec

L = D.L
WIDTH = 1840
C0, C1, C2 = 460, 920, 1380
G_X, G_Y = 690, 1150
PAD_Y = 1580               # gate y contact, right of the diffusion
HI_LEFT = 145              # HI li widened to the li track x=0.23
LO_RIGHT = 1695            # LO li widened to the li track x=1.61


def conb(name):
    cv = D.Canvas(name)
    D.frame(cv, WIDTH)
    ext = D.R["licon"] // 2 + D.R["licon_diff_enc2"]
    dn = D.diff_rect(cv, C0 - ext, C2 + ext, "n", 420)
    dp = D.diff_rect(cv, C0 - ext, C2 + ext, "p", 1000)
    for xg in (G_X, G_Y):
        D.gate(cv, xg)
    D.contact_column(cv, C1, "n", dn, rail="VGND")
    D.contact_column(cv, C1, "p", dp, rail="VPWR")
    sx = D.contact_column(cv, C0, "n", dn, net="x")
    shi = D.contact_column(cv, C0, "p", dp, net="HI")
    slo = D.contact_column(cv, C2, "n", dn, net="LO")
    sy = D.contact_column(cv, C2, "p", dp, net="y")
    # x: gate contact at the left edge, joined to the nfet diode's drain
    px, lx = D.poly_contact(cv, core.PAD0, "x")
    D.poly_bar(cv, px[0], G_X + D.R["poly_w"] // 2)
    cv.add(L.LI1, (sx[0], sx[3], sx[2], D.MID_LI_Y[0]), "x")
    D.li_bar(cv, lx[0], sx[2], "x")
    # y: gate contact right of the diffusion, joined to the pfet diode's drain
    py, ly = D.poly_contact(cv, PAD_Y, "y")
    D.poly_bar(cv, G_Y - D.R["poly_w"] // 2, py[2])
    cv.add(L.LI1, (sy[0], D.MID_LI_Y[1], sy[2], sy[1]), "y")
    D.li_bar(cv, sy[0], ly[2], "y")
    # outputs, widened onto li tracks
    hi = cv.add(L.LI1, (HI_LEFT, shi[1], shi[2], shi[3]), "HI")
    lo = cv.add(L.LI1, (slo[0], slo[1], LO_RIGHT, slo[3]), "LO")
    cv.pin("HI", L.LI1, hi)
    cv.pin("LO", L.LI1, lo)
    return cv


CELLS = [CellSpec(name=f"{core.LIB}__conb_1", function="", inputs=(), outputs=("HI", "LO"),
                  height_um=D.ROW_H / 1000, kit_equivalent="sky130_fd_sc_hd__conb_1", kind="tie",
                  draw=lambda: conb(f"{core.LIB}__conb_1"))]
