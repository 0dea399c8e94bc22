"""Core cells: inverters and buffers as inverter chains of finger stages.

A stage is `fingers` gates at one input, each finger an nfet (wn) and an hvt pfet (wp) in
shared diffusion. Columns run rail, out, rail, out ... ; rail columns strap to the li rails,
out columns run full height and meet in the middle li row. Each stage's gate contact sits at its
left: over the first rail column (stage 1: at the cell's left edge), reached by the previous
stage's output bar. A first stage with an odd number of fingers starts on its output column so
that it ends on a rail column shared with the next stage; a later odd stage (ending on its
output) is followed by a diffusion break.
"""
from dataclasses import dataclass

from . import draw as D
from .spec import CellSpec

LIB = "udon_sc_hd"
X0 = 460            # first column (rail); the input pad sits left of it
X0_FLIP = 670       # first column when it is an output: its strap 0.17 clear of the input pad
PAD0 = 250          # stage-1 gate contact x: li pad 0.085..0.415 holds the li track x=0.23
# fingers as (column pitch, gate offset from the left column), nm
FINGER = (460, 230)        # licon 0.07 clear of the gate on both sides
AFTER_SHARED = (610, 305)  # after a shared rail column: room for the stage's gate contact pad
BEFORE_OTHER = (510, 215)  # before a rail shared with a stage of other widths: gate 0.075 clear of its diff
BREAK = 560         # out column -> next rail column across a diffusion break (diff spacing 0.27)
PAD_AFTER = 190     # gate contact x after the previous stage's last column


@dataclass(frozen=True)
class Stage:
    fingers: int
    wn: int   # nm
    wp: int   # nm


def place(stages):
    """Column and gate x positions. Returns (cols, gates, pads): cols [(x, kind, stage)],
    gates [(x, stage)], pads [x per stage]."""
    cols, gates, pads = [], [], []
    for s, st in enumerate(stages):
        flip = s == 0 and st.fingers % 2 == 1 and len(stages) > 1
        first = FINGER
        if flip:      # start on the output so that the stage ends on a rail shared with the next
            x, pad = X0_FLIP, PAD0
            cols.append((x, "out", s))
        elif s == 0:
            x, pad = X0, PAD0
            cols.append((x, "rail", s))
        elif cols[-1][1] == "out":
            x, pad = cols[-1][0] + BREAK, cols[-1][0] + PAD_AFTER
            cols.append((x, "rail", s))
        else:
            x, pad, first = cols[-1][0], cols[-1][0] + PAD_AFTER, AFTER_SHARED
        pads.append(pad)
        ends_on_rail = (st.fingers % 2 == 0) != flip
        other_next = s + 1 < len(stages) and (stages[s + 1].wn, stages[s + 1].wp) != (st.wn, st.wp)
        for k in range(st.fingers):
            pitch, g = first if k == 0 else FINGER
            if k == st.fingers - 1 and ends_on_rail and other_next:
                pitch, g = BEFORE_OTHER
            gates.append((x + g, s))
            x += pitch
            cols.append((x, "out" if (k % 2 == 0) != flip else "rail", s))
    return cols, gates, pads


# compact two-stage buffer (buf_1, buf_2): a one-finger first stage of full size that starts on its
# output and shares its rail column with stage 2; upright (0.17 wide) li gate pads, licons 0.055 from
# the gates, diffusion 0.04 beyond the first column's licons (0.06+ above and below).
C_PAD0 = 240        # input pad: poly 0.105 from the cell edge, li holds track x=0.23
C_OUT0 = 580        # poly pad + 0.075 + 0.125 diffusion; li pad + 0.17 + strap half width
C_GATE = 215        # licon half (85) + licon.11 (55) + half gate (75)
C_PAD_AFTER = 420   # stage-2 pad from stage 1's gate: half gate + poly spacing 0.21 + half poly pad
C_OUT_AFTER = 550   # stage-2 output column after the shared rail: pad li + 0.17 + strap half width
C_EDGE_EXT = 125    # diffusion beyond the first column's centre (licon.5: 0.04; 0.06 above and below)


def place_compact(stages):
    """place() for a compact buffer: [Stage(1, ...), Stage(f, ...)] of equal finger sizes."""
    first, second = stages
    assert first.fingers == 1 and (first.wn, first.wp) == (second.wn, second.wp), stages
    rail = C_OUT0 + 2 * C_GATE
    cols = [(C_OUT0, "out", 0), (rail, "rail", 0)]
    gates = [(C_OUT0 + C_GATE, 0), (rail + C_GATE, 1)]
    x = rail + C_OUT_AFTER
    for k in range(second.fingers):
        cols.append((x, "out" if k % 2 == 0 else "rail", 1))
        if k + 1 < second.fingers:
            gates.append((x + C_GATE, 1))
            x += 2 * C_GATE
    return cols, gates, [C_PAD0, C_OUT0 + C_GATE + C_PAD_AFTER]


def inverter_chain(name, stages, inp="A", out="Y", compact=False):
    nets = [inp] + [f"n{i}" for i in range(1, len(stages))] + [out]
    cols, gates, pads = (place_compact if compact else place)(stages)
    last = cols[-1][0]
    width = -(-(last + 280) // D.SITE_W) * D.SITE_W
    cv = D.Canvas(name)
    D.frame(cv, width)
    ext = D.R["licon"] // 2 + D.R["licon_diff_enc2"]          # diffusion beyond a column centre
    # diffusion: one rectangle per finger, columns to columns
    gx = {}
    for i, (xg, s) in enumerate(gates):
        left = max(c[0] for c in cols if c[0] < xg)
        right = min(c[0] for c in cols if c[0] > xg)
        x0 = left - (C_EDGE_EXT if compact and left == cols[0][0] else ext)
        for side, w in (("n", stages[s].wn), ("p", stages[s].wp)):
            D.diff_rect(cv, x0, right + ext, side, w)
        D.gate(cv, xg)
        gx.setdefault(s, []).append(xg)
    # contact columns: diffusion height = widest finger beside the column
    out_cols = {}
    for xc, kind, s in cols:
        lo = max([c[0] for c in cols if c[0] < xc], default=-1)
        hi = min([c[0] for c in cols if c[0] > xc], default=10 ** 9)
        beside = [stages[t] for (xg, t) in gates if lo < xg < hi]
        wn, wp = max(b.wn for b in beside), max(b.wp for b in beside)
        dn = (D.NDIFF_Y[0], D.NDIFF_Y[0] + wn)
        dp = (D.PDIFF_Y[1] - wp, D.PDIFF_Y[1])
        if kind == "rail":
            D.contact_column(cv, xc, "n", dn, rail="VGND")
            D.contact_column(cv, xc, "p", dp, rail="VPWR")
        else:
            net = nets[s + 1]
            enc = D.R["licon_diff_enc2"] if compact and xc == cols[0][0] else D.R["licon_diff_enc"]
            sn = D.contact_column(cv, xc, "n", dn, net=net, end_enc=enc)
            sp = D.contact_column(cv, xc, "p", dp, net=net, end_enc=enc)
            cv.add(D.L.LI1, (sn[0], sn[3], sn[2], sp[1]), net)
            out_cols.setdefault(s, []).append(xc)
    # gate contacts, poly bars, output bars
    pin_shapes = {}
    for s, st in enumerate(stages):
        pp, lp = D.poly_contact(cv, pads[s], nets[s], upright=compact)
        D.poly_bar(cv, pp[0], max(gx[s]) + D.R["poly_w"] // 2)
        if s == 0:
            pin_shapes[inp] = [lp]
        oc = out_cols[s]
        x0, x1 = min(oc) - 85, max(oc) + 85
        if s + 1 < len(stages):
            x1 = max(x1, pads[s + 1] + (85 if compact else 165))
        bar = (x0, D.MID_LI_Y[0], x1, D.MID_LI_Y[1])
        if s + 1 == len(stages) and not D.on_track(bar):
            t = D.LI_TRACK_X[0] + -(-(x1 - D.LI_TRACK_X[0]) // D.LI_TRACK_X[1]) * D.LI_TRACK_X[1]
            bar = (x0, bar[1], t + 85, bar[3])
            assert bar[2] <= width - 85, (name, bar)
        D.li_bar(cv, bar[0], bar[2], nets[s + 1])
    pin_shapes[out] = [r for lay, r in cv.nets[out]]
    for net, rects in pin_shapes.items():
        assert any(D.on_track(r) for r in rects), (name, net)
        for r in rects:
            cv.pin(net, D.L.LI1, r)
    return cv


# name -> (stages, function, kit equivalent); widths in nm, fingers as drawn
_N, _P = 650, 1000        # full finger (as the kit's inv_1)
_NC, _PC = 420, 1000      # clock cells: balanced rise/fall
DEFS = {
    "inv_1": ([Stage(1, _N, _P)], "!A"),
    "inv_2": ([Stage(2, _N, _P)], "!A"),
    "inv_4": ([Stage(4, _N, _P)], "!A"),
    "inv_8": ([Stage(8, _N, _P)], "!A"),
    "buf_1": ([Stage(1, _N, _P), Stage(1, _N, _P)], "A"),
    "buf_2": ([Stage(1, _N, _P), Stage(2, _N, _P)], "A"),
    "buf_4": ([Stage(1, _N, _P), Stage(4, _N, _P)], "A"),
    "buf_8": ([Stage(2, _N, _P), Stage(8, _N, _P)], "A"),
    "buf_16": ([Stage(4, _N, _P), Stage(16, _N, _P)], "A"),
    "clkinv_2": ([Stage(2, _NC, _PC)], "!A"),
    "clkinv_4": ([Stage(4, _NC, _PC)], "!A"),
    "clkbuf_4": ([Stage(1, _NC, _PC), Stage(4, _NC, _PC)], "A"),
    "clkbuf_8": ([Stage(2, _NC, _PC), Stage(8, _NC, _PC)], "A"),
}


COMPACT = {"buf_1", "buf_2"}


def _spec(short, stages, fn):
    name = f"{LIB}__{short}"
    compact = short in COMPACT
    out = "Y" if fn.startswith("!") else "X"
    return CellSpec(name=name, function=fn, inputs=("A",), outputs=(out,), height_um=D.ROW_H / 1000,
                    kit_equivalent=f"sky130_fd_sc_hd__{short}", kind="comb",
                    draw=lambda: inverter_chain(name, stages, out=out, compact=compact))


CELLS = [_spec(k, st, fn) for k, (st, fn) in DEFS.items()]
STAGES = {f"{LIB}__{k}": st for k, (st, _) in DEFS.items()}
