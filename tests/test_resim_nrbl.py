"""characterization.nrbl.resim_nrbl without ngspice (issue 34): pin capacitance rows, the min_pulse_width walk
verdict, the register subcircuit and deck of the min_pulse_width check, and the damaged-copy control, on
synthetic numbers."""
import re

import pytest

from characterization.nrbl import register, resim_nrbl as N
from udon_audit.errors import InputError

STAGE, MIRR, IN = (register.full(c) for c in ("nrbl_stage", "nrbl_stage_mirrored", "nrbl_in"))


def lib():
    g = lambda v: ((), (), [[v]])
    groups = {("Q", "CK", "rising_edge", "cell_rise"): g(0.29), ("Q", "CK", "rising_edge", "rise_transition"): g(1.59),
              ("Q", "CK", "falling_edge", "cell_fall"): g(0.25), ("Q", "CK", "falling_edge", "fall_transition"): g(1.14),
              ("SO", "CK", "rising_edge", "cell_rise"): g(1.20), ("SO", "CK", "rising_edge", "cell_fall"): g(1.23),
              ("CK", "CK", "min_pulse_width", "rise_constraint"): g(16.32)}
    return {STAGE: {"pins": {"CK": 0.00107, "CKB": 0.00172, "D": 0.01055}, "groups": dict(groups)},
            MIRR: {"pins": {"CK": 0.00107, "CKB": 0.00172, "D": 0.01055}, "groups": dict(groups)},
            IN: {"pins": {"CK": 0.00055, "D": 0.00047}, "groups": {}}}


@pytest.mark.parametrize("factor, ok", [(1.0, True), (1.09, True), (0.91, True), (1.12, False), (2.0, False),
                                        (0.5, False)])
def test_pin_capacitance_within_ten_percent(factor, ok):
    assert N._cap_row(lib(), STAGE, "D", 0.01055 * factor)["ok"] is ok


def test_pin_capacitance_floor_and_a_missing_pin():
    assert N._cap_row(lib(), IN, "D", 0.00047 + 0.9 * N.CAP_FLOOR)["ok"]
    with pytest.raises(InputError):
        N._cap_row(lib(), IN, "R", 0.001)
    assert N.cap_cases(lib()) == [("nrbl_stage", "CK"), ("nrbl_stage", "CKB"), ("nrbl_stage", "D"),
                                  ("nrbl_stage_mirrored", "CK"), ("nrbl_stage_mirrored", "CKB"),
                                  ("nrbl_stage_mirrored", "D"), ("nrbl_in", "CK"), ("nrbl_in", "D")]


def test_pin_cap_subtracts_the_dc_current():
    v = {"cq0": -2.2e-17 - 1e-12 * N.CAP_WIN, "ca0": -1e-12, "cb0": -1e-12}
    assert N.pin_cap(v, 0) == pytest.approx(2.2e-17 / N.CAP_DV * 1e12)


def _walk(up, down, vclk=1.8, w=0):
    v = {f"pk{t}{w}_{k}": (0.95 if ok else 0.6) * vclk for t, ok in (("p", up), ("m", down))
         for k in range(1, N.MPW_STAGES + 1)}
    return v


def test_min_pulse_width_needs_a_walk_above_and_none_below():
    for up, down, ok in ((True, False, True), (True, True, False), (False, False, False)):
        rows = N._mpw_rows(lib(), _walk(up, down), 1.8)
        assert [r["ok"] for r in rows] == [ok, ok]
    v = _walk(True, False)
    v[f"pkp0_{N.MPW_STAGES}"] = 0.89 * 1.8                     # the last stage short of 90 %: no walk
    assert not N.walks(v, "p0_", 1.8)


def test_min_pulse_width_of_each_cell_at_its_own_value():
    L = lib()
    L[MIRR]["groups"][("CK", "CK", "min_pulse_width", "rise_constraint")] = ((), (), [[32.64]])
    assert N.mpw_widths(L) == [16.32, 32.64]
    v = {**_walk(True, False, w=0), **_walk(True, True, w=1)}      # the doubled value walks at 0.9 x too
    assert [r["ok"] for r in N._mpw_rows(L, v, 1.8)] == [True, False]


def _rows():
    L = lib()
    rows = [N._row(L, STAGE, 3, t, tab, val * 1e-9) for (t, tab), val in (
        (("rising_edge", "cell_rise"), 0.29), (("rising_edge", "rise_transition"), 1.59),
        (("falling_edge", "cell_fall"), 0.25), (("falling_edge", "fall_transition"), 1.14))]
    rows += [N._row(L, STAGE, 3, "rising_edge", tab, val * 1e-9, pin="SO")
             for tab, val in (("cell_rise", 1.20), ("cell_fall", 1.23))]
    rows.append(N._cap_row(L, STAGE, "D", 0.0105))
    rows += N._mpw_rows(L, _walk(True, False), 1.8)
    return rows


def test_control_doubled_and_halved_entries_fail():
    ctl = N.control(_rows())
    for d in ("x2", "x0.5"):
        assert all(c for r, dd, c in ctl if dd == d), [(r["table"], c) for r, dd, c in ctl if dd == d]
    swaps = {(r["table"], c) for r, d, c in ctl if d == "swap"}
    assert ("rising_edge cell_rise", True) in swaps and ("falling_edge fall_transition", True) in swaps
    assert ("SO rising_edge cell_rise", False) in swaps            # 1.20 against 1.23 ns: too close to tell apart


def test_control_of_min_pulse_width_follows_the_walks():
    rows = [r for r in _rows() if r["table"] == "CK min_pulse_width"]
    ctl = {(d, c) for r, d, c in N.control(rows)}
    assert ctl == {("x2", True), ("x0.5", True)}
    low = [dict(r, walks=(True, True)) for r in rows]               # walks at 0.9 x as well: halving not shown
    assert {(d, c) for r, d, c in N.control(low)} == {("x2", True), ("x0.5", False)}
    high = [dict(r, walks=(False, False)) for r in rows]            # no walk at 1.1 x: doubling not shown
    assert {(d, c) for r, d, c in N.control(high)} == {("x2", False), ("x0.5", True)}


def _nets(tmp_path):
    ports = {"nrbl_in": "D CK Q VGND VNB VPB VPWR", "nrbl_stage": "D CK CKB Q SO VGND VNB VPB VPWR",
             "nrbl_stage_mirrored": "D CK CKB Q SO VGND VNB VPB VPWR", "nrbl_end": "D R VGND VNB VPB VPWR"}
    out = {}
    for c, p in ports.items():
        f = tmp_path / f"{c}.spice"
        f.write_text(f".subckt {register.full(c)} {p}\n.ends\n")
        out[c] = f
    return out


def test_min_pulse_width_deck_clocks_both_registers(tmp_path):
    d = N.mpw_deck(_nets(tmp_path), "tt", [16.32])
    assert d.count(" nrblreg\n") == 2 and ".subckt nrblreg phi1 phi2 sin vpwr o1" in d
    sub = d[d.index(".subckt nrblreg"):d.index(".ends\n", d.index(".subckt nrblreg"))]
    assert not re.search(r"^V|^\.include", sub, re.M)
    assert len(re.findall(r"^\.meas tran pk[pm]0_\d+ max", d, re.M)) == 2 * N.MPW_STAGES
    assert N.mpw_deck(_nets(tmp_path), "tt", [16.32, 30.0]).count(" nrblreg\n") == 4
    with pytest.raises(InputError, match="shorter than a clock ramp"):
        N.mpw_deck(_nets(tmp_path), "tt", [1.0])


def test_pin_capacitance_copies_hold_every_other_pin_at_zero(tmp_path):
    text, meas = N.cap_copies(_nets(tmp_path), [("nrbl_stage", "D")])
    assert re.search(r"^Vcp0_D \S+ 0 pwl\(", text, re.M)
    assert all(re.search(rf"^Vcp0_{p} \S+ 0 0$", text, re.M) for p in ("CK", "CKB", "Q", "SO"))
    assert "integ i(Vcp0_D)" in meas
    with pytest.raises(InputError):
        N.cap_copies(_nets(tmp_path), [("nrbl_end", "CK")])
