from udon_audit.checks import double_height

from conftest import rules

VGND_LEF = "        RECT 0.000 -0.240 1.380 0.240 ;\n        RECT 0.000 5.200 1.380 5.680 ;"
VPWR_LEF = "USE POWER ;\n    PORT\n      LAYER met1 ;\n        RECT 0.000 2.480 1.380 2.960 ;"   # lefgrid_dbl's


def test_clean_double_and_single_not_applicable(lefgrid, kit_context):
    ctx = lefgrid()
    assert double_height.applies(ctx, "lefgrid_dbl")
    assert double_height.run(ctx, "lefgrid_dbl") == []
    assert not double_height.applies(ctx, "lefgrid_inv")
    assert not double_height.applies(kit_context, "sky130_fd_sc_hd__inv_1")


def test_vpwr_on_an_outer_rail(lefgrid):
    # rails swapped in both views: VPWR at y=0, VGND at 2.72 and 5.44
    ctx = lefgrid(lef_edit=[(VPWR_LEF, VPWR_LEF.replace("2.480 1.380 2.960", "-0.240 1.380 0.240")),
                            (VGND_LEF, "        RECT 0.000 2.480 1.380 2.960 ;\n        RECT 0.000 5.200 1.380 5.680 ;")],
                  dbl_rail_nets=("VPWR", "VGND", "VGND"))
    f = double_height.run(ctx, "lefgrid_dbl")
    assert rules(f) == ["double_height.rail_net"]
    seen = {(x.extra["view"], x.where[1], tuple(x.extra["found"])) for x in f}
    assert seen == {("LEF", 0.0, ("VPWR",)), ("GDS", 0.0, ("VPWR",)),
                    ("LEF", 2.72, ("VGND",)), ("GDS", 2.72, ("VGND",))}


def test_vpwr_label_on_outer_rail_in_gds_only(lefgrid):
    ctx = lefgrid(dbl_rail_nets=("VGND", "VPWR", "VPWR"))
    f = double_height.run(ctx, "lefgrid_dbl")
    assert [(x.extra["view"], x.where[1]) for x in f] == [("GDS", 5.44)]


def test_single_row_site(lefgrid, kit_context):
    ctx = lefgrid(lef_edit=[("SITE unithddbl", "SITE unithd")])
    assert rules(double_height.run(ctx, "lefgrid_dbl")) == ["double_height.site"]
    # the kit's own case: a 5.44 um cell on SITE unithd
    f = double_height.run(kit_context, "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4")
    assert rules(f) == ["double_height.site"]
