"""A small cell drawn by us for the yield tests, generous everywhere (no relaxed-rule finding).

    yield_case: li A + met1 A joined by two mcons; poly + li B joined by two licons; a loose li C.
build(path, damage) writes it to GDS at test time; damage is None, "one_mcon" (drop one of the two
mcons) or "li_near" (move li C to 0.175 um from li B: above the kit's 0.17, below the relaxed 0.18).
"""
import klayout.db as kdb

from udon_audit import layers as L

CELL = "yield_case"
SHAPES = {   # um boxes (x1, y1, x2, y2)
    L.LI1: [(0, 0, 1.0, 0.5), (1.5, 0, 2.0, 1.5), (2.5, 0, 3.0, 0.5)],
    L.MET1: [(0, 0, 1.0, 0.5)],
    L.MCON: [(0.1, 0.165, 0.27, 0.335), (0.5, 0.165, 0.67, 0.335)],
    L.POLY: [(1.45, 0.6, 2.05, 1.5)],
    L.LICON: [(1.6, 0.75, 1.77, 0.92), (1.6, 1.15, 1.77, 1.32)],
}
LI_C_NEAR_X = 2.0 + 0.175


def build(path, damage=None):
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(CELL)
    for ld, boxes in SHAPES.items():
        boxes = list(boxes)
        if damage == "one_mcon" and ld == L.MCON:
            boxes = boxes[:1]
        if damage == "li_near" and ld == L.LI1:
            x1, y1, x2, y2 = boxes[2]
            boxes[2] = (LI_C_NEAR_X, y1, LI_C_NEAR_X + x2 - x1, y2)
        li = ly.layer(*ld)
        for b in boxes:
            cell.shapes(li).insert(kdb.DBox(*b))
    ly.write(str(path))
    return path
