"""Liberty read-back and compare (what CI's liberty stage relies on), on the committed files of
every family: each file equals itself, and a damaged copy differs exactly where it was damaged.
Quick: no tool runs."""
import re

import pytest

from characterization import libformat

LIB = libformat.Path(__file__).resolve().parent.parent / "cells" / "views" / "lib"


@pytest.mark.parametrize("fam", ["udon_sc_hd", "udon_sc_hd_clocking", "udon_sc_hd_nrbl"])
def test_committed_file_equals_itself(fam):
    f = LIB / f"{fam}__tt_025C_1v80.lib"
    cells = libformat.read_cells(f)
    assert cells and all(c["groups"] or c["pins"] or c["functions"] for c in cells.values())
    assert libformat.differences(f, f) == []


def _damage(src, dst, cell, pattern):
    """Halve the first number matched by pattern's group 1 after cell's start."""
    text = src.read_text()
    m = re.compile(pattern, re.S).search(text, text.index(f'cell ("{cell}")'))
    dst.write_text(text[:m.start(1)] + f"{float(m.group(1)) / 2:.10f}" + text[m.end(1):])
    return dst


def test_clkgen_second_output_is_compared(tmp_path):
    """Both clkgen outputs have arcs from CLK: a halved PHI2 delay is found (keyed by output pin)."""
    f = LIB / "udon_sc_hd_clocking__tt_025C_1v80.lib"
    text = f.read_text()
    phi2 = text.index('pin ("PHI2")', text.index('cell ("udon_sc_hd__clkgen2ph_1")'))
    m = re.compile(r'cell_rise \("del_1_7_7"\) \{.*?values\("([-0-9.]+)', re.S).search(text, phi2)
    bad = tmp_path / f.name
    bad.write_text(text[:m.start(1)] + f"{float(m.group(1)) / 2:.10f}" + text[m.end(1):])
    d = libformat.differences(bad, f)
    assert d == ["udon_sc_hd__clkgen2ph_1: pin PHI2: timing related_pin CLK timing_type combinational: cell_rise del_1_7_7: "
                 f"values: 1 of 49 entries differ, e.g. [0, 0] {float(m.group(1)) / 2:.6g} vs {float(m.group(1)):.6g}"], d


def test_nrbl_scalar_constraint_is_compared(tmp_path):
    f = LIB / "udon_sc_hd_nrbl__tt_025C_1v80.lib"
    bad = _damage(f, tmp_path / f.name, "udon_sc_hd__nrbl_stage",
                  r'min_pulse_width";\s*rise_constraint \(scalar\) \{ values \("([-0-9.]+)"')
    d = libformat.differences(bad, f)
    assert len(d) == 1 and d[0].startswith("udon_sc_hd__nrbl_stage: pin CK: timing related_pin CK timing_type "
                                          "min_pulse_width: rise_constraint scalar: values: 1 of 1 entries differ"), d
    assert libformat.compare_dirs([bad], LIB) == 1


def test_changed_function_is_found(tmp_path):
    f = LIB / "udon_sc_hd_clocking__tt_025C_1v80.lib"
    bad = tmp_path / f.name
    bad.write_text(f.read_text().replace('function : "(!CLK)"', 'function : "(CLK)"', 1))
    assert any("function" in x for x in libformat.differences(bad, f))


def _scale_entries(text, cell, pin, related, table, entries, scale):
    """text with the listed [index_1, index_2] entries of a table multiplied by scale (in the cell's pin's
    timing group of that related pin; not its last timing group)."""
    start = text.index("timing ()", text.index(f'pin ("{pin}")', text.index(f'cell ("{cell}")')))
    while f'related_pin : "{related}"' not in text[start:text.index("timing ()", start + 1)]:
        start = text.index("timing ()", start + 1)
    t = text.index(f"{table} (", start)
    v = text.index("values(", t)
    end = text.index(");", v)
    rows = re.findall(r'"([^"]*)"', text[v:end])
    grid = [[float(x) for x in r.split(",")] for r in rows]
    for a, b in entries:
        grid[a][b] *= scale
    body = ", \\\n".join('"' + ", ".join(f"{x:.10f}" for x in r) + '"' for r in grid)
    return text[:v] + "values(" + body + text[end:]


def test_every_entry_is_compared_off_the_diagonal_too(tmp_path):
    """Issue 22: eight entries off the diagonal of nand2_1's A->Y cell_rise halved are found and named."""
    f = LIB / "udon_sc_hd__tt_025C_1v80.lib"
    bad = tmp_path / f.name
    entries = [(0, 6), (6, 0), (1, 5), (5, 1), (2, 6), (6, 2), (5, 6), (6, 5)]
    bad.write_text(_scale_entries(f.read_text(), "udon_sc_hd__nand2_1", "Y", "A", "cell_rise", entries, 0.5))
    d = libformat.differences(bad, f)
    assert len(d) == 1 and d[0].startswith("udon_sc_hd__nand2_1: pin Y: timing related_pin A") \
        and "cell_rise del_1_7_7: values: 8 of 49 entries differ, e.g. [0, 6]" in d[0], d


def test_timing_sense_is_compared(tmp_path):
    f = LIB / "udon_sc_hd__tt_025C_1v80.lib"
    text = f.read_text()
    i = text.index('timing_sense : "negative_unate"', text.index('cell ("udon_sc_hd__nor2_1")'))
    bad = tmp_path / f.name
    bad.write_text(text[:i] + 'timing_sense : "positive_unate"' + text[i + len('timing_sense : "negative_unate"'):])
    d = libformat.differences(bad, f)
    assert d == ["udon_sc_hd__nor2_1: pin Y: timing related_pin A timing_type combinational: timing_sense: "
                 "positive_unate vs negative_unate"], d


@pytest.mark.parametrize("scale,differs", [(1.0011, True), (0.9989, True), (1.0009, False), (0.9991, False)])
def test_tolerance_is_one_per_mille_on_each_side(tmp_path, scale, differs):
    """One cell_rise entry 0.11 % off is found, 0.09 % is not, either way."""
    f = LIB / "udon_sc_hd__tt_025C_1v80.lib"
    bad = tmp_path / f.name
    bad.write_text(_scale_entries(f.read_text(), "udon_sc_hd__inv_1", "Y", "A", "cell_rise", [(3, 3)], scale))
    assert bool(libformat.differences(bad, f)) == differs


def test_sequential_constraints_and_leakage_are_compared(tmp_path):
    f = LIB / "udon_sc_hd_seq__ss_100C_1v60.lib"
    text = f.read_text()
    bad = tmp_path / f.name
    bad.write_text(_scale_entries(text, "udon_sc_hd__dfxtp_1", "Q", "CLK", "cell_rise",
                                  [(i, j) for i in range(7) for j in range(7)], 0.5))
    d = libformat.differences(bad, f)
    assert len(d) == 1 and d[0].startswith("udon_sc_hd__dfxtp_1: pin Q: timing related_pin CLK timing_type rising_edge: "
                                          "cell_rise del_1_7_7: values: 49 of 49"), d
    i = text.index("cell_leakage_power : ", text.index('cell ("udon_sc_hd__dfxtp_1")'))
    j = text.index(";", i)
    bad.write_text(text[:i] + f"cell_leakage_power : {float(text[i + 21:j]) * 1.01:.10f}" + text[j:])
    assert [x.split(":")[:2] for x in libformat.differences(bad, f)] == [["udon_sc_hd__dfxtp_1", " cell_leakage_power"]]


def test_a_missing_cell_is_named(tmp_path):
    f = LIB / "udon_sc_hd__tt_025C_1v80.lib"
    text = f.read_text()
    bad = tmp_path / f.name
    bad.write_text(text.replace('cell ("udon_sc_hd__inv_1")', 'cell ("udon_sc_hd__inv_x")', 1))
    assert libformat.differences(bad, f) == ["udon_sc_hd__inv_x: only in the first file", "udon_sc_hd__inv_1: only in the second file"]
