"""Stimuli of the sequential characterization: one Run per transient, and the ngspice .control text
that runs it once (fixed) or inside a bisection over one time x.

A source is an initial value and a list of changes (t50, ramp, to), where t50 (the 50 % crossing) is
`a + b * x`: b = 0 for fixed times, +-1 for the time being searched. A Run also names its checks:
`metric` (an ngspice expression over its measures, smaller is better) and `final` (must be true).
"""
from dataclasses import dataclass, field

from . import bench

FAIL = 1.0       # value of a delay whose measure failed (s): larger than any limit
STEP = 20e-12    # s, largest time step (the step control refines at the edges; 5 ps moved delays < 1 %)
END_MARGIN = 0.1e-9   # s simulated past a run's end, so that a measure 'at' its end has a point there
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
                lines += [f"let tp = {_num(a + dt)} + {b:g} * $x", f'set {var} = "$&tp"']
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


def bisection(tag: str, run: Run, lo: float, hi: float, steps: int, limit: str | None = None) -> list:
    """Smallest x in [lo, hi] that passes (metric <= limit and final), where passing is monotonic in x.
    limit None: (1 + PUSH_OUT) x the metric at hi (a delay pushed out by 10 %). Prints <tag>_{ref,lim,hiok,lopass,lo,hi,mlo,mhi}."""
    body = run_lines(run)
    out = [f"set x = {_num(hi)}", *body, "let m = " + run.metric, "let ok = " + run.final,
           f'echo "{tag}_ref = $&m"', f'echo "{tag}_hiok = $&ok"']
    if limit is None:
        out += [f"let limv = {1 + PUSH_OUT:g} * m", 'set lim = "$&limv"']
    else:
        out += [f"set lim = {limit}"]
    out += ['set mhi = "$&m"', "destroy all",
            f"set x = {_num(lo)}", *body, "let m = " + run.metric,
            f"let pass = (m le $lim) & ({run.final})", 'set mlo = "$&m"', 'set lopass = "$&pass"',
            f'echo "{tag}_lopass = $&pass"', "destroy all",
            f"set lo = {_num(lo)}", f"set hi = {_num(hi)}",
            "if $lopass eq 0", f"repeat {steps}", "let xv = ($lo + $hi) / 2", 'set x = "$&xv"', *body,
            "let m = " + run.metric, f"let pass = (m le $lim) & ({run.final})",
            "if pass", 'set hi = "$x"', 'set mhi = "$&m"', "else", 'set lo = "$x"', 'set mlo = "$&m"', "end",
            "destroy all", "end", "else", "set hi = $lo", "end",
            f'echo "{tag}_lim = $lim"', f'echo "{tag}_lo = $lo"', f'echo "{tag}_hi = $hi"',
            f'echo "{tag}_mlo = $mlo"', f'echo "{tag}_mhi = $mhi"']
    return out


def result(vals: dict, tag: str, lo_may_pass: bool = False) -> float:
    """The boundary from a bisection's printed values: where the metric crosses the limit, interpolated
    in the last bracket (so a tiny change of the netlist moves it a little, not by a whole step)."""
    from udon_audit.eda import ToolFailed
    if vals[f"{tag}_hiok"] != 1:
        raise ToolFailed(f"{tag}: the safe end of the search fails")
    if vals[f"{tag}_lopass"] == 1:
        if lo_may_pass:
            return vals[f"{tag}_lo"]
        raise ToolFailed(f"{tag}: the failing end of the search passes")
    lo, hi, lim = vals[f"{tag}_lo"], vals[f"{tag}_hi"], vals[f"{tag}_lim"]
    mlo, mhi = vals[f"{tag}_mlo"], vals[f"{tag}_mhi"]
    if mlo < FAIL / 2 and mlo > lim >= mhi:
        return lo + (hi - lo) * (mlo - lim) / (mlo - mhi)
    return hi


def names(tag: str) -> list:
    return [f"{tag}_{k}" for k in ("ref", "hiok", "lopass", "lim", "lo", "hi", "mlo", "mhi")]


def ramp(slew_s: float) -> float:
    """0-100 % ramp time of a 20-80 % slew."""
    return slew_s * bench.RAMP
