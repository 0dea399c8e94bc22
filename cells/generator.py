"""Netlist-driven generator: a static CMOS cell drawn from its hand-written CDL on the unithd row.

1. Columns: each input's nfets and hvt pfets are paired into gate columns (one poly line across both
   diffusions), one column per finger.
2. Order: a search over column orders and device orientations (an Euler path through both diffusion
   graphs) for the narrowest cell. Neighbours that share a node abut: over a series node with no other
   connection the gates sit at the poly spacing (0.36), over a contacted node at 0.43; others get a
   diffusion break (0.95-0.99). Among equally narrow orders the one with the least routing density is first.
3. Geometry: diffusion per device, gate poly, licon columns (rail nets strapped into the li rails),
   one gate contact per run of same-input gates in the middle band (npc), placed with the poly and li
   spacing to its neighbours (the gates move apart where the pads need room).
4. Routing (cells.route): the remaining connections and a li1 track crossing per pin, on li1, met1
   only where li1 cannot close (declared OBS in the LEF).
The row frame (rails, wells, implants, labels) is cells.draw's, as for every family.
"""
import hashlib
import json
import pickle
import re
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import draw as D
from . import route
from udon_audit.errors import InputError

from .netlist import CDL_DIR, RAILS, Subckt, read

L = D.L
R = D.R
# pitches and offsets (nm)
TO_GATE = R["licon"] // 2 + R["licon_gate_s"] + R["poly_w"] // 2         # 215: contact column to gate
TO_GATE_STEP = 295        # ... gate beside a wider diffusion: the step 0.075 clear of the gate (poly.4)
DIFF_END = R["licon"] // 2 + R["licon_diff_enc2"]                          # 145: diffusion past a column
SERIES = R["poly_w"] + R["poly_s"]                                         # 360: uncontacted series node
EDGE_DIFF = R["diff_s"] // 2   # 135: diffusion from the cell edge (half the spacing to a neighbour)
PAD_HALF_POLY = R["licon"] // 2 + R["licon_poly_enc"]                      # 135: gate pad poly half width
PAD_HALF_LI = R["licon"] // 2 + R["li_enc2"]                               # 165: gate pad li half width
PAD_FOREIGN = PAD_HALF_POLY + R["poly_s"] + R["poly_w"] // 2               # 420: pad to another gate
PAD_PITCH = 2 * PAD_HALF_LI + R["li_s"]                                    # 500: pad to pad
PAD_EDGE = max(PAD_HALF_POLY + R["poly_s"] // 2, PAD_HALF_LI + R["li_w"] // 2)   # 250: pad from cell edge
STEP = 50                 # nm the gates move apart per try where the pads do not fit
N_CANDIDATES = 16         # column orders tried by the router, narrowest first (xnor2_1: its 3.22 um one is 11th)
# pin-access points (route.hit_points) a searched layout gives every pin: o21ai_1 and xnor2_1 were the only
# generated cells with a one-point pin, and ORFS's detailed router did not finish around them
MIN_ACCESS = 2


@dataclass(frozen=True)
class Column:
    gate: str
    n: object      # netlist.Device
    p: object


@dataclass(frozen=True)
class Placed:
    """A column in its order, with the nets on its left and right per side."""
    col: Column
    n_lr: tuple
    p_lr: tuple


def columns(sub: Subckt):
    """Pair each gate net's nfets with its pfets, in CDL order."""
    by_gate = {}
    for d in sub.devices:
        by_gate.setdefault(d.g, {"n": [], "p": []})[d.side].append(d)
    cols = []
    for g, sides in by_gate.items():
        if len(sides["n"]) != len(sides["p"]):
            raise ValueError(f"{sub.name}: gate {g} has {len(sides['n'])} nfets and {len(sides['p'])} pfets")
        cols += [Column(g, n, p) for n, p in zip(sides["n"], sides["p"])]
    for c in cols:
        assert c.n.l == c.p.l == R["poly_w"], (sub.name, c)
    return cols


def contacted(sub: Subckt):
    """Nets whose diffusion needs a contact: all but a series node between two devices of one side."""
    terms, gates = {}, {d.g for d in sub.devices}
    for d in sub.devices:
        for t in (d.d, d.s):
            terms.setdefault(t, []).append(d.side)
    return {net for net, sides in terms.items()
            if net in sub.ports or net in gates or len(sides) != 2 or sides[0] != sides[1]}


def _side_pitch(a, a_right, b, b_left, need):
    """Gate-to-gate distance on one side between device a (left) and b."""
    if a_right != b_left:                # each diffusion ends past its own column
        return 2 * TO_GATE + col_ext(a, a_right) + col_ext(b, b_left) + R["diff_s"]
    if b_left not in need:
        assert a.w == b.w, f"series node {b_left}: widths {a.w} and {b.w} differ"
        return SERIES
    return (TO_GATE if a.w >= b.w else TO_GATE_STEP) + (TO_GATE if b.w >= a.w else TO_GATE_STEP)


def orders(sub: Subckt, keep=N_CANDIDATES, beam=4000):
    """Column orders with device orientations, narrowest first (in sites), then with the fewest gate
    groups (same-input neighbours share one pad), then the least congestion: a beam search over
    partial orders, one entry per (columns used, last column, its right nets) kept at each length."""
    cols = columns(sub)
    need = contacted(sub)
    orient = lambda dev, f: (dev.s, dev.d) if f else (dev.d, dev.s)
    level = {}
    for j, c in enumerate(cols):
        for fn in (0, 1):
            for fp in (0, 1):
                pl = Placed(c, orient(c.n, fn), orient(c.p, fp))
                key = (1 << j, j, pl.n_lr[1], pl.p_lr[1])
                level.setdefault(key, (0, (pl,)))
    for _ in range(len(cols) - 1):
        nxt = {}
        for (mask, _, _, _), (cost, seq) in level.items():
            last = seq[-1]
            for j, c in enumerate(cols):
                if mask >> j & 1:
                    continue
                for fn in (0, 1):
                    for fp in (0, 1):
                        pl = Placed(c, orient(c.n, fn), orient(c.p, fp))
                        try:
                            gap = max(_side_pitch(last.col.n, last.n_lr[1], c.n, pl.n_lr[0], need),
                                      _side_pitch(last.col.p, last.p_lr[1], c.p, pl.p_lr[0], need))
                        except AssertionError:
                            continue
                        key = (mask | 1 << j, j, pl.n_lr[1], pl.p_lr[1])
                        if key not in nxt or nxt[key][0] > cost + gap:
                            nxt[key] = (cost + gap, seq + (pl,))
        level = dict(sorted(nxt.items(), key=lambda kv: kv[1][0])[:beam])
    ends = 2 * (EDGE_DIFF + DIFF_END + TO_GATE)
    rank = lambda cs: (-(-(cs[0] + ends) // D.SITE_W), len(gate_groups(cs[1], range(len(cs[1])))),
                       density(cs[1]), cs[0])
    done = sorted(level.values(), key=rank)     # sites, then fewest gate pads, least congestion
    seen, out = set(), []
    for cost, seq in done:
        sig = tuple((p.col.gate, p.n_lr, p.p_lr) for p in seq)
        if sig not in seen and sig[::-1] not in seen:
            seen.add(sig)
            out.append(seq)
    return out[:keep]


def density(seq):
    """Most nets spanning one gap of the order (a routing-congestion estimate)."""
    span = {}
    for i, p in enumerate(seq):
        for net in (p.col.gate, *p.n_lr, *p.p_lr):
            if net not in RAILS:
                lo, hi = span.get(net, (i, i))
                span[net] = (min(lo, i), max(hi, i))
    return max((sum(lo <= i < hi for lo, hi in span.values()) for i in range(len(seq))), default=0)


# ------------------------------------------------------------------ geometry
def col_ext(dev, net):
    """Diffusion past the column where device dev's diffusion ends on net."""
    return end_ext(dev.side, dev.w, net in RAILS)


def outer_ext(seq, side, first):
    p = seq[0] if first else seq[-1]
    d, (left, right) = (p.col.n, p.n_lr) if side == "n" else (p.col.p, p.p_lr)
    return col_ext(d, left if first else right)


def gate_xs(seq, need, extra):
    """Gate centres: the first one its outer column and diffusion away from the cell edge, then each
    gap's pitch (+ extra[i] nm)."""
    xs = [EDGE_DIFF + max(outer_ext(seq, s, True) for s in "np") + TO_GATE]
    for i in range(1, len(seq)):
        a, b = seq[i - 1], seq[i]
        gap = max(_side_pitch(a.col.n, a.n_lr[1], b.col.n, b.n_lr[0], need),
                  _side_pitch(a.col.p, a.p_lr[1], b.col.p, b.p_lr[0], need))
        xs.append(xs[-1] + gap + extra[i])
    return xs


def gap_column(xa, wa, xb, wb):
    """Contact column between gates xa and xb over a shared node: centred in the room the licon
    spacing to both gates leaves (a gate beside a wider diffusion stays 0.075 clear of its step)."""
    lo = xa + (TO_GATE if wa >= wb else TO_GATE_STEP)
    hi = xb - (TO_GATE if wb >= wa else TO_GATE_STEP)
    assert hi >= lo, (xa, xb)
    c = (lo + hi) // 2
    return c - c % 5


def contact_columns(seq, xs, need, side):
    """[(x, net, diffusion width under it, diffusion past it)] of one side, and each device's diffusion (x0, x1, w)."""
    dev = lambda p: p.col.n if side == "n" else p.col.p
    lr = lambda p: p.n_lr if side == "n" else p.p_lr
    cols, spans = set(), []
    for i, p in enumerate(seq):
        d, (left, right) = dev(p), lr(p)
        if i == 0 or lr(seq[i - 1])[1] != left:               # end or break: own column
            x = xs[i] - TO_GATE
            ext = col_ext(d, left)
            cols.add((x, left, d.w, ext))
            x0 = x - ext
        elif left not in need:                                 # uncontacted series node
            x0 = xs[i - 1]
        else:
            prev = dev(seq[i - 1])
            x = gap_column(xs[i - 1], prev.w, xs[i], d.w)
            cols.add((x, left, max(prev.w, d.w), DIFF_END))
            x0 = x - DIFF_END
        if i == len(seq) - 1 or lr(seq[i + 1])[0] != right:
            x = xs[i] + TO_GATE
            ext = col_ext(d, right)
            cols.add((x, right, d.w, ext))
            x1 = x + ext
        elif right not in need:
            x1 = xs[i + 1]
        else:
            x1 = gap_column(xs[i], d.w, xs[i + 1], dev(seq[i + 1]).w) + DIFF_END
        spans.append((x0, x1, d.w))
    return sorted(cols), spans


def diff_y(side, w):
    return (D.NDIFF_Y[0], D.NDIFF_Y[0] + w) if side == "n" else (D.PDIFF_Y[1] - w, D.PDIFF_Y[1])


LI_RAIL_CLEAR = (D.RAIL_LI_HW + R["li_s"], D.ROW_H - D.RAIL_LI_HW - R["li_s"])   # li of a signal strap
PAD_CLEAR = D.MID_LI_Y[0] - R["li_s"]          # an nfet strap's li top, 0.17 under the gate pads


def _cuts(side, w, rail, wide, v_enc):
    """Licon y positions in a diffusion of width w, v_enc from its ends. wide: li 0.33 enclosing
    the cuts sideways (li may end at the cuts), else li 0.17 ending 0.08 past them. A rail strap runs
    into the li rail; a signal strap's li keeps 0.17 from the li rails, and an nfet one from the pads."""
    y0, y1 = diff_y(side, w)
    lo, hi = y0 + v_enc, y1 - v_enc
    e = 0 if wide else R["li_enc2"]
    if not rail:
        lo, hi = max(lo, LI_RAIL_CLEAR[0] + e), min(hi, LI_RAIL_CLEAR[1] - e)
        if side == "n":
            hi = min(hi, PAD_CLEAR - e)
    return D.cut_stack(lo, hi)


def end_ext(side, w, rail):
    """Diffusion past an outer column: 0.04 beside the cuts when 0.06 above and below still holds as
    many cuts, else 0.06 beside them."""
    tight = _cuts(side, w, rail, True, R["licon_diff_enc2"])
    loose = _cuts(side, w, rail, True, R["licon_diff_enc"])
    return R["licon"] // 2 + (R["licon_diff_enc"] if len(tight) >= len(loose) else R["licon_diff_enc2"])


def strap(cv, x, side, w, net, wide, ext):
    """The licon stack at column x (see _cuts): drawn is only its cut nearest the rail and the li1
    over it; the others come back after routing where li1 of other nets leaves room (route.route's
    extensions), so that li1 can cross the diffusion and pads stand upright. ext: the diffusion past
    the column (sets the cuts' margin above and below).
    Returns (li rects, [(licon, li1 cover up to that cut)] from the rail toward the middle band)."""
    h, e = R["licon"] // 2, R["li_enc2"]
    rail = net in RAILS
    v_enc = R["licon_diff_enc2"] if ext - h < R["licon_diff_enc2"] else R["licon_diff_enc"]
    ys = _cuts(side, w, rail, wide, v_enc)
    assert ys, (cv.name, x, side, w)
    ys = ys if side == "n" else ys[::-1]                # from the rail toward the band
    sx = (x - h - e, x + h + e) if wide else (x - h, x + h)
    ey = 0 if wide else e                               # enclosure at the strap's ends

    def cover(k):                                       # li1 over cuts 0..k
        lo, hi = min(ys[0], ys[k]) - ey, max(ys[0], ys[k]) + R["licon"] + ey
        if rail:
            lo, hi = (0, hi) if side == "n" else (lo, D.ROW_H)
        return (sx[0], lo, sx[1], hi)
    cut = lambda y: (x - h, y, x + h, y + R["licon"])
    cv.add(L.LICON, cut(ys[0]))
    return [cv.add(L.LI1, cover(0), net)], [(cut(y), cover(k)) for k, y in enumerate(ys) if k]


def styles(cols, lead_wide=True):
    """Per column of one side: wide (li1 0.33) unless the strap before is a wide one of another net
    too close for two (then narrow, 0.17); the first of a run of close straps is wide when lead_wide
    (the search tries both)."""
    close = 2 * (R["licon"] // 2 + R["li_enc2"]) + R["li_s"]
    out, prev = [], None
    for x, net, w, ext in cols:
        near = prev is not None and x - prev[0] < close and prev[1] != net
        wide = not (near and prev[2]) and (near or lead_wide)
        out.append(wide)
        prev = (x, net, wide)
    return out


def gate_groups(seq, xs):
    """Runs of neighbouring columns with one gate net: [(net, [gate x])]."""
    groups = []
    for p, x in zip(seq, xs):
        if groups and groups[-1][0] == p.col.gate:
            groups[-1][1].append(x)
        else:
            groups.append((p.col.gate, [x]))
    return groups


PAD_MODES = ("ideal", "out", "out_r", "left", "right")


def place_pads(groups, width, mode="ideal"):
    """Pad centre per group, or (None, index of the group whose gap must widen). Each pad stays
    PAD_FOREIGN from the gates of other groups and PAD_PITCH from the next pad; mode: "ideal" (over
    its own gates where it can), "left"/"right" (as far that way as it can: room for li1 to pass on
    the other side), "out"/"out_r" (left half leftmost, right half rightmost: room in the middle;
    a group right at the middle goes left or right)."""
    n = len(groups)
    lo = [groups[g - 1][1][-1] + PAD_FOREIGN if g else PAD_EDGE for g in range(n)]
    hi = [groups[g + 1][1][0] - PAD_FOREIGN if g + 1 < n else width - PAD_EDGE for g in range(n)]
    mid = lambda g: (groups[g][1][0] + groups[g][1][-1]) // 2
    if mode == "ideal":
        want = [mid(g) for g in range(n)]
    elif mode in ("out", "out_r"):       # a group at the very middle goes left ("out") or right
        want = [lo[g] if mid(g) * 2 < width or (mode == "out" and mid(g) * 2 == width) else hi[g]
                for g in range(n)]
    else:
        want = lo if mode == "left" else hi
    c = []
    for g in range(n):                      # leftmost legal positions
        c.append(max(lo[g], c[-1] + PAD_PITCH if c else lo[g]))
        if c[-1] > hi[g]:
            return None, g
    for g in range(n - 1, -1, -1):          # then right toward the wish, as far as the next pad allows
        room = min(hi[g], c[g + 1] - PAD_PITCH) if g + 1 < n else hi[g]
        c[g] = max(c[g], min(want[g], room))
    return [x - x % 5 for x in c], None


def pad_li(c, straps):
    """Gate pad li1 at centre c: upright (0.17 wide, licon enclosed 0.08 above and below) where no
    strap comes within the li spacing of it, else wide (0.33, enclosed sideways): narrower pads leave
    room for li1 to pass between them."""
    h, e, s = R["licon"] // 2, R["li_enc2"], R["li_s"]
    up = (c - h, D.GATE_LICON_Y[0] - e, c + h, D.GATE_LICON_Y[1] + e)
    if all(r[2] <= up[0] - s or r[0] >= up[2] + s or r[3] <= up[1] - s or r[1] >= up[3] + s for r in straps):
        return up
    return (c - PAD_HALF_LI, D.GATE_LICON_Y[0], c + PAD_HALF_LI, D.MID_LI_Y[1])


def layout(sub: Subckt, seq, extra_sites=0, pad_mode="ideal", lead_wide=True):
    """(Canvas with devices and pads, terminals {net: [li rects]}, contact extensions
    [(net, [(licon, li1)])]) for one column order."""
    need = contacted(sub)
    extra = [0] * len(seq)
    for _ in range(200):
        xs = gate_xs(seq, need, extra)
        right = xs[-1] + TO_GATE + max(outer_ext(seq, s, False) for s in "np") + EDGE_DIFF
        width = -(-right // D.SITE_W) * D.SITE_W + extra_sites * D.SITE_W
        groups = gate_groups(seq, xs)
        pads, bad = place_pads(groups, width, pad_mode)
        if pads is not None:
            break
        # widen the gap in front of the group that did not fit (or the last one: the cell widens)
        first = sum(len(g[1]) for g in groups[:bad])
        if first == 0:
            extra[1 if len(seq) > 1 else 0] += STEP
        else:
            extra[first] += STEP
    else:
        raise RuntimeError(f"{sub.name}: gate pads do not fit")
    if len(seq) > 1:            # the room the site grid leaves, shared among the gaps (pads and li1 use it)
        share = (width - right) // (len(seq) - 1)
        share -= share % 5
        if share:
            xs = gate_xs(seq, need, [e + share if i else e for i, e in enumerate(extra)])
            groups = gate_groups(seq, xs)
            pads, _ = place_pads(groups, width, pad_mode)
    cv = D.Canvas(sub.name)
    D.frame(cv, width)
    terms, extensions = {}, []
    for side in "np":
        cols, spans = contact_columns(seq, xs, need, side)
        for x0, x1, w in spans:
            D.diff_rect(cv, x0, x1, side, w)
        for (x, net, w, ext), wide in zip(cols, styles(cols, lead_wide)):
            rects, chain = strap(cv, x, side, w, net, wide, ext)
            extensions.append((net, chain))
            if net not in RAILS:
                terms.setdefault(net, []).append(rects)
    for x in xs:
        D.gate(cv, x)
    h = R["licon"] // 2
    straps = [r for items in cv.nets.values() for lay, r in items if lay == L.LI1 and r[2] - r[0] < width]
    for (net, gx), c in zip(groups, pads):
        cv.add(L.LICON, (c - h, D.GATE_LICON_Y[0], c + h, D.GATE_LICON_Y[1]))
        x0 = min(c - PAD_HALF_POLY, gx[0] - R["poly_w"] // 2)
        x1 = max(c + PAD_HALF_POLY, gx[-1] + R["poly_w"] // 2)
        cv.add(L.POLY, (x0, D.POLY_BAR_Y[0], x1, D.POLY_BAR_Y[1]))
        terms.setdefault(net, []).append([cv.add(L.LI1, pad_li(c, straps), net)])
    return cv, terms, extensions


CACHE = Path(__file__).resolve().parent.parent / "build" / "cells" / "generated"
PLACEMENTS = Path(__file__).parent / "placements.json"


def _placements():
    return json.loads(PLACEMENTS.read_text()) if PLACEMENTS.exists() else {}


def _source_key(name, cdl, placement):
    """Hash of everything a drawn cell depends on: its CDL, its placement, the generator's sources."""
    h = hashlib.sha256(Path(cdl or CDL_DIR / f"{name}.cdl").read_bytes())
    h.update(json.dumps(placement, sort_keys=True).encode())
    here = Path(__file__).parent
    for f in ("generator.py", "route.py", "draw.py", "netlist.py", "../udon_audit/yield_geom.py"):
        h.update((here / f).read_bytes())         # yield_geom: route.second_cuts places cuts with it
    return h.hexdigest()[:16]


def draw(name, spec_inputs, spec_outputs, cdl=None, blocks=None):
    """The cell `name` from its CDL and its stored placement (cells/placements.json, written by
    `python -m cells.generator --search`): column order and orientations, pad placement, strap style,
    extra sites, met1 (per block for a cell drawn in blocks, see join). Drawn cells are cached under
    build/cells/generated."""
    placement = _placements().get(name)
    if placement is None:
        raise InputError(f"{name}: no placement in {PLACEMENTS}; run python -m cells.generator --search {name}")
    f = CACHE / f"{name}.{_source_key(name, cdl, {'placement': placement, 'blocks': blocks})}.pickle"
    if f.exists():
        return pickle.loads(f.read_bytes())
    sub = read(name, cdl)
    ports = _ports(sub, spec_inputs, spec_outputs)
    try:
        if blocks:
            parts = split(sub, blocks)
            cv = join(sub, ports, [realize(b, *block_pins(b, ports), p) for b, p in zip(parts, placement["blocks"])],
                      placement.get("style", "plain"), placement.get("gap", 0))
        else:
            cv = realize(sub, ports, (), placement)
    except (route.Unroutable, RuntimeError, AssertionError) as e:
        raise InputError(f"{name}: its stored placement no longer routes ({e}); "
                         f"run python -m cells.generator --search {name}") from e
    CACHE.mkdir(parents=True, exist_ok=True)
    for old in CACHE.glob(f"{name}.*.pickle"):
        old.unlink()
    tmp = f.with_suffix(".tmp")
    tmp.write_bytes(pickle.dumps(cv))
    tmp.replace(f)
    return cv


def realize(sub, ports, access, p):
    """One cell (or block) drawn and routed from its placement p; access: nets that get a pin-access
    point only (a block's nets that the join connects)."""
    cv, terms, ext = layout(sub, decode(sub, p["order"]), p["extra_sites"], p["pads"], p["lead_wide"])
    route.route(cv, terms, ports, p["met1"], ext, access, p.get("style", "plain"))
    return cv


# ------------------------------------------------------------------ cells drawn in blocks
def split(sub: Subckt, blocks):
    """The cell's devices in blocks (each a list of device-name patterns, in placement order): one
    Subckt per block, whose ports are the nets it shares with other blocks or the cell's pins."""
    groups = [[d for d in sub.devices if any(re.fullmatch(p, d.name) for p in pats)] for pats in blocks]
    names = [d.name for g in groups for d in g]
    if sorted(names) != sorted(d.name for d in sub.devices):
        raise InputError(f"{sub.name}: the blocks do not take every device once ({sorted(names)})")
    nets = lambda g: {n for d in g for n in (d.d, d.g, d.s)}
    out = []
    for k, g in enumerate(groups):
        others = set().union(*(nets(h) for j, h in enumerate(groups) if j != k))
        ports = sorted((nets(g) & (others | set(sub.ports))) | set(RAILS)) + ["VNB", "VPB"]
        out.append(Subckt(f"{sub.name}_b{k}", tuple(ports), tuple(g)))
    return out


def block_pins(block, ports):
    """(the cell's pins a block holds: pin access in the block, the nets it shares with other blocks:
    a pin-access point each, where the join drops its mcon)."""
    return sorted(set(block.signal_ports) & set(ports)), sorted(set(block.signal_ports) - set(ports))


FRAME_LAYERS = {L.NWELL, L.HVTP, L.NSDM, L.PSDM, L.NPC, L.PR_BOUNDARY, L.LI1_PIN, L.MET1_PIN, L.NWELL_PIN,
                L.PWELL_PIN}


def join(sub, ports, parts, style="plain", gap=0):
    """Blocks drawn and routed one by one (small problems), set side by side in one row frame, `gap`
    sites apart (room for the joining wires to turn); the nets they share and the cell's pins routed
    again on top (li1 and met1, the blocks' shapes fixed)."""
    width = sum(c.width for c in parts) + gap * D.SITE_W * (len(parts) - 1)
    cv = D.Canvas(sub.name)
    D.frame(cv, width)
    rail = lambda c, r: r[0] == 0 and r[2] == c.width and (r[1] < 0 < r[3] or r[1] < D.ROW_H < r[3])
    at, x = {}, 0
    for c in parts:
        move = lambda r: (r[0] + x, r[1], r[2] + x, r[3])
        for lay, rects in c.shapes.items():
            for r in rects:
                frame = lay in FRAME_LAYERS or (lay in (L.LI1, L.MET1) and rail(c, r)) or \
                    (lay == L.MCON and (r[1] < 0 < r[3] or r[1] < D.ROW_H < r[3]))
                if not frame:
                    cv.shapes.setdefault(lay, []).append(move(r))
        for net, items in c.nets.items():
            keep = [(lay, move(r)) for lay, r in items if not rail(c, r)]
            cv.nets.setdefault(net, []).extend(keep)
            li = [r for lay, r in keep if lay == L.LI1]
            if li and net not in RAILS:
                at.setdefault(net, []).append(li)
        x += c.width + gap * D.SITE_W
    terms = {net: groups for net, groups in at.items() if len(groups) > 1 or net in ports}
    route.route(cv, terms, ports, True, style=style, joined=True)
    return cv


def drawer(name, inputs, outputs, blocks=None, style="plain"):
    """A CellSpec.draw for a generated cell (marked, so that --search finds every generated cell);
    blocks: device-name patterns per block for a cell drawn in blocks (see join), each searched and
    joined in the router style `style` (cells.route.STYLES)."""
    f = lambda: draw(name, inputs, outputs, blocks=blocks)
    f.generated, f.blocks, f.style = True, blocks, style
    return f


def encode(seq):
    """A column order as data: [nfet, pfet, nfet's left net, pfet's left net] per column."""
    return [[p.col.n.name, p.col.p.name, p.n_lr[0], p.p_lr[0]] for p in seq]


def decode(sub, order):
    devs = {d.name: d for d in sub.devices}
    missing = {n for col in order for n in col[:2]} - set(devs)
    if missing or len(order) * 2 != len(devs):
        raise InputError(f"{sub.name}: the stored placement does not fit its CDL (devices {sorted(missing)}"
                         f" unknown, {len(order) * 2} placed of {len(devs)}); run python -m cells.generator --search")
    seq = []
    for n, p, n_left, p_left in order:
        dn, dp = devs[n], devs[p]
        other = lambda d, left: d.s if left == d.d else d.d
        seq.append(Placed(Column(dn.g, dn, dp), (n_left, other(dn, n_left)), (p_left, other(dp, p_left))))
    return tuple(seq)


def _ports(sub, spec_inputs, spec_outputs):
    ports = sorted(set(spec_inputs) | set(spec_outputs))
    if set(ports) != set(sub.signal_ports):
        raise InputError(f"{sub.name}: CDL ports {sub.signal_ports} are not the cell's pins {ports}")
    return ports


def search(name, spec_inputs, spec_outputs, cdl=None, extra_sites=(0, 1, 2), li_first=True, blocks=None,
           style="plain", jobs=1):
    """The placement of the first layout of the narrowest width that routes, on li1 alone if one
    does, else with met1 hops, over the best column orders, pad placements and strap styles; a site
    wider if none does. A cell in blocks: each block so (with met1 from the start), then the join with
    the blocks 0, 1 or 2 sites apart; each block a site wider if no join routes."""
    sub = read(name, cdl)
    ports = _ports(sub, spec_inputs, spec_outputs)
    if not blocks:
        return search_sub(sub, ports, (), extra_sites, li_first, style, jobs)
    parts = split(sub, blocks)
    err = ""
    for bump in (0, 1):
        try:
            found = [search_sub(b, *block_pins(b, ports), [e + bump for e in extra_sites], False, style, jobs)
                     for b in parts]
        except InputError as e:
            err = str(e)
            continue
        for gap in (0, 1, 2):
            try:
                cv = join(sub, ports, [realize(b, *block_pins(b, ports), p) for b, p in zip(parts, found)], style, gap)
            except route.Unroutable as e:
                err = str(e)
                continue
            return {"blocks": found, "gap": gap, "width_um": cv.width / 1000, "met1": True, "style": style}
    raise InputError(f"{name}: the blocks do not join ({err})")


def _attempt(sub, ports, access, seq, extra, mode, lead, met1, style):
    """One candidate of the search: (True, placement) if it routes, else (False, why)."""
    cv, terms, ext = layout(sub, seq, extra, mode, lead)
    try:
        route.route(cv, terms, ports, met1, ext, access, style)
    except route.Unroutable as e:
        return False, str(e)
    few = [p for p in ports if len(route.hit_points(cv, p)) < MIN_ACCESS]
    if few:
        return False, f"under {MIN_ACCESS} pin-access points on {', '.join(few)}"
    return True, {"order": encode(seq), "extra_sites": extra, "pads": mode, "lead_wide": lead, "met1": met1,
                  "width_um": cv.width / 1000, **({"style": style} if style != "plain" else {})}


def search_sub(sub, ports, access=(), extra_sites=(0, 1, 2), li_first=True, style="plain", jobs=1):
    """search() for one netlist (a cell or a block): the candidates of each width in order (li1 alone
    first, lead strap style, column order, pad mode), `jobs` of them routed at once; the first one in
    that order that routes wins, so the result does not depend on jobs."""
    from concurrent.futures import ProcessPoolExecutor
    seqs = orders(sub)
    err = "no order"
    for extra in extra_sites:
        narrowest = min(layout(sub, q, extra)[0].width for q in seqs)
        cands = [(sub, ports, access, seq, extra, mode, lead, met1, style)
                 for met1, lead, seq, mode in product((False, True) if li_first else (True,), (True, False), seqs,
                                                      PAD_MODES)
                 if layout(sub, seq, extra, mode, lead)[0].width <= narrowest]   # wider: at the next width
        if jobs <= 1:
            results = (_attempt(*c) for c in cands)
        else:
            pool = ProcessPoolExecutor(jobs)
            results = (f.result() for f in [pool.submit(_attempt, *c) for c in cands])
        try:
            for ok, got in results:
                if ok:
                    return got
                err = got
        finally:
            if jobs > 1:
                pool.shutdown(wait=False, cancel_futures=True)
    raise InputError(f"{sub.name}: no order routes ({err})")


def _search_one(name, extra_sites=(0, 1, 2), li_first=True, jobs=1):
    from . import catalog
    spec = catalog.CELLS[name]
    t = time.time()
    try:
        blocks, style = getattr(spec.draw, "blocks", None), getattr(spec.draw, "style", "plain")
        return name, search(name, spec.inputs, spec.outputs, None, extra_sites, li_first, blocks, style, jobs), \
            time.time() - t
    except InputError as e:
        return name, str(e), time.time() - t


def main(argv=None):
    """python -m cells.generator --search [CELL ...]: search placements (all generated cells by
    default) in parallel and store them in cells/placements.json; prints the time per cell."""
    import argparse
    import os
    import sys
    from concurrent.futures import ProcessPoolExecutor, as_completed
    from . import catalog
    ap = argparse.ArgumentParser(prog="cells.generator")
    ap.add_argument("--search", action="store_true", required=True)
    ap.add_argument("--sites", default="0,1,2", help="extra sites to try, in order (default 0,1,2)")
    ap.add_argument("--met1-first", action="store_true", help="skip the li1-only tries (large cells)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        names = [catalog.lookup(c).name for c in a.cells] or \
            [n for n, s in catalog.CELLS.items() if getattr(s.draw, "generated", False)]
    except InputError as e:
        print(f"cells.generator: {e}", file=sys.stderr)
        return 2
    t0, failed = time.time(), 0
    cores = len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max(1, min(cores, len(names)))) as pool:    # the cores left go to each cell's tries
        sites = tuple(int(v) for v in a.sites.split(","))
        jobs = max(1, cores // len(names))
        for job in as_completed([pool.submit(_search_one, n, sites, not a.met1_first, jobs) for n in names]):
            name, placement, secs = job.result()
            if isinstance(placement, str):
                print(f"{name:28} FAILED {placement}  {secs:6.1f} s", flush=True)
                failed += 1
                continue
            stored = _placements()          # stored as each cell finishes
            stored[name] = placement
            PLACEMENTS.write_text(json.dumps(dict(sorted(stored.items())), indent=1) + "\n")
            print(f"{name:28} {placement['width_um']:5.2f} um  met1 {placement['met1']!s:5}  {secs:6.1f} s",
                  flush=True)
    print(f"{len(names)} cells searched in {time.time() - t0:.0f} s wall, {failed} failed; wrote {PLACEMENTS}")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
