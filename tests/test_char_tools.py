"""Characterization with the tools: function check, Liberty (sta), resim and Verilog, each shown
to fail on a damaged copy. Our cells are built into tmp_path by cells.build."""
import re
import subprocess
import sys

import pytest

from characterization import functional, libformat, liberty, resim, stacheck, verilog
from characterization.cellset import ROOT, our_cells
from characterization.corners import corner
from udon_audit import eda

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    subprocess.run([sys.executable, "-m", "cells.build", "--out", str(out)], cwd=ROOT, check=True,
                   capture_output=True)
    return out / "udon_sc_hd.gds"


@pytest.fixture(scope="module")
def buf_1(built, tmp_path_factory):
    cell = our_cells()["buf_1"]
    net = eda.magic_extract(built, cell.name, tmp_path_factory.mktemp("x") / "buf_1.spice", "pex")
    return cell, net


def _swap_pins(text, a, b):
    """The layout's two pin labels swapped: nodes a and b (and their pex sub-nodes a.t0 ...) trade
    names everywhere below the .subckt line, so port a now sits on b's net."""
    head, body = text.split("\n", 1) if text.startswith(".subckt") else text.split("\n.subckt", 1)
    def swap(tok):
        name, dot, rest = tok.partition(".")
        return {a: b, b: a}.get(name, name) + dot + rest if name in (a, b) else tok
    lines = []
    for ln in body.split("\n"):
        t = ln.split(" ")
        lines.append(" ".join(t[:1] + [swap(x) for x in t[1:]]) if ln[:1] in "XRC" else ln)
    return head + ("\n" if text.startswith(".subckt") else "\n.subckt") + "\n".join(lines)


def _cut_inner_node(text):
    """Disconnect the gate of the first output-stage device from the inner node (rename it)."""
    inner = re.search(r"\b(a_\d+_\d+)\b", text).group(1)
    m = re.search(rf"^(X\S+ \S+ ){inner}(\.\w+)? ", text, re.M)   # a device whose gate is the inner node
    assert m, "no device with its gate on the inner node"
    return text[:m.start()] + m.group(1) + "cut_node " + text[m.end():]


def test_function_passes_at_tt_and_ss(buf_1):
    cell, net = buf_1
    results = functional.check_corners([(cell, net)], ("tt", "ss"))
    assert [r["ok"] for r in results] == [True, True]
    assert all(len(r["rows"]) == 3 and len(r["delays"]) == 2 for r in results)
    assert all(20 < d["delay_ps"] < 500 for r in results for d in r["delays"])


@pytest.mark.parametrize("damage", ["swap_A_X", "cut_inner"])
def test_function_fails_on_damaged_netlist(buf_1, tmp_path, damage):
    cell, net = buf_1
    text = net.read_text()
    bad = _swap_pins(text, "A", "X") if damage == "swap_A_X" else _cut_inner_node(text)
    assert bad != text
    f = tmp_path / "bad.spice"
    f.write_text(bad)
    try:
        r = functional.check_function(cell, f, "tt")
    except eda.ToolFailed:
        return                                  # fail closed counts as failing
    assert not r["ok"]


@pytest.fixture(scope="module")
def lib_tt(buf_1, tmp_path_factory):
    """buf_1 and inv_1 characterized at tt into a temporary Liberty file."""
    cells = [buf_1[0], our_cells()["inv_1"]]
    out = tmp_path_factory.mktemp("lib")
    per_corner, secs = liberty.run_set(cells, ["tt_025C_1v80"])
    return cells, liberty.write(per_corner, out)[0]


def test_sta_reads_liberty_and_rejects_a_broken_copy(lib_tt, tmp_path):
    cells, lib = lib_tt
    ok, msg = stacheck.check(lib)
    assert ok, msg
    bad = tmp_path / lib.name
    bad.write_text(lib.read_text().replace('"table_lookup"', '"table_lookupx"').replace("values(\"0.", "values(\"x0.", 1))
    ok, msg = stacheck.check(bad)
    assert not ok and "Warning" in msg


def _halve_cell_rise(text, cell):
    start = text.index(f'cell ("{cell}")')
    m = re.compile(r'cell_rise \("del_1_7_7"\) \{.*?values\((.*?)\);', re.S).search(text, start)
    halved = re.sub(r"[-0-9.]+\d", lambda x: f"{float(x.group(0)) / 2:.10f}", m.group(1))
    return text[:m.start(1)] + halved + text[m.end(1):]


def test_resim_passes_and_fails_on_halved_delay(lib_tt, tmp_path):
    cells, lib = lib_tt
    c = corner("tt")
    good = resim.resim(cells, lib, "tt")
    assert all(r["ok"] for r in good), good
    assert all(x["err"] < 0.02 for r in good for x in r["rows"])
    bad = tmp_path / lib.name
    bad.write_text(_halve_cell_rise(lib.read_text(), cells[0].name))
    r = resim.resim_cell(cells[0], libformat.read_cells(bad), c)
    assert not r["ok"]
    assert [x["table"] for x in r["rows"] if not x["ok"]] == ["cell_rise"]


def test_verilog_model_compiles_and_matches(lib_tt, tmp_path):
    cells, lib = lib_tt
    model = verilog.write(cells, lib.parent, tmp_path / "m.v")
    ok, msg = verilog.check(cells, model)
    assert ok, msg
    assert "(A +=> X) = (" in model.read_text()
    bad = tmp_path / "bad.v"
    bad.write_text(model.read_text().replace("assign X = A;", "assign X = ~A;", 1))
    ok, msg = verilog.check(cells, bad)
    assert not ok and "FAIL" in msg
    bad.write_text(model.read_text().replace("endspecify", "endspecifyy", 1))
    ok, msg = verilog.check(cells, bad)
    assert not ok and msg.startswith("iverilog")
