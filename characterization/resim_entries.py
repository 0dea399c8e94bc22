"""Every entry type of the combinational families' Liberty against an independent plain deck (issue 34).

Families: core (udon_sc_hd), clocking (udon_sc_hd_clocking) and physical (udon_sc_hd_physical); the NRBL family
is characterization/nrbl/resim_nrbl.py, the sequential one characterization/seqresim.py.

Independence: the decks are built here (.tran/.meas, or .dc/.meas; no .control block, no alter loop) from the
Liberty under test, read with udon_audit's own reader (udon_audit.liberty), and the extracted netlists. Nothing of
the characterization bench is used (nldm.py, libformat.py, liberty.py, clockcells.py's and physical.py's decks)
but the model header and instance line (bench.header, bench.instance) and the netlists (extract.extract,
clockcells.netlists, physical.netlists with its diode unit fix). The side state of a unate arc is derived here
from the Liberty's function (the first state of the other inputs, counted with the first other input as the
low bit, in which the output follows the pin: the convention characterization/README.md states); a conditional
arc's from its `when`.

Copies: one cell copy per (cell, output, arc, point), each with its own supply, input sources and load; the copies
of all cells share a few decks (the model file takes ~5 s to load per ngspice process): sorted by time step and cut
where the estimated time of all decks is least (deck_cost; a deck runs at its finest copy's step to its longest
copy's end). At --corner (tt):
- the resim arc of each cell (its first conditional arc, else its first; the clkgen: CLK->PHI1) at the table's
  middle (3,3) and two corner or edge points (resim.OFF, in turn from cell to cell), as characterization.resim
- every arc at CAP_POINT (3,0), where the bench takes pin capacitance
- every arc at its input pin's max_transition and its output's max_capacitance (the table's (6,6) when those
  equal the largest indices)
- a .dc deck: one copy per cell (per output of the clkgen, through its phase wrappers) whose inputs step through
  every state, driven by behavioural sources on a swept dummy source
- the physical cells in a .tran deck of their own (gmin 1e-18: fA leakage).
At each of --other-corners: each cell's resim arc at (3,3) and (3,0), the capacitance of that arc's pin, the .dc
deck's entries and the physical deck's.
Per copy and input edge: the delay (input 50 % to the output's first 50 % crossing, whichever way), the 20-80 %
transition (signed: which way the output went), the output level before the edge and at the window's end, the
supply charge and the input charge over the window (windows: see windows()). Which way
the output went is read from the waveform: it decides timing_sense and which table (cell_rise or cell_fall,
rise_power or fall_power, ...) an edge belongs to; the Liberty's timing_sense and the function are never used
for it.
Entries: cell_rise, cell_fall, rise_transition, fall_transition at every simulated point; rise_power and fall_power
(energy from the supply over the window, less leakage: the mean of the two states' leakage from the .dc deck times
the window, less C_load*Vdd^2 on a rising output: the convention of characterization/README.md); rise_capacitance and
fall_capacitance (|input charge over the edge| / Vdd at (3,0); a pin with two arcs: the mean) and capacitance (the
mean of the two); timing_sense of every arc; the output's max_transition (the largest simulated transition of its
arcs at the largest point), max_capacitance and the input's max_transition (the tables' largest index, and the
largest point is simulated at them); leakage_power per `when` state, cell_leakage_power (their mean), function of
every output (the simulated levels in every input state); the physical family: decap cell_leakage_power, diode
leakage per DIODE state, cell_leakage_power and DIODE capacitance (charge over a 20 mV ramp about half the supply).
A Liberty entry passes when |Liberty - sim| <= max(TOL * |sim|, its unit's FLOOR) (max_capacitance and the input
max_transition: within INDEX_TOL of the tables' largest index); a string entry when equal.

Controls (same run, no further simulation): every compared entry is also compared in memory as damaged copies
of itself (DAMAGES: x2, x0.5, rise and fall exchanged, timing_sense exchanged, a maximum or mean set to the
smallest value, the function negated). A damaged entry that moves by more than twice its tolerance band must
fail; for each family, entry type and damage in REQUIRED at least one entry must move that far; the entries that
cannot be told apart (too small, or rise and fall too close) are counted and named. A control that does not hold
fails the run (a damaged copy of an entry that fails already is not held to it).
--points FILE (a case: c-power1): the table entries ({"table", "index", "arc", "when_state"}) and pin
capacitances ({"attribute", "pin", "other_inputs"}) it lists, each against its own copy, with each entry's
reference value shown; every entry must hold, a point list with no entry fails, and every entry doubled and
halved is compared as above.
CLI: python -m characterization.resim_entries [--corner tt] [--other-corners ss ff ss_n40C_1v60] [--families core
     clocking physical] [--points FILE ...] [--lib-dir cells/views/lib] [--jobs N] [--md OUT]
     (exit 1 on a failed entry or control, 2 on bad input)
"""
import argparse
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError
from udon_audit.liberty import read_tree

from . import bench
from .cellset import OUR_LIB, ROOT, evaluate
from .corners import corner as get_corner

TOL = 0.10                  # of the simulated value
FLOOR = {"ns": 0.0, "pJ": 1e-4, "pF": 5e-5, "nW": 1e-5}    # absolute floor of the band, per unit
INDEX_TOL = 1e-3            # max_capacitance and the input max_transition against the tables' largest index
CAP_POINT = (3, 0)
T0 = 0.1e-9                 # the input rises here and falls one window later
STEP_MIN, STEP_MAX = 0.25e-12, 20e-12
STEP_PER_EDGE = 10          # time steps over the fastest output edge of a deck
SETTLE = 6
R_EST_KOHM = 11.0           # the window convention's output resistance of a 1x cell (see windows)
FAMILIES = {"core": OUR_LIB, "clocking": f"{OUR_LIB}_clocking", "physical": f"{OUR_LIB}_physical"}
UNIT = {"cell_rise": "ns", "cell_fall": "ns", "rise_transition": "ns", "fall_transition": "ns",
        "rise_power": "pJ", "fall_power": "pJ", "rise_capacitance": "pF", "fall_capacitance": "pF",
        "capacitance": "pF", "leakage_power": "nW", "cell_leakage_power": "nW", "max_transition": "ns",
        "max_capacitance": "pF", "input_max_transition": "ns", "timing_sense": None, "function": None}
INDEX_KINDS = ("max_capacitance", "input_max_transition")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
SWAP = {"cell_rise": "cell_fall", "rise_transition": "fall_transition", "rise_power": "fall_power",
        "rise_capacitance": "fall_capacitance"}
SWAP.update({v: k for k, v in SWAP.items()})
# damage -> the entry types each applies to
DAMAGES = {"x2": tuple(k for k, u in UNIT.items() if u), "x0.5": tuple(k for k, u in UNIT.items() if u),
           "swap": tuple(SWAP), "sense": ("timing_sense",),
           "min": ("max_transition", "max_capacitance", "input_max_transition", "cell_leakage_power"),
           "negated": ("function",)}
# (damage, entry type) pairs that must be caught on at least one entry of each family that has the type; the
# others (rise/fall capacitance exchanged: the two are within a few percent on every cell) are reported only
REQUIRED = {(d, k) for d, ks in DAMAGES.items() for k in ks} - {("swap", "rise_capacitance"),
                                                                ("swap", "fall_capacitance")}
# the physical family's leakage entries are fW (a decap's is numerical noise, below the floor): compared, reported
NOT_REQUIRED = {("physical", "leakage_power"), ("physical", "cell_leakage_power")}


def required(family: str, kind: str, damage: str) -> bool:
    """Must the damage be shown on at least one entry of this family and type? A case's entries (family "case")
    are another's choice: doubled and halved only."""
    if family == "case":
        return damage in ("x2", "x0.5")
    return (damage, kind) in REQUIRED and (family, kind) not in NOT_REQUIRED


# ---------------------------------------------------------------- the Liberty under test
@dataclass
class LArc:
    out: str
    pin: str
    when: str
    side: dict                  # the other inputs' state of this arc
    sense: str
    tables: dict = field(default_factory=dict)    # name -> (index_1, index_2, rows)


@dataclass
class LCell:
    name: str
    inputs: dict                # pin -> {attribute: value}
    outputs: dict               # pin -> {attribute: value}
    arcs: list
    leakage: dict               # when -> nW
    cell_leakage: float | None


def _floats(args) -> list:
    return [float(x) for a in args for x in str(a).replace("\\", "").split(",") if x.strip()]


def _table(g):
    cx = dict(g.complex)
    vals, i1, i2 = _floats(cx.get("values", ())), _floats(cx.get("index_1", ())), _floats(cx.get("index_2", ()))
    if not i1 or not i2 or len(vals) != len(i1) * len(i2):
        raise InputError(f"table {g.kind} at line {g.line}: {len(vals)} values for {len(i1)} x {len(i2)} indices")
    return i1, i2, [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]


def parse_when(when: str, pins) -> dict:
    """'!A0&A1' -> {'A0': 0, 'A1': 1}; a term that is not a (negated) pin of the cell is bad input."""
    out = {}
    for term in when.replace(" ", "").split("&"):
        name = term.lstrip("!")
        if name not in pins or term.count("!") > 1:
            raise InputError(f"condition '{when}': '{term}' is not a pin of the cell")
        out[name] = 0 if term.startswith("!") else 1
    return out


def first_side(function: str, inputs, pin) -> dict:
    """The first state of the other inputs (the first one the low bit) in which the output follows pin."""
    others = [p for p in inputs if p != pin]
    for k in range(2 ** len(others)):
        side = {p: (k >> i) & 1 for i, p in enumerate(others)}
        if evaluate(function, {**side, pin: 0}) != evaluate(function, {**side, pin: 1}):
            return side
    raise InputError(f"function '{function}' does not depend on {pin}")


def read_lib(path: Path) -> dict:
    """{cell name: LCell} of a Liberty file; a value that is not a number is bad input."""
    try:
        return _read_lib(path)
    except ValueError as e:
        raise InputError(f"{path}: {e}")


def _read_lib(path: Path) -> dict:
    cells = {}
    for lib in read_tree(path).groups:
        for g in (x for x in lib.groups if x.kind == "cell"):
            pins = [p for p in g.groups if p.kind == "pin"]
            inputs = {p.args[0]: p for p in pins if p.attr("direction") == "input"}
            outputs = {p.args[0]: p for p in pins if p.attr("direction") == "output"}
            num = lambda grp, k: float(grp.attr(k)) if grp.attr(k) is not None else None
            lc = LCell(g.args[0], {n: {k: num(p, k) for k in ("capacitance", "rise_capacitance", "fall_capacitance",
                                                               "max_transition")} for n, p in inputs.items()},
                       {}, [], {x.attr("when", ""): float(x.attr("value")) for x in g.groups if x.kind == "leakage_power"},
                       num(g, "cell_leakage_power"))
            for o, p in outputs.items():
                lc.outputs[o] = {"function": p.attr("function"), "max_capacitance": num(p, "max_capacitance"),
                                 "max_transition": num(p, "max_transition")}
                power = {(x.attr("related_pin"), x.attr("when", "")): x for x in p.groups if x.kind == "internal_power"}
                for t in (x for x in p.groups if x.kind == "timing"):
                    pin, when = t.attr("related_pin"), t.attr("when", "")
                    side = (parse_when(when, [q for q in inputs if q != pin]) if when
                            else first_side(p.attr("function"), list(inputs), pin))
                    arc = LArc(o, pin, when, side, t.attr("timing_sense"),
                               {x.kind: _table(x) for x in t.groups if x.kind in TABLES})
                    pw = power.get((pin, when))
                    if pw is not None:
                        arc.tables.update({x.kind: _table(x) for x in pw.groups if x.kind in TABLES})
                    lc.arcs.append(arc)
            cells[lc.name] = lc
    return cells


def resim_arc(lc: LCell) -> LArc:
    """The arc characterization.resim checks: the first conditional arc, else the first."""
    return next((a for a in lc.arcs if a.when), lc.arcs[0])


# ---------------------------------------------------------------- what is simulated
@dataclass(frozen=True)
class Sub:
    """A subcircuit simulated for some of a Liberty cell's outputs: name, netlist, {Liberty output: its port}."""
    name: str
    netlist: Path
    outs: tuple                 # ((Liberty output, port), ...)

    def port(self, out):
        return dict(self.outs)[out]


@dataclass(frozen=True)
class Copy:
    cell: str
    out: str
    pin: str
    side: tuple                 # ((pin, 0/1), ...)
    slew_ns: float
    load_pf: float
    edge_ns: float              # the shortest output edge expected (sets the step)
    span_ns: float              # the longest (sets the window)

    @property
    def key(self):
        return (self.cell, self.out, self.pin, self.side, round(self.slew_ns, 9), round(self.load_pf, 9))


def windows(copy: Copy) -> tuple:
    """(t_fall, t_end): the input rises at T0 and falls at t_fall; each edge's window lasts its ramp and the longer
    of the entry's convention (characterization/README.md: the energy over the edge's window; the bench waits
    8 x (R_EST_KOHM / drive x C_load + 20 ps) + 1 ns after the ramp: where a supply current still flows then, as after
    a series pfet stack's output falls, the entry counts it that far) and what the output needs to settle here
    (SETTLE x its longest edge expected + 0.5 ns: where the bench's wait is shorter than that, the entry misses
    part of the edge and the comparison says so)."""
    ramp = copy.slew_ns * 1e-9 / (bench.SLEW_HI - bench.SLEW_LO)
    m = re.search(r"_(\d+)$", copy.cell)
    convention = 8 * (R_EST_KOHM * 1e3 / (int(m.group(1)) if m else 1) * copy.load_pf * 1e-12 + 20e-12) + 1e-9
    settle = max(SETTLE * copy.span_ns * 1e-9 + 0.5e-9, convention)
    t_fall = T0 + ramp + settle
    return t_fall, t_fall + ramp + settle


def step_of(copies) -> float:
    return min(max(min(c.edge_ns for c in copies) * 1e-9 / STEP_PER_EDGE, STEP_MIN), STEP_MAX)


def tran_deck(copies: list, subs: dict, c) -> str:
    """One plain deck: every copy with its own supply, input ramp (rise at T0, fall at t_fall), side inputs
    and load; one .tran at the finest copy's step to the longest copy's end."""
    vdd = c.vdd
    h, lo, hi = vdd / 2, bench.SLEW_LO * vdd, bench.SLEW_HI * vdd
    used = {subs[(x.cell, x.out)] for x in copies}
    text = (bench.header(c, f"resim_entries, {len(copies)} copies") + ".option noinit\n"
            + "".join(f".include \"{Path(n).resolve()}\"\n" for n in sorted({str(s.netlist) for s in used})))
    t_stop = 0.0
    ports = {s: bench.ports_of(s.netlist, s.name) for s in used}
    for k, x in enumerate(copies):
        sub = subs[(x.cell, x.out)]
        t_fall, t_end = windows(x)
        t_stop = max(t_stop, t_end)
        ramp = x.slew_ns * 1e-9 / (bench.SLEW_HI - bench.SLEW_LO)
        pins = {p: f"i{k}_{p}" for p in [x.pin, *dict(x.side)]}
        text += (f"Vd{k} d{k} 0 {vdd:g}\n" + bench.instance(f"c{k}", sub.name, ports[sub], {**pins, sub.port(x.out): f"o{k}"},
                                                          vdd=f"d{k}") + f"CL{k} o{k} 0 {x.load_pf:.7g}p\n"
                 f"Vi{k} i{k}_{x.pin} 0 pwl(0 0 {T0:.6g} 0 {T0 + ramp:.6g} {vdd:g} {t_fall:.6g} {vdd:g} "
                 f"{t_fall + ramp:.6g} 0)\n")
        text += "".join(f"Vs{k}_{p} i{k}_{p} 0 {vdd * v:g}\n" for p, v in x.side)
        for e, (t0, t1, edge) in {"r": (T0, t_fall, "rise"), "f": (t_fall, t_end, "fall")}.items():
            text += (f".meas tran d{k}{e} trig v(i{k}_{x.pin}) val={h:.4g} td={t0:.6g} {edge}=1 "
                     f"targ v(o{k}) val={h:.4g} td={t0:.6g} cross=1\n"
                     f".meas tran s{k}{e} trig v(o{k}) val={lo:.4g} td={t0:.6g} cross=1 "
                     f"targ v(o{k}) val={hi:.4g} td={t0:.6g} cross=1\n"
                     f".meas tran a{k}{e} find v(o{k}) at={t0:.6g}\n.meas tran b{k}{e} find v(o{k}) at={t1:.6g}\n"
                     f".meas tran q{k}{e} integ i(Vd{k}) from={t0:.6g} to={t1:.6g}\n"
                     f".meas tran n{k}{e} integ i(Vi{k}) from={t0:.6g} to={t1:.6g}\n")
    return text + f".tran {step_of(copies):.3g} {t_stop + 0.05e-9:.6g}\n.end\n"     # a measure at the very end fails


def read_copy(log: str, k: int, x: Copy, c) -> dict:
    """What copy k did, from a deck's log, per input edge: {"rise"/"fall": {"out": output edge, "delay", "transition"
    (ns), "charge" (C drawn from the supply over the window, positive), "window" (s), "cap" (pF)}}; an output that
    does not switch fully each way, or the same way on both input edges, is a failure (ToolFailed)."""
    vdd, h = c.vdd, c.vdd / 2
    v = eda.parse_meas(log, [f"{m}{k}{e}" for e in "rf" for m in "dsabqn"])
    t_fall, t_end = windows(x)
    out = {}
    for e, t0, t1, in_edge in (("r", T0, t_fall, "rise"), ("f", t_fall, t_end, "fall")):
        a, b, s = v[f"a{k}{e}"], v[f"b{k}{e}"], v[f"s{k}{e}"]
        oe = "rise" if a < h < b and s > 0 else "fall" if a > h > b and s < 0 else None
        if oe is None:
            raise eda.ToolFailed(f"{x.cell} {x.pin}->{x.out}: the output does not switch on the input {in_edge} "
                                 f"({a:.3g} V before, {b:.3g} V at the window's end)")
        out[in_edge] = {"out": oe, "delay": v[f"d{k}{e}"] * 1e9, "transition": abs(s) * 1e9,
                        "charge": -v[f"q{k}{e}"], "window": t1 - t0, "cap": abs(v[f"n{k}{e}"]) / vdd * 1e12}
    if out["rise"]["out"] == out["fall"]["out"]:
        raise eda.ToolFailed(f"{x.cell} {x.pin}->{x.out}: the output goes {out['rise']['out']} on both input edges")
    return out


def figures(raw: dict, x: Copy, c, leak_nw: tuple) -> dict:
    """{"tables": {table: value}, "cap": {input edge: pF}, "sense"} of a copy; leak_nw: the leakage (nW) with the pin
    low and high. The edge (and so the table) and the sense come from which way the output went. Energy: from the
    supply over the window, less the mean leakage of the two states over the window, less C_load*Vdd^2 where the
    output rose."""
    tables, cap = {}, {}
    leak_w = (leak_nw[0] + leak_nw[1]) / 2 * 1e-9
    for in_edge, r in raw.items():
        oe = r["out"]
        energy = r["charge"] * c.vdd - leak_w * r["window"] - (x.load_pf * 1e-12 * c.vdd ** 2 if oe == "rise" else 0.0)
        tables.update({f"cell_{oe}": r["delay"], f"{oe}_transition": r["transition"], f"{oe}_power": energy * 1e12})
        cap[in_edge] = r["cap"]
    return {"tables": tables, "cap": cap, "sense": "positive_unate" if raw["rise"]["out"] == "rise" else "negative_unate"}


def dc_deck(items: list, c) -> str:
    """Leakage and levels in every input state: items [(tag, Sub, inputs, {liberty output: port})]; one .dc of a
    dummy source over the state numbers, each input a behavioural source on it (state s: input i is bit
    n-1-i of s, the first input the high bit)."""
    vdd = c.vdd
    n_max = max(len(ins) for _, _, ins, _ in items)
    text = (bench.header(c, f"resim_entries leakage, {len(items)} cells")
            + "".join(f".include \"{Path(n).resolve()}\"\n" for n in sorted({str(s.netlist) for _, s, _, _ in items}))
            + "Vsw sw 0 0\n")
    for k, (tag, sub, ins, outs) in enumerate(items):
        pins = {p: f"x{k}_{p}" for p in ins}
        text += f"Vl{k} l{k} 0 {vdd:g}\n" + bench.instance(f"l{k}", sub.name, bench.ports_of(sub.netlist, sub.name),
                                                           {**pins, **{port: f"y{k}_{port}" for port in outs.values()}},
                                                           vdd=f"l{k}")
        for i, p in enumerate(ins):
            pts = []
            for s in range(2 ** len(ins)):
                bit = (s >> (len(ins) - 1 - i)) & 1
                pts += [f"{s - 0.4:g},{bit}", f"{s + 0.4:g},{bit}"]
            text += f"B{k}_{p} x{k}_{p} 0 V = {vdd:g} * pwl(v(sw), {', '.join(pts)})\n"
        for s in range(2 ** len(ins)):
            text += f".meas dc lk{k}_{s} find i(Vl{k}) at={s}\n"
            text += "".join(f".meas dc v{k}_{port}_{s} find v(y{k}_{port}) at={s}\n" for port in outs.values())
    return text + f".dc Vsw 0 {2 ** n_max - 1} 1\n.end\n"


def read_dc(log: str, items: list, c) -> dict:
    """{tag: {"leak": {state: nW}, "levels": {liberty output: "0110..."}}} (a level between 20 % and 80 % of the
    supply is 'x')."""
    out = {}
    for k, (tag, sub, ins, outs) in enumerate(items):
        states = range(2 ** len(ins))
        v = eda.parse_meas(log, [f"lk{k}_{s}" for s in states] + [f"v{k}_{p}_{s}" for p in outs.values() for s in states])
        lvl = lambda x: "1" if x > 0.8 * c.vdd else "0" if x < 0.2 * c.vdd else "x"
        out[tag] = {"inputs": list(ins), "leak": {s: -v[f"lk{k}_{s}"] * c.vdd * 1e9 for s in states},
                    "levels": {o: "".join(lvl(v[f"v{k}_{p}_{s}"]) for s in states) for o, p in outs.items()}}
    return out


def state_of(when: str, inputs) -> int:
    """The state number (first input the high bit) a leakage `when` names; every input must be named."""
    st = parse_when(when, inputs) if when else {}
    if set(st) != set(inputs):
        raise InputError(f"leakage condition '{when}' does not name every input of {list(inputs)}")
    return sum(st[p] << (len(inputs) - 1 - i) for i, p in enumerate(inputs))


def truth(function: str, inputs) -> str:
    """The function's value in every state (first input the high bit), as '0110'."""
    f = function.strip()
    if f in ("0", "1"):
        return f * 2 ** len(inputs)
    return "".join(str(evaluate(f, {p: (s >> (len(inputs) - 1 - i)) & 1 for i, p in enumerate(inputs)}))
                   for s in range(2 ** len(inputs)))


# ---------------------------------------------------------------- comparing, and the damaged copies
@dataclass
class Row:
    family: str
    cell: str
    kind: str                   # the entry type (UNIT's keys)
    where: str                  # arc, point, pin or state
    lib: object
    sim: object
    alt: dict = field(default_factory=dict)     # damage -> the damaged Liberty value
    ref: float | None = None                    # a case's reference value
    corner: str = ""

    @property
    def ok(self):
        return within(self.kind, self.lib, self.sim)

    @property
    def dev(self):
        if UNIT.get(self.kind) is None:
            return 0.0 if self.ok else math.inf
        return abs(self.lib - self.sim) / max(abs(self.sim), 1e-30)


def band(kind: str, sim: float) -> float:
    if kind in INDEX_KINDS:
        return INDEX_TOL * abs(sim)
    return max(TOL * abs(sim), FLOOR[UNIT[kind]])


def within(kind: str, lib, sim) -> bool:
    if lib is None or sim is None:
        return False
    if UNIT.get(kind) is None:
        return lib == sim
    return abs(lib - sim) <= band(kind, sim)


def resolvable(row: Row, damage: str) -> bool:
    """The damage moves the entry by more than twice its tolerance band (or changes a string entry)."""
    alt = row.alt[damage]
    if UNIT.get(row.kind) is None:
        return alt != row.lib
    return abs(alt - row.lib) > 2 * band(row.kind, row.sim)


def with_damages(row: Row, swap=None, smallest=None) -> Row:
    """The row with its damaged Liberty values: x2, x0.5, rise/fall exchanged (swap: the partner's Liberty value),
    smallest (a maximum or mean set to the smallest value), the sense exchanged, the function negated."""
    if UNIT.get(row.kind):
        row.alt.update({"x2": 2 * row.lib, "x0.5": 0.5 * row.lib})
    if swap is not None:
        row.alt["swap"] = swap
    if smallest is not None:
        row.alt["min"] = smallest
    if row.kind == "timing_sense":
        row.alt["sense"] = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(row.lib, "?")
    if row.kind == "function":
        row.alt["negated"] = "".join({"0": "1", "1": "0"}.get(b, b) for b in row.lib)
    return row


def control(rows: list) -> dict:
    """{(family, kind, damage): {"n", "caught", "resolvable", "missed": [passing rows whose resolvable damage passes],
    "unresolved": [rows the damage cannot move past the band]}}; ok: every resolvable damage caught, and each
    REQUIRED pair with at least one resolvable entry per family."""
    out = {}
    for r in rows:
        for d, alt in r.alt.items():
            s = out.setdefault((r.family, r.kind, d), {"n": 0, "caught": 0, "resolvable": 0, "missed": [], "unresolved": []})
            s["n"] += 1
            caught = not within(r.kind, alt, r.sim)
            s["caught"] += caught
            if resolvable(r, d):
                s["resolvable"] += 1
                if not caught and r.ok:         # (a damaged copy of an entry that fails already may well pass)
                    s["missed"].append(r)
            else:
                s["unresolved"].append(r)
    for (fam, kind, d), s in out.items():
        s["ok"] = not s["missed"] and (s["resolvable"] > 0 or not required(fam, kind, d))
    return out


def table_rows(family, lc: LCell, arc: LArc, i: int, j: int, sim: dict) -> list:
    """The six tables of arc at (i, j) against a copy's figures; the sense of the arc from the same copy."""
    where = f"{arc.pin}->{arc.out}" + (f" when {arc.when}" if arc.when else "") + f" ({i},{j})"
    rows = []
    for t in TABLES:
        if t not in arc.tables:
            raise InputError(f"{lc.name}: {where} has no {t} table")
        rows.append(with_damages(Row(family, lc.name, t, where, arc.tables[t][2][i][j], sim["tables"][t]),
                                 swap=arc.tables[SWAP[t]][2][i][j]))
    return rows


# ---------------------------------------------------------------- the families' cells and their copies
def family_subs(family: str, lcs: dict) -> dict:
    """{(Liberty cell, output): Sub} for the cells of a family's Liberty (lcs: {name: LCell}); the netlists the
    family's characterization simulates: core cells extracted from our GDS, the clocking cells from the clocking
    GDS with the clkgen's two phase wrappers (the other phase loaded, as characterized)."""
    subs = {}
    if family == "core":
        from .cellset import select
        from .extract import extract
        for cell in select(list(lcs)):
            sub = Sub(cell.name, extract(cell), tuple((o, o) for o in lcs[cell.name].outputs))
            subs.update({(cell.name, o): sub for o in lcs[cell.name].outputs})
    elif family == "clocking":
        from . import clockcells
        nets = clockcells.netlists()
        for n, lc in lcs.items():
            for o in lc.outputs:
                wrapper = f"{n}_{o}"
                subs[(n, o)] = (Sub(wrapper, nets[wrapper], ((o, o),)) if wrapper in nets
                                else Sub(n, nets[n], tuple((p, p) for p in lc.outputs)))
    else:
        raise InputError(f"no combinational netlists for family {family}")
    return subs


def point_copy(lc: LCell, arc: LArc, i: int, j: int, slew=None, load=None) -> Copy:
    i1, i2, _ = arc.tables["cell_rise"]
    tr = [arc.tables[t][2][i][j] for t in ("rise_transition", "fall_transition")]
    return Copy(lc.name, arc.out, arc.pin, tuple(sorted(arc.side.items())), i1[i] if slew is None else slew,
                i2[j] if load is None else load, min(tr), max(tr))


@dataclass
class Plan:
    """What one run simulates at one corner: copies (each once), and for each check the copies it reads."""
    corner: object
    subs: dict = field(default_factory=dict)
    copies: dict = field(default_factory=dict)          # key -> Copy
    checks: list = field(default_factory=list)          # (family, LCell, what, args, [copy keys])
    dc: list = field(default_factory=list)              # (family, LCell): leakage and function

    def add(self, copy: Copy):
        self.copies.setdefault(copy.key, copy)
        return copy.key


def plan_family(plan: Plan, family: str, cells: dict):
    """Every check of a family's cells (cells: {name: LCell} in Liberty order; the k-th cell with arcs gets the
    resim points resim.points_for(k))."""
    from .resim import points_for
    for k, lc in enumerate(c for c in cells.values() if c.arcs):
        arc = resim_arc(lc)
        for (i, j) in points_for(k):
            plan.checks.append((family, lc, "tables", (arc, i, j), [plan.add(point_copy(lc, arc, i, j))]))
        for a in lc.arcs:
            plan.checks.append((family, lc, "tables", (a, *CAP_POINT), [plan.add(point_copy(lc, a, *CAP_POINT))]))
            i1, i2, _ = a.tables["cell_rise"]
            slew, load = lc.inputs[a.pin]["max_transition"], lc.outputs[a.out]["max_capacitance"]
            if slew is None or load is None:
                raise InputError(f"{lc.name}: pin {a.pin} has no max_transition or {a.out} no max_capacitance")
            plan.checks.append((family, lc, "max_point", a, [plan.add(point_copy(lc, a, len(i1) - 1, len(i2) - 1,
                                                                                 slew, load))]))
        first_out = lc.arcs[0].out        # the bench takes a pin's capacitance from its arcs to the first output
        for pin in lc.inputs:
            keys = [plan.add(point_copy(lc, a, *CAP_POINT)) for a in lc.arcs if a.pin == pin and a.out == first_out]
            if not keys:
                raise InputError(f"{lc.name}: input {pin} has no arc to {first_out}")
            plan.checks.append((family, lc, "pin_caps", pin, keys))
    plan.dc += [(family, lc) for lc in cells.values()]


def plan_light(plan: Plan, family: str, cells: dict):
    """At another corner: each cell's resim arc at POINT (3,3) and CAP_POINT (3,0) (the six tables, timing_sense),
    the capacitance of that arc's pin (its arcs to the first output at (3,0)), and the .dc deck's entries."""
    from .resim import POINT
    for lc in (c for c in cells.values() if c.arcs):
        arc = resim_arc(lc)
        for (i, j) in (POINT, CAP_POINT):
            plan.checks.append((family, lc, "tables", (arc, i, j), [plan.add(point_copy(lc, arc, i, j))]))
        keys = [plan.add(point_copy(lc, a, *CAP_POINT)) for a in lc.arcs if a.pin == arc.pin and a.out == lc.arcs[0].out]
        plan.checks.append((family, lc, "pin_caps", arc.pin, keys))
    plan.dc += [(family, lc) for lc in cells.values()]


def dc_items(plan: Plan) -> list:
    """(tag, Sub, inputs, {output: port}) per cell and subcircuit for the .dc deck."""
    items = []
    for _, lc in plan.dc:
        by_sub = {}
        for o in lc.outputs:
            sub = plan.subs.get((lc.name, o))
            if sub is None:
                raise InputError(f"{lc.name}: no netlist for output {o}")
            by_sub.setdefault(sub, {})[o] = sub.port(o)
        items += [(f"{lc.name}#{sub.name}", sub, list(lc.inputs), outs) for sub, outs in by_sub.items()]
    return items


R_DC = 7.0                  # s of the .dc deck and the physical deck (model load and little else)
LOAD_S = 5.5               # s to start ngspice and load the model file (measured on this machine, 2 cores)
STEP_S = 2e-5               # s per time step and kB of the deck's netlists
EDGE_S = 2e-3               # s per copy and kB: each copy's edges add steps for all (fitted on 23 decks of two runs)


def deck_cost(copies: list, kb) -> float:
    """Estimated seconds of one deck: its netlists' size (kB) times its steps (longest window / finest step) and
    its copies (every copy's edges force fine steps on the whole deck)."""
    size = sum(kb(x) for x in copies)
    return LOAD_S + size * (STEP_S * max(windows(x)[1] for x in copies) / step_of(copies) + EDGE_S * len(copies))


def copy_leakage(plan: Plan, dc: dict, x: Copy) -> tuple:
    """(nW with the copy's pin low, nW with it high) from the .dc deck."""
    sub = plan.subs[(x.cell, x.out)]
    got = dc.get(f"{x.cell}#{sub.name}")
    if got is None:
        raise InputError(f"{x.cell}: no leakage simulated for {sub.name}")
    ins = got["inputs"]
    state = lambda v: sum({**dict(x.side), x.pin: v}[p] << (len(ins) - 1 - i) for i, p in enumerate(ins))
    return got["leak"][state(0)], got["leak"][state(1)]


def group_copies(copies: list, jobs: int, kb=lambda x: 1.0) -> list:
    """Decks of copies with like steps and windows: the copies sorted by step, cut where the estimated cost of all
    decks (deck_cost) is least (dynamic programming); a deck estimated at more than a jobs-th of the whole (and
    at more than three model loads) is split in two (so that the cores share it)."""
    order = sorted(copies, key=lambda x: (step_of([x]), windows(x)[1]))
    n = len(order)
    best, cut = [0.0] + [math.inf] * n, [0] * (n + 1)
    for b in range(1, n + 1):
        for a in range(max(0, b - 80), b):
            cost = best[a] + deck_cost(order[a:b], kb)
            if cost < best[b]:
                best[b], cut[b] = cost, a
    decks, b = [], n
    while b:
        decks.append(order[cut[b]:b])
        b = cut[b]
    total = sum(deck_cost(d, kb) for d in decks)
    out = []
    while decks:
        d = decks.pop()
        if len(d) > 1 and jobs > 1 and deck_cost(d, kb) > max(total / jobs, 3 * LOAD_S):
            decks += [d[:len(d) // 2], d[len(d) // 2:]]          # halves of like copies (sorted by step)
        else:
            out.append(d)
    return out


def run_plans(plans: list, jobs=None, extra=()) -> tuple:
    """Simulate every plan (one per corner): its copies in decks grouped by window and its .dc deck, and the extra
    decks, all in one pool; ([({copy key: figures}, {tag: dc figures}) per plan], [logs of the extra decks],
    number of decks)."""
    jobs = jobs or len(os.sched_getaffinity(0))
    decks, cost, parts = [], [], []
    for plan in plans:
        kb = {s: Path(s.netlist).stat().st_size / 1e3 for s in set(plan.subs.values())}
        kb_of = lambda x, kb=kb, plan=plan: kb[plan.subs[(x.cell, x.out)]]
        groups = group_copies(list(plan.copies.values()), jobs, kb_of) if plan.copies else []
        items = dc_items(plan)
        parts.append((plan, groups, items, len(decks)))
        decks += [tran_deck(g, plan.subs, plan.corner) for g in groups] + ([dc_deck(items, plan.corner)] if items else [])
        cost += [deck_cost(g, kb_of) for g in groups] + ([R_DC] if items else [])
    n_extra = len(decks)
    decks += list(extra)
    cost += [R_DC] * len(extra)
    order = sorted(range(len(decks)), key=lambda n: -cost[n])      # the costliest decks first
    logs = dict(zip(order, bench.run_all([decks[n] for n in order], jobs)))
    out = []
    for plan, groups, items, first in parts:
        for n, g in enumerate(groups):
            m = re.search(r"Total analysis time \(seconds\) = (\S+)", logs[first + n])
            print(f"deck {first + n} ({plan.corner.name}): {len(g)} copies, step {step_of(g) * 1e12:.2f} ps to "
                  f"{max(windows(x)[1] for x in g) * 1e9:.1f} ns, estimated {cost[first + n]:.0f} s, ngspice analysis "
                  f"{m.group(1) if m else '?'} s", file=sys.stderr)
        dc = read_dc(logs[first + len(groups)], items, plan.corner) if items else {}
        figs = {x.key: figures(read_copy(logs[first + n], k, x, plan.corner), x, plan.corner, copy_leakage(plan, dc, x))
                for n, g in enumerate(groups) for k, x in enumerate(g)}
        out.append((figs, dc))
    return out, [logs[n] for n in range(n_extra, len(decks))], len(decks)


def rows_of(plan: Plan, figs: dict, dc: dict) -> list:
    rows, max_sims = [], {}
    for family, lc, what, args, keys in plan.checks:
        if what == "tables":
            arc, i, j = args
            sim = figs[keys[0]]
            rows += table_rows(family, lc, arc, i, j, sim)
            rows.append(with_damages(Row(family, lc.name, "timing_sense", rows[-1].where, arc.sense, sim["sense"])))
        elif what == "max_point":
            a, sim = args, figs[keys[0]]
            i1, i2, _ = a.tables["cell_rise"]
            rows += table_rows(family, lc, a, len(i1) - 1, len(i2) - 1, sim)
            max_sims.setdefault((family, lc.name, a.out), (lc, []))[1].extend(
                sim["tables"][t] for t in ("rise_transition", "fall_transition"))
            rows.append(with_damages(Row(family, lc.name, "input_max_transition", f"{a.pin} (arc to {a.out})",
                                         lc.inputs[a.pin]["max_transition"], i1[-1]), smallest=i1[0]))
            rows.append(with_damages(Row(family, lc.name, "max_capacitance", f"{a.out} (arc from {a.pin})",
                                         lc.outputs[a.out]["max_capacitance"], i2[-1]), smallest=i2[0]))
        elif what == "pin_caps":
            pin, p = args, lc.inputs[args]
            sims = {e: sum(figs[k]["cap"][e] for k in keys) / len(keys) for e in ("rise", "fall")}
            rows.append(with_damages(Row(family, lc.name, "rise_capacitance", pin, p["rise_capacitance"], sims["rise"]),
                                     swap=p["fall_capacitance"]))
            rows.append(with_damages(Row(family, lc.name, "fall_capacitance", pin, p["fall_capacitance"], sims["fall"]),
                                     swap=p["rise_capacitance"]))
            rows.append(with_damages(Row(family, lc.name, "capacitance", pin, p["capacitance"],
                                         (sims["rise"] + sims["fall"]) / 2)))
    for (family, name, out), (lc, sims) in max_sims.items():
        trs = [v for a in lc.arcs if a.out == out for t in ("rise_transition", "fall_transition")
               for r in a.tables[t][2] for v in r]
        rows.append(with_damages(Row(family, name, "max_transition", out, lc.outputs[out]["max_transition"], max(sims)),
                                 smallest=min(trs)))
    seen, out = set(), []
    for r in rows + dc_rows(plan, dc):      # a point checked twice (the resim arc at (3,0) or (6,6)) counts once
        if (r.family, r.cell, r.kind, r.where) not in seen:
            seen.add((r.family, r.cell, r.kind, r.where))
            out.append(r)
    return out


def dc_rows(plan: Plan, dc: dict) -> list:
    rows = []
    for family, lc in plan.dc:
        ins = list(lc.inputs)
        tags = [t for t in dc if t.split("#")[0] == lc.name]          # in the order of the outputs
        leak = dc[tags[0]]["leak"]           # the first subcircuit: the bench's (the clkgen's PHI1 wrapper)
        for when, v in lc.leakage.items():
            rows.append(with_damages(Row(family, lc.name, "leakage_power", when or "(no condition)", v,
                                         leak[state_of(when, ins)])))
        if lc.cell_leakage is not None:
            rows.append(with_damages(Row(family, lc.name, "cell_leakage_power", "mean of the states", lc.cell_leakage,
                                         sum(leak.values()) / len(leak)),
                                     smallest=min(lc.leakage.values()) if lc.leakage else None))
        for t in tags:
            for o, lv in dc[t]["levels"].items():
                rows.append(with_damages(Row(family, lc.name, "function", f"{o} = {lc.outputs[o]['function']}",
                                             truth(lc.outputs[o]["function"], ins), lv)))
    return rows


# ---------------------------------------------------------------- the physical family
def physical_deck(nets: dict, c) -> str:
    """decaps: supply current (DC copies); diode_2: the current into DIODE at the supply and at 0 V, and the charge
    into DIODE over a 20 mV ramp about half the supply (its capacitance). gmin 1e-18: the default 1e-12 S would add
    pA to a fA leakage (as physical.py)."""
    from .physical import diode_units
    vdd, dv = c.vdd, 0.02
    text = (bench.header(c, "resim_entries physical") + ".option gmin=1e-18\n.option noinit\n"
            + "".join(f".include \"{diode_units(p)}\"\n" for p in sorted(set(nets.values()))))
    meas = []
    for short, net in sorted(nets.items()):
        sub = f"{OUR_LIB}__{short}"
        ports = bench.ports_of(net, sub)
        if "DIODE" not in ports:
            text += f"Vp_{short} p_{short} 0 {vdd:g}\n" + bench.instance(f"p_{short}", sub, ports, {}, vdd=f"p_{short}")
            meas.append(f".meas tran lk_{short} find i(Vp_{short}) at=1n")
            continue
        for tag, src in (("hi", f"{vdd:g}"), ("lo", "0"),
                         ("cap", f"pwl(0 {vdd / 2 - dv / 2:g} 1n {vdd / 2 - dv / 2:g} 2n {vdd / 2 + dv / 2:g})")):
            text += (f"Vp_{tag} p_{tag} 0 {vdd:g}\nVk_{tag} k_{tag} 0 {src}\n"
                     + bench.instance(f"d_{tag}", sub, ports, {"DIODE": f"k_{tag}"}, vdd=f"p_{tag}"))
        meas += [f".meas tran dk_hi find i(Vk_hi) at=1n", f".meas tran dk_lo find i(Vk_lo) at=1n",
                 f".meas tran dq integ i(Vk_cap) from=0.5n to=3n", f".meas tran dl find i(Vk_cap) at=0.5n"]
    return text + "\n".join(meas) + "\n.tran 10p 3n\n.end\n"


def physical_rows(lcs: dict, log: str, c) -> list:
    """The physical Liberty's entries: decap cell_leakage_power; diode_2 leakage per DIODE state, cell_leakage_power
    and DIODE capacitance (pF)."""
    rows, fam = [], "physical"
    for name, lc in lcs.items():
        short = name.split("__", 1)[1]
        if "DIODE" in lc.inputs:
            v = eda.parse_meas(log, ["dk_hi", "dk_lo", "dq", "dl"])
            leak = {"DIODE": -v["dk_hi"] * c.vdd * 1e9, "!DIODE": -v["dk_lo"] * 0.0}
            cap = abs(v["dq"] - v["dl"] * 2.5e-9) / 0.02 * 1e12
            for when, lib in lc.leakage.items():
                rows.append(with_damages(Row(fam, name, "leakage_power", when, lib, leak[when])))
            rows.append(with_damages(Row(fam, name, "cell_leakage_power", "mean of the states", lc.cell_leakage,
                                         sum(leak.values()) / len(leak)), smallest=min(lc.leakage.values())))
            p = lc.inputs["DIODE"]
            rows.append(with_damages(Row(fam, name, "capacitance", "DIODE", p["capacitance"], cap)))
        else:
            sim = -eda.parse_meas(log, [f"lk_{short}"])[f"lk_{short}"] * c.vdd * 1e9
            rows.append(with_damages(Row(fam, name, "cell_leakage_power", "VPWR to VGND", lc.cell_leakage, sim)))
    return rows


def physical_plan(lib_dir: Path, c) -> tuple:
    """(the physical Liberty's cells, the deck that checks them)."""
    from .physical import DECAPS, DIODE, netlists
    f = lib_dir / f"{FAMILIES['physical']}__{c.name}.lib"
    lcs = read_lib(f) if f.exists() else {}
    if not lcs:
        raise InputError(f"{f} is missing or holds no cell")
    nets = netlists(DECAPS + (DIODE,), with_kit=False)
    unknown = [n for n in lcs if n.split("__", 1)[1] not in nets]
    if unknown:
        raise InputError(f"{f}: no netlist for {' '.join(unknown)}")
    return lcs, physical_deck(nets, c)


# ---------------------------------------------------------------- a case's listed entries (c-power1)
def plan_points(plans: list, path: Path, lib_dir: Path) -> list:
    """Checks for the entries a points file lists, each in the plan of its Liberty file's corner (a plan is added
    for a corner not yet in plans); [(entry, plan index, check index)] in the file's order."""
    from .corners import CORNERS
    try:
        listed = json.loads(Path(path).read_text())["points"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise InputError(f"{path}: not a points file ({e})")
    if not listed:
        raise InputError(f"{path}: the point list holds no entry")
    libs, out = {}, []
    for p in listed:
        try:
            out.append(_plan_point(plans, p, path, lib_dir, libs, CORNERS))
        except (KeyError, TypeError, ValueError, AttributeError) as e:
            raise InputError(f"{path}: a malformed entry ({type(e).__name__} {e}): {p}")
    return out


def _plan_point(plans, p, path, lib_dir, libs, corners):
    lib = p.get("lib", "")
    cname = next((k for k in corners if lib.endswith(f"__{k}.lib")), None)
    family = next((f for f, n in FAMILIES.items() if lib == f"{n}__{cname}.lib"), None)
    if cname is None or not (lib_dir / lib).exists() or family not in ("core", "clocking"):
        raise InputError(f"{path}: {lib} is not a core or clocking Liberty file of {lib_dir}")
    k = next((n for n, x in enumerate(plans) if x.corner.name == cname), None)
    if k is None:
        plans.append(Plan(get_corner(cname)))
        k = len(plans) - 1
    plan = plans[k]
    if lib not in libs:
        libs[lib] = read_lib(lib_dir / lib)
    lc = libs[lib].get(p.get("cell"))
    if lc is None:
        raise InputError(f"{path}: {p.get('cell')} is not in {lib}")
    plan.subs.update({key: v for key, v in family_subs(family, {lc.name: lc}).items() if key not in plan.subs})
    if all(c.name != lc.name for _, c in plan.dc):
        plan.dc.append((family, lc))
    if "table" in p:
        pin, opin = p["arc"].split("->")
        want = {q: int(v) for q, v in (p.get("when_state") or {}).items()}
        arcs = [a for a in lc.arcs if a.pin == pin and a.out == opin and (not want or a.side == want)]
        if not arcs or p["table"] not in TABLES:
            raise InputError(f"{path}: {lc.name} has no {p['table']} of {p['arc']} with {want or 'no state'}")
        i, j = p["index"]
        plan.checks.append((family, lc, "tables", (arcs[0], i, j), [plan.add(point_copy(lc, arcs[0], i, j))]))
    elif p.get("attribute") in ("rise_capacitance", "fall_capacitance", "capacitance"):
        want = {q: int(v) for q, v in (p.get("other_inputs") or {}).items()}
        arcs = [a for a in lc.arcs if a.pin == p["pin"] and a.out == lc.arcs[0].out]
        if not arcs or (want and [a.side for a in arcs] != [want]):
            raise InputError(f"{path}: {lc.name} pin {p['pin']}: no single arc in the state {want}")
        plan.checks.append((family, lc, "pin_caps", p["pin"], [plan.add(point_copy(lc, a, *CAP_POINT)) for a in arcs]))
    else:
        raise InputError(f"{path}: an entry names neither a table nor a pin capacitance: {p}")
    return p, k, len(plan.checks) - 1


CASE_TOL, CASE_FLOOR = 0.10, {"pJ": 5e-4, "pF": 5e-5}    # a case's stated tolerance (c-power1: 10 % or 0.5 fJ / 0.05 fF)


def ref_ok(r) -> bool:
    """The re-simulation against the case's own reference value, within the case's stated tolerance."""
    return r.ref is None or abs(r.sim - r.ref) <= max(CASE_TOL * abs(r.ref), CASE_FLOOR.get(UNIT[r.kind], 0.0))


def point_rows(plans: list, results: list, listed: list) -> list:
    """One row per listed entry (the row of its table or attribute), with the entry's reference value."""
    rows = []
    for p, k, n in listed:
        plan = plans[k]
        checked = rows_of(Plan(plan.corner, plan.subs, plan.copies, [plan.checks[n]]), results[k][0], {})
        kind = p.get("table") or p.get("attribute")
        row = next(r for r in checked if r.kind == kind)
        row.family, row.ref, row.corner = "case", p.get("reference_pj", p.get("reference_pf")), plan.corner.name
        rows.append(row)
    return rows


# ---------------------------------------------------------------- report
def fmt(v) -> str:
    return f"{v:.6g}" if isinstance(v, float) else str(v)


def print_rows(rows: list):
    for r in rows:
        ref = f" ref {fmt(r.ref)}{'' if ref_ok(r) else ' (sim FAR FROM ref)'}" if r.ref is not None else ""
        dev = f"{100 * r.dev:6.1f}%" if UNIT.get(r.kind) else "       "
        print(f"{r.family:8} {short_corner(r.corner):12} {r.cell.replace(OUR_LIB + '__', ''):16} {r.kind:20} {r.where:34} lib {fmt(r.lib):>10} "
              f"sim {fmt(r.sim):>10}{ref} {UNIT.get(r.kind) or '':2} {dev}  {'PASS' if r.ok else 'FAIL'}")


def short_corner(name: str) -> str:
    from .corners import short
    return short(name) if name else ""


def summary(rows: list) -> list:
    """Per family, corner and entry type: n within / n, the largest deviation and where."""
    out = []
    for fam, corner in dict.fromkeys((r.family, r.corner) for r in rows):
        for kind in UNIT:
            xs = [r for r in rows if r.family == fam and r.corner == corner and r.kind == kind]
            if not xs:
                continue
            w = max(xs, key=lambda r: (not r.ok, r.dev if UNIT.get(kind) else 0))
            big = (f"largest deviation {100 * w.dev:.2f} % ({w.cell.replace(OUR_LIB + '__', '')} {w.where}: lib "
                   f"{fmt(w.lib)}, sim {fmt(w.sim)} {UNIT[kind]})" if UNIT.get(kind) else "exact")
            out.append((f"{fam} {short_corner(corner)}", kind, sum(r.ok for r in xs), len(xs), big))
    return out


def control_lines(ctl: dict) -> list:
    lines = []
    for (fam, kind, d), s in sorted(ctl.items()):
        un = s["unresolved"]
        note = ""
        if un:
            names = ", ".join(f"{r.cell.replace(OUR_LIB + '__', '')} {r.where}" for r in un[:3])
            note = f"; {len(un)} cannot be told apart ({names}{', ...' if len(un) > 3 else ''})"
        missed = f"; MISSED: {', '.join(f'{r.cell} {r.where}' for r in s['missed'][:3])}" if s["missed"] else ""
        need = "" if s["resolvable"] or not required(fam, kind, d) else "; none can be told apart: REQUIRED"
        lines.append(f"control {fam:8} {kind:20} {d:7} {s['caught']}/{s['n']} damaged entries fail{note}{missed}{need}"
                     f"  {'ok' if s['ok'] else 'FAILED'}")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(prog="characterization.resim_entries", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="every check at this corner")
    ap.add_argument("--other-corners", nargs="*", default=["ss", "ff", "ss_n40C_1v60"],
                    help="at these corners too: each cell's resim arc at (3,3) and (3,0) and its pin's capacitance, "
                         "leakage per state, cell leakage, function and the physical family")
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "cells" / "views" / "lib")
    ap.add_argument("--families", nargs="*", default=list(FAMILIES), help=f"of {' '.join(FAMILIES)}")
    ap.add_argument("--points", type=Path, action="append", default=[], help="a case's points file (c-power1)")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--md", type=Path, help="write the per-type summary and the controls here (Markdown)")
    a = ap.parse_args(argv)
    t = time.time()
    try:
        c = get_corner(a.corner)
        dc_corners = [get_corner(x) for x in a.other_corners if get_corner(x) != c]
        bad = [f for f in a.families if f not in FAMILIES]
        if bad:
            raise InputError(f"unknown family {' '.join(bad)} (known: {' '.join(FAMILIES)})")
        plans = [Plan(x) for x in [c, *dc_corners]]
        for fam in (f for f in a.families if f != "physical"):
            for n, plan in enumerate(plans):
                f = a.lib_dir / f"{FAMILIES[fam]}__{plan.corner.name}.lib"
                if not f.exists():
                    raise InputError(f"{f} is missing")
                lcs = read_lib(f)
                plan.subs.update(family_subs(fam, lcs))
                (plan_family if n == 0 else plan_light)(plan, fam, lcs)
        plan = plans[0]
        listed = {p: plan_points(plans, p, a.lib_dir) for p in a.points}
        phys = [(x, *physical_plan(a.lib_dir, x)) for x in [c, *dc_corners]] if "physical" in a.families else []
        results, extra, n_decks = run_plans(plans, a.jobs, [d for _, _, d in phys])
        (figs, dc) = results[0]
    except (InputError, eda.ToolFailed) as e:
        print(f"resim_entries: {e}", file=sys.stderr)
        return 2
    case_ids = {}
    for lst in listed.values():
        for _, k, n in lst:
            case_ids.setdefault(k, set()).add(n)
    fam_plan = Plan(c, plan.subs, plan.copies, [x for n, x in enumerate(plan.checks) if n not in case_ids.get(0, ())],
                    plan.dc)
    rows = rows_of(fam_plan, figs, dc)
    for k, (p, (f, d)) in enumerate(zip(plans[1:], results[1:]), 1):
        mine = Plan(p.corner, p.subs, p.copies, [x for n, x in enumerate(p.checks) if n not in case_ids.get(k, ())], p.dc)
        rows += [setattr(r, "corner", p.corner.name) or r for r in rows_of(mine, f, d)]
    for (x, lcs, _), log in zip(phys, extra):
        rows += [setattr(r, "corner", x.name) or r for r in physical_rows(lcs, log, x)]
    for r in rows:
        r.corner = r.corner or c.name
    cases = {p: point_rows(plans, results, lst) for p, lst in listed.items()}
    print_rows(rows)
    for p, rs in cases.items():
        print(f"\ncase {p}: each entry against its own copy (ref: the case's reference value)")
        print_rows(rs)
    case_rows = [r for rs in cases.values() for r in rs]
    ctl = control(rows + case_rows)
    lines = [f"{fam:15} {kind:20} {n_ok}/{n} within {TOL:.0%} or {FLOOR.get(UNIT.get(kind), 0):g} {UNIT.get(kind) or ''}"
             f"; {big}" for fam, kind, n_ok, n, big in summary(rows + case_rows)]
    print("\n" + "\n".join(lines) + "\n\n" + "\n".join(control_lines(ctl)))
    ok_rows = all(r.ok for r in rows + case_rows) and all(ref_ok(r) for r in case_rows)
    for p, rs in ((p, [r for r in rs if r.ref is not None]) for p, rs in cases.items()):
        if not rs:
            continue
        w = max(rs, key=lambda r: abs(r.sim - r.ref) / max(CASE_TOL * abs(r.ref), CASE_FLOOR.get(UNIT[r.kind], 0.0)))
        print(f"case {p}: {sum(map(ref_ok, rs))}/{len(rs)} re-simulated entries within {CASE_TOL:.0%} or "
              f"{CASE_FLOOR['pJ'] * 1e3:g} fJ / {CASE_FLOOR['pF'] * 1e3:g} fF of the case's reference; closest to the "
              f"limit: {w.cell.replace(OUR_LIB + '__', '')} {w.kind} {w.where}: sim {fmt(w.sim)}, ref {fmt(w.ref)}")
    ok_ctl = all(s["ok"] for s in ctl.values())
    if a.md:
        a.md.write_text("# Liberty entries against an independent plain deck\n\n" + "\n".join(f"- {x}" for x in lines)
                        + "\n\n" + "\n".join(f"- {x}" for x in control_lines(ctl)) + "\n")
    n = len(rows) + len(case_rows)
    print(f"\nresim_entries: {sum(r.ok for r in rows + case_rows)}/{n} entries within tolerance ({len(plan.copies)} "
          f"cell copies at {c.name}, {sum(len(p.copies) for p in plans[1:])} at {' '.join(x.name for x in dc_corners) or '-'}"
          f" (with leakage, function, physical); "
          f"{n_decks} decks; families {' '.join(a.families)}"
          f"{''.join(f'; {len(v)} entries of {p}' for p, v in cases.items())}); controls: "
          f"{sum(s['ok'] for s in ctl.values())}/{len(ctl)} hold; {time.time() - t:.0f} s")
    return 0 if ok_rows and ok_ctl else 1


if __name__ == "__main__":
    sys.exit(main())
