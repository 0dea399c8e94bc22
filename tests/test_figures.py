"""README figures, reports and datasheets made from committed data (flow/figures.py, flow/yield_reports.py,
characterization/datasheet_devices.py): each equals its data, and a copy changed by one figure fails."""
import json
import re
import shutil

import pytest

from characterization import datasheet_devices as dd
from flow import figures, yield_reports

ROOT = figures.ROOT
NRBL_IN = "udon_sc_hd__nrbl_in"


def test_every_readme_figure_is_what_its_data_gives():
    text = figures.README.read_text()
    assert len(figures.SPAN.findall(text)) > 50
    assert figures.spans(text, figures.Data())[1] == []


def test_a_readme_figure_changed_by_one_digit_fails():
    head = "<!--fig json | yield_kit | fail-->"
    text = figures.README.read_text()
    v = re.search(re.escape(head) + r"(\d+)<!--/fig-->", text).group(1)
    bad = text.replace(f"{head}{v}<", f"{head}{int(v) + 1}<", 1)
    assert figures.spans(bad, figures.Data())[1] == [f"{head}: README has '{int(v) + 1}', the data gives '{v}'"]


def test_an_unknown_figure_or_a_missing_value_fails():
    text = ("<!--fig nosuch-->1<!--/fig--> <!--fig json | nrbl | corners/xx/walk/pass-->True<!--/fig--> "
            "<!--fig table | ppa_seq.md | dfxtp_1 vs | no such row | ours-->1<!--/fig-->")
    bad = figures.spans(text, figures.Data())[1]
    assert len(bad) == 3 and "unknown figure 'nosuch'" in bad[0] and "'xx'" in bad[1] and "0 rows" in bad[2]


def test_ppa_report_and_core_datasheets_are_what_their_writers_make_of_the_data():
    d = figures.Data()
    made = figures.made(d)
    for f in [figures.REPORTS / "ppa.md", *sorted(dd.SHEETS.glob("udon_sc_hd__inv_*.md"))]:
        assert made[f] == f.read_text(), f


def test_a_changed_ppa_figure_changes_the_report_the_sheet_and_the_readme(tmp_path):
    (tmp_path / "reports").mkdir()
    for f in (ROOT / "reports").glob("*"):
        (tmp_path / "reports" / f.name).symlink_to(f)
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    rows = json.loads((ROOT / "reports" / "ppa.json").read_text())
    next(r for r in rows if r["ours"]["cell"] == "udon_sc_hd__buf_8")["ours"]["fo4_ps"] += 10
    (tmp_path / "reports" / "ppa.json").unlink()
    (tmp_path / "reports" / "ppa.json").write_text(json.dumps(rows))
    bad = figures.check(figures.Data(tmp_path))
    assert "reports/ppa.md is not what its writer makes of the committed data" in bad
    assert "cells/datasheets/udon_sc_hd__buf_8.md is not what its writer makes of the committed data" in bad
    assert any(b.startswith("README.md <!--fig ppa | buf_8 | fo4_ps-->") for b in bad)


def test_every_datasheet_states_its_devices_from_its_cdl_and_nowhere_else():
    assert dd.problems() == []
    assert dd.section(NRBL_IN).count("| nfet_01v8_lvt | W 0.42 / L 0.15 | CK | 1 | XIN |") == 1


def test_a_cdl_or_a_datasheet_changed_by_one_device_fails(tmp_path):
    cdl, sheets = tmp_path / "cdl", tmp_path / "sheets"
    shutil.copytree(dd.CDL_DIR, cdl)
    sheets.mkdir()
    shutil.copy(dd.SHEETS / f"{NRBL_IN}.md", sheets)
    assert dd.problems(sheets, cdl) == []
    f = cdl / f"{NRBL_IN}.cdl"
    f.write_text(f.read_text().replace("nfet_01v8_lvt w=0.42", "nfet_01v8 w=0.42"))
    assert dd.problems(sheets, cdl) == [f"{sheets / NRBL_IN}.md: the Devices section is not the one of "
                                        f"cells/cdl/{NRBL_IN}.cdl"]
    shutil.copy(dd.CDL_DIR / f"{NRBL_IN}.cdl", f)
    sheet = sheets / f"{NRBL_IN}.md"
    sheet.write_text(sheet.read_text() + "\nTwo nfet_01v8 (W 0.42 / L 0.15).\n")
    assert dd.problems(sheets, cdl) == [f"{sheet}: device model or size outside the Devices section: "
                                        "nfet_0, W 0, L 0"]


def test_sequential_sheets_quote_the_circuit_of_their_cdl():
    from characterization import seqppa
    from characterization.seqcells import select
    for s in select():
        assert seqppa.circuit(s.name) in (dd.SHEETS / f"{s.name}.md").read_text()


@pytest.mark.parametrize("name", list(yield_reports.RUNS))
def test_yield_report_is_its_digest_and_a_changed_digest_fails(name):
    md = (yield_reports.REPORTS / f"yield_{name}.md").read_text()
    d = json.loads((yield_reports.REPORTS / f"yield_{name}.json").read_text())
    assert yield_reports.markdown(name, d) == md
    d["fail"] += 1
    assert yield_reports.markdown(name, d) != md


@pytest.mark.slow
def test_yield_check_fails_on_a_committed_copy_changed_by_one_figure(tmp_path, monkeypatch):
    """The udon run of the CI stage's check (build/cells from the build stage) against a copy of the
    committed report with one cell's score changed."""
    for f in ("yield_udon.md", "yield_udon.json"):
        shutil.copy(yield_reports.REPORTS / f, tmp_path)
    monkeypatch.setattr(yield_reports, "REPORTS", tmp_path)
    assert yield_reports.main(["udon", "--check"]) == 0
    md = tmp_path / "yield_udon.md"
    md.write_text(re.sub(r"\| inv_1 \| (\d+)\.", lambda m: f"| inv_1 | {int(m.group(1)) + 1}.", md.read_text()))
    assert yield_reports.main(["udon", "--check"]) == 1
