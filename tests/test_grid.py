from udon_audit.checks import grid

from conftest import rules

A_LEF = "RECT 0.520 1.020 0.860 1.360 ;"


def test_clean_cells_pass(lefgrid):
    ctx = lefgrid()
    assert grid.run(ctx, "lefgrid_inv") == []
    assert grid.run(ctx, "lefgrid_dbl") == []


def test_pin_moved_off_track_is_reported_with_its_place(lefgrid):
    # A moved left: x 0.28..0.60 holds no li1 x track (0.23 + k*0.46)
    ctx = lefgrid(lef_edit=[(A_LEF, "RECT 0.280 1.020 0.600 1.360 ;")], a_box=(0.28, 1.02, 0.60, 1.36))
    f = grid.run(ctx, "lefgrid_inv")
    assert rules(f) == ["grid.pin_off_track"]
    assert f[0].pin == "A" and f[0].where == [0.28, 1.02, 0.6, 1.36]


def test_pin_off_the_y_tracks(lefgrid):
    # y 1.02..1.18 lies between the y tracks 0.85 and 1.19
    ctx = lefgrid(lef_edit=[(A_LEF, "RECT 0.520 1.020 0.860 1.180 ;")])
    assert rules(grid.run(ctx, "lefgrid_inv")) == ["grid.pin_off_track"]


def test_size_origin_and_height(lefgrid):
    ctx = lefgrid(lef_edit=[("SIZE 1.380 BY 2.720", "SIZE 1.300 BY 2.700"),
                            ("ORIGIN 0.000 0.000", "ORIGIN 0.100 0.000")])
    assert rules(grid.run(ctx, "lefgrid_inv")) == ["grid.height", "grid.origin", "grid.width"]


def test_kit_inv_1(kit_context):
    # the kit's inv_1 pins A and Y hold no li1 track crossing (reported, not waived)
    f = grid.run(kit_context, "sky130_fd_sc_hd__inv_1")
    assert sorted(x.pin for x in f) == ["A", "Y"]
    assert grid.run(kit_context, "sky130_fd_sc_hd__buf_1") == []
