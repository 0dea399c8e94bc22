import pytest

from udon_audit import kit
from udon_audit.errors import InputError
from udon_audit.lef import parse_lef, read_lef

from conftest import CASES


def test_kit_lef_and_tech_lef():
    lib = read_lef(kit.kit_lef())
    assert len(lib.macros) > 400
    inv = lib.macros["sky130_fd_sc_hd__inv_1"]
    assert (inv.cls, inv.foreign, inv.site) == ("CORE", "sky130_fd_sc_hd__inv_1", "unithd")
    assert inv.size == (1.38, 2.72) and inv.origin == (0.0, 0.0)
    assert inv.symmetry == ("X", "Y", "R90")
    assert set(inv.pins) == {"A", "Y", "VGND", "VPWR", "VNB", "VPB"}
    assert inv.pins["A"].direction == "INPUT" and inv.pins["A"].use == "SIGNAL"
    assert [s.bbox for s in inv.pins["A"].shapes("li1")] == [(0.32, 1.075, 0.65, 1.315)]
    assert len(inv.obs_shapes("li1")) == 4
    tech = read_lef(kit.flow_home() / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef")
    assert tech.sites["unithd"].size == (0.46, 2.72)
    assert tech.sites["unithddbl"].size == (0.46, 5.44)
    assert not tech.macros


def test_case_lef_polygon_and_skipped_statements():
    lib = read_lef(CASES / "lefgrid_cells.lef")
    y = lib.macros["lefgrid_inv"].pins["Y"].shapes("li1")[0]
    assert not y.is_rect and y.bbox == (1.05, 0.3, 1.25, 2.4) and len(y.points) == 4
    assert lib.macros["lefgrid_dbl"].site == "unithddbl"
    assert len(lib.macros["lefgrid_dbl"].pins["VGND"].shapes("met1")) == 2


GOOD = """MACRO c
  SIZE 0.46 BY 2.72 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END A
END c
"""


@pytest.mark.parametrize("old,new,line,words", [
    ("SIZE 0.46 BY 2.72 ;", "SIZE 0.46 BY 2.72", 2, "expected ';' to end SIZE"),
    ("RECT 0 0 0.1 0.1 ;", "RECT 0 0 0.1 ;", 6, "RECT needs 4 numbers"),
    ("RECT 0 0 0.1 0.1 ;", "RECT 0 zero 0.1 0.1 ;", 6, "needs numbers"),
    ("  END A\n", "  END B\n", 8, "END B does not close A"),
    ("END c\n", "", 1, "MACRO c is not closed"),
    ("SIZE 0.46 BY", "SIZE 0.46 X", 2, "expected BY"),
    ("      LAYER li1 ;\n", "", 5, "before any LAYER"),
])
def test_malformed_lef_gives_line_numbered_error(old, new, line, words):
    text = GOOD.replace(old, new)
    with pytest.raises(InputError) as e:
        parse_lef(text, "bad.lef")
    msg = str(e.value)
    assert msg.startswith(f"bad.lef:{line}:"), msg
    assert words in msg


def test_good_snippet_parses_and_missing_file_is_input_error(tmp_path):
    lib = parse_lef(GOOD, "good.lef")
    assert lib.macros["c"].pins["A"].shapes()[0].bbox == (0, 0, 0.1, 0.1)
    with pytest.raises(InputError, match="cannot read LEF"):
        read_lef(tmp_path / "nope.lef")
