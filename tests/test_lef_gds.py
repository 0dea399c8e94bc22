from udon_audit.checks import lef_gds

from conftest import rules


def test_clean_cells_pass(lefgrid, kit_context):
    ctx = lefgrid()
    assert lef_gds.run(ctx, "lefgrid_inv") == []
    assert lef_gds.run(ctx, "lefgrid_dbl") == []
    assert lef_gds.run(kit_context, "sky130_fd_sc_hd__inv_1") == []


def test_size_one_site_short(lefgrid):
    ctx = lefgrid(lef_edit=[("SIZE 1.380 BY 2.720", "SIZE 0.920 BY 2.720")])
    f = lef_gds.run(ctx, "lefgrid_inv")
    assert "lef_gds.size" in rules(f)
    size = [x for x in f if x.rule == "lef_gds.size"][0]
    assert size.extra["gds_source"] == "prBoundary 235/4" and "0.92" in size.message


def test_pin_moved_off_its_li1(lefgrid):
    ctx = lefgrid(lef_edit=[("RECT 0.520 1.020 0.860 1.360 ;", "RECT 0.520 1.120 0.860 1.460 ;")])
    f = lef_gds.run(ctx, "lefgrid_inv")
    # the moved shape is off the metal, and A's real li1 is now covered by nothing
    assert rules(f) == ["lef_gds.obs_missing", "lef_gds.pin_off_metal"]
    off = [x for x in f if x.rule == "lef_gds.pin_off_metal"]
    assert len(off) == 1 and off[0].pin == "A" and off[0].where == [0.52, 1.12, 0.86, 1.46]


def test_pin_on_another_nets_li1(lefgrid):
    # LEF says A sits on Y's li1
    ctx = lefgrid(lef_edit=[("RECT 0.520 1.020 0.860 1.360 ;", "RECT 1.050 1.000 1.250 1.300 ;")])
    f = lef_gds.run(ctx, "lefgrid_inv")
    assert rules(f) == ["lef_gds.obs_missing", "lef_gds.pin_label_other"]
    assert "['Y']" in [x for x in f if x.rule == "lef_gds.pin_label_other"][0].message


def test_obs_missing(lefgrid):
    ctx = lefgrid(lef_edit=[("        RECT 0.120 0.500 0.320 0.900 ;\n", "")])
    f = lef_gds.run(ctx, "lefgrid_inv")
    assert rules(f) == ["lef_gds.obs_missing"]
    assert f[0].where == [0.12, 0.5, 0.32, 0.9]


def test_site_and_symmetry(lefgrid):
    ctx = lefgrid(lef_edit=[("SYMMETRY X Y R90", "SYMMETRY X R90"), ("SITE unithd ;", "SITE nosuch ;")])
    assert rules(lef_gds.run(ctx, "lefgrid_inv")) == ["lef_gds.site_unknown", "lef_gds.symmetry"]
