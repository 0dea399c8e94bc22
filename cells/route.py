"""In-cell maze router for the generator: li1, and met1 through mcons where li1 cannot close.

Wire centre lines run on a 20 nm grid offset so that the li1 tracks (x 0.23 + 0.46k, y 0.17 + 0.34k)
are nodes. A node is legal for a net when its wire (li1 0.17, met1 0.14 wide) keeps the layer's spacing
to every shape of another net (the shapes inflated by spacing + half width; square corners, so
conservative). Each net grows a tree from one terminal to the nearest unconnected one (A* with a bend
cost; met1 and mcons cost more, so li1 is used where it closes). A pin net then reaches a li1 track
crossing whose mcon-sized box lies in its li1. Each net's li1 is closed (gaps under the li spacing
filled) and cut into rectangles for the LEF.
"""
import heapq
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import draw as D

L = D.L
R = D.R
G, OFF = 20, 10
HW = {0: R["li_w"] // 2, 1: R["m1_w"] // 2}                    # half wire width per layer (0 li1, 1 met1)
SPACE = {0: R["li_s"], 1: R["m1_s"]}
MIN_AREA = {0: 56100, 1: 83000}                                   # nm2: li.6, m1.6
VIA_PAD = (R["mcon"] // 2 + R["m1_enc"], R["mcon"] // 2 + R["m1_enc2"])   # met1 around an mcon (x, y)
BEND = 6


@dataclass(frozen=True)
class Style:
    """How the router weighs its moves; a stored placement names its style (cells/placements.json)."""
    li1: tuple = (1, 1)        # step cost, horizontal and vertical
    met1: tuple = (3, 3)
    via: int = 40
    quiet_access: bool = False  # a pin's access pad where the least other met1 comes close


STYLES = {
    "plain": Style(),          # the logic cells
    # li1 runs vertically and met1 horizontally, as in a channel: the flip-flops' latches, whose nets cross
    "hv": Style(li1=(4, 1), met1=(1, 10), via=10, quiet_access=True),
}
PAD = 3                    # layer code of a reserved pin-access met1 pad: counts as met1, never drawn
PIN_Y = (510, 2210)        # li tracks where an mcon pad keeps the met1 spacing to the rails


class Unroutable(Exception):
    pass


def _ix(v, up):
    """Index of the first node > v (up) or the last node < v."""
    k = (v - OFF) / G
    return int(np.floor(k)) + 1 if up else int(np.ceil(k)) - 1


class Grid:
    def __init__(self, width, height):
        self.nx, self.ny = (width - OFF) // G + 1, (height - OFF) // G + 1
        self.width, self.height = width, height

    def x(self, i):
        return OFF + i * G

    def _window(self, r, space, half):
        """(j0, j1, i0, i1, mask) of the nodes whose wire (half width `half`, or (x, y) halves of a
        pad) comes closer than `space` to rect r: the Euclidean distance between the boxes, as the
        DRC decks measure corner to corner; None when no node does."""
        hx, hy = half if isinstance(half, tuple) else (half, half)
        x0, y0, x1, y1 = r[0] - hx, r[1] - hy, r[2] + hx, r[3] + hy
        i0, i1 = max(_ix(x0 - space, True), 0), min(_ix(x1 + space, False), self.nx - 1)
        j0, j1 = max(_ix(y0 - space, True), 0), min(_ix(y1 + space, False), self.ny - 1)
        if i0 > i1 or j0 > j1:
            return None
        xs = OFF + G * np.arange(i0, i1 + 1)
        ys = OFF + G * np.arange(j0, j1 + 1)
        gx = np.maximum(np.maximum(x0 - xs, xs - x1), 0)
        gy = np.maximum(np.maximum(y0 - ys, ys - y1), 0)
        return j0, j1 + 1, i0, i1 + 1, (gy[:, None] ** 2 + gx[None, :] ** 2) < space ** 2

    def block(self, arr, r, space, half=0):
        """Mark (bool map) the nodes too close to rect r (see _window)."""
        w = self._window(r, space, half)
        if w:
            arr[w[0]:w[1], w[2]:w[3]] |= w[4]

    def count(self, arr, r, space, half=0):
        """Add 1 (int map) at the nodes too close to rect r."""
        w = self._window(r, space, half)
        if w:
            arr[w[0]:w[1], w[2]:w[3]] += w[4]

    def inside(self, r):
        """Nodes (i, j) whose centre lies in rect r."""
        i0, i1 = max(_ix(r[0] - 1, True), 0), min(_ix(r[2] + 1, False), self.nx - 1)
        j0, j1 = max(_ix(r[1] - 1, True), 0), min(_ix(r[3] + 1, False), self.ny - 1)
        return [(i, j) for j in range(j0, j1 + 1) for i in range(i0, i1 + 1)]


class Router:
    """Negotiated routing (PathFinder): the canvas shapes are hard obstacles for other nets; routed
    wires of other nets are soft, a cost that grows each round on the nodes where nets still
    conflict, until no two nets' wires come closer than the spacing."""

    def __init__(self, cv, met1=True, merged=False):
        self.cv = cv
        self.met1 = met1
        self.merged = merged       # pin points judged on the union of a net's li1 (see route's joined)
        self.g = Grid(cv.width, D.ROW_H)
        self.fixed = []                        # (layer 0/1, rect, net or None) drawn by the generator
        owned = set()
        for net, items in cv.nets.items():
            for lay, r in items:
                if lay in (L.LI1, L.MET1):
                    self.fixed.append((0 if lay == L.LI1 else 1, r, net))
                    owned.add((lay, r))
        for lay in (L.LI1, L.MET1):
            for r in cv.shapes.get(lay, []):
                if (lay, r) not in owned:
                    self.fixed.append((0 if lay == L.LI1 else 1, r, None))
        self.mcons = list(cv.shapes.get(L.MCON, []))
        self.wires = {}                        # net -> [(layer, rect)] routed
        self.paths = {}                        # net -> [node path]
        self.vias = []                         # (x, y, net) placed by the router

    @property
    def shapes(self):
        return self.fixed + [(lay, r, n) for n, ws in self.wires.items() for lay, r in ws]

    @property
    def length(self):
        return sum(len(p) for ps in self.paths.values() for p in ps)

    def rip(self, net):
        self.wires[net], self.paths[net] = [], []
        self.vias = [v for v in self.vias if v[2] != net]

    def legal(self, net):
        """(li1 ok, met1 ok, via ok, pad ok) boolean node maps for net against the fixed shapes;
        pad: an mcon with its met1 pad fits there (where a router reaches a pin)."""
        g = self.g
        ok = [np.zeros((g.ny, g.nx), bool) for _ in range(3)]
        for lay, r, n in self.fixed:
            if n == net:
                continue
            g.block(ok[lay], r, SPACE[lay], HW[lay])
            if lay == 1:
                g.block(ok[2], r, SPACE[1], VIA_PAD if self.merged else max(VIA_PAD))   # joined: the pad as it is
        for r in self.mcons:
            g.block(ok[2], r, R["mcon_s"], R["mcon"] // 2)
        for x, y, n in self.vias:                           # mcon.2 holds between any two mcons
            if n == net:
                g.block(ok[2], D.box(x, y, R["mcon"]), R["mcon_s"], R["mcon"] // 2)
        pad = ~ok[2]
        big = 10 ** 7
        for lay in (0, 1):       # keep wires inside the cell by half a spacing
            for r in ((-big, -big, 0, big), (g.width, -big, big, big)):
                g.block(ok[lay], r, SPACE[lay] // 2, HW[lay])
                if lay == 1:
                    g.block(ok[2], r, SPACE[1] // 2, VIA_PAD[0])
        li, m1, via = (~a for a in ok)
        if not self.met1:
            m1[:] = False
        return li, m1, via & li & m1, pad & li

    def occupancy(self, net):
        """Per layer (li1, met1, via) the number of other nets' wires each node would come too close to."""
        g = self.g
        occ = [np.zeros((g.ny, g.nx), np.int32) for _ in range(3)]
        for other, ws in self.wires.items():
            if other == net:
                continue
            for lay, r in ws:
                lay = 1 if lay == PAD else lay
                g.count(occ[lay], r, SPACE[lay], HW[lay])
                if lay == 1:
                    g.count(occ[2], r, SPACE[1], max(VIA_PAD))
        for x, y, n in self.vias:
            if n != net:
                g.count(occ[2], D.box(x, y, R["mcon"]), R["mcon_s"], R["mcon"] // 2)
        return occ

    def extend(self, extensions):
        """Grow each contact chain cut by cut while its li1 keeps the spacing to every other net."""
        space = SPACE[0]
        for net, chain in extensions:
            others = [r for lay, r, n in self.shapes if lay == 0 and n != net]
            for licon, li in chain:
                if any(_gap(li, r) < space for r in others):
                    break
                self.cv.add(L.LICON, licon)
                self.wires.setdefault(net, []).append((0, li))

    def conflicts(self):
        """Nodes (per layer) of routed paths that another net's wires come too close to."""
        g = self.g
        bad = [np.zeros((g.ny, g.nx), bool) for _ in range(3)]
        for net, paths in self.paths.items():
            occ = self.occupancy(net)
            for path in paths:
                for a, b in zip(path, path[1:] + [None]):
                    lay, i, j = a
                    if occ[lay][j, i]:
                        bad[lay][j, i] = True
                    if b is not None and b[0] != lay and occ[2][j, i]:
                        bad[2][j, i] = True
        return bad

    def search(self, sources, targets, ok, goal_box, cost, style):
        """A* from source nodes (layer, i, j) to any target node; returns the node path. A node keeps
        the direction it was reached from, for the bend cost (one state per node: fast, near-optimal).
        cost: extra cost per node (li1, met1, via) from the negotiation."""
        g = self.g
        nx, ny = g.nx, g.ny
        layer_ok = (ok[0].ravel(), ok[1].ravel())
        via = ok[2].ravel()
        extra = (cost[0].ravel(), cost[1].ravel())
        via_extra = cost[2].ravel()
        plane = nx * ny
        best = np.full(2 * plane, np.inf)
        parent = np.full(2 * plane, -1, np.int64)
        came = np.full(2 * plane, 4, np.int8)
        last_via = np.full(2 * plane, -1, np.int64)     # the path's previous mcon (node in plane), or -1
        reach = (R["mcon"] + R["mcon_s"] + G - 1) // G   # nodes between two mcons of one path
        gx0, gy0, gx1, gy1 = goal_box
        goal = {(t[0] * ny + t[2]) * nx + t[1] for t in targets}
        bend, via_cost = BEND, style.via
        steps = ((1, 0, 1), (-1, 0, -1), (0, 1, nx), (0, -1, -nx))
        open_ = []
        for lay, i, j in sources:
            u = (lay * ny + j) * nx + i
            best[u] = 0
            heapq.heappush(open_, (max(gx0 - i, 0, i - gx1) + max(gy0 - j, 0, j - gy1), 0, u))
        while open_:
            f, c, u = heapq.heappop(open_)
            if c > best[u]:
                continue
            if u in goal:
                path = []
                while u >= 0:
                    lay, rest = divmod(u, plane)
                    j, i = divmod(rest, nx)
                    path.append((lay, i, j))
                    u = int(parent[u])
                return path[::-1]
            lay, rest = divmod(u, plane)
            j, i = divmod(rest, nx)
            d_in = came[u]
            step_h, step_v = (style.li1, style.met1)[lay]
            lok = layer_ok[lay]
            for nd, (di, dj, du) in enumerate(steps):
                ni, nj = i + di, j + dj
                if not (0 <= ni < nx and 0 <= nj < ny):
                    continue
                v = u + du
                if not lok[v - lay * plane]:
                    continue
                nc = c + (step_h if nd < 2 else step_v) + extra[lay][v - lay * plane] + (bend if d_in != 4 and d_in != nd else 0)
                if nc < best[v]:
                    best[v], parent[v], came[v], last_via[v] = nc, u, nd, last_via[u]
                    h = max(gx0 - ni, 0, ni - gx1) + max(gy0 - nj, 0, nj - gy1)
                    heapq.heappush(open_, (nc + h, nc, v))
            lv = last_via[u]
            if via[rest] and (lv < 0 or max(abs(lv % nx - i), abs(lv // nx - j)) >= reach):
                v = (1 - lay) * plane + rest
                nc = c + via_cost + via_extra[rest]
                if nc < best[v]:
                    best[v], parent[v], came[v], last_via[v] = nc, u, 4, rest
                    h = max(gx0 - i, 0, i - gx1) + max(gy0 - j, 0, j - gy1)
                    heapq.heappush(open_, (nc + h, nc, v))
        return None

    def draw_path(self, net, path):
        """Rects of a node path: straight runs per layer, an mcon and a met1 pad at each layer change.
        Returns the number of mcons placed; two of one path closer than the mcon spacing: Unroutable."""
        g = self.g
        vias = [(g.x(a[1]), g.x(a[2])) for a, b in zip(path, path[1:]) if a[0] != b[0]]
        reach = R["mcon"] + R["mcon_s"]
        if any(abs(p[0] - q[0]) < reach and abs(p[1] - q[1]) < reach for k, p in enumerate(vias) for q in vias[:k]):
            raise Unroutable(f"{net}: two mcons of one path too close")
        self.paths.setdefault(net, []).append(path)
        added = []
        run = [path[0]]
        for a, b in zip(path, path[1:] + [None]):
            if b is not None and b[0] == a[0] and (len(run) < 2 or _straight(run[-2], a, b)):
                run.append(b)
                continue
            lay = run[0][0]
            xs = [g.x(n[1]) for n in run]
            ys = [g.x(n[2]) for n in run]
            hw = HW[lay]
            added.append((lay, (min(xs) - hw, min(ys) - hw, max(xs) + hw, max(ys) + hw)))
            if b is not None and b[0] != a[0]:
                x, y = g.x(a[1]), g.x(a[2])
                self.vias.append((x, y, net))
                added.append((1, (x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1])))
                added.append((0, D.box(x, y, R["li_w"])))
            run = [b] if b is not None and b[0] == a[0] else ([b] if b is not None else [])
        self.wires.setdefault(net, []).extend(added)
        return len(vias)

    def route_net(self, net, groups, kinds, cost, style):
        """Connect the net's terminal groups; then reach each pin point kind in kinds ("grid",
        "access"; see pin_goals)."""
        g = self.g
        ok = self.legal(net)
        nodes = []
        for rects in groups:     # joined: nodes whose wire stays inside the terminal (no neck to fill)
            inner = [(r[0] + HW[0] - G // 2, r[1] + HW[0] - G // 2, r[2] - HW[0] + G // 2, r[3] - HW[0] + G // 2)
                     for r in rects] if self.merged else []
            ns = {(0, i, j) for r in inner for i, j in g.inside(r) if ok[0][j, i]} or \
                {(0, i, j) for r in rects for i, j in g.inside(r) if ok[0][j, i]}
            if not ns:
                raise Unroutable(f"{net}: a terminal has no legal node")
            nodes.append(ns)
        tree = set(nodes[0])
        todo = nodes[1:]
        while todo:
            targets = set().union(*todo)
            path = self.search(tree, targets, ok, _bbox(targets), cost, style)
            if path is None:
                raise Unroutable(f"{net}: no path to {len(todo)} terminal(s)")
            if self.draw_path(net, path):
                ok = self.legal(net)            # its mcons now keep the next ones away
            hit = next(t for t in todo if path[-1] in t)
            todo.remove(hit)
            tree |= set(path) | hit
        for kind in kinds:
            goals = self.pin_goals(kind, ok)
            if not goals:
                raise Unroutable(f"{net}: no free pin point ({kind})")
            have = sorted(p for p in goals if self.covered(net, p, self.merged))
            if have:       # the reserved pad where the least other met1 comes close, or the first point
                end = min(have, key=lambda p: cost[2][p[2], p[1]] + cost[1][p[2], p[1]]) if style.quiet_access \
                    else have[0]
            else:
                path = self.search(tree, goals, ok, _bbox(goals), cost, style)
                if path is None:
                    raise Unroutable(f"{net}: no path to a pin point ({kind})")
                self.draw_path(net, path)
                tree |= set(path)
                end = path[-1]
            if kind == "access":     # keep other nets' met1 off the pad a router will drop here
                x, y = g.x(end[1]), g.x(end[2])
                self.wires[net].append((PAD, (x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1])))

    def pin_goals(self, kind, ok):
        """li1 nodes a pin must cover with an mcon-sized box: "grid", a li1 track crossing (x 0.23 +
        0.46k; the grid check); "access", a met1 track crossing (x 0.17 + 0.34k) where an mcon and its
        met1 pad fit (the pin-access check and a router's mcon). y on the tracks both share."""
        g = self.g
        x0, px = (230, 460) if kind == "grid" else (170, 340)
        legal = ok[0] if kind == "grid" else ok[3]
        return {(0, i, j) for i in range(g.nx) for j in range(g.ny)
                if (g.x(i) - x0) % px == 0 and (g.x(j) - 170) % 340 == 0
                and PIN_Y[0] <= g.x(j) <= PIN_Y[1] and legal[j, i]}

    def covered(self, net, node, merged=False):
        """The mcon-sized box at node lies inside one of the net's li1 rects (merged: inside their union)."""
        h = R["mcon"] // 2
        x, y = self.g.x(node[1]), self.g.x(node[2])
        if merged:
            import klayout.db as db
            li = db.Region([db.Box(*r) for lay, r, n in self.shapes if n == net and lay == 0])
            return (db.Region(db.Box(x - h, y - h, x + h, y + h)) - li).is_empty()
        return any(n == net and lay == 0 and r[0] <= x - h and x + h <= r[2] and r[1] <= y - h and y + h <= r[3]
                   for lay, r, n in self.shapes)


def _gap(a, b):
    """Euclidean distance between two rects (0 when they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def _straight(a, b, c):
    return (a[1] == b[1] == c[1]) or (a[2] == b[2] == c[2])


def _bbox(nodes):
    i = [n[1] for n in nodes]
    j = [n[2] for n in nodes]
    return min(i), min(j), max(i), max(j)


ROUNDS = 8                 # negotiation rounds before a layout is given up
PRESENT, GROWTH = 4, 2.0   # cost of coming too close to another net's wire, and its growth per round


def route(cv, terms, pins, met1=True, extensions=(), access=(), style="plain", joined=False):
    """Route every net of terms ({net: [[li rects] per terminal]}) and give each pin net a li1 track
    crossing and a pin-access point (met1=False: on li1 alone), each net of access a pin-access point
    only (a block's net that the join connects), with the step costs of `style` (STYLES); joined: blocks
    routed before, whose pins have their points (pin points judged on the union of the net's li1,
    terminals left where a wire fits inside them); then grow the contacts (extensions:
    [(net, [(licon, li1 cover)])], each chain from the drawn cut outward, as far as li1 of other
    nets leaves the spacing), rebuild the canvas li1/met1 of the routed nets and declare the pins.
    Raises Unroutable. Returns (mcons placed, wire length in grid steps)."""
    nets = sorted(set(terms) | set(pins) | set(access), key=lambda n: (-len(terms.get(n, [])), n))
    style = STYLES[style]
    kinds = {n: ("grid", "access") if n in pins else ("access",) if n in access else () for n in nets}
    if joined:      # the blocks gave each pin its points; the pin-access check below still guards them
        kinds = dict.fromkeys(nets, ())
    rt = Router(cv, met1, joined)
    g = rt.g
    history = [np.zeros((g.ny, g.nx)) for _ in range(3)]
    present = PRESENT
    for _ in range(ROUNDS):
        for net in nets:
            rt.rip(net)
            occ = rt.occupancy(net)
            rt.route_net(net, terms.get(net, []), kinds[net], [present * o + h for o, h in zip(occ, history)], style)
        bad = rt.conflicts()
        if not any(b.any() for b in bad):
            rt.extend(extensions)
            _commit(cv, rt, sorted(set(nets) | {n for n, _ in extensions}), pins)
            second_cuts(cv)
            return len(rt.vias), rt.length
        for h, b in zip(history, bad):
            h += b
        present *= GROWTH
    raise Unroutable(f"nets still too close after {ROUNDS} rounds")


def second_cuts(cv):
    """DFM: wherever a licon or mcon connection holds one cut and a second fits (inside both shapes
    with the Magic deck's enclosures, clear of cuts, gates and diffusion edges: the yield check's own
    geometry, udon_audit.yield_geom; a poly contact also 0.10 inside npc), add that cut on the 5 nm
    grid; again until none fits."""
    import klayout.db as db
    from udon_audit import yield_rules
    from udon_audit.yield_geom import CellLayers, connections
    rules = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    layer = {"licon": L.LICON, "mcon": L.MCON}
    npc = db.Region([db.Box(*r) for r in cv.shapes.get(L.NPC, [])]).merged()
    for _ in range(50):
        ly = db.Layout()
        ly.dbu = 0.001
        c = ly.create_cell(cv.name)
        for lay, rects in cv.shapes.items():
            for r in rects:
                c.shapes(ly.layer(*lay)).insert(db.Box(*r))
        for cn in connections(CellLayers(c), rules["licon"], rules["mcon"]):
            if len(cn.cuts) != 1 or not cn.second_cut_fits:
                continue
            half = cn.cuts[0].width() // 2
            room = cn.room_region if cn.bottom != "poly" else cn.room_region & npc.sized(-(R["npc_enc"] + half))
            at = _grid_point(room)
            if at is not None:
                cv.add(layer[cn.via], (at[0] - half, at[1] - half, at[0] + half, at[1] + half))
                break
        else:
            return
    raise Unroutable("second cuts did not settle")


def _grid_point(region):
    """A point on the 5 nm grid inside region (the room's polygons are a few dbu wide at least)."""
    import klayout.db as db
    for poly in region.each():
        b = poly.bbox()
        for x in range(b.left + -b.left % 5, b.right + 1, 5):
            for y in range(b.bottom + -b.bottom % 5, b.top + 1, 5):
                if poly.inside(db.Point(x, y)):
                    return x, y
    return None


def _fill_necks(reg, width, space):
    """Fill what the union of a net's shapes leaves under the rules: a notch or a gap between two of
    its pieces under the spacing is filled with the gap between its edges; a neck under the width
    (a wire meeting a terminal off-centre: two concave corners facing across less than the width) gets
    a width-sized box over the offending edges (5 nm grid)."""
    import klayout.db as db
    reg = reg.merged()
    for _ in range(4):
        notches, necks = reg.space_check(space), reg.width_check(width)     # space: notches and gaps
        if notches.is_empty() and necks.is_empty():
            return reg
        boxes = [(b.left, b.bottom, b.right, b.top) for b in (ep.bbox() for ep in notches.each())]
        for ep in necks.each():
            b, h = ep.bbox(), width // 2
            c = b.center()
            boxes.append((min(b.left, c.x - h), min(b.bottom, c.y - h), max(b.right, c.x + h), max(b.top, c.y + h)))
        boxes = [db.Box(x0 - x0 % 5, y0 - y0 % 5, x1 + -x1 % 5, y1 + -y1 % 5) for x0, y0, x1, y1 in boxes]
        reg = (reg | db.Region(boxes)).merged()
    raise Unroutable("li1/met1 necks left after filling")


def _commit(cv, rt, nets, pins):
    """Replace the routed nets' li1/met1 by their closed union, cut into rectangles; add the mcons."""
    import klayout.db as db
    for net in nets:
        old = [(lay, r) for lay, r in cv.nets.get(net, []) if lay in (L.LI1, L.MET1)]
        for lay, r in old:
            cv.shapes[lay].remove(r)
        cv.nets[net] = [(lay, r) for lay, r in cv.nets.get(net, []) if (lay, r) not in old]
        for code, lay in ((0, L.LI1), (1, L.MET1)):
            reg = db.Region([db.Box(*r) for c, r, n in rt.shapes if n == net and c == code]).merged()
            if reg.is_empty():
                continue
            reg = _fill_necks(reg, R["li_w"] if code == 0 else R["m1_w"], SPACE[code])
            rects = []
            for poly in reg.merged().each():
                for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                    b = t.bbox()
                    rects.append((b.left, b.bottom, b.right, b.top))
            for r in rects:
                cv.add(lay, r, net)
                if net in pins:                 # a pin's met1 is pin too: routers land on it
                    cv.pin(net, lay, r)
    for x, y, net in rt.vias:
        cv.add(L.MCON, D.box(x, y, R["mcon"]))
    for lay, code in ((L.LI1, 0), (L.MET1, 1)):     # the result keeps the spacing and the minimum area
        reg = db.Region([db.Box(*r) for r in cv.shapes.get(lay, [])]).merged()
        err = reg.space_check(SPACE[code])
        if not err.is_empty():
            b = next(err.each()).bbox()
            raise Unroutable(f"spacing on {'li1' if code == 0 else 'met1'} after closing (at {b.left}, {b.bottom})")
        if any(p.area() < MIN_AREA[code] for p in reg.each()):
            raise Unroutable(f"{'li1' if code == 0 else 'met1'} island under the minimum area")
    for net in pins:
        if not hit_points(cv, net):
            raise Unroutable(f"{net}: no pin-access hit point")


def _pin_regions(cv, net):
    """(pin li1, other met1 with the rails extended 1 um past the cell, other mcons) of pin `net`, merged."""
    import klayout.db as db
    pin = [r for lay, r in cv.pins.get(net, []) if lay == L.LI1]
    li = db.Region([db.Box(*r) for r in pin]).merged()
    own = {r for lay, r in cv.pins.get(net, []) if lay == L.MET1}
    other = db.Region([db.Box(*r) for r in cv.shapes.get(L.MET1, []) if r not in own])
    for y in (0, D.ROW_H):
        other.insert(db.Box(-1000, y - D.RAIL_M1_HW, cv.width + 1000, y + D.RAIL_M1_HW))
    mcon = db.Region([db.Box(*r) for r in cv.shapes.get(L.MCON, [])])
    return li, other.merged(), mcon - mcon.interacting(li)


def _mcon_rules():
    from udon_audit.checks import pin_access
    return tuple(round(v * 1000) if not isinstance(v, tuple) else tuple(round(e * 1000) for e in v)
                 for v in pin_access.mcon_rules())


def hit_points(cv, net):
    """The pin-access check's hit points of pin `net` (udon_audit.checks.pin_access.hit_points on
    the canvas: met1 tracks, mcon + li enclosure inside the pin, met1 pad clear of other met1 and the
    rails extended past the cell, mcon spacing)."""
    import klayout.db as db
    from udon_audit.checks import pin_access
    li, other, mcon = _pin_regions(cv, net)
    pin = [r for lay, r in cv.pins.get(net, []) if lay == L.LI1]
    xs = sorted(set(range(170, cv.width, 340)) | set(range(0, cv.width + 1, 340))
                | {(r[0] + r[2]) // 2 // 5 * 5 for r in pin})
    ys = list(range(170, D.ROW_H, 340))
    return pin_access.hit_points(li, db.Region(), other, mcon, xs, ys, _mcon_rules())


@lru_cache(maxsize=1)
def via_stack():
    """The router's way up from a li1 pin, from the sky130hd platform (in nm): the met1 pad of the
    tech LEF's default via1 M1M2_PR (half sizes x, y; config.mk TECH_LEF), and the met2 x and met1 y
    tracks (offset, pitch) of make_tracks.tcl, on which that via lands."""
    from udon_audit import kit
    from udon_audit.errors import InputError
    from udon_audit.platform import read_config_mk, read_make_tracks
    pdir = kit.platform_dir("sky130hd")
    tlef = Path(read_config_mk(pdir / "config.mk")["TECH_LEF"])
    m = re.search(r"^VIA M1M2_PR\b.*?LAYER met1 ;\s*RECT ([-\d. ]+) ;.*?^END M1M2_PR", tlef.read_text(), re.M | re.S)
    if not m:
        raise InputError(f"{tlef}: no met1 RECT in VIA M1M2_PR")
    x0, y0, x1, y1 = (round(float(v) * 1000) for v in m.group(1).split())
    tracks = read_make_tracks(pdir / "make_tracks.tcl")
    nm = lambda off, pitch: (round(off * 1000), round(pitch * 1000))
    return ((x1 - x0) // 2, (y1 - y0) // 2), nm(tracks["met2"].x_offset, tracks["met2"].x_pitch), \
        nm(tracks["met1"].y_offset, tracks["met1"].y_pitch)


STUB = 3 * R["m1_w"]       # OpenROAD's planar check from an access point: a met1 wire 3 widths long


def via_points(cv, net):
    """Points of pin `net` where the router's whole via stack lands (stack_points on the canvas)."""
    return stack_points(*_pin_regions(cv, net), cv.width, D.ROW_H)


def stack_points(li, other_met1, other_mcon, width, height):
    """[(x, y)] nm where a router reaches the li1 pin `li` and goes up to met2 on the spot: on the met2
    x and met1 y tracks (via_stack), an mcon with its li1 enclosure inside the pin and its met1 pad
    (pin_access.hit_points), the tech LEF's via1 met1 pad, and a met1 wire STUB long in one of the
    four directions from the point (what OpenROAD's pin access asks of an access point), each clear of
    other_met1 by the met1 spacing. A pin without one gets a via1 whose pad the cell's own met1 hems
    in (dlxtp_1's Q in block allcells: 0.125 um from it)."""
    import klayout.db as db
    from udon_audit.checks import pin_access
    (hx, hy), (x0, px), (y0, py) = via_stack()
    clear = lambda *b: ((r := db.Region(db.Box(*b))) & other_met1).is_empty() and \
        r.separation_check(other_met1, SPACE[1]).is_empty()
    hw, end = HW[1], STUB + HW[1]
    out = []
    for x, y in pin_access.hit_points(li, db.Region(), other_met1, other_mcon, range(x0, width, px),
                                      range(y0, height, py), _mcon_rules()):
        stubs = ((x, y - hw, x + end, y + hw), (x - end, y - hw, x, y + hw),
                 (x - hw, y, x + hw, y + end), (x - hw, y - end, x + hw, y))
        if clear(x - hx, y - hy, x + hx, y + hy) and any(clear(*s) for s in stubs):
            out.append((x, y))
    return out
