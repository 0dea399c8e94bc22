"""Geometry for `udon-audit yield`: a cell's layers, its licon/mcon connections, relaxed-rule edge pairs.

All of it is klayout.db Region work on the flattened cell. A connection is a distinct pair of
connected shapes joined by cuts: (source/drain or tap, li) or (poly, li) for licon, (li, m1) for mcon.
The relaxed-rule search is Region width_check / space_check / separation_check / enclosing_check
with projection metrics, one call per rule.
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from . import layers as L
from .yield_room import GridSet, boxes, directional_ok
from .yield_rules import GRID_UM, CutRules, Rule

PROJECTION = kdb.Metrics.Projection


class CellLayers:
    """The merged layers of one flattened cell, named as in PDKMaster (plus gate and sd)."""

    def __init__(self, cell: kdb.Cell):
        ly = cell.layout()
        self.dbu = ly.dbu

        def region(*lds):
            r = kdb.Region()
            for ld in lds:
                idx = ly.find_layer(*ld)
                if idx is not None:
                    r += kdb.Region(cell.begin_shapes_rec(idx))
            return r.merged()

        diff, sc = region(L.DIFF), region(L.AREAID_SC)
        self.r = {
            "diff": diff,
            "tap": region(L.TAP),
            "pdiff": diff & region(L.PSDM),
            "difftap": region(L.DIFF, L.TAP),
            "poly": region(L.POLY),
            "li": region(L.LI1),
            "m1": region(L.MET1),
            "licon": region(L.LICON),
            "mcon": region(L.MCON),
        }
        self.r["gate"] = self.r["poly"] & diff
        self.r["gate_sc"] = self.r["gate"] & sc              # Magic's standard-cell gates (inside areaid.sc)
        self.r["gate_other"] = self.r["gate"] - sc
        self.r["sd"] = self.r["difftap"] - self.r["gate"]

    def __getitem__(self, name):
        return self.r[name]

    def um(self, v):
        return round(v * self.dbu, 4)

    def d(self, um):
        return int(round(um / self.dbu))


# ---------------------------------------------------------------- connections
@dataclass
class Connection:
    via: str
    bottom: str          # "sd" or "poly" or "li"
    top: str             # "li" or "m1"
    bottom_shape: kdb.Polygon
    top_shape: kdb.Polygon
    cuts: list = field(default_factory=list)    # kdb.Box
    second_cut_fits: bool | None = None
    room: list | None = None                    # bbox (um) of the centres (5 nm grid) where a second cut fits
    room_region: kdb.Region | None = None       # 1 dbu round those centres (dbu), for a generator adding the cut
    two_fit_moved: bool | None = None           # two cuts fit in the connection if its one cut moves
    moved_room: list | None = None              # bbox (um) of the centres open to those two cuts
    moved_region: kdb.Region | None = None      # those centres (dbu)
    moved_at: list | None = None                # two such centres (um) whose cuts keep the cut spacing
    fits_if_grown: bool | None = None           # a second cut fits beside it if the upper shape grows to it
    grown_at: list | None = None                # the centre (um) of that cut


class _Shapes:
    """Merged polygons of one layer with a bbox test to find the one holding a point."""

    def __init__(self, region):
        self.polys = list(region.each())
        self.boxes = [p.bbox() for p in self.polys]

    def at(self, pt):
        for i, (b, p) in enumerate(zip(self.boxes, self.polys)):
            if b.contains(pt) and p.inside(pt):
                return i
        return None


def connections(cl: CellLayers, licon: CutRules, mcon: CutRules) -> list[Connection]:
    shapes = {n: _Shapes(cl[n]) for n in ("sd", "poly", "li", "m1")}
    found = {}
    for via, bottoms, top in (("licon", ("sd", "poly"), "li"), ("mcon", ("li",), "m1")):
        for cut in cl[via].each():
            c = cut.bbox().center()
            t = shapes[top].at(c)
            b = next(((n, i) for n in bottoms if (i := shapes[n].at(c)) is not None), None)
            if t is None or b is None:
                continue          # a cut that joins nothing is a DRC/LVS matter, not a connection
            key = (via, b[0], b[1], t)
            if key not in found:
                found[key] = Connection(via, b[0], top, shapes[b[0]].polys[b[1]], shapes[top].polys[t])
            found[key].cuts.append(cut.bbox())
    conns = list(found.values())
    for cn in conns:
        if len(cn.cuts) == 1:
            _second_cut_hint(cl, cn, licon if cn.via == "licon" else mcon)
    return conns


def _enclosed(region, enc, half, d):
    """Centres of a cut of half-size `half` inside region with (min, max) enclosure, either way round."""
    lo, hi = d(enc[0]), d(enc[1])
    return region.sized(-(lo + half - 1), -(hi + half - 1), 2) + region.sized(-(hi + half - 1), -(lo + half - 1), 2)


def bottom_kind(cl, cn):
    """"diff", "tap", "poly" or "li": the layer the connection's cut sits on, as Magic types it."""
    if cn.bottom != "sd":
        return cn.bottom
    c = cn.cuts[0].center()     # a box 2 dbu wide round the centre: a Region drops a box of no area
    return "tap" if not cl["tap"].interacting(kdb.Region(kdb.Box(c, c).enlarged(1, 1))).is_empty() else "diff"


def _second_cut_hint(cl, cn, rules: CutRules):
    """Would a second cut of the same size fit: its centre on the 5 nm grid, inside both shapes with the
    Magic deck's enclosures, at the cut spacing from every cut on that layer and at the deck's spacing from
    gates, diffusion and so on, each spacing Euclidean as the decks measure it (udon_audit.yield_room), so
    a place diagonal to the cut counts as well as one in line with it. The enclosures are first taken as a
    box round the cut (_enclosed: (min, one-direction) either way round, which the deck always takes); where
    that leaves no room, the centres it left out are asked as the deck asks them (_beyond_the_box_rule).
    A contact on diffusion is enclosed by the whole diffusion shape (gates included, as Magic counts it), and
    its second cut must sit on the same source/drain island (another island is another node). 1 dbu slack in
    the enclosure makes an exact fit count; layouts are on the 5 nm grid, so a near miss is >= 5 nm short.
    Also: would two cuts fit if the one cut moved? Two centres open to a cut, the cut itself taken away,
    whose cuts keep the cut spacing (in line or diagonal: GridSet.two_apart); with room beside it, the cut
    and a cut there are two.
    And (a report, not charged): would a second cut fit beside it, in line with it, if the upper shape (li1,
    met1) grew over both cuts with its largest enclosure, clear of every other shape of that layer?"""
    d, grid, cut = cl.d, cl.d(GRID_UM), cn.cuts[0]
    half = cut.width() // 2
    kind = bottom_kind(cl, cn)
    bottom = kdb.Region(cn.bottom_shape)
    if cn.bottom == "sd":
        bottom = cl["difftap"].interacting(kdb.Region(cut))
    low = _enclosed(bottom, rules.enclosure[kind], half, d)
    if cn.bottom == "sd":   # ...but the second cut must land on the same node: the cut's own sd island
        low &= cl["sd"].interacting(kdb.Region(cut))
    both = low & _enclosed(kdb.Region(cn.top_shape), rules.enclosure[cn.top], half, d)
    space = d(rules.space)
    away = [(cl[name], d(s)) for name, s in rules.away.get(kind, {}).items()]
    reach = max([space, *(s for _, s in away)]) + half
    window = kdb.Region(low.bbox().enlarged(reach, reach))
    grow = lambda b, s: (b.left - half, b.bottom - half, b.right + half, b.top + half, s)
    others = [grow(b, space) for b in boxes(cl[rules.name] & window) if b != cut]
    fences = [grow(b, s) for region, s in away for b in boxes(region & window)]
    own = [grow(cut, space)]
    moved = GridSet.of(both, grid).minus(others + fences)
    room = moved.minus(own)
    if not room:
        moved = moved.union(_beyond_the_box_rule(cl, cn, rules, kind, bottom, half, moved, others + fences, own))
        room = moved.minus(own)
    cn.moved_region, cn.room_region = moved.region(), room.region()
    c = cut.center()        # with room beside it, the cut and a cut there are the two
    pair = (((c.x, c.y), next(room.each())) if room else None) or moved.two_apart(cut.width(), space)
    cn.two_fit_moved = pair is not None
    if pair:
        cn.moved_room, cn.moved_at = _um(cl, moved.bbox()), [[cl.um(v) for v in p] for p in pair]
    cn.second_cut_fits = bool(room)
    if room:
        cn.room = _um(cl, room.bbox())
    _grown_hint(cl, cn, rules, low, own + others + fences)


def _beyond_the_box_rule(cl, cn, rules, kind, bottom, half, found, obstacles, own):
    """Centres the box rule of _enclosed leaves out that the deck still takes: inside the lower and upper
    shapes, at the all-round enclosure from their edges (Euclidean, as Magic checks `absence_illegal`
    surrounds round a notch), and passing the one-direction enclosure corner by corner (yield_room.
    directional_ok); clear of the obstacles, not in `found`. Asked only where the box rule found no room
    beside the cut (clear of `own` too), so the common case costs nothing; the centres near the cut (for two
    cuts if it moves) only where the candidates could hold two cuts at all."""
    d, grid = cl.d, cl.d(GRID_UM)
    shapes = ((bottom, rules.enclosure[kind]), (kdb.Region(cn.top_shape), rules.enclosure[cn.top]))
    inside = shapes[0][0].sized(-(half - 1)) & shapes[1][0].sized(-(half - 1))
    if cn.bottom == "sd":       # the cut's own source/drain island
        inside &= cl["sd"].interacting(kdb.Region(cn.cuts[0]))
    if inside.is_empty():
        return []
    at, checks = GridSet.of(inside, grid), []
    for shape, (lo, hi) in shapes:
        lo, hi = d(lo), d(hi)
        reach = half + max(lo, hi) + 1
        holes = boxes(kdb.Region(inside.bbox().enlarged(reach, reach)) - shape)
        if lo:
            at = at.minus([(h.left - half, h.bottom - half, h.right + half, h.top + half, lo) for h in holes])
        checks.append((hi, [(h.left, h.bottom, h.right, h.top) for h in holes]))
    def ok(x, y):
        c = (x - half, y - half, x + half, y + half)
        return all(directional_ok(c, [h for h in holes if h[0] < c[2] + hi and h[2] > c[0] - hi and h[1] < c[3] + hi
                                      and h[3] > c[1] - hi], hi) for hi, holes in checks)
    at = at.minus(obstacles) - found
    beside = at.minus(own)
    more = [p for p in beside.each() if ok(*p)]
    if more or not found.union(at.each()).two_apart(cn.cuts[0].width(), d(rules.space)):
        return more         # room beside the cut, or not even the candidates hold two cuts
    return [p for p in (at - beside).each() if ok(*p)]


def _um(cl, b):
    return [cl.um(v) for v in b]


def _grown_hint(cl, cn, rules: CutRules, low, obstacles):
    """A centre on the column or row of the cut, in `low` (room in the lower shape) and clear of the
    obstacles (every cut, gates...), the nearest to the cut of each stretch of such centres, where the upper
    shape grown over both cuts with its largest enclosure is clear of the other shapes of its layer and
    makes no new spacing error (a notch) with its own shape. The column is tried first, then the row."""
    cut, half, d, grid = cn.cuts[0], cn.cuts[0].width() // 2, cl.d, cl.d(GRID_UM)
    enc, space = d(max(rules.enclosure[cn.top])), d(rules.top_space)
    c, lb = cut.center(), low.bbox()
    cn.fits_if_grown, cn.grown_at = False, None
    col = GridSet.of(low & kdb.Region(kdb.Box(c.x - 1, lb.bottom, c.x + 1, lb.top)), grid).minus(obstacles)
    row = GridSet.of(low & kdb.Region(kdb.Box(lb.left, c.y - 1, lb.right, c.y + 1)), grid).minus(obstacles)
    if not (col or row):
        return
    span = kdb.Box(cut)
    for b in (col.bbox(), row.bbox()):
        span += kdb.Box(*b) if b else kdb.Box()
    span = span.enlarged(space + enc + half, space + enc + half)
    others = cl[cn.top].interacting(kdb.Region(span)) - kdb.Region(cn.top_shape)
    keep = others.sized(space + enc + half - 1)
    here = kdb.Region(kdb.Box(c, c).enlarged(1, 1))
    drawn = kdb.Region(cn.top_shape) + others
    errors = drawn.space_check(space).polygons()
    lines = {0: (kdb.Box(c.x - 1, span.bottom, c.x + 1, span.top), _runs(sorted(y for y in col.rows if col.contains(c.x, y)), grid)),
             1: (kdb.Box(span.left, c.y - 1, span.right, c.y + 1), row.rows.get(c.y, []))}
    for k, (line, runs) in lines.items():
        free = (kdb.Region(line) - keep).interacting(here)       # the stretch of the line open from the cut
        if free.is_empty():
            continue
        fb, at = free.bbox(), (c.x, c.y)[k == 0]
        lo, hi = (fb.bottom, fb.top) if k == 0 else (fb.left, fb.right)
        for a, b in runs:
            a, b = max(a, _up(lo, grid)), min(b, hi - hi % grid)
            if a > b:
                continue
            v = a if a > at else b
            x, y = (c.x, v) if k == 0 else (v, c.y)
            grown = drawn + kdb.Region((cut + kdb.Box(x - half, y - half, x + half, y + half)).enlarged(enc, enc))
            if (grown.space_check(space).polygons() - errors).is_empty():
                cn.fits_if_grown, cn.grown_at = True, [cl.um(x), cl.um(y)]
                return


def _runs(values, grid):
    """Sorted grid values as (first, last) runs of consecutive ones."""
    out = []
    for v in values:
        if out and v == out[-1][1] + grid:
            out[-1] = (out[-1][0], v)
        else:
            out.append((v, v))
    return out


def _up(v, g):
    return v + -v % g


# ---------------------------------------------------------------- relaxed rules
def relaxed_pairs(cl: CellLayers, rule: Rule) -> kdb.EdgePairs:
    """Edge pairs closer than the relaxed value of one rule (projection metrics)."""
    dist = cl.d(rule.relaxed_um)
    a = cl[rule.layers[0]]
    if rule.kind == "width":
        return a.width_check(dist, False, PROJECTION)
    if rule.kind == "enclosure":
        inner = cl[rule.layers[1]]
        if rule.layers[1] == "licon" and rule.layers[0] == "poly":
            inner = inner.interacting(a).not_interacting(cl["difftap"])
        else:
            inner = inner.interacting(a)
        return a.enclosing_check(inner, dist, False, PROJECTION)
    if len(rule.layers) == 1:
        return a.space_check(dist, False, PROJECTION)
    b = cl[rule.layers[1]]
    if rule.rule == "licon.space.gate":
        a = a.interacting(cl["difftap"])
    elif rule.rule == "licon.space.difftap":
        a = a.not_interacting(cl["difftap"])
    return a.separation_check(b, dist, False, PROJECTION)
