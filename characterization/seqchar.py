"""Characterization of the sequential cells at one corner, one ngspice process per (cell, corner):
clock-to-Q (and reset-to-Q, latch D-to-Q) NLDM 7x7 delay/transition/internal energy, clock pin energy
and every pin's capacitance, leakage per state (inputs and Q), and the constraint searches of
characterization.seqtests (setup/hold 3x3 per data edge, recovery/removal, min_pulse_width) by
bisection on a 1 ps grid in the same process (.control loops: the model file is loaded once), or seeded
from committed values (seeds_from; what does not hold is searched whole in a second process).
Results are cached as JSON in build/char/seq/<corner>/<cell>.<netlist>[.seeded].json.
CLI: python -m characterization.seqchar [--netlist cdl|pex] [--corners tt,ss] [--jobs N] [CELL ...]
"""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import bench, nldm, seqtests, seqwave
from .cellset import BUILD
from .corners import CORNERS, corner as get_corner
from .seqcells import Seq, default_source, netlist, select, source_of
from .seqwave import Run, ramp

DATA = BUILD / "char" / "seq"
SLEWS = tuple(s * 1e-9 for s in nldm.SLEWS_NS)
R_EST = nldm.R_EST_KOHM * 1e3
CAP_SLEW = 3                      # slew index where pin capacitance is taken (as nldm's)
LEAK_SETTLE = 100e-6              # s: the state is set by 5 ns; series nodes between off devices settle
LEAK_AVG = 25e-6                  # over tens of us (at 20 ns the mean current was still 2-30x the DC one)
TIMEOUT = 3 * 3600
T0 = 0.1e-9                       # s: the first (state-setting) edge of an arc run
INIT = 1e-9                       # s: clock high after it (Q settles within)
LEAD = 2e-9                       # s: data change to a measured edge's ramp. dfxtp_1 at ss_n40C (0, 0): CK->Q
                                  # fall 611.6 / 606.7 / 606.7 / 606.8 ps and its energy 18.4 / 16.2 / 16.1 /
                                  # 16.1 fJ at 0.6 (before) / 1 / 2 / 4 ns; CK->Q rise 558.3 / 553.5 / 554.2 /
                                  # 554.6 ps (setup there: 0.56 ns)


def loads(s: Seq):
    return tuple(x * 1e-12 for x in nldm.loads_pf(s.cell()))


def _settle(s: Seq, load):
    return 8 * (R_EST / s.cell().drive * load + 20e-12) + 0.5e-9


def _meas_edge(tag, trig, t_edge, ramp_t, q_edge, t_to, vdd):
    """Delay, 20-80 transition, supply charge over [edge start, t_to], trigger-source charge."""
    h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
    a1, a2 = (lo, hi) if q_edge == "rise" else (hi, lo)
    td, t0 = t_edge - ramp_t, t_edge - ramp_t / 2
    tdir = "rise" if trig[1] else "fall"
    return [f"meas tran d{tag} trig v(in_{trig[0]}) val={h:.4g} td={td:.6g} {tdir}=1 "
            f"targ v(q) val={h:.4g} td={td:.6g} {q_edge}=1",
            f"meas tran t{tag} trig v(q) val={a1:.4g} td={td:.6g} {q_edge}=1 targ v(q) val={a2:.4g} td={td:.6g} {q_edge}=1",
            f"meas tran e{tag} integ i(Vsupply) from={t0:.6g} to={t_to:.6g}"]


def arc_runs(s: Seq, vdd):
    """(arc, i, j, run, windows): arc = (related pin, timing_type, sense, edges); windows per Q edge.
    Only the measured edges have the table's slew; the others are fast and the data changes LEAD before
    a measured edge's ramp."""
    out = []
    ds = ramp(seqtests.DATA_SLEW)
    for (i, sl), (j, ld) in product(enumerate(SLEWS), enumerate(loads(s))):
        r = ramp(sl)
        settle = _settle(s, ld)
        p = r + settle + 0.5e-9         # a measured edge's window: its ramp, then Q and the cell settle
        tag = f"{i}{j}"
        step = nldm.timing(s.cell(), sl, ld)[0]     # as the combinational tables
        sides = {q: (vdd, []) for q in (s.reset, s.enable) if q}
        # clock (or latch gate) to Q: a fast edge at T0 sets Q = 0; D rises, the edge at e1 (ramp from s1)
        # raises Q; the clock falls at the window's end, D falls, the edge at e2 lowers Q
        s1 = max(T0 + INIT + 0.1e-9 + LEAD, T0 + settle + 0.5e-9)
        f1 = s1 + p + ds / 2
        s2 = f1 + 0.1e-9 + LEAD
        e1, e2 = s1 + r / 2, s2 + r / 2
        ck = (0.0, [(T0, 0, ds, vdd), (T0 + INIT, 0, ds, 0.0), (e1, 0, r, vdd), (f1, 0, ds, 0.0), (e2, 0, r, vdd)])
        d = (0.0, [(T0 + INIT + 0.1e-9, 0, ds, vdd), (f1 + 0.1e-9, 0, ds, 0.0)])
        run = Run({**sides, s.clock: ck, "D": d}, s2 + p, load=ld, step=step,
                  meas=_meas_edge(f"rc{tag}", (s.clock, 1), e1, r, "rise", s1 + p, vdd)
                  + _meas_edge(f"fc{tag}", (s.clock, 1), e2, r, "fall", s2 + p, vdd))
        out.append(((s.clock, "rising_edge", "non_unate"), i, j, run, {"rc": (s1, s1 + p), "fc": (s2, s2 + p)}))
        if s.reset:   # Q = 1 from a fast edge at T0, RESET_B falls from s1
            s1 = T0 + max(INIT, settle + 0.5e-9)
            run = Run({s.clock: (0.0, [(T0, 0, ds, vdd)]), "D": (vdd, []), s.reset: (vdd, [(s1 + r / 2, 0, r, 0.0)])},
                      s1 + p, load=ld, step=step, meas=_meas_edge(f"fx{tag}", (s.reset, 0), s1 + r / 2, r, "fall", s1 + p, vdd))
            out.append(((s.reset, "clear", "positive_unate"), i, j, run, {"fx": (s1, s1 + p)}))
        if s.latch:   # transparent: D rises at e0, falls at e0 + p
            e0 = T0 + r / 2
            run = Run({s.clock: (vdd, []), "D": (0.0, [(e0, 0, r, vdd), (e0 + p, 0, r, 0.0)])}, e0 + 2 * p, load=ld, step=step,
                      meas=_meas_edge(f"rl{tag}", ("D", 1), e0, r, "rise", e0 + p - r / 2, vdd)
                      + _meas_edge(f"fl{tag}", ("D", 0), e0 + p, r, "fall", e0 + 2 * p, vdd))
            out.append((("D", "combinational", "positive_unate"), i, j, run, {"rl": (e0 - r / 2, e0 + p - r / 2),
                                                                            "fl": (e0 + p - r / 2, e0 + 2 * p)}))
    return out


def pin_runs(s: Seq, vdd):
    """(pin, i, run, windows): clock energy with Q unchanged (D = 0) per slew; every other input toggled
    once (Q unchanged) at CAP_SLEW. Measures: supply charge and the pin's source charge per edge."""
    out = []
    p = 2e-9 + ramp(SLEWS[-1])
    for i, sl in enumerate(SLEWS):
        r = ramp(sl)
        e0 = 0.1e-9 + r / 2
        for pin in s.inputs:
            if pin != s.clock and i != CAP_SLEW:
                continue
            if pin == s.clock:   # edge at e0 sets Q = 0; the rise at e0 + 2p and the fall at e0 + 3p are measured
                src = {pin: (0.0, [(e0 + k * p, 0, r, vdd if k % 2 == 0 else 0.0) for k in range(4)])}
                er, ef = e0 + 2 * p, e0 + 3 * p
            else:                # clock low (latch closed), Q = 0 from an edge at e0
                v0 = vdd if pin in (s.reset, s.enable) else 0.0
                src = {s.clock: (0.0, [(e0, 0, r, vdd), (e0 + p, 0, r, 0.0)]),
                       pin: (v0, [(e0 + 2 * p, 0, r, vdd - v0), (e0 + 3 * p, 0, r, v0)])}
                er, ef = (e0 + 3 * p, e0 + 2 * p) if v0 else (e0 + 2 * p, e0 + 3 * p)
            sides = {q: (vdd, []) for q in (s.reset, s.enable) if q and q != pin}
            run = Run({**sides, "D": (0.0, []), **src}, e0 + 4 * p, load=seqtests.CONSTR_LOAD, meas=[])
            win = {"r": (er - r / 2, er + p - r / 2), "f": (ef - r / 2, ef + p - r / 2)}
            for e, (a, b) in win.items():
                run.meas += [f"meas tran e{e}{pin}{i} integ i(Vsupply) from={a:.6g} to={b:.6g}",
                             f"meas tran c{e}{pin}{i} integ i(V{pin}) from={a:.6g} to={b:.6g}"]
            run.meas.append(f"meas tran qp{pin}{i} max v(q) from={e0 + p:.6g} to={e0 + 4 * p:.6g}")
            out.append((pin, i, run, win))
    return out


def leak_states(s: Seq):
    """(inputs dict, Q) of every state the cell can hold."""
    out = []
    for vals in product((0, 1), repeat=len(s.inputs)):
        st = dict(zip(s.inputs, vals))
        for q in (0, 1):
            if s.reset and not st[s.reset] and q:
                continue
            if s.latch and st[s.clock] and q != st["D"]:
                continue
            out.append((st, q))
    return out


def leak_run(s: Seq, st: dict, q: int, vdd, k: int) -> Run:
    """Q set to q by an edge (latch: by closing), then the inputs moved to st; current at the end."""
    ds = ramp(seqtests.DATA_SLEW)
    if s.latch:
        src = {s.clock: (vdd, [(1e-9, 0, ds, 0.0)] + ([(3e-9, 0, ds, vdd)] if st[s.clock] else []))}
    else:
        src = {s.clock: (0.0, [(1e-9, 0, ds, vdd)] + ([] if st[s.clock] else [(3e-9, 0, ds, 0.0)]))}
    for p in s.inputs:
        if p == s.clock:
            continue
        v0 = q if p == "D" else 1
        src[p] = (vdd * v0, [] if st[p] == v0 else [(4e-9, 0, ds, vdd * st[p])])
    return Run(src, LEAK_SETTLE, load=seqtests.CONSTR_LOAD, step=LEAK_SETTLE / 1000,
               meas=[f"meas tran lk{k} avg i(Vsupply) from={LEAK_SETTLE - LEAK_AVG:.6g} to={LEAK_SETTLE:.6g}", f"meas tran lq{k} find v(q) at={LEAK_SETTLE:.6g}"])


def _head(s: Seq, net: Path, c) -> str:
    """Deck header and the cell. noinit: no node table printed per transient (dfxtp_1's 49 arc runs logged
    620 kB and reading their measures back took 2.3 s; 32 kB and 0.15 s without; the same numbers)."""
    pins = {p: f"in_{p}" for p in s.inputs}
    return (bench.header(c, f"sequential characterization {s.name}") + ".option noinit\n"
            + f".include \"{Path(net).resolve()}\"\n"
            + f"Vsupply vd 0 {c.vdd:g}\n" + bench.instance("dut", s.name, bench.ports_of(net, s.name), {**pins, "Q": "q"}, "vd")
            + "CL q 0 1f\n" + "".join(f"V{p} in_{p} 0 pwl(0 0 1n 0)\n" for p in s.inputs))


def _control(lines) -> str:
    """The .control block; num_threads 1: ngspice's own default is 2 OpenMP threads whatever OMP_NUM_THREADS
    says (dfxtp_1's 49 arc runs on one core: 36.8 s against 41.6 s, the same numbers)."""
    return "\n".join([".control", "set noaskquit", "set num_threads=1", *lines, "quit", ".endc"]) + "\n.end\n"


def _search_lines(x, seed=None) -> list:
    lo, hi = x.bounds
    if seed is None:
        return seqwave.bisection(x.tag, x.run, lo, hi, x.limit)
    return seqwave.seeded(x.tag, x.run, seed, hi, x.limit)


def deck(s: Seq, net: Path, c, seeds=None) -> tuple:
    """Deck text and plan; seeds {search tag: k} start those searches from the bracket [k, k + 1]."""
    vdd, seeds = c.vdd, seeds or {}
    plan = {"arcs": arc_runs(s, vdd), "pins": pin_runs(s, vdd), "leak": leak_states(s),
            "searches": seqtests.searches(s, vdd), "seeds": seeds}
    ctl = ["option method=gear"]      # leakage: trapezoidal steps of 0.1 us left bumps of up to +50 % in the
    for k, (st, q) in enumerate(plan["leak"]):       # 25 us averages (edfxtp_1, dlxtp_1; seqresim, issue 34)
        ctl += seqwave.fixed(leak_run(s, st, q, vdd, k))
    ctl.append("option method=trap")  # the arcs and searches as before
    for *_, run, _ in plan["arcs"] + plan["pins"]:
        ctl += seqwave.fixed(run)
    for x in plan["searches"]:
        ctl += _search_lines(x, seeds.get(x.tag))
    return _head(s, net, c) + _control(ctl), plan


def seeds_from(s: Seq, vdd, groups: dict) -> dict:
    """{search tag: k}: the bracket [k, k + 1] (grid steps) holding each committed constraint value (a
    read_cells "groups" dict of the cell), for every search whose table point is there and inside its
    bounds. A value on a grid point k + 1 is the end of [k, k + 1] (interpolation gives (k, k + 1]),
    or, for a pulse that may pass at its narrowest, lo itself."""
    out = {}
    for x in seqtests.searches(s, vdd):
        tab = groups.get((x.pin, x.related, x.ttype, x.table))
        if tab is None:
            continue
        rows = tab[2]
        try:
            t = rows[x.index[0]][x.index[1] if len(x.index) == 2 else 0] * 1e-9
        except IndexError:
            continue
        lo, hi = x.bounds
        g = seqwave.grid(t, up=False)
        on_grid = abs(t / seqwave.GRID - g) < 1e-6
        k = lo if on_grid and g == lo and x.lo_may_pass else g - 1 if on_grid else g
        if lo <= k < hi:
            out[x.tag] = k
    return out


def _energy(charge, vdd, leak_w, t0, t1):
    return -charge * vdd - leak_w * (t1 - t0)


def parse(s: Seq, plan, log: str, c) -> dict:
    vdd = c.vdd
    n = len(plan["leak"])
    v = eda.parse_meas(log, [f"l{m}{k}" for k in range(n) for m in "kq"])
    leakage = []
    for k, (st, q) in enumerate(plan["leak"]):
        if (v[f"lq{k}"] > 0.5 * vdd) != bool(q):
            raise eda.ToolFailed(f"{s.name}: leakage state {k} did not reach Q = {q}")
        leakage.append({"state": {**st, "Q": q}, "nw": -v[f"lk{k}"] * vdd * 1e9})
    leak_w = sum(x["nw"] for x in leakage) / len(leakage) * 1e-9
    lds = loads(s)
    arcs = {}
    for (rel, ttype, sense), i, j, _, win in plan["arcs"]:
        a = arcs.setdefault(rel, {"related": rel, "type": ttype, "sense": sense, "tables": {}})
        for e, (t0, t1) in win.items():
            tag = f"{e}{i}{j}"
            m = eda.parse_meas(log, [f"d{tag}", f"t{tag}", f"e{tag}"])
            oe = "rise" if e[0] == "r" else "fall"
            energy = _energy(m[f"e{tag}"], vdd, leak_w, t0, t1) - (lds[j] * vdd ** 2 if oe == "rise" else 0)
            for name, val in ((f"cell_{oe}", m[f"d{tag}"] * 1e9), (f"{oe}_transition", m[f"t{tag}"] * 1e9),
                              (f"{oe}_power", energy * 1e12)):
                a["tables"].setdefault(name, [[None] * 7 for _ in range(7)])[i][j] = val
    caps, clock_power = {}, {"rise_power": [None] * 7, "fall_power": [None] * 7}
    for pin, i, _, win in plan["pins"]:
        m = eda.parse_meas(log, [f"{q}{e}{pin}{i}" for q in "ec" for e in win] + [f"qp{pin}{i}"])
        if m[f"qp{pin}{i}"] > seqtests.GLITCH * vdd:
            raise eda.ToolFailed(f"{s.name}: Q moved while {pin} was toggled for its capacitance")
        if pin == s.clock:
            for e, (t0, t1) in win.items():
                clock_power[f"{'rise' if e == 'r' else 'fall'}_power"][i] = _energy(m[f"e{e}{pin}{i}"], vdd, leak_w, t0, t1) * 1e12
        if i == CAP_SLEW:
            caps[pin] = {("rise" if e == "r" else "fall"): abs(m[f"c{e}{pin}{i}"]) / vdd * 1e12 for e in win}
    found = {x.tag: _outcome(x, log, plan["seeds"].get(x.tag)) for x in plan["searches"]}
    return {"cell": s.short, "corner": c.name, "slews": [x * 1e9 for x in SLEWS], "loads": [x * 1e12 for x in lds],
            "constr_slews": [x * 1e9 for x in seqtests.CONSTR_SLEWS], "arcs": list(arcs.values()),
            "clock_power": clock_power, "caps": caps, "leakage": leakage, "found": found}


def _outcome(x, log: str, seed) -> tuple:
    """("value", ns) | ("below", None) | ("unknown", None) of one search (seqwave.seeded_result)."""
    vals = eda.parse_meas(log, seqwave.names(x.tag, seed is not None, x.limit is None))
    if seed is None:
        return "value", seqwave.result(vals, x.tag, x.lo_may_pass) * 1e9
    what, t = seqwave.seeded_result(vals, x.tag, x.bounds[0], x.lo_may_pass)
    return what, t and t * 1e9


def _points(searches) -> dict:
    """Table point (pin, related, type, table, index) -> its searches (one per data value)."""
    out = {}
    for x in searches:
        out.setdefault((x.pin, x.related, x.ttype, x.table, x.index), []).append(x)
    return out


def unresolved(searches, found) -> list:
    """Searches to run whole: every one not found exactly at a table point that no exact value holds, or
    where one was found beyond its seed (the other data values found below a seed are at most the exact
    one, which is the point's maximum)."""
    out = []
    for xs in _points(searches).values():
        what = [found[x.tag][0] for x in xs]
        if "unknown" in what or "value" not in what:
            out += [x for x in xs if found[x.tag][0] != "value"]
    return out


def constraint_tables(searches, found) -> dict:
    """{"pin|related|type|table": 3x3 (or 3) ns}: the largest value of each point's data values."""
    tabs = {}
    for (pin, rel, ttype, table, idx), xs in _points(searches).items():
        t = max(found[x.tag][1] for x in xs if found[x.tag][0] == "value")
        tab = tabs.setdefault(f"{pin}|{rel}|{ttype}|{table}", [None] * 3 if len(idx) == 1 else [[None] * 3 for _ in range(3)])
        if len(idx) == 1:
            tab[idx[0]] = t
        else:
            tab[idx[0]][idx[1]] = t
    return tabs


def _work(log: str) -> list:
    """[transients, time points] of an ngspice log: the work done, whatever the machine's load."""
    rows = [int(n) for n in re.findall(r"^No\. of Data Rows : (\d+)", log, re.M)]
    return [len(rows), sum(rows)]


def characterize(s: Seq, net: Path, corner: str, seeds=None) -> dict:
    """Every table of the cell at one corner; seeded searches whose bracket does not hold are run whole
    in a second process."""
    c = get_corner(corner)
    text, plan = deck(s, net, c, seeds)
    log = eda.ngspice(text, timeout=TIMEOUT)
    d = parse(s, plan, log, c)
    d["work"] = _work(log)
    found = d.pop("found")
    redo = unresolved(plan["searches"], found)
    if redo:
        log = eda.ngspice(_head(s, net, c) + _control(sum((_search_lines(x) for x in redo), [])), timeout=TIMEOUT)
        found.update({x.tag: _outcome(x, log, None) for x in redo})
        d["work"] = [a + b for a, b in zip(d["work"], _work(log))]
    d["constraints"] = constraint_tables(plan["searches"], found)
    d["seeded"], d["rerun"] = len(plan["seeds"]), [x.tag for x in redo]
    return d


def cache_path(s: Seq, corner: str, source: str, seeded=False) -> Path:
    return DATA / get_corner(corner).name / f"{s.name}.{source}{'.seeded' if seeded else ''}.json"


def run_set(cells, corners, source, jobs=None, fresh=False, seed_groups=None) -> dict:
    """{(cell short, corner name): data}; cached JSON newer than the netlist is reused unless fresh.
    seed_groups {(cell name, corner name): read_cells "groups"}: searches seeded from those tables."""
    todo = [(s, get_corner(k).name) for k in corners for s in cells]
    todo.sort(key=lambda j: (source_of(j[0], source) != "pex", -len(seqtests.searches(j[0], 1.8))))   # longest first
    nets = {s.short: netlist(s, source) for s in cells}

    def one(job):
        s, cn = job
        groups = (seed_groups or {}).get((s.name, cn))
        f = cache_path(s, cn, source_of(s, source), seed_groups is not None)
        if not fresh and f.exists() and f.stat().st_mtime >= nets[s.short].stat().st_mtime:
            return json.loads(f.read_text())
        t0 = time.time()
        d = characterize(s, nets[s.short], cn, groups and seeds_from(s, get_corner(cn).vdd, groups))
        d["seconds"], d["netlist"] = round(time.time() - t0, 1), source_of(s, source)
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(json.dumps(d))
        return d

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        return {(s.short, cn): d for (s, cn), d in zip(todo, pool.map(one, todo))}


def summary(res: dict) -> str:
    """One line per cell-corner: netlist, seconds, the work done, the seeded searches."""
    return "\n".join(f"{cell:10} {cn:14} {d['netlist']:4} {d['seconds']:7.1f} s  {d['work'][0]:5} transients "
                     f"{d['work'][1]:8} time points  {len(d['constraints'])} constraint tables"
                     + (f", {d['seeded']} searches seeded, {len(d['rerun'])} run whole" if d["seeded"] else "")
                     for (cell, cn), d in res.items())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", choices=["cdl", "pex"])
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--fresh", action="store_true")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        cells = select(a.cells)
        src = a.netlist or default_source(cells)
        res = run_set(cells, a.corners.split(","), src, a.jobs, a.fresh)
    except (InputError, eda.ToolFailed) as e:
        print(f"seqchar: {e}", file=sys.stderr)
        return 2
    print(summary(res))
    return 0


if __name__ == "__main__":
    sys.exit(main())
