"""Every pick of a largest, smallest or worst value that is judged, reported (README spans, reports,
datasheets) or written to Liberty or a view, held to the right extreme (issue 35).

Each test gives its function unequal inputs in both orders and checks the extreme it picks, and where the
function says where the extreme is (a device, a cell, a table point), that place. Where the figure is also
in committed data, the figure is recomputed here from the data itself.

The inventory at the end (PICKS) names every min()/max() call, .min()/.max() and sorted(...)[0]/[-1] of the
project's Python, per function: the tests that hold it, or why it is not a figure. A new pick fails
test_every_pick_is_in_the_inventory until it is listed, and test_each_pick_fails_its_tests_when_min_and_max_
change_places exchanges min and max in each listed pick, one at a time (in memory, on the function
recompiled from its source), and requires one of its tests to fail. Tests named in PICKS take no fixtures."""
import ast
import importlib
import json
import re
import statistics
import tempfile
from contextlib import contextmanager
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

import pytest

import test_seqresim as seqresim_tests

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "cells" / "views" / "lib"


def both(xs):
    """The inputs in their order and reversed (a list or the items of a dict)."""
    if isinstance(xs, dict):
        return [dict(xs), dict(reversed(list(xs.items())))]
    return [list(xs), list(reversed(xs))]


# ---------------------------------------------------------------- README figures and the unmet list
def test_oxide_figure_is_the_largest_voltage_and_its_device():
    from flow import figures
    for stress in both({"nrbl_stage XCB": {"v": 1.36}, "nrbl_stage XISO": {"v": 1.84}, "nrbl_in XA": {"v": 0.9}}):
        d = SimpleNamespace(json=lambda name, s=stress: {"corners": {"tt": {"stress": s}}})
        assert figures.f_oxide(d, "tt") == "1.84 V (nrbl_stage XISO)"


def test_oxide_over_rating_is_the_largest_excess_and_its_device():
    """The largest v - rating, not the largest v: XG (5.1 V of 5.5) is the highest voltage, XISO the most over."""
    from flow import measures
    for stress in both({"nrbl_stage XISO": {"v": 1.99, "rating": 1.95}, "nrbl_stage XCB": {"v": 1.90, "rating": 1.95},
                        "nrbl_end XG": {"v": 5.1, "rating": 5.5}}):
        ctx = SimpleNamespace(json=lambda rel, s=stress: {"corners": {"ff": {"stress": s}}})
        over, text = measures.nrbl_oxide_over_v(ctx, "ff")
        assert over == pytest.approx(0.04) and text.startswith("+0.040 V (nrbl_stage XISO: 1.990 V")


def test_ppa_range_runs_from_the_smallest_to_the_largest_difference():
    from flow import figures
    rows = {"a1": (90.0, 100.0), "b2": (105.0, 100.0), "c3": (120.0, 100.0), "d4": (99.0, 100.0)}
    for cells in both(list(rows)):
        d = SimpleNamespace(ppa={c: {"ours": {"fo4_ps": o}, "kit_pex": {"fo4_ps": k}} for c, (o, k) in rows.items()})
        assert figures.f_ppa_range(d, "fo4_ps", " ".join(cells)) == "-10.0 % (a1) to +20.0 % (c3)"


def test_yield_quartiles():
    from flow import yield_reports
    xs = [0.91, 0.8177, 0.95, 0.99, 0.85, 0.93, 0.97, 0.88, 0.9938, 0.90, 0.86, 0.96]
    for order in both(xs):
        q = yield_reports.quartiles(order)
        assert (q["min"], q["p10"], q["max"]) == (0.8177, 0.85, 0.9938) and q["median"] == pytest.approx(0.92)


def _readme_spans(name):
    text = (ROOT / "README.md").read_text()
    return [(m[1].split(" | "), m[2]) for m in re.finditer(r"<!--fig (.*?)-->(.*?)<!--/fig-->", text)
            if m[1].split(" | ")[0] == name]


def test_readme_oxide_spans_are_the_largest_of_the_nrbl_report():
    nrbl = json.loads((ROOT / "reports" / "nrbl.json").read_text())
    spans = _readme_spans("oxide")
    assert len(spans) >= 2
    for (_, corner), text in spans:
        stress = nrbl["corners"][corner]["stress"]
        top = max(x["v"] for x in stress.values())
        m = re.fullmatch(r"(\S+) V \((.+)\)", text)
        assert m and float(m[1]) == round(top, 2) and stress[m[2]]["v"] == top, (corner, text)


def test_readme_ppa_ranges_are_the_extremes_of_the_ppa_report():
    from flow import figures
    ppa = {r["ours"]["cell"].split("__")[1]: r for r in json.loads((ROOT / "reports" / "ppa.json").read_text())}
    spans = _readme_spans("ppa_range")
    assert len(spans) >= 2
    for (_, field, cells), text in spans:
        pct = {c: 100 * (ppa[c]["ours"][field] / ppa[c]["kit_pex"][field] - 1) for c in figures._cells(cells)}
        lo, hi = min(pct.values()), max(pct.values())
        m = re.fullmatch(r"(\S+) % \((\S+)\) to (\S+) % \((\S+)\)", text)
        assert m and float(m[1]) == round(lo, 1) and float(m[3]) == round(hi, 1), (field, text)
        assert pct[m[2]] == lo and pct[m[4]] == hi, (field, text)


def test_yield_report_of_our_cells_states_the_extremes_of_its_cells():
    """reports/yield_udon.json lists every cell: its min, p10, median and max are those of the rows."""
    d = json.loads((ROOT / "reports" / "yield_udon.json").read_text())
    assert d["cells"] == len(d["cells_listed"])
    for key, col, nd in (("score", "score", 2), ("margin_share", "M", 4)):
        xs = sorted(r[col] for r in d["cells_listed"])
        assert d[key]["min"] == xs[0] and d[key]["max"] == xs[-1] and d[key]["p10"] == xs[len(xs) // 10], key
        assert d[key]["median"] == pytest.approx(statistics.median(xs), abs=10 ** -nd), key


# ---------------------------------------------------------------- Liberty
def test_output_limits_are_the_largest_transition_and_load():
    from characterization import libformat
    rise, fall = [[0.02, 0.3, 1.1], [0.05, 0.4, 1.3]], [[0.01, 0.2, 0.9], [0.03, 0.25, 0.8]]
    for tables in both([rise, fall]):
        assert libformat.max_transition(tables) == 1.3
    for loads in both([0.0005, 0.013, 0.0017, 0.13]):
        assert libformat.max_capacitance(loads) == 0.13


def _stated(text, attr):
    """Values of `attr` in the output pin of a written cell (the input pins state max_transition 1.5)."""
    out = text[text.index('direction : "output"'):]
    return [float(v) for v in re.findall(rf"\b{attr} : ([-0-9.e]+);", out)]


def _tables(rise_peak, fall_peak):
    base = [[0.01, 0.1, 0.5], [0.02, 0.2, 0.6]]
    return {"rise_transition": [base[0], base[1][:2] + [rise_peak]], "fall_transition": [base[0], [fall_peak, 0.2, 0.6]],
            "cell_rise": base, "cell_fall": base, "rise_power": base, "fall_power": base}


def test_core_liberty_writer_states_the_largest_transition_and_load():
    from characterization import libformat, nldm
    from characterization.cellset import select
    (cell,) = select(["nand2_1"])
    for peaks in both([(1.2, 0.7), (0.9, 1.4)]):        # the largest in B's fall table, then in A's
        arcs = [nldm.Arc(p, {}, "negative_unate", _tables(*pk), {"rise": 0.002, "fall": 0.002})
                for p, pk in zip(cell.inputs, peaks)]
        d = nldm.CellData(cell, None, (0.01, 0.5), (0.0005, 0.0017, 0.0101), arcs,
                          {s: 1.0 for s in nldm.states(cell)})
        text = libformat.cell_group(d, 3.75)
        assert _stated(text, "max_transition") == [1.4] and _stated(text, "max_capacitance") == [0.0101]


def test_seq_liberty_writer_states_the_largest_transition_and_load():
    from characterization import seqlib
    for peaks in both([(1.2, 0.7), (0.9, 1.4)]):
        arcs = [{"tables": _tables(*pk), "related": "CLK", "sense": "non_unate", "type": t}
                for pk, t in zip(peaks, ("rising_edge", "clear"))]
        text = seqlib._output_pin(None, {"arcs": arcs, "slews": [0.01, 0.5], "loads": [0.0005, 0.0017, 0.0101]})
        assert _stated(text, "max_transition") == [1.4] and _stated(text, "max_capacitance") == [0.0101]


def test_committed_liberty_output_limits_are_the_largest_of_their_tables():
    """Every output pin of the committed Liberty files that states max_transition / max_capacitance states
    the largest entry of its rise/fall_transition tables and the largest load of their index."""
    from udon_audit.liberty import read_tree
    nums = lambda s: [float(x) for x in s.split(",")]
    checked = 0
    for f in sorted(LIB.glob("*.lib")):
        for cell in (c for lib in read_tree(f).groups for c in lib.groups if c.kind == "cell"):
            for pin in (p for p in cell.groups if p.kind == "pin" and p.attr("direction") == "output"):
                tabs = [dict(t.complex) for g in pin.groups if g.kind == "timing" for t in g.groups
                        if t.kind in ("rise_transition", "fall_transition") and "index_2" in dict(t.complex)]
                if pin.attr("max_transition") is None and not tabs:
                    continue
                where = f"{f.name} {cell.args[0]} {pin.args[0]}"
                assert tabs and float(pin.attr("max_transition")) == max(v for t in tabs for r in t["values"]
                                                                         for v in nums(r)), where
                assert float(pin.attr("max_capacitance")) == max(v for t in tabs for v in nums(t["index_2"][0])), where
                checked += 1
    assert checked > 100


def test_seq_constraint_table_takes_the_largest_value_of_each_point():
    """Several searches at one table point (e.g. Q rising and falling): the table holds the largest value
    found; a search that found no value does not count."""
    from characterization import seqchar
    found = {"a0": ("value", 0.11), "b0": ("value", 0.31), "a1": ("value", -0.05), "b1": ("value", -0.02),
             "a2": ("value", 0.2), "b2": ("none", 9.0)}
    searches = [SimpleNamespace(pin="D", related="CLK", ttype="setup_rising", table="rise_constraint", index=(k,),
                                tag=f"{s}{k}") for k in range(3) for s in "ab"]
    for order in both(searches):
        assert seqchar.constraint_tables(order, found) == {"D|CLK|setup_rising|rise_constraint": [0.31, -0.02, 0.2]}


def test_liberty_compare_tolerance_is_relative_to_the_larger_number():
    """0.1 % of the larger of the two: 1.0010005 is within it of 1.0 (0.1 % of 1.0 alone would not be);
    near zero the floor: 1e-6 apart passes however small both are."""
    from characterization import libformat
    for near, far in (([1.0, 1.0010005], [1.0, 1.0010015]), ([1e-9, 1.0e-6], [1e-9, 1.002e-6])):
        assert all(libformat.close(x, y) for x, y in both(near))
        assert not any(libformat.close(x, y) for x, y in both(far))


def test_physical_decap_leakage_is_never_below_zero():
    """A decap's supply power (nW) is written as its leakage, a negative measurement as 0."""
    from characterization import physical as P
    for pw in both([0.7, -0.5]):
        r = {f"pw_{s}": v for s, v in zip(P.DECAPS, pw)}
        r.update({f"leak_{P.DIODE}": 1.0, f"cpin_{P.DIODE}": 1.0})
        text = P.liberty("tt_025C_1v80", r)
        leak = [float(x) for x in re.findall(r"^\s*cell_leakage_power : (\S+);", text, re.M)]
        assert leak[:2] == [max(v, 0.0) for v in pw]


# ---------------------------------------------------------------- reports, datasheets, views
def _seq_data(setup, hold):
    z = [[0.0] * 7 for _ in range(7)]
    con = {f"D|CLK|{k}_rising|{e}_constraint": [[v] + [0.0] * 2] + [[0.0] * 3] * 2
           for k, vals in (("setup", setup), ("hold", hold)) for e, v in zip(("rise", "fall"), vals)}
    tables = {t: z for t in ("cell_rise", "cell_fall", "rise_power", "fall_power")}
    return {"arcs": [{"type": "rising_edge", "tables": tables}],
            "constraints": con, "clock_power": {"rise_power": [0.0] * 7, "fall_power": [0.0] * 7},
            "leakage": [{"nw": 1.0}], "caps": {"CLK": {"rise": 0.001, "fall": 0.001}}}


def test_seq_setup_and_hold_figures_are_the_worse_data_edge():
    from characterization import seqppa
    from characterization.seqcells import Seq
    s = Seq("dfxtp_1", "CLK")
    for setup, hold in zip(both([0.12, 0.27]), both([-0.04, -0.09])):
        f = seqppa.figures(s, _seq_data(setup, hold), 20.0)
        assert (f["setup"], f["hold"]) == (0.27, -0.04)


def test_seq_datasheet_recovery_and_removal_are_the_largest_entries():
    from characterization import seqppa
    table = [[0.10, 0.12, 0.08], [0.21, 0.19, 0.11], [0.05, 0.02, 0.17]]
    for rows in both(table):
        assert seqppa.largest(rows) == seqppa.largest([r[::-1] for r in rows]) == 0.21


def _seq_tt():
    from characterization import libformat
    return libformat.read_cells(LIB / "udon_sc_hd_seq__tt_025C_1v80.lib")


def test_seq_report_setup_and_hold_are_the_worse_edge_in_the_liberty():
    """reports/ppa_seq.md, ours: setup and hold are the larger of the rise and fall constraint at the
    smallest slews (entry [0][0]) of the committed tt Liberty."""
    lib = _seq_tt()
    text = (ROOT / "reports" / "ppa_seq.md").read_text()
    sections = re.findall(r"^## (\S+) vs .*?\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    assert len(sections) >= 5
    for short, body in sections:
        groups = lib[f"udon_sc_hd__{short}"]["groups"]
        for kind in ("setup", "hold"):
            worst = max(v[2][0][0] for k, v in groups.items() if k[0] == "D" and k[2].startswith(kind + "_"))
            assert re.search(rf"^\| {kind} ns \| (\S+) \|", body, re.M)[1] == f"{worst:.4f}", (short, kind)


def test_seq_datasheet_recovery_and_removal_are_the_largest_in_the_liberty():
    lib, n = _seq_tt(), 0
    for name, cell in lib.items():
        for k, v in cell["groups"].items():
            if k[2] in ("recovery_rising", "removal_rising"):
                sheet = (ROOT / "cells" / "datasheets" / f"{name}.md").read_text()
                assert f"{k[2].split('_')[0]} {max(map(max, v[2])):.4f} ns" in sheet, (name, k)
                n += 1
    assert n >= 2


def test_core_datasheets_state_the_largest_load_of_the_liberty():
    from characterization import libformat
    lib = libformat.read_cells(LIB / "udon_sc_hd__tt_025C_1v80.lib")
    sheets = sorted((ROOT / "cells" / "datasheets").glob("udon_sc_hd__*.md"))
    stated = {f.stem: re.search(r"max load (\S+) pF", f.read_text()) for f in sheets}
    stated = {c: float(m[1]) for c, m in stated.items() if m}
    assert len(stated) > 20
    for cell, load in stated.items():
        lib_cell = lib.get(cell) or libformat.read_cells(LIB / "udon_sc_hd_clocking__tt_025C_1v80.lib")[cell]
        assert load == round(max(v for a in lib_cell["arcs"].values() for v in a["cell_rise"][1]), 4), cell


def test_datasheet_max_load_is_the_largest_load():
    from characterization import datasheet
    for loads in both([0.0005, 0.0017, 0.0101, 0.0033]):
        assert datasheet.max_load({"cell_rise": ([0.01, 0.5], loads, [])}) == 0.0101


def test_seq_verilog_limit_is_the_largest_table_and_never_negative():
    """$setuphold and the like: the larger of the rise and fall tables at the point read, 0 when both are < 0."""
    from characterization import seqverilog
    idx = (0.01, 0.1224745, 0.5)

    def limit(rise, fall):
        tables = {"rise_constraint": rise, "fall_constraint": fall}
        groups = {("D", "CLK", "setup_rising", t): (idx, idx, [[v] * 3] * 3) for t, v in tables.items()}
        return seqverilog.constraint({"tt": {"c": {"groups": groups}}}, "tt", "c", "D", "CLK", "setup_rising")
    for rise, fall in both([0.12, 0.3]):
        assert limit(rise, fall) == pytest.approx(0.3)
    for rise, fall in both([-0.12, -0.3]):
        assert limit(rise, fall) == 0.0


def test_resim_report_names_the_largest_deviation_and_where():
    from characterization import resim
    rows = [("udon_sc_hd__inv_1", [3, 3], 0.012), ("udon_sc_hd__buf_2", [6, 0], 0.071),
            ("udon_sc_hd__inv_4", [0, 6], 0.03)]
    for order in both(rows):
        res = [{"cell": c, "rows": [{"table": "cell_rise", "point": p, "err": e, "ok": True}]} for c, p, e in order]
        md = resim.summary_md(res, SimpleNamespace(corner="tt"), [])
        assert "| cell_rise | 3 | 7.10 % | buf_2 (6, 0) | 2 | 0 |" in md


@contextmanager
def _deck_caught():
    """eda.ngspice replaced: the deck text is kept (box["deck"]) and the run stops there."""
    box = {}

    def keep(text, **kw):
        box["deck"] = text
        raise RuntimeError("deck kept")
    with mock.patch("udon_audit.eda.ngspice", keep):
        yield box


def test_resim_deck_runs_to_the_latest_end_at_the_finest_step():
    """One deck for several points: its .tran runs to the latest end of any point at the step of the
    fastest output edge (a twentieth of it, at least 0.25 ps)."""
    from characterization import nldm, resim
    from characterization.cellset import select
    (cell,) = select(["inv_1"])
    arc = nldm.arcs_of(cell)[0]
    net = ROOT / "cells" / "cdl" / f"{cell.name}.cdl"
    points = [(0.01, 0.0005, 0.2), (1.5, 0.05, 0.02)]
    end = max(nldm.timing(cell, s * 1e-9, ld * 1e-12)[2] for s, ld, _ in points)
    for order in both(points):
        with _deck_caught() as box, pytest.raises(RuntimeError, match="deck kept"):
            resim.simulate_points(cell, net, _corner(), arc, order)
        assert re.search(r"^\.tran (\S+) (\S+)$", box["deck"], re.M).groups() == ("1e-12", f"{end:.6g}")


def _corner():
    from characterization.corners import corner
    return corner("tt_025C_1v80")


def test_resim_takes_the_step_from_the_shorter_transition_of_the_point():
    from characterization import libformat, resim
    from characterization.cellset import select
    (cell,) = select(["inv_1"])
    lib = libformat.read_cells(LIB / "udon_sc_hd__tt_025C_1v80.lib")[cell.name]
    for rise, fall in both([0.031, 0.087]):
        groups = dict(lib["groups"])
        for t, v in (("rise_transition", rise), ("fall_transition", fall)):
            key = ("Y", "A", "combinational", t)
            rows = [list(r) for r in groups[key][2]]
            rows[3][3] = v
            groups[key] = (*groups[key][:2], rows)
        got = {}

        def sim(cell_, net, c, arc, pts):
            got["edges"] = [p[2] for p in pts]
            return [{t: 1.0 for t in resim.CHECKED} for _ in pts]
        with mock.patch.object(resim, "simulate_points", sim):
            resim.resim_cell(cell, {cell.name: {**lib, "groups": groups}}, _corner(), netlist="x")
        assert got["edges"] == [0.031]


def test_seq_sequence_check_reports_the_largest_settled_current():
    from characterization import seqsim
    from characterization.seqcells import Seq
    s = Seq("dfxtp_1", "CLK")
    for cur in both([2e-7, -5e-7, 1e-7]):
        log = "\n".join(f"q0_{k} = 1.79\ni0_{k} = {i:g}" for k, i in enumerate(cur))
        r = seqsim.judge(0, s, [1, 1, 1], log, 1.8)
        assert r["ok"] and r["max_static_ua"] == pytest.approx(0.5)


# ---------------------------------------------------------------- NRBL acceptance
def _stage_nets(tmp):
    """One-device cells (tests/test_gate_limits.py CELL_DEVICE) written to tmp."""
    from characterization.nrbl import register
    from test_gate_limits import CELL_DEVICE
    nets = {}
    for c, dev in CELL_DEVICE.items():
        ports = register.eda.subckt_ports(register.schematic_netlists()[c], register.full(c))
        nets[c] = Path(tmp) / f"{c}.spice"
        nets[c].write_text(f".subckt {register.full(c)} {' '.join(ports)}\n{dev}\n.ends\n")
    return nets


def _stress(**waves):
    """Oxide stress of a 2-stage register of one-device cells: every node 0 V over 4 samples but `waves`.
    Each stage's device XB has its gate on the stage clock, drain on its output, source on its precharge node."""
    from characterization.nrbl import stress
    names = ["phi1", "phi2", "sin", "vpwr", "o1", "o2", "b1", "b2", "b3"]
    tab = {"time": [0.0, 1e-6, 2e-6, 3e-6], **{f"v({n})": waves.get(n, [0.0] * 4) for n in names}}
    with tempfile.TemporaryDirectory() as tmp:
        return stress.device_stress(tab, _stage_nets(tmp), 2)


def test_oxide_stress_is_the_largest_over_the_run_and_the_instances():
    """Stage 1's device at 1.0 V (t = 1 us), stage 2's at 1.5 V (t = 3 us), and the other way round: the role
    carries the larger, with the instance and time where it is."""
    for (v1, v2), (where, t) in zip(both([1.0, 1.5]), (("s2", 3.0), ("s1", 1.0))):
        s = _stress(o1=[0.0, v1, 0.0, 0.0], o2=[0.0, 0.0, 0.0, v2])["nrbl_stage XB"]
        assert (s["v"], s["where"], s["time_us"]) == (1.5, where, t)


def test_oxide_stress_takes_the_larger_of_drain_and_source():
    for d, s in both([0.8, 1.3]):
        assert _stress(o1=[0.0, d, 0.0, 0.0], b1=[0.0, s, 0.0, 0.0])["nrbl_stage XB"]["v"] == 1.3


def test_window_max_is_the_highest_value_in_the_window():
    from characterization.nrbl import judge
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    for v in both([0.0, 0.4, 2.0, 1.0, 0.0]):
        assert judge.window_max(t, v, (0.5, 3.5)) == 2.0
    assert judge.window_max(t, [0.0, 1.0, 3.0, 1.0, 0.0], (1.5, 1.75)) == pytest.approx(2.5)   # no sample inside


def test_walk_reports_the_lowest_own_output():
    from characterization.nrbl import judge
    from test_nrbl_unit import N, T, table
    for hi, lo in both([1.8, 1.65]):
        r = judge.judge(table(lambda k, ph: (hi if k % 2 else lo) if k == ph else 0.0), T, N)
        assert r["pass"] and r["min_swing"] == pytest.approx(1.65 / 1.8)


def test_walk_reports_the_highest_other_output():
    from characterization.nrbl import judge
    from test_nrbl_unit import N, T, table
    for a, b in both([0.3, 0.6]):
        level = lambda k, ph: 1.8 if k == ph else a if k == ph + 1 else b if k == ph + 2 else 0.0
        r = judge.judge(table(level), T, N)
        assert r["pass"] and r["worst_other"] == pytest.approx(0.6 / 1.8)


def test_walk_reports_the_highest_other_output_after_its_turn():
    """Nothing else in the stage phases: output 2 at 0.5 V two phases after its turn (below Vclk / 2)."""
    from characterization.nrbl import judge
    from test_nrbl_unit import N, T, table
    r = judge.judge(table(lambda k, ph: 1.8 if k == ph else 0.5 if (k, ph) == (2, N + 2) else 0.0), T, N)
    assert r["pass"] and r["worst_other"] == pytest.approx(0.5 / 1.8)


def test_walk_reports_the_highest_boot_node():
    from characterization.nrbl import judge
    from test_nrbl_unit import N, T, table
    for g, b in both([2.8, 3.1]):
        tab = table()
        tab["v(xs2.g)"] = [g if i == 4 else 1.0 for i in range(len(tab["time"]))]
        tab["v(b3)"] = [b if i == 7 else x for i, x in enumerate(tab["v(b3)"])]
        assert judge.judge(tab, T, N)["boot_max"] == 3.1


def test_log_bisection_narrows_to_its_ratio_either_way():
    from characterization.nrbl import search
    lo, hi, steps = search.bisect(lambda x: x <= 3.0, 1.0, 100.0, 1.25, log=True)
    assert lo <= 3.0 < hi and hi / lo <= 1.25 and steps > 0
    lo, hi, steps = search.bisect(lambda x: x >= 3.0, 100.0, 1.0, 1.25, log=True)
    assert hi < 3.0 <= lo and lo / hi <= 1.25 and steps > 0


def test_overlap_bracket_is_the_largest_pass_and_the_smallest_failure():
    from characterization.nrbl import search
    sweep = [{"overlap_ns": ov, "pass": ov < 100} for ov in (0.0, 10.0, 50.0, 250.0, 500.0)]
    for order in both(sweep):
        assert search.sweep_bracket(order) == (50.0, 250.0)
        assert search.min_gap(None, None, [p for p in order if p["pass"]])["min_gap_ns"] == -50.0


def test_ff_study_lowest_nodes_and_largest_drift():
    from characterization.nrbl import ff_study
    n = 2
    for lows in both([-0.030, -0.045, 0.01, -0.002]):
        tab = {f"v({x})": [0.5, v, 1.0] for x, v in zip(("xs1.g", "xs2.g", "b1", "b2"), lows)}
        node = ("xs1.g", "xs2.g", "b1", "b2")[lows.index(-0.045)]
        assert ff_study.lowest_boot(tab, n) == (-45.0, node)
    for outs in both([-0.0125, 0.003]):
        assert ff_study.lowest_output_mv({"v(o1)": [1.8, outs[0]], "v(o2)": [outs[1], 1.7]}, n) == -12.5
    nom = {"stress": {"a": {"v": 1.90}, "b": {"v": 1.80}}}
    runs = [{"stress": {"a": {"v": 1.902}, "b": {"v": 1.80}}}, {"stress": {"a": {"v": 1.90}, "b": {"v": 1.79}}}]
    for finer in both(runs):
        assert ff_study.stress_drift(finer, nom) == pytest.approx(0.01)


def test_timing_period_takes_the_longest_low_gap():
    from characterization.nrbl.clocks import Timing
    for gap, stretch in both([20e-9, 1e-6]):
        t = Timing(vclk=1.8, th=5e-6, gap=gap, tr=2e-9, stretch=stretch)
        assert t.period == pytest.approx(2 * (5e-6 + 4e-9 + 1e-6))


# ---------------------------------------------------------------- pass/fail judges
def test_clkgen_judged_on_its_smallest_gap():
    from characterization import clkgen
    gaps = ("gap12", "gap21", "ckgap12", "ckgap21")
    for g in gaps:
        for low, high in both([140.0, 400.0]):
            r = {k: (low if k == g else high) for k in gaps}
            assert (clkgen.failures({"tt": r}) != []) is (min(r.values()) < 150.0), (g, r)


def test_tie_judged_on_its_larger_drop():
    from characterization import tie
    net = ROOT / "cells" / "cdl" / "udon_sc_hd__conb_1.cdl"
    for dhi, dlo in both([3.0, 25.0]):
        assert len(tie.failures({"tt": {"dhi": dhi, "dlo": dlo}}, net)) == 1
    assert tie.failures({"tt": {"dhi": 3.0, "dlo": 19.0}}, net) == []


def test_tap_distance_judged_at_the_diff_point_farthest_from_its_nearest_side():
    """A diff from 13.5 to 14.5 um in a 40 um cell (or its mirror image) reaches 14.5 um from its nearest
    side: a finding; one from 13.0 to 13.9 um does not."""
    from test_gate_limits import _wells
    w = 40000
    for a, b in ((13500, 14500), (w - 14500, w - 13500)):
        assert _wells((a, 500, b, 900), width=w) == ["wells.tap_distance"]
    for a, b in ((13000, 13900), (w - 13900, w - 13000)):
        assert _wells((a, 500, b, 900), width=w) == []


def test_lef_antenna_tolerance_is_the_larger_of_its_floor_and_its_share():
    """0.1 % of the GDS area or 1e-4 um2, whichever is larger: both cases within, both just past."""
    from udon_audit.checks import lef_gds
    for gds, lef, ok in ((1.0, 1.0009, True), (1.0, 1.0011, False), (0.01, 0.01009, True), (0.01, 0.01011, False)):
        pin = SimpleNamespace(name="A", use="SIGNAL", antenna_gate=lef, antenna_diff=0.5)
        with mock.patch.object(lef_gds.antenna, "pin_areas", lambda *a: {"A": (gds, 0.5)}):
            found = lef_gds._antenna(SimpleNamespace(layout=None, cell=lambda n: None),
                                     SimpleNamespace(pins={"A": pin}), "c", None)
        assert (found == []) is ok, (gds, lef)


def test_lef_reader_keeps_the_largest_antenna_area_and_orders_rect_corners():
    from udon_audit.lef import parse_lef
    base = ("MACRO m\n  PIN A\n    USE SIGNAL ;\n    {}\n    PORT\n      LAYER li1 ;\n        RECT {} ;\n    END\n"
            "  END A\nEND m\n")
    for lines in both(["ANTENNAGATEAREA 0.1 ;", "ANTENNAGATEAREA 0.3 LAYER met1 ;", "ANTENNAGATEAREA 0.2 ;"]):
        for rect in ("0.1 0.2 0.5 0.9", "0.5 0.9 0.1 0.2"):
            pin = parse_lef(base.format(" ".join(lines), rect)).macros["m"].pins["A"]
            assert pin.antenna_gate == 0.3 and pin.shapes("li1")[0].bbox == (0.1, 0.2, 0.5, 0.9)


def test_rank_worst_class_is_the_smallest_and_worst_cells_come_first():
    from udon_audit import rank
    cells = {"a": ["grid.pin_off_track", "magic:met5.2", "lef_gds.antenna_gate"],   # classes 4, 1, 3
             "b": ["lef_gds.antenna_gate", "grid.pin_off_track"]}                    # classes 3, 4
    for names in both(list(cells)):
        for flip in (False, True):
            rules = {c: cells[c][::-1] if flip else cells[c] for c in names}
            doc = {"cells": {c: {"checks": {"x": {"findings": [{"rule": r} for r in rs]}}} for c, rs in rules.items()}}
            assert [(r["cell"], r["worst"]) for r in rank.rank_cells(doc)] == [("a", 1), ("b", 3)]


def test_yield_rule_states_its_smallest_distance():
    from udon_audit import yield_report
    pairs = [[0, 0, 1, 1, 0.20], [0, 0, 1, 1, 0.15], [0, 0, 1, 1, 0.30]]
    for order in both(pairs):
        r = yield_report.relaxed_summary(order, 0.17)
        assert (r["pairs"], r["below_kit"], r["min_um"]) == (3, 1, 0.15)
    assert yield_report.relaxed_summary([], 0.17)["min_um"] is None


def _one_cut_strip(vertical):
    """A diffusion strip 1.0 x 0.29 um (or 0.29 x 1.0) with one licon, li1 over all of it."""
    import klayout.db as kdb
    from udon_audit import layers as L
    from udon_audit import yield_rules
    from udon_audit.yield_geom import CellLayers, connections
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("strip")
    box = (lambda x1, y1, x2, y2: kdb.Box(y1, x1, y2, x2)) if vertical else kdb.Box
    for lay, b in ((L.DIFF, (0, 0, 1000, 290)), (L.NSDM, (-200, -200, 1200, 490)), (L.LICON, (60, 60, 230, 230)),
                   (L.LI1, (-100, -100, 1100, 390))):
        c.shapes(ly.layer(*lay)).insert(box(*b))
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    [cn] = [cn for cn in connections(CellLayers(c), cuts["licon"], cuts["mcon"]) if cn.via == "licon"]
    return cn


def test_two_cuts_fit_if_moved_when_the_room_is_long_enough_either_way():
    """The room for the cut's centre runs along the strip: as long as two cuts at their spacing, either way."""
    for vertical in (False, True):
        cn = _one_cut_strip(vertical)
        assert cn.two_fit_moved is True, vertical


def test_room_if_the_li1_grows_takes_its_largest_enclosure():
    """One licon whose li1 ends at the cut, room for a second cut above it (centre y 0.485) if the li1 grows
    over both with its largest enclosure of licon (0.08, either order of the deck's pair): another li1 shape
    whose edge is 0.14 above the grown li1 (at y 0.79) takes that room away, one 0.21 above (0.86) does not.
    The same turned upside down (the room below the cut, centre y 0.515): the nearest centre of the stretch is
    its top end, where it was its bottom one."""
    import dataclasses
    import klayout.db as kdb
    from udon_audit import layers as L
    from udon_audit import yield_rules
    from udon_audit.yield_geom import CellLayers, connections
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    for li in both(list(cuts["licon"].enclosure["li"])):
        rules = dataclasses.replace(cuts["licon"], enclosure={**cuts["licon"].enclosure, "li": tuple(li)})
        for flip in (False, True):
            box = (lambda x1, y1, x2, y2: kdb.Box(x1, 1000 - y2, x2, 1000 - y1)) if flip else kdb.Box
            for y, fits in ((790, False), (860, True)):
                ly = kdb.Layout()
                ly.dbu = 0.001
                c = ly.create_cell("short_strap")
                for lay, b in ((L.DIFF, (0, 0, 420, 1000)), (L.NSDM, (-200, -200, 620, 1200)), (L.LICON, (125, 60, 295, 230)),
                               (L.LI1, (45, 60, 375, 230)), (L.LI1, (45, y, 375, y + 220))):
                    c.shapes(ly.layer(*lay)).insert(box(*b))
                [cn] = [cn for cn in connections(CellLayers(c), rules, cuts["mcon"]) if cn.via == "licon"]
                want = (True, [0.21, 0.515 if flip else 0.485]) if fits else (False, None)
                assert (cn.fits_if_grown, cn.grown_at) == want, (li, flip, y)


def test_second_cut_room_is_kept_from_the_farthest_reaching_spacing():
    """A poly contact in a poly pad 0.27 high (its centres on one row), room for a second cut 0.34 along it; a
    p diffusion 0.30 above the row: closer to every centre of the row (0.215 from the grown cut) than licon's
    0.235 from p diffusion, farther than the cut spacing (0.17) reaches from the row. No room, whatever the
    order of the deck's spacings from poly contacts; without the diffusion, room."""
    import dataclasses
    import klayout.db as kdb
    from udon_audit import layers as L
    from udon_audit import yield_rules
    from udon_audit.yield_geom import CellLayers, connections
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    for away in both(cuts["licon"].away["poly"]):
        rules = dataclasses.replace(cuts["licon"], away={**cuts["licon"].away, "poly": away})
        for pdiff in (True, False):
            ly = kdb.Layout()
            ly.dbu = 0.001
            c = ly.create_cell("poly_pad")
            shapes = [(L.POLY, (0, 0, 1000, 270)), (L.LICON, (80, 50, 250, 220)), (L.LI1, (-100, -100, 1100, 370))]
            shapes += [(L.DIFF, (0, 435, 1000, 735)), (L.PSDM, (-200, 300, 1200, 900))] if pdiff else []
            for lay, b in shapes:
                c.shapes(ly.layer(*lay)).insert(kdb.Box(*b))
            [cn] = [cn for cn in connections(CellLayers(c), rules, cuts["mcon"]) if cn.via == "licon"]
            assert cn.bottom == "poly" and cn.second_cut_fits is not pdiff, (away, pdiff)


def test_kit_values_of_enclosure_and_gate_space_rules():
    """An enclosure rule's kit value is the smaller of PDKMaster's two enclosures (licon in poly: 0.05 and
    0.08; mcon in met1: 0.03 and 0.06); a gate space the largest of the gates' contact spaces."""
    from udon_audit import yield_rules
    assert (yield_rules.kit_value("licon.enc.poly"), yield_rules.kit_value("mcon.enc.m1")) == (0.05, 0.03)
    for spaces in both([0.05, 0.055, 0.04]):
        gates = [SimpleNamespace(contact=SimpleNamespace(name="licon"), min_contactgate_space=s) for s in spaces]
        tech = SimpleNamespace(primitives=SimpleNamespace(__iter_type__=lambda cls, g=gates: g))
        with mock.patch.object(yield_rules, "tech", lambda: tech):
            assert yield_rules._gate_space("licon") == 0.055


def test_tap_cell_rails_are_named_by_the_nearest_label():
    import klayout.db as kdb
    from udon_audit import layers as L
    from udon_audit import platform
    for labels in both([("VGND", 0), ("VPWR", 2720)]):
        ly = kdb.Layout()
        ly.dbu = 0.001
        c = ly.create_cell("tap")
        for lay, b in ((L.AREAID_SC, (0, 0, 460, 2720)), (L.NWELL, (-190, 1305, 650, 2910)),
                       (L.MET1, (0, -240, 460, 240)), (L.MET1, (0, 2480, 460, 2960))):
            c.shapes(ly.layer(*lay)).insert(kdb.Box(*b))
        for net, y in labels:
            c.shapes(ly.layer(*L.MET1_LABEL)).insert(kdb.Text(net, 230, y))
        with tempfile.TemporaryDirectory() as tmp:
            ly.write(f"{tmp}/tap.gds")
            _, rails = platform.measure_tap_cell(Path(f"{tmp}/tap.gds"), "tap")
        assert sorted((r.net, r.y1) for r in rails) == [("VGND", -0.24), ("VPWR", 2.48)]


def test_abutment_error_goes_to_the_nearest_shared_edge():
    import klayout.db as kdb
    from udon_audit.checks import abutment
    edges = [abutment.Edge(f"e{x}", kdb.Box(x - 1000, 0, x + 1000, 2720), True, x, kdb.Trans(x - 500, 0), None)
             for x in (5000, 5600)]
    for order in both(edges):
        arr = abutment.Array("top", order, kdb.Trans(), kdb.Box(-10000, -10000, -9000, -9000))
        res = [SimpleNamespace(tool="magic", errors=[{"rule": "r (met1.2)", "box": [5.45, 1.0, 5.5, 1.1]}])]
        [f] = abutment.drc_findings(res, arr, 0.001)
        assert f.extra["pair"] == "e5600"


def test_drc_marker_box_spans_all_its_values():
    from udon_audit import eda
    for boxes in both([[1.0, 2.0, 1.5, 2.2], [0.5, 2.1, 1.2, 3.0], [0.9, 1.5, 1.0, 1.6]]):
        assert eda.union_box(boxes) == [0.5, 1.5, 1.5, 3.0]


def test_extracted_caps_spread_by_positive_weight_before_the_last_ends():
    """A net's substrate capacitance of the C-only netlist spread over its nodes in proportion to their
    substrate caps in the R+C one (a negative one weighs nothing), inside the top subckt (the last one)."""
    from udon_audit import eda
    for ca, cb in both([1.0, 3.0]):
        pex = (".subckt sub a b\nR0 a b 1\n.ends\n.subckt top A VSUBS\nR1 A.t0 A.n1 10\n"
               f"C1 A.t0 VSUBS {ca}f\nC2 A.n1 VSUBS {cb}f\nC3 A.n2 VSUBS -0.5f\nR2 A.n1 A.n2 5\n.ends\n")
        out = eda._pex_caps(pex, ".subckt top A VSUBS\nC0 A VSUBS 8f\n.ends\n", "VSUBS")
        cards = {ln.split()[1]: float(ln.split()[3][:-1]) for ln in out.splitlines() if ln.startswith("C")}
        assert cards == {"A.t0": 8 * ca / 4, "A.n1": 8 * cb / 4}
        assert out.index("C0 ") > out.index(".subckt top")


# ---------------------------------------------------------------- block flows
def test_block_precharge_and_output_peaks():
    from block import netlist, sim
    n = netlist.STAGES
    for peaks in both([1.2 + 0.01 * k for k in range(n)]):
        tab = {"time": [0.0, 1e-9, 2e-9]}
        for k in range(n):
            tab[f"v(q{k})"] = [0.0] * 3
            tab[f"v(o{k})"] = [0.0, peaks[k] + 0.3, 0.1]
            tab[f"v(b{k})"] = [0.0, peaks[k], 0.0]
        assert sim.precharge(tab)["peak_v"] == [1.2, 1.51]
        _, figs = sim.verdict(tab, 1.8)
        assert figs["stage_output_peak_v"] == [1.5, 1.81] and figs["precharge_peak_v"] == [1.2, 1.51]


def test_route_drc_count_is_the_larger_of_log_and_report():
    from block import results
    log = ("DRT_VIOLATIONS {}\nANTENNA 0\nTotal wire length = 10.0 um.\nDesign area 5.0 um^2 50% utilization.\n"
           "DIE_UM 10 10\n")
    for in_log, in_report in both([3, 7]):
        f = results.openroad(log.format(in_log), "  violation type: x\n" * in_report)
        assert f["drt_violations"] == 7


def test_realblock_drc_places_are_the_most_frequent_first():
    from block import realblock
    counts = {"a": 3, "b": 9, "c": 1, "d": 7, "e": 2, "f": 5, "g": 4}
    for order in both(counts):
        assert list(realblock.most_frequent(order).items()) == [("b", 9), ("d", 7), ("f", 5), ("g", 4), ("a", 3)]


def test_gls_takes_the_slower_sdf_value_as_typical():
    from block import realblock_gls
    assert realblock_gls.slower_as_typical("(IOPATH A X (0.101::0.134) (0.090::0.121))") == \
        "(IOPATH A X (0.101:0.134:0.134) (0.090:0.121:0.121))"


def test_cuts_case_extreme_connections():
    """'the leftmost' connection: the one whose leftmost cut is left of every other's, and so on for each
    quantifier; a connection's own cuts in either order."""
    import klayout.db as kdb
    from flow import cuts_case
    a = cuts_case.Connection("licon", "sd", [kdb.Box(100, 400, 270, 570), kdb.Box(900, 100, 1070, 270)], set())
    b = cuts_case.Connection("licon", "sd", [kdb.Box(300, 300, 470, 470), kdb.Box(500, 800, 670, 970)], set())
    want = {"the leftmost": a, "the rightmost": a, "the lowest": a, "the topmost": b}
    for conns in both([a, b]):
        for c in conns:
            c.cuts.reverse()
        for quant, conn in want.items():
            sel = cuts_case.Selector(quant, "licon", "sd", None, 2, None)
            assert cuts_case.select(conns, sel, 0.001, "x") == [conn], quant


def test_seq_area_estimate_is_the_narrowest_order():
    """A sequential cell not drawn yet: its area is estimated from the narrowest of the generator's orders."""
    from characterization import seqlib
    from characterization.seqcells import Seq
    for widths in both([4140, 3680, 5060]):
        with mock.patch.object(seqlib, "in_catalog", lambda s: False), \
                mock.patch("cells.netlist.read", lambda name: None), \
                mock.patch("cells.generator.orders", lambda sub: widths), \
                mock.patch("cells.generator.layout", lambda sub, q, extra: [SimpleNamespace(width=q)]):
            assert seqlib.area_um2(Seq("dfxtp_9", "CLK"))[0] == 3.68 * 2.72


# ---------------------------------------------------------------- settling, leakage and the independent decks (issue 34)
def test_leakage_keeps_the_operating_point_within_the_larger_of_its_share_and_one_pa():
    """The operating point is kept where it is within LEAK_AGREE of the settled current or 1 pA, whichever is
    larger: 1.3 nA against 1 nA settled (the share 0.5 nA decides), 0.5 pA against 0.01 pA (the 1 pA floor)."""
    from characterization import nldm
    for op, settled in ((1.3e-9, 1.0e-9), (5e-13, 1e-14)):
        assert nldm.leak_current(op, settled) == op
    for op, settled in ((1.6e-9, 1.0e-9), (1.5e-12, 1e-14)):
        assert nldm.leak_current(op, settled) == settled


def test_short_windows_take_the_longer_transition_of_the_point():
    """A point's window must hold SETTLE_EDGES x the longer of its rise and fall transitions + 0.5 ns: with
    transitions 3.0 and 0.1 ns (either way round) the room of 8 x (11 kohm x 1 fF + 20 ps) + 1 ns is short and
    the scale makes it 6 x 3.0 ns + 0.5 ns; with 0.1 and 0.05 ns it is long enough."""
    from characterization import nldm
    cell = SimpleNamespace(drive=1)
    room = 8 * (11e3 * 1e-15 + 20e-12) + 1e-9
    for rise, fall in both([3.0, 0.1]):
        d = SimpleNamespace(loads=(0.001,), arcs=[SimpleNamespace(tables={"rise_transition": [[rise]],
                                                                          "fall_transition": [[fall]]})])
        got = nldm.short_windows(cell, d, {(0, 0, 0)})
        assert got == {(0, 0, 0): pytest.approx((6 * 3.0e-9 + 0.5e-9) / room)}
    for rise, fall in both([0.1, 0.05]):
        d = SimpleNamespace(loads=(0.001,), arcs=[SimpleNamespace(tables={"rise_transition": [[rise]],
                                                                          "fall_transition": [[fall]]})])
        assert nldm.short_windows(cell, d, {(0, 0, 0)}) == {}


def test_characterize_runs_a_point_again_at_the_longer_room_of_its_corners():
    """Corners of one deck (ss_100C and ss_n40C) ask different rooms for a point: the second run gives it the
    longer, either corner asking it."""
    from characterization import nldm
    for first, second in both([2.0, 3.0]):
        asked, decks = iter([{(0, 1, 1): first}, {(0, 1, 1): second}]), []
        with mock.patch.object(nldm, "deck", lambda *a: (decks.append(a[4] if len(a) > 4 else None), ("deck", {}))[1]), \
                mock.patch.object(nldm.eda, "ngspice", lambda *a, **k: "log"), \
                mock.patch.object(nldm, "parse", lambda *a: SimpleNamespace()), \
                mock.patch.object(nldm, "_merge", lambda *a: None), \
                mock.patch.object(nldm, "short_windows", lambda *a: next(asked)):
            nldm.characterize(SimpleNamespace(name="x"), None, [SimpleNamespace(), SimpleNamespace()])
        assert decks == [None, {(0, 1, 1): 3.0}]


def test_nrbl_pin_capacitance_within_the_larger_of_its_share_and_the_floor():
    """resim_nrbl: a pin capacitance passes within TOL of the Liberty value or CAP_FLOOR (5e-5 pF), whichever is
    larger: 10 fF +-0.5 fF passes, +1.5 fF fails (the share); 0.1 fF +0.04 fF passes, +0.06 fF fails (the floor)."""
    from characterization.nrbl import resim_nrbl as N
    for ref, ok, bad in ((0.01, 0.0105, 0.0115), (0.0001, 0.00014, 0.00016)):
        lib = {"c": {"pins": {"D": ref}}}
        assert N._cap_row(lib, "c", "D", ok)["ok"] and not N._cap_row(lib, "c", "D", bad)["ok"], ref


def test_nrbl_control_judges_a_damaged_capacitance_within_the_larger_of_its_share_and_the_floor():
    """The control of a pin capacitance: its doubled and halved copies judged as the entry is. 10 fF simulated
    at 19 fF: doubled (20 fF) is within 10 %, halved is not; 0.1 fF simulated at 0.1 fF: doubled is out,
    halved (0.05 fF) within the floor."""
    from characterization.nrbl import resim_nrbl as N
    for ref, sim, want in ((0.01, 0.019, [("x2", False), ("x0.5", True)]),
                           (0.0001, 0.0001, [("x2", True), ("x0.5", False)])):
        row = {"cell": "c", "stage": "-", "table": "D capacitance", "pin": "D", "liberty_ns": ref, "sim_ns": sim,
               "unit": "pF"}
        assert [(d, caught) for _, d, caught in N.control([row])] == want, ref


def test_resim_entries_band_is_the_larger_of_its_share_and_its_unit_floor():
    from characterization import resim_entries as R
    assert R.band("cell_rise", 0.2) == pytest.approx(0.02)          # ns: no floor
    assert R.band("rise_power", 0.01) == pytest.approx(0.001)       # the share
    assert R.band("rise_power", 0.0001) == pytest.approx(1e-4)      # the floor
    assert R.within("rise_power", 0.00019, 0.0001) and not R.within("rise_power", 0.0113, 0.01)


def test_resim_entries_deviation_is_relative_to_the_simulation():
    from characterization import resim_entries as R
    assert R.Row("core", "c", "cell_rise", "w", 0.22, 0.2).dev == pytest.approx(0.1)
    assert R.Row("core", "c", "cell_rise", "w", 1e-31, 0.0).dev == pytest.approx(0.1)


def test_resim_entries_case_reference_within_the_larger_of_its_share_and_floor():
    from characterization import resim_entries as R
    row = lambda ref, sim: R.Row("case", "c", "rise_power", "w", sim, sim, ref=ref)
    for ref, ok, bad in ((1.0, 1.05, 1.15), (0.001, 0.0013, 0.0016)):
        assert R.ref_ok(row(ref, ok)) and not R.ref_ok(row(ref, bad)), ref


def test_resim_entries_summary_names_the_largest_deviation():
    from characterization import resim_entries as R
    rows = [R.Row("core", "tt", "cell_rise", f"p{k}", lib, 0.2, corner="") for k, lib in
            enumerate((0.204, 0.214, 0.192))]
    for order in both(rows):
        [(_, kind, n_ok, n, big)] = R.summary(order)
        assert (kind, n_ok, n) == ("cell_rise", 3, 3) and big.startswith("largest deviation 7.00 % (tt p1:"), big


def test_resim_entries_case_line_names_the_entry_closest_to_its_limit():
    """The CLI's line of a case: the entry whose |sim - ref| is the largest share of its tolerance (the larger
    of CASE_TOL x ref and the unit's floor): 0.3 fJ off 1 fJ (0.6 of the 0.5 fJ floor) before 50 fJ off 1 pJ
    (0.5 of 0.1 pJ)."""
    import contextlib
    import io
    from characterization import resim_entries as R
    rows = [R.Row("case", "cA", "rise_power", "A->Y (3,3)", 1.05, 1.05, ref=1.0),
            R.Row("case", "cB", "rise_power", "B->Y (3,3)", 0.0013, 0.0013, ref=0.001)]
    for order in both(rows):
        out = io.StringIO()
        with mock.patch.object(R, "plan_points", lambda *a: []), \
                mock.patch.object(R, "run_plans", lambda *a: ([({}, {})], [], 0)), \
                mock.patch.object(R, "point_rows", lambda *a, rs=order: rs), contextlib.redirect_stdout(out):
            assert R.main(["--families", "--other-corners", "--points", "case.json"]) == 0
        assert "closest to the limit: cB rise_power B->Y (3,3): sim 0.0013, ref 0.001" in out.getvalue()


def _entries_cell(tr_rise, tr_fall):
    from characterization import resim_entries as R
    i1, i2 = [0.01, 1.5], [0.0005, 0.13]
    tables = {t: (i1, i2, [[0.1, 0.2], [0.3, 0.4]]) for t in R.TABLES}
    tables["rise_transition"] = (i1, i2, tr_rise)
    tables["fall_transition"] = (i1, i2, tr_fall)
    arc = R.LArc("Y", "A", "", {}, "negative_unate", tables)
    return R.LCell("udon_sc_hd__inv_1", {"A": {"max_transition": 1.5}},
                   {"Y": {"max_transition": 1.4, "max_capacitance": 0.13, "function": "!A"}}, [arc], {}, None), arc


def test_resim_entries_max_transition_is_the_largest_simulated_and_its_damage_the_smallest_entry():
    """The output's max_transition against the larger of the two transitions simulated at the largest point;
    its damaged copy ('min') is the smallest transition of the tables."""
    from characterization import resim_entries as R
    for tr in both([[[0.05, 0.3], [0.9, 1.4]], [[0.02, 0.2], [0.8, 1.2]]]):
        lc, arc = _entries_cell(*tr)
        for sims in both([1.38, 1.19]):
            plan = R.Plan(None, checks=[("core", lc, "max_point", arc, ["k"])])
            figs = {"k": {"tables": {t: 0.5 for t in R.TABLES} | dict(zip(("rise_transition", "fall_transition"), sims)),
                          "cap": {}, "sense": "negative_unate"}}
            [row] = [r for r in R.rows_of(plan, figs, {}) if r.kind == "max_transition"]
            assert (row.sim, row.alt["min"]) == (1.38, 0.02), (tr, sims)


def test_resim_entries_cell_leakage_damage_is_the_smallest_state():
    """cell_leakage_power's damaged copy ('min'): the smallest of its states' leakage, core and physical."""
    from characterization import resim_entries as R
    for leak in both({"!A": 1.0, "A": 3.0}):
        lc = R.LCell("udon_sc_hd__inv_1", {"A": {}}, {"Y": {"function": "!A"}}, [], leak, 2.0)
        plan = R.Plan(None, dc=[("core", lc)])
        dc = {"udon_sc_hd__inv_1#x": {"inputs": ["A"], "leak": {0: 1.0, 1: 3.0}, "levels": {}}}
        [row] = [r for r in R.dc_rows(plan, dc) if r.kind == "cell_leakage_power"]
        assert row.alt["min"] == 1.0
    log = "dk_hi = -1e-15\ndk_lo = 0\ndq = 1e-17\ndl = 0\n"
    for leak in both({"DIODE": 2e-6, "!DIODE": 0.0}):
        lc = R.LCell("udon_sc_hd__diode_2", {"DIODE": {"capacitance": 0.0005}}, {}, [], leak, 1e-6)
        rows = R.physical_rows({lc.name: lc}, log, SimpleNamespace(vdd=1.8))
        [row] = [r for r in rows if r.kind == "cell_leakage_power"]
        assert row.alt["min"] == 0.0


def test_resim_entries_window_is_the_longer_of_the_convention_and_the_settling():
    """Each edge's window: the ramp and the longer of the bench's convention (8 x (R C + 20 ps) + 1 ns) and
    SETTLE x the longest edge + 0.5 ns, each the longer in turn."""
    from characterization import resim_entries as R
    ramp = 0.1e-9 / (0.8 - 0.2)
    for span, load, settle in ((0.05, 0.01, 8 * (11e3 * 0.01e-12 + 20e-12) + 1e-9), (1.0, 0.0005, 6 * 1e-9 + 0.5e-9)):
        x = R.Copy("udon_sc_hd__inv_1", "Y", "A", (), 0.1, load, 0.01, span)
        t_fall, t_end = R.windows(x)
        assert (t_fall, t_end) == (pytest.approx(R.T0 + ramp + settle), pytest.approx(R.T0 + 2 * (ramp + settle)))


# ---------------------------------------------------------------- the sequential Liberty's independent decks (seqresim)
def test_seqresim_value_within_the_larger_of_its_share_and_its_unit_floor():
    """A value entry passes within 10 % of itself or its unit's floor (1 ps), whichever is larger: 0.4 ns
    within 40 ps (not 1 ps); 5 ps within 1 ps (not 0.5 ps); above and below."""
    from characterization import seqresim as R
    for lib, ok, bad in ((0.4, 0.039, 0.041), (0.005, 0.0009, 0.0011)):
        for side in (1, -1):
            assert R.within(lib + side * ok, lib, "ns") and not R.within(lib + side * bad, lib, "ns"), (lib, side)


def test_seqresim_control_counts_a_damage_material_past_the_larger_of_share_and_floor_of_both():
    """A damaged copy within both bands (each 10 % or the unit's floor, whichever is larger) cannot be told
    from the entry: 0.44 ns for 0.4 ns (bands 40 and 44 ps), 2.8 ps for 2 ps (bands 1 ps each); past them it fails."""
    from characterization import seqresim as R
    for lib, near, far in ((0.4, 0.44, 0.49), (0.002, 0.0028, 0.0035)):
        r = R.value_row("c", "x", None, lib, lib, "ns", {"swap": near, "mirror": far})
        assert (r["control"]["swap"], r["control"]["mirror"]) == ("indistinguishable", "fails"), lib


def test_seqresim_rule_within_a_thousandth_of_the_larger_of_its_value_and_its_floor():
    """A rule row (what the file's own entries give) within 0.1 % of the larger of |want| and 1e-9: 0.13 within
    0.13 x 1e-3; 0 within 1e-12."""
    from characterization import seqresim as R
    for want, ok, bad in ((0.13, 0.13 * 1.0009, 0.13 * 1.0011), (0.0, 0.9e-12, 1.1e-12)):
        assert R.rule_row("c", "x", None, ok, want)["ok"] and not R.rule_row("c", "x", None, bad, want)["ok"], want


def test_seqresim_last_table_point_is_the_largest_slew_and_load():
    """The (6,6) copy and the 'mirror' damage: a table's last point is its largest index in both, a one-index
    table's its largest index and its one column."""
    from characterization import seqresim as R
    two = R.Table((0.01, 0.1, 0.5), (0.0005, 0.01), ((1.0, 2.0), (3.0, 4.0), (5.0, 6.0)))
    one = R.Table((0.01, 0.1, 0.5), (), ((1.0,), (2.0,), (3.0,)))
    assert two.last() == (2, 1) and two.mirror(0, 0) == 6.0 and R._mirror(two, 2, 1) == 1.0
    assert one.last() == (2, 0) and one.mirror(0) == 3.0 and R._mirror(one, 1) is None


def test_seqresim_constraint_points_are_the_extremes_and_the_most_telling_transposition():
    """setup/hold/recovery/removal brackets: the largest and the smallest entry of the group, the largest of the
    table neither is in, and the off-diagonal entry farthest (in half-widths) from its transposed one; the
    extremes first in one table, then (the tables exchanged and reversed) in the other, the largest first."""
    from characterization import seqresim as R
    a = ((0.05, 0.12, 0.13), (0.11, 0.20, 0.14), (0.13, 0.15, 0.40))    # extremes on the diagonal
    b = ((0.16, 0.17, 0.10), (0.17, 0.30, 0.19), (0.16, 0.19, 0.18))    # 0.10 / 0.16 transposed: 2.3 half-widths
    rev = lambda v: tuple(tuple(r[::-1]) for r in v[::-1])
    idx = (0.01, 0.1, 0.5)
    for rise, fall, want in ((a, b, [("rise", 2, 2), ("rise", 0, 0), ("fall", 1, 1), ("fall", 0, 2)]),
                             (rev(b), rev(a), [("fall", 0, 0), ("fall", 2, 2), ("rise", 1, 1), ("rise", 0, 2)])):
        t = R.Timing("D", "CLK", "setup_rising", None, 10.0, {"rise_constraint": R.Table(idx, idx, rise),
                                                              "fall_constraint": R.Table(idx, idx, fall)})
        assert R.constraint_points(t) == [(f"{n}_constraint", i, j) for n, i, j in want]


def _seqresim_arc_cell(tr_rise, tr_fall, clk_slews):
    from characterization import seqresim as R
    from characterization.seqcells import SEQ
    s = SEQ["dfxtp_1"]
    loads = (0.0005, 0.13)
    tabs = {"rise_transition": R.Table(clk_slews, loads, tr_rise), "fall_transition": R.Table(clk_slews, loads, tr_fall)}
    pins = {"CLK": {"max_transition": 1.5}, "D": {}, "Q": {"max_transition": 1.4, "max_capacitance": 0.13}}
    return s, R.CellLib(s.name, {}, [], pins, {}, [R.Timing("Q", "CLK", "rising_edge", "non_unate", None, tabs)])


def _seqresim_sims(q_rise, q_fall):
    """characterization.seqresim._arc_sims made up: Q's transition in the clock's rise and fall windows."""
    d = lambda qt: {"delay": {"rise": None, "fall": None}, "transition": {"rise": None, "fall": None},
                    "q_transition": qt, "charge": None, "settled": False}
    windows = {"ck_rise": d(q_rise), "ck_fall": d(q_fall)} | {w: d(None) for w in ("clk_rise", "clk_fall", "pinD_rise",
                                                                                     "pinD_fall")}
    return lambda k, win, vals, vdd, load: windows


def test_seqresim_max_transitions_are_the_largest_and_their_damage_the_smallest():
    """Q's max_transition against the larger of the two transitions simulated at (6,6) and against the largest
    entry of its tables, each with the smallest entry as its 'mirror' damage (which fails, where the largest
    would pass); the clock's max_transition against its largest slew. Each largest in turn in either place."""
    from characterization import seqresim as R
    ctx = {"copies": {t: SimpleNamespace(load=1e-14, key=lambda n: n) for t in "abc"}, "wins": dict.fromkeys("abc"),
           "points": {"a": (1, 1), "b": (1, 1), "c": (1, 0)}}
    for tr in both([((0.05, 0.3), (0.9, 1.4)), ((0.02, 0.2), (0.8, 1.2))]):
        for slews in both([0.01, 1.5]):
            for q in both([1.38, 1.19]):
                s, cl = _seqresim_arc_cell(*tr, tuple(slews))
                with mock.patch.object(R, "_arc_sims", _seqresim_sims(*q)):
                    rows = {r["what"]: r for r in R.judge_arcs(s, cl, ctx, {}, 1.8)}
                v = rows["Q max_transition (largest transition at max_transition, max_capacitance)"]
                rule = rows["Q max_transition = the largest entry of its transition tables"]
                clk = rows["CLK max_transition = its largest characterized slew"]
                assert (v["ok"], v["sim"], v["control"].get("mirror")) == (True, 1.38, "fails"), (tr, q)
                assert (rule["ok"], rule["sim"], rule["control"].get("mirror")) == (True, 1.4, "fails"), tr
                assert (clk["ok"], clk["sim"]) == (True, 1.5), slews


def test_seqresim_cell_leakage_damage_is_the_smallest_state():
    """cell_leakage_power (the mean of its states) with the smallest state as its 'mirror' damage, which fails
    where the largest would be within the tolerance: the value row (10 %) of states 1.0 and 1.24 nW (mean 1.12),
    the rule (0.1 %) of fifteen states at 10 nW and one at 9.856 (mean 9.991); the states in either order."""
    from characterization import seqresim as R
    from characterization.seqcells import SEQ
    s, vdd = SEQ["dfxtp_1"], 1.8
    for states, kind in (([1.0, 1.24], "value"), ([9.856] + [10.0] * 15, "rule")):
        for leak in both(states):
            cl = R.CellLib(s.name, {"cell_leakage_power": sum(leak) / len(leak)}, [(f"s{k}", v) for k, v in
                                                                                  enumerate(leak)], {}, {}, [])
            plan = {(s.name, k): (SimpleNamespace(key=lambda n, k=k: f"l{k}_{n}"), {"Q": 1}) for k in range(len(leak))}
            vals = {f"l{k}_{n}": x for k, v in enumerate(leak) for n, x in (("i", -v * 1e-9 / vdd), ("q", vdd))}
            [row] = [r for r in R.judge_leak(s, cl, plan, vals, vdd)
                     if r["kind"] == kind and r["what"].startswith("cell_leakage_power")]
            assert row["ok"] and row["control"]["mirror"] == "fails", (kind, leak)


def test_corner_rule_sees_the_upper_shape_past_the_lower_one():
    """_beyond_the_box_rule: a licon on diffusion (0..1.0 x 0..0.40) under li1 as wide that ends 0.01 past the
    diffusion (at 0.41). A centre 0.15 from either end, 0.26 up: its cut has 0.065 of li1 on that end (less
    than li1's one-direction 0.08), so the li1 must go on 0.08 past the cut's top corner there: it goes on 0.065,
    and the centre is out. At 0.24 up the li1 goes on 0.085: in. The li1's edge lies beyond the diffusion, in
    reach only of the larger of li1's two enclosures."""
    import klayout.db as kdb
    from udon_audit import layers as L
    from udon_audit import yield_rules
    from udon_audit.yield_geom import CellLayers, _beyond_the_box_rule, connections
    from udon_audit.yield_room import GridSet
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("strip")
    for lay, b in ((L.DIFF, (0, 0, 1000, 400)), (L.NSDM, (-200, -200, 1200, 600)), (L.LICON, (400, 100, 570, 270)),
                   (L.LI1, (0, -100, 1000, 410))):
        c.shapes(ly.layer(*lay)).insert(kdb.Box(*b))
    cl = CellLayers(c)
    [cn] = [cn for cn in connections(cl, cuts["licon"], cuts["mcon"]) if cn.via == "licon"]
    bottom = cl["difftap"].interacting(kdb.Region(cn.cuts[0]))
    pts = set(_beyond_the_box_rule(cl, cn, cuts["licon"], "diff", bottom, 85, GridSet({}, 5), [], []))
    for x in (150, 850):
        assert (x, 240) in pts and (x, 260) not in pts, x


# ---------------------------------------------------------------- where a cut fits (yield_room, issue 33)
def test_grid_rows_merge_a_span_inside_the_one_before():
    from udon_audit import yield_room as Y
    for spans in both([(0, 100), (10, 20), (105, 120), (200, 210)]):
        assert Y._merge(spans, 5) == [(0, 120), (200, 210)]


def test_grid_set_box_spans_every_row():
    from udon_audit.yield_room import GridSet
    for rows in both({0: [(10, 50)], 5: [(0, 20)], 10: [(30, 60)]}):
        assert GridSet(rows, 5).bbox() == (0, 0, 60, 10)


def test_grid_set_difference_keeps_both_sides_of_a_hole():
    from udon_audit.yield_room import GridSet
    a = GridSet({0: [(0, 100)], 5: [(0, 100)]}, 5)
    for other, want in (({0: [(40, 60)]}, [(0, 35), (65, 100)]), ({0: [(-20, 30)]}, [(35, 100)]),
                        ({0: [(70, 150)]}, [(0, 65)])):
        assert (a - GridSet(other, 5)).rows == {0: want, 5: [(0, 100)]}, other


def test_grid_set_minus_an_obstacle_above_or_below_keeps_both_sides():
    """An obstacle (a box grown by the cut's half size, spacing 100) above or below a row by 60: the centres
    within sqrt(100^2 - 60^2) = 80 of it go, the ones on either side stay."""
    from udon_audit.yield_room import GridSet
    s = GridSet({0: [(0, 400)]}, 5)
    for box in ((150, 60, 250, 120), (150, -120, 250, -60)):
        assert s.minus([(*box, 100)]).rows == {0: [(0, 70), (330, 400)]}, box
    assert s.minus([(150, 100, 250, 160, 100)]).rows == {0: [(0, 400)]}


def test_two_cuts_apart_diagonally_only_if_both_gaps_reach_the_spacing():
    """Cuts 0.17 wide at 0.19 spacing: centres 0.31 apart in x and in y (gaps 0.14 and 0.14: 0.198 apart) are
    two, on either diagonal; 0.29 and 0.29 (0.170) are not; in line, 0.36 apart are two."""
    from udon_audit.yield_room import GridSet
    for d, fits in ((310, True), (290, False)):
        for p, q in (((0, 0), (d, d)), ((0, d), (d, 0))):
            for rows in both({p[1]: [(p[0], p[0])], q[1]: [(q[0], q[0])]}):
                pair = GridSet(rows, 5).two_apart(170, 190)
                assert (sorted(pair) == sorted([p, q])) if fits else pair is None, (p, q)
    assert GridSet({0: [(0, 0), (360, 360)]}, 5).two_apart(170, 190) == ((0, 0), (360, 0))
    for end, other in ((355, 0), (0, 355)):      # a row 0.355 long, a point 0.215 above either end: the far end
        pair = GridSet({0: [(0, 355)], 215: [(end, end)]}, 5).two_apart(170, 190)      # and it (0.185, 0.045: 0.1904)
        assert sorted(pair) == sorted([(other, 0), (end, 215)]), end


def test_one_direction_enclosure_corner_by_corner_on_every_side():
    """tests/test_yield.py's four shapes Magic judged (a poly contact 0.06 from two adjacent sides of its poly:
    illegal; the poly going on below all of it, or below its left part only, legal; below its right part only,
    illegal), and two more judged by the rule as directional_ok states it: the poly 0.08 left of the cut up to
    0.06 above its bottom and 0.06 above that, going on below the left part (x 0.94-1.06): legal (the hole past
    the left side is 0.085 from the corner); the poly 0.06 left of it, below it but for two gaps (x 1.09-1.11
    and from 1.13): illegal (0.07 from the point 0.08 before the first gap, 1.01). Each turned to every side
    and mirrored: the same verdicts."""
    import klayout.db as kdb
    from udon_audit.yield_room import boxes, directional_ok
    cases = {None: False, ((940, 700, 1470, 1000),): True, ((940, 700, 1100, 1000),): True,
             ((1100, 700, 1470, 1000),): False, ((920, 700, 940, 1060), (940, 700, 1060, 940)): True,
             ((940, 600, 1090, 940), (1110, 600, 1130, 940)): False}
    for k in range(4):
        for mirror in (False, True):
            t = kdb.Trans(k, mirror, 0, 0)
            tb = lambda b: t * kdb.Box(*b)
            for below, legal in cases.items():
                poly = kdb.Region(tb((940, 940, 1470, 1470)))
                for b in below or ():
                    poly += kdb.Region(tb(b))
                holes = [(b.left, b.bottom, b.right, b.top) for b in boxes(kdb.Region(tb((600, 600, 1800, 1800))) - poly)]
                c = tb((1000, 1000, 1170, 1170))
                assert directional_ok((c.left, c.bottom, c.right, c.top), holes, 80) is legal, (k, mirror, below)

# ---------------------------------------------------------------- the inventory of picks
DIRS = ("flow", "udon_audit", "characterization", "block", "cells")
JOBS = "a count: workers, batches, rows, stages or steps of a run"
SIM = "a simulation's length, time step or stimulus time"
TEXT = "text layout: a column width, a line number"
SHAPES = "geometry of shapes read: merged spans, the box around a finding"
LAYOUT = "layout drawing: what is drawn is judged by DRC, LVS, XOR and the committed LEF (build stage)"


def _picks_of(node):
    """The picks in a function's own body (not in the functions or classes defined inside it): calls of min()
    and max(), .min() and .max() without arguments, and sorted(...)[k] with a constant k."""
    out = []

    def walk(n):
        for ch in ast.iter_child_nodes(n):
            if isinstance(ch, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                continue
            if _is_pick(ch):
                out.append(ch)
            walk(ch)
    walk(node)
    return out


def _is_pick(n):
    if isinstance(n, ast.Call):
        f = n.func
        return (isinstance(f, ast.Name) and f.id in ("min", "max")) or \
            (isinstance(f, ast.Attribute) and f.attr in ("min", "max") and not n.args)
    return (isinstance(n, ast.Subscript) and isinstance(n.value, ast.Call) and isinstance(n.value.func, ast.Name)
            and n.value.func.id == "sorted" and isinstance(n.slice, (ast.Constant, ast.UnaryOp)))


def _scopes(tree):
    """(qualified name, node) of the module and of every function and class in it, nested ones too."""
    def visit(node, q):
        for ch in ast.iter_child_nodes(node):
            if isinstance(ch, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                name = f"{q}.{ch.name}" if q else ch.name
                yield name, ch
                yield from visit(ch, name)
            else:
                yield from visit(ch, q)
    yield "<module>", tree
    yield from visit(tree, "")


def _found():
    """{"path:function": number of picks} over the project's Python."""
    out = {}
    for d in DIRS:
        for p in sorted((ROOT / d).rglob("*.py")):
            for q, node in _scopes(ast.parse(p.read_text())):
                if n := len(_picks_of(node)):
                    out[f"{p.relative_to(ROOT)}:{q}"] = n
    return out


# "path:function" (or "path" for every function of a file): (its picks, the tests that hold them or why none)
PICKS = {
    # README spans, reports/, the unmet list
    "flow/figures.py:f_oxide": (1, [test_oxide_figure_is_the_largest_voltage_and_its_device]),
    "flow/figures.py:f_ppa_range": (2, [test_ppa_range_runs_from_the_smallest_to_the_largest_difference]),
    "flow/measures.py:nrbl_oxide_over_v": (1, [test_oxide_over_rating_is_the_largest_excess_and_its_device]),
    "flow/yield_reports.py:quartiles": (2, [test_yield_quartiles]),
    "flow/cuts_case.py:select": (2, [test_cuts_case_extreme_connections]),
    "flow/testqueue.py:main": (1, JOBS),
    "flow/lvs_case.py:run": (1, JOBS),
    "flow/signoff_layout.py:_pack": (3, JOBS),
    "flow/signoff_layout.py:main": (1, JOBS),
    "flow/testqueue.py:groups": (3, JOBS),
    # Liberty and views
    "characterization/libformat.py:max_transition": (1, [test_output_limits_are_the_largest_transition_and_load,
                                                         test_core_liberty_writer_states_the_largest_transition_and_load,
                                                         test_seq_liberty_writer_states_the_largest_transition_and_load]),
    "characterization/libformat.py:max_capacitance": (1, [test_output_limits_are_the_largest_transition_and_load,
                                                          test_core_liberty_writer_states_the_largest_transition_and_load]),
    "characterization/libformat.py:close": (2, [test_liberty_compare_tolerance_is_relative_to_the_larger_number]),
    "characterization/seqchar.py:constraint_tables": (1, [test_seq_constraint_table_takes_the_largest_value_of_each_point]),
    "characterization/seqchar.py:arc_runs": (2, SIM),
    "characterization/physical.py:liberty": (1, [test_physical_decap_leakage_is_never_below_zero]),
    "characterization/seqverilog.py:constraint": (2, [test_seq_verilog_limit_is_the_largest_table_and_never_negative]),
    "characterization/seqverilog.py:differences": (1, TEXT),
    "udon_audit/eda.py:_pex_caps": (2, [test_extracted_caps_spread_by_positive_weight_before_the_last_ends]),
    # reports and datasheets
    "characterization/seqppa.py:figures": (2, [test_seq_setup_and_hold_figures_are_the_worse_data_edge]),
    "characterization/seqppa.py:largest": (1, [test_seq_datasheet_recovery_and_removal_are_the_largest_entries]),
    "characterization/seqlib.py:area_um2": (1, [test_seq_area_estimate_is_the_narrowest_order]),
    "characterization/datasheet.py:max_load": (1, [test_datasheet_max_load_is_the_largest_load]),
    "characterization/resim.py:summary_md": (1, [test_resim_report_names_the_largest_deviation_and_where]),
    "characterization/resim.py:resim_cell": (1, [test_resim_takes_the_step_from_the_shorter_transition_of_the_point]),
    "characterization/resim.py:simulate_points": (3, [test_resim_deck_runs_to_the_latest_end_at_the_finest_step]),
    "characterization/seqsim.py:judge": (1, [test_seq_sequence_check_reports_the_largest_settled_current]),
    "characterization/seqsim.py:deck": (1, SIM),
    "characterization/seqsim.py:check_corners": (1, JOBS),
    # the NRBL acceptance
    "characterization/nrbl/stress.py:device_stress": (2, [test_oxide_stress_is_the_largest_over_the_run_and_the_instances,
                                                          test_oxide_stress_takes_the_larger_of_drain_and_source]),
    "characterization/nrbl/judge.py:window_max": (1, [test_window_max_is_the_highest_value_in_the_window]),
    "characterization/nrbl/judge.py:judge": (5, [test_walk_reports_the_lowest_own_output,
                                                test_walk_reports_the_highest_other_output,
                                                test_walk_reports_the_highest_other_output_after_its_turn,
                                                test_walk_reports_the_highest_boot_node]),
    "characterization/nrbl/search.py:bisect": (2, [test_log_bisection_narrows_to_its_ratio_either_way]),
    "characterization/nrbl/search.py:sweep_bracket": (2, [test_overlap_bracket_is_the_largest_pass_and_the_smallest_failure]),
    "characterization/nrbl/search.py:hold": (1, JOBS),
    "characterization/nrbl/ff_study.py:lowest_boot": (2, [test_ff_study_lowest_nodes_and_largest_drift]),
    "characterization/nrbl/ff_study.py:lowest_output_mv": (2, [test_ff_study_lowest_nodes_and_largest_drift]),
    "characterization/nrbl/ff_study.py:stress_drift": (1, [test_ff_study_lowest_nodes_and_largest_drift]),
    "characterization/nrbl/ff_study.py:main": (1, JOBS),
    "characterization/nrbl/clocks.py:Timing.period": (1, [test_timing_period_takes_the_longest_low_gap]),
    "characterization/nrbl/kit_compare.py:main": (3, JOBS),
    "characterization/nrbl/run.py:main": (1, JOBS),
    # pass/fail judges
    "characterization/clkgen.py:failures": (1, [test_clkgen_judged_on_its_smallest_gap]),
    "characterization/tie.py:failures": (1, [test_tie_judged_on_its_larger_drop]),
    "udon_audit/checks/wells.py:check_wells": (3, [test_tap_distance_judged_at_the_diff_point_farthest_from_its_nearest_side]),
    "udon_audit/checks/lef_gds.py:_antenna": (1, [test_lef_antenna_tolerance_is_the_larger_of_its_floor_and_its_share]),
    "udon_audit/checks/abutment.py:drc_findings": (1, [test_abutment_error_goes_to_the_nearest_shared_edge]),
    "udon_audit/eda.py:union_box": (4, [test_drc_marker_box_spans_all_its_values]),
    "udon_audit/lef.py:_pin": (1, [test_lef_reader_keeps_the_largest_antenna_area_and_orders_rect_corners]),
    "udon_audit/lef.py:_geometry": (4, [test_lef_reader_keeps_the_largest_antenna_area_and_orders_rect_corners]),
    "udon_audit/lef.py:Shape.bbox": (4, [test_lef_reader_keeps_the_largest_antenna_area_and_orders_rect_corners]),
    "udon_audit/platform.py:measure_tap_cell": (1, [test_tap_cell_rails_are_named_by_the_nearest_label]),
    "udon_audit/rank.py:rank_cells": (1, [test_rank_worst_class_is_the_smallest_and_worst_cells_come_first]),
    "udon_audit/yield_report.py:relaxed_summary": (1, [test_yield_rule_states_its_smallest_distance]),
    "udon_audit/yield_geom.py:_second_cut_hint": (1, [test_two_cuts_fit_if_moved_when_the_room_is_long_enough_either_way,
                                                      test_second_cut_room_is_kept_from_the_farthest_reaching_spacing]),
    "udon_audit/yield_geom.py:_beyond_the_box_rule": (1, [test_corner_rule_sees_the_upper_shape_past_the_lower_one]),
    "udon_audit/yield_geom.py:_grown_hint": (3, [test_room_if_the_li1_grows_takes_its_largest_enclosure]),
    "udon_audit/yield_room.py:_merge": (1, [test_grid_rows_merge_a_span_inside_the_one_before]),
    "udon_audit/yield_room.py:GridSet.bbox": (4, [test_grid_set_box_spans_every_row]),
    "udon_audit/yield_room.py:GridSet.__sub__": (2, [test_grid_set_difference_keeps_both_sides_of_a_hole]),
    "udon_audit/yield_room.py:GridSet.minus": (3, [test_grid_set_minus_an_obstacle_above_or_below_keeps_both_sides]),
    "udon_audit/yield_room.py:GridSet.two_apart": (3, [test_two_cuts_apart_diagonally_only_if_both_gaps_reach_the_spacing]),
    "udon_audit/yield_room.py:directional_ok": (9, [test_one_direction_enclosure_corner_by_corner_on_every_side]),
    # the bench's settling and leakage, the independent decks (issue 34)
    "characterization/nldm.py:leak_current": (1, [test_leakage_keeps_the_operating_point_within_the_larger_of_its_share_and_one_pa]),
    "characterization/nldm.py:short_windows": (1, [test_short_windows_take_the_longer_transition_of_the_point]),
    "characterization/nrbl/resim_nrbl.py:_cap_row": (1, [test_nrbl_pin_capacitance_within_the_larger_of_its_share_and_the_floor]),
    "characterization/nrbl/resim_nrbl.py:control": (1, [test_nrbl_control_judges_a_damaged_capacitance_within_the_larger_of_its_share_and_the_floor]),
    "characterization/resim_entries.py:band": (1, [test_resim_entries_band_is_the_larger_of_its_share_and_its_unit_floor]),
    "characterization/resim_entries.py:Row.dev": (1, [test_resim_entries_deviation_is_relative_to_the_simulation]),
    "characterization/resim_entries.py:ref_ok": (1, [test_resim_entries_case_reference_within_the_larger_of_its_share_and_floor]),
    "characterization/resim_entries.py:summary": (1, [test_resim_entries_summary_names_the_largest_deviation]),
    "characterization/resim_entries.py:main": (2, [test_resim_entries_case_line_names_the_entry_closest_to_its_limit]),
    "characterization/resim_entries.py:rows_of": (2, [test_resim_entries_max_transition_is_the_largest_simulated_and_its_damage_the_smallest_entry]),
    "characterization/resim_entries.py:dc_rows": (1, [test_resim_entries_cell_leakage_damage_is_the_smallest_state]),
    "characterization/resim_entries.py:physical_rows": (1, [test_resim_entries_cell_leakage_damage_is_the_smallest_state]),
    "characterization/resim_entries.py:windows": (1, [test_resim_entries_window_is_the_longer_of_the_convention_and_the_settling]),
    "characterization/seqresim.py:within": (1, [test_seqresim_value_within_the_larger_of_its_share_and_its_unit_floor]),
    "characterization/seqresim.py:_band": (1, [test_seqresim_control_counts_a_damage_material_past_the_larger_of_share_and_floor_of_both]),
    "characterization/seqresim.py:rule_row": (1, [test_seqresim_rule_within_a_thousandth_of_the_larger_of_its_value_and_its_floor]),
    "characterization/seqresim.py:half_width": (1, [seqresim_tests.test_bracket_half_width_is_ten_percent_with_a_5_ps_floor]),
    "characterization/seqresim.py:Table.last": (1, [test_seqresim_last_table_point_is_the_largest_slew_and_load]),
    "characterization/seqresim.py:constraint_points": (4, [test_seqresim_constraint_points_are_the_extremes_and_the_most_telling_transposition]),
    "characterization/seqresim.py:judge_arcs": (5, [test_seqresim_max_transitions_are_the_largest_and_their_damage_the_smallest]),
    "characterization/seqresim.py:judge_leak": (2, [test_seqresim_cell_leakage_damage_is_the_smallest_state]),
    "udon_audit/yield_rules.py:_gate_space": (1, [test_kit_values_of_enclosure_and_gate_space_rules]),
    "udon_audit/yield_rules.py:kit_value": (1, [test_kit_values_of_enclosure_and_gate_space_rules]),
    "block/sim.py:precharge": (3, [test_block_precharge_and_output_peaks]),
    "block/sim.py:verdict": (3, [test_block_precharge_and_output_peaks]),
    "block/results.py:openroad": (1, [test_route_drc_count_is_the_larger_of_log_and_report]),
    # not figures
    "udon_audit/checks/_geom.py": (2, SHAPES),
    "udon_audit/checks/abutment.py:geometry_findings": (3, SHAPES),
    "udon_audit/checks/abutment.py:draw_array": (1, JOBS),
    "udon_audit/checks/abutment.py:draw_array.place": (1, JOBS),
    "udon_audit/checks/abutment.py:tasks": (3, JOBS),
    "udon_audit/checks/pin_access.py": (4, JOBS),
    "udon_audit/checks/wells.py:nwell_bands": (1, JOBS),
    "udon_audit/cli.py:_run_cells": (1, JOBS),
    "udon_audit/lef.py:_Tokens.error": (1, TEXT),
    "udon_audit/lef.py:read_cell_lef": (1, TEXT),
    "udon_audit/rank.py:_distinct_first": (1, JOBS),
    "udon_audit/report.py:table": (2, TEXT),
    "characterization/bench.py:run_all": (2, JOBS),
    "characterization/functional.py:deck": (1, SIM),
    "characterization/liberty.py:default_jobs": (1, JOBS),
    "characterization/nldm.py:timing": (2, SIM),
    "characterization/nldm.py:characterize": (1, [test_characterize_runs_a_point_again_at_the_longer_room_of_its_corners]),
    "characterization/nrbl/resim_nrbl.py:mpw_deck": (1, SIM),
    "characterization/resim_entries.py:step_of": (3, SIM),
    "characterization/resim_entries.py:point_copy": (2, SIM),
    "characterization/resim_entries.py:tran_deck": (1, SIM),
    "characterization/resim_entries.py:dc_deck": (1, SIM),
    "characterization/resim_entries.py:run_plans": (1, SIM),
    "characterization/resim_entries.py:deck_cost": (1, JOBS),
    "characterization/resim_entries.py:group_copies": (2, JOBS),
    "characterization/seqwave.py": (2, SIM),
    "characterization/seqresim.py:_table": (3, "the shape of a table read: its rows and columns (one column for a one-index table)"),
    **{f"characterization/seqresim.py:{f}": (n, SIM) for f, n in (("_dense_points", 2), ("deck_text", 1), ("arc_copy", 1),
                                                                 ("lead", 1), ("span", 2), ("build_test", 1),
                                                                 ("constraint_decks", 2))},
    "block/netlist.py:allcells": (1, "the net an input takes, an index into the chain"),
    "block/realblock.py:main": (2, JOBS),
    "block/run.py:main": (1, JOBS),
    "cells/build.py": (1, JOBS),
    "cells/generator.py:main": (3, JOBS),
    **{f"cells/{f}.py": (n, LAYOUT) for f, n in (("clocking", 8), ("core", 26), ("draw", 2), ("lef_writer", 4), ("nrbl", 4),
                                                  ("physical", 3), ("route", 32))},
    **{f"cells/generator.py:{f}": (n, LAYOUT) for f, n in (("<module>", 1), ("orders", 1), ("density", 3), ("gate_xs", 2),
                                                           ("contact_columns", 1), ("_cuts", 3), ("strap.cover", 2),
                                                           ("place_pads", 4), ("layout", 3), ("search_sub", 1))},
}

# picks that are no min()/max() call: (path:function, text, the text with the extremes exchanged, tests)
OTHER_PICKS = [
    ("characterization/nrbl/stress.py:device_stress", 'worst > out[key]["v"]', 'worst < out[key]["v"]',
     [test_oxide_stress_is_the_largest_over_the_run_and_the_instances]),
    ("flow/yield_reports.py:quartiles", "sorted(xs)[len(xs) // 10]", "sorted(xs, reverse=True)[len(xs) // 10]",
     [test_yield_quartiles]),
    ("udon_audit/rank.py:rank_cells", 'key=lambda r: (r["worst"],', 'key=lambda r: (-r["worst"],',
     [test_rank_worst_class_is_the_smallest_and_worst_cells_come_first]),
    ("block/realblock.py:most_frequent", "-kv[1]", "kv[1]", [test_realblock_drc_places_are_the_most_frequent_first]),
    ("block/realblock_gls.py:slower_as_typical", r"\1:\2:\2", r"\1:\1:\2", [test_gls_takes_the_slower_sdf_value_as_typical]),
]


def unlisted(found, picks):
    """Where the picks found ({"path:function": n}) differ from the inventory (a "path" key counts the file)."""
    listed = {k: v[0] for k, v in picks.items()}
    per_file = {}
    for key, n in found.items():
        path = key.split(":")[0]
        if path in listed:
            per_file[path] = per_file.get(path, 0) + n
    have = {k: n for k, n in found.items() if k.split(":")[0] not in listed} | per_file
    return [f"{k}: {have.get(k, 0)} picks, PICKS says {listed.get(k, 0)} (list it with its test, or why it is no figure)"
            for k in sorted(set(have) | set(listed)) if have.get(k) != listed.get(k)]


def test_every_pick_is_in_the_inventory():
    """Each min()/max() (and .min(), .max(), sorted(...)[k]) of the project's Python is in PICKS, with as many
    picks per function (or per file) as there are: a new one is listed with its test, or why it is no figure."""
    bad = unlisted(_found(), PICKS)
    assert not bad, "\n".join(bad)


def test_inventory_fails_on_a_pick_added_or_gone():
    found = _found()
    assert unlisted({**found, "flow/figures.py:f_new": 1}, PICKS) == \
        ["flow/figures.py:f_new: 1 picks, PICKS says 0 (list it with its test, or why it is no figure)"]
    assert unlisted({**found, "cells/route.py:_gap": found["cells/route.py:_gap"] + 1}, PICKS) == \
        ["cells/route.py: 33 picks, PICKS says 32 (list it with its test, or why it is no figure)"]
    assert unlisted({k: v for k, v in found.items() if k != "flow/figures.py:f_oxide"}, PICKS) == \
        ["flow/figures.py:f_oxide: 0 picks, PICKS says 1 (list it with its test, or why it is no figure)"]


def _target(path, qual):
    mod = importlib.import_module(path[:-3].replace("/", "."))
    owner, name = (getattr(mod, qual.split(".")[0]), qual.split(".")[1]) if "." in qual else (mod, qual)
    return mod, owner, name


def _def_node(tree, qual):
    node = tree
    for part in qual.split("."):
        node = next(n for n in ast.iter_child_nodes(node)
                    if isinstance(n, (ast.FunctionDef, ast.ClassDef)) and n.name == part)
    return node


def _swap(n):
    """Exchange min and max in one pick (sorted(...)[0] and [-1])."""
    if isinstance(n, ast.Subscript):
        v = ast.literal_eval(n.slice)
        n.slice = ast.Constant(-1 if v == 0 else 0)
    elif isinstance(n.func, ast.Name):
        n.func.id = {"min": "max", "max": "min"}[n.func.id]
    else:
        n.func.attr = {"min": "max", "max": "min"}[n.func.attr]


def _caught(path, qual, node, tests):
    """Whether one of tests fails with the function path:qual compiled from node in place of its own."""
    mod, owner, name = _target(path, qual)
    ns, orig = {}, owner.__dict__[name]
    exec(compile(ast.fix_missing_locations(ast.Module([node], [])), str(ROOT / path), "exec"), vars(mod), ns)
    setattr(owner, name, ns[name])
    try:
        for t in tests:
            try:
                t()
            except Exception:      # an assertion, or the swapped function failing outright
                return True
        return False
    finally:
        setattr(owner, name, orig)


TESTED = [k for k, (_, why) in PICKS.items() if not isinstance(why, str)]


def test_swap_check_fails_where_no_test_holds_the_pick_and_restores_the_function():
    """f_oxide with min for max: its own test fails; a test of something else does not (a miss is seen)."""
    from flow import figures
    before = figures.f_oxide
    node = _def_node(ast.parse((ROOT / "flow/figures.py").read_text()), "f_oxide")
    _swap(_picks_of(node)[0])
    assert _caught("flow/figures.py", "f_oxide", node, [test_oxide_figure_is_the_largest_voltage_and_its_device])
    assert not _caught("flow/figures.py", "f_oxide", node, [test_yield_quartiles])
    assert figures.f_oxide is before


@pytest.mark.parametrize("key", TESTED)
def test_each_pick_fails_its_tests_when_min_and_max_change_places(key):
    path, qual = key.split(":")
    src = (ROOT / path).read_text()
    n = len(_picks_of(_def_node(ast.parse(src), qual)))
    assert n == PICKS[key][0]
    missed = []
    for k in range(n):
        node = _def_node(ast.parse(src), qual)
        pick = _picks_of(node)[k]
        _swap(pick)
        if not _caught(path, qual, node, PICKS[key][1]):
            missed.append(f"line {pick.lineno}: {ast.unparse(pick)[:80]}")
    assert not missed, f"{key}: no test fails with min and max exchanged at " + "; ".join(missed)


@pytest.mark.parametrize("key, text, swapped, tests", OTHER_PICKS, ids=[d[0] for d in OTHER_PICKS])
def test_each_other_pick_fails_its_tests_when_its_extremes_change_places(key, text, swapped, tests):
    path, qual = key.split(":")
    src = (ROOT / path).read_text()
    node = _def_node(ast.parse(src), qual)
    first = min([node.lineno] + [d.lineno for d in getattr(node, "decorator_list", [])])
    lines = src.splitlines(keepends=True)
    body = "".join(lines[first - 1:node.end_lineno])
    assert body.count(text) == 1, f"{key}: '{text}' is not there once"
    damaged = "".join(lines[:first - 1]) + body.replace(text, swapped) + "".join(lines[node.end_lineno:])
    assert _caught(path, qual, _def_node(ast.parse(damaged), qual), tests), f"{key}: no test fails with '{swapped}'"
