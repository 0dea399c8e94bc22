"""Searches on one corner's session: every search is a bisection on a pass/fail run of the register.

    run(t)              one transient + judge (a run without data counts as a failure, reason kept)
    bisect(ok_at, lo, hi, tol)   lo passes, hi fails (checked first); halve until hi - lo <= tol
    overlap_sweep       gap = 0, then overlaps of OVERLAPS x the flat top: the first failing overlap
    min_gap             bisection between the last passing and the first failing gap of the sweep
    min_clock_height    bisection on vclk between MIN_VCLK_FRAC x vdd and vdd
    hold                at 125 C, bisection on log(gap) up to HOLD_MAX_GAP for the gap after phase
                        HOLD_AT (the token held in stage HOLD_AT+1's boot node): the longest low phase
    min_phase           bisection on the flat top th (the fastest clock), at the nominal gap
"""
import math
import shutil
import tempfile
from pathlib import Path

from udon_audit.eda import ToolFailed

from . import judge, register
from .session import Session

OVERLAPS = (0.002, 0.01, 0.05, 0.1, 0.2, 0.4, 0.8)   # x flat top, swept until the first failure
GAP_TOL = 5e-9
VCLK_TOL = 0.01
MIN_VCLK_FRAC = 0.5
HOLD_TEMP = 125.0
HOLD_AT = 16                # the stretched low phase follows phase 16
HOLD_MAX_GAP = 0.1
HOLD_RATIO = 1.25           # bisection on log(gap) until hi/lo <= this


class Corner:
    def __init__(self, session, n=register.STAGES, internal=(), tmp=None):
        self.s, self.n, self.internal, self.tmp, self.runs = session, n, internal, tmp, 0

    def run(self, t, tmax_div=register.TMAX_DIV, reltol=None):
        self.runs += 1
        data = self.s.data(f"run{self.runs}.txt")
        out = self.s.cmd(register.run_commands(t, self.n, data, self.internal, tmax_div, reltol))
        if not data.exists():
            return {"pass": False, "reasons": ["ngspice gave no data: " + out.strip()[-200:]],
                    "min_swing": float("nan"), "worst_other": float("nan"), "boot_max": float("nan")}
        res = judge.judge(judge.read_wrdata(data), t, self.n)
        res["data"] = data
        return res

    def ok(self, t):
        return self.run(t)["pass"]

    def close(self):
        self.s.close()
        if self.tmp:
            shutil.rmtree(self.tmp, ignore_errors=True)


def open_corner(nets, corner, n=register.STAGES, boot_cap_ff=0.0):
    """A Corner on its own ngspice session: the register at corner (corners.Corner), VPWR at its supply;
    boot_cap_ff > 0: that much more on every boot node (each stage's G and every precharge node b)."""
    tmp = None
    if boot_cap_ff:
        tmp = tempfile.mkdtemp(prefix="nrbl_boot_")
        nets = register.with_boot_cap(nets, boot_cap_ff, Path(tmp))
    s = Session(register.deck(nets, corner.model, n, corner.vdd, boot_cap_ff))
    return Corner(s, n, register.internal_nodes(nets, n), tmp)


def bisect(ok_at, lo, hi, tol, log=False):
    """lo must pass and hi fail (either may be the larger); returns (lo, hi, steps) with |hi - lo| <= tol
    (or max/min <= tol if log). hi is None if it passes too."""
    if not ok_at(lo):
        raise ToolFailed(f"bisection: the passing end {lo:g} fails")
    if ok_at(hi):
        return hi, None, 0
    steps = 0
    while (max(hi, lo) / min(hi, lo) > tol) if log else (abs(hi - lo) > tol):
        mid = math.sqrt(lo * hi) if log else (lo + hi) / 2
        steps += 1
        if ok_at(mid):
            lo = mid
        else:
            hi = mid
    return lo, hi, steps


def overlap_sweep(c: Corner, nominal):
    pts = []
    for ov in (0.0,) + tuple(f * nominal.th for f in OVERLAPS):
        r = c.run(nominal.with_(gap=-ov))
        pts.append({"overlap_ns": ov * 1e9, "pass": r["pass"], "min_swing": r["min_swing"],
                    "worst_other": r["worst_other"], "reasons": r["reasons"][:2]})
        if not r["pass"]:
            break
    return pts


def sweep_bracket(sweep):
    """(largest passing overlap or None, smallest failing overlap or None) of an overlap sweep (ns)."""
    passing = [p["overlap_ns"] for p in sweep if p["pass"]]
    failing = [p["overlap_ns"] for p in sweep if not p["pass"]]
    return max(passing, default=None), min(failing, default=None)


def min_gap(c: Corner, nominal, sweep):
    """Gap < 0 is overlap. Bracket from the sweep: the largest passing overlap, the smallest failing one."""
    passed, failed = sweep_bracket(sweep)
    if failed is None:
        return {"min_gap_ns": -passed, "bracket_ns": None, "steps": 0, "note": "no failure within the sweep"}
    lo = -passed * 1e-9 if passed is not None else nominal.gap
    hi = -failed * 1e-9
    # bisection on the gap: lo (larger gap) passes, hi (smaller gap) fails; search on -gap
    a, b, steps = bisect(lambda x: c.ok(nominal.with_(gap=-x)), -lo, -hi, GAP_TOL)
    return {"min_gap_ns": -a * 1e9, "bracket_ns": [-a * 1e9, -b * 1e9], "steps": steps}


def min_clock_height(c: Corner, nominal):
    vdd = nominal.vclk
    # search on -vclk so that the passing end is the smaller argument
    a, b, steps = bisect(lambda x: c.ok(nominal.with_(vclk=vdd - x)), 0.0, vdd * (1 - MIN_VCLK_FRAC), VCLK_TOL)
    return {"min_vclk": vdd - a, "bracket": [vdd - a, None if b is None else vdd - b], "steps": steps}


def hold(c: Corner, nominal):
    """The token waits in the boot node of stage HOLD_AT + 1 through one stretched low phase."""
    at = min(HOLD_AT, c.n - 1)
    ok = lambda g: c.ok(nominal.with_(stretch_after=at, stretch=g, temp=HOLD_TEMP))
    a, b, steps = bisect(ok, nominal.gap, HOLD_MAX_GAP, HOLD_RATIO, log=True)
    t = nominal.with_(stretch_after=at, stretch=a)
    return {"temp": HOLD_TEMP, "max_gap_s": a, "first_fail_gap_s": b, "steps": steps,
            "period_s": t.period, "low_phase_s": t.low_phase, "after_phase": at}


def min_phase(c: Corner, nominal, tol=0.05):
    """Shortest flat top that still walks (bisection on log th), at the nominal gap."""
    a, b, steps = bisect(lambda th: c.ok(nominal.with_(th=th)), nominal.th, nominal.th / 1000, 1 + tol, log=True)
    return {"min_th_s": a, "first_fail_th_s": b, "steps": steps}
