"""Tiny GDS for the lefgrid_* cells of lefgrid_cells.lef (made at test time, never committed).

write_gds(path, **damage) writes lefgrid_inv (1.38 x 2.72) and lefgrid_dbl (1.38 x 5.44):
met1/li1 rails, li1 pins A and Y on li1 track crossings, one internal li1 piece (under OBS),
labels on 67/5 and 68/5, prBoundary 235/4. Keyword arguments damage the copy:
  a_box=(x1, y1, x2, y2) um   moves pin A's li1 in lefgrid_inv
  dbl_rail_nets=(n0, n1, n2)  labels of the lefgrid_dbl rails at y = 0, 2.72, 5.44
"""
from pathlib import Path

import klayout.db as db

LEF = Path(__file__).with_suffix(".lef")
W = 1.38
ROW = 2.72
LI1, LI1_LABEL, MET1, MET1_LABEL, PRB, AREA = (67, 20), (67, 5), (68, 20), (68, 5), (235, 4), (81, 4)


def _box(cell, ly, lay, x1, y1, x2, y2):
    cell.shapes(ly.layer(*lay)).insert(db.DBox(x1, y1, x2, y2))


def _text(cell, ly, lay, s, x, y):
    cell.shapes(ly.layer(*lay)).insert(db.DText(s, x, y))


def _cell(ly, name, rows, rail_nets, a_box):
    c = ly.create_cell(name)
    h = rows * ROW
    for lay in (PRB, AREA):
        _box(c, ly, lay, 0, 0, W, h)
    for k, net in enumerate(rail_nets):
        y = k * ROW
        _box(c, ly, MET1, 0, y - 0.24, W, y + 0.24)
        _box(c, ly, LI1, 0, y - 0.085, W, y + 0.085)
        _text(c, ly, MET1_LABEL, net, 0.23, y)
    _box(c, ly, LI1, *a_box)
    _text(c, ly, LI1_LABEL, "A", (a_box[0] + a_box[2]) / 2, (a_box[1] + a_box[3]) / 2)
    _box(c, ly, LI1, 1.05, 0.30, 1.25, 2.40)
    _text(c, ly, LI1_LABEL, "Y", 1.15, 1.19)
    if rows == 1:
        _box(c, ly, LI1, 0.12, 0.50, 0.32, 0.90)   # internal li1, under OBS
    return c


def write_gds(path, a_box=(0.52, 1.02, 0.86, 1.36), dbl_rail_nets=("VGND", "VPWR", "VGND")):
    ly = db.Layout()
    ly.dbu = 0.001
    _cell(ly, "lefgrid_inv", 1, ("VGND", "VPWR"), a_box)
    _cell(ly, "lefgrid_dbl", 2, dbl_rail_nets, (0.52, 1.02, 0.86, 1.36))
    ly.write(str(path))
    return Path(path)
