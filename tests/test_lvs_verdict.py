"""LVS verdicts: netgen's report read in full (a subcell's property errors fail a hierarchical match), the CDL's
declared port order (netgen pairs pins by name), and the c-lvs1 runner's input checks."""
import json

import pytest

from cells import catalog
from flow import lvs_case, signoff_layout
from udon_audit import eda
from udon_audit.errors import InputError

INV = "udon_sc_hd__inv_1"
TOP = """
.subckt top a y VGND VPWR
X1 a m VGND VGND VPWR VPWR udon_sc_hd__inv_1
X2 m y VGND VGND VPWR VPWR udon_sc_hd__inv_1
.ends
"""


def _netgen(tmp_path, damage, cell):
    """netgen on the committed inv_1 CDL (as 'layout') against a copy with one text damage, in a two-instance
    hierarchy; cell: the top compared ('top' or the inv_1 itself)."""
    src = (signoff_layout.CDL_DIR / f"{INV}.cdl").read_text()
    lay, ref = tmp_path / "lay.spice", tmp_path / "ref.spice"
    lay.write_text(src + TOP)
    old, new = damage
    assert old in src
    ref.write_text(src.replace(old, new) + TOP)
    return eda.netgen_lvs(lay, cell, ref, cell)


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["top", INV])
def test_property_error_fails_flat_and_hierarchical(tmp_path, cell):
    ok = _netgen(tmp_path, ("w=0.65", "w=0.65"), cell)
    assert ok.match and ok.final == "Circuits match uniquely."
    for damage in (("w=0.65", "w=0.66"), ("w=1 l=0.15", "w=1 l=0.152")):
        r = _netgen(tmp_path, damage, cell)
        assert "Final result: Circuits match uniquely." in r.report      # netgen's own final line says match
        assert not r.match and f"property errors in {INV}" in r.final, r.final


@pytest.mark.slow
def test_subcell_mismatch_fails(tmp_path):
    r = _netgen(tmp_path, ("XMP0 Y A VPWR", "XMP0 Y VGND VPWR"), "top")
    assert not r.match and f"{INV}: Netlists do not match." in r.final


def test_report_without_a_compared_subcircuit_or_final_fails():
    assert eda.lvs_verdict("Final result: Circuits match uniquely.\n") == (
        False, "Circuits match uniquely.; no subcircuit compared")
    assert not eda.lvs_verdict("Circuit 1: x |Circuit 2: x\nNetlists match uniquely.\n")[0]
    assert not eda.lvs_verdict("")[0]
    two = "Netlists match uniquely.\nFinal result: Circuits match uniquely.\n"
    assert eda.lvs_verdict(two)[0] and not eda.lvs_verdict(two + two)[0]      # two final results: not one run


def test_property_errors_named_without_a_subcell_block_fail():
    text = "Netlists match uniquely.\nFinal result: Circuits match uniquely.\nProperty errors were found.\n"
    assert eda.lvs_verdict(text) == (False, "Circuits match uniquely.; property errors")


@pytest.mark.parametrize("name", sorted(catalog.CELLS))
def test_every_cdl_holds_its_declared_port_order_and_a_swap_fails(tmp_path, name):
    cdl = signoff_layout.CDL_DIR / f"{name}.cdl"
    assert signoff_layout.port_order(name, cdl) == []
    ports = list(catalog.CELLS[name].ports)
    for i, j in ((0, 1), (0, len(ports) - 1), (len(ports) - 2, len(ports) - 1)):
        swapped = ports.copy()
        swapped[i], swapped[j] = swapped[j], swapped[i]
        bad = tmp_path / cdl.name
        bad.write_text(cdl.read_text().replace(f".subckt {name} {' '.join(ports)}", f".subckt {name} {' '.join(swapped)}"))
        assert signoff_layout.port_order(name, bad) == [
            f"port order: .subckt lists {' '.join(swapped)}, declared {' '.join(ports)}"]
        if "* Ports:" in cdl.read_text():       # the comment alone damaged
            bad.write_text(cdl.read_text().replace(f"* Ports: {' '.join(ports)}", f"* Ports: {' '.join(swapped)}"))
            assert len(signoff_layout.port_order(name, bad)) == 1


def test_lvs_case_input_errors(tmp_path, capsys):
    f = tmp_path / "damages.json"
    bad = [{"damages": []}, {"about": "x"},
           {"damages": [{"id": "a", "file": "cells/cdl/udon_sc_hd__inv_1.cdl", "from": "w=0.99", "to": "w=1",
                         "expect": "LVS fails (cell)"}]},
           {"damages": [{"id": "a", "file": "README.md", "from": "udon", "to": "x", "expect": "LVS fails (cell)"}]}]
    for d in bad:
        f.write_text(json.dumps(d))
        with pytest.raises(InputError):
            lvs_case.load(tmp_path)
        assert lvs_case.main(["--case", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == len(bad) and "holds no entry" in err[0] and "occurs 0 times" in err[2]


def test_the_fixture_case_reads():
    ids = [d["id"] for d in lvs_case.load(lvs_case.ROOT / "tests" / "fixtures" / "cases" / "c-lvs1")]
    assert ids == ["w-past-tolerance", "l-past-tolerance", "ports-swapped"]


@pytest.mark.slow
def test_a_match_with_symmetries_is_clean_and_its_property_errors_are_not(tmp_path):
    """A multi-finger cell's parallel fingers are interchangeable: netgen says 'Netlists match with 3
    symmetries.' for o21ai_2, a match; with a W damage '... with 3 symmetries with property errors.'."""
    name = "udon_sc_hd__o21ai_2"
    src = (signoff_layout.CDL_DIR / f"{name}.cdl").read_text()
    lay, ref = tmp_path / "lay.spice", tmp_path / "ref.spice"
    lay.write_text(src)
    ref.write_text(src)
    ok = eda.netgen_lvs(lay, name, ref, name)
    assert "Netlists match with 3 symmetries." in ok.report and ok.match
    ref.write_text(src.replace("w=0.65", "w=0.70", 1))    # one finger of two in parallel: 3.8 % on their sum
    bad = eda.netgen_lvs(lay, name, ref, name)
    assert not bad.match and "Netlists match with 3 symmetries with property errors." in bad.final
