"""The sequential Liberty's CI check (characterization.seqlib --check): libformat.differences names every
kind of damage to a committed sequential file by cell, pin, group and attribute and passes the file itself;
the seeds come from the committed values; a seeded constraint search gives the whole bisection's value
exactly, and a seed moved off its bracket does not hold (slow: ngspice)."""
import re

import pytest

from characterization import libformat, seqchar, seqcells, seqlib, seqtests, seqwave
from characterization.cellset import ROOT
from characterization.corners import corner

SS = ROOT / "cells" / "views" / "lib" / f"{seqlib.LIB}__ss_100C_1v60.lib"


def _cell(text, name):
    """(start, end) of one cell group in a Liberty text."""
    i = text.index(f'    cell ("udon_sc_hd__{name}")')
    j = text.find("\n    cell (", i + 1)
    return i, (j + 1 if j > 0 else text.rindex("}"))


def _damaged(tmp_path, how):
    text = SS.read_text()
    i, j = _cell(text, "dfxtp_1")
    cell = how(text[i:j])
    assert cell != text[i:j]
    f = tmp_path / SS.name
    f.write_text(text[:i] + cell + text[j:])
    return libformat.differences(SS, f)


def _halve_clk_q_cell_rise(cell):
    k = cell.index("cell_rise", cell.index('pin ("Q")'))
    e = cell.index("}", k)
    table = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group(0)) / 2:.10f}", cell[cell.index("values(", k):e])
    return cell[:cell.index("values(", k)] + table + cell[e:]


def _bump_setup_entry(cell):
    k = cell.index("values(", cell.rindex("rise_constraint", 0, cell.index('timing_type : "setup_rising"')))
    v = re.search(r"\d+\.\d+", cell[k:])
    return cell[:k + v.start()] + f"{float(v.group(0)) + 0.002:.10f}" + cell[k + v.end():]


DAMAGES = {   # damage -> what the line must name
    "clk_q_cell_rise_halved": (_halve_clk_q_cell_rise, "pin Q: timing related_pin CLK timing_type rising_edge: cell_rise"),
    "setup_entry": (_bump_setup_entry, "pin D: timing related_pin CLK timing_type setup_rising: rise_constraint"),
    "timing_sense": (lambda c: c.replace('timing_sense : "non_unate"', 'timing_sense : "positive_unate"', 1), "timing_sense"),
    "timing_type": (lambda c: c.replace('"hold_rising"', '"hold_falling"', 1), "hold_falling: only in the second"),
    "leakage": (lambda c: re.sub(r"(value : )([0-9.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.01:.10f}", c, 1),
                "leakage_power when"),
    "ff_group": (lambda c: c.replace('next_state : "D"', 'next_state : "!D"'), "next_state"),
    "pin_cap": (lambda c: re.sub(r"(rise_capacitance : )([0-9.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.1:.10f}", c, 1),
                "pin CLK: rise_capacitance"),
    "clock_power": (lambda c: c.replace("values(\"", "values(\"9", 1), "pin CLK: internal_power: fall_power"),
    "missing_cell": (lambda c: "", "udon_sc_hd__dfxtp_1: only in the first"),
}


def test_differences_pass_the_committed_files():
    for c in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "ss_n40C_1v60"):
        f = SS.with_name(f"{seqlib.LIB}__{c}.lib")
        assert libformat.differences(f, f) == []


@pytest.mark.parametrize("damage", DAMAGES)
def test_differences_name_each_damage(tmp_path, damage):
    how, named = DAMAGES[damage]
    lines = _damaged(tmp_path, how)
    assert len(lines) >= 1 and any(named in x for x in lines), lines
    assert all("udon_sc_hd__dfxtp_1" in x for x in lines), lines


def test_seeds_are_the_committed_values_brackets():
    s = seqcells.SEQ["dfxtp_1"]
    groups = libformat.read_cells(SS)[s.name]["groups"]
    seeds = seqchar.seeds_from(s, corner("ss").vdd, groups)
    assert len(seeds) == len(seqtests.searches(s, corner("ss").vdd))
    for x in seqtests.searches(s, corner("ss").vdd):
        rows = groups[(x.pin, x.related, x.ttype, x.table)][2]
        t = rows[x.index[0]][x.index[1] if len(x.index) == 2 else 0]
        assert seeds[x.tag] < t * 1e3 <= seeds[x.tag] + 1 or (x.lo_may_pass and seeds[x.tag] == round(t * 1e3)), x.tag


@pytest.mark.slow
def test_seeded_search_gives_the_bisection_value_and_a_moved_seed_does_not_hold():
    s = seqcells.SEQ["dfrtp_1"]
    c = corner("tt")
    x = next(y for y in seqtests.searches(s, c.vdd) if y.ttype == "setup_rising" and y.index == (1, 1) and y.variant == 1)
    lo, hi = x.bounds
    found = seqchar._outcome(x, seqchar.eda.ngspice(seqchar._head(s, seqcells.netlist(s, "cdl"), c)
                                                     + seqchar._control(seqchar._search_lines(x))), None)
    assert found[0] == "value"
    k = seqchar.seeds_from(s, c.vdd, {(x.pin, x.related, x.ttype, x.table): ((), (), [[0.0] * 3, [0.0, found[1], 0.0], [0.0] * 3])})[x.tag]
    lines = sum((seqwave.seeded(f"{x.tag}{n}", x.run, seed, hi, x.limit) for n, seed in enumerate((k, k + 2, k - 2))), [])
    log = seqchar.eda.ngspice(seqchar._head(s, seqcells.netlist(s, "cdl"), c) + seqchar._control(lines))
    got = [seqwave.seeded_result(seqchar.eda.parse_meas(log, seqwave.names(f"{x.tag}{n}", True)), f"{x.tag}{n}", lo)
           for n in range(3)]
    assert got[0][0] == "value" and got[0][1] * 1e9 == found[1], (found, got)      # the same number, not a near one
    assert got[1:] == [("below", None), ("unknown", None)], got
