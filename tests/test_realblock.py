"""Quick tests of the real-block flow's pieces (no EDA tool runs but make reading the ORFS configs)."""
import json
import math
import os
import subprocess

import pytest

from block import lvs, realblock, realblock_gls, realblock_views
from udon_audit import kit

BUS = """module top (clk, a, y, VDD, VSS);
 input clk; input [2:0] a; output [1:0] y; inout VDD; inout VSS;
 cell u1 (.A(a[2]), .Y(y[0]));
endmodule
"""


def test_bus_ports_expand_to_their_bits_msb_first():
    top, ports, insts = lvs.parse_verilog(BUS)
    assert ports == ["clk", "a[2]", "a[1]", "a[0]", "y[1]", "y[0]", "VDD", "VSS"]
    assert insts == [("cell", "u1", {"A": "a[2]", "Y": "y[0]"})]


def test_lef_macro_is_cut_whole_and_a_missing_one_refused():
    text = "MACRO a\n  CLASS CORE ;\nEND a\nMACRO ab\n  CLASS CORE ;\nEND ab\n"
    assert realblock_views.lef_macro(text, "ab") == "MACRO ab\n  CLASS CORE ;\nEND ab\n"
    with pytest.raises(realblock_views.InputError):
        realblock_views.lef_macro(text, "b")


def test_pairs_are_answered_by_gcd_and_periods_come_from_the_constraints():
    assert len(realblock_gls.PAIRS) == len(set(realblock_gls.PAIRS)) == 28
    assert all(0 <= a < 1 << 16 and 0 <= b < 1 << 16 for a, b in realblock_gls.PAIRS)
    assert math.gcd(1071, 462) == 21 and (1071, 462) in realblock_gls.PAIRS
    for design in realblock.DESIGNS:
        assert realblock_gls.period_ns(design) > 0


def test_testbench_prints_a_result_per_pair_and_annotates_only_with_sdf(tmp_path):
    for design in realblock.DESIGNS:
        plain = realblock_gls.testbench(design, 10.0, None)
        assert "$sdf_annotate" not in plain and plain.count("$display(\"RESULT") == 1
        assert all(f"16'd{a};" in plain for a, _ in realblock_gls.PAIRS)
        assert f'$sdf_annotate("{tmp_path}/x.sdf", dut)' in realblock_gls.testbench(design, 10.0, tmp_path / "x.sdf")


def _report(tmp_path, counts):
    logs = tmp_path / "logs" / "p" / "t" / "base"
    logs.mkdir(parents=True)
    m = {"finish__design__core__area": 100.0, "finish__design__die__area": 120.0}
    for cls, (n, area) in counts.items():
        m[f"finish__design__instance__count__class:{cls}"] = n
        m[f"finish__design__instance__area__class:{cls}"] = area
    (logs / "6_report.json").write_text(json.dumps(m))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__wirelength": 7,
                                                      "detailedroute__route__drc_errors": 0}))
    res = tmp_path / "results" / "p" / "t" / "base"
    res.mkdir(parents=True)
    (res / "6_final.v").write_text("module t();\n udon_sc_hd__inv_1 u1 (.A(a));\n udon_sc_hd__inv_1 u2 (.A(b));\n"
                                   " udon_sc_hd__buf_1 u3 (.A(c));\nendmodule\n")


def test_metrics_leave_out_tap_and_fill_cells(tmp_path):
    _report(tmp_path, {"fill_cell": (10, 50.0), "tap_cell": (4, 5.0), "inverter": (2, 6.0),
                       "antenna_cell": (1, 2.5)})
    r = realblock.Run.__new__(realblock.Run)
    r.out, r.platform, r.top = tmp_path, "p", "t"
    m = r.metrics()
    assert (m["cells"], m["cell_area_um2"], m["antenna_diodes"]) == (3, 8.5, 1)
    assert m["cell_types"] == {"udon_sc_hd__buf_1": 1, "udon_sc_hd__inv_1": 2}


def _orfs_var(design, var, **env):
    p = subprocess.run(["make", "-s", "-f", str(kit.flow_home() / "Makefile"),
                        f"DESIGN_CONFIG={realblock.HERE / design / 'config.mk'}", f"print-{var}"],
                       capture_output=True, text=True, env={**os.environ, **env}, cwd=env.get("WORK", "/tmp"))
    assert p.returncode == 0, p.stderr[-300:]
    return p.stdout.split(":", 1)[1].split()     # "VAR: value"


def test_platform_keeps_unreachable_cells_out_and_reads_our_views(tmp_path):
    (tmp_path / "no_access.mk").write_text("UDON_NO_ACCESS = udon_sc_hd__nor3_1\n")
    dont = _orfs_var("gcdstep", "DONT_USE_CELLS", UDON_VIEWS=str(tmp_path))
    assert "udon_sc_hd__nor3_1" in dont and "udon_sc_hd__clkgen2ph_1" in dont
    assert "udon_sc_hd__nor3_1" not in _orfs_var("gcdstep", "DONT_USE_CELLS", UDON_VIEWS=str(tmp_path / "none"))
    libs = _orfs_var("gcdstep", "LIB_FILES", UDON_VIEWS=str(tmp_path))
    assert libs and all("udon_sc_hd" in f and "nrbl" not in f and "tt_025C_1v80" in f for f in libs)
    assert _orfs_var("gcdstep", "TAP_CELL_NAME") == ["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    assert _orfs_var("gcdstep", "FILL_CELLS")[0].startswith("udon_sc_hd__fill_")


def test_unmet_measures_count_steps_not_passed_and_cells_kept_out(tmp_path):
    from flow import measures
    out = tmp_path / "build" / "realblock" / "gcd" / "udon_sc_hd"
    out.mkdir(parents=True)
    (out / "result.json").write_text(json.dumps({"checks": {"orfs": {"pass": True}, "lvs": {"pass": False}}}))
    n, text = measures.realblock_steps_failed(measures.Context(tmp_path), "gcd", "udon_sc_hd")
    assert n == len(realblock.STEPS) - 1 and text.startswith(f"1 of {len(realblock.STEPS)} steps pass; pwr_netlist")
    views = tmp_path / "build" / "realblock" / "views"
    views.mkdir(parents=True)
    (views / "no_access.json").write_text(json.dumps({"udon_sc_hd__inv_1": [], "udon_sc_hd__mux2_1": ["A0"]}))
    n, text = measures.realblock_kept_out(measures.Context(tmp_path))
    assert n == 1 + len(realblock_views.unroutable()) and "mux2_1 (A0)" in text


def test_escaped_instance_names_become_plain_in_netlist_and_sdf():
    v = "module gcd (clk);\n udon_sc_hd__dfxtp_1 \\ctrl.state.out[0]$_DFF_P_  (.CLK(clk));\n" \
        " udon_sc_hd__inv_1 _5_ (.A(clk));\nendmodule\n"
    sdf = "(CELL (CELLTYPE \"udon_sc_hd__dfxtp_1\") (INSTANCE ctrl\\.state\\.out\\[0\\]\\$_DFF_P_))\n" \
          "(INTERCONNECT _5_/Y ctrl\\.state\\.out\\[0\\]\\$_DFF_P_/D (0.1:0.1:0.1))\n(INSTANCE _5_)\n"
    v2, sdf2 = realblock_gls.plain_names(v, sdf)
    assert " esc_ctrl_state_out_0___DFF_P_  (.CLK(clk))" in v2 and "\\ctrl" not in v2
    assert "(INSTANCE esc_ctrl_state_out_0___DFF_P_)" in sdf2 and "esc_ctrl_state_out_0___DFF_P_/D" in sdf2
    assert "\\" not in sdf2 and "(INSTANCE _5_)" in sdf2


def test_merged_liberty_keeps_every_files_templates_and_only_kept_cells():
    core = 'library ("a") {\n    lu_table_template ("del_1_7_7") {\n        index_1("1");\n    }\n' \
           '    cell ("c_inv") {\n        area : 1;\n    }\n}\n'
    seq = 'library ("b") {\n    lu_table_template ("vio_3_3_1") {\n        index_1("1");\n    }\n' \
          '    lu_table_template ("del_1_7_7") {\n        index_1("1");\n    }\n' \
          '    cell ("c_ff") {\n        area : 2;\n    }\n    cell ("c_undrawn") {\n        area : 3;\n    }\n}\n'
    text = realblock_views.merged([core, seq], "m", lambda c: c != "c_undrawn")
    assert text.startswith('library ("m")') and text.count("_template (") == 2 and 'template ("vio_3_3_1")' in text
    assert 'cell ("c_inv")' in text and 'cell ("c_ff")' in text and "c_undrawn" not in text
    assert text.count("{") == text.count("}")


def test_timingchecks_leave_the_sdf_and_the_rest_stays():
    sdf = "(CELL (INSTANCE a) (DELAY (ABSOLUTE (IOPATH CLK Q (1:1:1) (1:1:1))))\n  (TIMINGCHECK\n" \
          "    (SETUP (posedge D) (posedge CLK) (0.1::0.1))\n  )\n )\n(CELL (INSTANCE b) (TIMINGCHECK\n  ))\n"
    text, n = realblock_gls.without_timingchecks(sdf)
    assert n == 2 and "TIMINGCHECK" not in text and "SETUP" not in text
    assert "(IOPATH CLK Q (1:1:1) (1:1:1))" in text and text.count("(") == text.count(")")


def test_drc_sees_a_pin_as_metal(tmp_path):
    """ORFS writes a block pin on met3's pin purpose (70/16) only: the DRC copy has it on 70/20 as well, so a
    short route landing on it is not a lone sliver (m3.6), while the route's own shapes stay as they were."""
    import klayout.db as db
    ly = db.Layout()
    top = ly.create_cell("gcd")
    pin, route = db.Box(91470, 57310, 92270, 57610), db.Box(91145, 57295, 91540, 57625)
    top.shapes(ly.layer(70, 16)).insert(pin)
    top.shapes(ly.layer(70, 20)).insert(route)
    (tmp_path / "r").mkdir()
    ly.write(str(tmp_path / "r" / "6_final.gds"))
    run = object.__new__(realblock.Run)
    run.out, run.top = tmp_path, "gcd"
    run.f = lambda name: tmp_path / "r" / name
    got = db.Layout()
    got.read(str(run.drawn_gds()))
    drawing = db.Region(got.cell("gcd").shapes(got.layer(70, 20))).merged()
    assert route.area() < 240000 and drawing.area() == db.Region([pin, route]).merged().area() >= 240000   # 0.24 um2
    assert db.Region(got.cell("gcd").shapes(got.layer(70, 16))).area() == pin.area()
