"""Geometry for `udon-audit yield`: a cell's layers, its licon/mcon connections, relaxed-rule edge pairs.

All of it is klayout.db Region work on the flattened cell. A connection is a distinct pair of
connected shapes joined by cuts: (source/drain or tap, li) or (poly, li) for licon, (li, m1) for mcon.
The relaxed-rule search is Region width_check / space_check / separation_check / enclosing_check
with projection metrics, one call per rule.
"""
from dataclasses import dataclass, field

import klayout.db as kdb

from . import layers as L
from .yield_rules import CutRules, Rule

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
        self._grown = {}

    def grown(self, name, d):
        """Layer `name` sized by d dbu (cached: the second-cut hint asks for the same few)."""
        if (name, d) not in self._grown:
            self._grown[name, d] = self.r[name].sized(d)
        return self._grown[name, d]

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
    room: list | None = None                    # bbox (um) of the centres where a second cut fits
    room_region: kdb.Region | None = None       # those centres (dbu), for a generator adding the cut
    two_fit_moved: bool | None = None           # two cuts fit in the connection if its one cut moves
    moved_room: list | None = None              # bbox (um) of the centres open to those two cuts
    moved_region: kdb.Region | None = None      # those centres (dbu)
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
    c = cn.cuts[0].center()
    return "tap" if not cl["tap"].interacting(kdb.Region(kdb.Box(c, c))).is_empty() else "diff"


def _second_cut_hint(cl, cn, rules: CutRules):
    """Would a second cut of the same size fit: inside both shapes with the Magic deck's enclosures, at the
    cut spacing from every cut on that layer and at the deck's spacing from gates, diffusion and so on?
    A contact on diffusion is enclosed by the whole diffusion shape (gates included, as Magic counts it),
    and its second cut must sit on the same source/drain island (another island is another node).
    1 dbu slack makes an exact fit a non-empty region; layouts are on the 5 nm grid, so a near miss is
    >= 5 nm short.
    Also: would two cuts fit if the one cut moved? The centres open to a cut, the cut itself taken away,
    hold two points one cut pitch apart in x or in y exactly when their bbox is that wide or tall (two
    squares that far apart in x are at the cut spacing whatever their y).
    And (a report, not charged): would a second cut fit beside it, in line with it, if the upper shape (li1,
    met1) grew over both cuts with its largest enclosure, clear of every other shape of that layer?"""
    d = cl.d
    half = cn.cuts[0].width() // 2
    kind = bottom_kind(cl, cn)
    bottom = kdb.Region(cn.bottom_shape)
    if cn.bottom == "sd":
        bottom = cl["difftap"].interacting(kdb.Region(cn.cuts[0]))
    low = _enclosed(bottom, rules.enclosure[kind], half, d)
    if cn.bottom == "sd":   # ...but the second cut must land on the same node: the cut's own sd island
        low &= cl["sd"].interacting(kdb.Region(cn.cuts[0]))
    for lname, space in rules.away.get(kind, {}).items():
        low -= cl.grown(lname, d(space) + half - 1)
    _grown_hint(cl, cn, rules, low - cl.grown(rules.name, d(rules.space) + half - 1))
    room = low & _enclosed(kdb.Region(cn.top_shape), rules.enclosure[cn.top], half, d)
    own, reach = kdb.Region(cn.cuts[0]), d(rules.space) + half - 1
    near = cl[rules.name].interacting(kdb.Region(room.bbox().enlarged(reach, reach)))   # cuts that can bite
    moved = room - (near - own).sized(reach)
    room = moved - own.sized(reach)
    pitch, b = cn.cuts[0].width() + d(rules.space), moved.bbox()
    cn.two_fit_moved = not moved.is_empty() and max(b.width(), b.height()) >= pitch
    cn.moved_region = moved
    if cn.two_fit_moved:
        cn.moved_room = [cl.um(b.left), cl.um(b.bottom), cl.um(b.right), cl.um(b.top)]
    cn.second_cut_fits = not room.is_empty()
    cn.room_region = room
    if cn.second_cut_fits:
        b = room.bbox()
        cn.room = [cl.um(b.left), cl.um(b.bottom), cl.um(b.right), cl.um(b.top)]


def _grown_hint(cl, cn, rules: CutRules, beside):
    """A centre in `beside` (room in the lower shape, clear of every cut) on the row or column of the cut,
    nearest to it on either side, where the upper shape grown over both cuts with its largest enclosure
    is clear of the other shapes of its layer and makes no new spacing error (a notch) with its own shape."""
    cut, half, d = cn.cuts[0], cn.cuts[0].width() // 2, cl.d
    enc, space = d(max(rules.enclosure[cn.top])), d(rules.top_space)
    span = (beside.bbox() + cut).enlarged(space + enc + half, space + enc + half)
    others = cl[cn.top].interacting(kdb.Region(span)) - kdb.Region(cn.top_shape)
    keep = others.sized(space + enc + half - 1)
    here = kdb.Region(kdb.Box(cut.center(), cut.center()).enlarged(1, 1))
    lines = [kdb.Box(cut.center().x - 1, span.bottom, cut.center().x + 1, span.top),
             kdb.Box(span.left, cut.center().y - 1, span.right, cut.center().y + 1)]
    drawn = kdb.Region(cn.top_shape) + others
    errors = drawn.space_check(space).polygons()
    cn.fits_if_grown, cn.grown_at = False, None
    for piece in (beside & (kdb.Region(line) - keep).interacting(here) for line in lines):
        for part in piece.each():
            b, c = part.bbox(), cut.center()
            x = c.x if b.width() <= 2 else (b.left + -b.left % 5 if b.left > c.x else b.right - b.right % 5)
            y = c.y if b.height() <= 2 else (b.bottom + -b.bottom % 5 if b.bottom > c.y else b.top - b.top % 5)
            new = kdb.Box(x - half, y - half, x + half, y + half)
            grown = drawn + kdb.Region((cut + new).enlarged(enc, enc))
            if part.inside(kdb.Point(x, y)) and (grown.space_check(space).polygons() - errors).is_empty():
                cn.fits_if_grown, cn.grown_at = True, [cl.um(x), cl.um(y)]
                return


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
