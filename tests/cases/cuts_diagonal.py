"""Small cells drawn by us for the second-cut search of `udon-audit yield` (issue 33).

    cuts_diagonal: an li1 strip and a met1 strip joined by two mcons that sit diagonally, 0.17 um apart in x
        and 0.09 um in y (0.192 um at the corners, over the 0.19 mcon spacing): the connection of dlxtp_1 in
        issue 33, drawn alone. damage "first" or "second" drops that mcon. Each cut's place is the only one
        in the shapes where a second cut fits beside the other: not in line with it, diagonal.
    cuts_square: one mcon in the middle of an li1 square 0.48 um wide under a met1 square enclosing it by
        0.06: no room beside the cut, but two cuts fit at opposite corners if it moves (0.14 apart in x and in
        y, 0.198 um), and never in line (0.31 < 0.36 um apart).
build(path, name, damage) writes the cell to GDS at test time.
"""
import klayout.db as kdb

from udon_audit import layers as L

MCONS = [(2.225, 1.485, 2.395, 1.655), (2.565, 1.745, 2.735, 1.915)]
CELLS = {
    "cuts_diagonal": {L.LI1: [(2.225, 0.36, 2.735, 2.36)], L.MET1: [(2.195, 1.425, 6.385, 1.975)], L.MCON: MCONS},
    "cuts_square": {L.LI1: [(0.0, 0.0, 0.48, 0.48)], L.MET1: [(-0.06, -0.06, 0.54, 0.54)],
                    L.MCON: [(0.155, 0.155, 0.325, 0.325)]},
}


def build(path, name="cuts_diagonal", damage=None):
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(name)
    for ld, boxes in CELLS[name].items():
        if ld == L.MCON and damage is not None:
            boxes = [b for i, b in enumerate(boxes) if i != {"first": 0, "second": 1}[damage]]
        for b in boxes:
            cell.shapes(ly.layer(*ld)).insert(kdb.DBox(*b))
    ly.write(str(path))
    return path
