"""The specify check (every Verilog path delay against its Liberty entry) and the c-views1 damages, on the
committed views and on copies damaged here (tmp_path). Quick: no tool runs."""
import json
import shutil
from pathlib import Path

import pytest

from characterization import specify
from flow import view_damages

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "cells" / "views"
CASE = ROOT / "tests" / "fixtures" / "cases" / "c-views1" / "damages.json"


def _views_copy(tmp_path, name, edit):
    """cells/views with one Verilog file edited (old, new) once, and the committed Liberty."""
    out = tmp_path / "views"
    shutil.copytree(VIEWS / "lib", out / "lib")
    text = (VIEWS / name).read_text()
    old, new = edit
    assert old in text, old
    (out / name).write_text(text.replace(old, new, 1))
    return out / name


@pytest.mark.parametrize("name", sorted(p.name for p in VIEWS.glob("*.v")))
def test_committed_verilog_delays_are_the_liberty_ones(name):
    n, bad = specify.check_file(VIEWS / name, VIEWS / "lib")
    assert bad == [] and (n > 0 or name == "udon_sc_hd_physical.v"), bad


def test_a_delay_off_by_one_in_the_last_digit_is_found(tmp_path):
    text = (VIEWS / "udon_sc_hd.v").read_text()
    i = text.index("(A -=> Y) = (", text.index("module udon_sc_hd__inv_1 "))
    first = text[i + 13:i + 19]                                   # r_min, 4 decimals
    f = _views_copy(tmp_path, "udon_sc_hd.v", (text[i:i + 19], text[i:i + 13] + f"{float(first) + 0.0001:.4f}"))
    _, bad = specify.check_file(f, f.parent / "lib")
    assert len(bad) == 1 and "udon_sc_hd__inv_1: (A -=> Y): cell_rise" in bad[0] and "ff_n40C_1v95" in bad[0], bad


def test_a_flipped_polarity_is_found(tmp_path):
    f = _views_copy(tmp_path, "udon_sc_hd.v", ("(A -=> Y)", "(A +=> Y)"))
    _, bad = specify.check_file(f, f.parent / "lib")
    assert bad and all("polarity + but timing_sense negative_unate" in x for x in bad), bad


def test_a_path_the_liberty_does_not_have_is_found(tmp_path):
    f = _views_copy(tmp_path, "udon_sc_hd_seq.v", ("(negedge RESET_B => (Q +: RESET_B)) = (",
                                                    "(negedge RESET_B => (Q +: RESET_B)) = (0.1000:0.1000:0.1000, "))
    _, bad = specify.check_file(f, f.parent / "lib")
    assert any("has no single cell_rise of Q related to RESET_B" in x for x in bad), bad


def test_every_damage_of_the_case_is_caught_and_the_control_passes(tmp_path, monkeypatch):
    """The committed Liberty stands in for this run's fresh one (CI's views stage gives build/char/lib)."""
    monkeypatch.setattr(view_damages, "WORK", tmp_path)
    damages = json.loads(CASE.read_text())["damages"]
    assert len(damages) == 4
    for d in damages:
        lines = view_damages.judge(d, VIEWS / "lib")
        assert lines and view_damages.named(d, lines), (d["id"], lines)
    assert view_damages.main([str(CASE), "--fresh", str(VIEWS / "lib")]) == 0


def test_a_damage_that_changes_nothing_is_not_caught(tmp_path, monkeypatch):
    monkeypatch.setattr(view_damages, "WORK", tmp_path)
    d = {"id": "x", "file": "cells/views/lib/udon_sc_hd__tt_025C_1v80.lib", "cell": "udon_sc_hd__nand2_1",
         "pin": "Y", "related_pin": "A", "table": "cell_rise", "entries": [[0, 6]], "scale": 1.0005}
    assert view_damages.judge(d, VIEWS / "lib") == []
    bad = tmp_path / "d.json"
    bad.write_text(json.dumps({"damages": [d]}))
    assert view_damages.main([str(bad), "--fresh", str(VIEWS / "lib")]) == 1


def test_a_case_with_no_damage_is_bad_input(tmp_path, capsys):
    empty = tmp_path / "d.json"
    empty.write_text(json.dumps({"about": "x", "damages": []}))
    assert view_damages.main([str(empty), "--fresh", str(VIEWS / "lib")]) == 2
    assert "holds no entry" in capsys.readouterr().err
