"""udon-audit yield: each finding shown on its own damaged copy (made here, at test time)."""
import argparse
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import cuts_diagonal  # noqa: E402
import yield_case  # noqa: E402

from udon_audit import eda, kit, layers as L, yield_report, yield_rules  # noqa: E402
from udon_audit.errors import InputError  # noqa: E402

INV = "sky130_fd_sc_hd__inv_1"


def report(gds, *extra):
    p = argparse.ArgumentParser()
    yield_report.add_arguments(p)
    args = p.parse_args(["--gds", str(gds), *extra])
    return args


def cell_of(gds, name, margin_um=None):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    rules = yield_rules.load_rules(margin_um=margin_um)
    return yield_report.cell_report(ly.cell(name), rules, cuts, yield_report.DEFAULT_THRESHOLD)


# ---------------------------------------------------------------- our generated case
def test_case_clean(tmp_path):
    rep = cell_of(yield_case.build(tmp_path / "ok.gds"), yield_case.CELL)
    assert rep["connections"]["mcon"] == {"connections": 1, "multi_cut": 1, "share_multi_cut": 1.0}
    assert rep["connections"]["licon"]["share_multi_cut"] == 1.0
    assert sum(v["pairs"] for v in rep["relaxed"].values()) == 0
    assert rep["verdict"] == "pass" and rep["score"] == 100


def test_case_one_of_two_mcons_removed(tmp_path):
    rep = cell_of(yield_case.build(tmp_path / "bad.gds", "one_mcon"), yield_case.CELL)
    assert rep["connections"]["mcon"] == {"connections": 1, "multi_cut": 0, "share_multi_cut": 0.0}
    [single] = rep["single_cut"]
    assert single["via"] == "mcon" and single["cut_um"] == [0.1, 0.165, 0.27, 0.335]
    assert single["second_cut_fits"] is True
    assert rep["verdict"] == "fail"


def test_case_shape_moved_between_kit_and_relaxed_rule(tmp_path):
    near = yield_case.build(tmp_path / "near.gds", "li_near")
    rep = cell_of(near, yield_case.CELL)
    li = rep["relaxed"]["li.space"]
    kit_li = yield_rules.kit_value("li.space")
    assert li["pairs"] == 1 and li["below_kit"] == 0
    assert kit_li < li["min_um"] == 0.175 < kit_li + 0.01
    x1, _, x2, _, _ = li["edge_pairs"][0]
    assert (x1, x2) == (2.0, yield_case.LI_C_NEAR_X)
    assert rep["margin_share"] < 1 and rep["score"] < 100
    # a margin of one grid step (0.005) puts the relaxed rule at 0.175: no longer flagged
    assert cell_of(near, yield_case.CELL, margin_um=0.005)["relaxed"]["li.space"]["pairs"] == 0


def test_cli_exit_codes(tmp_path, capsys):
    ok, bad = yield_case.build(tmp_path / "ok.gds"), yield_case.build(tmp_path / "bad.gds", "one_mcon")
    out = tmp_path / "r.json"
    assert yield_report.run(report(ok, "--json", str(out))) == 0
    assert '"verdict": "pass"' in out.read_text()
    assert yield_report.run(report(bad)) == 1
    assert yield_report.main(["--gds", str(tmp_path / "missing.gds")]) == 2
    assert yield_report.main(["--gds", str(ok), "--cell", "nope"]) == 2
    assert yield_report.main(["--gds", str(ok), "--threshold", "150"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert err[-1].startswith("udon-audit yield: --threshold") and "Traceback" not in "".join(err)


def test_table_kit_value_checked_against_pdkmaster(tmp_path):
    text = yield_rules.TABLE.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("li.space\t"))
    bad = tmp_path / "rules.tsv"
    bad.write_text(text.replace(line, line.replace("\t0.17\t", "\t0.16\t")))
    with pytest.raises(InputError, match="PDKMaster says 0.17"):
        yield_rules.load_rules(bad)
    bad.write_text(text.replace(line, line.replace("\t0.18", "\t0.19")))
    with pytest.raises(InputError, match="relaxed"):
        yield_rules.load_rules(bad)


# ---------------------------------------------------------------- the kit's inv_1, read at run time
def damaged_inv(tmp_path):
    """inv_1 with the VGND rail (li to met1 at y = 0) left with one mcon of three."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(kit.kit_gds()))
    cell = ly.cell(INV)
    shapes = cell.shapes(ly.layer(*L.MCON))
    rail = sorted((s for s in shapes.each() if s.bbox().center().y == 0), key=lambda s: s.bbox().left)
    assert len(rail) >= 2
    for s in rail[1:]:
        shapes.erase(s)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    path = tmp_path / "inv_1_one_mcon.gds"
    ly.write(str(path), opt)
    return path, rail[0].bbox()


def test_kit_inv_1_rail_mcons_removed(tmp_path):
    before = cell_of(kit.kit_gds(), INV)
    path, kept = damaged_inv(tmp_path)
    after = cell_of(path, INV)
    assert before["avoidable_single_cut"] == 0 and before["verdict"] == "pass"
    from udon_audit.yield_geom import CellLayers
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(kit.kit_gds()))
    sd = CellLayers(ly.cell(INV))["sd"]        # every gate splits its diffusion, inside areaid.sc too
    assert sd.count() == 2 * 2                 # source and drain of the nfet and of the pfet
    # its one single-cut connection (licon on the A gate poly) has no room for a second cut
    assert [(s["joins"], s["second_cut_fits"]) for s in before["single_cut"]] == [("poly-li", False)]
    mcon = [s for s in after["single_cut"] if s["via"] == "mcon"]
    assert len(mcon) == 1 and mcon[0]["second_cut_fits"] is True
    assert mcon[0]["cut_um"] == [round(v / 1000, 4) for v in (kept.left, kept.bottom, kept.right, kept.top)]
    assert after["score"] < before["score"] and after["verdict"] == "fail"


@pytest.mark.slow
def test_kit_inv_1_rail_mcons_removed_lvs_still_matches(tmp_path):
    path, _ = damaged_inv(tmp_path)
    spice = eda.magic_extract(path, INV, tmp_path / "inv_1.spice")
    lvs = eda.netgen_lvs(spice, INV, kit.kit_spice(), INV)
    assert lvs.match, lvs.final
    assert cell_of(path, INV)["verdict"] == "fail"


# ---------------------------------------------------------------- our own cells, built at run time
def _our_cell_with_a_cut_removed(tmp_path, name="udon_sc_hd__inv_1"):
    """(cell before, cell after, removed cut): one licon taken from each two-cut diffusion contact in turn."""
    import klayout.db as kdb
    from cells import build
    from udon_audit.yield_geom import CellLayers, connections
    build.build([name], tmp_path)
    ly = kdb.Layout()
    ly.read(str(tmp_path / "udon_sc_hd.gds"))
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    pairs = [cn for cn in connections(CellLayers(ly.cell(name)), cuts["licon"], cuts["mcon"])
             if len(cn.cuts) == 2 and cn.bottom == "sd"]
    assert pairs, f"{name} has no two-cut diffusion contact"
    for cn in pairs:
        for removed in cn.cuts:
            damaged = kdb.Layout()
            damaged.read(str(tmp_path / "udon_sc_hd.gds"))
            shapes = damaged.cell(name).shapes(damaged.layer(*L.LICON))
            [s] = [s for s in shapes.each() if s.bbox() == removed]
            shapes.erase(s)
            yield ly.cell(name), damaged.cell(name), removed


def test_our_cell_cut_removed_from_a_two_cut_contact_is_avoidable_and_lowers_the_score(tmp_path):
    rules = yield_rules.load_rules()
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    n = 0
    for cell, damaged, removed in _our_cell_with_a_cut_removed(tmp_path):
        before = yield_report.cell_report(cell, rules, cuts, yield_report.DEFAULT_THRESHOLD)
        after = yield_report.cell_report(damaged, rules, cuts, yield_report.DEFAULT_THRESHOLD)
        assert after["avoidable_single_cut"] == before["avoidable_single_cut"] + 1
        assert after["cut_share"] < before["cut_share"] and after["score"] < before["score"]
        [new] = [s for s in after["single_cut"] if s not in before["single_cut"]]
        x1, y1, x2, y2 = new["room_um"]              # the removed cut's centre is in the room found
        c = removed.center()
        assert new["second_cut_fits"] and x1 <= c.x / 1000 <= x2 and y1 <= c.y / 1000 <= y2
        n += 1
    assert n >= 2


def test_cut_rules_are_the_magic_decks():
    lic, mc = yield_rules.cut_rules("licon"), yield_rules.cut_rules("mcon")
    assert lic.enclosure["diff"] == (0.04, 0.06) and lic.enclosure["tap"] == (0.0, 0.12)    # licon.5a/5c, licon.7
    assert lic.away["diff"] == {"gate_other": 0.055, "gate_sc": 0.05}                        # licon.11
    assert (mc.space, mc.enclosure["m1"]) == (0.19, (0.03, 0.06))                            # mcon.2, met1.4/5


def test_yield_refuses_an_empty_lef_and_a_directory(tmp_path, capsys):
    ok = yield_case.build(tmp_path / "ok.gds")
    (tmp_path / "empty.lef").write_text("")
    assert yield_report.main(["--gds", str(ok), "--lef", str(tmp_path / "empty.lef")]) == 2
    assert yield_report.main(["--gds", str(ok), "--lef", str(tmp_path)]) == 2
    assert yield_report.main(["--gds", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 3 and "empty.lef:1: no MACRO" in err[0]
    assert "is a directory, not a LEF" in err[1] and "is a directory, not a GDS" in err[2]


def test_room_for_a_second_cut_on_another_node_does_not_count():
    """A diffusion strip with two gates in series: the left island holds one cut and no room for a
    second; the series node between the gates has room, and li1 of the contact covers it. A cut there
    would join another node, so the single cut is not avoidable."""
    import klayout.db as kdb
    from udon_audit.yield_geom import CellLayers, connections
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("series")
    put = lambda lay, *b: c.shapes(ly.layer(*lay)).insert(kdb.Box(*b))
    put(L.DIFF, 135, 235, 1245, 885)              # one strip: left island | gate | series node | gate
    put(L.NSDM, 0, 0, 1380, 1015)
    for x in (475, 905):
        put(L.POLY, x - 75, 105, x + 75, 1015)
    put(L.LICON, 175, 475, 345, 645)              # the left island's only cut
    put(L.LI1, 95, 395, 790, 725)                 # its li1, reaching over the series node
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    [cn] = [cn for cn in connections(CellLayers(c), cuts["licon"], cuts["mcon"]) if cn.via == "licon"]
    assert len(cn.cuts) == 1 and cn.second_cut_fits is False


def test_pdkmaster_technology_loads_without_the_package_init():
    """yield_rules.tech() loads c4m.pdk.sky130.pdkmaster alone (the package __init__ builds its IO library, ~5 s)."""
    import subprocess
    code = ("import sys, time; t = time.monotonic(); from udon_audit.checks import pin_access; r = pin_access.mcon_rules(); "
            "print(r, 'c4m.pdk.sky130' in sys.modules, 'c4m.pdk.sky130.pdkmaster' in sys.modules, time.monotonic() - t)")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout.split()
    assert out[-3:-1] == ["False", "True"] and float(out[-1]) < 3
    from udon_audit.checks import pin_access
    assert " ".join(out[:-3]) == str(pin_access.mcon_rules())      # the rules this process read


# ---------------------------------------------------------------- --strict: our cells' gate (issue 26)
NAND = "udon_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def nand2_1(tmp_path_factory):
    from cells import build
    out = tmp_path_factory.mktemp("nand2_1")
    build.build([NAND], out)
    return out / "udon_sc_hd.gds"


def gate(capsys, gds, *extra):
    code = yield_report.main(["--gds", str(gds), "--cell", NAND, *extra])
    return code, [ln for ln in capsys.readouterr().out.splitlines() if " single cut at " in ln]


def um(box):
    return [box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000]


def test_strict_fails_each_contact_cut_down_to_one_where_the_score_passes(nand2_1, tmp_path, capsys):
    """nand2_1 as built passes --strict. Each copy with one multi-cut licon or mcon connection cut down to its
    first cut still passes on its score (exit 0 without --strict: issue 26), and fails --strict with one line
    naming the cell, the via and the kept cut."""
    import klayout.db as kdb
    from flow import cuts_case
    assert gate(capsys, nand2_1, "--strict") == (0, [])
    ly = kdb.Layout()
    ly.read(str(nand2_1))
    n = 0
    for via in ("licon", "mcon"):
        for cn in (c for c in cuts_case.connections(ly, ly.cell(NAND), via) if len(c.cuts) >= 2):
            bad = tmp_path / f"{via}{n}.gds"
            cuts_case.damage(nand2_1, NAND, cn, bad)
            assert gate(capsys, bad) == (0, [])
            code, lines = gate(capsys, bad, "--strict")
            assert code == 1 and len(lines) == 1, lines
            assert lines[0].startswith(f"{NAND}: {via} single cut at {yield_report.box_text(um(cn.cuts[0]))} (")
            assert lines[0].endswith(" um") and "a second cut fits" in lines[0]
            n += 1
    assert n >= 4


def test_strict_fails_a_two_cut_contact_drawn_with_one_cut_in_its_middle(nand2_1, tmp_path, capsys):
    """Each two-cut diffusion contact of nand2_1 redrawn with one cut at the middle of the two: no room for a
    second cut beside it, so the score does not charge it, but two fit when it moves: --strict fails."""
    import klayout.db as kdb
    from flow import cuts_case
    ly = kdb.Layout()
    ly.read(str(nand2_1))
    pairs = [c for c in cuts_case.connections(ly, ly.cell(NAND), "licon") if len(c.cuts) == 2]
    assert pairs
    for i, cn in enumerate(pairs):
        bad, mid = kdb.Layout(), (cn.cuts[0].center() + cn.cuts[1].center()) / 2
        bad.read(str(nand2_1))
        shapes = bad.cell(NAND).shapes(bad.layer(*L.LICON))
        for s in [s for s in shapes.each() if s.bbox() in cn.cuts]:
            shapes.erase(s)
        one = kdb.Box(cn.cuts[0].width(), cn.cuts[0].height()).moved(kdb.Vector(mid.x - mid.x % 5, mid.y - mid.y % 5))
        shapes.insert(one)
        bad.write(str(tmp_path / f"mid{i}.gds"))
        assert gate(capsys, tmp_path / f"mid{i}.gds") == (0, [])
        code, lines = gate(capsys, tmp_path / f"mid{i}.gds", "--strict")
        assert code == 1 and len(lines) == 1, lines
        assert lines[0].startswith(f"{NAND}: licon single cut at {yield_report.box_text(um(one))} (")
        assert "two cuts fit if it moves" in lines[0]


@pytest.mark.slow
@pytest.mark.parametrize("kind", ["room", "moved", "grown"])
def test_cuts_placed_where_yield_says_they_fit_are_drc_clean(tmp_path, kind):
    """What yield reports as room claims no more than the deck allows. In every kit cell with a single cut
    that has room for a second beside it ('room', the score and the gate), or no room beside it but room for
    two if it moves ('moved', the --strict gate), or room beside it if the li1/met1 above grows ('grown',
    reported only): a second cut at the point of the room nearest to the cut (in line or diagonal: the
    tightest place the search claims), two cuts at the pair of the moved room instead of the one, or one more
    cut in the grown room with the li1/met1 grown over both (largest enclosure). Magic full DRC (Euclidean, as
    the kit's magicrc sets it) finds no more errors, and no other rule, than on the cell as shipped."""
    import klayout.db as kdb
    from udon_audit.yield_geom import CellLayers, connections
    from udon_audit.yield_room import GridSet
    kit_ly = kdb.Layout()
    kit_ly.read(str(kit.kit_gds()))
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    out = kdb.Layout()
    out.dbu = kit_ly.dbu
    shipped, diagonal = {}, 0
    pick = {"room": lambda cn: cn.second_cut_fits,
            "moved": lambda cn: not cn.second_cut_fits and cn.two_fit_moved,
            "grown": lambda cn: not cn.second_cut_fits and cn.fits_if_grown and not cn.two_fit_moved}[kind]
    for ci in list(kit_ly.each_top_cell()):
        cell = kit_ly.cell(ci)
        for k, cn in enumerate(cn for cn in connections(CellLayers(cell), cuts["licon"], cuts["mcon"])
                               if len(cn.cuts) == 1 and pick(cn)):
            copy = out.create_cell(f"{cell.name}_{kind}{k}")
            copy.copy_tree(cell)
            copy.flatten(True)
            rules = cuts[cn.via]
            shapes = copy.shapes(out.layer(*(L.LICON if cn.via == "licon" else L.MCON)))
            half, c = cn.cuts[0].width() // 2, cn.cuts[0].center()
            if kind == "room":
                room = GridSet.of(cn.room_region, 5)
                added = [min((kdb.Point(x, y) for y, spans in room.rows.items() for a, b in spans for x in (a, b)),
                             key=lambda p: (p - c).sq_length())]
                diagonal += added[0].x != c.x and added[0].y != c.y
            elif kind == "moved":
                shapes.erase(next(s for s in shapes.each() if s.bbox() == cn.cuts[0]))
                added = [kdb.Point(*[round(v / out.dbu) for v in p]) for p in cn.moved_at]
            else:
                added = [kdb.Point(*[round(v / out.dbu) for v in cn.grown_at])]
                grown = kdb.Box(cn.cuts[0])
                for p in added:
                    grown += kdb.Box(p.x - half, p.y - half, p.x + half, p.y + half)
                enc = round(max(rules.enclosure[cn.top]) / out.dbu)
                copy.shapes(out.layer(*(L.LI1 if cn.top == "li" else L.MET1))).insert(grown.enlarged(enc, enc))
            for p in added:
                shapes.insert(kdb.Box(p.x - half, p.y - half, p.x + half, p.y + half))
            shipped[copy.name] = cell.name
    for name in set(shipped.values()):
        out.create_cell(name).copy_tree(kit_ly.cell(name))
    out.write(str(tmp_path / f"{kind}.gds"))
    res = eda.magic_drc_many(tmp_path / f"{kind}.gds", [*shipped, *set(shipped.values())])
    assert len(shipped) >= 40 and (kind != "room" or diagonal >= 10), (len(shipped), diagonal)
    rules = lambda r: {e["rule"] for e in r.errors}
    for copy, name in shipped.items():
        assert res[copy].count <= res[name].count and rules(res[copy]) <= rules(res[name]), copy


def test_room_if_the_li1_grows_is_reported_not_gated():
    """A diffusion contact with one cut whose li1 ends at the cut: no room beside it or for two within the li1,
    room for a second cut above it if the li1 grows (fits_if_grown); another li1 shape 0.1 above the grown
    strip's reach takes that room away."""
    import klayout.db as kdb
    from udon_audit.yield_geom import CellLayers, connections
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}

    def contact(blocker):
        ly = kdb.Layout()
        ly.dbu = 0.001
        c = ly.create_cell("short_strap")
        put = lambda lay, *b: c.shapes(ly.layer(*lay)).insert(kdb.Box(*b))
        put(L.DIFF, 0, 0, 420, 1000)
        put(L.NSDM, -200, -200, 620, 1200)
        put(L.LICON, 125, 60, 295, 230)
        put(L.LI1, 45, 60, 375, 230)                 # 0.08 either side, none above or below
        if blocker:
            put(L.LI1, 45, 580, 375, 800)            # where li1 grown to a cut at y 0.40-0.57 would run
        [cn] = [cn for cn in connections(CellLayers(c), cuts["licon"], cuts["mcon"]) if cn.via == "licon"]
        return cn
    open_ = contact(False)
    assert (open_.second_cut_fits, open_.two_fit_moved, open_.fits_if_grown) == (False, False, True)
    assert open_.grown_at == [0.21, 0.485]       # the nearest place above: 0.17 over the cut (licon.2)
    assert contact(True).fits_if_grown is False


# ---------------------------------------------------------------- where a second cut fits (issue 33)
def test_cut_spacing_is_euclidean_on_the_grid():
    """Centres of a second mcon round a cut at 0..0.17 um: one diagonal to it 0.135 um apart in x and in y
    keeps the 0.19 spacing (0.191 at the corners), 0.130 and 0.135 does not (0.187); in line 0.19 does, 0.185
    does not. The border of the region counts."""
    import klayout.db as kdb
    from udon_audit.yield_room import GridSet
    free = GridSet.of(kdb.Region(kdb.Box(-600, -600, 800, 800)), 5)
    assert free.contains(-600, 800) and free.contains(800, -600) and not free.contains(-601, 0)
    room = free.minus([(-85, -85, 255, 255, 190)])       # the cut grown by half a cut, and mcon.2
    gap = lambda gx, gy: room.contains(255 + gx, 255 + gy)
    assert gap(135, 135) and not gap(130, 135) and not gap(135, 130)
    assert room.contains(85, 255 + 190) and not room.contains(85, 255 + 185)
    assert room.contains(-85 - 190, 85) and not room.contains(-85 - 185, 85)
    assert not room.contains(85, 85) and room.contains(-85 - 135, -85 - 135)


def test_a_second_cut_diagonal_to_the_kept_one_fits(tmp_path, capsys):
    """Issue 33: two mcons joining one li1 and one met1 shape diagonally (0.17 apart in x, 0.09 in y). The cell
    passes --strict; with either cut removed, the place of the removed one is room for a second cut (with the
    upper cut kept, the only place but one, 5 nm above it), the copy fails --strict naming the kept cut, and
    scores lower."""
    import klayout.db as kdb
    from udon_audit.yield_geom import CellLayers, connections
    from udon_audit.yield_room import GridSet
    ok = cuts_diagonal.build(tmp_path / "ok.gds")
    before = cell_of(ok, "cuts_diagonal")
    assert before["connections"]["mcon"]["multi_cut"] == 1 and before["single_cut"] == []
    assert yield_report.main(["--gds", str(ok), "--strict"]) == 0
    for damage, kept, removed in (("first", *cuts_diagonal.MCONS[::-1]), ("second", *cuts_diagonal.MCONS)):
        path = cuts_diagonal.build(tmp_path / f"{damage}.gds", damage=damage)
        after = cell_of(path, "cuts_diagonal")
        [single] = after["single_cut"]
        assert single["cut_um"] == list(kept) and single["second_cut_fits"] is True
        assert after["score"] < before["score"] and after["avoidable_single_cut"] == 1
        ly = kdb.Layout()
        ly.read(str(path))
        cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
        [cn] = connections(CellLayers(ly.top_cell()), cuts["licon"], cuts["mcon"])
        x, y = round((removed[0] + removed[2]) * 500), round((removed[1] + removed[3]) * 500)
        room = GridSet.of(cn.room_region, 5)
        assert room.contains(x, y)
        if damage == "first":       # the removed cut's centre and 5 nm above it (0.17 and 0.085 apart: 0.1901)
            assert room.rows == {y: [(x, x)], y + 5: [(x, x)]}
        capsys.readouterr()
        assert yield_report.main(["--gds", str(path), "--strict"]) == 1
        lines = [ln for ln in capsys.readouterr().out.splitlines() if " single cut at " in ln]
        assert lines == [f"cuts_diagonal: mcon single cut at {yield_report.box_text(list(kept))} (li-m1): a second cut "
                         f"fits, centred in {yield_report.box_text(single['room_um'])}"]


def test_two_cuts_fit_diagonally_if_the_one_moves(tmp_path, capsys):
    """One mcon in the middle of an li1 square 0.48 wide: no room beside it, no two in line (0.31 < 0.36 apart),
    but two at opposite corners (0.14 apart in x and y at the closest: 0.198 >= 0.19): --strict fails."""
    import math
    rep = cell_of(cuts_diagonal.build(tmp_path / "sq.gds", "cuts_square"), "cuts_square")
    [single] = rep["single_cut"]
    assert (single["second_cut_fits"], single["two_fit_if_moved"]) == (False, True)
    assert single["moved_room_um"] == [0.085, 0.085, 0.395, 0.395]
    (x1, y1), (x2, y2) = sorted(single["moved_at_um"])
    gx, gy = abs(x2 - x1) - 0.17, abs(y2 - y1) - 0.17
    assert 0 < gx < 0.19 and 0 < gy < 0.19 and math.hypot(gx, gy) >= 0.19 - 1e-9
    assert rep["verdict"] == "pass" and rep["cut_share"] == 1.0        # not charged in the score
    capsys.readouterr()
    assert yield_report.main(["--gds", str(tmp_path / "sq.gds"), "--strict"]) == 1
    assert "cuts_square: mcon single cut at x 0.155..0.325, y 0.155..0.325 um (li-m1): two cuts fit if it moves, " \
           "centred in x 0.085..0.395, y 0.085..0.395 um" in capsys.readouterr().out


@pytest.mark.parametrize("below, legal", [(None, False), ("all", True), ("left", True), ("right", False)])
def test_one_direction_enclosure_corner_by_corner_as_magic_checks_it(below, legal):
    """A poly contact (0.17 at 1.0, 1.0) in poly 0.06 from its left and bottom sides: illegal (licon.8a wants
    0.08 on two opposite sides); with the poly going on 0.3 below it, legal; going on below only its left part
    (x 0.94-1.10), legal, as the poly goes on past the bottom-left corner; below only its right part (x 1.10-1.47),
    illegal. Magic drc(full) of the kit gave these four verdicts on these shapes (0, 0 and 2 errors, 2 for the
    first)."""
    import klayout.db as kdb
    from udon_audit.yield_room import boxes, directional_ok
    poly = kdb.Region(kdb.Box(940, 940, 1470, 1470))
    poly += kdb.Region({None: kdb.Box(), "all": kdb.Box(940, 700, 1470, 1000), "left": kdb.Box(940, 700, 1100, 1000),
                        "right": kdb.Box(1100, 700, 1470, 1000)}[below])
    holes = [(b.left, b.bottom, b.right, b.top) for b in boxes(kdb.Region(kdb.Box(600, 600, 1800, 1800)) - poly)]
    assert directional_ok((1000, 1000, 1170, 1170), holes, 80) is legal


def test_a_second_cut_where_only_the_corner_rule_takes_it(tmp_path):
    """tests/cases/cuts_diagonal.py cuts_corner: with its left poly contact removed, that place (poly 0.06 from
    it on the left, and below its right part) is room for a second cut beside the right one: the li1 strip
    holds centres only on its row, and 0.34 from the kept cut only x 1.085-1.09, where no box of the
    enclosures fits in the poly; the corner-by-corner rule takes them. With both drawn, no single cut."""
    import klayout.db as kdb
    from udon_audit.yield_geom import CellLayers, connections
    from udon_audit.yield_room import GridSet
    rep = cell_of(cuts_diagonal.build(tmp_path / "c.gds", "cuts_corner"), "cuts_corner")
    assert rep["connections"]["licon"]["multi_cut"] == 1 and rep["single_cut"] == []
    after = cell_of(cuts_diagonal.build(tmp_path / "c1.gds", "cuts_corner", "first"), "cuts_corner")
    [single] = after["single_cut"]
    assert single["cut_um"] == [1.345, 1.0, 1.515, 1.17] and single["second_cut_fits"] is True
    assert single["room_um"] == [1.085, 1.085, 1.09, 1.085] and after["score"] < rep["score"]
    ly = kdb.Layout()
    ly.read(str(tmp_path / "c1.gds"))
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    [cn] = [c for c in connections(CellLayers(ly.top_cell()), cuts["licon"], cuts["mcon"]) if c.via == "licon"]
    assert GridSet.of(cn.room_region, 5).contains(1085, 1085)       # the removed cut's centre


def test_a_tap_contact_is_judged_by_the_tap_rules(tmp_path):
    """tests/cases/cuts_diagonal.py cuts_tap: a licon in a tap strip as wide as the cut, its pair removed. Its
    kind is 'tap' (it was 'diff' for every contact before issue 33: a Region drops a box of no area), so the
    place of the removed cut fits under licon.7; diffusion rules would have found no room."""
    import klayout.db as kdb
    from udon_audit.yield_geom import CellLayers, bottom_kind, connections
    ly = kdb.Layout()
    ly.read(str(cuts_diagonal.build(tmp_path / "t.gds", "cuts_tap", "first")))
    cuts = {v: yield_rules.cut_rules(v) for v in ("licon", "mcon")}
    cl = CellLayers(ly.top_cell())
    [cn] = connections(cl, cuts["licon"], cuts["mcon"])
    assert bottom_kind(cl, cn) == "tap" and cn.second_cut_fits is True
    assert cn.room == [0.23, 1.73, 0.23, 1.81]           # the removed cut's centre (0.23, 1.73) and above it


def test_a_cell_with_no_shape_is_bad_input_not_a_pass(tmp_path, capsys):
    """A gate given nothing has checked nothing: an empty cell (as an unreadable layout can give) is not scored."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    ly.create_cell("nothing")
    ly.write(str(tmp_path / "empty.gds"))
    assert yield_report.main(["--gds", str(tmp_path / "empty.gds"), "--strict"]) == 2
    assert "holds no shape: nothing to score" in capsys.readouterr().err
