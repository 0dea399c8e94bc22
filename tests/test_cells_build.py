"""Quick checks of the udon_sc_hd generator: committed LEF is current, geometry on the site and track grids."""
import re
from pathlib import Path

import pytest

from cells import build, catalog, draw
from udon_audit import layers

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def canvases():
    return {name: spec.draw() for name, spec in catalog.CELLS.items()}


def test_committed_lef_is_regenerated(tmp_path):
    assert build.main(["--out", str(tmp_path), "--check-committed"]) == 0
    assert (tmp_path / "udon_sc_hd.gds").stat().st_size > 0


def test_check_committed_fails_on_a_changed_lef(tmp_path, monkeypatch):
    stale = tmp_path / "stale.lef"
    stale.write_text(build.COMMITTED_LEF.read_text().replace("SIZE 1.380 BY 2.720", "SIZE 1.840 BY 2.720", 1))
    monkeypatch.setattr(build, "COMMITTED_LEF", stale)
    assert build.main(["--out", str(tmp_path / "o"), "--check-committed"]) == 1


def test_unknown_cell_is_one_line_exit_2(tmp_path, capsys):
    assert build.main(["--out", str(tmp_path), "nosuch_9"]) == 2
    assert capsys.readouterr().err.count("\n") == 1


def test_widths_on_site_grid_and_box(canvases):
    for name, cv in canvases.items():
        assert cv.width % draw.SITE_W == 0, name
        assert cv.shapes[layers.PR_BOUNDARY] == [(0, 0, cv.width, draw.ROW_H)], name


def test_signal_pins_hold_li_track_points(canvases):
    for name, cv in canvases.items():
        spec = catalog.CELLS[name]
        for pin in spec.inputs + spec.outputs:
            shapes = cv.pins[pin]
            assert all(lay == layers.LI1 for lay, _ in shapes), (name, pin)
            assert any(draw.on_track(r) for _, r in shapes), (name, pin)


def test_on_track_rejects_a_shape_between_tracks():
    assert not draw.on_track((300, 1075, 600, 1275))     # x tracks at 0.23 and 0.69
    assert draw.on_track((200, 1075, 600, 1275))


def test_rails_nwell_and_labels_as_the_kit(canvases):
    for name, cv in canvases.items():
        w = cv.width
        assert (0, -240, w, 240) in cv.shapes[layers.MET1] and (0, 2480, w, 2960) in cv.shapes[layers.MET1]
        assert cv.shapes[layers.NWELL] == [(-190, 1305, w + 190, 2910)], name
        texts = {(lay, t) for lay, t, *_ in cv.labels}
        assert {(layers.NWELL_LABEL, "VPB"), (layers.PWELL_LABEL, "VNB"), (layers.MET1_LABEL, "VPWR"),
                (layers.MET1_LABEL, "VGND")} <= texts, name
        assert layers.TAP not in cv.shapes, name        # taps come from the kit tap cells


def test_cdl_hand_written_with_full_device_names():
    for name in catalog.CELLS:
        text = (ROOT / "cells" / "cdl" / f"{name}.cdl").read_text()
        assert re.search(rf"^\.subckt {name} ", text, re.M), name
        devs = re.findall(r"^X\S+ (?:\S+ ){4}(\S+)", text, re.M)
        assert devs and set(devs) <= {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}, name


def test_catalog_specs():
    for name, s in catalog.CELLS.items():
        assert s.kind == "comb" and s.height_um == 2.72 and s.kit_equivalent.startswith("sky130_fd_sc_hd__")
        assert s.function in ("A", "!A") and s.inputs == ("A",)
