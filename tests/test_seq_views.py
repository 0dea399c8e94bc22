"""Views of the sequential cells: Liberty read by OpenSTA (with setup/hold checks on a register path),
the independent resim (and its failure with a halved setup), the Verilog models in iverilog (and a
wrong-edge copy failing), the latch and clock-gate maps for yosys/ORFS (and broken copies failing)."""
import re
import subprocess

import pytest

from characterization import libformat, seqcells, seqresim, seqverilog, stacheck
from characterization.cellset import ROOT
from characterization.corners import CORNERS
from characterization.seqlib import LIB

LIB_DIR = ROOT / "cells" / "views" / "lib"
MAPS = ROOT / "platform" / "udon_sc_hd"
TT = LIB_DIR / f"{LIB}__tt_025C_1v80.lib"


def test_liberty_at_every_corner_holds_every_cell_and_check():
    for c in CORNERS:
        cells = libformat.read_cells(LIB_DIR / f"{LIB}__{c}.lib")
        assert set(cells) == {s.name for s in seqcells.select()}
        for s in seqcells.select():
            kinds = {k for (_, _, k, _) in cells[s.name]["groups"]}
            assert {"rising_edge", "min_pulse_width"} <= kinds
            assert ({"setup_falling", "hold_falling", "combinational"} if s.latch else {"setup_rising", "hold_rising"}) <= kinds
            if s.reset:
                assert {"recovery_rising", "removal_rising", "clear"} <= kinds
            assert set(cells[s.name]["pins"]) == set(s.inputs)


def test_verilog_delays_and_limits_are_the_liberty_ones(tmp_path):
    libs = seqverilog.load_libs(LIB_DIR)
    text = seqverilog.OUT.read_text()
    for s in seqcells.select():
        for line in seqverilog.checks(s, libs):
            assert line.strip() in text, line
    assert text.count("$recrem(") == 1 and text.count("$setuphold(") == 6
    assert seqverilog.differences(seqcells.select(), seqverilog.OUT, LIB_DIR) == []
    # a copy with dfxtp_1's CLK->Q delays times 3, and one with a setup limit changed, are named
    delay = re.search(r"module udon_sc_hd__dfxtp_1 .*?\(posedge CLK => \(Q \+: D\)\) = \(([^)]*)\)", text, re.S).group(1)
    tripled = ", ".join(":".join(f"{3 * float(v):.4f}" for v in mtm.split(":")) for mtm in delay.split(", "))
    bad = tmp_path / "delay.v"
    bad.write_text(text.replace(delay, tripled, 1))
    diffs = seqverilog.differences(seqcells.select(), bad, LIB_DIR)
    assert len(diffs) == 1 and diffs[0].startswith("udon_sc_hd__dfxtp_1 line") and tripled in diffs[0], diffs
    limit = re.search(r"\$setuphold\(posedge CLK, D, ([0-9.]+):", text).group(1)
    bad.write_text(text.replace(f"D, {limit}:", f"D, {float(limit) + 0.01:.4f}:", 1))
    assert len(seqverilog.differences(seqcells.select(), bad, LIB_DIR)) == 1


def _sta(tcl: str, tmp_path):
    (tmp_path / "sta.tcl").write_text(tcl)
    p = subprocess.run(["sta", "-no_splash", "-exit", str(tmp_path / "sta.tcl")], capture_output=True, text=True)
    return p.stdout + p.stderr


@pytest.mark.slow
def test_sta_reads_every_corner_and_times_a_register_path(tmp_path):
    for c in CORNERS:
        ok, msg = stacheck.check(LIB_DIR / f"{LIB}__{c}.lib")
        assert ok, msg
    (tmp_path / "top.v").write_text(
        "module top (clk, d, rb, q);\n input clk, d, rb; output q; wire a;\n"
        " udon_sc_hd__dfxtp_1 r1 (.CLK(clk), .D(d), .Q(a));\n"
        " udon_sc_hd__dfrtp_1 r2 (.CLK(clk), .D(a), .RESET_B(rb), .Q(q));\nendmodule\n")
    out = _sta(f"read_liberty {TT}\nread_verilog {tmp_path}/top.v\nlink_design top\n"
               "create_clock -name clk -period 2 [get_ports clk]\nset_input_delay 0.1 -clock clk [get_ports {d rb}]\n"
               "report_checks -from r1/CLK -to r2/D -path_delay min_max -digits 4\n", tmp_path)
    assert "library setup time" in out and "library hold time" in out, out[-800:]
    assert not re.search(r"^\s*(Error|Warning)", out, re.M), out[-800:]


@pytest.mark.slow
def test_verilog_models_pass_and_a_wrong_edge_fails(tmp_path):
    ok, msg = seqverilog.check(seqcells.select())
    assert ok, msg
    bad = tmp_path / "seq.v"
    bad.write_text(seqverilog.OUT.read_text().replace("always @(posedge CLK) IQ <= D;", "always @(negedge CLK) IQ <= D;"))
    assert bad.read_text() != seqverilog.OUT.read_text()
    ok, msg = seqverilog.check(seqcells.select(), bad)
    assert not ok and "FAIL udon_sc_hd__dfxtp" in msg


LATCHES = """module top (input e, d, output qp, qn);
  reg p, n;
  always @* if (e) p = d;
  always @* if (!e) n = d;
  assign qp = p; assign qn = n;
endmodule
"""


def _map_latches(tmp_path, map_file):
    (tmp_path / "top.v").write_text(LATCHES)
    p = subprocess.run(["yosys", "-q", "-p", f"read_verilog {tmp_path}/top.v; proc; opt; techmap; opt; techmap -map {map_file}; "
                        "opt_clean; select -assert-none t:$_DLATCH*; select -assert-count 2 t:udon_sc_hd__dlxtp_1; "
                        "select -assert-count 1 t:udon_sc_hd__inv_1"], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.slow
def test_latch_map_maps_both_latches_and_a_broken_map_leaves_one(tmp_path):
    rc, out = _map_latches(tmp_path, MAPS / "cells_latch.v")
    assert rc == 0, out
    broken = tmp_path / "cells_latch.v"
    broken.write_text((MAPS / "cells_latch.v").read_text().replace("module $_DLATCH_N_", "module $_DLATCH_X_"))
    rc, out = _map_latches(tmp_path, broken)
    assert rc != 0 and "Assertion failed" in out


CLKGATE_TB = """`timescale 1ns / 1ps
module tb;
  reg ck = 0, e = 0, en_l = 0; wire gck; integer bad = 0, k;
  OPENROAD_CLKGATE u (.CK(ck), .E(e), .GCK(gck));
  always @(ck or e) if (!ck) en_l = e;        // the reference: E latched while CK is low
  always #5 ck = ~ck;
  initial begin
    for (k = 0; k < 40; k = k + 1) begin     // E moves in both phases of CK, 1.5 ns or more from its edges
      #(10 * k + (k % 4 == 0 ? 2 : k % 4 == 1 ? 3 : k % 4 == 2 ? 6.5 : 8) - $realtime) e = ~e;
    end
    $display("BAD %0d", bad); $finish;
  end
  always @(ck) begin #2.5; if (gck !== (ck & en_l)) begin bad = bad + 1; $display("FAIL t=%0t", $time); end end
endmodule
"""


def _models(tmp_path):
    """Our Verilog views, plus models made from cells.catalog for combinational cells that have none yet."""
    from cells import catalog
    files = [ROOT / "cells" / "views" / "udon_sc_hd.v", seqverilog.OUT]
    have = set(re.findall(r"^module (\S+)", "".join(f.read_text() for f in files), re.M))
    extra = tmp_path / "comb_from_catalog.v"
    extra.write_text("`timescale 1ns / 1ps\n" + "".join(
        f"module {s.name} ({s.outputs[0]}, {', '.join(s.inputs)});\n  output {s.outputs[0]};\n"
        + "".join(f"  input {p};\n" for p in s.inputs) + f"  assign {s.outputs[0]} = {s.function.replace('!', '~')};\nendmodule\n"
        for s in catalog.CELLS.values() if s.kind == "comb" and s.name not in have))
    return files + [extra]


def _clkgate(tmp_path, map_file):
    (tmp_path / "tb.v").write_text(CLKGATE_TB)
    p = subprocess.run(["iverilog", "-gspecify", "-DOPENROAD_CLKGATE", "-o", f"{tmp_path}/sim", str(map_file),
                        *map(str, _models(tmp_path)), f"{tmp_path}/tb.v"], capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return subprocess.run(["vvp", "-n", f"{tmp_path}/sim"], capture_output=True, text=True).stdout


@pytest.mark.slow
def test_clock_gate_is_glitch_free_and_a_high_phase_latch_is_not(tmp_path):
    out = _clkgate(tmp_path, MAPS / "cells_clkgate.v")
    assert "BAD 0" in out, out[-500:]
    broken = tmp_path / "cells_clkgate.v"
    broken.write_text((MAPS / "cells_clkgate.v").read_text().replace(".GATE(ck_n)", ".GATE(CK)"))
    out = _clkgate(tmp_path, broken)
    assert "BAD 0" not in out and "FAIL" in out


@pytest.mark.slow
def test_gcd_maps_on_udon_alone_and_fails_without_the_flip_flops(tmp_path):
    from characterization import seqmap
    libs = seqmap.committed_libs(LIB_DIR)
    fn = seqmap.functions_lib(libs, tmp_path / "functions.lib")
    ours = seqmap.run_yosys("udon_test", libs + ([fn] if fn else []), ("udon_sc_hd__conb_1", "HI", "LO"))
    assert ours["ok"], ours["why"]
    assert all(c.startswith("udon_sc_hd__") for c in ours["cells"]) and ours["cells"].get("udon_sc_hd__edfxtp_1")
    no_seq = [p for p in libs if LIB not in p.name] + ([fn] if fn else [])
    r = seqmap.run_yosys("udon_test_noseq", no_seq, ("udon_sc_hd__conb_1", "HI", "LO"))
    assert not r["ok"]
