"""characterization.seqresim with ngspice on a copy of the committed tt Liberty damaged in many entries at once
(each damage in an entry of its own: issue 34's doubled internal power, a swapped edge and sense, exchanged and
mirrored constraint tables, the minimum written for a maximum, x2 and x0.5 elsewhere): every row of a damaged
entry fails, every other row of the same run passes, and the controls hold."""
import re

import pytest

from characterization import libformat, seqresim as R
from characterization.cellset import ROOT
from characterization.seqcells import default_source, select

TT = ROOT / "cells" / "views" / "lib" / "udon_sc_hd_seq__tt_025C_1v80.lib"
NUM = re.compile(r"-?\d+\.\d+(?:[eE][-+]?\d+)?")


def _block(text, start):
    """(start, end) of the group whose '{' follows start."""
    return start, text.index("{", start) + len(libformat._block(text, start)) + 2


def _groups(text, lo, hi, head):
    """Spans of the groups starting with head (a regex) inside text[lo:hi]."""
    out, pos = [], lo
    while (m := re.compile(head, re.M).search(text, pos, hi)) is not None:
        out.append(_block(text, m.start()))
        pos = out[-1][1]
    return out


class Lib:
    def __init__(self, text):
        self.text = text

    def cell(self, name):
        return _block(self.text, self.text.index(f'cell ("{name}")'))

    def pin(self, cell, pin):
        a, b = self.cell(cell)
        return next(s for s in _groups(self.text, a, b, rf'^\s*pin \("{pin}"\)'))

    def timing(self, cell, pin, ttype):
        a, b = self.pin(cell, pin)
        return next(s for s in _groups(self.text, a, b, r"^\s*timing \(\)") if f'"{ttype}"' in self.text[s[0]:s[1]])

    def edit(self, span, fn):
        a, b = span
        self.text = self.text[:a] + fn(self.text[a:b]) + self.text[b:]


def _scale(f):
    return lambda body: re.sub(r"values\([^;]*\);", lambda m: NUM.sub(lambda v: f"{float(v.group()) * f:.10f}", m.group()), body)


def _values(body, table):
    return re.search(rf"{table} \([^)]*\) \{{.*?values\(([^;]*)\);", body, re.S).group(1)


def _swap_tables(body):
    r, f = _values(body, "rise_constraint"), _values(body, "fall_constraint")
    return body.replace(r, "@R@").replace(f, r).replace("@R@", f)


def _mirror_tables(body):
    for t in ("rise_constraint", "fall_constraint"):
        v = _values(body, t)
        nums = NUM.findall(v)[::-1]
        body = body.replace(v, ", \\\n".join('"' + ", ".join(nums[k:k + 3]) + '"' for k in range(0, 9, 3)))
    return body


def _attr(name, fn):
    return lambda body: re.sub(rf"^(\s*{name} : )({NUM.pattern});", lambda m: m.group(1) + fn(float(m.group(2))) + ";",
                               body, count=1, flags=re.M)


def damaged_copy(path):
    """The damaged text and the coverage keys of every damaged entry."""
    L, hit = Lib(TT.read_text()), set()
    r, x = "udon_sc_hd__dfrtp_1", "udon_sc_hd__dfxtp_1"
    cells = R.read_library(TT)[3]
    # dfrtp_1: every internal power x2 (issue 34), the clear's sense, D's capacitance x2, setup tables exchanged,
    # hold tables mirrored, CLK's low pulse x0.5, recovery x2, removal x0.5, RESET_B's pulse x2, a leakage state x2,
    # cell_leakage_power x0.5, Q's max_transition the smallest transition, the setup's degrade 20 %
    a, b = L.cell(r)
    for s in reversed(_groups(L.text, a, b, r"^\s*internal_power \(\)")):
        L.edit(s, _scale(2.0))
    hit |= {(r, *e) for e in cells[r].entries if e[0] == "table" and e[3] == "internal_power"}
    L.edit(L.timing(r, "Q", "clear"), lambda t: t.replace('"positive_unate"', '"negative_unate"'))
    hit |= {(r, "table", "Q", "RESET_B", "clear", t) for t in ("cell_fall", "fall_transition")}
    L.edit(L.pin(r, "D"), _attr("capacitance", lambda v: f"{2 * v:.10f}"))
    hit.add((r, "attr", "D", "capacitance"))
    L.edit(L.timing(r, "D", "setup_rising"), _swap_tables)
    L.edit(L.timing(r, "D", "hold_rising"), _mirror_tables)
    hit |= {(r, "table", "D", "CLK", t, n) for t in ("setup_rising", "hold_rising") for n in ("rise_constraint", "fall_constraint")}
    L.edit(L.timing(r, "CLK", "min_pulse_width"),
           lambda t: t.replace(_values(t, "fall_constraint"), _scale(0.5)(f"values({_values(t, 'fall_constraint')});")[7:-2]))
    hit.add((r, "table", "CLK", "CLK", "min_pulse_width", "fall_constraint"))
    for ttype, f in (("recovery_rising", 2.0), ("removal_rising", 0.5)):
        L.edit(L.timing(r, "RESET_B", ttype), _scale(f))
        hit.add((r, "table", "RESET_B", "CLK", ttype, "rise_constraint"))
    L.edit(L.timing(r, "RESET_B", "min_pulse_width"), _scale(2.0))
    hit.add((r, "table", "RESET_B", "RESET_B", "min_pulse_width", "fall_constraint"))
    L.edit(L.cell(r), _attr("value", lambda v: f"{2 * v:.10f}"))
    hit.add((r, "leak", cells[r].leak[0][0]))
    L.edit(L.cell(r), _attr("cell_leakage_power", lambda v: f"{v / 2:.10f}"))
    hit.add((r, "attr", "", "cell_leakage_power"))
    low = min(v for t in cells[r].timing if t.pin == "Q" for n, tab in t.tables.items() if n.endswith("_transition")
              for v in tab.flat())
    L.edit(L.pin(r, "Q"), _attr("max_transition", lambda v: f"{low:.10f}"))
    hit.add((r, "attr", "Q", "max_transition"))
    L.edit(L.timing(r, "D", "setup_rising"), lambda t: t.replace("violation_delay_degrade_pct : 10.", "violation_delay_degrade_pct : 20."))
    hit.add((r, "attr", "D", "CLK setup_rising violation_delay_degrade_pct"))
    # dfxtp_1: CLK->Q on the falling edge, D's fall_capacitance x2, D's setup rise_constraint x0.5, CLK's high pulse x2
    L.edit(L.timing(x, "Q", "rising_edge"), lambda t: t.replace('"rising_edge"', '"falling_edge"'))
    hit |= {(x, "table", "Q", "CLK", "falling_edge", n) for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    L.edit(L.pin(x, "D"), _attr("fall_capacitance", lambda v: f"{2 * v:.10f}"))
    hit.add((x, "attr", "D", "fall_capacitance"))
    L.edit(L.timing(x, "D", "setup_rising"),
           lambda t: t.replace(_values(t, "rise_constraint"), _scale(0.5)(f"values({_values(t, 'rise_constraint')});")[7:-2]))
    hit.add((x, "table", "D", "CLK", "setup_rising", "rise_constraint"))
    L.edit(L.timing(x, "CLK", "min_pulse_width"),
           lambda t: t.replace(_values(t, "rise_constraint"), _scale(2.0)(f"values({_values(t, 'rise_constraint')});")[7:-2]))
    hit.add((x, "table", "CLK", "CLK", "min_pulse_width", "rise_constraint"))
    path.write_text(L.text)
    return hit


def test_damaged_copy_reads_back_with_each_damage(tmp_path):
    bad = tmp_path / TT.name
    hit = damaged_copy(bad)
    cells = R.read_library(bad)[3]
    r = cells["udon_sc_hd__dfrtp_1"]
    good = R.read_library(TT)[3]["udon_sc_hd__dfrtp_1"]
    assert r.power[("Q", "CLK")]["rise_power"].at(3, 3) == pytest.approx(2 * good.power[("Q", "CLK")]["rise_power"].at(3, 3))
    assert next(t for t in r.timing if t.ttype == "clear").sense == "negative_unate"
    su = lambda c: next(t for t in c.timing if t.ttype == "setup_rising").tables
    assert su(r)["rise_constraint"].vals == su(good)["fall_constraint"].vals
    ho = lambda c: next(t for t in c.timing if t.ttype == "hold_rising").tables["rise_constraint"]
    assert ho(r).at(0, 0) == ho(good).at(2, 2)
    assert r.leak[0][1] == pytest.approx(2 * good.leak[0][1]) and r.leak[1][1] == good.leak[1][1]
    assert {t.ttype for t in cells["udon_sc_hd__dfxtp_1"].timing if t.pin == "Q"} == {"falling_edge"}
    assert len(hit) == 27 and hit <= {(n, *e) for n, c in cells.items() for e in c.entries}


@pytest.mark.slow
def test_each_damaged_entry_fails_and_every_other_passes(tmp_path):
    bad = tmp_path / TT.name
    hit = damaged_copy(bad)
    cells = select(["dfrtp_1", "dfxtp_1"])
    res = R.resim(cells, bad, "tt", default_source(cells))
    rows = [x for x in res["rows"] if x["cell"]]
    # D's capacitance no longer the mean of its rise and fall capacitance: that rule fails beside fall_capacitance
    also = {("udon_sc_hd__dfxtp_1", "D capacitance = the mean of its rise and fall capacitance")}
    wrong = [(x["cell"], x["what"], x["note"]) for x in rows
             if x["ok"] == (any((x["cell"], *c) in hit for c in x["covers"]) or (x["cell"], x["what"]) in also)]
    assert not wrong, wrong
    assert {(x["cell"], *c) for x in rows if not x["ok"] and (x["cell"], x["what"]) not in also for c in x["covers"]} == hit
    assert R.control_failures(res["rows"]) == []
