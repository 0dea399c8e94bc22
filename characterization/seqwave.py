"""Stimuli of the sequential characterization: one Run per transient, and the ngspice .control text
that runs it once (fixed) or inside a bisection over one time x.

A source is an initial value and a list of changes (t50, ramp, to), where t50 (the 50 % crossing) is
`a + b * x * GRID`: b = 0 for fixed times, +-1 for the time being searched, x a whole number. A Run also names its checks:
`metric` (an ngspice expression over its measures, smaller is better) and `final` (must be true).
"""
import math
from dataclasses import dataclass, field

from . import bench

FAIL = 1.0       # value of a delay whose measure failed (s): larger than any limit
STEP = 20e-12    # s, largest time step (the step control refines at the edges; 5 ps moved delays < 1 %)
END_MARGIN = 0.1e-9   # s simulated past a run's end, so that a measure 'at' its end has a point there
GRID = 1e-12     # s: a searched x is a whole number of these, so every probed time is a grid point
PUSH_OUT = 0.10       # a delay at most this much above its value far from the edge passes (the Liberty's
                     # violation_delay_degrade_pct)


@dataclass
class Run:
    sources: dict                 # pin -> (v0, [(a, b, ramp, to), ...])
    tend: float
    meas: list = field(default_factory=list)     # ngspice meas commands
    metric: str = "0"
    final: str = "1"
    presets: dict = field(default_factory=dict)   # vector -> value set before the measures (a failed meas keeps it)
    load: float | None = None     # output load (F); None keeps the last one
    step: float = STEP            # largest time step (s)


def _num(v):
    return f"{v:.6g}"


def _alter(pin: str, v0: float, changes, tag: str) -> list:
    """Control lines that set @V<pin>[pwl]; times depending on x go through variables."""
    pts, lines, level = [("0", _num(v0))], [], v0
    for k, (a, b, ramp, to) in enumerate(changes):
        for n, (dt, val) in enumerate(((-ramp / 2, level), (ramp / 2, to))):
            if b:
                var = f"{tag}{pin.lower()}{k}{n}"
                lines += [f"let tp = {_num(a + dt)} + {b * GRID:g} * $x", f'set {var} = "$&tp"']
                pts.append((f"${var}", _num(val)))
            else:
                pts.append((_num(a + dt), _num(val)))
        level = to
    pts.append((_num(1.0), _num(level)))    # holds to the end of any run
    return lines + [f"alter @V{pin}[pwl] = [ " + " ".join(f"{t} {v}" for t, v in pts) + " ]"]


def run_lines(run: Run, tag: str = "w") -> list:
    lines = [] if run.load is None else [f"alter CL = {_num(run.load)}"]
    for pin, (v0, changes) in run.sources.items():
        lines += _alter(pin, v0, changes, tag)
    step = min(run.step, run.tend / 500)
    lines.append(f"tran {_num(step)} {_num(run.tend + END_MARGIN)}")
    lines += [f"let {p} = {v:g}" for p, v in run.presets.items()]
    lines += list(run.meas)
    return lines


def fixed(run: Run) -> list:
    return run_lines(run) + ["destroy all"]


def _probe(run: Run, x: str, pass_test: bool = True) -> list:
    """Run at grid point x; vectors m (metric), ok (final), pass (within $lim, only when pass_test)."""
    out = [f"set x = {x}", *run_lines(run), "let m = " + run.metric, "let ok = " + run.final]
    return out + ([f"let pass = (m le $lim) & ok"] if pass_test else [])


def _reference(tag: str, run: Run, hi: int, limit: str | None) -> list:
    """The run at the safe end hi: prints <tag>_ref and <tag>_hiok (hi passes: its metric within the limit, a
    delay measured, the final check true), sets $lim (limit None: (1 + PUSH_OUT) x the metric there, a delay
    pushed out by 10 %) and $mhi."""
    out = _probe(run, str(hi), pass_test=False) + [f'echo "{tag}_ref = $&m"']
    out += [f"let limv = {1 + PUSH_OUT:g} * m", 'set lim = "$&limv"'] if limit is None else [f"set lim = {limit}"]
    return out + [f"let hiok = (m le $lim) & ok & (m lt {FAIL / 2:g})", f'echo "{tag}_hiok = $&hiok"',
                  'set mhi = "$&m"', "destroy all"]


def _report(tag: str) -> list:
    return [f'echo "{tag}_{k} = ${k}"' for k in ("lim", "lo", "hi", "mlo", "mhi")]


def bisection(tag: str, run: Run, lo: int, hi: int, limit: str | None = None) -> list:
    """Smallest grid point x in [lo, hi] that passes (metric <= limit and final), where passing is
    monotonic in x: the bracket narrows on integer midpoints (floor), so it ends on two neighbouring grid
    points [k, k + 1] whatever the path. Prints <tag>_{ref,hiok,lopass,lim,lo,hi,mlo,mhi}."""
    steps = max(1, math.ceil(math.log2(hi - lo)))
    out = _reference(tag, run, hi, limit)
    out += _probe(run, str(lo)) + ['set mlo = "$&m"', 'set lopass = "$&pass"', f'echo "{tag}_lopass = $&pass"',
                                   "destroy all", f"set lo = {lo}", f"set hi = {hi}",
                                   "if $lopass eq 0", f"repeat {steps}", "if $hi - $lo gt 1",
                                   "let xv = floor(($lo + $hi) / 2)", 'set xs = "$&xv"']
    out += _probe(run, "$xs") + ["if pass", 'set hi = "$x"', 'set mhi = "$&m"', "else", 'set lo = "$x"',
                                 'set mlo = "$&m"', "end", "destroy all", "end", "end", "else", "set hi = $lo", "end"]
    return out + _report(tag)


def seeded(tag: str, run: Run, k: int, hi: int, limit: str | None = None) -> list:
    """The grid points k and (when k fails) k + 1 of a bracket taken from a committed value, after the
    reference run at hi that sets the limit (none with a fixed limit: a passing k + 1 shows the passing end
    as well as hi would). Prints <tag>_{ref,hiok (with the reference),kpass,k1pass (-1: not run),lim,lo,hi,
    mlo,mhi}; seeded_result() reads them."""
    out = _reference(tag, run, hi, limit) if limit is None else [f"set lim = {limit}"]
    out += _probe(run, str(k)) + ['set mlo = "$&m"', 'set kpass = "$&pass"', f'echo "{tag}_kpass = $&pass"',
                                  "destroy all", "set k1pass = -1", "set mhi = -1", "if $kpass eq 0"]
    out += _probe(run, str(k + 1)) + ['set mhi = "$&m"', 'set k1pass = "$&pass"', "destroy all", "end",
                                      f'echo "{tag}_k1pass = $k1pass"', f"set lo = {k}", f"set hi = {k + 1}"]
    return out + _report(tag)


def _interpolated(vals: dict, tag: str) -> float:
    """The boundary in the last bracket [lo, hi] (grid points): where the metric crosses the limit, so a
    tiny change of the netlist moves it a little, not by a whole grid step; hi where lo did not capture."""
    lo, hi, lim = vals[f"{tag}_lo"], vals[f"{tag}_hi"], vals[f"{tag}_lim"]
    mlo, mhi = vals[f"{tag}_mlo"], vals[f"{tag}_mhi"]
    if mlo < FAIL / 2 and mlo > lim >= mhi:
        return (lo + (hi - lo) * (mlo - lim) / (mlo - mhi)) * GRID
    return hi * GRID


def result(vals: dict, tag: str, lo_may_pass: bool = False) -> float:
    """The boundary (s) from a bisection's printed values."""
    from udon_audit.eda import ToolFailed
    if vals[f"{tag}_hiok"] != 1:
        raise ToolFailed(f"{tag}: the safe end of the search fails")
    if vals[f"{tag}_lopass"] == 1:
        if lo_may_pass:
            return vals[f"{tag}_lo"] * GRID
        raise ToolFailed(f"{tag}: the failing end of the search passes")
    return _interpolated(vals, tag)


def seeded_result(vals: dict, tag: str, lo: int, lo_may_pass: bool = False):
    """(what, boundary s) from a seeded bracket [k, k + 1]: ("value", t) when k fails and k + 1 passes
    (what the whole bisection finds there, as passing is monotonic), or k is the search's lo and may
    pass; ("below", None) when k passes (the boundary is at most k); ("unknown", None) when k + 1 fails."""
    from udon_audit.eda import ToolFailed
    if vals.get(f"{tag}_hiok", 1) != 1:
        raise ToolFailed(f"{tag}: the safe end of the search fails")
    if vals[f"{tag}_kpass"] == 1:
        return ("value", lo * GRID) if lo_may_pass and vals[f"{tag}_lo"] == lo else ("below", None)
    if vals[f"{tag}_k1pass"] == 1:
        return "value", _interpolated(vals, tag)
    return "unknown", None


def names(tag: str, seed: bool = False, reference: bool = True) -> list:
    """What bisection() (seed False) or seeded() prints; seeded() runs no reference with a fixed limit."""
    mid = ("kpass", "k1pass") if seed else ("lopass",)
    return [f"{tag}_{k}" for k in ("ref", "hiok")[:2 if reference or not seed else 0] + mid + ("lim", "lo", "hi", "mlo", "mhi")]


def grid(t: float, up: bool) -> int:
    """t (s) as a whole number of grid steps, rounded up or down (to the grid point nearest below 1e-6)."""
    g = t / GRID
    return round(g) if abs(g - round(g)) < 1e-6 else (math.ceil(g) if up else math.floor(g))


def ramp(slew_s: float) -> float:
    """0-100 % ramp time of a 20-80 % slew."""
    return slew_s * bench.RAMP
