"""Quick tests of the block flow's netlists and parsers (no EDA tool runs)."""
import re

import pytest

from block import lvs, netlist, results, run
from udon_audit.eda import ToolFailed
from udon_audit.errors import InputError
from udon_audit.lef import read_cell_lef


def test_committed_netlists_are_generated(tmp_path):
    netlist.write(tmp_path)
    for name in netlist.DESIGNS:
        assert (tmp_path / f"{name}.v").read_text() == (netlist.Path(netlist.__file__).parent / f"{name}.v").read_text()


def _lef_macros(lef):
    return set(read_cell_lef(lef).macros)


def _as_placed(*verilog):
    """A routed block's COMPONENTS as OpenROAD writes them, from structural Verilog (plus a tap and a filler)."""
    insts = [(i, m) for v in verilog for m, i, _ in lvs.parse_verilog(v)[2]]
    insts += [("TAP_0", "sky130_fd_sc_hd__tapvpwrvgnd_1"), ("FILLER_0_0", "udon_sc_hd__fill_8")]
    return f"COMPONENTS {len(insts)} ;\n" + "".join(f"    - {i} {m} + PLACED ( 0 0 ) N ;\n" for i, m in insts) \
        + "END COMPONENTS\n"


def test_the_two_blocks_hold_every_cell_of_the_lef():
    used = {m for fn in netlist.DESIGNS.values() for m, _, _ in lvs.parse_verilog(fn())[2]}
    assert used == _lef_macros(netlist.LEF) and len(used) >= 48


def _lef_with_extra_macro(tmp_path):
    """A copy of the committed LEF with one more MACRO (nand2_1 again, as nand2_9)."""
    text = netlist.LEF.read_text()
    macro = re.search(r"^MACRO udon_sc_hd__nand2_1\n.*?^END udon_sc_hd__nand2_1\n", text, re.M | re.S).group(0)
    lef = tmp_path / "extra.lef"
    lef.write_text(text.replace("END LIBRARY", macro.replace("nand2_1", "nand2_9") + "END LIBRARY"))
    return lef


def test_a_cell_added_to_the_lef_lands_in_allcells_with_no_edit(tmp_path):
    lef = _lef_with_extra_macro(tmp_path)
    insts = lvs.parse_verilog(netlist.allcells(lef=lef))[2]
    added = [p for m, _, p in insts if m == "udon_sc_hd__nand2_9"]
    assert len(added) == 1 and set(added[0]) == {"A", "B", "Y"} and all(added[0].values())


def test_every_cell_check_fails_on_a_cell_in_no_block(tmp_path):
    """The block stage's check (block.run.coverage) on the routed DEF COMPONENTS: every MACRO of the LEF placed;
    damaged: a LEF with an extra MACRO, or a block netlist without one cell."""
    placed = [{"placed": results.components(_as_placed(netlist.nrbl32(), netlist.allcells()))}]
    assert run.coverage(netlist.LEF, placed) == {"pass": True, "lef": str(netlist.LEF),
                                                 "library": len(_lef_macros(netlist.LEF)), "missing": []}
    assert run.coverage(_lef_with_extra_macro(tmp_path), placed)["missing"] == ["udon_sc_hd__nand2_9"]
    short = re.sub(r"^  udon_sc_hd__dlxtp_1 .*\n", "", netlist.allcells(), flags=re.M)
    assert short != netlist.allcells()
    damaged = [{"placed": results.components(_as_placed(netlist.nrbl32(), short))}]
    assert run.coverage(netlist.LEF, damaged)["missing"] == ["udon_sc_hd__dlxtp_1"]
    assert not run.coverage(netlist.LEF, [])["pass"]


def test_def_components_reader_fails_closed():
    text = _as_placed(netlist.allcells())
    assert results.components(text)["udon_sc_hd__fill_8"] == 2
    with pytest.raises(ToolFailed, match="lists"):
        results.components(re.sub(r"^    - .*\n", "", text, count=1, flags=re.M))
    with pytest.raises(ToolFailed, match="no COMPONENTS"):
        results.components(text.replace("COMPONENTS", "NETS"))


def test_register_alternates_phases_and_walks_all_stages():
    _, ports, insts = lvs.parse_verilog(netlist.nrbl32())
    assert ports == ["clk", "din"] + [f"q{k}" for k in range(32)]
    stages = [(m, p) for m, i, p in insts if "nrbl_stage" in m]
    assert len(stages) == 32
    for k, (m, p) in enumerate(stages):
        assert m.endswith("nrbl_stage" if k % 2 == 0 else "nrbl_stage_mirrored")
        assert p["CK"] == ("phi1" if k % 2 == 0 else "phi2") and p["CKB"] == ("phi2" if k % 2 == 0 else "phi1")
        assert p["D"] == f"b{k}" and p["SO"] == f"b{k + 1}" and p["Q"] == f"o{k}"
    ends = [p for m, i, p in insts if m.endswith("nrbl_end")]
    assert ends == [{"D": "b32", "R": "din"}]      # the last SO node, emptied by the serial input
    clock_loads = {i for m, i, p in insts if "phi1" in p.values() or "phi2" in p.values()}
    drivers = [i for m, i, p in insts if m.endswith("clkbuf_16")]
    assert len(drivers) == 2 and set(drivers) <= clock_loads


CELLS = """.subckt udon_sc_hd__inv_1 A Y VGND VNB VPB VPWR
.ends
.subckt kit_tap VGND VPWR
.ends
"""
VERILOG = """module top (a,
    y, VDD, VSS);
 input a; output y;
 udon_sc_hd__inv_1 u1 (.A(a),
    .Y(\\y ), .VGND(VSS), .VNB(VSS), .VPB(VDD), .VPWR(VDD));
 kit_tap t1 (.VGND(VSS));
endmodule
"""


def test_verilog_to_spice_orders_pins_by_subckt_and_opens_missing(tmp_path):
    (tmp_path / "c.spice").write_text(CELLS)
    out = lvs.verilog_to_spice(VERILOG, [tmp_path / "c.spice"])
    assert out.splitlines() == [".subckt top a y VDD VSS", "Xu1 a y VSS VSS VDD VDD udon_sc_hd__inv_1",
                                "Xt1 VSS t1__VPWR_open kit_tap", ".ends"]


def test_verilog_to_spice_unknown_cell_is_input_error(tmp_path):
    (tmp_path / "c.spice").write_text(CELLS.replace("kit_tap", "other"))
    with pytest.raises(InputError, match="kit_tap"):
        lvs.verilog_to_spice(VERILOG, [tmp_path / "c.spice"])


OR_LOG = """STEP read 0.50
STEP drt 4.00
Total wire length = 762 um.
DRT_VIOLATIONS 0
Design area 602 um^2 42% utilization.
ANTENNA 0
DIE_UM 43.580 43.580
"""
DRT_RPT = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
"""


def test_openroad_figures():
    f = results.openroad(OR_LOG, "")
    assert f["drt_violations"] == 0 and f["wirelength_um"] == 762 and f["utilisation_pct"] == 42
    assert f["steps_s"] == {"read": 0.5, "drt": 4.0} and f["die_um"] == [43.58, 43.58]


def test_drt_report_violation_counts_even_when_log_says_zero():
    assert results.openroad(OR_LOG, DRT_RPT)["drt_violations"] == 1


def test_openroad_log_without_figures_fails_closed():
    with pytest.raises(ToolFailed):
        results.openroad(OR_LOG.replace("Total wire length", "wire"), "")


STA_LOG = """Found 2 unannotated drivers.
 VDD
 VSS
Found 0 partially unannotated drivers.
WNS 1.250
WHS 0.300
STA_DONE
"""


def test_sta_slacks():
    assert results.sta(STA_LOG) == {"setup_slack_ns": 1.25, "hold_slack_ns": 0.3}


@pytest.mark.parametrize("damage, match", [
    (lambda s: s.replace("WNS 1.250", "WNS INF"), "INF"),
    (lambda s: s.replace(" VSS\n", " VSS\n u1/Y\n"), "u1/Y"),
    (lambda s: s.replace("STA_DONE", ""), "did not finish"),
    (lambda s: "Error: cell u1 not found\n" + s, "not found"),
])
def test_sta_damaged_logs_fail(damage, match):
    with pytest.raises(ToolFailed, match=match):
        results.sta(damage(STA_LOG))


def test_sta_open_output_needs_no_parasitics():
    log = STA_LOG.replace(" VSS\n", " VSS\n u1/LO\n") + "OPEN_OUTPUT u1/LO\n"
    assert results.sta(log)["setup_slack_ns"] == 1.25


def _walk_table(order, overlap=0.0, extra=None):
    """Synthetic outputs: q_k high over [k+1, k+2) ns (order permutes k), optional overlap and extra pulse."""
    from block import sim
    t = [i * 0.05e-9 for i in range(int((sim.netlist.STAGES + 4) / 0.05))]
    table = {"time": t}
    for k in range(sim.netlist.STAGES):
        a, b = (order[k] + 1) * 1e-9, (order[k] + 2 + overlap) * 1e-9
        table[f"v(q{k})"] = [1.8 if a <= x < b or (extra == k and x > 34e-9) else 0.0 for x in t]
    return table


def test_token_walk_judge():
    from block import sim
    n = sim.netlist.STAGES
    assert sim.walk(_walk_table(list(range(n))), 0.9, 0)["pass"]
    swapped = list(range(n))
    swapped[3], swapped[4] = 4, 3
    assert "q4 before q3" in sim.walk(_walk_table(swapped), 0.9, 0)["summary"]
    assert "high together" in sim.walk(_walk_table(list(range(n)), overlap=0.5), 0.9, 0)["summary"]
    assert "q7 pulses 1 more time(s)" in sim.walk(_walk_table(list(range(n)), extra=7), 0.9, 0)["summary"]
    silent = _walk_table(list(range(n)))
    silent["v(q5)"] = [0.0] * len(silent["time"])
    assert "no pulse on q5" in sim.walk(silent, 0.9, 0)["summary"]


def test_wrdata_reader(tmp_path):
    from block import sim
    f = tmp_path / "d.txt"
    f.write_text(" time v(q0)\n 0.0 0.1\n 1e-9 1.7\n")
    assert sim.read_wrdata(f) == {"time": (0.0, 1e-9), "v(q0)": (0.1, 1.7)}
    f.write_text(" time v(q0)\n")
    with pytest.raises(ToolFailed):
        sim.read_wrdata(f)


def test_precharge_nodes_over_the_oxide_rating_fail():
    """b0 at 2.07 V (what the routed block gave before nrbl_in had its hold capacitor) fails; 1.6 V passes."""
    from block import sim
    t = [0.0, 1e-9, 2e-9]
    ok = {"time": t, "v(b0)": [0.0, 1.5, 0.0], "v(b1)": [0.0, 1.6, 0.0]}
    assert sim.precharge(ok)["pass"] and sim.precharge(ok)["peak_v"] == [1.5, 1.6]
    bad = {**ok, "v(b0)": [0.0, 2.07, 0.0]}
    assert not sim.precharge(bad)["pass"] and sim.precharge(bad)["over"] == ["b0 2.07 V"]
