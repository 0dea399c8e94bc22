"""characterization.seqresim without ngspice: the comparison of each entry kind with made-up simulations just
inside and just past its stated limit (both ways), the brackets of the constraints, the controls (damaged
copies of a Liberty value judged with the same sims), the stimuli the Liberty's own statements choose (edge,
sense, max_transition, max_capacitance), the coverage of every table and attribute, and bad input (exit 2).
The limits are written here with where they are stated, never read from the code."""
import copy
import functools
import re

import pytest

from characterization import seqresim as R
from characterization.cellset import ROOT
from characterization.corners import corner
from characterization.seqcells import SEQ, select

TT = ROOT / "cells" / "views" / "lib" / "udon_sc_hd_seq__tt_025C_1v80.lib"
TOL = 0.10        # README, CI table: "within 10 %"
PUSH_OUT = 0.10   # README, CI table: a capture at most 10 % slower than far from the edge (violation_delay_degrade_pct)
GLITCH = 0.2      # README: Q within 20 % of VDD where it must hold
FLOOR_PS = 5.0    # README: brackets at +-10 % of the entry, at least +-5 ps
D = 0.01
PAST, INSIDE = 1 + D, 1 - D
VDD = 1.8


@functools.cache
def _lib():
    return R.read_library(TT)


def _cells():
    return copy.deepcopy(_lib()[3])


# ---------------------------------------------------------------- value entries: within 10 %, both ways
@pytest.mark.parametrize("unit, lib", [("ns", 0.4037), ("ns", 0.0311), ("pJ", 0.0276), ("pJ", 0.0031), ("pF", 0.0053),
                                       ("pF", 0.0011), ("nW", 0.0661)])
@pytest.mark.parametrize("side", [1, -1])
def test_value_within_ten_percent_both_ways(unit, lib, side):
    inside = R.value_row("c", "x", None, lib, lib * (1 + side * INSIDE * TOL), unit)
    past = R.value_row("c", "x", None, lib, lib * (1 + side * PAST * TOL), unit)
    assert inside["ok"] and not past["ok"]
    assert not R.value_row("c", "x", None, lib, None, unit)["ok"]          # no simulated value fails


@pytest.mark.parametrize("unit, lib", [("ns", 0.4037), ("pJ", 0.0276), ("pF", 0.0053), ("nW", 0.0661)])
def test_value_control_fails_each_material_damage(unit, lib):
    """A sim equal to the entry: x2, x0.5 and a partner 30 % away fail; a partner 1 % away cannot be told."""
    r = R.value_row("c", "x", None, lib, lib, unit, {"swap": lib * 1.3, "mirror": lib * 1.01})
    assert r["control"] == {"x2": "fails", "x0.5": "fails", "swap": "fails", "mirror": "indistinguishable"}
    assert R.control_failures([r]) == []


def test_control_fails_a_judge_that_passes_damaged_copies(monkeypatch):
    """The control is no tautology: with a comparison that ignores the entry, every material damage passes."""
    monkeypatch.setattr(R, "within", lambda sim, lib, unit: sim is not None)
    r = R.value_row("c", "x", None, 0.4, 0.4, "ns", {"swap": 0.6})
    assert {d for _, d in R.control_failures([r])} == {"x2", "x0.5", "swap"}


# ---------------------------------------------------------------- constraints: brackets
def test_bracket_half_width_is_ten_percent_with_a_5_ps_floor():
    assert R.half_width(0.5) == pytest.approx(TOL * 0.5)
    assert R.half_width(-0.5) == pytest.approx(TOL * 0.5)
    assert R.half_width(0.01) == pytest.approx(FLOOR_PS * 1e-3)


@pytest.mark.parametrize("hi, lo, ramp, t, ok", [
    (True, False, None, 0.3, True), (False, False, None, 0.3, False), (True, True, None, 0.3, False),
    (None, False, None, 0.3, None), (True, None, None, 0.3, None),
    (True, "unformable", 2.5, 2.501, True), (False, "unformable", 2.5, 2.501, False),
    (True, "unformable", 2.5, 2.4, False),          # an entry narrower than its own ramps
    (True, False, 0.0167, 0.16, True)])
def test_bracket_verdict(hi, lo, ramp, t, ok):
    assert R.bracket_verdict(t, hi, lo, ramp)[0] is ok


def test_bracket_control_judges_damaged_entries_with_what_the_sims_imply():
    r = R.bracket_row("c", "setup", None, 0.3, True, False, partners={"swap": 0.2, "mirror": 0.29})
    assert r["ok"] and r["control"] == {"x2": "fails", "x0.5": "fails", "swap": "fails", "mirror": "indistinguishable"}
    tiny = R.bracket_row("c", "hold", None, 0.002, True, False)       # a factor 2 within the 5 ps floor
    assert tiny["control"] == {"x2": "indistinguishable", "x0.5": "indistinguishable"}
    floor = R.bracket_row("c", "mpw", None, 2.501, True, "unformable", 2.5)
    assert floor["control"] == {"x2": "fails", "x0.5": "fails"}


def test_inferred_outcomes_follow_monotonic_passing():
    t, d = 0.3, 0.03
    assert R.inferred(t + d, t) is True and R.inferred(t + 2 * d, t) is True
    assert R.inferred(t - d, t) is False and R.inferred(t, t) is None
    assert R.inferred(1.0, 2.501, 2.5) == "unformable"


def _test_vals(k, **v):
    return {k.key(n): x for n, x in v.items()}


@pytest.mark.parametrize("f, ok", [(INSIDE, True), (1.0, True), (PAST, False)])
def test_capture_passes_within_the_push_out(f, ok):
    s = SEQ["dfxtp_1"]
    x = R.Test(s, "setup", 1, 0.3e-9, 0.01e-9, 0.01e-9)
    k = R.build_test("t", x, 5e-9, VDD)
    ref = 0.35e-9
    vals = _test_vals(k, qe=VDD, tt=5e-9, tq=5e-9 + (1 + PUSH_OUT) * ref * f)
    assert R.test_outcome(k, x, vals, VDD, ref)[0] is ok
    vals[k.key("qe")] = 0.3 * VDD                                    # Q did not end on the new value
    assert R.test_outcome(k, x, vals, VDD, ref)[0] is False
    vals[k.key("tq")] = None                                         # no crossing at all
    assert R.test_outcome(k, x, vals, VDD, ref)[0] is False


@pytest.mark.parametrize("f, ok", [(INSIDE, True), (PAST, False)])
@pytest.mark.parametrize("kind, v", [("removal", 0), ("de_keep_setup", 1), ("latch_hold", 1)])
def test_keep_passes_within_the_glitch_limit(kind, v, f, ok):
    s = SEQ["dlxtp_1"] if kind.startswith("latch") else SEQ["edfxtp_1"] if kind.startswith("de") else SEQ["dfrtp_1"]
    x = R.Test(s, kind, v, 0.1e-9, 0.01e-9, 0.01e-9)
    k = R.build_test("t", x, 5e-9, VDD)
    kept = R.kept_value(s, x)
    move = GLITCH * VDD * f
    qx = VDD - move if kept else move
    assert R.test_outcome(k, x, _test_vals(k, qe=VDD * kept, qx=qx), VDD)[0] is ok


# ---------------------------------------------------------------- what the Liberty states chooses the stimulus
def test_arc_edges_follow_timing_type_and_sense():
    t = R.Timing("Q", "CLK", "rising_edge", "non_unate", None, {})
    assert R._arc_edge(t, "cell_fall") == ("rise", "fall")
    t.ttype = "falling_edge"
    assert R._arc_edge(t, "cell_rise") == ("fall", "rise")
    c = R.Timing("Q", "RESET_B", "clear", "positive_unate", None, {})
    assert R._arc_edge(c, "cell_fall") == ("fall", "fall")
    c.sense = "negative_unate"
    assert R._arc_edge(c, "cell_fall") == ("rise", "fall")
    c.sense = "non_unate"
    assert R._arc_edge(c, "cell_fall") is None


def test_a_trigger_outside_its_window_measures_no_delay():
    """A Liberty with the other edge (falling_edge, negative_unate) looks for a trigger the window does not hold."""
    s = SEQ["dfxtp_1"]
    k, win = R.arc_copy(s, "a", {"CLK": 0.12e-9}, 8e-15, VDD, pins=False)
    a, b, _, _ = win["ck_rise"]
    vals = _test_vals(k, **{"tck_riser": a + 0.1e-9, "tck_risef": b + 1e-9, "q2ck_rise": a + 0.4e-9,
                            "q5ck_rise": a + 0.45e-9, "q8ck_rise": a + 0.5e-9, "qeck_rise": VDD, "eck_rise": -1e-14})
    d = R._arc_sims(k, {"ck_rise": win["ck_rise"]}, vals, VDD, 8e-15)["ck_rise"]
    assert d["delay"]["rise"] == pytest.approx(0.35) and d["delay"]["fall"] is None
    assert d["transition"]["rise"] == pytest.approx(0.1) and d["transition"]["fall"] is None
    assert d["energy"] == pytest.approx((1e-14 * VDD - 8e-15 * VDD ** 2) * 1e12)    # less C x VDD^2 on a rise


def test_largest_point_is_simulated_at_max_transition_and_max_capacitance():
    cls = _cells()
    s = SEQ["dfxtp_1"]
    base = R.arc_copies(s, cls[s.name], VDD)["copies"]["b"]
    cls[s.name].pins["Q"]["max_capacitance"] *= 2
    cls[s.name].pins["CLK"]["max_transition"] *= 2
    bad = R.arc_copies(s, cls[s.name], VDD)["copies"]["b"]
    assert bad.load == pytest.approx(2 * base.load)
    slews = lambda k: {sl for _, sl, _ in k.waves["CLK"][1] if sl != R.FAST}
    assert slews(bad) == {2 * x for x in slews(base)}


@pytest.mark.parametrize("pin, ttype, table, kind", [
    ("D", "setup_rising", "rise_constraint", ("setup", [1])), ("D", "hold_rising", "rise_constraint", ("hold", [0])),
    ("CLK", "min_pulse_width", "fall_constraint", ("mpw_low", [1, 0])),
    ("RESET_B", "recovery_rising", "fall_constraint", None), ("D", "setup_falling", "rise_constraint", None),
    ("RESET_B", "min_pulse_width", "rise_constraint", None)])
def test_constraint_kinds_and_unknown_ones(pin, ttype, table, kind):
    s = SEQ["dfrtp_1"]
    rel = pin if ttype == "min_pulse_width" else "CLK"
    assert R.test_kind(s, R.Timing(pin, rel, ttype, None, 10.0, {}), table) == kind


def test_every_constraint_table_of_the_committed_liberty_is_known_and_gets_points():
    cls = _cells()
    for s in select():
        tests = {}
        entries = R.plan_constraints(s, cls[s.name], tests)
        assert not [e for e in entries if e[0] == "unknown"]
        tabs = {(t.pin, t.ttype, n) for t in cls[s.name].timing for n in t.tables if n.endswith("_constraint")}
        assert {(e[0].pin, e[0].ttype, e[1]) for e in entries} == tabs
        for t, table, i, j, tns, kind, per_v, ramp in entries:
            for hi, lo in per_v.values():
                assert tests[hi].x * 1e9 == pytest.approx(tns + R.half_width(tns))
                assert lo == "unformable" or tests[lo].x * 1e9 == pytest.approx(tns - R.half_width(tns))
                assert lo != "unformable" or tns - R.half_width(tns) < ramp + 1e-3


def test_constraint_decks_line_up_their_measured_edges():
    cls, c = _cells(), corner("tt")
    tests = {}
    for s in select():
        R.plan_constraints(s, cls[s.name], tests)
    nets = {s.short: ROOT / "cells" / "cdl" / f"{s.name}.cdl" for s in select()}
    decks = R.constraint_decks(tests, c, nets)
    assert sum(len(d[1]) for d in decks) == len(tests) and max(len(d[1]) for d in decks) <= R.CHUNK
    for _, tags, text in decks:
        assert len({tests[k].frame for k in tags}) == 1 and text.count(".tran") == 1
        assert ".control" not in text and "alter" not in text and ".option trtol=0.2" in text


def test_when_conditions():
    assert R.parse_when("CLK&!D&Q", ("CLK", "D", "Q")) == {"CLK": 1, "D": 0, "Q": 1}
    assert R.parse_when("CLK&!D", ("CLK", "D", "Q")) is None
    assert R.parse_when("CLK&!D&Q&X", ("CLK", "D", "Q")) is None


def test_edges_that_overlap_are_refused():
    assert R.pwl(0.0, [(1e-9, 0.06e-9, 1.8)]).startswith("pwl(0 0 ")
    with pytest.raises(ValueError):
        R.pwl(0.0, [(1e-9, 0.6e-9, 1.8), (1.2e-9, 0.6e-9, 0.0)])


# ---------------------------------------------------------------- rules and coverage
def test_library_rules_pass_the_committed_file_and_fail_a_wrong_corner():
    attrs, ops, tmpl, _ = _lib()
    rows = R.library_rows(attrs, ops, tmpl, corner("tt"))
    assert all(r["ok"] for r in rows), [r for r in rows if not r["ok"]]
    bad = R.library_rows(attrs, {**ops, "temperature": "50"}, tmpl, corner("tt"))
    assert [r["what"] for r in bad if not r["ok"]] == ["operating_conditions temperature = the simulated one"]
    bad = R.library_rows({**attrs, "slew_lower_threshold_pct_rise": "10"}, ops, tmpl, corner("tt"))
    assert [r["what"] for r in bad if not r["ok"]] == ["library slew_lower_threshold_pct_rise"]
    assert not all(r["ok"] for r in R.library_rows(attrs, ops, tmpl, corner("ss")))


@pytest.mark.parametrize("f, ok", [(1.0, True), (2.0, False), (0.5, False)])
def test_rule_rows(f, ok):
    assert R.rule_row("c", "x", None, 0.13 * f, 0.13)["ok"] is ok


def test_every_table_and_attribute_needs_a_row():
    cl = _cells()["udon_sc_hd__dfrtp_1"]
    assert ("table", "Q", "RESET_B", "clear", "cell_fall") in cl.entries
    assert ("attr", "RESET_B", "CLK recovery_rising violation_delay_degrade_pct") in cl.entries
    assert ("leak", "CLK&D&RESET_B&Q") in cl.entries and ("attr", "", "cell_leakage_power") in cl.entries
    rows = [{"covers": [e]} for e in cl.entries if e != ("table", "Q", "RESET_B", "internal_power", "fall_power")]
    missing = R.coverage_rows(cl, rows)
    assert [r["what"] for r in missing] == ["Q RESET_B internal_power fall_power"] and not missing[0]["ok"]


# ---------------------------------------------------------------- bad input: one line, exit 2
def test_bad_input_exits_2(tmp_path, capsys):
    assert R.main(["--lib-dir", str(tmp_path)]) == 2
    assert R.main(["nosuchcell"]) == 2
    assert R.main(["--corners", "xx"]) == 2
    bad = tmp_path / TT.name
    text = TT.read_text()
    damaged = re.sub(r'values\("(\d+\.\d\d)', r'values("\1x', text, count=1)      # the first table value garbled
    assert damaged != text
    bad.write_text(damaged)
    assert R.main(["--lib-dir", str(tmp_path)]) == 2
    bad.write_text(TT.read_text().replace("cell (", "cell {", 1))
    assert R.main(["--lib-dir", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 5 and all(e.startswith("seqresim: ") for e in err)
