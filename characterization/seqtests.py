"""What the sequential characterization simulates: one seqwave.Run per measurement point.

Times: t50 of the edges. A frame per (related slew, constrained slew): W = 1 ns + clock ramp + 2 x data
ramp; edge 1 at t1 sets the starting state, edge 2 at t2 = t1 + 2 W is the one measured.
Criteria (the same as the kit's violation_delay_degrade_pct 10):
- setup, hold, recovery, the enable and min_pulse_width: the smallest time with which the cell still
  takes the new value with its clock-to-Q (or D-to-Q) delay at most 10 % above the same delay with the
  time far from the edge;
- removal, a latch's hold, the enable's 'must not load' sides and the reset pulse: the smallest time with
  which Q stays within GLITCH x VDD of the value it must keep (a latch's hold: from the start of the gate's
  closing ramp; from half a frame before the edge, Q was still falling at ss_n40C and no time passed).
"""
from dataclasses import dataclass

from .seqcells import Seq
from .seqwave import FAIL, Run, grid, ramp

CONSTR_SLEWS = (0.01e-9, 0.5e-9, 1.5e-9)       # s: the kit's vio_3_3_1 / constraint_3_0_1 index
CONSTR_LOAD = 5e-15                             # F on Q while constraints are searched
GLITCH = 0.2                                    # fraction of VDD Q may move where it must hold
DATA_SLEW = 0.05e-9                             # s: inputs that are not the measured one


@dataclass
class Search:
    """A bisection: Liberty pin/related/type/table and index, the run, and its bounds."""
    pin: str
    related: str
    ttype: str            # setup_rising, hold_falling, recovery_rising, min_pulse_width ...
    table: str            # rise_constraint / fall_constraint
    index: tuple          # (i, j) in CONSTR_SLEWS (related, constrained); (i,) for min_pulse_width
    variant: int          # the data value v: searches of one table point are merged by their maximum
    run: Run
    lo: float
    hi: float
    limit: str | None = None       # None: 10 % push-out of the metric at hi
    lo_may_pass: bool = False      # pulse widths: the narrowest pulse the ramps allow

    @property
    def bounds(self):
        """(lo, hi) in whole seqwave.GRID steps (both rounded up: a pulse stays no narrower than lo)."""
        return grid(self.lo, up=True), grid(self.hi, up=True)

    @property
    def tag(self):
        return f"{self.ttype[:4]}{self.pin}{self.related}{self.table[0]}" + "".join(map(str, self.index + (self.variant,)))


def frame(rc, rd):
    w = 1e-9 + rc + 2 * rd
    t1 = 0.2e-9 + rc / 2
    return w, t1, t1 + 2 * w


def _delay(trig, edge_t, q_edge, td, vdd):
    h = vdd / 2
    return (f"meas tran d trig v(in_{trig}) val={h:.4g} td={td:.6g} {edge_t}=1 "
            f"targ v(q) val={h:.4g} td={td:.6g} {q_edge}=1")


def _final(v, vdd):
    return f"qe gt {0.8 * vdd:.4g}" if v else f"qe lt {0.2 * vdd:.4g}"


def _capture_run(sources, v, trig, trig_edge, td, tend, vdd):
    """Q takes v: metric the delay from trig to Q, final Q on v's side."""
    return Run(sources, tend, [_delay(trig, trig_edge, "rise" if v else "fall", td, vdd),
                               f"meas tran qe find v(q) at={tend:.6g}"],
               metric="d", final=_final(v, vdd), presets={"d": FAIL, "qe": vdd / 2}, load=CONSTR_LOAD)


def _keep_run(sources, v, t_from, tend, vdd):
    """Q keeps v: metric how far it moves after t_from (V), limit GLITCH x VDD."""
    f = "min" if v else "max"
    metric = f"{vdd:.4g} - qx" if v else "qx"
    return Run(sources, tend, [f"meas tran qx {f} v(q) from={t_from:.6g} to={tend:.6g}",
                               f"meas tran qe find v(q) at={tend:.6g}"],
               metric=metric, final=_final(v, vdd), presets={"qx": vdd / 2, "qe": vdd / 2}, load=CONSTR_LOAD)


def _sides(s: Seq, vdd, skip=()):
    """The inputs that are not exercised, at their passive level (reset released, enable on)."""
    return {p: (vdd, []) for p in (s.reset, s.enable) if p and p not in skip}


def _clock_two_edges(rc, t1, w, t2, vdd):
    return (0.0, [(t1, 0, rc, vdd), (t1 + w, 0, rc, 0.0), (t2, 0, rc, vdd)])


def data_searches(s: Seq, vdd) -> list:
    """Setup and hold of D (and of DE) against the clock, both data edges, 3 x 3 slews."""
    out = []
    for i, sc in enumerate(CONSTR_SLEWS):
        for j, sd in enumerate(CONSTR_SLEWS):
            rc, rd = ramp(sc), ramp(sd)
            w, t1, t2 = frame(rc, rd)
            tend = t2 + 1.5 * rc + 2 * rd + 3e-9
            lo_setup, hi_hold = -(rc + rd / 2 + 0.3e-9), rc + rd + 1e-9
            for v in (1, 0):
                a, b = vdd * (1 - v), vdd * v
                edge = "rise" if v else "fall"
                other = "fall" if v else "rise"
                if s.latch:
                    g = (0.0, [(t1, 0, rc, vdd), (t2, 0, rc, 0.0)])
                    su = _capture_run({s.clock: g, "D": (a, [(t2, -1, rd, b)])}, v, "D", edge, t1 + w / 2, tend, vdd)
                    ho = _keep_run({s.clock: g, "D": (a, [(t2 - w, 0, rd, b), (t2, 1, rd, a)])}, v, t2 - rc / 2, tend, vdd)
                    out += [Search("D", s.clock, "setup_falling", f"{edge}_constraint", (i, j), v, su, lo_setup, w),
                            Search("D", s.clock, "hold_falling", f"{other}_constraint", (i, j), v, ho, -w / 2, hi_hold,
                                   limit=f"{GLITCH * vdd:.4g}")]
                    continue
                ck = _clock_two_edges(rc, t1, w, t2, vdd)
                side = _sides(s, vdd)
                su = _capture_run({**side, s.clock: ck, "D": (a, [(t2, -1, rd, b)])}, v, s.clock, "rise",
                                  t1 + w, tend, vdd)
                ho = _capture_run({**side, s.clock: ck, "D": (a, [(t2 - w, 0, rd, b), (t2, 1, rd, a)])}, v,
                                  s.clock, "rise", t1 + w, tend, vdd)
                out += [Search("D", s.clock, "setup_rising", f"{edge}_constraint", (i, j), v, su, lo_setup, w),
                        Search("D", s.clock, "hold_rising", f"{other}_constraint", (i, j), v, ho, -w / 2, hi_hold)]
                if s.enable:
                    out += enable_searches(s, vdd, v, (i, j), rc, rd, w, t1, t2, tend)
    return out


def enable_searches(s: Seq, vdd, v, idx, rc, rd, w, t1, t2, tend) -> list:
    """DE against the clock; Q was !v, D is v from t1 + 0.6 W. DE rising before the edge (setup) or
    falling after it (hold) must load v; DE falling before the edge or rising after it must keep !v."""
    e, a, b = s.enable, vdd * (1 - v), vdd * v
    ck = _clock_two_edges(rc, t1, w, t2, vdd)
    d = (a, [(t1 + 0.6 * w, 0, ramp(DATA_SLEW), b)])
    lo_setup, hi_hold = -(rc + rd / 2 + 0.3e-9), rc + rd + 1e-9
    off_early = (vdd, [(t1 + 0.3 * w, 0, rd, 0.0)])
    load_su = _capture_run({s.clock: ck, "D": d, e: (vdd, off_early[1] + [(t2, -1, rd, vdd)])}, v, s.clock,
                           "rise", t1 + w, tend, vdd)
    keep_su = _keep_run({s.clock: ck, "D": d, e: (vdd, [(t2, -1, rd, 0.0)])}, 1 - v, t1 + w, tend, vdd)
    keep_ho = _keep_run({s.clock: ck, "D": d, e: (vdd, off_early[1] + [(t2, 1, rd, vdd)])}, 1 - v, t1 + w, tend, vdd)
    load_ho = _capture_run({s.clock: ck, "D": d, e: (vdd, [(t2, 1, rd, 0.0)])}, v, s.clock, "rise", t1 + w, tend, vdd)
    glitch = f"{GLITCH * vdd:.4g}"
    return [Search(e, s.clock, "setup_rising", "rise_constraint", idx, v, load_su, lo_setup, w),
            Search(e, s.clock, "setup_rising", "fall_constraint", idx, v, keep_su, lo_setup, w, glitch),
            Search(e, s.clock, "hold_rising", "rise_constraint", idx, v, keep_ho, -w / 2, hi_hold, glitch),
            Search(e, s.clock, "hold_rising", "fall_constraint", idx, v, load_ho, -w / 2, hi_hold)]


def reset_searches(s: Seq, vdd) -> list:
    """Recovery and removal of RESET_B rising against the clock (3 x 3); D = 1."""
    out = []
    r = s.reset
    for i, sc in enumerate(CONSTR_SLEWS):
        for j, sr in enumerate(CONSTR_SLEWS):
            rc, rr = ramp(sc), ramp(sr)
            w, t1, t2 = frame(rc, rr)
            tend = t2 + 1.5 * rc + 2 * rr + 3e-9
            ck = _clock_two_edges(rc, t1, w, t2, vdd)
            rec = _capture_run({s.clock: ck, "D": (vdd, []), r: (0.0, [(t2, -1, rr, vdd)])}, 1, s.clock, "rise",
                               t1 + w, tend, vdd)
            rem = _keep_run({s.clock: ck, "D": (vdd, []), r: (0.0, [(t2, 1, rr, vdd)])}, 0, t1 + w, tend, vdd)
            out += [Search(r, s.clock, "recovery_rising", "rise_constraint", (i, j), 1, rec, -(rc + rr / 2 + 0.3e-9), w),
                    Search(r, s.clock, "removal_rising", "rise_constraint", (i, j), 0, rem, -w / 2, rc + rr + 1e-9,
                           limit=f"{GLITCH * vdd:.4g}")]
    return out


def pulse_searches(s: Seq, vdd) -> list:
    """min_pulse_width of the clock (high; low for flip-flops) and of RESET_B low, per slew, both data values
    (the larger is kept)."""
    out = []
    for i, sc in enumerate(CONSTR_SLEWS):
        rc = ramp(sc)
        w, t1, t2 = frame(rc, ramp(DATA_SLEW))
        tend = t2 + w + 1.5 * rc + 3e-9
        narrowest = rc + 1e-12
        for v in (1, 0):
            a, b = vdd * (1 - v), vdd * v
            d = (a, [(t1 + (1.5 if s.latch else 0.5) * w, 0, ramp(DATA_SLEW), b)])
            high = (0.0, [(t1, 0, rc, vdd), (t1 + w, 0, rc, 0.0), (t2, 0, rc, vdd), (t2, 1, rc, 0.0)])
            run = _capture_run({**_sides(s, vdd), s.clock: high, "D": d}, v, s.clock, "rise", t1 + w, tend, vdd)
            out.append(Search(s.clock, s.clock, "min_pulse_width", "rise_constraint", (i,), v, run, narrowest, w,
                              lo_may_pass=True))
            if not s.latch:
                low = (0.0, [(t1, 0, rc, vdd), (t2, -1, rc, 0.0), (t2, 0, rc, vdd)])
                run = _capture_run({**_sides(s, vdd), s.clock: low, "D": d}, v, s.clock, "rise", t1 + w, tend, vdd)
                out.append(Search(s.clock, s.clock, "min_pulse_width", "fall_constraint", (i,), v, run, narrowest, w,
                                  lo_may_pass=True))
        if s.reset:
            rr = rc
            pulse = (vdd, [(t2, 0, rr, 0.0), (t2, 1, rr, vdd)])
            run = _keep_run({s.clock: (0.0, [(t1, 0, ramp(DATA_SLEW), vdd)]), "D": (vdd, []), s.reset: pulse},
                            0, t2 + w, tend, vdd)
            run.metric = "qe"
            out.append(Search(s.reset, s.reset, "min_pulse_width", "fall_constraint", (i,), 0, run, rr + 1e-12, w,
                              limit=f"{GLITCH * vdd:.4g}", lo_may_pass=True))
    return out


def searches(s: Seq, vdd) -> list:
    return data_searches(s, vdd) + (reset_searches(s, vdd) if s.reset else []) + pulse_searches(s, vdd)
