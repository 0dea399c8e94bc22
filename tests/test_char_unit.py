"""Quick tests of the characterization helpers (no EDA tool runs)."""
import pytest

from characterization import bench, libformat, nldm, verilog
from characterization.cellset import Cell, evaluate, kit_cell, unateness
from characterization.corners import corner
from characterization.functional import gray
from udon_audit.errors import InputError


def test_evaluate_follows_verilog_precedence():
    assert [evaluate("!(A&B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0]
    assert evaluate("!A^B", {"A": 0, "B": 0}) == 1          # (!A)^B, not !(A^B)
    assert evaluate("A&B^C", {"A": 0, "B": 1, "C": 1}) == 1  # (A&B)^C
    assert evaluate("A|B&C", {"A": 0, "B": 1, "C": 0}) == 0  # A|(B&C)


def test_evaluate_rejects_bad_expressions():
    with pytest.raises(InputError):
        evaluate("A && B", {"A": 1, "B": 1})
    with pytest.raises(InputError):
        evaluate("A & Z", {"A": 1})
    with pytest.raises(InputError):
        evaluate("__import__('os')", {})


def test_unateness_and_sensitizing_side_values():
    assert unateness(kit_cell("nand2_1"), "A") == ("negative_unate", {"B": 1})
    assert unateness(kit_cell("nor2_1"), "B") == ("negative_unate", {"A": 0})
    assert unateness(kit_cell("buf_4"), "A")[0] == "positive_unate"
    assert unateness(kit_cell("xor2_1"), "A")[0] == "non_unate"
    with pytest.raises(InputError):
        unateness(Cell("x__c_1", "A", ("A", "B"), ("X",)), "B")


def test_gray_walk_changes_one_input_per_step():
    g = gray(3) + [0]
    assert sorted(g[:-1]) == list(range(8))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(g, g[1:]))


def test_ramp_is_20_80_slew():
    text = bench.ramp([(1e-9, 60e-12, 1.8)], 1.8)
    assert text == "pwl(0 0 1e-09 0 1.1e-09 1.8)"      # 0-100 % over slew / 0.6


def test_instance_requires_every_port():
    assert bench.instance("1", "c", ["VGND", "A", "VPWR", "Y"], {"A": "a", "Y": "y"}) == "X1 0 a vdd y c\n"
    with pytest.raises(InputError):
        bench.instance("1", "c", ["VGND", "A", "B", "Y"], {"A": "a", "Y": "y"})
    with pytest.raises(InputError):
        bench.instance("1", "c", ["VGND", "A", "Y"], {"A": "a", "Y": "y", "C": "c"})


def _fake(cell, scale=1.0):
    loads = nldm.loads_pf(cell)
    arcs = []
    for arc in nldm.arcs_of(cell):
        arc.tables = {t: [[scale * (i + 1) * (j + 2) / 100 for j in range(7)] for i in range(7)] for t in nldm.TABLES}
        arc.cap = {"rise": 0.002, "fall": 0.0018}
        arcs.append(arc)
    return nldm.CellData(cell, corner("tt"), nldm.SLEWS_NS, loads, arcs, {s: 0.01 * (k + 1) for k, s in
                                                                        enumerate(nldm.states(cell))})


def test_liberty_round_trip(tmp_path):
    cells = [kit_cell("nand2_1"), kit_cell("buf_2")]
    datas = [_fake(c) for c in cells]
    f = tmp_path / "x.lib"
    f.write_text(libformat.library_text(corner("tt"), datas, {c.name: 5.0 for c in cells}))
    back = libformat.read_cells(f)
    assert set(back) == {c.name for c in cells}
    nand = back["sky130_fd_sc_hd__nand2_1"]
    assert nand["pins"] == {"A": pytest.approx(0.0019), "B": pytest.approx(0.0019)}
    i1, i2, rows = nand["arcs"]["B"]["cell_fall"]
    assert i1 == pytest.approx(nldm.SLEWS_NS) and i2 == pytest.approx(datas[0].loads)
    assert rows[3][4] == pytest.approx(4 * 6 / 100)
    assert nand["leakage"] == pytest.approx(0.025)
    text = f.read_text()
    assert text.count("{") == text.count("}")
    assert 'function : "(!(A&B))"' in text and 'timing_sense : "negative_unate"' in text


def test_lookup_hits_grid_points_and_interpolates():
    d = _fake(kit_cell("inv_1"))
    t = d.arcs[0].tables["cell_rise"]
    assert nldm.lookup(d, t, d.slews[2], d.loads[5]) == pytest.approx(t[2][5])
    mid = nldm.lookup(d, t, (d.slews[2] + d.slews[3]) / 2, d.loads[5])
    assert mid == pytest.approx((t[2][5] + t[3][5]) / 2)


def test_verilog_testbench_expects_the_function():
    tb = verilog.testbench([kit_cell("nand2_1")])
    assert "i0 = 2'd3; #5; if (o0 !== 1'b0)" in tb and "i0 = 2'd1; #5; if (o0 !== 1'b1)" in tb


def test_corner_names():
    assert corner("ss").name == "ss_100C_1v60" and corner("ff_n40C_1v95").temp == -40
    with pytest.raises(InputError):
        corner("sf")


def test_liberty_differences_ignore_noise_and_catch_a_change(tmp_path):
    cells = [kit_cell("inv_1")]
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    a.write_text(libformat.library_text(corner("tt"), [_fake(cells[0])], {cells[0].name: 3.75}))
    b.write_text(libformat.library_text(corner("tt"), [_fake(cells[0], 1.000001)], {cells[0].name: 3.75}))
    assert libformat.differences(a, b) == []
    b.write_text(libformat.library_text(corner("tt"), [_fake(cells[0], 0.5)], {cells[0].name: 3.75}))
    d = libformat.differences(a, b)
    assert any("cell_rise del_1_7_7: values: 49 of 49 entries differ" in x for x in d), d


def test_non_unate_pins_get_one_arc_per_sensitizing_state(tmp_path):
    mux = Cell("x__mux2_1", "((A0&!S)|(A1&S))", ("A0", "A1", "S"), ("X",))
    arcs = [(a.pin, a.sense, a.when) for a in nldm.arcs_of(mux)]
    assert arcs == [("A0", "positive_unate", ""), ("A1", "positive_unate", ""),
                    ("S", "positive_unate", "!A0&A1"), ("S", "negative_unate", "A0&!A1")]
    xor = kit_cell("xor2_1")
    f = tmp_path / "x.lib"
    f.write_text(libformat.library_text(corner("tt"), [_fake(xor)], {xor.name: 8.76}))
    back = libformat.read_cells(f)[xor.name]
    assert set(back["arcs"]) == {"A when !B", "A when B", "B when !A", "B when A"}
    assert set(back["pins"]) == {"A", "B"}                     # one pin group per input
    text = f.read_text()
    assert text.count('when : "!B"') == 2 and text.count("timing ()") == 4 and text.count('pin ("A")') == 1
    assert "if (!B) (A +=> X)" in verilog.module(xor, {"tt_025C_1v80": libformat.read_cells(f)})
