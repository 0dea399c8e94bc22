from udon_audit import layers
from udon_audit.checks import wells
from kit_case import add_box, cut_box, kit_copy, kit_ctx

INV = "sky130_fd_sc_hd__inv_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def _rules(findings):
    return sorted(f.rule for f in findings)


def test_clean_inv_and_tap_cell():
    ly = kit_copy(INV, TAP)
    ctx = kit_ctx(ly)
    assert wells.run(ctx, INV) == []
    assert wells.run(ctx, TAP) == []          # a tap cell carries taps by design


def test_nwell_gap_is_found_with_its_place():
    ly = kit_copy(INV)
    cut_box(ly, INV, layers.NWELL, 0.5, -1, 0.7, 4)
    f = wells.run(kit_ctx(ly), INV)
    assert _rules(f) == ["wells.nwell_gap"]
    assert f[0].where == [0.5, 1.305, 0.7, 2.72]


def test_nwell_lower_edge_off_the_platform_y():
    ly = kit_copy(INV)
    add_box(ly, INV, layers.NWELL, -0.19, 1.2, 1.57, 1.4)
    f = wells.run(kit_ctx(ly), INV)
    assert _rules(f) == ["wells.nwell_edge"]
    assert f[0].where == [0.0, 1.2, 1.38, 1.305]


def test_cell_with_its_own_tap_is_reported():
    ly = kit_copy(INV)
    add_box(ly, INV, layers.TAP, 0.5, 0.3, 0.67, 0.6)
    add_box(ly, INV, layers.LICON, 0.5, 0.36, 0.67, 0.53)
    f = wells.run(kit_ctx(ly), INV)
    assert _rules(f) == ["wells.own_tap"]
    assert "contacted P+ tap in pwell" in f[0].message


def test_double_height_band_is_mirrored():
    assert wells.nwell_bands(5440, 2720, 1305) == [(1305, 4135)]
    assert wells.nwell_bands(2720, 2720, 1305) == [(1305, 2720)]


def test_diff_beyond_the_tap_distance():
    ly = kit_copy(INV)
    add_box(ly, INV, layers.DIFF, 14.5, 0.4, 15.0, 0.9)     # centre of a 30 um wide cell
    c = ly.cell(INV)
    f = wells.check_wells(ly, c, 30000, 2720, 2720, 1305, 14000, False)
    gaps = [x for x in f if x.rule == "wells.nwell_gap"]     # nwell of inv_1 stops at 1.38 um
    far = [x for x in f if x.rule == "wells.tap_distance"]
    assert gaps and len(far) == 1 and far[0].where == [14.5, 0.4, 15.0, 0.9]
