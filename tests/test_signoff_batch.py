"""flow.signoff_layout's batched stage (one Magic DRC process per batch of test layouts, one KLayout deck run
per batch with each error given back to its test layout by region, one Magic extraction per batch of cells)
against the per-cell functions on damaged copies, and each way a batch fails closed (damaged canvases and
stand-in tool outputs written to tmp_path at run time)."""
import json
from pathlib import Path
import klayout.db as db
import pytest

from cells import catalog, draw
from flow import signoff_layout as so
from udon_audit import eda, layers
from udon_audit.errors import InputError

INV1, MUX2, BUF1, INV16 = ("udon_sc_hd__inv_1", "udon_sc_hd__mux2_1", "udon_sc_hd__buf_1",
                           "udon_sc_hd__clkinv_16")


def write(canvases, path):
    import gdstk
    lib = gdstk.Library("t", unit=1e-6, precision=1e-9)
    lib.add(*(draw.to_gdstk(cv) for cv in canvases))
    lib.write_gds(path)
    return path


def li1_narrowed(cv, width=140):
    """The longest li1 strap 0.17 um wide (not a rail) cut to `width` nm across, about its centre line
    (li.1: 0.17 um)."""
    rects = cv.shapes[layers.LI1]
    straps = [r for r in rects if min(r[2] - r[0], r[3] - r[1]) == 170
              and max(r[2] - r[0], r[3] - r[1]) < cv.width - 500]
    r = max(straps, key=lambda r: max(r[2] - r[0], r[3] - r[1]))
    cut = (170 - width) // 2
    new = (r[0], r[1] + cut, r[2], r[3] - cut) if r[2] - r[0] > r[3] - r[1] else (r[0] + cut, r[1], r[2] - cut, r[3])
    rects[rects.index(r)] = new
    return cv


def met1_moved(cv, gap=110):
    """The met1 shape (not a rail) nearest to a met1 neighbour on its right, moved right to leave `gap` nm
    (m1.2: 0.14 um)."""
    rects = cv.shapes[layers.MET1]
    inner = [r for r in rects if r[2] - r[0] < cv.width - 500]
    g, r = min((b[0] - a[2], a) for a in inner for b in rects
               if b[0] - a[2] >= 140 and min(a[3], b[3]) > max(a[1], b[1]))
    rects[rects.index(r)] = (r[0] + g - gap, r[1], r[2] + g - gap, r[3])
    return cv


@pytest.mark.slow
def test_batched_stage_equals_the_per_cell_run_on_a_damaged_copy(tmp_path):
    """mux2_1 with a met1 shape moved and an li1 strap narrowed, between a clean inv_1 and a clean clkinv_16
    (double height) in one library: the batched CLI run reports the damage in mux2_1 only, with the per-cell
    run's counts, rule names, LVS and XOR (signoff(): the cell's own test layouts, one tool run each); the
    clean cells are 0 everywhere, as their per-cell runs on the built library are."""
    gds = write([catalog.CELLS[INV1].draw(), met1_moved(li1_narrowed(catalog.CELLS[MUX2].draw())),
                 catalog.CELLS[INV16].draw()], tmp_path / "lib.gds")
    out = tmp_path / "layout.json"
    assert so.main([INV1, MUX2, INV16, "--gds", str(gds), "--work", str(tmp_path / "w"), "-j", "2",
                    "--json", str(out)]) == 1
    new = {c: {k: v for k, v in r.items() if k != "seconds"} for c, r in json.loads(out.read_text()).items()}
    old = {k: v for k, v in so.signoff(MUX2, gds, tmp_path / "one").items() if k != "seconds"}
    assert new[MUX2] == old, (new[MUX2], old)
    assert not old["ok"] and all(old[k][t] > 0 for k in so.KINDS for t in ("magic", "klayout")), old
    assert {"li.1", "m1.2", "Metal1 spacing < 0.14um (met1.2)", "Local interconnect width < 0.17um (li.1)"} \
        <= set(old["taps"]["rules"]) & set(old["abut"]["rules"]), old
    for c in (INV1, INV16):
        assert new[c]["ok"] and all(new[c][k][t] == 0 for k in so.KINDS for t in ("magic", "klayout")), new[c]


# ------------------------------------------------------------------ fail closed
def flat_batch(path, boxes_um):
    """A flat GDS, top 'b', one li1 box per entry."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("b")
    li = ly.layer(*layers.LI1)
    for b in boxes_um:
        top.shapes(li).insert(db.DBox(*b))
    ly.write(str(path))
    return path


REGIONS = {"a": eda.DrcRegion((-10, -10, 11, 11), (0, 0), 1), "b": eda.DrcRegion((-10, 20, 11, 41), (0, 30), 1)}


@pytest.fixture
def deck(monkeypatch):
    """klayout_drc_regions with the deck replaced: set deck.errors to what it reports."""
    class Deck:
        errors, calls = [], 0

    def run(flat, top, w, threads, named=False):
        Deck.calls += 1
        return [dict(e) for e in Deck.errors]
    monkeypatch.setattr(eda.kit, "require_tool", lambda name: name)
    monkeypatch.setattr(eda, "_klayout_deck", run)
    return Deck


def test_deck_errors_go_to_the_region_holding_them(tmp_path, deck):
    gds = flat_batch(tmp_path / "b.gds", [(0, 0, 1, 1), (0, 30, 1, 31)])
    deck.errors = [{"rule": "li.1", "box": [0, 30, 0.1, 30.5]}]
    r = eda.klayout_drc_regions(gds, "b", REGIONS, tmp_path)
    assert (r["a"].count, r["b"].count) == (0, 1) and r["b"].errors == [{"rule": "li.1", "box": [0, 0, 0.1, 0.5]}]


@pytest.mark.parametrize("box", [[0, 15, 1, 16], [0, 10, 1, 25], None])
def test_deck_error_in_no_region_or_two_or_without_box_fails(tmp_path, deck, box):
    gds = flat_batch(tmp_path / "b.gds", [(0, 0, 1, 1), (0, 30, 1, 31)])
    deck.errors = [{"rule": "li.1", "box": box}]
    with pytest.raises(eda.ToolFailed, match="lies in"):
        eda.klayout_drc_regions(gds, "b", REGIONS, tmp_path)


def test_batch_missing_a_test_layout_or_holding_more_fails_before_the_deck(tmp_path, deck):
    one = flat_batch(tmp_path / "one.gds", [(0, 0, 1, 1)])                          # region b is empty
    with pytest.raises(eda.ToolFailed, match="region b holds 0 shapes, not its 1"):
        eda.klayout_drc_regions(one, "b", REGIONS, tmp_path)
    stray = flat_batch(tmp_path / "stray.gds", [(0, 0, 1, 1), (0, 30, 1, 31), (0, 15, 1, 16)])
    with pytest.raises(eda.ToolFailed, match="1 shapes lie in no region"):
        eda.klayout_drc_regions(stray, "b", REGIONS, tmp_path)
    with pytest.raises(eda.ToolFailed, match="overlap"):
        eda.klayout_drc_regions(one, "b", {**REGIONS, "c": eda.DrcRegion((0, 0, 50, 50), (0, 0), 0)}, tmp_path)
    with pytest.raises(eda.ToolFailed, match="not found"):
        eda.klayout_drc_regions(one, "nothing", REGIONS, tmp_path)
    assert deck.calls == 0


def test_deck_report_missing_unreadable_or_on_another_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(eda.kit, "require_tool", lambda name: name)
    gds = flat_batch(tmp_path / "b.gds", [(0, 0, 1, 1), (0, 30, 1, 31)])
    report = {}

    def run(cmd, cwd, timeout=600, env=None):
        path = next(a.split("=", 1)[1] for a in cmd if a.startswith("report="))
        if "text" in report:
            open(path, "w").write(report["text"])
        return type("P", (), {"stdout": "", "stderr": "deck died"})()
    monkeypatch.setattr(eda, "_run", run)
    with pytest.raises(eda.ToolFailed, match="wrote no report"):
        eda.klayout_drc_regions(gds, "b", REGIONS, tmp_path)
    report["text"] = "not a report"
    with pytest.raises(eda.ToolFailed, match="cannot be read"):
        eda.klayout_drc_regions(gds, "b", REGIONS, tmp_path)
    rdb = __import__("klayout.rdb", fromlist=["rdb"])
    other = rdb.ReportDatabase("")
    other.top_cell_name = "elsewhere"
    other.save(str(tmp_path / "other.lyrdb"))
    report["text"] = (tmp_path / "other.lyrdb").read_text()
    with pytest.raises(eda.ToolFailed, match="checked 'elsewhere', not 'b'"):
        eda.klayout_drc_regions(gds, "b", REGIONS, tmp_path)


def fake_magic(monkeypatch, stdout):
    monkeypatch.setattr(eda.kit, "require_tool", lambda name: name)
    monkeypatch.setattr(eda, "_run", lambda cmd, cwd, timeout=600, env=None:
                        type("P", (), {"stdout": stdout, "stderr": ""})())


TOPS = {"taps_x": (-0.19, -0.24, 2.49, 2.96), "abut_x": (-0.19, -0.24, 16.75, 5.68)}


def test_magic_batch_reads_each_top_whole(tmp_path, monkeypatch):
    ok = "DRC_BBOX taps_x -38 -48 498 592\nDRC_CELL taps_x 0\nDRC_BBOX abut_x -38 -48 3350 1136\nDRC_CELL abut_x 0\n"
    fake_magic(monkeypatch, ok + "DRC_END\n")
    assert {t: r.count for t, r in eda.magic_drc_batch(tmp_path / "m.gds", TOPS, tmp_path).items()} == \
        {"taps_x": 0, "abut_x": 0}
    # Magic makes an empty cell of a name it cannot load: 0 errors on nothing
    fake_magic(monkeypatch, ok.replace("-38 -48 3350 1136", "0 0 1 1") + "DRC_END\n")
    with pytest.raises(eda.ToolFailed, match="abut_x .* bounding box"):
        eda.magic_drc_batch(tmp_path / "m.gds", TOPS, tmp_path)
    fake_magic(monkeypatch, ok.split("DRC_BBOX abut_x")[0] + "DRC_END\n")          # abut_x not checked
    with pytest.raises(eda.ToolFailed, match="no result for abut_x"):
        eda.magic_drc_batch(tmp_path / "m.gds", TOPS, tmp_path)
    fake_magic(monkeypatch, ok)                                                    # the run did not end
    with pytest.raises(eda.ToolFailed):
        eda.magic_drc_batch(tmp_path / "m.gds", TOPS, tmp_path)
    fake_magic(monkeypatch, "NO_CELL abut_x\n")
    with pytest.raises(InputError, match="abut_x"):
        eda.magic_drc_batch(tmp_path / "m.gds", TOPS, tmp_path)


def test_magic_extraction_batch_fails_without_every_netlist(tmp_path, monkeypatch):
    fake_magic(monkeypatch, "EXT_DONE a\nEXT_DONE b\nEXT_END\n")                     # no netlist written
    with pytest.raises(eda.ToolFailed, match="no netlist for a, b"):
        eda.magic_extract_many(tmp_path / "lib.gds", ["a", "b"], tmp_path / "n")

    def run(cmd, cwd, timeout=600, env=None):          # a's netlist made, b's not, b not done
        (Path(env["MADE"]) / "a.spice").write_text(".subckt a A Y\n.ends\n")
        return type("P", (), {"stdout": "EXT_DONE a\nEXT_END\n", "stderr": ""})()
    monkeypatch.setattr(eda, "_run", run)
    with pytest.raises(eda.ToolFailed, match="no netlist for b"):
        eda.magic_extract_many(tmp_path / "lib.gds", ["a", "b"], tmp_path / "n")
    assert not list((tmp_path / "n").iterdir())                                    # nothing renamed into place


def test_stage_with_a_failed_batch_exits_1_and_leaves_no_results(tmp_path, monkeypatch, capsys):
    """Every tool batch raising ToolFailed (as a batch without its report does): one line, exit 1, and the
    JSON of an earlier run removed, so CI's summary cannot read it as this run's."""
    def failed(*a, **k):
        raise eda.ToolFailed("KLayout DRC wrote no report for signoff_batch")
    for f in ("magic_drc_batch", "klayout_drc_regions", "magic_extract_many"):
        monkeypatch.setattr(eda, f, failed)
    gds = write([catalog.CELLS[INV1].draw()], tmp_path / "inv1.gds")
    out = tmp_path / "layout.json"
    out.write_text('{"udon_sc_hd__inv_1": "an earlier run"}')
    assert so.main([INV1, "--gds", str(gds), "--work", str(tmp_path / "w"), "--json", str(out)]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert err[-1] == "flow.signoff_layout: KLayout DRC wrote no report for signoff_batch" and not out.exists()


def test_unreadable_library_is_bad_input(tmp_path, capsys):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a GDS")
    assert so.main([INV1, "--gds", str(bad), "--work", str(tmp_path / "w")]) == 2
    assert so.main([INV1, "--gds", str(tmp_path / "none.gds"), "--work", str(tmp_path / "w")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 2 and err[0].startswith("flow.signoff_layout: cannot read") and "no library GDS" in err[1]


def test_batches_hold_every_test_layout_once_at_whole_um_offsets(tmp_path):
    """The KLayout batch: each test layout flat in its own region, regions GAP_UM apart, whole-um offsets
    (so the 5 nm grid holds); the Magic batch: the test layouts' top cells over one copy of each cell."""
    gds = write([catalog.CELLS[c].draw() for c in (INV1, BUF1, INV16)], tmp_path / "lib.gds")
    ly, tops = so.build_test_layouts(gds, [INV1, BUF1, INV16])
    assert sorted(tops) == sorted((c, k) for c in (INV1, BUF1, INV16) for k in so.KINDS)
    regions = so.write_klayout_batch(ly, tops, tmp_path / "k.gds")
    boxes = sorted(r.box for r in regions.values())
    assert all(b[1] - a[3] >= 0 for a, b in zip(boxes, boxes[1:]))                  # stacked, not overlapping
    for key, r in regions.items():
        bb = tops[key].dbbox()
        assert r.origin[0] == 0 and r.origin[1] == round(r.origin[1])                # whole um
        assert r.box[1] + so.GAP_UM / 2 == pytest.approx(bb.bottom + r.origin[1])
        assert r.shapes > 0
    names = so.write_magic_batch(ly, [tops[(c, "abut")] for c in (INV1, INV16)], tmp_path / "m.gds")
    m = db.Layout()
    m.read(str(tmp_path / "m.gds"))
    assert sorted(c.name for c in m.top_cells()) == sorted(names)
    assert {c.name for c in m.each_cell()} == {*names, INV1, INV16, so.TAP, so.KIT_INV}
