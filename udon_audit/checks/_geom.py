"""Small geometry helpers shared by the abutment, wells and pin_access checks (klayout.db, dbu ints)."""
import re

import klayout.db as db

BIG = 10 ** 8   # dbu; "infinite" for scan lines


def y_spans(region, x1, x2):
    """Merged y-intervals [(y1, y2)] that region touches within x1 <= x < x2 (a vertical strip)."""
    strip = region & db.Region(db.Box(x1, -BIG, x2, BIG))
    return _merge([(p.bbox().bottom, p.bbox().top) for p in strip.merged().each()])


def full_width_bands(region, x1, x2):
    """y-intervals over which region covers the whole of [x1, x2]."""
    hole = db.Region(db.Box(x1, -BIG, x2, BIG)) - region
    gaps = _merge([(p.bbox().bottom, p.bbox().top) for p in hole.merged().each()])
    out, y = [], -BIG
    for g1, g2 in gaps:
        if g1 > y:
            out.append((y, g1))
        y = max(y, g2)
    if y < BIG:
        out.append((y, BIG))
    return [b for b in out if b[0] > -BIG and b[1] < BIG]


def _merge(spans):
    out = []
    for a, b in sorted(spans):
        if out and a <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    return out


def box_um(b, dbu):
    """[x1, y1, x2, y2] in um of a klayout Box (dbu)."""
    return [round(b.left * dbu, 4), round(b.bottom * dbu, 4), round(b.right * dbu, 4), round(b.top * dbu, 4)]


def rule_id(tool, text):
    """'magic:met1.2' from 'Metal1 spacing < 0.14um (met1.2)'; klayout categories are ids already."""
    m = re.search(r"\(([^()]+)\)\s*$", text or "")
    return f"{tool}:{m.group(1) if m else (text or '?').strip()}"


def rail_bands(rails, layer, row_h, rows):
    """[(rail, y1, y2)] um of the platform rails on layer at every row boundary of a cell `rows` high:
    boundary k carries the rail of y=0 when k is even, the rail of y=row_h when k is odd."""
    out = []
    for r in rails:
        if r.layer != layer:
            continue
        first = 0 if r.y1 < row_h / 2 else 1
        for k in range(first, rows + 1, 2):
            shift = (k - first) * row_h
            out.append((r, round(r.y1 + shift, 6), round(r.y2 + shift, 6)))
    return out
