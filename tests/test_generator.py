"""The netlist-driven generator (cells/generator.py, cells/route.py, cells/netlist.py): CDL reading,
column pairing and order search, pads, the stored placements, and the router's own checks.
Quick tests; the drawn cells' DRC/LVS are in the layout sign-off (flow.signoff_layout)."""
import json
from pathlib import Path

import pytest

from cells import catalog, draw, generator, netlist, route
from udon_audit.errors import InputError

NAND2 = "udon_sc_hd__nand2_1"


def test_cdl_reader_refuses_bad_lines_and_case_twins(tmp_path):
    f = tmp_path / "c.cdl"
    f.write_text(".subckt c A Y VGND VNB VPB VPWR\nXM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n.ends\n")
    with pytest.raises(InputError, match="c.cdl:2"):
        netlist.read("c", f)
    f.write_text(".subckt c A Y VGND VNB VPB VPWR\nXM1 Y A y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 "XM2 y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    with pytest.raises(InputError, match="differ only in case"):
        netlist.read("c", f)
    with pytest.raises(InputError, match="no .subckt"):
        netlist.read("other", f)


def test_columns_pair_each_input_and_refuse_an_unpaired_device():
    sub = netlist.read(NAND2)
    cols = generator.columns(sub)
    assert sorted(c.gate for c in cols) == ["A", "B"]
    assert all(c.n.side == "n" and c.p.side == "p" for c in cols)
    odd = netlist.Subckt("x", sub.ports, sub.devices[:-1])
    with pytest.raises(ValueError, match="nfets and"):
        generator.columns(odd)


def test_nand2_order_shares_both_diffusions_at_the_kit_width():
    sub = netlist.read(NAND2)
    seq = generator.orders(sub)[0]
    for a, b in zip(seq, seq[1:]):                 # no diffusion break on either side
        assert a.n_lr[1] == b.n_lr[0] and a.p_lr[1] == b.p_lr[0]
    assert generator.contacted(sub) == {"Y", "VGND", "VPWR"}            # x0: a series node, no contact
    cv, _, _ = generator.layout(sub, seq)
    assert cv.width == 1380                        # sky130_fd_sc_hd__nand2_1 is 1.38 um too


def test_pads_keep_their_spacing_or_ask_for_room():
    groups = [("A", [475]), ("B", [905]), ("C", [1335])]
    for mode in generator.PAD_MODES:
        pads, bad = generator.place_pads(groups, 1840, mode)
        assert bad is None
        assert all(b - a >= generator.PAD_PITCH for a, b in zip(pads, pads[1:]))
        for (net, xs), c in zip(groups, pads):
            for other, oxs in groups:
                if other != net:
                    assert all(abs(c - x) >= generator.PAD_FOREIGN for x in oxs)
    pads, bad = generator.place_pads([("A", [475]), ("B", [835]), ("C", [1195])], 1380)
    assert pads is None and bad == 1                # B between gates 0.36 away: no room for its pad


def test_every_generated_cell_has_a_placement_that_decodes():
    stored = json.loads(generator.PLACEMENTS.read_text())
    gen = [n for n, s in catalog.CELLS.items() if getattr(s.draw, "generated", False)]
    assert gen and set(gen) <= set(stored)
    for name in gen:
        sub = netlist.read(name)
        blocks = catalog.CELLS[name].draw.blocks
        parts = generator.split(sub, blocks) if blocks else [sub]
        orders = [p["order"] for p in stored[name]["blocks"]] if blocks else [stored[name]["order"]]
        placed = []
        for part, order in zip(parts, orders, strict=True):
            seq = generator.decode(part, order)
            assert generator.encode(seq) == order
            placed += [d.name for p in seq for d in (p.col.n, p.col.p)]
        assert sorted(placed) == sorted(d.name for d in sub.devices)


def test_blocks_take_every_device_once_and_share_only_their_joined_nets():
    sub = netlist.read("udon_sc_hd__dfxtp_1")
    blocks = catalog.CELLS["udon_sc_hd__dfxtp_1"].draw.blocks
    master, slave, out = generator.split(sub, blocks)
    pins = ["CLK", "D", "Q"]
    assert generator.block_pins(master, pins) == (["CLK", "D"], ["m2"])
    assert generator.block_pins(slave, pins) == (["CLK"], ["m2", "s2"])
    assert generator.block_pins(out, pins) == (["Q"], ["s2"])
    with pytest.raises(generator.InputError, match="every device once"):
        generator.split(sub, blocks[:2])


def test_a_placement_that_does_not_fit_its_cdl_is_refused(tmp_path, monkeypatch):
    stored = json.loads(generator.PLACEMENTS.read_text())
    bad = dict(stored[NAND2], order=[[n.replace("XMNA0", "XMNA9"), *rest] for n, *rest in stored[NAND2]["order"]])
    f = tmp_path / "placements.json"
    f.write_text(json.dumps({NAND2: bad}))
    monkeypatch.setattr(generator, "PLACEMENTS", f)
    monkeypatch.setattr(generator, "CACHE", tmp_path / "cache")
    with pytest.raises(InputError, match="does not fit its CDL"):
        generator.draw(NAND2, ("A", "B"), ("Y",))
    f.write_text("{}")
    with pytest.raises(InputError, match="no placement"):
        generator.draw(NAND2, ("A", "B"), ("Y",))


def test_router_result_meets_spacing_and_pin_access():
    cv = catalog.CELLS[NAND2].draw()
    import klayout.db as db
    li = db.Region([db.Box(*r) for r in cv.shapes[draw.L.LI1]]).merged()
    assert li.space_check(draw.R["li_s"]).is_empty() and li.width_check(draw.R["li_w"]).is_empty()
    for pin in ("A", "B", "Y"):
        assert route.hit_points(cv, pin)


def test_neck_between_a_wire_and_a_terminal_is_filled():
    import klayout.db as db
    reg = db.Region([db.Box(95, 305, 425, 815), db.Box(325, 725, 695, 895)])   # corners 0.134 apart
    assert not reg.merged().width_check(170).is_empty()
    fixed = route._fill_necks(reg, 170, 170)
    assert fixed.width_check(170).is_empty() and fixed.notch_check(170).is_empty()
    assert all(v % 5 == 0 for p in fixed.each() for pt in p.each_point_hull() for v in (pt.x, pt.y))


def test_gap_between_two_pieces_of_one_net_is_filled():
    """A joined block's met1 pad and the join's new pad of the same net 0.07 apart (m1.2 is 0.14)."""
    import klayout.db as db
    reg = db.Region([db.Box(8715, 645, 8945, 935), db.Box(8715, 1005, 8945, 1295)])
    assert not reg.merged().space_check(140).is_empty()
    fixed = route._fill_necks(reg, 140, 140)
    assert fixed.space_check(140).is_empty() and fixed.count() == 1


def _lef_pin(macro, pin):
    """(pin li1, other met1 with the rails extended, other mcons) of a LEF macro's pin, in nm (what the
    router sees of the cell)."""
    import klayout.db as db
    nm = lambda shapes: db.Region([db.Box(*(round(v * 1000) for v in s.bbox)) for s in shapes]).merged()
    li = nm(macro.pins[pin].shapes("li1"))
    other = nm(macro.obs_shapes("met1") + [s for n, p in macro.pins.items() if n != pin for s in p.shapes("met1")])
    for y in (0, draw.ROW_H):
        other.insert(db.Box(-1000, y - draw.RAIL_M1_HW, round(macro.size[0] * 1000) + 1000, y + draw.RAIL_M1_HW))
    mcon = nm(macro.obs_shapes("mcon"))
    return li, other.merged(), mcon - mcon.interacting(li)


def test_via1_rule_passes_the_committed_cells_and_refuses_a_pad_hemmed_in():
    """Every signal pin of every generated cell in the committed LEF has a point where the router's mcon
    and via1 (M1M2_PR) stack fits; a met1 box 0.125 um from that via1 pad (dlxtp_1's Q in block allcells)
    takes the point away, while the mcon alone still fits there."""
    import klayout.db as db
    from udon_audit.lef import read_cell_lef
    lef = read_cell_lef(Path(__file__).parents[1] / "cells" / "views" / "udon_sc_hd.lef")
    gen = [n for n, s in catalog.CELLS.items() if getattr(s.draw, "generated", False)]
    for name in gen:
        m, spec = lef.macros[name], catalog.CELLS[name]
        w = round(m.size[0] * 1000)
        for pin in (*spec.inputs, *spec.outputs):
            assert route.stack_points(*_lef_pin(m, pin), w, draw.ROW_H), (name, pin)
    m = lef.macros["udon_sc_hd__dlxtp_1"]
    li, other, mcon = _lef_pin(m, "Q")
    (hx, hy), _, _ = route.via_stack()
    damaged = other.dup()
    for x, y in route.stack_points(li, other, mcon, round(m.size[0] * 1000), draw.ROW_H):
        damaged.insert(db.Box(x + hx + 125, y - hy, x + hx + 400, y + hy))
    assert route.stack_points(li, damaged.merged(), mcon, round(m.size[0] * 1000), draw.ROW_H) == []
    from udon_audit.checks import pin_access
    xs, ys = range(230, round(m.size[0] * 1000), 460), range(170, draw.ROW_H, 340)
    assert pin_access.hit_points(li, db.Region(), damaged.merged(), mcon, xs, ys, route._mcon_rules())


def test_search_refuses_a_layout_whose_via1_pad_is_hemmed_in():
    """access_faults (the search's verdict on a routed candidate) on nand2_1 and on a copy with a met1
    box 0.125 um right of each via1 pad of pin A."""
    import copy
    cv = catalog.CELLS[NAND2].draw()
    assert generator.access_faults(cv, ["A", "B", "Y"]) == ""
    (hx, hy), _, _ = route.via_stack()
    bad = copy.deepcopy(cv)
    for x, y in route.via_points(cv, "A"):
        bad.add(draw.L.MET1, (x + hx + 125, y - hy, x + hx + 400, y + hy))
    assert route.hit_points(bad, "A") and not route.via_points(bad, "A")
    assert generator.access_faults(bad, ["A", "B", "Y"]) == "no via1 stack point on A"
