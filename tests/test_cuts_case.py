"""flow.cuts_case: cases of the c-cuts1 kind (a contact left with one cut where more fitted) run against the gate."""
import json

import pytest

from flow import cuts_case
from udon_audit.errors import InputError

INV, NAND = "udon_sc_hd__inv_1", "udon_sc_hd__nand2_1"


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
    for verdict in ((0, [], ""), (1, [f"{INV}: licon single cut at x 9..9.17, y 0..0.17 um (sd-li): x"], "")):
        monkeypatch.setattr(cuts_case, "gate", lambda *a, v=verdict: v)
        res = cuts_case.run(library, one, tmp_path / "w3")
        assert not res["pass"] and not res["entries"][0]["caught"]
