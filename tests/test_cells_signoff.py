"""Layout sign-off of our cells with the real tools, and each check failing on its own damaged copy
(damaged canvases written to tmp_path at run time)."""
import klayout.db as db
import pytest

from cells import catalog, draw
from flow import signoff_layout as so
from udon_audit import eda, kit, layers

pytestmark = pytest.mark.slow
INV1 = "udon_sc_hd__inv_1"
BUF1 = "udon_sc_hd__buf_1"


def write(cv, path):
    import gdstk
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.add(draw.to_gdstk(cv))
    lib.write_gds(path)
    return path


def replace(cv, layer, old, new):
    rects = cv.shapes[layer]
    assert old in rects, (layer, old)
    rects[rects.index(old)] = new


def test_inv_1_signs_off(tmp_path):
    gds = write(catalog.CELLS[INV1].draw(), tmp_path / "inv1.gds")
    r = so.signoff(INV1, gds, tmp_path / "w")
    assert r["ok"], r
    assert r["xor"]["compared"] > 0
    assert set(r["lvs"]["ports"]) == {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}


def test_li_spacing_below_rule_is_caught(tmp_path):
    cv = catalog.CELLS[INV1].draw()
    pad = cv.pins["A"][0][1]                      # A pad; the Y strap starts at x=0.835
    replace(cv, layers.LI1, pad, (pad[0], pad[1], 735, pad[3]))   # li space 0.10 < 0.17
    gds = write(cv, tmp_path / "bad.gds")
    r = so.drc_between_taps(INV1, gds, tmp_path)
    assert r["magic"] > 0 and r["klayout"] > 0, r
    assert any("li.3" in rule for rule in r["rules"]), r
    assert so.main([INV1, "--gds", str(gds), "--work", str(tmp_path / "cli")]) == 1


def test_poly_spacing_below_rule_is_caught(tmp_path):
    cv = catalog.CELLS[BUF1].draw()
    polys = cv.shapes[layers.POLY]
    # stage-2 gate-contact pad: the poly pad right of the stage-1 gate; move it 0.15 from that gate
    g1 = min(r for r in polys if r[1] == draw.POLY_Y[0])
    pad = min((r for r in polys if r[1] == draw.POLY_BAR_Y[0] and r[0] > g1[2]), key=lambda r: r[0])
    replace(cv, layers.POLY, pad, (g1[2] + 150, pad[1], pad[2], pad[3]))
    gds = write(cv, tmp_path / "bad.gds")
    r = so.drc_between_taps(BUF1, gds, tmp_path)
    assert r["magic"] > 0 and r["klayout"] > 0, r
    assert any("poly.2" in rule for rule in r["rules"]), r


def test_missing_only_contact_is_caught_by_lvs(tmp_path):
    cv = catalog.CELLS[INV1].draw()
    gate_cuts = [r for r in cv.shapes[layers.LICON] if r[1] == draw.GATE_LICON_Y[0]]
    assert len(gate_cuts) == 1                    # the only contact of net A
    cv.shapes[layers.LICON].remove(gate_cuts[0])
    gds = write(cv, tmp_path / "bad.gds")
    assert not so.lvs(INV1, gds, tmp_path)["match"]


def test_kit_cell_under_our_name_is_caught_by_xor(tmp_path):
    src = db.Layout()
    src.read(str(kit.kit_gds()))
    ly = db.Layout()
    ly.dbu = src.dbu
    c = ly.create_cell(INV1)                      # a renamed kit inv_1: exactly what must never pass
    c.copy_tree(src.cell("sky130_fd_sc_hd__inv_1"))
    ly.write(str(tmp_path / "copy.gds"))
    x = so.xor_vs_kit(INV1, tmp_path / "copy.gds")
    assert "sky130_fd_sc_hd__inv_1" in x["equal"] and not x["frame_only"] and not so.xor_ok(x)


def test_frame_only_fill_passes_xor_and_a_fill_with_content_is_judged(tmp_path):
    """Our fill is our bare row frame: equal to the kit's fill on the compared layers, passed as frame_only
    (README, Cell sign-off). A renamed kit fill is not our frame (no npc band, no prBoundary) and fails; a fill
    with anything of its own is judged by the XOR like any cell."""
    fill = "udon_sc_hd__fill_2"
    x = so.xor_vs_kit(fill, write(catalog.CELLS[fill].draw(), tmp_path / "fill.gds"))
    assert x["equal"] == ["sky130_fd_sc_hd__fill_2"] and x["frame_only"] and so.xor_ok(x)
    src = db.Layout()
    src.read(str(kit.kit_gds()))
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(fill).copy_tree(src.cell("sky130_fd_sc_hd__fill_2"))
    ly.write(str(tmp_path / "kitfill.gds"))
    x = so.xor_vs_kit(fill, tmp_path / "kitfill.gds")
    assert x["equal"] == ["sky130_fd_sc_hd__fill_2"] and not x["frame_only"] and not so.xor_ok(x)
    cv = catalog.CELLS[fill].draw()
    cv.add(layers.LI1, (300, 800, 620, 1100))          # something of its own beyond the frame
    x = so.xor_vs_kit(fill, write(cv, tmp_path / "fill_li.gds"))
    assert not x["frame_only"] and not x["equal"] and so.xor_ok(x)


def test_abutment_array_has_every_pair(tmp_path):
    gds = write(catalog.CELLS[INV1].draw(), tmp_path / "inv1.gds")
    top = so.array_gds(gds, INV1, tmp_path / "abut.gds", "abut")
    ly = db.Layout()
    ly.read(str(tmp_path / "abut.gds"))
    names = [ly.cell(i.cell_index).name for i in ly.cell(top).each_inst()]
    assert names.count(INV1) == 16 and names.count(so.KIT_INV) == 4
    r = eda.magic_drc(tmp_path / "abut.gds", top)
    assert r.count == 0, r.errors[:5]


def test_double_height_cell_gets_the_two_row_arrays(tmp_path):
    inv16 = "udon_sc_hd__clkinv_16"
    gds = write(catalog.CELLS[inv16].draw(), tmp_path / "inv16.gds")
    for kind, rows, n_taps in (("taps", 2, 2 * 2), ("abut", 4, 6 * 4)):     # kit taps on every unit row
        top = so.array_gds(gds, inv16, tmp_path / f"{kind}.gds", kind)
        ly = db.Layout()
        ly.read(str(tmp_path / f"{kind}.gds"))
        taps = [i for i in ly.cell(top).each_inst() if ly.cell(i.cell_index).name == so.TAP]
        assert len(taps) == n_taps, kind
        assert ly.cell(top).bbox().height() == rows * draw.ROW_H + 480, kind


def test_cell_of_another_height_is_refused(tmp_path, capsys):
    cv = catalog.CELLS[INV1].draw()
    cv.shapes[layers.PR_BOUNDARY] = [(0, 0, cv.width, 3000)]
    gds = write(cv, tmp_path / "tall.gds")
    assert so.main([INV1, "--gds", str(gds), "--work", str(tmp_path / "w")]) == 2
    assert "neither one row" in capsys.readouterr().err
