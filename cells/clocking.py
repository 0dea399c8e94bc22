"""Clock cells: double-height clkbuf_16 / clkinv_16 and the two-phase clock generator clkgen2ph_1.

Double height (5.44 um, SITE unithddbl): two inverter-chain rows from cells.core, the upper one
flipped MX about the middle rail, so VGND sits on both outer rails and VPWR on the middle one with
one nwell across it. Between the rows:
- every gate poly runs on under the middle rail, so one input pad (lower row) drives both rows;
- the output bars of the two rows are joined by met2 straps over the middle rail (li1 and met1
  rails stay full width, as the kit tap cells have them).
Balance: hvt pfets are ~3.6x weaker per um than nfets at tt, so a stage has 1.5 pfet fingers
(1.00 um) per nfet finger (0.42 um). The upper row's extra fingers are pfet-only: their nfet
diffusion, contacts and li straps are cut from the drawn row (one contiguous run per stage).
"""
from . import core
from . import draw as D
from .spec import CellSpec

L = D.L
H2 = 2 * D.ROW_H
_N, _P = 420, 1000


def _mirror(r):
    x0, y0, x1, y1 = r
    return (x0, H2 - y1, x1, H2 - y0)


def _drop(cv, keep):
    """Remove every shape (and its net/pin entry) for which keep(layer, rect) is False."""
    for lay in list(cv.shapes):
        cv.shapes[lay] = [r for r in cv.shapes[lay] if keep(lay, r)]
    for net in cv.nets:
        cv.nets[net] = [(lay, r) for lay, r in cv.nets[net] if keep(lay, r)]


def strip_nfets(cv, stages, n_fingers):
    """Cut the nfets of a drawn chain row down to n_fingers[s] per stage (the first ones)."""
    cols, gates, _ = core.place(stages)
    cut = []                                    # (x0, x1) spans of fingers that lose their nfet
    seen = {}
    for xg, s in gates:
        k = seen[s] = seen.get(s, -1) + 1
        if k >= n_fingers[s]:
            cut.append(xg)
    xs = sorted(xc for xc, _, _ in cols)
    beside = lambda xg: (max(x for x in xs if x < xg), min(x for x in xs if x > xg))
    alive = {x for xg, _ in gates if xg not in cut for x in beside(xg)}
    dead_cols = {x for xg in cut for x in beside(xg)} - alive
    below = D.MID_LI_Y[0]

    def keep(lay, r):
        cx = (r[0] + r[2]) // 2
        if r[3] > below:
            return True
        if lay == L.DIFF:
            return not any(r[0] < g < r[2] for g in cut)
        if lay in (L.LICON, L.LI1):
            return cx not in dead_cols or (lay == L.LI1 and r[1] < 0)   # li rail stays
        return True
    _drop(cv, keep)
    # pfet-only gates start at the poly bar, clear of the kept nfet diffusion (poly.4)
    cv.shapes[L.POLY] = [(r[0], D.POLY_BAR_Y[0], r[2], r[3])
                         if r[1] == D.POLY_Y[0] and (r[0] + r[2]) // 2 in cut else r
                         for r in cv.shapes[L.POLY]]
    return cv


# met2 strap joining the two rows' output bars (nm): mcon + via1 stacked on a met1 pad
VIA = 150
M1_PAD = (260, 340)       # encloses mcon 0.03/0.06 and via1 0.055/0.085
M2_W = 260                # encloses via1 0.055 sideways, 0.085 at the ends


def _strap_xs(bar, n=3):
    """Up to n met2 track x (0.23 + k*0.46) over an li bar, keeping the pads 0.14 apart."""
    ox, px = D.LI_TRACK_X
    xs = [x for x in range(ox, bar[2], px) if x - M1_PAD[0] // 2 >= bar[0] - 30
          and x + M1_PAD[0] // 2 <= bar[2] + 30]
    return xs[-n:]


def double_row(name, bottom, top, out):
    """Stitch two single-row canvases of equal width: top is flipped MX above bottom.
    Gate poly runs on across the middle (one input pad drives both rows); the output bars of the
    two rows are joined by met2 straps over the middle VPWR rail."""
    assert bottom.width == top.width
    cv = D.Canvas(name, width=bottom.width)
    for src, flip in ((bottom, False), (top, True)):
        f = _mirror if flip else (lambda r: r)
        for lay, rects in src.shapes.items():
            for r in rects:
                if lay in (L.LI1_PIN, L.MET1_PIN, L.NWELL_PIN, L.PWELL_PIN, L.PR_BOUNDARY):
                    continue     # pins and boundary are redrawn below
                if flip and lay == L.MCON and r[1] < D.ROW_H < r[3]:
                    continue     # middle rail mcons: once
                cv.add(lay, f(r))
        for net, shapes in src.nets.items():
            have = cv.nets.setdefault(net, [])
            have.extend(s for s in ((lay, f(r)) for lay, r in shapes) if s not in have)
    for r in bottom.shapes[L.POLY]:
        if r[3] == D.POLY_Y[1]:
            cv.add(L.POLY, (r[0], r[3], r[2], H2 - r[3]))
    # output: met2 straps from the lower bar to the upper bar
    bar = next(r for lay, r in bottom.nets[out] if lay == L.LI1 and r[1] == D.MID_LI_Y[0]
               and r[3] == D.MID_LI_Y[1] and r[2] - r[0] > M1_PAD[0])
    xs = _strap_xs(bar)
    assert xs, (name, bar)
    yc = (D.MID_LI_Y[0] + D.MID_LI_Y[1]) // 2
    for x in xs:
        for y in (yc, H2 - yc):
            cv.add(L.MCON, D.box(x, y, D.R["mcon"]))
            cv.add(L.VIA, D.box(x, y, VIA))
            cv.add(L.MET1, D.box(x, y, *M1_PAD), out)
        m2 = D.box(x, D.ROW_H, M2_W, H2 - 2 * yc + 2 * (VIA // 2 + 85))
        cv.add(L.MET2, m2)
        cv.nets.setdefault(out, []).append((L.MET2, m2))
    # pins: signals as drawn in the lower row
    for net, shapes in bottom.pins.items():
        if net in ("VPWR", "VGND", "VPB", "VNB"):
            continue
        for lay, r in shapes:
            cv.pin(net, lay, r)
    w = cv.width
    for y in (0, H2):
        cv.pin("VGND", L.MET1, (0, y - D.RAIL_M1_HW, w, y + D.RAIL_M1_HW), label_at=(D.SITE_W // 2, y))
    cv.pin("VPWR", L.MET1, (0, D.ROW_H - D.RAIL_M1_HW, w, D.ROW_H + D.RAIL_M1_HW),
           label_at=(D.SITE_W // 2, D.ROW_H))
    c = D.SITE_W // 2
    cv.add(L.NWELL_PIN, D.box(c, D.ROW_H, 170))
    cv.labels.append((L.NWELL_LABEL, "VPB", c, D.ROW_H))
    for y in (0, H2):
        cv.add(L.PWELL_PIN, D.box(c, y, 170))
        cv.labels.append((L.PWELL_LABEL, "VNB", c, y))
    cv.pins["VPB"] = [("nwell", (-D.NWELL_OVER, D.NWELL_Y, w + D.NWELL_OVER, H2 - D.NWELL_Y))]
    cv.pins["VNB"] = [("pwell", D.box(c, 0, 170))]
    cv.add(L.PR_BOUNDARY, (0, 0, w, H2))
    for net in list(cv.nets):        # drawn pin shapes are pins, not OBS
        pinned = {r for _, r in cv.pins.get(net, [])}
        cv.nets[net] = [(lay, r) for lay, r in cv.nets[net] if r not in pinned]
    return cv


def double_chain(name, stages, top_nfets, out):
    """An inverter chain drawn twice (lower row full, upper row with top_nfets[s] nfets per stage)."""
    bottom = core.inverter_chain(name, stages, out=out)
    top = strip_nfets(core.inverter_chain(name, stages, out=out), stages, top_nfets)
    return double_row(name, bottom, top, out)


# per row: fingers per stage; nfets kept in the upper row per stage
DOUBLE = {
    "clkinv_16": ([core.Stage(12, _N, _P)], (4,), "!A"),    # 24 pfets / 16 nfets
    "clkbuf_16": ([core.Stage(3, _N, _P), core.Stage(12, _N, _P)], (1, 4), "A"),  # 6/4, 24/16
}


def _double_spec(short, stages, top_n, fn):
    name = f"{core.LIB}__{short}"
    out = "Y" if fn.startswith("!") else "X"
    return CellSpec(name=name, function=fn, inputs=("A",), outputs=(out,), height_um=H2 / 1000,
                    kit_equivalent=f"sky130_fd_sc_hd__{short}", kind="comb",
                    draw=lambda: double_chain(name, stages, top_n, out))


CELLS = [_double_spec(k, *v) for k, v in DOUBLE.items()]
