"""characterization.resim_entries without ngspice: the comparison, the damaged copies and their control, the
reading of a Liberty and of a deck's measures, on synthetic numbers (issue 34)."""
import json

import pytest

from characterization import resim_entries as R
from characterization.corners import corner
from udon_audit import eda
from udon_audit.errors import InputError

TT = corner("tt")


def row(kind, lib, sim, **kw):
    return R.with_damages(R.Row("core", "udon_sc_hd__x_1", kind, "A->Y (3,3)", lib, sim), **kw)


@pytest.mark.parametrize("kind, sim", [("cell_rise", 0.2), ("rise_power", 0.007), ("rise_capacitance", 0.0024),
                                       ("leakage_power", 0.012), ("max_transition", 1.49)])
@pytest.mark.parametrize("factor, ok", [(1.0, True), (1.09, True), (0.91, True), (1.11, False), (0.89, False),
                                        (2.0, False), (0.5, False)])
def test_each_numeric_entry_within_ten_percent_of_the_sim(kind, sim, factor, ok):
    assert R.within(kind, sim * factor, sim) is ok


def test_floor_of_each_unit():
    assert R.within("fall_power", -0.00033 + 0.9 * R.FLOOR["pJ"], -0.00033)
    assert not R.within("fall_power", -0.00033 + 1.1 * R.FLOOR["pJ"], -0.00033)
    assert R.within("rise_capacitance", 1e-5 + 0.9 * R.FLOOR["pF"], 1e-5)
    assert not R.within("leakage_power", 3e-6 + 1.1 * R.FLOOR["nW"] + 0.3e-6, 3e-6)


def test_index_kinds_at_a_tenth_of_a_percent_and_strings_exactly():
    assert R.within("max_capacitance", 0.13 * 1.0009, 0.13) and not R.within("max_capacitance", 0.13 * 1.002, 0.13)
    assert R.within("timing_sense", "negative_unate", "negative_unate")
    assert not R.within("timing_sense", "positive_unate", "negative_unate")
    assert not R.within("function", "1110", "1000") and not R.within("cell_rise", None, 0.1)


def test_damaged_copies_of_an_entry():
    r = row("rise_power", 0.0074, 0.0074, swap=-0.00033)
    assert r.alt == {"x2": 0.0148, "x0.5": 0.0037, "swap": -0.00033}
    s = row("timing_sense", "negative_unate", "negative_unate")
    assert s.alt == {"sense": "positive_unate"}
    f = row("function", "1110", "1110")
    assert f.alt == {"negated": "0001"}
    m = row("max_transition", 1.488, 1.488, smallest=0.02)
    assert m.alt["min"] == 0.02


def test_control_catches_each_damage_and_names_what_cannot_be_told_apart():
    rows = [row("rise_power", 0.0074, 0.00741, swap=-0.00033), row("fall_power", 0.0177, 0.0176, swap=0.0100),
            row("fall_power", -0.00004, -0.00004, swap=0.0077), row("timing_sense", "negative_unate", "negative_unate"),
            row("max_transition", 1.488, 1.49, smallest=0.02)]
    ctl = R.control(rows)
    assert all(s["ok"] for s in ctl.values()), R.control_lines(ctl)
    fp = ctl[("core", "fall_power", "x2")]
    assert (fp["n"], fp["caught"], fp["resolvable"]) == (2, 1, 1)         # -0.04 fJ doubled is within the floor
    assert [r.lib for r in fp["unresolved"]] == [-0.00004]
    assert ctl[("core", "timing_sense", "sense")]["caught"] == 1
    assert ctl[("core", "max_transition", "min")]["caught"] == 1
    assert ctl[("core", "rise_power", "swap")]["caught"] == 1


def test_control_fails_when_a_required_damage_moves_no_entry_far_enough():
    ctl = R.control([row("fall_power", -0.00004, -0.00004, swap=-0.00005)])
    assert not ctl[("core", "fall_power", "x2")]["ok"] and not ctl[("core", "fall_power", "swap")]["ok"]
    assert any("REQUIRED" in x for x in R.control_lines(ctl))


def test_control_fails_when_a_resolvable_damage_passes(monkeypatch):
    rows = [row("rise_power", 0.0074, 0.0074, swap=-0.0003)]
    monkeypatch.setattr(R, "within", lambda kind, lib, sim: True)     # a comparison that lets everything through
    ctl = R.control(rows)
    assert not ctl[("core", "rise_power", "x2")]["ok"] and ctl[("core", "rise_power", "x2")]["missed"]


def test_a_cases_entries_need_only_doubling_and_halving_shown():
    r = R.with_damages(R.Row("case", "udon_sc_hd__buf_4", "rise_transition", "A->X (5,1)", 0.040, 0.040), swap=0.041)
    ctl = R.control([r])
    assert ctl[("case", "rise_transition", "swap")]["ok"] and ctl[("case", "rise_transition", "x2")]["ok"]
    r.family = "core"
    assert not R.control([r])[("core", "rise_transition", "swap")]["ok"]


def test_capacitance_exchange_is_reported_not_required():
    ctl = R.control([row("rise_capacitance", 0.002433, 0.002433, swap=0.0024331)])
    assert ctl[("core", "rise_capacitance", "swap")]["ok"]
    assert ctl[("core", "rise_capacitance", "swap")]["unresolved"]
    assert ctl[("core", "rise_capacitance", "x2")]["caught"] == 1


LIB = """library ("t") {
  cell ("udon_sc_hd__a21oi_1") {
    leakage_power () { value : 0.01; when : "A1&A2&B1"; }
    leakage_power () { value : 0.02; when : "!A1&!A2&!B1"; }
    cell_leakage_power : 0.015;
    pin ("A1") { direction : "input"; capacitance : 0.0024; rise_capacitance : 0.0023; fall_capacitance : 0.0025;
                 max_transition : 1.5; }
    pin ("A2") { direction : "input"; capacitance : 0.0024; rise_capacitance : 0.0024; fall_capacitance : 0.0024;
                 max_transition : 1.5; }
    pin ("B1") { direction : "input"; capacitance : 0.0024; rise_capacitance : 0.0024; fall_capacitance : 0.0024;
                 max_transition : 1.5; }
    pin ("Y") { direction : "output"; function : "(!((A1&A2)|B1))"; max_capacitance : 0.13; max_transition : 1.6;
      internal_power () { related_pin : "A1";
        rise_power ("p") { index_1("0.01, 1.5"); index_2("0.0005, 0.13"); values("1, 2", "3, 4"); }
        fall_power ("p") { index_1("0.01, 1.5"); index_2("0.0005, 0.13"); values("5, 6", "7, 8"); } }
      timing () { related_pin : "A1"; timing_sense : "negative_unate"; timing_type : "combinational";
        cell_rise ("d") { index_1("0.01, 1.5"); index_2("0.0005, 0.13"); values("0.1, 0.2", "0.3, 0.4"); } }
      timing () { related_pin : "B1"; when : "!A1&A2"; timing_sense : "negative_unate";
        cell_rise ("d") { index_1("0.01, 1.5"); index_2("0.0005, 0.13"); values("0.1, 0.2", "0.3, 0.4"); } }
    }
  }
}
"""


def test_read_lib_arcs_states_and_tables(tmp_path):
    f = tmp_path / "t.lib"
    f.write_text(LIB)
    lc = R.read_lib(f)["udon_sc_hd__a21oi_1"]
    a1, b1 = lc.arcs
    assert (a1.pin, a1.when, a1.side) == ("A1", "", {"A2": 1, "B1": 0})      # the first sensitizing state
    assert (b1.pin, b1.side) == ("B1", {"A1": 0, "A2": 1})                  # from its when
    assert a1.tables["rise_power"][2] == [[1, 2], [3, 4]] and a1.tables["fall_power"][2][1][0] == 7
    assert "rise_power" not in b1.tables
    assert lc.leakage == {"A1&A2&B1": 0.01, "!A1&!A2&!B1": 0.02} and lc.cell_leakage == 0.015
    assert lc.inputs["A1"]["rise_capacitance"] == 0.0023 and lc.outputs["Y"]["max_capacitance"] == 0.13
    assert R.resim_arc(lc) is b1


def test_states_conditions_and_truth_tables():
    assert R.parse_when("!A0&A1", ["A0", "A1", "S"]) == {"A0": 0, "A1": 1}
    with pytest.raises(InputError):
        R.parse_when("!C", ["A", "B"])
    assert R.state_of("A&!B", ["A", "B"]) == 2 and R.state_of("!A&B", ["A", "B"]) == 1
    with pytest.raises(InputError):
        R.state_of("A", ["A", "B"])
    assert R.truth("(!(A&B))", ["A", "B"]) == "1110" and R.truth("((A^B))", ["A", "B"]) == "0110"
    assert R.truth("1", []) == "1"
    assert R.first_side("(A^B)", ["A", "B"], "A") == {"B": 0}
    assert R.first_side("(!((A1&A2)|B1))", ["A1", "A2", "B1"], "B1") == {"A1": 0, "A2": 0}


def _log(k, vals):
    return "\n".join(f"{m}{k}{e} = {vals[(m, e)]:.6e}" for (m, e) in vals) + "\n"


def _copy_vals(rises_on_input_rise=False, swing=(1.8, 0.0)):
    """Measures of an inverter-like copy: the output falls when the input rises (unless rises_on_input_rise)."""
    hi, lo = swing
    a_r, b_r = (lo, hi) if rises_on_input_rise else (hi, lo)
    s = 1 if rises_on_input_rise else -1
    return {("d", "r"): 50e-12, ("d", "f"): 70e-12, ("s", "r"): s * 40e-12, ("s", "f"): -s * 60e-12,
            ("a", "r"): a_r, ("b", "r"): b_r, ("a", "f"): b_r, ("b", "f"): a_r,
            ("q", "r"): -1e-16, ("q", "f"): -9e-15, ("n", "r"): -4.4e-15, ("n", "f"): 4.4e-15}


X = R.Copy("udon_sc_hd__inv_1", "Y", "A", (), 0.122474, 0.008, 0.04, 0.06)


def test_read_copy_takes_edge_and_sense_from_the_waveform():
    raw = R.read_copy(_log(0, _copy_vals()), 0, X, TT)
    assert (raw["rise"]["out"], raw["fall"]["out"]) == ("fall", "rise")
    neg = R.figures(raw, X, TT, (0.003, 0.006))
    assert neg["sense"] == "negative_unate"
    assert neg["tables"]["cell_fall"] == pytest.approx(0.05) and neg["tables"]["cell_rise"] == pytest.approx(0.07)
    assert neg["tables"]["fall_transition"] == pytest.approx(0.04)
    t_fall, t_end = R.windows(X)
    leak = 0.0045e-9 * (t_end - t_fall)
    assert neg["tables"]["rise_power"] == pytest.approx((9e-15 * 1.8 - leak - 0.008e-12 * 1.8 ** 2) * 1e12)
    assert neg["tables"]["fall_power"] == pytest.approx((1e-16 * 1.8 - 0.0045e-9 * t_fall + 0.0045e-9 * R.T0) * 1e12)
    assert neg["cap"] == {"rise": pytest.approx(4.4e-15 / 1.8 * 1e12), "fall": pytest.approx(4.4e-15 / 1.8 * 1e12)}
    pos = R.figures(R.read_copy(_log(0, _copy_vals(True)), 0, X, TT), X, TT, (0.003, 0.006))
    assert pos["sense"] == "positive_unate" and pos["tables"]["cell_rise"] == pytest.approx(0.05)
    assert pos["tables"]["rise_power"] == pytest.approx((1e-16 * 1.8 - 0.0045e-9 * (t_fall - R.T0)
                                                         - 0.008e-12 * 1.8 ** 2) * 1e12)


def test_windows_hold_the_convention_and_the_edge():
    t_fall, t_end = R.windows(X)
    ramp = 0.122474e-9 / 0.6
    assert t_fall - R.T0 - ramp == pytest.approx(8 * (11e3 * 0.008e-12 + 20e-12) + 1e-9)
    slow = R.Copy("udon_sc_hd__nor3_1", "Y", "A", (), 1.5, 0.13, 1.0, 3.4)
    t_fall, _ = R.windows(slow)
    assert t_fall - R.T0 - 1.5e-9 / 0.6 == pytest.approx(6 * 3.4e-9 + 0.5e-9)


def test_read_copy_fails_closed():
    with pytest.raises(eda.ToolFailed, match="does not switch"):
        R.read_copy(_log(0, _copy_vals(swing=(1.8, 1.2))), 0, X, TT)
    same = _copy_vals()
    same[("a", "f")], same[("b", "f")], same[("s", "f")] = 1.8, 0.0, -60e-12
    with pytest.raises(eda.ToolFailed, match="both input edges"):
        R.read_copy(_log(0, same), 0, X, TT)
    vals = _copy_vals()
    del vals[("q", "f")]
    with pytest.raises(eda.ToolFailed):
        R.read_copy(_log(0, vals), 0, X, TT)
    failed = _log(0, _copy_vals()).replace("d0r = 5.000000e-11", "d0r failed")
    with pytest.raises(eda.ToolFailed):
        R.read_copy(failed, 0, X, TT)


def test_dc_deck_states_and_reading():
    sub = R.Sub("udon_sc_hd__nand2_1", "n.spice", (("Y", "Y"),))
    items = [("udon_sc_hd__nand2_1#0", sub, ["A", "B"], {"Y": "Y"})]
    log = "".join(f"lk0_{s} = {-(s + 1) * 1e-12:e}\nv0_Y_{s} = {1.8 if s < 3 else 0.0}\n" for s in range(4))
    got = R.read_dc(log, items, TT)["udon_sc_hd__nand2_1#0"]
    assert got["inputs"] == ["A", "B"]
    assert got["levels"] == {"Y": "1110"}
    assert got["leak"][3] == pytest.approx(4e-12 * 1.8 * 1e9)


def test_an_empty_point_list_fails(tmp_path, capsys):
    f = tmp_path / "points.json"
    f.write_text(json.dumps({"about": "none", "points": []}))
    with pytest.raises(InputError, match="holds no entry"):
        R.plan_points([R.Plan(TT)], f, tmp_path)
    assert R.main(["--families", "--other-corners", "--points", str(f)]) == 2
    assert "holds no entry" in capsys.readouterr().err


def test_bad_input_is_one_line_and_exit_2(tmp_path, capsys):
    f = tmp_path / "points.json"
    f.write_text(json.dumps({"points": [{"lib": "udon_sc_hd__tt_025C_1v80.lib", "cell": "udon_sc_hd__inv_1"}]}))
    assert R.main(["--families", "--lib-dir", str(tmp_path), "--points", str(f)]) == 2
    assert R.main(["--families", "nonesuch"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 2 and all(x.startswith("resim_entries: ") for x in err)
    bad = tmp_path / "bad.lib"
    bad.write_text(LIB.replace("value : 0.01;", "value : 0.0x1;"))
    with pytest.raises(InputError, match="bad.lib"):
        R.read_lib(bad)


def test_resim_points_with_no_entry_fail(tmp_path, capsys):
    from characterization import resim
    f = tmp_path / "points.json"
    f.write_text(json.dumps({"points": []}))
    assert resim.main(["--points", str(f)]) == 2
    assert "holds no entry" in capsys.readouterr().err


def test_groups_keep_like_windows_together():
    fast = [R.Copy("c", "Y", "A", (), 0.12, 0.0005, 0.02, 0.03) for _ in range(3)]
    slow = [R.Copy("c", "Y", "A", (), 1.5, 0.13, 0.8, 1.5) for _ in range(3)]
    groups = R.group_copies(fast + slow, 2, kb=lambda x: 100.0)        # copies that cost more than a model load
    assert len(groups) >= 2 and all(len({x.slew_ns for x in g}) == 1 for g in groups)
    assert sorted(len(g) for g in R.group_copies(fast, 1, kb=lambda x: 1.0)) == [3]   # cheap copies share a deck
