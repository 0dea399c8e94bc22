"""NRBL cells with the real tools: sign-off of the four cells, and each check failing on its own
damaged copy (canvases and netlists damaged and written to tmp_path at run time):
    the contacts of nrbl_stage's boot node G removed      -> LVS mismatch
    one of the two mcons of the Q bar removed             -> yield report flags an avoidable single cut, LVS matches
    nrbl_stage's CK and D pins exchanged                  -> the register simulation fails (4 stages, tt)
    the letter's stage without iso (boot node on D)       -> the gate-oxide stress check fails (4 stages, tt)
"""
import json
from pathlib import Path

import pytest

from cells import catalog, draw, nrbl
from characterization.nrbl import register, run
from flow import signoff_layout as so
from udon_audit import layers
from udon_audit import yield_report

pytestmark = pytest.mark.slow
STAGE = "udon_sc_hd__nrbl_stage"
CELLS = [s.name for s in nrbl.CELLS]


def write(canvases, path):
    import gdstk
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    for cv in canvases:
        lib.add(draw.to_gdstk(cv))
    lib.write_gds(path)
    return path


def library(tmp_path, stage=None):
    cvs = [catalog.CELLS[n].draw() for n in CELLS]
    if stage is not None:
        cvs[CELLS.index(STAGE)] = stage
    tmp_path.mkdir(parents=True, exist_ok=True)
    return write(cvs, tmp_path / "nrbl.gds")


def inside(c, r):
    return r[0] <= c[0] and r[1] <= c[1] and c[2] <= r[2] and c[3] <= r[3]


def test_cells_sign_off(tmp_path):
    gds = library(tmp_path)
    rows = so.signoff_many(CELLS, gds, tmp_path / "w")        # the layout stage's batched path
    assert [r["cell"] for r in rows] == CELLS
    for r in rows:
        assert r["ok"], r


def test_boot_node_contacts_removed_fail_lvs(tmp_path):
    cv = catalog.CELLS[STAGE].draw()
    g_li = [r for lay, r in cv.nets["G"] if lay == layers.LI1]
    gone = [c for c in cv.shapes[layers.LICON] if any(inside(c, r) for r in g_li)]
    assert len(gone) == 3                        # poly double cut + iso's source
    cv.shapes[layers.LICON] = [c for c in cv.shapes[layers.LICON] if c not in gone]
    gds = library(tmp_path, cv)
    assert so.lvs(STAGE, gds, tmp_path)["match"] is False


def _yield(gds, cell, tmp_path):
    out = tmp_path / "y.json"
    yield_report.main(["--gds", str(gds), "--cell", cell, "--json", str(out)])
    (rep,) = [c for c in json.loads(out.read_text())["cells"] if c["cell"] == cell]
    return rep


def test_one_of_two_mcons_removed_is_flagged_by_yield(tmp_path):
    clean = _yield(library(tmp_path), STAGE, tmp_path)
    assert clean["avoidable_single_cut"] == 0 and clean["connections"]["mcon"]["multi_cut"] >= 1
    cv = catalog.CELLS[STAGE].draw()
    x0 = nrbl.C_Q1 + 500 - nrbl.H
    (m,) = [c for c in cv.shapes[layers.MCON] if c[0] == x0 and c[1] == nrbl.LOW_MCON[0]]
    cv.shapes[layers.MCON].remove(m)
    gds = library(tmp_path, cv)
    bad = _yield(gds, STAGE, tmp_path)
    flagged = [s for s in bad["single_cut"] if s["via"] == "mcon" and s["second_cut_fits"]]
    assert len(flagged) == 1 and bad["score"] < clean["score"]
    assert so.lvs(STAGE, gds, tmp_path)["match"] is True


def swap_pins(cv, a, b):
    sw = {a: b, b: a}
    cv.labels = [(lay, sw.get(t, t), x, y) for lay, t, x, y in cv.labels]
    cv.pins = {sw.get(k, k): v for k, v in cv.pins.items()}
    cv.nets = {sw.get(k, k): v for k, v in cv.nets.items()}
    return cv


def walk(tmp_path, stage=None):
    nets = register.extracted_netlists(library(tmp_path, stage), tmp_path / "ext")
    res, _ = run.accept_corner("tt", nets, n=4, searches=False, work=tmp_path)
    return res["walk"]


def test_clock_and_data_pins_swapped_fail_the_simulation(tmp_path):
    assert walk(tmp_path / "clean")["pass"] is True
    bad = walk(tmp_path / "swapped", swap_pins(catalog.CELLS[STAGE].draw(), "CK", "D"))
    assert bad["pass"] is False and bad["reasons"]


def test_letters_stage_without_iso_fails_the_stress_check(tmp_path):
    """Schematic register, 4 stages at tt: our stage walks with every oxide within its rating; the
    letter's stage (en and Cb on D, no iso) walks too but puts its boot node on pa and the reset."""
    letter = (Path(__file__).parent / "cases" / "nrbl_letter_stage.cdl").read_text()
    nets = register.schematic_netlists()
    good, _ = run.accept_corner("tt", nets, n=4, searches=False, work=tmp_path / "good")
    assert good["walk"]["pass"] and good["stress_findings"] == [] and run.corner_ok(good)
    bad = dict(nets)
    for c in ("nrbl_stage", "nrbl_stage_mirrored"):
        bad[c] = tmp_path / f"{c}.cdl"
        bad[c].write_text(letter.replace("udon_sc_hd__nrbl_stage", register.full(c)))
    res, _ = run.accept_corner("tt", bad, n=4, searches=False, work=tmp_path / "bad")
    assert res["walk"]["pass"] and not run.corner_ok(res)
    assert {f.split(" (")[0] for f in res["stress_findings"]} >= {"nrbl_stage XPA", "nrbl_stage XRS"}


def test_liberty_min_pulse_width_and_verilog_walk(tmp_path):
    """The committed tt Liberty: OpenSTA flags a CK pulse shorter than the register needs and accepts
    the nominal one; the committed Verilog walks a token through 6 stages (iverilog)."""
    import subprocess
    from characterization.nrbl import liberty_nrbl as lv
    from udon_audit import kit
    kit.require_tool("sta")
    lib = lv.LIB_DIR / "udon_sc_hd_nrbl__tt_025C_1v80.lib"
    (tmp_path / "one.v").write_text(
        f"module one (p1, p2, d, q, so); input p1, p2, d; output q, so;\n"
        f"  {lv.STAGE} s (.D(d), .CK(p1), .CKB(p2), .Q(q), .SO(so));\nendmodule\n")

    def slack(high_ns):
        tcl = tmp_path / "mpw.tcl"
        tcl.write_text(f"read_liberty {lib}\nread_verilog {tmp_path / 'one.v'}\nlink_design one\n"
                       f"create_clock -name c -period {4 * high_ns} -waveform {{0 {high_ns}}} [get_ports p1]\n"
                       "report_check_types -min_pulse_width -verbose\n")
        out = subprocess.run(["sta", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True).stdout
        assert "required pulse width (high)" in out, out[-500:]
        return "VIOLATED" in out
    assert slack(10.0) is True                  # tt: the shortest walking pulse is ~18 ns
    assert slack(run.TH * 1e9) is False
    ok, msg = lv.check_verilog(lv.VERILOG)
    assert ok, msg


def test_liberty_resim_passes_and_fails_on_halved_delay(tmp_path):
    """The committed tt Liberty's CK -> Q figures (two stage cells, nrbl_in) re-simulate within 10 % on a 6-stage batch deck;
    a copy with nrbl_stage's CK -> Q rise halved fails on that figure only (stage 3)."""
    import re
    from characterization.nrbl import liberty_nrbl as lv, resim_nrbl
    lib = lv.LIB_DIR / "udon_sc_hd_nrbl__tt_025C_1v80.lib"
    nets = run.netlists("extracted", library(tmp_path / "gds"))
    good = resim_nrbl.resim(nets, lib, "tt")
    assert len(good) == 10 and all(r["ok"] for r in good), good
    text = lib.read_text()
    start = text.index(f'cell ("{STAGE}")')
    m = re.compile(r'cell_rise \(scalar\) \{ values \("([-0-9.]+)"\)').search(text, start)
    bad = tmp_path / lib.name
    bad.write_text(text[:m.start(1)] + f"{float(m.group(1)) / 2:.10f}" + text[m.end(1):])
    rows = resim_nrbl.resim(nets, bad, "tt")
    assert [(r["cell"], r["table"]) for r in rows if not r["ok"]] == [(STAGE, "rising_edge cell_rise")]
