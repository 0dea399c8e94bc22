"""Where a cut fits, for `udon-audit yield`: the centres on the manufacturing grid, found row by row.

A cut's possible centres are first the region where the shapes below and above enclose it (klayout.db
sizing of the merged shapes, udon_audit.yield_geom). GridSet takes that region's points on the 5 nm grid, as
closed x intervals per grid row, and takes away the centres where the cut would come closer than a spacing
to an obstacle (another cut, a gate, diffusion): the distance is Euclidean, as the kit's decks measure it
(Magic `drc euclidean on` in the kit's magicrc, KLayout `euclidian`), so a cut diagonal to another one,
0.17 apart in x and 0.09 in y (0.192 um at the corners), keeps the 0.19 mcon spacing. A point at exactly the
spacing is legal, one dbu closer is not. Everything is integer arithmetic in dbu on intervals: no grid of
points over the cell is walked.
"""
from bisect import bisect_left
from math import isqrt

import klayout.db as kdb


def boxes(region):
    """The region cut into boxes (klayout.db trapezoid decomposition: boxes for Manhattan shapes; a shape
    with slanted edges is taken whole by its bounding box, which keeps more away, never less)."""
    out = []
    for poly in region.merged().each():
        if poly.is_box():
            out.append(poly.bbox())
            continue
        for part in kdb.Region(poly).decompose_trapezoids_to_region().each():
            out.append(part.bbox())
    return out


def _up(v, g):
    return v + -v % g


def _down(v, g):
    return v - v % g


def _merge(spans, grid):
    out = []
    for a, b in sorted(spans):
        if out and a <= out[-1][1] + grid:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    return out


class GridSet:
    """Points on the grid (dbu): {y: [(x1, x2), ...]}, sorted disjoint closed intervals of grid x."""

    def __init__(self, rows, grid):
        self.rows, self.grid = {y: r for y, r in rows.items() if r}, grid

    @classmethod
    def of(cls, region, grid):
        """The grid points inside the region (its border counts as inside)."""
        edges = []
        for e in region.merged().edges().each():
            if e.p1.y != e.p2.y:
                (x1, y1), (x2, y2) = sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)), key=lambda p: p[1])
                edges.append((y1, y2, x1, x2))
        edges.sort()
        rows, active, k, last = {}, [], 0, None
        manhattan = all(x1 == x2 for _, _, x1, x2 in edges)
        levels = sorted({v for e in edges for v in e[:2]})
        b = region.bbox()
        for y in range(_up(b.bottom, grid), b.top + 1, grid):
            while k < len(edges) and edges[k][0] <= y:
                active.append(edges[k])
                k += 1
            active = [e for e in active if e[1] >= y]
            band = bisect_left(levels, y)       # rows between the same two edge levels cross the same edges
            if manhattan and last and last[0] == band and (band == len(levels) or levels[band] != y):
                rows[y] = last[1]
                continue
            spans = []
            for below in (False, True):     # interior just above the row, just below it: a border row gets both
                xs = sorted(x1 + (x2 - x1) * (y - y1) / (y2 - y1) for y1, y2, x1, x2 in active
                            if (y1 < y <= y2 if below else y < y2))
                spans += [(int(-(-xs[i] // grid) * grid), int(xs[i + 1] // grid * grid))
                          for i in range(0, len(xs) - 1, 2)]
            rows[y] = _merge([(a, c) for a, c in spans if a <= c], grid)
            last = (band, rows[y]) if band == len(levels) or levels[band] != y else None
        return cls(rows, grid)

    def minus(self, obstacles):
        """Without the points closer than s to a box: obstacles are (x1, y1, x2, y2, s), the box already grown
        by the cut's half size (so the distance of a centre to it is the cut's distance to the obstacle)."""
        g, rows = self.grid, {}
        b = self.bbox()
        if b:       # only the obstacles that reach the set
            obstacles = [o for o in obstacles if o[0] - o[4] < b[2] and o[2] + o[4] > b[0] and o[1] - o[4] < b[3]
                         and o[3] + o[4] > b[1]]
        for y, spans in self.rows.items():
            for x1, y1, x2, y2, s in obstacles:
                dy = max(0, y1 - y, y - y2)
                if dy >= s:
                    continue
                m = isqrt(s * s - dy * dy - 1)          # the largest dx with dx^2 + dy^2 < s^2
                lo, hi = x1 - m, x2 + m                 # closed: these centres are too close
                kept = []
                for a, b in spans:
                    if hi < a or lo > b:
                        kept.append((a, b))
                        continue
                    if (left := min(b, _down(lo - 1, g))) >= a:
                        kept.append((a, left))
                    if (right := max(a, _up(hi + 1, g))) <= b:
                        kept.append((right, b))
                spans = kept
                if not spans:
                    break
            rows[y] = spans
        return GridSet(rows, g)

    def __bool__(self):
        return bool(self.rows)

    def each(self):
        for y, spans in self.rows.items():
            for a, b in spans:
                yield from ((x, y) for x in range(a, b + 1, self.grid))

    def __sub__(self, other):
        """The points of this set that are not in `other`."""
        rows = {}
        for y, spans in self.rows.items():
            for a, b in other.rows.get(y, ()):
                spans = [piece for s0, s1 in spans for piece in ((s0, min(s1, a - self.grid)), (max(s0, b + self.grid), s1))
                         if piece[0] <= piece[1]]
            rows[y] = spans
        return GridSet(rows, self.grid)

    def union(self, points):
        """This set with more points [(x, y)] of the grid."""
        rows = {y: list(s) for y, s in self.rows.items()}
        for x, y in points:
            rows.setdefault(y, []).append((x, x))
        return GridSet({y: _merge(s, self.grid) for y, s in rows.items()}, self.grid)

    def points(self):
        return sum((b - a) // self.grid + 1 for spans in self.rows.values() for a, b in spans)

    def bbox(self):
        """(x1, y1, x2, y2) of the points, or None."""
        if not self.rows:
            return None
        return (min(s[0][0] for s in self.rows.values()), min(self.rows),
                max(s[-1][1] for s in self.rows.values()), max(self.rows))

    def contains(self, x, y):
        return any(a <= x <= b for a, b in self.rows.get(y, ())) and x % self.grid == 0

    def region(self):
        """Boxes 1 dbu round the points (a run of rows with the same intervals is one box): every grid point
        inside the region is a point of the set, and no other."""
        out, run = [], None             # run: (first y, last y, spans)
        for y in sorted(self.rows) + [None]:
            spans = self.rows.get(y)
            if run and spans == run[2] and y == run[1] + self.grid:
                run = (run[0], y, spans)
                continue
            if run:
                out += [kdb.Box(a - 1, run[0] - 1, b + 1, run[1] + 1) for a, b in run[2]]
            run = (y, y, spans) if y is not None else None
        return kdb.Region(out)

    def two_apart(self, width, space):
        """Two points of the set whose cuts (squares of `width`) are `space` or more apart (Euclidean), or None:
        the row extremes are enough, the distance grows with dx at a given dy."""
        x1, y1, x2, y2 = self.bbox() or (0, 0, -1, -1)
        if x2 - x1 >= width + space:            # that far apart in x: at the cut spacing whatever their y
            return ((x1, next(y for y, s in self.rows.items() if s[0][0] == x1)),
                    (x2, next(y for y, s in self.rows.items() if s[-1][1] == x2)))
        if y2 - y1 >= width + space:
            return (self.rows[y1][0][0], y1), (self.rows[y2][0][0], y2)
        ext = sorted((y, s[0][0], s[-1][1]) for y, s in self.rows.items())
        gx_most = max(0, x2 - x1 - width)
        for i, (y1, l1, r1) in enumerate(ext):
            for y2, l2, r2 in reversed(ext[i:]):        # farthest row first: nearer ones only ask more
                gy = max(0, y2 - y1 - width)
                if gx_most * gx_most + gy * gy < space * space:
                    break
                for (xa, ya), (xb, yb) in (((l1, y1), (r2, y2)), ((l2, y2), (r1, y1))):
                    gx = max(0, xb - xa - width)
                    if gx * gx + gy * gy >= space * space:
                        return (xa, ya), (xb, yb)
        return None


# ---------------------------------------------------------------- Magic's directional surround, corner by corner
# Each side of the cut is turned to be the bottom one: the cut and the holes (boxes of what is not the
# enclosing shape) go through the same turn.
_TURNS = (lambda l, b, r, t: (l, b, r, t),          # bottom
          lambda l, b, r, t: (l, -t, r, -b),        # top, mirrored
          lambda l, b, r, t: (b, l, t, r),          # left, x and y swapped
          lambda l, b, r, t: (b, -r, t, -l))        # right, swapped and mirrored


def directional_ok(cut, holes, d):
    """Does the shape whose holes (boxes of what is not it) are `holes` enclose the cut (x1, y1, x2, y2) by
    `d` as the kit's Magic deck checks `surround ... d directional` (licon.5c, licon.7, licon.8a, li.5,
    met1.5)? Magic (drc/DRCtech.c drcSurround, drc/DRCbasic.c) runs it side by side: where the strip of
    width d outside a side is not all of the shape, that trigger asks that round each end of the side, within
    d of the point d before the first (or after the last) part that is missing (never past the end), the shape
    goes on beyond the corner, in the band of width d along the side (Euclidean, as `drc euclidean on`
    measures corners). So a cut may have less than d on two adjacent sides where the shape goes on past the
    corner between them. The whole side is taken as one trigger (Magic may split it where the tiles outside
    it change, which asks less): this asks as much as the deck or more, never less."""
    for turn in _TURNS:
        x1, y1, x2, y2 = turn(*cut)
        near = [turn(*h) for h in holes]
        missing = [(max(l, x1), min(r, x2)) for l, b, r, t in near if l < x2 and r > x1 and b < y1 and t > y1 - d]
        if not missing:
            continue
        p0, p1 = max(min(a for a, _ in missing) - d, x1), min(max(b for _, b in missing) + d, x2)
        for l, b, r, t in near:
            if b >= y1 + d or t <= y1:
                continue
            dy = max(b, y1) - y1
            if l < x1 and r > p0 - d and (p0 - min(r, x1)) ** 2 + dy * dy < d * d:
                return False
            if r > x2 and l < p1 + d and (max(l, x2) - p1) ** 2 + dy * dy < d * d:
                return False
    return True
