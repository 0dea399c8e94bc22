"""Every pass/fail gate just past its limit (must fail) and just inside it (must pass), on each side the gate
has and for each kind of quantity it judges (issue 27). Synthetic values at the STATED limit x (1 +- D) go
into the judging functions themselves; the limits are written here with where they are stated, never read
from the code, so a limit loosened or tightened in the code fails a case here (tests/test_gate_damage.py
shows it on damaged copies). No tool runs but in the one slow test at the end."""
import copy
import functools
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "cells" / "views" / "lib"
D = 0.01                       # "just": 1 % of the limit
PAST, INSIDE = 1 + D, 1 - D

# The stated limits and where they are stated
RESIM_TOL = 0.10        # README, CI table, resim: "within 10 % of its table" (resim, resim_nrbl, seqresim)
LIB_REL = 1e-3          # README, CI table, liberty: "numbers within 0.1 %"
LIB_FLOOR = 1e-6        # README, CI table, liberty: "a number within 1e-6 of its unit, an energy within 1e-4 pJ,
LIB_ENERGY_FLOOR = 1e-4 #   counts as equal"
NRBL_OWN = 0.9          # reports/nrbl.md, pass criteria: "stage k's output reaches 0.9 x Vclk in phase k;
NRBL_OTHER = 0.5        #   every other output stays below Vclk / 2"
OXIDE_V = 1.95          # README: "within the 1.95 V rating of nfet_01v8 and nfet_01v8_lvt"; block: "above 1.95 V"
PUSH_OUT = 0.10         # characterization/seqtests.py: the kit's violation_delay_degrade_pct 10 (committed seq Liberty)
GLITCH = 0.2            # characterization/seqtests.py GLITCH: Q may move 0.2 x VDD where it must hold
LEVEL = 0.2             # seqsim docstring: "level within 20 % of a rail" (functional.py alike)
STATIC_A = 1e-6         # seqsim docstring and STATIC_A: mean supply current above 1 uA in a settled state
GAP_PS = {"tt": 150.0, "ss": 250.0, "ff": 100.0}   # cells/datasheets/udon_sc_hd__clkgen2ph_1.md "stated min gap"
TIE_MV = 20.0           # cells/datasheets/udon_sc_hd__conb_1.md: "within 20 mV of its rail at tt and ss"
DIODE_PA, DIODE_KIT, CLAMP_V = 10.0, 1.10, 0.9   # characterization/physical.py docstring: LEAK_LIMIT_PA,
                                                  # LEAK_KIT_RATIO, CLAMP_LIMIT_V at 38b06c0
YIELD = 80.0            # README, udon-audit yield: "Threshold 80"
TAP_UM = 14.0           # $FLOW_HOME/platforms/sky130hd/tapcell.tcl -distance 14 (README: from tapcell.tcl)
WINDOW_UM = 1.0         # README, abutment: "errors within 1 um of a shared edge are findings"


@functools.cache
def _lib(name):
    from characterization import libformat
    return libformat.read_cells(LIB / f"{name}__tt_025C_1v80.lib")


def _lib_copy(name):
    return copy.deepcopy(_lib(name))


# ---------------------------------------------------------------- resim: within 10 % of the table
RESIM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# off: how far the simulation is from the table, in units of RESIM_TOL: slower (+) or faster (-)
OFF = [(s * f, ok) for s in (1, -1) for f, ok in ((PAST, False), (INSIDE, True))]


@pytest.mark.parametrize("table", RESIM_TABLES)
@pytest.mark.parametrize("off, ok", OFF)
def test_resim_tolerance_on_each_table_both_ways(monkeypatch, table, off, ok):
    from characterization import resim
    from characterization.cellset import select
    from characterization.corners import corner
    cell = select(["inv_1"])[0]
    lib = _lib("udon_sc_hd")
    groups = {t: v for (o, rel, _, t), v in lib[cell.name]["groups"].items() if o == "Y" and rel == "A"}
    i, j = resim.POINT
    sim = {t: groups[t][2][i][j] for t in RESIM_TABLES}
    sim[table] *= 1 + off * RESIM_TOL
    monkeypatch.setattr(resim, "simulate_points", lambda cell, net, c, arc, pts: [sim for _ in pts])
    r = resim.resim_cell(cell, lib, corner("tt"), netlist="unused")
    assert [x["ok"] for x in r["rows"] if x["table"] == table] == [ok]
    assert r["ok"] is ok and all(x["ok"] for x in r["rows"] if x["table"] != table)


@pytest.mark.parametrize("cell, ttype, table", [
    ("nrbl_stage", "rising_edge", "cell_rise"), ("nrbl_stage", "falling_edge", "fall_transition"),
    ("nrbl_stage_mirrored", "falling_edge", "cell_fall"), ("nrbl_stage_mirrored", "rising_edge", "rise_transition"),
    ("nrbl_in", "rising_edge", "cell_rise"), ("nrbl_in", "rising_edge", "rise_transition")])
@pytest.mark.parametrize("off, ok", OFF)
def test_nrbl_resim_tolerance(cell, ttype, table, off, ok):
    from characterization.nrbl import resim_nrbl
    lib = _lib("udon_sc_hd_nrbl")
    full = f"udon_sc_hd__{cell}"
    ref = lib[full]["groups"][("Q", "CK", ttype, table)][2][0][0]
    row = resim_nrbl._row(lib, full, 1, ttype, table, ref * (1 + off * RESIM_TOL) * 1e-9)
    assert row["ok"] is ok


# seqresim's limits (10 % values, push-out, glitch, brackets): tests/test_seqresim.py


# ---------------------------------------------------------------- Liberty compare: 0.1 %, floors 1e-6 / 1e-4 pJ
def _set(text, what, value):
    """The tt file's text with one figure of inv_1 set to value (a table entry [2][5], pin A cap, leakage, area)."""
    import re
    i = text.index('cell ("udon_sc_hd__inv_1")')
    if what in ("cell_rise", "fall_transition", "rise_power"):
        t = text.index(f"{what} (", i)
        v = text.index("values(", t)
        rows = re.findall(r'"([^"]*)"', text[v:text.index(");", v)])
        row = rows[2].split(", ")
        row[5] = f"{value:.10f}"
        k = text.index(rows[2], v)
        return text[:k] + ", ".join(row) + text[k + len(rows[2]):]
    key = {"capacitance": "capacitance : ", "leakage": "cell_leakage_power : ", "area": "area : "}[what]
    k = text.index(key, text.index('pin ("A")', i) if what == "capacitance" else i) + len(key)
    return text[:k] + f"{value:.10f}" + text[text.index(";", k):]


def _close_cases(floor):
    """(committed, fresh, same?): 0.1 % of the larger value up or down; near zero the floor."""
    return [(1.0, 1 + LIB_REL * PAST, False), (1.0, 1 + LIB_REL * INSIDE, True),
            (1.0, 1 - LIB_REL * PAST, False), (1.0, 1 - LIB_REL * INSIDE, True),
            (floor / 100, floor / 100 + floor * PAST, False), (floor / 100, floor / 100 + floor * INSIDE, True),
            (floor / 100, floor / 100 - floor * PAST, False), (floor / 100, floor / 100 - floor * INSIDE, True)]


@pytest.mark.parametrize("what, floor", [("cell_rise", LIB_FLOOR), ("fall_transition", LIB_FLOOR),
                                         ("rise_power", LIB_ENERGY_FLOOR), ("capacitance", LIB_FLOOR),
                                         ("leakage", LIB_FLOOR), ("area", LIB_FLOOR)])
@pytest.mark.parametrize("case", range(8))
def test_liberty_compare_at_a_tenth_of_a_percent(tmp_path, what, floor, case):
    """compare_dirs (what CI runs) on a committed file and a fresh one differing in one figure."""
    from characterization import libformat
    committed, fresh, same = _close_cases(floor)[case]
    text = (LIB / "udon_sc_hd__tt_025C_1v80.lib").read_text()
    for side, v in (("fresh", fresh), ("ref", committed)):
        (tmp_path / side).mkdir()
        (tmp_path / side / "x.lib").write_text(_set(text, what, v))
    assert libformat.compare_dirs([tmp_path / "fresh" / "x.lib"], tmp_path / "ref") == (0 if same else 1)


# ---------------------------------------------------------------- NRBL judge: 0.9 Vclk own, Vclk / 2 others
def _judge(vclk, level):
    from characterization.nrbl import judge
    from test_nrbl_unit import N, T, table
    t = T.with_(vclk=vclk)
    return judge.judge(table(level, t=t), t, N)


VCLKS = (1.8, 1.6)


@pytest.mark.parametrize("vclk", VCLKS)
@pytest.mark.parametrize("f, ok", [(INSIDE, False), (1.0, True), (PAST, True)])
def test_nrbl_own_output_must_reach_the_fraction(vclk, f, ok):
    r = _judge(vclk, lambda k, ph: f * NRBL_OWN * vclk if k == ph else 0.0)
    assert r["pass"] is ok and (ok or "reaches" in r["reasons"][0])


OTHER = [(PAST, False), (1.0, False), (INSIDE, True)]      # "stays below Vclk / 2"


@pytest.mark.parametrize("vclk", VCLKS)
@pytest.mark.parametrize("f, ok", OTHER)
def test_nrbl_other_output_in_a_stage_phase(vclk, f, ok):
    r = _judge(vclk, lambda k, ph: vclk if k == ph else f * NRBL_OTHER * vclk if k == ph + 2 else 0.0)
    assert r["pass"] is ok and (ok or "also high" in r["reasons"][0])


@pytest.mark.parametrize("phase", ["before", "after"])
@pytest.mark.parametrize("f, ok", OTHER)
def test_nrbl_outputs_before_and_after_the_register(phase, f, ok):
    from test_nrbl_unit import N
    ph = 0 if phase == "before" else N + 1
    r = _judge(1.8, lambda k, p: 1.8 if k == p else f * NRBL_OTHER * 1.8 if (p, k) == (ph, 2) else 0.0)
    assert r["pass"] is ok


@pytest.mark.parametrize("f, ok", OTHER)
def test_nrbl_refire_after_its_turn(f, ok):
    from test_nrbl_unit import N
    r = _judge(1.6, lambda k, ph: 1.6 if k == ph else f * NRBL_OTHER * 1.6 if (k, ph) == (1, N + 3) else 0.0)
    assert r["pass"] is ok and (ok or any("o1 fires again" in x for x in r["reasons"]))


# ---------------------------------------------------------------- gate-oxide rating 1.95 V
CELL_DEVICE = {"nrbl_in": "XA D CK Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
               "nrbl_stage": "XB Q CK D VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
               "nrbl_stage_mirrored": "XB Q CK D VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
               "nrbl_end": "XC D R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"}


def _stress(tmp_path, node, v):
    """Oxide findings of a 2-stage register of one-device cells with every node at 0 V but `node` at v:
    nrbl_in's nfet_01v8 has its gate on phi2 and source on b1, each stage's nfet_01v8_lvt gate on its
    clock, drain on its output, source on its precharge node."""
    from characterization.nrbl import register, stress
    nets = {}
    for c, dev in CELL_DEVICE.items():
        ports = register.eda.subckt_ports(register.schematic_netlists()[c], register.full(c))
        nets[c] = tmp_path / f"{c}.spice"
        nets[c].write_text(f".subckt {register.full(c)} {' '.join(ports)}\n{dev}\n.ends\n")
    names = ["phi1", "phi2", "sin", "vpwr", "o1", "o2", "b1", "b2", "b3"]
    tab = {"time": [0.0, 1e-6, 2e-6], **{f"v({n})": [0.0, v if n == node else 0.0, 0.0] for n in names}}
    s = stress.device_stress(tab, nets, 2)
    return s, stress.findings(s)


@pytest.mark.parametrize("node, device", [("phi1", "nrbl_stage XB"), ("phi2", "nrbl_in XA"),   # gate side
                                          ("o1", "nrbl_stage XB"), ("b1", "nrbl_in XA")])      # drain/source
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("f, n_findings", [(PAST, 1), (1.0, 0), (INSIDE, 0)])
def test_oxide_rating_of_each_model_both_polarities(tmp_path, node, device, sign, f, n_findings):
    s, found = _stress(tmp_path, node, sign * f * OXIDE_V)
    assert s[device]["v"] == pytest.approx(f * OXIDE_V, abs=1e-3)
    assert len([x for x in found if x.startswith(device)]) == n_findings


@pytest.mark.parametrize("f, ok", [(PAST, False), (1.0, True), (INSIDE, True)])
def test_block_precharge_nodes_against_the_rating(f, ok):
    from block import sim
    peak = f * OXIDE_V
    r = sim.precharge({"time": [0.0, 1e-9, 2e-9], "v(b0)": [0.0, 1.2, 0.0], "v(b7)": [0.0, peak, 0.0]})
    assert r["pass"] is ok and r["peak_v"][1] == pytest.approx(peak, abs=1e-3)


def test_nrbl_acceptance_enforces_the_oxides_at_tt_and_ss():
    from characterization.nrbl import run
    base = {"walk": {"pass": True}, "stress_findings": ["nrbl_stage XISO ..."]}
    assert {c: run.corner_ok({**base, "stress_enforced": c in run.STRESS_CORNERS}) for c in ("tt", "ss", "ff")} == \
        {"tt": False, "ss": False, "ff": True}


@pytest.mark.parametrize("change, ok", [({}, True), ({"walk": {"pass": False}}, False),
                                        ({"one_token": {"walk_fails": False}}, False),
                                        ({"stated": {"min clock height": {"pass": False}}}, False)])
def test_nrbl_corner_needs_walk_stated_figures_and_the_one_token_limit(change, ok):
    from characterization.nrbl import run
    d = {"walk": {"pass": True}, "stress_enforced": True, "stress_findings": [],
         "stated": {"min clock height": {"pass": True}}, "one_token": {"walk_fails": True}}
    assert run.corner_ok({**d, **change}) is ok


# ---------------------------------------------------------------- routed register: outputs high above vdd / 2
def _walk_table(level, vdd):
    """32 outputs in order, 1 ns each, after the settling time, at `level`; precharge nodes at 1 V."""
    from block import sim
    t0 = sim.SETTLE * sim.PERIOD + 1e-9
    t = [t0 + i * 0.25e-9 for i in range(4 * (sim.netlist.STAGES + 2))]
    tab = {"time": t}
    for k in range(sim.netlist.STAGES):
        tab[f"v(q{k})"] = [level if t0 + (k + 1) * 1e-9 <= x < t0 + (k + 2) * 1e-9 else 0.0 for x in t]
        tab[f"v(o{k})"], tab[f"v(b{k})"] = [vdd] * len(t), [1.0] * len(t)
    return tab


@pytest.mark.parametrize("vdd", VCLKS)
@pytest.mark.parametrize("f, ok", [(PAST, True), (INSIDE, False)])
def test_block_walk_counts_an_output_high_above_half_the_supply(vdd, f, ok):
    from block import sim
    ok_, figs = sim.verdict(_walk_table(f * NRBL_OTHER * vdd, vdd), vdd)
    assert ok_ is ok and (ok or "no pulse on q0" in figs["summary"])


# ---------------------------------------------------------------- clkgen2ph_1 gap, conb_1 DC, physical cells
@pytest.mark.parametrize("gap", ["gap12", "gap21", "ckgap12", "ckgap21"])
@pytest.mark.parametrize("f, ok", [(INSIDE, False), (1.0, True), (PAST, True)])
def test_clkgen_gap_at_its_minimum_per_corner(gap, f, ok):
    from characterization import clkgen
    for c, lim in GAP_PS.items():
        res = {c: {g: 10 * lim for g in ("gap12", "gap21", "ckgap12", "ckgap21")}}
        res[c][gap] = f * lim
        assert (clkgen.failures(res) == []) is ok, c


@pytest.fixture
def tie_netlist(tmp_path):
    p = tmp_path / "conb.spice"
    p.write_text(".subckt udon_sc_hd__conb_1 HI LO VGND VNB VPB VPWR\n"
                 "X0 VPWR LO HI VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1\n.ends\n")
    return p


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("side", ["dhi", "dlo"])
@pytest.mark.parametrize("f, ok", [(PAST, False), (1.0, True), (INSIDE, True)])
def test_tie_dc_drop_limit(tie_netlist, corner, side, f, ok):
    from characterization import tie
    res = {c: {"dhi": 0.1, "dlo": 0.1} for c in ("tt", "ss")}
    res[corner][side] = f * TIE_MV
    assert (tie.failures(res, tie_netlist) == []) is ok
    assert (tie.failures({**res, "ff": {"dhi": 99.0, "dlo": 99.0}}, tie_netlist) == []) is ok   # ff: reported only
    full = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}                  # corners named in full: judged alike
    assert (tie.failures({full[c]: r for c, r in res.items()}, tie_netlist) == []) is ok


def _physical(**r):
    from characterization import physical as P
    fig = {"cap_decap_4": 14.2, "cap_kit_decap_4": 14.1, "pw_decap_4": 0.0, "leak_diode_2": 0.001,
           "leak_kit_diode_2": 1.0, "vf_diode_2": -0.7, "cpin_diode_2": 1.0}
    res = {"tt": dict(fig), "ss": {**fig, **r}}
    out = P.verdicts({"decap_4": Path("a"), "diode_2": Path("b")}, res)
    return out["udon_sc_hd__decap_4"]["ok"], out["udon_sc_hd__diode_2"]["ok"]


@pytest.mark.parametrize("f, ok", [(INSIDE, False), (1.0, True), (PAST, True)])
def test_decap_at_least_the_kits_capacitance(f, ok):
    assert _physical(cap_decap_4=f * 14.1)[0] is ok


def test_decap_needs_some_capacitance_where_there_is_no_kit_figure():
    from characterization import physical as P
    fig = {"cap_decap_4": 1e-3, "pw_decap_4": 0.0}
    assert P.verdicts({"decap_4": Path("a")}, {"tt": fig})["udon_sc_hd__decap_4"]["ok"]
    assert not P.verdicts({"decap_4": Path("a")}, {"tt": {**fig, "cap_decap_4": 0.0}})["udon_sc_hd__decap_4"]["ok"]


@pytest.mark.parametrize("f, ok", [(PAST, False), (1.0, True), (INSIDE, True)])
def test_diode_leakage_limits(f, ok):
    assert _physical(leak_diode_2=f * DIODE_PA, leak_kit_diode_2=100.0)[1] is ok       # absolute
    assert _physical(leak_diode_2=f * DIODE_KIT * 2.0, leak_kit_diode_2=2.0)[1] is ok    # x the kit's


@pytest.mark.parametrize("f, ok", [(PAST, False), (1.0, True), (INSIDE, True)])
def test_diode_clamp_limit(f, ok):
    assert _physical(vf_diode_2=-f * CLAMP_V)[1] is ok


# ---------------------------------------------------------------- logic levels, static current, glitch
def _levels_log(values, currents=None):
    return "\n".join([f"q0_{q} = {v:.9g}" for q, v in enumerate(values)]
                     + [f"i0_{q} = {i:.9g}" for q, i in enumerate(currents or [0.0] * len(values))])


@pytest.mark.parametrize("vdd", VCLKS)
@pytest.mark.parametrize("expected, f, ok", [(1, PAST, False), (1, INSIDE, True), (0, PAST, False), (0, INSIDE, True)])
def test_sequence_check_levels_within_20_percent_of_a_rail(vdd, expected, f, ok):
    """Q within 20 % of its rail: a 1 at 0.8 vdd - 1 %, a 0 at 0.2 vdd + 1 % are no longer levels."""
    from characterization import seqsim
    off = f * LEVEL * vdd
    v = vdd - off if expected else off
    assert seqsim.judge(0, SimpleNamespace(name="x"), [expected], _levels_log([v]), vdd)["ok"] is ok


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("f, ok", [(PAST, False), (1.0, True), (INSIDE, True)])
def test_sequence_check_static_current(sign, f, ok):
    from characterization import seqsim
    log = _levels_log([1.8], [sign * f * STATIC_A])
    assert seqsim.judge(0, SimpleNamespace(name="x"), [1], log, 1.8)["ok"] is ok


@pytest.mark.parametrize("vdd", VCLKS)
@pytest.mark.parametrize("expected, f, ok", [(1, PAST, False), (1, INSIDE, True), (0, PAST, False), (0, INSIDE, True)])
def test_logic_check_levels_within_20_percent_of_a_rail(vdd, expected, f, ok):
    from characterization import functional
    off = f * LEVEL * vdd
    log = f"s0 = {vdd - off if expected else off:.9g}\n"
    plan = [{"sample": "s0", "state": {"A": 0}, "expected": expected}]
    assert functional.judge(SimpleNamespace(name="x"), plan, log, vdd)["ok"] is ok


@pytest.mark.parametrize("f, ok", [(PAST, False), (1.0, True), (INSIDE, True)])
def test_seq_characterization_fails_when_q_moves_past_the_glitch_limit(f, ok):
    """Q may move GLITCH x VDD while an input is toggled for its capacitance; more is a failed run."""
    from characterization import seqchar
    from characterization.corners import corner
    from characterization.seqcells import select
    from udon_audit.eda import ToolFailed
    c = corner("tt")
    plan = {"leak": [({}, 1)], "arcs": [], "pins": [("D", 0, None, {"r": (0.0, 1e-9)})], "searches": []}
    log = f"lk0 = -1e-12\nlq0 = 1.79\nerD0 = -1e-15\ncrD0 = 1e-15\nqpD0 = {f * GLITCH * c.vdd:.9g}\n"
    s = select(["dfxtp_1"])[0]
    if ok:
        assert seqchar.parse(s, plan, log, c)["cell"] == "dfxtp_1"
    else:
        with pytest.raises(ToolFailed, match="Q moved"):
            seqchar.parse(s, plan, log, c)


def test_keep_searches_are_judged_at_the_glitch_limit_and_captures_at_the_push_out():
    """Every 'Q keeps its value' search has the limit GLITCH x VDD; every capture search the push-out
    (limit None: seqwave.bisection uses (1 + PUSH_OUT) x the delay far from the edge)."""
    from characterization import seqtests
    from characterization.seqcells import select
    for s in select(["dfxtp_1", "dfrtp_1", "edfxtp_1", "dlxtp_1"]):
        for vdd in VCLKS:
            for x in seqtests.searches(s, vdd):
                keep = any("qx" in m for m in x.run.meas) or x.run.metric == "qe"
                assert x.limit == (f"{GLITCH * vdd:.4g}" if keep else None), (s.name, x.tag)


# ---------------------------------------------------------------- yield threshold 80
@pytest.mark.parametrize("off, ok", [(1, False), (0.5, False), (0, True), (-1, True)])
def test_yield_score_threshold(monkeypatch, off, ok):
    """Score 100 x C x M with C = 1 and M = 1 - flagged / 10000 perimeter: 0.01 below 80 fails, and so does
    0.005 below (79.995, which rounds to 80.00 in the report), 80 and 0.01 above pass."""
    from udon_audit import yield_geom, yield_report
    flagged = round((100 - YIELD) * 100) + off
    region = SimpleNamespace(perimeter=lambda: 10000, length=lambda: flagged)
    edges = SimpleNamespace(edges=lambda: SimpleNamespace(merged=lambda: region), each=lambda: [])
    monkeypatch.setattr(yield_geom, "CellLayers", lambda cell: {"li1": region})
    monkeypatch.setattr(yield_geom, "connections", lambda *a: [])
    monkeypatch.setattr(yield_geom, "relaxed_pairs", lambda cl, r: edges)
    rule = SimpleNamespace(rule="li.3", layers=("li1",), kit_um=0.17)
    rep = yield_report.cell_report(SimpleNamespace(name="c"), [rule], {"licon": None, "mcon": None},
                                   yield_report.DEFAULT_THRESHOLD)
    assert rep["score"] == pytest.approx(100 - flagged / 100, abs=0.006) and (rep["verdict"] == "pass") is ok


# ---------------------------------------------------------------- STA slack >= 0
@pytest.mark.parametrize("setup, hold, ok", [(-0.001, 1.0, False), (0.0, 1.0, True), (0.001, 1.0, True),
                                             (1.0, -0.001, False), (1.0, 0.0, True), (1.0, 0.001, True)])
def test_sta_slack_at_zero(monkeypatch, tmp_path, setup, hold, ok):
    """results.sta_met, and the block and realblock STA steps that use it on an OpenSTA log."""
    from block import realblock, results, run
    assert results.sta_met({"setup_slack_ns": setup, "hold_slack_ns": hold}) is ok
    log = (f"Found 0 unannotated drivers.\nWNS {setup:.3f}\nWHS {hold:.3f}\ntns max 0.000\nSTA_DONE\n")
    for mod in (run, realblock):
        monkeypatch.setattr(mod, "_sh", lambda *a, **k: (0, log))
        monkeypatch.setattr(mod.kit, "require_tool", lambda name: name)
    blk = object.__new__(run.Run)
    blk.design, blk.out, blk.v = "nrbl32", tmp_path, SimpleNamespace(libs={"ss": []})
    rb = realblock.Run("gcd", "udon_sc_hd", 1)
    rb.out = tmp_path
    assert blk.sta("ss")[0] is ok and rb.sta(realblock.CORNERS[1])[0] is ok


# ---------------------------------------------------------------- the unmet list's goals
@pytest.mark.parametrize("goal, value, met", [
    ("<= 1.95", 1.95 * PAST, False), ("<= 1.95", 1.95, True), ("<= 1.95", 1.95 * INSIDE, True),
    (">= 50", 50 * INSIDE, False), (">= 50", 50, True), (">= 50", 50 * PAST, True),
    ("== 0", 0.0, True), ("== 0", D, False), ("== 0", -D, False),
    ("<= 0", D, False), ("<= 0", 0.0, True), ("< 5", 5.0, False), ("< 5", 5 * INSIDE, True),
    ("> 5", 5.0, False), ("> 5", 5 * PAST, True)])
def test_unmet_goal_comparison(monkeypatch, tmp_path, goal, value, met):
    """A row whose figure meets its goal makes the list wrong; one just short of it does not."""
    from flow import measures, unmet
    monkeypatch.setitem(measures.MEASURES, "fixed_figure", lambda ctx: (value, f"{value:g}"))
    f = tmp_path / "unmet.tsv"
    f.write_text("\t".join(unmet.COLUMNS) + f"\nrow\ta figure\tnow\t{goal}\tfixed_figure()\n")
    (_, _, why), = unmet.check(unmet.load(f), measures.Context(ROOT))
    assert (why is not None and "remove the row" in why) is met


# ---------------------------------------------------------------- udon-audit check: tap distance, nwell, grid
def _wells(diff_box, nwell_y=1305, width=40000):
    import klayout.db as db
    from udon_audit import layers
    from udon_audit.checks import wells
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("c")
    c.shapes(ly.layer(*layers.NWELL)).insert(db.Box(0, nwell_y, width, 2720))
    c.shapes(ly.layer(*layers.DIFF)).insert(db.Box(*diff_box))
    return sorted(f.rule for f in wells.check_wells(ly, c, width, 2720, 2720, 1305, round(TAP_UM * 1000), False))


@pytest.mark.parametrize("past", [1, 0])
def test_diff_at_the_tap_distance_from_either_side(past):
    """A diffusion edge 14.000 um from the nearest cell side passes, 14.001 um fails (left and right)."""
    w, far = 40000, round(TAP_UM * 1000) + past
    want = ["wells.tap_distance"] if past else []
    assert _wells((far - 200, 500, far, 900), width=w) == want
    assert _wells((w - far, 500, w - far + 200, 900), width=w) == want


@pytest.mark.parametrize("dy, want", [(1, ["wells.nwell_gap"]), (0, []), (-1, ["wells.nwell_edge"])])
def test_nwell_lower_edge_at_the_platform_y(dy, want):
    assert _wells((100, 500, 300, 900), nwell_y=1305 + dy) == want


@pytest.fixture(scope="module")
def abutment_array():
    """The abutment check's array of an empty 4.60 x 2.72 um DUT (windows of neighbouring edges apart)."""
    import klayout.db as db
    from udon_audit.checks import abutment
    ly = db.Layout()
    ly.dbu = 0.001
    cells = {"tap": ly.create_cell("tap"), "inv": ly.create_cell("inv"), (abutment.DUT, "dut"): ly.create_cell("dut")}
    return abutment.draw_array(ly.create_cell("top"), cells, "dut", (4600, 2720), ["X", "Y"], "tap", "inv",
                               {"tap": (460, 2720), "inv": (1380, 2720)}, 2720)


@pytest.mark.parametrize("side", ["left", "right", "above"])
@pytest.mark.parametrize("f, found", [(INSIDE, True), (PAST, False)])
def test_abutment_error_within_1_um_of_a_shared_edge(abutment_array, side, f, found):
    """README: errors within 1 um of a shared edge are findings: a 10 nm error box whose far side is 1 um
    x (1 -+ 1 %) from the DUT|DUT edge (either side, or above the row's top) is one, or is not."""
    from udon_audit.checks import abutment
    at = next(e for e in abutment_array.edges if e.label == "dut|dut").at * 1e-3
    d = f * WINDOW_UM
    box = {"left": [at - d, 1.3, at - d + 0.01, 1.31], "right": [at + d - 0.01, 1.3, at + d, 1.31],
           "above": [at - 0.005, 2.72 + d - 0.01, at + 0.005, 2.72 + d]}[side]
    res = [SimpleNamespace(tool="magic", errors=[{"rule": "li.3", "box": box}])]
    assert len(abutment.drc_findings(res, abutment_array, 0.001)) == (1 if found else 0)


A_LEF = "RECT 0.520 1.020 0.860 1.360 ;"


@pytest.mark.parametrize("rect, off", [("RECT 0.690 1.020 0.860 1.360 ;", False),    # x track 0.69 on its edge
                                       ("RECT 0.691 1.020 0.860 1.360 ;", True),
                                       ("RECT 0.520 1.020 0.860 1.190 ;", False),    # y track 1.19 on its edge
                                       ("RECT 0.520 1.020 0.860 1.189 ;", True)])
def test_pin_on_a_track_crossing_by_one_nanometre(lefgrid, rect, off):
    from udon_audit.checks import grid
    rules = [f.rule for f in grid.run(lefgrid(lef_edit=[(A_LEF, rect)]), "lefgrid_inv")]
    assert rules == (["grid.pin_off_track"] if off else [])


@pytest.mark.parametrize("edit, rule", [(("SIZE 1.380 BY 2.720", "SIZE 1.381 BY 2.720"), "grid.width"),
                                        (("SIZE 1.380 BY 2.720", "SIZE 1.380 BY 2.721"), "grid.height"),
                                        (("ORIGIN 0.000 0.000", "ORIGIN 0.001 0.000"), "grid.origin")])
def test_grid_size_and_origin_off_by_one_nanometre(lefgrid, edit, rule):
    from udon_audit.checks import grid
    assert [f.rule for f in grid.run(lefgrid(lef_edit=[edit]), "lefgrid_inv")] == [rule]


@pytest.mark.slow
@pytest.mark.parametrize("limit", [None, "7e-09"])
def test_seq_bisection_boundary_is_the_push_out_or_the_given_limit(limit):
    """ngspice runs seqwave.bisection on a metric d = A - x (an edge at A - x): with no limit the boundary
    is where d = (1 + PUSH_OUT) x d(hi), x = hi - PUSH_OUT (A - hi); with a limit L (GLITCH x VDD for the
    keep searches), where d = L."""
    from characterization import seqwave
    from udon_audit import eda
    a, hi = 10e-9, 5e-9
    run = seqwave.Run({"D": (0.0, [(a, -1, 0.1e-9, 1.0)])}, 20e-9, meas=["meas tran d when v(in_d)=0.5 rise=1"],
                      metric="d", presets={"d": seqwave.FAIL})
    deck = ("* bisection\nVD in_d 0 pwl(0 0 1n 0)\nR1 in_d 0 1k\n.control\n"
            + "\n".join(seqwave.bisection("b", run, 0, seqwave.grid(hi, False), limit)) + "\nquit\n.endc\n.end\n")
    x = seqwave.result(eda.parse_meas(eda.ngspice(deck), seqwave.names("b")), "b")
    want = hi - PUSH_OUT * (a - hi) if limit is None else a - float(limit)
    assert x == pytest.approx(want, abs=5e-12)


# ---------------------------------------------------------------- counts: route DRC, GLS pairs, antenna areas
@pytest.mark.parametrize("log_count, report_lines, ok", [(0, 0, True), (1, 0, False), (0, 1, False)])
def test_block_route_passes_only_with_zero_drc_violations(monkeypatch, tmp_path, log_count, report_lines, ok):
    from block import run
    from test_block import DRT_RPT, OR_LOG

    def openroad(cmd, cwd, env=None, **k):
        (tmp_path / "drt.rpt").write_text(DRT_RPT * report_lines)
        (tmp_path / "nrbl32.def").write_text("COMPONENTS 1 ;\n - u1 udon_sc_hd__inv_1 ;\nEND COMPONENTS\n")
        return 0, OR_LOG.replace("DRT_VIOLATIONS 0", f"DRT_VIOLATIONS {log_count}") + "STEP write 0.10\n"
    monkeypatch.setattr(run, "_sh", openroad)
    monkeypatch.setattr(run.kit, "require_tool", lambda name: name)
    monkeypatch.setattr(run.kit, "platform_dir", lambda name: tmp_path)
    blk = object.__new__(run.Run)
    blk.design, blk.out, blk.threads, blk.res = "nrbl32", tmp_path, 1, {}
    blk.v = SimpleNamespace(standin=False, standin_cells=set(), tech_lef="t.lef", lefs=[], libs={"tt": []}, fills=[])
    assert blk.pnr()[0] is ok


SAME, DROP = (lambda w: w), (lambda w: w[:-1])


@pytest.mark.parametrize("rtl, routed, ok", [
    (SAME, SAME, True), (SAME, DROP, False), (DROP, DROP, False),                   # a pair without a result
    (SAME, lambda w: w[:3] + [(*w[3][:2], w[3][2] + 1, w[3][3])] + w[4:], False)])  # one result wrong
@pytest.mark.parametrize("cycles, cycles_ok", [(69999, True), (70000, False)])    # LIMIT cycles per pair
def test_gls_needs_every_pair_right_within_the_cycle_limit(monkeypatch, rtl, routed, ok, cycles, cycles_ok):
    import math
    from block import realblock_gls as gls
    want = [(a, b, math.gcd(a, b), cycles) for a, b in gls.PAIRS]
    monkeypatch.setattr(gls, "simulate", lambda src, defs, tb, work, name: ((rtl if name == "rtl" else routed)(want), ""))
    assert gls.run("gcd", "sky130hd", Path("x.v"), None, Path("unused"), period=10.0)[0] is (ok and cycles_ok)


@pytest.mark.parametrize("attr", ["antenna_gate", "antenna_diff"])
@pytest.mark.parametrize("gds, lef, ok", [(1.0, 1 + 1e-3 * PAST, False), (1.0, 1 + 1e-3 * INSIDE, True),
                                          (1.0, 1 - 1e-3 * PAST, False), (1.0, 1 - 1e-3 * INSIDE, True),
                                          (0.01, 0.01 + 1e-4 * PAST, False), (0.01, 0.01 - 1e-4 * INSIDE, True)])
def test_lef_antenna_areas_equal_the_gds_within_a_tenth_of_a_percent(monkeypatch, attr, gds, lef, ok):
    """lef_gds: ANTENNAGATEAREA / ANTENNADIFFAREA against the GDS, 0.1 % (at least 1e-4 um2; README: "equal
    the GDS", the tolerance is udon_audit/checks/lef_gds.py's at 38b06c0)."""
    from udon_audit.checks import lef_gds
    areas = {"antenna_gate": (gds, 0.5), "antenna_diff": (0.5, gds)}[attr]
    monkeypatch.setattr(lef_gds.antenna, "pin_areas", lambda layout, cell, nets: {"A": areas})
    pin = SimpleNamespace(name="A", use="SIGNAL", antenna_gate=areas[0], antenna_diff=areas[1])
    setattr(pin, attr, lef)
    ctx = SimpleNamespace(layout=None, cell=lambda name: None)
    assert (lef_gds._antenna(ctx, SimpleNamespace(pins={"A": pin}), "c", None) == []) is ok
