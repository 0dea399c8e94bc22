"""NRBL cells without EDA tools: the circuit in the hand-written CDL is the letter's, the boot node's
contacts are double cuts, the nwell band runs across, and an nwell gap fails the wells check."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from cells import build, catalog, draw, nrbl
from udon_audit import context, layers, lef
from udon_audit.checks import wells

ROOT = Path(__file__).resolve().parent.parent
STAGE = "udon_sc_hd__nrbl_stage"
CELLS = [s.name for s in nrbl.CELLS]


def devices(cell):
    """{name: (d, g, s, b, w, l)} from cells/cdl/<cell>.cdl."""
    text = (ROOT / "cells" / "cdl" / f"{cell}.cdl").read_text()
    out = {}
    for m in re.finditer(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+)", text, re.M):
        out[m[1]] = (m[2], m[3], m[4], m[5], float(m[6]), float(m[7]))
    return out


@pytest.mark.parametrize("cell", [STAGE, STAGE + "_mirrored"])
def test_stage_circuit_is_the_letters(cell):
    d = devices(cell)
    assert d["XEN"][:3] == ("CK", "D", "Q")          # enable: clock to output, gate = boot node
    assert d["XCB"][:3] == ("Q", "D", "Q")           # Cb between boot node and output
    assert d["XPA"][:3] == ("Q", "Q", "SO")          # pass: diode from the output to the next boot node
    assert d["XRS"][:3] == ("D", "SO", "Q")          # reset: shorts Cb, gated by the next boot node
    assert d["XDI"][:3] == ("Q", "CKB", "VGND")      # discharge: the other phase
    mins = [v for k, v in d.items() if k != "XCB"]
    assert all(v[4:] == (0.42, 0.15) for v in mins) and all(v[3] == "VNB" for v in d.values())
    assert not any("VPWR" in v[:3] for v in d.values())   # no DC supply in the circuit


def test_in_and_end_cells():
    assert devices("udon_sc_hd__nrbl_in")["XIN"][:3] == ("D", "CK", "Q")
    end = devices("udon_sc_hd__nrbl_end")
    assert end["XRS"][:3] == ("D", "R", "VGND")          # reset by the serial input
    assert end["XCP"][:3] == ("VGND", "D", "VGND")        # capacitor: gate on D, no channel from D


def cuts_under(cv, net):
    shapes = [r for lay, r in cv.nets.get(net, []) + cv.pins.get(net, []) if lay == layers.LI1]
    inside = lambda c, r: r[0] <= c[0] and r[1] <= c[1] and c[2] <= r[2] and c[3] <= r[3]
    return [c for c in cv.shapes[layers.LICON] if any(inside(c, r) for r in shapes)]


@pytest.mark.parametrize("net", ["D", "SO"])
def test_boot_node_contacts_are_double_cuts(net):
    cv = catalog.CELLS[STAGE].draw()
    cuts = cuts_under(cv, net)
    poly = [c for c in cuts if c[1] >= draw.NPC_Y[0]]     # on the gate poly
    diff = [c for c in cuts if c[3] <= draw.NPC_Y[0]]     # on the diffusion
    assert len(poly) == 2 and len(diff) == 2, (net, cuts)


def test_mirrored_stage_exchanges_the_clock_pin_sites():
    a, b = (catalog.CELLS[n].draw() for n in (STAGE, STAGE + "_mirrored"))
    li = lambda cv, net: sorted(r for lay, r in cv.pins[net] if lay == layers.LI1)
    assert li(a, "CK") == li(b, "CKB") and li(a, "CKB") == li(b, "CK")
    assert li(a, "D") == li(b, "D") and li(a, "SO") == li(b, "SO") and a.width == b.width


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("nrbl")
    build.build(CELLS, out)
    return out / "udon_sc_hd.gds", lef.read_lef(out / "udon_sc_hd.lef")


def wells_findings(gds, cells_lef, platform, cut=None):
    ly = context.read_gds(gds)
    if cut:
        c, li = ly.cell(STAGE), ly.layer(*layers.NWELL)
        r = db.Region(c.shapes(li)) - db.Region(db.DBox(*cut).to_itype(ly.dbu))
        c.shapes(li).clear()
        c.shapes(li).insert(r)
    return wells.run(context.CheckContext(cells_lef, ly, platform), STAGE)


def test_nwell_band_is_whole_and_a_gap_fails_wells(built, platform):
    gds, cells_lef = built
    assert wells_findings(gds, cells_lef, platform) == []
    f = wells_findings(gds, cells_lef, platform, cut=(4.0, -1, 4.5, 4))
    assert [x.rule for x in f] == ["wells.nwell_gap"]
    assert f[0].where == [4.0, 1.305, 4.5, 2.72]
