"""flow.cuts_case: cases of the c-cuts1 kind (a contact left with one cut where more fitted) run against the gate."""
import json
import sys
from pathlib import Path

import pytest

from flow import cuts_case
from udon_audit.errors import InputError

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import cuts_diagonal  # noqa: E402

INV, NAND, DLX = "udon_sc_hd__inv_1", "udon_sc_hd__nand2_1", "udon_sc_hd__dlxtp_1"
CASE2 = cuts_case.CASE.parent / "c-cuts2"


def test_the_fixture_case_reads():
    sels = [e["selector"] for e in cuts_case.load(cuts_case.CASE)]
    assert [(s.quant, s.via, s.lower, s.net, s.min_cuts, s.box) for s in sels] == [
        ("the leftmost", "licon", "sd", "VGND", 2, None),
        ("any", "licon", "sd", None, 2, None),
        ("the", "licon", "sd", None, 2, (10.295, 0.305, 10.465, 0.475)),
        ("any", "mcon", "li", None, 2, None)]


def test_descriptions_of_the_same_kind():
    assert cuts_case.parse("licon", "the rightmost VPWR rail drain contact with 3 or more cuts").net == "VPWR"
    assert cuts_case.parse("licon", "any poly contact").lower == "poly"
    assert cuts_case.parse("mcon", "the lowest connection").lower is None
    for via, text in (("mcon", "any poly contact"), ("licon", "the leftmost rail VGND contact"),
                      ("licon", "any contact with 1 or more cuts"), ("licon", "some contact")):
        with pytest.raises(InputError):
            cuts_case.parse(via, text)


def test_bad_case_is_one_line_and_exit_2(tmp_path, capsys):
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    (tmp_path / "damages.json").write_text(json.dumps({"damages": [{"cell": INV, "via": "via2", "connection": "any contact"}]}))
    assert cuts_case.main(["--gds", str(gds), "--case", str(tmp_path)]) == 2
    assert cuts_case.main(["--gds", str(gds), "--case", str(tmp_path / "none")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 2 and "via 'via2'" in err[0] and "case file not found" in err[1]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    from cells import build
    out = tmp_path_factory.mktemp("lib")
    build.build([INV, NAND], out)
    return out / "udon_sc_hd.gds"


def case(tmp_path, *entries):
    tmp_path.mkdir(exist_ok=True)
    (tmp_path / "damages.json").write_text(json.dumps(
        {"damages": [dict(cell=c, via=v, connection=t, expect="caught") for c, v, t in entries]}))
    return tmp_path


@pytest.mark.slow
def test_entries_caught_on_built_cells_and_the_runner_fails_when_the_gate_misses(library, tmp_path, monkeypatch):
    ours = case(tmp_path / "c", (INV, "licon", "the leftmost rail (VGND) source contact"),
                (NAND, "mcon", "the topmost li1-met1 connection"))
    res = cuts_case.run(library, ours, tmp_path / "w")
    assert res["pass"] and res["control"]["pass"]
    [inv], [nand] = (e["copies"] for e in res["entries"])
    assert inv["caught"] and inv["line"].startswith(f"{INV}: licon single cut at {inv['kept']} (")
    assert nand["caught"] and nand["line"].startswith(f"{NAND}: mcon single cut at {nand['kept']} (")
    assert cuts_case.main(["--gds", str(library), "--case", str(ours), "--work", str(tmp_path / "w")]) == 0
    # the control fails on a library that already holds a damage (the licon one above)
    other = case(tmp_path / "other", (INV, "mcon", "the topmost li1-met1 connection"))
    res = cuts_case.run(tmp_path / "w" / f"1_{INV}_1.gds", other, tmp_path / "w2")
    assert not res["pass"] and not res["control"]["pass"] and res["entries"][0]["caught"]
    one = case(tmp_path / "one", (INV, "licon", "the leftmost rail (VGND) source contact"))
    # a gate that passes, or fails naming another cut, does not catch the damage
    for verdict in ((0, [], "", {}), (1, [f"{INV}: licon single cut at x 9..9.17, y 0..0.17 um (sd-li): x"], "", {})):
        monkeypatch.setattr(cuts_case, "gate", lambda *a, v=verdict: v)
        res = cuts_case.run(library, one, tmp_path / "w3")
        assert not res["pass"] and not res["entries"][0]["caught"]


def test_the_c_cuts2_fixture_reads():
    [a, b] = cuts_case.load(CASE2)
    assert (a["cell"], a["via"], a["selector"], a["remove"], a["keep"]) == \
        (DLX, "mcon", None, (2.225, 1.485, 2.395, 1.655), (2.565, 1.745, 2.735, 1.915))
    assert (b["remove"], b["keep"]) == (a["keep"], a["remove"])


@pytest.mark.parametrize("damages, says", [
    ([], "the case holds no entry"),
    ([{"cell": DLX, "via": "mcon", "remove_um": [1, 2, 3], "keep_um": [0, 0, 1, 1]}], "remove_um must be a box"),
    ([{"cell": DLX, "via": "mcon", "keep_um": [0, 0, 1, 1]}], "needs cell, via and connection, or cell, via, remove_um"),
    ([{"cell": DLX, "via": "mcon", "connection": "any contact", "remove_um": [0, 0, 1, 1], "keep_um": [0, 0, 1, 1]}],
     "needs cell, via and connection, or"),
    ({"damages": "none"}, "not a JSON object with a 'damages' list")])
def test_a_case_with_no_entry_or_a_bad_one_is_one_line_and_exit_2(tmp_path, capsys, damages, says):
    gds = cuts_diagonal.build(tmp_path / "d.gds")
    (tmp_path / "damages.json").write_text(json.dumps(damages if isinstance(damages, dict) else {"damages": damages}))
    assert cuts_case.main(["--gds", str(gds), "--case", str(tmp_path), "--work", str(tmp_path / "w")]) == 2
    [err] = capsys.readouterr().err.strip().splitlines()
    assert err.startswith("flow.cuts_case: ") and says in err


def boxes_case(tmp_path, remove, keep, cell="cuts_diagonal"):
    tmp_path.mkdir(exist_ok=True)
    (tmp_path / "damages.json").write_text(json.dumps(
        {"damages": [{"cell": cell, "via": "mcon", "remove_um": remove, "keep_um": keep, "expect": "caught"}]}))
    return tmp_path


def test_damages_by_boxes_caught_and_the_runner_fails_when_the_gate_misses(tmp_path, monkeypatch):
    """The diagonal pair of issue 33 drawn alone (tests/cases/cuts_diagonal.py): each cut removed by its box is
    caught (a line naming the kept cut, a lower score). Boxes that are not the two cuts of one connection are
    bad input. A gate that names the cut but scores the copy no lower, or passes it, does not catch it."""
    gds = cuts_diagonal.build(tmp_path / "d.gds")
    a, b = map(list, cuts_diagonal.MCONS)
    for remove, keep in ((a, b), (b, a)):
        res = cuts_case.run(gds, boxes_case(tmp_path / "c", remove, keep), tmp_path / "w")
        [cp] = res["entries"][0]["copies"]
        assert res["pass"] and cp["caught"] and cp["kept_um"] == keep and cp["score"] < cp["score_before"]
        assert cp["line"].startswith(f"cuts_diagonal: mcon single cut at {cuts_case.box_text(keep)} (li-m1): a second")
    with pytest.raises(InputError, match="no mcon cut of a connection at x 0..0.17"):
        cuts_case.run(gds, boxes_case(tmp_path / "c", [0, 0, 0.17, 0.17], b), tmp_path / "w")
    real = cuts_case.gate
    named_same_score = lambda g, cells, *a: (lambda r: (r[0], r[1], r[2], {"cuts_diagonal": (99.2, r[3]["cuts_diagonal"][1])}))(
        real(g, cells, *a))
    for fake in (named_same_score, lambda *a: (0, [], "", {"cuts_diagonal": (99.2, "pass")})):
        monkeypatch.setattr(cuts_case, "gate", fake)
        assert cuts_case.main(["--gds", str(gds), "--case", str(boxes_case(tmp_path / "c", a, b)),
                               "--work", str(tmp_path / "w"), "--json", str(tmp_path / "r.json")]) == 1
        res = json.loads((tmp_path / "r.json").read_text())
        assert res["control"]["pass"] and not res["entries"][0]["copies"][0]["caught"]


def test_plant_every_two_cut_connection_each_cut_in_turn(tmp_path, monkeypatch, capsys):
    """--plant on the drawn diagonal pair: two copies, each caught; the undamaged cell passes. The same run
    with a gate that lets a copy pass is not ok (exit 1, the copy named NOT CAUGHT)."""
    gds = cuts_diagonal.build(tmp_path / "d.gds")
    assert cuts_case.main(["--gds", str(gds), "--plant", "--work", str(tmp_path / "w")]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert out == ["plant: 2 of 2 copies caught (licon 0/0, mcon 2/2; 1 two-cut connections), control: 1 of 1 "
                   "undamaged cells pass: ok"]
    real = cuts_case.gate
    monkeypatch.setattr(cuts_case, "gate", lambda *a, **k: (lambda r: (r[0], [ln for ln in r[1] if "plant1" not in ln],
                                                                      r[2], r[3]))(real(*a, **k)))
    assert cuts_case.main(["--gds", str(gds), "--plant", "--work", str(tmp_path / "w")]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 2 and out[0].startswith("NOT CAUGHT: cuts_diagonal mcon cut at x 2.225..2.395, y 1.485..1.655 um "
                                               "removed, x 2.565..2.735, y 1.745..1.915 um kept: exit 1, ")
    assert out[1].startswith("plant: 1 of 2 copies caught") and out[1].endswith("FAILED")
    sq = cuts_diagonal.build(tmp_path / "sq.gds", "cuts_square")
    assert cuts_case.main(["--gds", str(sq), "--plant", "--work", str(tmp_path / "w")]) == 2
    assert "no licon or mcon connection of two cuts" in capsys.readouterr().err


@pytest.mark.slow
def test_c_cuts2_and_every_two_cut_connection_of_dlxtp_1_caught(tmp_path):
    """dlxtp_1 built here: the c-cuts2 case (its diagonal mcon pair, each cut removed) is caught, and so is
    every copy of the cell with one cut of a two-cut licon or mcon connection removed; the cell passes."""
    from cells import build
    build.build([DLX], tmp_path)
    gds = tmp_path / "udon_sc_hd.gds"
    res = cuts_case.run(gds, CASE2, tmp_path / "w")
    assert res["pass"] and [len(e["copies"]) for e in res["entries"]] == [1, 1]
    res = cuts_case.plant(gds, tmp_path / "p")
    assert res["pass"] and len(res["copies"]) >= 10 and all(c["caught"] for c in res["copies"])
