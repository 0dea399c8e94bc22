"""NLDM measurement of one cell at one corner: one ngspice process, one cell copy, a .control
block that `alter`s the load and the input ramp for each of the 7x7 points of every arc and
runs one transient per point (input rises at T_RISE, falls at T_FALL: both edges per run).
Each point measures delay, output transition, supply charge and input charge; an `op` per
input state gives leakage. The model file is loaded once per process (~5 s); the 49 runs
of an arc take ~0.2 s each.
"""
from dataclasses import dataclass, field
from pathlib import Path

from udon_audit import eda

from . import bench
from .cellset import Cell, evaluate, unateness
from .corners import Corner

SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)   # the kit's index_1
LOAD_MIN_PF = 0.0005
LOAD_MAX_PF_PER_DRIVE = 0.13      # keeps the slowest output transition near 1.5 ns at tt
T_RISE = 0.1e-9
R_EST_KOHM = 11.0                 # rough output resistance of a 1x cell, for step and window sizes
CAP_POINT = (3, 0)                # (slew, load) index where input capacitance is taken
TIMEOUT = 3600                    # s per process: buf_16 pex takes minutes on a loaded machine
SETTLE_EDGES = 6                  # an edge's window holds at least 6 x the output's own transition + 0.5 ns
LEAK_SETTLE, LEAK_AVG, LEAK_STEP = 20e-6, 5e-6, 20e-9   # s: each state settled in a transient too (leak_current)
LEAK_AGREE = 0.5                  # op and settled current agree within this fraction (a spurious op is off by orders)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def loads_pf(cell: Cell) -> tuple:
    top = LOAD_MAX_PF_PER_DRIVE * cell.drive
    r = (top / LOAD_MIN_PF) ** (1 / 6)
    return tuple(round(LOAD_MIN_PF * r ** k, 7) for k in range(7))


@dataclass
class Arc:
    pin: str
    side: dict          # other inputs held here to sensitize pin
    sense: str          # positive_unate / negative_unate (for these side values)
    tables: dict = field(default_factory=dict)   # name -> 7x7 list (ns, or pJ for *_power)
    cap: dict = field(default_factory=dict)      # rise/fall -> pF
    when: str = ""      # Liberty condition of the side values; set only on the arcs of a non-unate pin

    @property
    def key(self):
        return arc_key(self.pin, self.when)


def arc_key(pin, when=""):
    """How an arc is named in read-back Liberty data: the related pin, with its condition if any."""
    return f"{pin} when {when}" if when else pin


@dataclass
class CellData:
    cell: Cell
    corner: Corner
    slews: tuple
    loads: tuple
    arcs: list
    leakage: dict       # input state (tuple in cell.inputs order) -> nW


def states(cell):
    n = len(cell.inputs)
    return [tuple((k >> (n - 1 - i)) & 1 for i in range(n)) for k in range(2 ** n)]


def sensitizing(cell, pin):
    """Every state of the other inputs in which the output follows pin."""
    others = [p for p in cell.inputs if p != pin]
    n = len(others)
    sides = [{q: (k >> (n - 1 - i)) & 1 for i, q in enumerate(others)} for k in range(2 ** n)]
    return [s for s in sides if evaluate(cell.function, {**s, pin: 0}) != evaluate(cell.function, {**s, pin: 1})]


def arcs_of(cell):
    """One arc per input at its first sensitizing state (unate pins, as the kit's Liberty has them); a
    non-unate pin (xor2, mux2 S) gets one arc per sensitizing state, with that state as its `when`."""
    arcs = []
    for p in cell.inputs:
        sense, side = unateness(cell, p)
        for s in (sensitizing(cell, p) if sense == "non_unate" else [side]):
            hi = evaluate(cell.function, {**s, p: 1})
            when = "&".join(("" if v else "!") + q for q, v in s.items()) if sense == "non_unate" else ""
            arcs.append(Arc(p, s, "positive_unate" if hi else "negative_unate", when=when))
    return arcs


def leak_current(op_a: float, settled_a: float) -> float:
    """A state's supply current: the operating point, unless the same state settled in a transient disagrees
    with it (by more than LEAK_AGREE and 1 pA): then the operating point is a spurious solution and the settled
    current is the state's (xnor2_1 with A = B = 1 at tt: op +202 nA into the supply, output 1.7 mV above it;
    settled -8.5 pA)."""
    if abs(op_a - settled_a) <= max(LEAK_AGREE * abs(settled_a), 1e-12):
        return op_a
    return settled_a


def out_edge(arc, in_edge):
    return in_edge if arc.sense == "positive_unate" else ("fall" if in_edge == "rise" else "rise")


def timing(cell, slew_s, load_f, scale: float = 1.0):
    """(tstep, t_fall, t_end) for one point: a step fine enough for the output edge, room to settle for slow
    ones. The step follows the output edge's own time (R_EST x load), not the input ramp: a linear input needs
    no fine steps, while a step set by the input, 20 ps at a 0.65 ns input, sampled the sharp output edge of a
    two-stage cell too coarsely (buf_2 fall_transition at (5, 1) 41.3 ps against 37.0 ps at 0.25 ps steps;
    issue 25). scale: the settling room times this (a point whose supply current had not settled at the end of
    its window is run again with more, characterize)."""
    tr = R_EST_KOHM * 1e3 / cell.drive * load_f + 20e-12
    ramp = slew_s * bench.RAMP
    settle = (8 * tr + 1.0e-9) * scale
    tstep = min(max(tr / 20, 2e-12), 20e-12)      # 2 ps floor: < 0.5 % on the fastest points
    t_fall = T_RISE + ramp + settle
    return tstep, t_fall, t_fall + ramp + settle


def _pwl(points):
    return "[ " + " ".join(f"{x:.6g}" for p in points for x in p) + " ]"


def _const(v):
    return _pwl([(0, v), (1e-9, v), (2e-9, v), (3e-9, v), (4e-9, v)])


def deck(cell: Cell, netlist: Path, c, points=None, scales=None) -> tuple:
    """Deck text and plan; points limits the (arc index, slew index, load index) triples run. c: a Corner, or
    corners of one model section and supply (ss_100C_1v60 and ss_n40C_1v60): one process runs them all,
    `option temp` before each pass, measures prefixed k0_, k1_, ... (the model file loads once: 4.2 s of a
    process that takes 4.4 s for inv_1)."""
    corners = tuple(c) if isinstance(c, (tuple, list)) else (c,)
    if len({(x.model, x.vdd) for x in corners}) != 1:
        raise ValueError(f"one deck needs one model section and supply: {[x.name for x in corners]}")
    c = corners[0]
    vdd = c.vdd
    ports = bench.ports_of(Path(netlist), cell.name)
    out = cell.outputs[0]
    nodes = {p: f"in_{p}" for p in cell.inputs}
    text = (bench.header(c, f"NLDM {cell.name}") + f".include \"{Path(netlist).resolve()}\"\n"
            + f"Vd vd 0 {vdd:g}\n" + bench.instance("dut", cell.name, ports, {**nodes, out: "out"}, vdd="vd")
            + "CL out 0 1f\n"
            + "".join(f"V{p} in_{p} 0 pwl(0 0 1n 0)\n" for p in cell.inputs))
    plan = {"arcs": arcs_of(cell), "loads": loads_pf(cell), "windows": {}}
    h, lo, hi = vdd / 2, bench.SLEW_LO * vdd, bench.SLEW_HI * vdd
    ctl = [".control", "set noaskquit", "set num_threads=1"]    # ngspice's own default is 2 threads: one per process
    for n_c, corner in enumerate(corners):
        k = f"k{n_c}_" if len(corners) > 1 else ""
        if k:
            ctl.append(f"option temp={corner.temp:g}")
        for n, st in enumerate(states(cell)):
            ctl += [f"alter @V{p}[pwl] = {_const(vdd * b)}" for p, b in zip(cell.inputs, st)]
            ctl += ["op", f"let {k}lk{n} = i(Vd)", f'echo "{k}lk{n} = $&{k}lk{n}"', "destroy all",
                    f"tran {LEAK_STEP:g} {LEAK_SETTLE:g}",
                    f"meas tran {k}lt{n} avg i(Vd) from={LEAK_SETTLE - LEAK_AVG:g} to={LEAK_SETTLE:g}", "destroy all"]
        for a, arc in enumerate(plan["arcs"]):
            ctl += [f"alter @V{p}[pwl] = {_const(vdd * arc.side[p])}" for p in cell.inputs if p != arc.pin]
            for i, slew_ns in enumerate(SLEWS_NS):
                for j, load in enumerate(plan["loads"]):
                    if points is not None and (a, i, j) not in points:
                        continue
                    tag = f"a{a}s{i}l{j}"
                    slew = slew_ns * 1e-9
                    ramp = slew * bench.RAMP
                    tstep, t_fall, t_end = timing(cell, slew, load * 1e-12, (scales or {}).get((a, i, j), 1.0))
                    plan["windows"][tag] = (t_fall, t_end)
                    ctl += [f"alter CL = {load * 1e-12:.6g}",
                            f"alter @V{arc.pin}[pwl] = " + _pwl([(0, 0), (T_RISE, 0), (T_RISE + ramp, vdd),
                                                                 (t_fall, vdd), (t_fall + ramp, 0)]),
                            f"tran {tstep:.3g} {t_end:.6g}"]
                    for edge, t0, t1 in (("rise", T_RISE, t_fall), ("fall", t_fall, t_end)):
                        oe, e = out_edge(arc, edge), edge[0]
                        a1, a2 = (lo, hi) if oe == "rise" else (hi, lo)
                        ctl += [f"meas tran {k}d{e}{tag} trig v(in_{arc.pin}) val={h:.4g} td={t0:.6g} {edge}=1 "
                                f"targ v(out) val={h:.4g} td={t0:.6g} {oe}=1",
                                f"meas tran {k}t{e}{tag} trig v(out) val={a1:.4g} td={t0:.6g} {oe}=1 "
                                f"targ v(out) val={a2:.4g} td={t0:.6g} {oe}=1",
                                f"meas tran {k}e{e}{tag} integ i(Vd) from={t0:.6g} to={t1:.6g}",
                                f"meas tran {k}q{e}{tag} integ i(V{arc.pin}) from={t0:.6g} to={t1:.6g}"]
                    ctl.append("destroy all")
    ctl += ["quit", ".endc"]
    return text + "\n".join(ctl) + "\n.end\n", plan


def parse(cell, plan, log, c: Corner, points=None, k: str = "") -> CellData:
    """Tables from the log (k: the corner's measure prefix in a deck of several); any missing or failed
    measure raises ToolFailed (fail closed)."""
    import copy
    vdd = c.vdd
    st = states(cell)
    lk = eda.parse_meas(log, [f"{k}l{m}{n}" for n in range(len(st)) for m in "kt"])
    leak_nw = {s: -leak_current(lk[f"{k}lk{n}"], lk[f"{k}lt{n}"]) * vdd * 1e9 for n, s in enumerate(st)}
    arcs = copy.deepcopy(plan["arcs"])
    loads = plan["loads"]
    for a, arc in enumerate(arcs):
        s_lo = tuple(arc.side.get(q, 0) for q in cell.inputs)
        s_hi = tuple(arc.side.get(q, 1) for q in cell.inputs)
        p_leak_w = (leak_nw[s_lo] + leak_nw[s_hi]) / 2 * 1e-9
        arc.tables = {n: [[None] * 7 for _ in range(7)] for n in TABLES}
        for i in range(7):
            for j in range(7):
                if points is not None and (a, i, j) not in points:
                    continue
                tag = f"a{a}s{i}l{j}"
                v = {n[len(k):]: x for n, x in eda.parse_meas(log, [f"{k}{m}{e}{tag}" for m in "dteq" for e in "rf"]).items()}
                t_fall, t_end = plan["windows"][tag]
                for edge, t0, t1 in (("rise", T_RISE, t_fall), ("fall", t_fall, t_end)):
                    e, oe = edge[0], out_edge(arc, edge)
                    arc.tables[f"cell_{oe}"][i][j] = v[f"d{e}{tag}"] * 1e9
                    arc.tables[f"{oe}_transition"][i][j] = v[f"t{e}{tag}"] * 1e9
                    energy = -v[f"e{e}{tag}"] * vdd - p_leak_w * (t1 - t0)   # J drawn from the supply
                    if oe == "rise":
                        energy -= loads[j] * 1e-12 * vdd ** 2                # what went to the external load
                    arc.tables[f"{oe}_power"][i][j] = energy * 1e12        # pJ
                    if (i, j) == CAP_POINT:
                        arc.cap[edge] = abs(v[f"q{e}{tag}"]) / vdd * 1e12  # pF
    return CellData(cell, c, SLEWS_NS, loads, arcs, leak_nw)


def characterize(cell: Cell, netlist: Path, c, points=None, timeout=TIMEOUT):
    """CellData at corner c, or a list of them for corners of one model section and supply (one process). Points
    whose window was shorter than SETTLE_EDGES x their own output transition (short_windows) are run again, in a
    second process, with a window that long."""
    corners = tuple(c) if isinstance(c, (tuple, list)) else (c,)
    pre = [f"k{n}_" if len(corners) > 1 else "" for n in range(len(corners))]
    text, plan = deck(cell, netlist, corners, points)
    log = eda.ngspice(text, timeout=timeout)
    datas = [parse(cell, plan, log, x, points, k) for x, k in zip(corners, pre)]
    scales = {}
    for d in datas:
        for p, sc in short_windows(cell, d, points).items():
            scales[p] = max(scales.get(p, 1.0), sc)
    if scales:
        text, plan = deck(cell, netlist, corners, set(scales), scales)
        log = eda.ngspice(text, timeout=timeout)
        for d, x, k in zip(datas, corners, pre):
            _merge(d, parse(cell, plan, log, x, set(scales), k), scales)
    return datas if isinstance(c, (tuple, list)) else datas[0]


def short_windows(cell, d: CellData, points) -> dict:
    """{(arc, slew, load): scale} of the points whose settling room (timing(): 8 x R_EST x C_load + 20 ps, + 1 ns,
    after the ramp) is shorter than SETTLE_EDGES x the longer of the output's own transitions there + 0.5 ns, and
    the scale that makes it that long: an edge's energy is counted over its window, and a slow output must
    settle in it (nor3_1's three series pfets at large loads: rise_power at (6,6), tt, 11.99 fJ in the short
    window, 13.8 fJ in one of 6 x its transition; found by resim_entries, whose windows follow the same rule)."""
    out = {}
    for a, arc in enumerate(d.arcs):
        for i in range(7):
            for j in range(7):
                if points is not None and (a, i, j) not in points:
                    continue
                tr_ns = max(arc.tables["rise_transition"][i][j], arc.tables["fall_transition"][i][j])
                room = 8 * (R_EST_KOHM * 1e3 / cell.drive * d.loads[j] * 1e-12 + 20e-12) + 1.0e-9
                need = SETTLE_EDGES * tr_ns * 1e-9 + 0.5e-9
                if need > room:
                    out[(a, i, j)] = need / room
    return out


def _merge(d: CellData, redo: CellData, points):
    """d with the tables (and pin capacitances) of the points redo ran."""
    for a, i, j in points:
        for t in TABLES:
            d.arcs[a].tables[t][i][j] = redo.arcs[a].tables[t][i][j]
        if (i, j) == CAP_POINT:
            d.arcs[a].cap = dict(redo.arcs[a].cap)


def lookup(data: CellData, table: list, slew_ns: float, load_pf: float) -> float:
    """Bilinear interpolation in a 7x7 table (extrapolates linearly off the ends)."""
    def seg(axis, x):
        k = next((n for n in range(len(axis) - 2) if x <= axis[n + 1]), len(axis) - 2)
        return k, (x - axis[k]) / (axis[k + 1] - axis[k])
    i, u = seg(data.slews, slew_ns)
    j, w = seg(data.loads, load_pf)
    return ((1 - u) * (1 - w) * table[i][j] + u * (1 - w) * table[i + 1][j]
            + (1 - u) * w * table[i][j + 1] + u * w * table[i + 1][j + 1])


# ---------------------------------------------------------------- cache (build/char/data/<corner>/<cell>.json)
def to_json(d: CellData) -> dict:
    import dataclasses
    return {"cell": dataclasses.asdict(d.cell), "corner": d.corner.name, "slews": d.slews, "loads": d.loads,
            "arcs": [dataclasses.asdict(a) for a in d.arcs],
            "leakage": {"".join(map(str, k)): v for k, v in d.leakage.items()}}


def from_json(j: dict) -> CellData:
    from .corners import corner
    cell = Cell(**{k: tuple(v) if isinstance(v, list) else v for k, v in j["cell"].items()})
    return CellData(cell, corner(j["corner"]), tuple(j["slews"]), tuple(j["loads"]),
                    [Arc(**a) for a in j["arcs"]],
                    {tuple(int(b) for b in k): v for k, v in j["leakage"].items()})
