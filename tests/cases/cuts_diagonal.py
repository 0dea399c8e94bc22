"""Small cells drawn by us for the second-cut search of `udon-audit yield` (issue 33).

    cuts_diagonal: an li1 strip and a met1 strip joined by two mcons that sit diagonally, 0.17 um apart in x
        and 0.09 um in y (0.192 um at the corners, over the 0.19 mcon spacing): the connection of dlxtp_1 in
        issue 33, drawn alone. damage "first" or "second" drops that mcon. Each cut's place is the only one
        in the shapes where a second cut fits beside the other: not in line with it, diagonal.
    cuts_square: one mcon in the middle of an li1 square 0.48 um wide under a met1 square enclosing it by
        0.06: no room beside the cut, but two cuts fit at opposite corners if it moves (0.14 apart in x and in
        y, 0.198 um), and never in line (0.31 < 0.36 um apart).
    cuts_corner: two poly contacts 0.175 apart in a poly shape that encloses the first by only 0.06 on its left
        and, under its right part, below it, but goes on below its left part: less than the 0.08 of licon.8a
        on two adjacent sides, legal as Magic checks it (corner by corner: the poly goes on past the
        bottom-left corner). damage "second" drops the right cut: the first one's place is room for it only
        by that rule, not by a box of the enclosures.
    cuts_tap: two licons in a tap strip as wide as they are (the kit's tap_1): a tap contact is enclosed by
        0.12 in one direction and need not be on the sides (licon.7), where a diffusion contact would want
        0.04 all round (licon.5a). damage "first" drops the lower licon: its place is room for a second cut.
build(path, name, damage) writes the cell to GDS at test time.
"""
import klayout.db as kdb

from udon_audit import layers as L

MCONS = [(2.225, 1.485, 2.395, 1.655), (2.565, 1.745, 2.735, 1.915)]
CELLS = {
    "cuts_diagonal": {L.LI1: [(2.225, 0.36, 2.735, 2.36)], L.MET1: [(2.195, 1.425, 6.385, 1.975)], L.MCON: MCONS},
    "cuts_square": {L.LI1: [(0.0, 0.0, 0.48, 0.48)], L.MET1: [(-0.06, -0.06, 0.54, 0.54)],
                    L.MCON: [(0.155, 0.155, 0.325, 0.325)]},
    "cuts_tap": {L.TAP: [(0.145, 1.525, 0.315, 2.4)], L.LI1: [(0.085, 1.47, 0.375, 2.455)],
                 L.LICON: [(0.145, 1.645, 0.315, 1.815), (0.145, 2.065, 0.315, 2.235)]},
    "cuts_corner": {L.POLY: [(0.94, 0.94, 1.9, 1.47), (0.94, 0.7, 1.1, 1.0)], L.LI1: [(0.92, 1.0, 1.62, 1.17)],
                    L.LICON: [(1.0, 1.0, 1.17, 1.17), (1.345, 1.0, 1.515, 1.17)]},
}


def build(path, name="cuts_diagonal", damage=None):
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(name)
    for ld, boxes in CELLS[name].items():
        if ld in (L.MCON, L.LICON) and damage is not None:
            boxes = [b for i, b in enumerate(boxes) if i != {"first": 0, "second": 1}[damage]]
        for b in boxes:
            cell.shapes(ly.layer(*ld)).insert(kdb.DBox(*b))
    ly.write(str(path))
    return path
