"""Re-simulation of the sequential Liberty (udon_sc_hd_seq) by independent plain decks (issue 34).

Independent of the characterization: plain decks (.tran and .meas only, no .control loop, no alter), none of
seqchar, seqtests, seqwave or seqlib (their stimuli, measures, criteria and constants are written here
afresh); shared are only the model header and instance line of characterization.bench, the netlists, the
cell's behaviour (seqcells: clock pin, latch, clear, enable) and the Liberty reader of udon_audit.liberty.
The stimulus of each measure follows what the Liberty states (timing_type, timing_sense, table edge, table
index, max_transition, max_capacitance), so a Liberty with a swapped edge or sense measures nothing and fails.

Per corner (default tt), plain decks of many cell copies (each with its own supply source) and one .tran: per
cell one of its arc copies at (3,3) and (6,0) (time steps of DENSE_STEP where Q moves), one of every cell's
(6,6) copy, constraint decks of up to CHUNK copies of any cells whose measured edges line up, and one of the
leakage states of every cell (gear integration: the trapezoidal rule put bumps of up to +50 % into 25 us
averages of a few states). Each ngspice process loads the model file once; they run in parallel.
- value entries, each within TOL (10 %) of the simulation: of every Q arc (CLK->Q, RESET_B->Q clear, the
  latch's GATE->Q and D->Q) cell_rise/cell_fall, rise/fall_transition and rise/fall_power (internal energy:
  supply energy of the edge's window, less C x VDD^2 on a rising Q) at three table points: the middle (3,3),
  (6,6) simulated at each related pin's max_transition and Q's max_capacitance, and (6,0); Q's max_transition
  against the largest transition simulated at (6,6); the clock pin's rise/fall_power (Q held) at index 3 and
  6; rise/fall_capacitance and capacitance of every input (source charge / VDD at index 3, Q held);
  leakage_power of every listed state and cell_leakage_power (their mean), after LEAK_SETTLE;
- constraint entries by brackets: setup, hold, recovery, removal (the largest and the smallest entry of each
  timing group, and the off-diagonal entry that differs most from its transposed one) and min_pulse_width (each table at its smallest and largest slew): a copy at t + d must pass
  and one at t - d must fail, d = max(TOL x |t|, FLOOR_NS); pass = Q takes the new value with its delay at
  most PUSH_OUT above the same delay far from the edge (a reference copy), or Q keeps its value within
  GLITCH x VDD where it must; a pulse narrower than its own ramps cannot be drawn: such an entry must be at
  least its ramp and only its t + d copy runs. Tables merging both data values (DE, min_pulse_width) need
  every value to pass at t + d and one to fail at t - d;
- rules: units, thresholds, voltage and temperature of the corner, violation_delay_degrade_pct, the indices
  behind max_transition/max_capacitance, what the file's own entries give (Q's max_transition the largest
  transition, capacitance the mean of rise and fall, cell_leakage_power the mean of the states), area against
  the committed LEF (drawn cells).
Every table and numeric attribute of every cell must be met by at least one row (else a FAIL row names it).
Control: every row is judged again against damaged copies of its Liberty value (x2, x0.5; "swap": the other
edge's entry, for leakage another state's; "mirror": the entry at the mirrored index, for a maximum the
smallest entry, for a mean the smallest state; "transpose": the entry with its two indices exchanged); a damage outside the tolerance of the row that would still pass
fails the run (a bracket's damaged copies are judged with the outcomes the simulated copies imply,
passing being monotonic in the time).
CLI: python -m characterization.seqresim [--corners tt[,ss]] [--lib-dir DIR] [--netlist cdl|pex] [--json OUT]
     [--jobs N] [CELL ...]   exit 0: all rows and controls pass; 1: a row or control fails; 2: bad input
"""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError
from udon_audit.liberty import read_tree

from . import bench
from .cellset import ROOT
from .corners import corner as get_corner, short
from .seqcells import Seq, default_source, netlist, select

LIB = "udon_sc_hd_seq"
TOL = 0.10               # value entries: |sim - lib| <= TOL x |lib| (README, CI table: "within 10 %")
PUSH_OUT = 0.10          # a capture passes with its delay at most 10 % above the far one (the kit's
                         # violation_delay_degrade_pct 10; the Liberty's attribute must say so)
GLITCH = 0.2             # a hold/keep passes with Q within 0.2 x VDD of the value it keeps
FLOOR_NS = 0.005         # bracket half-width floor (ns): below 50 ps a factor of 2 is within 5 ps
FLOORS = {"ns": 1e-3, "pF": 1e-5, "pJ": 1e-4, "nW": 1e-3}   # value rows: |sim - lib| within this always passes
CONSTR_LOAD = 5e-15      # F on Q in the constraint decks (the characterization's stated condition)
LO, MID, HI = 0.2, 0.5, 0.8   # slew and delay thresholds (checked against the Liberty's)
RAMP = 1 / (HI - LO)     # full ramp per 20-80 % slew
FAST = 0.05e-9           # s: slew of the edges that are not measured
LEAD = 1.5e-9            # s: a data change ends this long before a measured clock ramp starts
SETTLE_OHM = 10e3        # output resistance of a x1 Q for settling windows (s = 1 ns + 8 R C / drive)
LEAK_SETTLE = 100e-6     # s: states set by 5 ns; nodes between off devices settle over tens of us
LEAK_AVG = 25e-6         # s averaged at the end
TMAX = 20e-12            # s: largest time step
DENSE_STEP = 5e-12       # s: time step where a Q edge of the arc copies (3,3) and (6,0) is measured: at 20 ps
DENSE_SPAN = 1.2e-9      # the 20-80 % points of a 31 ps edge came out 9 % off; at 4 ps and 2 ps the same
CHUNK = 20               # cell copies per constraint deck
CONSTRAINT_OPTIONS = ".option trtol=0.2\n"   # the delays of a bracket's copies and their reference within 0.3 ps
                         # of 2 ps steps (default trtol 7: up to 1.9 ps off, and where a delay grows 3 ps over
                         # 64 ps of setup, as dfrtp_1's recovery at ff, that moved a bracket across the limit)
MID_POINT, PIN_INDEX = 3, 3   # table point (3, 3); slew index of the capacitance and first clock power
TIMEOUT = 3600


# ---------------------------------------------------------------- the Liberty, read afresh
@dataclass
class Table:
    idx1: tuple
    idx2: tuple          # () for a one-index table
    vals: tuple          # vals[i][j]; a one-index table has one column

    def at(self, i, j=0):
        return self.vals[i][j]

    def last(self):
        return len(self.idx1) - 1, max(len(self.idx2), 1) - 1

    def mirror(self, i, j=0):
        a, b = self.last()
        return self.vals[a - i][b - j]

    def flat(self):
        return [x for r in self.vals for x in r]


@dataclass
class Timing:
    pin: str
    related: str
    ttype: str
    sense: str | None
    degrade: float | None
    tables: dict


@dataclass
class CellLib:
    name: str
    attrs: dict                     # numeric cell attributes (area, cell_leakage_power)
    leak: list                      # [(when, value)]
    pins: dict                      # pin -> {"direction", "clock", numeric attributes}
    power: dict                     # (pin, related) -> {rise_power|fall_power: Table}
    timing: list                    # [Timing]
    entries: list = field(default_factory=list)   # every table and numeric attribute (coverage keys)


def _num(v, where):
    try:
        return float(v)
    except (TypeError, ValueError):
        raise InputError(f"{where}: '{v}' is not a number") from None


def _floats(args, where):
    return [_num(x, where) for a in args for x in a.replace("\\", " ").split(",") if x.strip()]


def _table(g, where) -> Table:
    cx = {}
    for n, args in g.complex:
        cx.setdefault(n, args)
    if "values" not in cx:
        raise InputError(f"{where}: table without values")
    i1 = tuple(_floats(cx.get("index_1", ()), where))
    i2 = tuple(_floats(cx.get("index_2", ()), where))
    v = _floats(cx["values"], where)
    cols = max(len(i2), 1)
    if len(v) != max(len(i1), 1) * cols:
        raise InputError(f"{where}: {len(v)} values for a {len(i1)} x {len(i2)} table")
    return Table(i1, i2, tuple(tuple(v[k * cols:(k + 1) * cols]) for k in range(max(len(i1), 1))))


def _numeric(attrs) -> dict:
    """The attributes whose value is a number (the others are names, functions and flags)."""
    out = {}
    for n, v in attrs:
        try:
            out[n] = float(v)
        except ValueError:
            continue
    return out


def _cell(g) -> CellLib:
    name = g.args[0]
    c = CellLib(name, {}, [], {}, {}, [])
    c.attrs = _numeric(g.attrs)
    c.entries += [("attr", "", n) for n in c.attrs]
    for sub in g.groups:
        if sub.kind == "leakage_power":
            when = sub.attr("when")
            c.leak.append((when, _num(sub.attr("value"), f"{name} leakage_power {when}")))
            c.entries.append(("leak", when))
        elif sub.kind == "pin":
            pin = sub.args[0]
            num = _numeric(sub.attrs)
            c.pins[pin] = {"direction": sub.attr("direction"), "clock": sub.attr("clock") == "true", **num}
            c.entries += [("attr", pin, n) for n in num]
            for t in sub.groups:
                rel = t.attr("related_pin") or pin
                where = f"{name} {pin} {t.kind} {rel}"
                tabs = {tb.kind: _table(tb, f"{where} {tb.kind}") for tb in t.groups}
                if t.kind == "internal_power":
                    c.power[(pin, rel)] = tabs
                    c.entries += [("table", pin, rel, "internal_power", k) for k in tabs]
                elif t.kind == "timing":
                    ttype = t.attr("timing_type") or "combinational"
                    deg = t.attr("violation_delay_degrade_pct")
                    c.timing.append(Timing(pin, rel, ttype, t.attr("timing_sense"),
                                           None if deg is None else _num(deg, where), tabs))
                    c.entries += [("table", pin, rel, ttype, k) for k in tabs]
                    if deg is not None:
                        c.entries.append(("attr", pin, f"{rel} {ttype} violation_delay_degrade_pct"))
                else:
                    c.entries.append(("group", pin, t.kind))
    return c


def read_library(path: Path) -> tuple:
    """(library attributes {name: value}, operating conditions {name: value}, templates {name: {variable_k:
    name}}, {cell name: CellLib})."""
    root = read_tree(path)
    libs = [g for g in root.groups if g.kind == "library"]
    if len(libs) != 1:
        raise InputError(f"{path}: expected one library group, found {len(libs)}")
    lib = libs[0]
    ops = next((g for g in lib.groups if g.kind == "operating_conditions"), None)
    tmpl = {g.args[0]: dict(g.attrs) for g in lib.groups if g.kind.endswith("_template") and g.args}
    cells = {g.args[0]: _cell(g) for g in lib.groups if g.kind == "cell" and g.args}
    return {**dict(lib.attrs), **dict(lib.complex)}, dict(ops.attrs) if ops else {}, tmpl, cells


# ---------------------------------------------------------------- decks: cell copies, one .tran
@dataclass
class Copy:
    tag: str
    cell: Seq
    load: float                         # F on Q
    waves: dict                         # pin -> [v0, [(t50, slew, to), ...]]
    meas: list = field(default_factory=list)   # (name, ngspice .meas text after "tran NAME")
    end: float = 0.0                    # s: this copy's last event has settled
    dense: list = field(default_factory=list)  # (from, to) s: where Q's edges need DENSE_STEP time steps

    def node(self, pin):
        return f"{self.tag}_{pin.lower()}"

    def edge(self, pin, t50, slew, to):
        self.waves[pin][1].append((t50, slew, to))

    def key(self, name):
        return f"{self.tag}_{name}".lower()

    def m(self, name, text):
        self.meas.append((self.key(name), text))
        return self.key(name)

    def when(self, name, pin, level, edge, td):
        return self.m(name, f"when v({self.node(pin)})={level:.5g} {edge}=1 td={td:.9g}")

    def integ(self, name, source, a, b):
        return self.m(name, f"integ i({source}) from={a:.9g} to={b:.9g}")

    def find(self, name, pin, t):
        return self.m(name, f"find v({self.node(pin)}) at={t:.9g}")

    def extreme(self, name, fn, pin, a, b):
        return self.m(name, f"{fn} v({self.node(pin)}) from={a:.9g} to={b:.9g}")


def pwl(v0, edges) -> str:
    pts, level = [(0.0, v0)], v0
    for t50, slew, to in sorted(edges):
        r = slew * RAMP
        if t50 - r / 2 <= pts[-1][0] + 1e-13:
            raise ValueError(f"edges overlap at {t50:.4g} s")
        pts += [(t50 - r / 2, level), (t50 + r / 2, to)]
        level = to
    return "pwl(" + " ".join(f"{t:.10g} {v:.6g}" for t, v in pts) + ")"


def _dense_points(regions) -> list:
    """Time points DENSE_STEP apart over the union of the regions (a PWL source's corners are breakpoints: the
    step stays that fine there, while TMAX holds elsewhere)."""
    pts, last = [], -1.0
    for a, b in sorted(regions):
        t = max(a, last + DENSE_STEP)
        while t <= b:
            pts.append(t)
            t += DENSE_STEP
        last = max(last, pts[-1] if pts else last)
    return pts


def deck_text(c, copies, nets: dict, title: str, tmax: float = TMAX, options: str = "") -> str:
    """nets: {cell short: netlist path}; every copy has its own supply V<tag> (node <tag>_vd)."""
    used = {k.cell.short for k in copies}
    out = [bench.header(c, title)] + [f'.include "{Path(nets[n]).resolve()}"\n' for n in sorted(used)]
    ports = {n: bench.ports_of(nets[n], select([n])[0].name) for n in used}
    saves = []
    for k in copies:
        s = k.cell
        out.append(f"V{k.tag} {k.tag}_vd 0 {c.vdd:g}\n")
        out.append(bench.instance(k.tag, s.name, ports[s.short], {**{p: k.node(p) for p in s.inputs}, "Q": k.node("Q")},
                                  f"{k.tag}_vd"))
        out.append(f"C{k.tag} {k.node('Q')} 0 {k.load:.6g}\n")
        out += [f"V{k.tag}_{p} {k.node(p)} 0 {pwl(*k.waves[p])}\n" for p in s.inputs]
        saves += [k.node(p) for p in (*s.inputs, "Q")]
    tend = max(k.end for k in copies)
    dense = _dense_points([r for k in copies for r in k.dense])
    if dense:
        out.append("Vdense dense 0 pwl(0 0 " + " ".join(f"{t:.10g} 0" for t in dense if 0 < t < tend) + ")\nRdense dense 0 1k\n")
    out.append(".save " + " ".join(f"v({n})" for n in saves) + " "
               + " ".join(f"i(V{k.tag})" for k in copies) + " "
               + " ".join(f"i(V{k.tag}_{p})" for k in copies for p in k.cell.inputs) + "\n")
    out.append(f"{options}.tran 1p {tend:.9g} 0 {tmax:g}\n")
    out += [f".meas tran {n} {t}\n" for k in copies for n, t in k.meas]
    return "".join(out) + ".end\n"


def run_deck(text: str) -> dict:
    """{measure name (lower case): value or None (failed)}; a log without one measure fails closed."""
    log = eda.ngspice(text, timeout=TIMEOUT)
    names = [m.group(1) for m in re.finditer(r"^\.meas tran (\w+) ", text, re.M)]
    vals = {}
    for n in names:
        try:
            vals[n.lower()] = eda.parse_meas(log, [n])[n]
        except eda.ToolFailed:
            vals[n.lower()] = None
    if not any(v is not None for v in vals.values()):
        raise eda.ToolFailed(f"ngspice gave no measure: {log.strip()[-400:]}")
    return vals


def _ramp(slew):
    return slew * RAMP


def _drive(s: Seq) -> int:
    return s.cell().drive


def _settle(s: Seq, load, taus=8):
    return 1e-9 + taus * SETTLE_OHM * load / _drive(s)


# ---------------------------------------------------------------- arcs, clock power, capacitance
def _arc_edge(t: Timing, table: str):
    """(trigger edge of the related pin, Q edge) that the Liberty's timing_type / timing_sense give a table;
    None when this check knows no such arc."""
    q = "rise" if table.startswith(("cell_rise", "rise_")) else "fall"
    if t.ttype in ("rising_edge", "falling_edge"):
        return {"rising_edge": "rise", "falling_edge": "fall"}[t.ttype], q
    if t.ttype in ("combinational", "clear", "preset"):
        if t.sense == "positive_unate":
            return q, q
        if t.sense == "negative_unate":
            return ("fall" if q == "rise" else "rise"), q
    return None


def arc_copy(s: Seq, tag: str, slews: dict, load: float, vdd: float, pins: bool, energy: bool = True) -> tuple:
    """One copy exercising every Q arc at slews {related pin: 20-80 % slew s} and load (F); with energy the
    clock alone (Q held) at the clock's slew and windows long enough for Q to settle (8 RC), else 4 RC; with
    pins each other input toggled (Q held) at the clock's slew. Returns (copy, windows {name: (start, end,
    related pin, Q edge or None)})."""
    lvl = {p: vdd for p in s.inputs}
    lvl.update({s.clock: 0.0, "D": 0.0})
    k = Copy(tag, s, load, {p: [v, []] for p, v in lvl.items()})
    win = {}
    rf, settle = _ramp(FAST), _settle(s, load, 8 if energy else 4)
    sc = slews[s.clock]
    rc = _ramp(sc)
    t = 0.2e-9
    k.edge(s.clock, t + rf / 2, FAST, vdd)          # D = 0 taken: Q = 0
    t += 1e-9
    k.edge(s.clock, t + rf / 2, FAST, 0.0)
    t += rf + 0.5e-9
    for name, d in (("ck_rise", vdd), ("ck_fall", 0.0)):
        k.edge("D", t + rf / 2, FAST, d)             # clock low (latch closed)
        t += rf + LEAD
        k.edge(s.clock, t + rc / 2, sc, vdd)         # Q takes D
        win[name] = (t, t + rc + settle, s.clock, name[3:])
        t += rc + settle
        if name == "ck_rise" or not energy:
            k.edge(s.clock, t + rf / 2, FAST, 0.0)
            t += rf + 0.5e-9
    if energy:
        k.edge(s.clock, t + rf / 2, FAST, 0.0)       # the clock alone (D = Q = 0): a rise, then a fall
        t += rf + 1e-9
        for name, to in (("clk_rise", vdd), ("clk_fall", 0.0)):
            k.edge(s.clock, t + rc / 2, sc, to)
            win[name] = (t, t + rc + 2.5e-9, s.clock, None)
            t += rc + 2.5e-9
    if pins:
        t0 = t
        for p in s.inputs:
            if p == s.clock:
                continue
            for to in (vdd - lvl[p], lvl[p]):
                k.edge(p, t + rc / 2, sc, to)
                win[f"pin{p}_{'rise' if to else 'fall'}"] = (t, t + rc + 1e-9, p, None)
                t += rc + 1e-9
        k.extreme("qpin", "max", "Q", t0, t)
    if s.reset and s.reset in slews:                # Q = 1, then the clear
        k.edge("D", t + rf / 2, FAST, vdd)
        t += rf + 0.3e-9
        k.edge(s.clock, t + rf / 2, FAST, vdd)
        t += rf + settle
        rr = _ramp(slews[s.reset])
        k.edge(s.reset, t + rr / 2, slews[s.reset], 0.0)
        win["clear"] = (t, t + rr + settle, s.reset, "fall")
        t += rr + settle
    if s.latch and "D" in slews:                    # transparent, D -> Q both ways
        k.edge(s.clock, t + rf / 2, FAST, vdd)
        t += rf + 0.5e-9
        rd = _ramp(slews["D"])
        for name, to in (("d_rise", vdd), ("d_fall", 0.0)):
            k.edge("D", t + rd / 2, slews["D"], to)
            win[name] = (t, t + rd + settle, "D", name[2:])
            t += rd + settle
    k.end = t + 0.1e-9
    for name, (a, b, rel, q) in win.items():
        if energy:
            k.integ(f"e{name}", f"V{tag}", a, b)
            k.integ(f"c{name}", f"V{tag}_{rel}", a, b)
        k.find(f"qe{name}", "Q", b)
        if q:
            for e in ("rise", "fall"):
                k.when(f"t{name}{e[0]}", rel, MID * vdd, e, a)
            for lvl_name, f in (("q2", LO), ("q5", MID), ("q8", HI)):
                k.when(f"{lvl_name}{name}", "Q", f * vdd, q, a)
            if energy:       # Q's edge follows the trigger's 50 % point within DENSE_SPAN at these loads
                r = _ramp(slews[rel])
                k.dense.append((a + r / 2 - 0.05e-9, min(b, a + r / 2 + DENSE_SPAN)))
    return k, win


def _arc_sims(k: Copy, win: dict, vals: dict, vdd: float, load: float) -> dict:
    """{window: {"delay" {trigger edge: ns}, "transition" {trigger edge: ns}, "q_transition" ns, "energy" pJ
    (internal), "charge" pC, "settled"}}: a delay or transition only where that edge of the trigger is in the window."""
    v = lambda n: vals.get(k.key(n))
    out = {}
    for name, (a, b, rel, q) in win.items():
        d = {"window": (a, b)}
        qe = v(f"qe{name}")                         # Q at the window's end: on the rail it went to (or held)
        d["settled"] = qe is not None and abs(qe - (vdd if q == "rise" else 0.0)) <= 0.02 * vdd
        e = v(f"e{name}")
        if e is not None:
            d["energy"] = (-e * vdd - (load * vdd ** 2 if q == "rise" else 0.0)) * 1e12
        c = v(f"c{name}")
        d["charge"] = None if c is None else abs(c) * 1e12
        if q:
            tq = {x: v(f"{x}{name}") for x in ("q2", "q5", "q8")}
            d["delay"] = {}
            for ed in ("rise", "fall"):
                tt = v(f"t{name}{ed[0]}")
                ok = tt is not None and tq["q5"] is not None and a <= tt <= b and a <= tq["q5"] <= b
                d["delay"][ed] = (tq["q5"] - tt) * 1e9 if ok else None
            inside = all(x is not None and a <= x <= b for x in tq.values())
            d["q_transition"] = abs(tq["q8"] - tq["q2"]) * 1e9 if inside else None     # Q's, whatever moved it
            d["transition"] = {ed: d["q_transition"] if d["delay"][ed] is not None else None for ed in ("rise", "fall")}
        out[name] = d
    return out


# ---------------------------------------------------------------- rows and their controls
def within(sim, lib, unit) -> bool:
    return sim is not None and abs(sim - lib) <= max(TOL * abs(lib), FLOORS[unit])


def _band(x, unit):
    return max(TOL * abs(x), FLOORS[unit])


def value_row(cell, what, cover, lib, sim, unit, partners=None, note="") -> dict:
    """A value entry: lib within TOL of sim; the control judges each damaged Liberty value the same way."""
    row = {"cell": cell, "what": what, "kind": "value", "unit": unit, "liberty": lib, "sim": sim,
           "ok": within(sim, lib, unit), "covers": [cover] if cover else [],
           "note": note or ("" if sim is None else f"{100 * (sim - lib) / lib:+.1f} %" if lib else "")}
    if sim is None and not note:
        row["note"] = "no simulated value"
    row["control"] = {} if sim is None or not row["ok"] else {
        d: _control_value(lib, dv, sim, unit) for d, dv in _damaged(lib, partners or {}).items()}
    return row


def _damaged(lib, partners) -> dict:
    out = {"x2": 2 * lib, "x0.5": 0.5 * lib}
    for d in ("swap", "mirror", "transpose"):
        if partners.get(d) is not None:
            out[d] = partners[d]
    return out


def _control_value(lib, dv, sim, unit) -> str:
    material = abs(dv - lib) > _band(lib, unit) + _band(dv, unit)
    if not within(sim, dv, unit):
        return "fails"
    return "PASSES" if material else "indistinguishable"


def rule_row(cell, what, cover, lib, want, note="", rel=1e-3, partners=None) -> dict:
    """An entry that must equal what the sims are run at (units, corner, indices) or what the file's own entries
    give (a maximum, a mean): within 0.1 %."""
    same = lambda x: abs(x - want) <= rel * max(abs(want), 1e-9)
    ok = lib is not None and want is not None and same(lib)
    row = {"cell": cell, "what": what, "kind": "rule", "liberty": lib, "sim": want, "ok": ok,
           "covers": [cover] if cover else [], "note": note, "control": {}}
    if ok and want:
        row["control"] = {d: "fails" if not same(dv) else "PASSES" if abs(dv - lib) > 2 * rel * abs(want)
                          else "indistinguishable" for d, dv in _damaged(lib, partners or {}).items()}
    return row


def fail_row(cell, what, cover, note) -> dict:
    return {"cell": cell, "what": what, "kind": "rule", "liberty": None, "sim": None, "ok": False,
            "covers": [cover] if cover else [], "note": note, "control": {}}


def text_row(what, got, want) -> dict:
    """A library attribute that must read exactly want (a unit, a template's variable)."""
    return {**fail_row("", what, None, f"reads {got}"), "ok": got == want}


# ---------------------------------------------------------------- brackets (constraints)
def half_width(t):
    return max(TOL * abs(t), FLOOR_NS)


def bracket_verdict(t, hi_pass, lo_pass, ramp_ns=None) -> tuple:
    """(ok, why) of one constraint entry t (ns) from its two copies: hi_pass (t + d: True / False / None
    unknown), lo_pass (t - d: the same, or "unformable": a pulse narrower than its ramps, which is not
    simulated); ramp_ns: a pulse width's own ramp (None for other constraints)."""
    if ramp_ns is not None and t < ramp_ns:
        return False, f"{t:.4f} ns is narrower than its own {ramp_ns:.4f} ns ramps"
    if hi_pass is not True:
        return (None, "t + d unknown") if hi_pass is None else (False, "fails at t + d")
    if lo_pass == "unformable":
        return True, "passes at t + d (t - d is narrower than the ramps)"
    if lo_pass is None:
        return None, "t - d unknown"
    return (False, "passes at t - d: the entry is not the boundary") if lo_pass else (True, "passes at t + d, fails at t - d")


def inferred(x, t0, ramp_ns=None):
    """What the simulated bracket [t0 - d0, t0 + d0] of a passing entry implies at time x (passing being
    monotonic in x): True at or above t0 + d0, False at or below t0 - d0, None between, "unformable" below the ramp."""
    if ramp_ns is not None and x < ramp_ns:
        return "unformable"
    d0 = half_width(t0)
    if x >= t0 + d0 - 1e-12:
        return True
    if x <= t0 - d0 + 1e-12 and not (ramp_ns is not None and t0 - d0 < ramp_ns):
        return False
    return None


def bracket_row(cell, what, cover, t, hi_pass, lo_pass, ramp_ns=None, partners=None, note="") -> dict:
    ok, why = bracket_verdict(t, hi_pass, lo_pass, ramp_ns)
    row = {"cell": cell, "what": what, "kind": "bracket", "unit": "ns", "liberty": t, "sim": None, "ok": ok is True,
           "covers": [cover], "note": f"d = {half_width(t) * 1e3:.1f} ps: {why}" + (f"; {note}" if note else ""),
           "control": {}}
    if row["ok"]:
        for d, dv in _damaged(t, partners or {}).items():
            dok, _ = bracket_verdict(dv, inferred(dv + half_width(dv), t, ramp_ns),
                                     inferred(dv - half_width(dv), t, ramp_ns)
                                     if ramp_ns is None or dv - half_width(dv) >= ramp_ns else "unformable", ramp_ns)
            row["control"][d] = "fails" if dok is False else "indistinguishable" if dok is None else (
                "indistinguishable" if abs(dv - t) <= half_width(t) + half_width(dv) else "PASSES")
    return row


# ---------------------------------------------------------------- constraint stimuli
@dataclass
class Test:
    """One copy of a constraint experiment: kind, data value v, time x (s: the constraint tried, the pulse
    width), slews (s) of the related and the constrained pin, and for a capture the tag of its reference."""
    cell: Seq
    kind: str
    v: int
    x: float | None
    sc: float
    sd: float
    ref: str | None = None
    copy: Copy | None = None
    frame: tuple = ()               # (t1, tf, te) of its deck


CAPTURE = {"setup", "hold", "recovery", "de_load_setup", "de_load_hold", "mpw_high", "mpw_low",
           "latch_setup", "latch_mpw", "ref", "ref_d", "ref_g"}
BEFORE = {"setup", "recovery", "de_load_setup", "de_keep_setup", "latch_setup", "mpw_low"}   # x before the edge
T1, TF = 0.3e-9, 1.3e-9      # s: the first (fast) clock edge takes the old value; the clock falls (latch: closes)


def lead(x: Test) -> float:
    """s from TF to the measured edge this test needs: far from every event before it."""
    return 1e-9 + _ramp(x.sc) / 2 + 2 * _ramp(x.sd) + (max(x.x, 0.0) if x.kind in BEFORE else 0.0)


def span(x: Test) -> float:
    """s the test needs from TF to its end: its lead and what follows the edge."""
    after = 0.0 if x.kind in BEFORE or x.x is None else max(x.x, 0.0) + _ramp(x.sd if "hold" in x.kind
                                                                         or x.kind == "removal" else x.sc) / 2
    return lead(x) + max(_ramp(x.sc) / 2, after) + 2.5e-9


def build_test(tag: str, x: Test, te: float, vdd: float) -> Copy:
    """The copy of one test: the old value (1 - v) taken by a fast edge at T1 (a latch: opened at T1), the
    clock low from TF, the measured edge at te (the clock's rise, the gate's closing for setup and hold, its
    opening for a pulse, RESET_B's fall for its pulse); every edge not measured is fast."""
    s, sc, sd, v = x.cell, x.sc, x.sd, x.v
    a, b = vdd * (1 - v), vdd * v
    lvl = {p: vdd for p in s.inputs}
    lvl.update({s.clock: 0.0, "D": a})
    if x.kind in ("recovery", "removal"):
        lvl.update({"D": vdd, s.reset: 0.0})
    if x.kind == "reset_pulse":
        lvl["D"] = vdd
    k = Copy(tag, s, CONSTR_LOAD, {p: [lv, []] for p, lv in lvl.items()})
    ck, e, kind = s.clock, s.enable, x.kind
    k.edge(ck, T1, FAST, vdd)
    if s.latch:
        if kind in ("ref_g", "latch_mpw"):                  # closed at TF, D = v, opened at te (for x)
            k.edge(ck, TF, FAST, 0.0)
            k.edge("D", TF + 0.3e-9, FAST, b)
            k.edge(ck, te, sc, vdd)
            if kind == "latch_mpw":
                k.edge(ck, te + x.x, sc, 0.0)
        else:                                               # open from T1, closing at te
            k.edge(ck, te, sc, 0.0)
            if kind == "ref_d":
                k.edge("D", TF, sd, b)
            elif kind == "latch_setup":
                k.edge("D", te - x.x, sd, b)
            elif kind == "latch_hold":
                k.edge("D", TF, sd, b)
                k.edge("D", te + x.x, sd, a)
    elif kind == "reset_pulse":                             # Q = 1 (clock high), RESET_B low for x
        k.edge(s.reset, te, sc, 0.0)
        k.edge(s.reset, te + x.x, sc, vdd)
    else:
        if kind == "mpw_low":                               # high from T1, low for x before te
            k.edge(ck, te - x.x, sc, 0.0)
        else:
            k.edge(ck, TF, FAST, 0.0)
        k.edge(ck, te, sc, vdd)
        if kind == "mpw_high":
            k.edge(ck, te + x.x, sc, 0.0)
        if kind in ("mpw_high", "mpw_low"):
            k.edge("D", T1 + 0.5e-9, FAST, b)               # clock high: the master takes it when the clock is low
        elif kind == "ref":
            k.edge("D", TF + 0.2e-9, FAST, b)
        elif kind == "setup":
            k.edge("D", te - x.x, sd, b)
        elif kind == "hold":
            k.edge("D", TF + 0.2e-9 + _ramp(sd) / 2, sd, b)
            k.edge("D", te + x.x, sd, a)
        elif kind == "recovery":
            k.edge(s.reset, te - x.x, sd, vdd)
        elif kind == "removal":
            k.edge(s.reset, te + x.x, sd, vdd)
        elif kind.startswith("de_"):
            k.edge("D", T1 + 0.7e-9, FAST, b)               # clock high: the master takes it at TF if DE is on
            if kind in ("de_load_setup", "de_keep_hold"):
                k.edge(e, T1 + 0.4e-9, FAST, 0.0)
            if kind == "de_load_setup":
                k.edge(e, te - x.x, sd, vdd)
            elif kind == "de_keep_setup":
                k.edge(e, te - x.x, sd, 0.0)
            elif kind == "de_keep_hold":
                k.edge(e, te + x.x, sd, vdd)
            elif kind == "de_load_hold":
                k.edge(e, te + x.x, sd, 0.0)
    k.end = max(t + _ramp(sl) / 2 for p in k.waves for t, sl, _ in k.waves[p][1]) + 2.5e-9
    return k


def _test_meas(k: Copy, x: Test, te: float, tend: float, vdd: float):
    """Measures of one test copy; the end value of Q at tend (every copy of the deck has settled)."""
    s = k.cell
    k.find("qe", "Q", tend - 1e-12)
    if x.kind in CAPTURE:
        qe = "rise" if x.v else "fall"
        if s.latch and x.kind in ("latch_setup", "ref_d"):
            trig, edge, td = "D", qe, T1 + 0.5e-9
        else:
            trig, edge, td = s.clock, "rise", te - _ramp(x.sc) / 2 - 1e-12
        k.when("tt", trig, MID * vdd, edge, td)
        k.when("tq", "Q", MID * vdd, qe, td)
    elif x.kind != "reset_pulse":     # keeps: how far Q moved from the value it keeps
        t_from = te - _ramp(x.sc) / 2 if s.latch else TF
        k.extreme("qx", "min" if kept_value(s, x) else "max", "Q", t_from, tend - 1e-12)


def test_outcome(k: Copy, x: Test, vals: dict, vdd: float, ref_delay=None):
    """(True passes / False fails, the delay s of a capture)."""
    g = lambda n: vals.get(k.key(n))
    qe = g("qe")
    if qe is None:
        raise eda.ToolFailed(f"{k.tag}: no end value of Q")
    if x.kind in CAPTURE:
        tt, tq = g("tt"), g("tq")
        final = qe > HI * vdd if x.v else qe < LO * vdd
        d = None if tt is None or tq is None else tq - tt
        if x.kind.startswith("ref"):
            return (d is not None and final), d
        ok = d is not None and final and ref_delay is not None and d <= (1 + PUSH_OUT) * ref_delay
        return ok, d
    if x.kind == "reset_pulse":
        return qe <= GLITCH * vdd, None
    qx = g("qx")
    if qx is None:
        return False, None
    dev = vdd - qx if kept_value(k.cell, x) else qx
    return dev <= GLITCH * vdd, None


def kept_value(s: Seq, x: Test) -> int:
    """The value Q must keep in a keep test: a latch's hold keeps the value taken (v), removal the cleared 0,
    the enable's keeps the old value (1 - v)."""
    return x.v if s.latch else 0 if x.kind == "removal" else 1 - x.v



# (latch, constrained pin's role, timing_type, table's edge) -> (experiment, data values Q takes): setup and
# recovery edges bring the new value, hold and removal edges take it away; DE on at the edge loads, off keeps
KINDS = {(True, "D", "setup_falling", "rise"): ("latch_setup", [1]), (True, "D", "setup_falling", "fall"): ("latch_setup", [0]),
         (True, "D", "hold_falling", "rise"): ("latch_hold", [0]), (True, "D", "hold_falling", "fall"): ("latch_hold", [1]),
         (True, "clock", "min_pulse_width", "rise"): ("latch_mpw", [1, 0]),
         (False, "clock", "min_pulse_width", "rise"): ("mpw_high", [1, 0]),
         (False, "clock", "min_pulse_width", "fall"): ("mpw_low", [1, 0]),
         (False, "reset", "min_pulse_width", "fall"): ("reset_pulse", [0]),
         (False, "D", "setup_rising", "rise"): ("setup", [1]), (False, "D", "setup_rising", "fall"): ("setup", [0]),
         (False, "D", "hold_rising", "rise"): ("hold", [0]), (False, "D", "hold_rising", "fall"): ("hold", [1]),
         (False, "enable", "setup_rising", "rise"): ("de_load_setup", [1, 0]),
         (False, "enable", "setup_rising", "fall"): ("de_keep_setup", [1, 0]),
         (False, "enable", "hold_rising", "rise"): ("de_keep_hold", [1, 0]),
         (False, "enable", "hold_rising", "fall"): ("de_load_hold", [1, 0]),
         (False, "reset", "recovery_rising", "rise"): ("recovery", [1]),
         (False, "reset", "removal_rising", "rise"): ("removal", [0])}


def test_kind(s: Seq, t: Timing, table: str):
    """(kind, [data values]) of a constraint table, or None when this check knows no such constraint. A pulse
    width is related to its own pin, every other constraint to the clock."""
    role = {s.clock: "clock", s.reset: "reset", s.enable: "enable", "D": "D"}.get(t.pin)
    related = t.pin if t.ttype == "min_pulse_width" else s.clock
    if role is None or t.related != related:
        return None
    return KINDS.get((s.latch, role, t.ttype, table.split("_")[0]))


def _ref_key(s: Seq, kind, v, sc, sd):
    """A capture's reference: the same capture with the constrained event far from the edge."""
    if kind not in CAPTURE:
        return None
    if s.latch:
        return ("ref_d", v, sc, sd) if kind == "latch_setup" else ("ref_g", v, sc, FAST)
    return ("ref", v, sc, FAST)


def constraint_points(t: Timing) -> list:
    """[(table, i, j)]: min_pulse_width, each table at its smallest and largest slew; setup, hold, recovery,
    removal: the largest and the smallest entry of the group's tables, the largest of a table neither is in, and
    the off-diagonal entry that differs most from its transposed one (related and constrained slew exchanged)."""
    if t.ttype == "min_pulse_width":
        return [(n, i, 0) for n in sorted(t.tables) for i in dict.fromkeys((0, len(t.tables[n].idx1) - 1))]
    pts = [(n, i, j) for n in sorted(t.tables) for i in range(len(t.tables[n].idx1))
           for j in range(len(t.tables[n].idx2))]
    val = lambda p: t.tables[p[0]].at(p[1], p[2])
    out = [max(pts, key=val), min(pts, key=val)]
    out += [max((p for p in pts if p[0] == n), key=val) for n in sorted(t.tables) if n not in {p[0] for p in out}]
    off = [p for p in pts if p[1] != p[2] and p[2] < len(t.tables[p[0]].idx1) and p[1] < len(t.tables[p[0]].idx2)]
    telling = lambda p: abs(val(p) - _transposed(t.tables[p[0]], p[1], p[2])) / (
        half_width(val(p)) + half_width(_transposed(t.tables[p[0]], p[1], p[2])))
    if off and not any(telling(p) > 1 for p in out if p in off):
        out.append(max(off, key=telling))
    return list(dict.fromkeys(out))


def _transposed(tab: Table, i, j):
    """The entry with the two indices exchanged; None where they cannot be (a one-index table, the diagonal)."""
    return tab.vals[j][i] if tab.idx2 and i != j and j < len(tab.idx1) and i < len(tab.idx2) else None


def _partner(t: Timing, table, i, j):
    other = ("fall" if table.startswith("rise") else "rise") + table[4:]
    return {"swap": t.tables[other].at(i, j) if other in t.tables else None, "mirror": _mirror(t.tables[table], i, j),
            "transpose": _transposed(t.tables[table], i, j)}


# ---------------------------------------------------------------- one cell
def plan_constraints(s: Seq, cl: CellLib, tests: dict) -> list:
    """Adds the cell's tests to tests {tag: Test}; returns its entries [(timing, table, i, j, t ns, kind, {v: (hi
    tag, lo tag or "unformable")}, ramp ns or None)], an unknown constraint as ("unknown", timing, table)."""
    entries, refs = [], {}
    pre = s.short.replace("_", "")
    n = sum(1 for k in tests if k.startswith(pre + "k"))
    for t in cl.timing:
        if not any(k.endswith("_constraint") for k in t.tables):
            continue
        for table in sorted(t.tables):
            if not table.endswith("_constraint") or test_kind(s, t, table) is None:
                entries.append(("unknown", t, table))
        for table, i, j in constraint_points(t):
            tk = test_kind(s, t, table)
            if tk is None:
                continue
            kind, vs = tk
            tab = t.tables[table]
            sc = tab.idx1[i] * 1e-9
            sd = tab.idx2[j] * 1e-9 if tab.idx2 else FAST
            tns = tab.at(i, j)
            d = half_width(tns)
            ramp_ns = _ramp(sc) * 1e9 if kind in ("mpw_high", "mpw_low", "latch_mpw", "reset_pulse") else None
            per_v = {}
            for v in vs:
                ref = _ref_key(s, kind, v, sc, sd)
                if ref and ref not in refs:
                    refs[ref] = f"{pre}r{len(refs)}"
                    tests[refs[ref]] = Test(s, ref[0], v, None, ref[2], ref[3])
                tags = []
                for sign in (1, -1):
                    x = tns + sign * d
                    if ramp_ns is not None and x < ramp_ns + 1e-3:
                        tags.append("unformable")
                        continue
                    tag = f"{pre}k{n}"
                    n += 1
                    tests[tag] = Test(s, kind, v, x * 1e-9, sc, sd, refs.get(ref))
                    tags.append(tag)
                per_v[v] = tuple(tags)
            entries.append((t, table, i, j, tns, kind, per_v, ramp_ns))
    return entries


def constraint_decks(tests: dict, c, nets: dict) -> list:
    """Decks of up to CHUNK test copies, grouped by the lead they need (a deck's measured edges are all at its
    largest lead: its first events and its edges line up, so the copies share their time steps)."""
    order = sorted(tests, key=lambda k: (span(tests[k]), lead(tests[k]), k))
    decks, n = [], -(-len(order) // CHUNK)
    for m in range(n):
        tags = order[m * len(order) // n:(m + 1) * len(order) // n]
        te = TF + max(lead(tests[k]) for k in tags)
        copies = []
        for k in tags:
            x = tests[k]
            x.copy, x.frame = build_test(k, x, te, c.vdd), (T1, TF, te)
            copies.append(x.copy)
        tend = max(k.end for k in copies)
        for k in tags:
            tests[k].copy.end = tend
            _test_meas(tests[k].copy, tests[k], te, tend, c.vdd)
        decks.append(("constraints", tags, deck_text(c, copies, nets, f"seqresim constraints {len(tags)} copies",
                                                     options=CONSTRAINT_OPTIONS)))
    return decks


def arc_copies(s: Seq, cl: CellLib, vdd: float) -> tuple:
    """The three arc copies of a cell: (3,3); (6,6) at each related pin's max_transition and Q's
    max_capacitance; (6,0)."""
    q = cl.pins.get("Q", {})
    arcs = [t for t in cl.timing if t.pin == "Q"]
    ck_arc = next((t for t in arcs if t.related == s.clock), None)
    if ck_arc is None or "cell_rise" not in ck_arc.tables:
        raise InputError(f"{s.name}: no {s.clock}->Q cell_rise table in the Liberty")
    base = ck_arc.tables["cell_rise"]
    li, lj = base.last()
    points = {"a": (MID_POINT, MID_POINT), "b": (li, lj), "c": (li, 0)}
    copies, wins = {}, {}
    pre = s.short.replace("_", "")
    for tag, (i, j) in points.items():
        slews = {}
        for t in arcs:
            tab = t.tables.get("cell_rise") or t.tables.get("cell_fall")
            mt = cl.pins.get(t.related, {}).get("max_transition") if tag == "b" else None
            slews[t.related] = (tab.idx1[i] if mt is None else mt) * 1e-9
        load = (q.get("max_capacitance", base.idx2[j]) if tag == "b" else base.idx2[j]) * 1e-12
        copies[tag], wins[tag] = arc_copy(s, f"{pre}{tag}", slews, load, vdd, pins=(tag == "a"), energy=(tag != "b"))
    return {"copies": copies, "wins": wins, "points": points}


def judge_arcs(s: Seq, cl: CellLib, ctx: dict, vals: dict, vdd: float) -> list:
    rows = []
    name = s.name
    q = cl.pins.get("Q", {})
    sims = {tag: _arc_sims(ctx["copies"][tag], ctx["wins"][tag], vals, vdd, ctx["copies"][tag].load)
            for tag in ctx["copies"]}
    arcs = [t for t in cl.timing if t.pin == "Q"]
    for t in arcs:
        for table in sorted(t.tables):
            cover = ("table", "Q", t.related, t.ttype, table)
            edge = _arc_edge(t, table)
            kind = "delay" if table.startswith("cell_") else "transition"
            known = edge and ((t.related == s.clock and t.ttype in ("rising_edge", "falling_edge"))
                              or (t.related == s.reset and t.ttype == "clear")
                              or (s.latch and t.related == "D" and t.ttype == "combinational"))
            if not known:
                rows.append(fail_row(name, f"{t.related}->Q {t.ttype} {table}", cover, "not re-simulated: unknown arc"))
                continue
            for tag, (i, j) in ctx["points"].items():
                w = _window(s, t, edge[1])
                d = sims[tag].get(w)
                if d is None:
                    rows.append(fail_row(name, f"{t.related}->Q {table} [{i}][{j}]", cover, "no such window"))
                    continue
                sim = d[kind][edge[0]]
                rows.append(value_row(name, f"{t.related}->Q {t.ttype} {table} [{i}][{j}]", cover,
                                      t.tables[table].at(i, j), sim, "ns", _partners(t, table, i, j)))
        for table in ("rise_power", "fall_power"):
            tabs = cl.power.get(("Q", t.related), {})
            if table not in tabs:
                continue
            edge = _arc_edge(t, "cell_" + table.split("_")[0])
            cover = ("table", "Q", t.related, "internal_power", table)
            for tag, (i, j) in ctx["points"].items():
                if tag == "b":
                    continue    # at the largest load the C x VDD^2 taken off is 10 x the internal energy
                d = sims[tag].get(_window(s, t, edge[1])) if edge else None
                sim = None if d is None or not d["settled"] else d.get("energy")
                tab = tabs[table]
                other = tabs.get(("fall" if table[0] == "r" else "rise") + "_power")
                rows.append(value_row(name, f"{t.related}->Q internal {table} [{i}][{j}]", cover, tab.at(i, j), sim, "pJ",
                                      {"swap": other.at(i, j) if other else None, "mirror": _mirror(tab, i, j),
                                       "transpose": _transposed(tab, i, j)}))
    # clock power (Q held) and capacitances
    cp = cl.power.get((s.clock, s.clock), {})
    for table in ("rise_power", "fall_power"):
        cover = ("table", s.clock, s.clock, "internal_power", table)
        if table not in cp:
            continue
        tab = cp[table]
        for tag, i in (("a", PIN_INDEX), ("c", len(tab.idx1) - 1)):
            d = sims[tag][f"clk_{table[:4]}"]
            other = cp.get(("fall" if table[0] == "r" else "rise") + "_power")
            rows.append(value_row(name, f"{s.clock} internal {table} [{i}] (Q held)", cover, tab.at(i),
                                  d.get("energy") if d["settled"] else None, "pJ",
                                  {"swap": other.at(i) if other else None, "mirror": _mirror(tab, i)}))
    for p in s.inputs:
        pa = cl.pins.get(p, {})
        caps = {}
        for e in ("rise", "fall"):
            d = sims["a"][f"clk_{e}" if p == s.clock else f"pin{p}_{e}"]
            caps[e] = None if d.get("charge") is None else d["charge"] / vdd
        qpin = vals.get(ctx["copies"]["a"].key("qpin"))
        note = "" if p == s.clock or (qpin is not None and qpin < GLITCH * vdd) else "Q moved while the pins were toggled"
        for e in ("rise", "fall"):
            other = pa.get(f"{'fall' if e == 'rise' else 'rise'}_capacitance")
            if f"{e}_capacitance" in pa:
                rows.append(value_row(name, f"{p} {e}_capacitance", ("attr", p, f"{e}_capacitance"), pa[f"{e}_capacitance"],
                                      None if note else caps[e], "pF", {"swap": other}, note))
        if "capacitance" in pa:
            avg = None if note or None in caps.values() else (caps["rise"] + caps["fall"]) / 2
            rows.append(value_row(name, f"{p} capacitance", ("attr", p, "capacitance"), pa["capacitance"], avg, "pF", {}, note))
            if "rise_capacitance" in pa and "fall_capacitance" in pa:
                rows.append(rule_row(name, f"{p} capacitance = the mean of its rise and fall capacitance",
                                     ("attr", p, "capacitance"), pa["capacitance"],
                                     (pa["rise_capacitance"] + pa["fall_capacitance"]) / 2))
    # Q's max_transition, max_capacitance; the inputs' max_transition
    trans = [sims["b"][_window(s, t, e)]["q_transition"] for t in arcs for e in ("rise", "fall")
             if f"{e}_transition" in t.tables and _window(s, t, e) in sims["b"]]
    all_tr = [x for t in arcs for k, tab in t.tables.items() if k.endswith("_transition") for x in tab.flat()]
    if "max_transition" in q:
        sim = None if not trans or None in trans else max(trans)
        rows.append(value_row(name, "Q max_transition (largest transition at max_transition, max_capacitance)",
                              ("attr", "Q", "max_transition"), q["max_transition"], sim, "ns",
                              {"mirror": min(all_tr) if all_tr else None}))
    if "max_transition" in q:
        rows.append(rule_row(name, "Q max_transition = the largest entry of its transition tables",
                             ("attr", "Q", "max_transition"), q["max_transition"], max(all_tr) if all_tr else None,
                             partners={"mirror": min(all_tr) if all_tr else None}))
    if "max_capacitance" in q:
        rows.append(rule_row(name, "Q max_capacitance = the tables' largest load (simulated there: [6][6] rows)",
                             ("attr", "Q", "max_capacitance"), q["max_capacitance"], base_idx(arcs, 2)[-1]))
    for p in s.inputs:
        if "max_transition" in cl.pins.get(p, {}):
            idx = [x for t in cl.timing for k, tab in t.tables.items()
                   if t.related == p and t.pin == "Q" for x in tab.idx1]
            idx += [x for t in cl.timing for tab in t.tables.values() if t.pin == p and t.ttype != "min_pulse_width"
                    for x in (tab.idx2 or ())]
            rows.append(rule_row(name, f"{p} max_transition = its largest characterized slew", ("attr", p, "max_transition"),
                                 cl.pins[p]["max_transition"], max(idx) if idx else None,
                                 "CK->Q [6][6] rows simulated at this slew" if p == s.clock else ""))
    return rows


def base_idx(arcs, which):
    t = arcs[0]
    tab = t.tables.get("cell_rise") or next(iter(t.tables.values()))
    return tab.idx1 if which == 1 else tab.idx2


def _mirror(tab: Table, i, j=0):
    """The entry at the mirrored index (the table reversed: the smallest slew and load for the largest);
    None at the centre, which is its own mirror."""
    return None if tab.last() == (2 * i, 2 * j) else tab.mirror(i, j)


def _partners(t: Timing, table, i, j):
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
             "fall_transition": "rise_transition"}[table]
    return {"swap": t.tables[other].at(i, j) if other in t.tables else None, "mirror": _mirror(t.tables[table], i, j),
            "transpose": _transposed(t.tables[table], i, j)}


def _window(s: Seq, t: Timing, q_edge: str) -> str:
    if t.related == s.clock:
        return f"ck_{q_edge}"
    if t.related == s.reset:
        return "clear" if q_edge == "fall" else "clear_rise"
    return f"d_{q_edge}"


def judge_constraints(s: Seq, cl: CellLib, entries: list, tests: dict, vals: dict, vdd: float) -> list:
    rows, name = [], s.name
    outcome = {}
    for tag, x in tests.items():
        if x.cell == s and x.kind.startswith("ref"):
            outcome[tag] = test_outcome(x.copy, x, vals, vdd)
    for tag, x in tests.items():
        if x.cell == s and not x.kind.startswith("ref"):
            ref = outcome.get(x.ref) if x.ref else None
            rd = ref[1] if ref and ref[0] else None
            outcome[tag] = (None, None) if x.ref and rd is None else test_outcome(x.copy, x, vals, vdd, rd)
    for e in entries:
        if e[0] == "unknown":
            _, t, table = e
            rows.append(fail_row(name, f"{t.pin} {t.ttype} {table} (related {t.related})",
                                 ("table", t.pin, t.related, t.ttype, table), "not re-simulated: unknown constraint"))
            continue
        t, table, i, j, tns, kind, per_v, ramp_ns = e
        his = [False if h == "unformable" else outcome[h][0] for h, _ in per_v.values()]   # t + d under the ramp
        los = [lo if lo == "unformable" else outcome[lo][0] for _, lo in per_v.values()]
        hi_pass = None if None in his else all(his)
        lo_pass = "unformable" if "unformable" in los else None if None in los else all(los)
        detail = "; ".join(f"v={v}: " + ", ".join(_fmt_delay(outcome, tg, tests) for tg in tags) for v, tags in per_v.items())
        at = f"[{i}][{j}]" if t.ttype != "min_pulse_width" else f"[{i}]"
        rows.append(bracket_row(name, f"{t.pin} {t.ttype} {table} {at}", ("table", t.pin, t.related, t.ttype, table),
                                tns, hi_pass, lo_pass, ramp_ns, _partner(t, table, i, j), detail))
    for t in cl.timing:
        if t.degrade is not None:
            rows.append(rule_row(name, f"{t.pin} {t.related} {t.ttype} violation_delay_degrade_pct = the push-out judged",
                                 ("attr", t.pin, f"{t.related} {t.ttype} violation_delay_degrade_pct"),
                                 t.degrade, PUSH_OUT * 100))
    return rows


def _fmt_delay(outcome, tag, tests):
    if tag == "unformable":
        return "t-d unformable"
    ok, d = outcome[tag]
    x = tests[tag]
    s = f"{x.x * 1e9:.4f}:{'pass' if ok else 'fail' if ok is False else '?'}"
    if d is not None and x.ref:
        ref = outcome[x.ref][1]
        s += f" ({d * 1e9:.4f}/{ref * 1e9:.4f} ns)" if ref else ""
    return s


# ---------------------------------------------------------------- leakage of every cell, one deck
def parse_when(when: str, pins) -> dict | None:
    st = {}
    for term in (when or "").split("&"):
        term = term.strip()
        neg = term.startswith("!")
        p = term.lstrip("!")
        if p not in pins or p in st:
            return None
        st[p] = 0 if neg else 1
    return st if set(st) == set(pins) else None


def leak_copy(s: Seq, tag: str, st: dict, vdd: float) -> Copy:
    """Q set to st["Q"] by a clock edge (a latch: by closing), then the inputs moved to st."""
    q = st["Q"]
    lvl = {p: vdd for p in s.inputs}
    lvl.update({"D": vdd * q, s.clock: vdd if s.latch else 0.0})
    k = Copy(tag, s, CONSTR_LOAD, {p: [lv, []] for p, lv in lvl.items()})
    k.edge(s.clock, 1e-9, FAST, 0.0 if s.latch else vdd)
    if st[s.clock] != (0 if s.latch else 1):
        k.edge(s.clock, 3e-9, FAST, vdd * st[s.clock])
    for p in s.inputs:
        if p != s.clock and vdd * st[p] != lvl[p]:
            k.edge(p, 4e-9, FAST, vdd * st[p])
    k.m("i", f"avg i(V{tag}) from={LEAK_SETTLE - LEAK_AVG:.6g} to={LEAK_SETTLE:.6g}")
    k.find("q", "Q", LEAK_SETTLE)
    k.end = LEAK_SETTLE
    return k


def leak_deck(cells, cls: dict, c, nets: dict) -> tuple:
    copies, plan = [], {}
    for s in cells:
        for n, (when, _) in enumerate(cls[s.name].leak):
            st = parse_when(when, (*s.inputs, "Q"))
            if st is None:
                plan[(s.name, n)] = None
                continue
            k = leak_copy(s, f"{s.short.replace('_', '')}l{n}", st, c.vdd)
            copies.append(k)
            plan[(s.name, n)] = (k, st)
    text = deck_text(c, copies, nets, "seqresim leakage", tmax=LEAK_SETTLE / 50, options=".option method=gear\n")
    return text, plan


def judge_leak(s: Seq, cl: CellLib, plan: dict, vals: dict, vdd: float) -> list:
    rows, sims = [], []
    n = len(cl.leak)
    for k, (when, lib) in enumerate(cl.leak):
        cover = ("leak", when)
        p = plan.get((s.name, k))
        if p is None:
            rows.append(fail_row(s.name, f"leakage_power when {when}", cover, "the condition is not a state of "
                                 f"{', '.join((*s.inputs, 'Q'))}"))
            continue
        lk, st = p
        i, qv = vals.get(lk.key("i")), vals.get(lk.key("q"))
        if i is None or qv is None:
            raise eda.ToolFailed(f"{s.name} leakage {when}: no measure")
        reached = (qv > MID * vdd) == bool(st["Q"])
        sim = -i * vdd * 1e9 if reached else None
        sims.append(sim)
        rows.append(value_row(s.name, f"leakage_power when {when}", cover, lib, sim, "nW",
                              {"swap": cl.leak[n - 1 - k][1] if n > 1 and n - 1 != 2 * k else None},
                              "" if reached else f"Q did not hold {st['Q']}"))
    if "cell_leakage_power" in cl.attrs:
        vals_ok = [x for x in sims if x is not None]
        sim = sum(vals_ok) / len(vals_ok) if vals_ok and len(vals_ok) == n else None
        lk = [v for _, v in cl.leak]
        rows.append(value_row(s.name, "cell_leakage_power (mean of the states)", ("attr", "", "cell_leakage_power"),
                              cl.attrs["cell_leakage_power"], sim, "nW", {"mirror": min(lk) if lk else None}))
        rows.append(rule_row(s.name, "cell_leakage_power = the mean of the listed states", ("attr", "", "cell_leakage_power"),
                             cl.attrs["cell_leakage_power"], sum(lk) / len(lk) if lk else None,
                             partners={"mirror": min(lk) if lk else None}))
    return rows


# ---------------------------------------------------------------- library and cell rules
LIB_RULES = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW", "current_unit": "1mA"}


def library_rows(attrs: dict, ops: dict, tmpl: dict, c) -> list:
    """What the simulations assume of the file: units, thresholds, the corner's supply and temperature, the
    templates' variables."""
    rows = [text_row(f"library {n} = {want}", attrs.get(n), want) for n, want in LIB_RULES.items()]
    cap = attrs.get("capacitive_load_unit") or ("",)
    rows.append(text_row("library capacitive_load_unit = 1 pf", (_maybe(cap[0]), cap[-1].lower()), (1.0, "pf")))
    for n, want in (("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50), ("output_threshold_pct_rise", 50),
                    ("output_threshold_pct_fall", 50), ("slew_lower_threshold_pct_rise", 20),
                    ("slew_lower_threshold_pct_fall", 20), ("slew_upper_threshold_pct_rise", 80),
                    ("slew_upper_threshold_pct_fall", 80), ("slew_derate_from_library", 1.0)):
        rows.append(rule_row("", f"library {n}", None, _maybe(attrs.get(n)), want))
    rows.append(rule_row("", "operating_conditions voltage = the simulated supply", None, _maybe(ops.get("voltage")), c.vdd))
    rows.append(rule_row("", "operating_conditions temperature = the simulated one", None,
                         _maybe(ops.get("temperature")), c.temp))
    rows.append(rule_row("", "nom_voltage = the simulated supply", None, _maybe(attrs.get("nom_voltage")), c.vdd))
    rows.append(rule_row("", "nom_temperature = the simulated one", None, _maybe(attrs.get("nom_temperature")), c.temp))
    for name, want in (("del_1_7_7", ("input_net_transition", "total_output_net_capacitance")),
                       ("power_outputs_1", ("input_transition_time", "total_output_net_capacitance")),
                       ("power_inputs_1", ("input_transition_time",)),
                       ("vio_3_3_1", ("related_pin_transition", "constrained_pin_transition")),
                       ("constraint_3_0_1", ("related_pin_transition",))):
        got = tuple(tmpl.get(name, {}).get(f"variable_{k + 1}") for k in range(len(want)))
        rows.append(text_row(f"template {name} variables", got, want))
    return rows


def _maybe(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def area_row(s: Seq, cl: CellLib) -> dict | None:
    if "area" not in cl.attrs:
        return None
    from udon_audit.lef import read_lef
    lef = ROOT / "cells" / "views" / "udon_sc_hd.lef"
    m = read_lef(lef).macros.get(s.name) if lef.exists() else None
    if m is None or not m.size:
        return {**fail_row(s.name, "area", ("attr", "", "area"), "no LEF macro (not drawn): the generator's estimate, "
                           "not checked"), "ok": True, "kind": "not checked"}
    return rule_row(s.name, "area = LEF SIZE (not a simulation)", ("attr", "", "area"), cl.attrs["area"], m.size[0] * m.size[1])


def coverage_rows(cl: CellLib, rows: list) -> list:
    """A FAIL row for every table and numeric attribute of the cell that no row covers."""
    covered = {tuple(c) for r in rows for c in r["covers"]}
    return [fail_row(cl.name, " ".join(map(str, e[1:])), None, "not re-simulated by any row")
            for e in dict.fromkeys(cl.entries) if tuple(e) not in covered]


# ---------------------------------------------------------------- the whole library
def resim(cells, lib_file: Path, corner: str, source: str, jobs=None) -> dict:
    """{"rows": [...], "seconds": {deck: s}}: every row of every cell, the library's rules and the coverage."""
    c = get_corner(corner)
    attrs, ops, tmpl, cls = read_library(lib_file)
    for s in cells:
        if s.name not in cls:
            raise InputError(f"{s.name} is not in the Liberty file {lib_file}")
    nets = {s.short: netlist(s, source) for s in cells}
    arcs, entries, tests = {}, {}, {}
    decks = []
    for s in cells:
        arcs[s.name] = arc_copies(s, cls[s.name], c.vdd)
        cp = arcs[s.name]["copies"]
        decks.append(("arcs", s.name, deck_text(c, [cp["a"], cp["c"]], nets, f"seqresim arcs {s.name}")))
        entries[s.name] = plan_constraints(s, cls[s.name], tests)
    decks.append(("arcs", "max", deck_text(c, [arcs[s.name]["copies"]["b"] for s in cells], nets,
                                           "seqresim arcs at max_transition and max_capacitance")))
    decks += constraint_decks(tests, c, nets)
    ltext, lplan = leak_deck(cells, cls, c, nets)
    decks.append(("leakage", "all", ltext))
    times = {}

    def one(d):
        t0 = time.time()
        v = run_deck(d[2])
        times[f"{d[0]} {d[1] if isinstance(d[1], str) else f'{d[1][0]}.. ({len(d[1])} copies)'}"] = round(time.time() - t0, 1)
        return v
    decks.sort(key=lambda d: -len(d[2]))
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        logs = list(pool.map(one, decks))
    vals = {k: v for log in logs for k, v in log.items()}
    rows = library_rows(attrs, ops, tmpl, c)
    for s in cells:
        cl = cls[s.name]
        r = judge_arcs(s, cl, arcs[s.name], vals, c.vdd)
        r += judge_constraints(s, cl, entries[s.name], tests, vals, c.vdd)
        r += judge_leak(s, cl, lplan, vals, c.vdd)
        a = area_row(s, cl)
        r += [a] if a else []
        r += coverage_rows(cl, r)
        rows += r
    known = {s.name for s in select()}
    rows += [fail_row(n, "cell", None, "not re-simulated: not a sequential cell of characterization.seqcells")
             for n in cls if n not in known]
    for r in rows:
        r["corner"] = c.name
    return {"rows": rows, "seconds": times}


def control_failures(rows) -> list:
    return [(r, d) for r in rows for d, v in r["control"].items() if v == "PASSES"]


def summary(rows) -> dict:
    """Per entry kind and damage: how many rows each damage fails, and how many it cannot be told from."""
    out = {}
    for r in rows:
        for d, v in r["control"].items():
            out.setdefault(r["kind"], {}).setdefault(d, {"fails": 0, "indistinguishable": 0, "PASSES": 0})[v] += 1
    return out


def _fmt(x):
    return "-" if x is None else f"{x:.5g}" if isinstance(x, float) else str(x)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt")
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "cells" / "views" / "lib")
    ap.add_argument("--netlist", choices=["cdl", "pex"])
    ap.add_argument("--json", type=Path)
    ap.add_argument("--jobs", type=int)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        cells = select(a.cells)
        rows, secs = [], {}
        for k in a.corners.split(","):
            f = a.lib_dir / f"{LIB}__{get_corner(k).name}.lib"
            if not f.exists():
                raise InputError(f"{f} is missing")
            r = resim(cells, f, k, a.netlist or default_source(cells), a.jobs)
            rows += r["rows"]
            secs.update({f"{get_corner(k).name} {n}": v for n, v in r["seconds"].items()})
    except (InputError, eda.ToolFailed, ValueError) as e:
        print(f"seqresim: {e}", file=sys.stderr)
        return 2
    for r in rows:
        ctl = " ".join(f"{d}:{v[0] if v != 'indistinguishable' else '~'}" for d, v in r["control"].items())
        print(f"{'PASS' if r['ok'] else 'FAIL'} {short(r['corner'])} {r['cell'].replace('udon_sc_hd__', ''):9} {r['what']:60} "
              f"lib {_fmt(r['liberty']):>9} sim {_fmt(r['sim']):>9} {r.get('unit', '')} {r['note']} [{ctl}]")
    bad = [r for r in rows if not r["ok"]]
    ctl = control_failures(rows)
    for r, d in ctl:
        print(f"CONTROL FAIL {r['cell']} {r['what']}: the copy damaged '{d}' passes")
    print(f"seqresim: {len(rows) - len(bad)}/{len(rows)} rows agree; control: {len(ctl)} damaged copies pass "
          f"({json.dumps(summary(rows))}); {time.time() - t0:.0f} s")
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps({"rows": rows, "seconds": secs, "control": summary(rows)}, indent=1, default=str))
    return 0 if not bad and not ctl else 1


if __name__ == "__main__":
    sys.exit(main())
