"""Wells: the nwell band at the platform's fixed y, unbroken across the cell; the tap policy.

Nwell (64/20): in a row of height h the nwell must cover x in [0, W] from the platform's nwell
lower edge y (measured on the kit tap cell, ctx.platform.nwell_y) to the top of the row; a row
flipped in a multi-height cell (VGND-VPWR-VGND) mirrors that band about the row's middle, so a
double-height cell needs nwell from nwell_y to 2h - nwell_y.
    wells.nwell_gap    part of that band without nwell (one finding per gap, its box in um)
    wells.nwell_edge   nwell inside the cell outside that band (e.g. a lower edge below nwell_y)

Tap policy: taps come only from the kit's tap cells, placed by the platform's tapcell.tcl every
`-distance` um (ctx.platform.tap_distance) in a checkerboard, so every tap lies outside the cells.
    wells.own_tap       a cell carrying tap (65/44) of its own: a P+ tap in pwell or an N+ tap in
                        nwell, contacted (licon) or not
    wells.tap_distance  diff (65/20) farther than tap_distance from both cell sides: no external
                        tap can be guaranteed within that distance
Tap cells are exempt from both tap rules: a cell whose LEF CLASS is CORE WELLTAP (the kit's
tap_*, tapvgnd*, tapvpwrvgnd_1 and the lpflow_*isowell_tap_* cells) or whose name is the
platform's tap cell (config.mk TAP_CELL_NAME).
"""
import klayout.db as db

from .. import layers
from ..context import gds_region
from . import Finding
from ._geom import box_um

NAME = "wells"


def is_tap_cell(macro, tap_cell_name):
    return macro.name == tap_cell_name or (macro.cls or "").upper().split() == ["CORE", "WELLTAP"]


def nwell_bands(height, row_h, nwell_y):
    """Required nwell y-intervals (dbu) of a cell of that height made of rows of row_h."""
    bands = []
    for k in range(max(1, round(height / row_h))):
        y0 = k * row_h
        bands.append((y0 + nwell_y, y0 + row_h) if k % 2 == 0 else (y0, y0 + row_h - nwell_y))
    merged = []
    for a, b in bands:
        if merged and a <= merged[-1][1]:
            merged[-1] = (merged[-1][0], b)
        else:
            merged.append((a, b))
    return merged


def check_wells(layout, cell, width, height, row_h, nwell_y, tap_distance, is_tap):
    """Findings for cell (klayout Cell in layout); all lengths in dbu."""
    dbu = layout.dbu
    out = []
    nw = gds_region(layout, cell, layers.NWELL)
    bands = db.Region()
    for y1, y2 in nwell_bands(height, row_h, nwell_y):
        bands.insert(db.Box(0, y1, width, y2))
    for gap in (bands - nw).merged().each():
        b = gap.bbox()
        out.append(Finding(NAME, "wells.nwell_gap",
                           f"no nwell over x {b.left*dbu:.3f}..{b.right*dbu:.3f}, y {b.bottom*dbu:.3f}.."
                           f"{b.top*dbu:.3f} um (needed from y={nwell_y*dbu:.3f} across the cell)",
                           box_um(b, dbu)))
    stray = (nw & db.Region(db.Box(0, 0, width, height))) - bands
    for p in stray.merged().each():
        b = p.bbox()
        out.append(Finding(NAME, "wells.nwell_edge",
                           f"nwell outside the fixed band (lower edge must be y={nwell_y*dbu:.3f} um)",
                           box_um(b, dbu)))
    if is_tap:
        return out
    tap = gds_region(layout, cell, layers.TAP)
    licon = gds_region(layout, cell, layers.LICON)
    for p in tap.each():
        b = p.bbox()
        kind = "N+ tap in nwell" if not (db.Region(p) & nw).is_empty() else "P+ tap in pwell"
        cont = "contacted " if not (db.Region(p) & licon).is_empty() else ""
        out.append(Finding(NAME, "wells.own_tap",
                           f"cell carries its own {cont}{kind}; taps must come from the kit tap cells",
                           box_um(b, dbu)))
    for p in gds_region(layout, cell, layers.DIFF).each():
        b = p.bbox()
        far = width / 2 if b.left <= width / 2 <= b.right else \
            max(min(b.left, width - b.left), min(b.right, width - b.right))
        if far > tap_distance:
            out.append(Finding(NAME, "wells.tap_distance",
                               f"diff {far*dbu:.3f} um from the nearest cell side, more than the tap "
                               f"distance {tap_distance*dbu:g} um", box_um(b, dbu)))
    return out


def run(ctx, cell):
    m = ctx.macro(cell)
    p = ctx.platform
    d = ctx.to_dbu
    return check_wells(ctx.layout, ctx.cell(cell), d(m.size[0]), d(m.size[1]), d(p.row_height),
                       d(p.nwell_y), d(p.tap_distance), is_tap_cell(m, p.tap_cell))
