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
