"""Sign-off of the clock cells and the tie cell with the real tools; the double-height check failing
on a clkbuf_16 copy with VPWR on an outer rail; OpenROAD placing the double-height cells on
unithddbl rows. Damaged copies are written to tmp_path at run time."""
import json
import subprocess
import sys

import pytest

from cells import clocking, draw, lef_writer, tie
from flow import signoff_layout
from udon_audit import kit
from udon_audit import layers as L

pytestmark = pytest.mark.slow
SPECS = {s.name: s for s in clocking.CELLS + tie.CELLS}
BUF16 = "udon_sc_hd__clkbuf_16"


def views(tmp_path, canvases):
    """GDS and LEF of the given canvases (the specs of the same names)."""
    import gdstk
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    for cv in canvases:
        lib.add(draw.to_gdstk(cv))
    gds, lef = tmp_path / "cells.gds", tmp_path / "cells.lef"
    lib.write_gds(gds)
    lef.write_text(lef_writer.lef_text([SPECS[cv.name] for cv in canvases], canvases))
    return gds, lef


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return views(tmp_path_factory.mktemp("clk"), [s.draw() for s in SPECS.values()])


def audit(gds, lef, cells, checks=()):
    cmd = [sys.executable, "-m", "udon_audit.cli", "check", "--lef", str(lef), "--gds", str(gds),
           "--json", str(gds.with_suffix(".json"))]
    cmd += [a for c in cells for a in ("--cell", c)] + [a for c in checks for a in ("--check", c)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    return p.returncode, json.loads(gds.with_suffix(".json").read_text())


@pytest.fixture(scope="module")
def signed(built, tmp_path_factory):
    """The layout stage's batched sign-off of the four cells (double- and single-height), by cell."""
    cells = ["udon_sc_hd__clkinv_16", BUF16, "udon_sc_hd__clkgen2ph_1", "udon_sc_hd__conb_1"]
    return {r["cell"]: r for r in signoff_layout.signoff_many(cells, built[0], tmp_path_factory.mktemp("so"))}


@pytest.mark.parametrize("cell", ["udon_sc_hd__clkinv_16", BUF16])
def test_double_height_signs_off(cell, signed):
    r = signed[cell]
    assert (r["taps"]["magic"], r["taps"]["klayout"], r["abut"]["magic"], r["abut"]["klayout"]) == (0, 0, 0, 0), r
    assert r["lvs"]["match"] and not r["xor"]["equal"] and r["ok"]


@pytest.mark.parametrize("cell", ["udon_sc_hd__clkgen2ph_1", "udon_sc_hd__conb_1"])
def test_single_height_signs_off(cell, signed):
    assert signed[cell]["ok"], signed[cell]


def test_udon_audit_check_passes_single_height(built):
    rc, rep = audit(*built, ["udon_sc_hd__clkgen2ph_1", "udon_sc_hd__conb_1"])
    assert rc == 0 and all(c["pass"] for c in rep["cells"].values()), rep["cells"]


def test_udon_audit_check_double_height_without_abutment(built):
    checks = ("grid", "wells", "pin_access", "lef_gds", "double_height")
    rc, rep = audit(*built, ["udon_sc_hd__clkinv_16", BUF16], checks)
    assert rc == 0, rep["cells"]
    for c in rep["cells"].values():
        assert c["checks"]["double_height"]["pass"]


def test_udon_audit_abutment_double_height(built):
    rc, rep = audit(*built, ["udon_sc_hd__clkinv_16", BUF16], ["abutment"])
    assert rc == 0


def test_vpwr_on_an_outer_rail_fails_the_double_height_check(tmp_path):
    cv = SPECS[BUF16].draw()
    low = next(r for lay, r in cv.pins["VGND"] if r[1] < 0)          # the y=0 rail
    cv.pins["VGND"] = [(lay, r) for lay, r in cv.pins["VGND"] if r != low]
    cv.pins["VPWR"].append((L.MET1, low))
    cv.labels = [(lay, "VPWR" if (t, y) == ("VGND", 0) else t, x, y) for lay, t, x, y in cv.labels]
    gds, lef = views(tmp_path, [cv])
    rc, rep = audit(gds, lef, [BUF16], ["double_height"])
    f = rep["cells"][BUF16]["checks"]["double_height"]["findings"]
    assert rc == 1
    assert {(x["rule"], x["extra"]["view"], x["where"][1], tuple(x["extra"]["found"])) for x in f} == {
        ("double_height.rail_net", "LEF", 0.0, ("VPWR",)), ("double_height.rail_net", "GDS", 0.0, ("VPWR",))}


OR_TCL = """
set P $::env(FLOW_HOME)/platforms/sky130hd
read_lef $P/lef/sky130_fd_sc_hd.tlef
read_lef $P/lef/sky130_fd_sc_hd_merged.lef
read_lef {lef}
read_verilog {v}
link_design top
initialize_floorplan -die_area {{0 0 40 30}} -core_area {{2.3 2.72 37.72 27.2}} -site unithd -additional_sites unithddbl
foreach r [[ord::get_db_block] getRows] {{ dict incr rc [[$r getSite] getName] }}
puts "ROWS $rc"
source $P/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
global_placement -skip_initial_place -density 0.5
detailed_placement
check_placement -verbose
puts PLACED_OK
set_routing_layers -signal met1-met5
pin_access
foreach i [[ord::get_db_block] getInsts] {{ foreach it [$i getITerms] {{
  if {{[$it getNet] ne "NULL" && [[$it getNet] getSigType] eq "SIGNAL"}} {{
    puts "AP [[$i getMaster] getName] [[$it getMTerm] getName] [llength [$it getPrefAccessPoints]] [$i getOrient]" }} }} }}
"""


def test_openroad_places_double_height_on_unithddbl(built, tmp_path):
    kit.require_tool("openroad")
    v = tmp_path / "top.v"
    v.write_text("module top(input a, output y, output z);\n  wire n;\n"
                 "  udon_sc_hd__clkbuf_16 u1 (.A(a), .X(n));\n  udon_sc_hd__clkinv_16 u2 (.A(n), .Y(y));\n"
                 "  sky130_fd_sc_hd__inv_1 u3 (.A(n), .Y(z));\nendmodule\n")
    tcl = tmp_path / "fp.tcl"
    tcl.write_text(OR_TCL.format(lef=built[1], v=v))
    p = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", str(tcl)], capture_output=True,
                       text=True, cwd=tmp_path, timeout=300)
    out = p.stdout + p.stderr
    assert "ROWS" in out and "unithddbl" in out.split("ROWS", 1)[1].splitlines()[0], out[-2000:]
    assert "PLACED_OK" in out and "ERROR" not in out, out[-2000:]
    aps = [l.split() for l in out.splitlines() if l.startswith("AP ")]
    assert {a[1] for a in aps} >= {"udon_sc_hd__clkbuf_16", "udon_sc_hd__clkinv_16"}
    assert all(int(a[3]) > 0 for a in aps), aps
