"""cells/views/udon_sc_hd_seq.v: behavioural models of the sequential cells with specify blocks (CK->Q
paths, $setuphold, $width, $recrem for the reset) from the seq Liberty (min:typ:max = ff:tt:ss; delays at
the 7x7 table point (3, 3), constraints interpolated at the same slew), and the check: iverilog
-gspecify compiles them, and each model, driven by characterization.seqsim's sequence, gives the
event model's Q at the end of every quarter and keeps the old Q for a moment after each clock edge
(the path delay is applied). Icarus parses the timing checks but does not evaluate them (its warning
'Timing checks are not supported'); the check also compares every line of the file, path delays and
timing-check limits included, with what the Liberty in --lib-dir gives (differences()).
CLI: python -m characterization.seqverilog [--check] [--lib-dir DIR] [--out FILE]
"""
import argparse
import sys
from pathlib import Path

from udon_audit import kit
from udon_audit.errors import InputError

from . import bench, libformat
from .cellset import ROOT
from .seqcells import Seq, select
from .seqlib import LIB
from .seqsim import expected, stimulus

OUT = ROOT / "cells" / "views" / "udon_sc_hd_seq.v"
ORDER = ("ff_n40C_1v95", "tt_025C_1v80", "ss_100C_1v60")    # min : typ : max
MID = (3, 3)
SLEW_NS = 0.1224745       # the slew of MID, where constraints are read
QUARTER_NS = 5.0          # testbench step (longer than any ss delay)


def load_libs(lib_dir: Path) -> dict:
    libs = {}
    for corner in ORDER:
        f = Path(lib_dir) / f"{LIB}__{corner}.lib"
        if not f.exists():
            raise InputError(f"{f} is missing: run python -m characterization.seqlib")
        libs[corner] = libformat.read_cells(f)
    return libs


def _interp(idx, vals, x):
    k = 0 if x <= idx[1] else 1
    u = (x - idx[k]) / (idx[k + 1] - idx[k])
    return vals[k] + u * (vals[k + 1] - vals[k])


def constraint(libs, corner, cell, pin, rel, ttype, tables=("rise_constraint", "fall_constraint")) -> float:
    """Largest of the tables of one check at SLEW_NS (ns; 0 when negative: Verilog limits are >= 0)."""
    vals = []
    for (p, r, kind, t), (i1, i2, rows) in libs[corner][cell]["groups"].items():
        if (p, r, kind) != (pin, rel, ttype) or t not in tables:
            continue
        if len(i2) == 1:                         # min_pulse_width: 1-D over the related slew
            vals.append(_interp(i1, [x[0] for x in rows], SLEW_NS))
        else:
            col = [_interp(i2, row, SLEW_NS) for row in rows]
            vals.append(_interp(i1, col, SLEW_NS))
    if not vals:
        raise InputError(f"{cell}: no {ttype} of {pin} against {rel} in the {corner} Liberty")
    return max(0.0, max(vals))


def _mtm(libs, f):
    return ":".join(f"{f(c):.4f}" for c in ORDER)


def _delay(libs, cell, rel, table):
    return _mtm(libs, lambda c: libs[c][cell]["groups"][("Q", rel, _arc_type(libs[c][cell], rel), table)][2][MID[0]][MID[1]])


def _arc_type(lc, rel):
    return next(k for (p, r, k, _) in lc["groups"] if p == "Q" and r == rel and k in ("rising_edge", "clear", "combinational"))


def checks(s: Seq, libs) -> list:
    """(verilog text, (pin, related, timing type) per limit) of the model's timing checks."""
    cell = s.name
    def c(pin, rel, ttype, *tables):
        return _mtm(libs, lambda k: constraint(libs, k, cell, pin, rel, ttype, tables or ("rise_constraint", "fall_constraint")))
    edge = "negedge" if s.latch else "posedge"
    kind = "falling" if s.latch else "rising"
    out = [f"    $setuphold({edge} {s.clock}, D, {c('D', s.clock, f'setup_{kind}')}, {c('D', s.clock, f'hold_{kind}')}, notifier);"]
    if s.enable:
        out.append(f"    $setuphold(posedge {s.clock}, {s.enable}, {c(s.enable, s.clock, 'setup_rising')}, "
                   f"{c(s.enable, s.clock, 'hold_rising')}, notifier);")
    out.append(f"    $width(posedge {s.clock}, {c(s.clock, s.clock, 'min_pulse_width', 'rise_constraint')}, 0, notifier);")
    if not s.latch:
        out.append(f"    $width(negedge {s.clock}, {c(s.clock, s.clock, 'min_pulse_width', 'fall_constraint')}, 0, notifier);")
    if s.reset:
        out.append(f"    $recrem(posedge {s.reset}, posedge {s.clock}, {c(s.reset, s.clock, 'recovery_rising')}, "
                   f"{c(s.reset, s.clock, 'removal_rising')}, notifier);")
        out.append(f"    $width(negedge {s.reset}, {c(s.reset, s.reset, 'min_pulse_width')}, 0, notifier);")
    return out


def module(s: Seq, libs) -> str:
    cell = s.name
    ports = ", ".join(("Q",) + s.inputs)
    if s.latch:
        body = f"  always @* if ({s.clock}) IQ = D;\n"
        paths = [f"    (D +=> Q) = ({_delay(libs, cell, 'D', 'cell_rise')}, {_delay(libs, cell, 'D', 'cell_fall')});",
                 f"    (posedge {s.clock} => (Q +: D)) = ({_delay(libs, cell, s.clock, 'cell_rise')}, "
                 f"{_delay(libs, cell, s.clock, 'cell_fall')});"]
    else:
        nxt = f"{s.enable} ? D : IQ" if s.enable else "D"
        if s.reset:
            body = (f"  always @(posedge {s.clock} or negedge {s.reset})\n"
                    f"    if (!{s.reset}) IQ <= 1'b0; else IQ <= {nxt};\n")
        else:
            body = f"  always @(posedge {s.clock}) IQ <= {nxt};\n"
        paths = [f"    (posedge {s.clock} => (Q +: D)) = ({_delay(libs, cell, s.clock, 'cell_rise')}, "
                 f"{_delay(libs, cell, s.clock, 'cell_fall')});"]
        if s.reset:        # Q only falls on the reset: one delay, the Liberty's cell_fall (it has no cell_rise)
            paths.append(f"    (negedge {s.reset} => (Q +: {s.reset})) = ({_delay(libs, cell, s.reset, 'cell_fall')});")
    return (f"`celldefine\nmodule {cell} ({ports}\n`ifdef USE_POWER_PINS\n    , VPWR, VGND, VPB, VNB\n`endif\n);\n"
            f"  output Q;\n" + "".join(f"  input {p};\n" for p in s.inputs)
            + "`ifdef USE_POWER_PINS\n  inout VPWR, VGND, VPB, VNB;\n`endif\n"
            "  reg IQ, notifier;\n  buf (Q, IQ);\n" + body
            + "  always @(notifier) IQ <= 1'bx;   // a timing check violated: the state is unknown\n"
            "  specify\n" + "\n".join(paths + checks(s, libs)) + "\n  endspecify\nendmodule\n`endcelldefine\n\n")


def text_of(cells, libs) -> str:
    text = ("// udon_sc_hd sequential cells: behavioural models with path delays and timing checks (ns),\n"
            "// min:typ:max = ff_n40C_1v95 : tt_025C_1v80 : ss_100C_1v60 from cells/views/lib/udon_sc_hd_seq__*.lib\n"
            "// (delays at table point (3,3), constraints at 0.122 ns slews, negative limits as 0).\n"
            "// Generated by characterization/seqverilog.py.\n`timescale 1ns / 1ps\n\n")
    return text + "".join(module(s, libs) for s in cells)


def write(cells, lib_dir: Path, out: Path = OUT) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text_of(cells, load_libs(lib_dir)))
    return out


def differences(cells, model: Path, lib_dir: Path) -> list:
    """Lines of the model file that are not what the Liberty gives (delays, limits, anything else), each
    with its module."""
    want, have = text_of(cells, load_libs(lib_dir)).splitlines(), Path(model).read_text().splitlines()
    out, mod = [], "header"
    for k in range(max(len(want), len(have))):
        w, h = (want[k] if k < len(want) else "(end)"), (have[k] if k < len(have) else "(end)")
        mod = w.split()[1] if w.startswith("module ") else mod
        if w != h:
            out.append(f"{mod} line {k + 1}: '{h.strip()}' in {Path(model).name}, the Liberty gives '{w.strip()}'")
    return out


def testbench(cells) -> str:
    """Each cell driven by seqsim's quarters (clock at the quarter's start, other inputs at its middle):
    Q is compared with the event model at the end of each quarter, and right after each clock edge Q
    must still hold its old value (a path delay is in the model)."""
    q = QUARTER_NS
    lines, body, bad = ["`timescale 1ns / 1ps", "module tb;", "  integer bad = 0;"], [], []
    for k, s in enumerate(cells):
        v = stimulus(s)
        exp = expected(s, v)
        lines.append("  reg " + ", ".join(f"i{k}_{p}" for p in s.inputs) + f"; wire q{k};")
        lines.append(f"  {s.name} u{k} (.Q(q{k}), " + ", ".join(f".{p}(i{k}_{p})" for p in s.inputs) + ");")
        seq = [f"    // {s.name}"]
        seq += [f"    i{k}_{p} = {v[p][0]};" for p in s.inputs]
        for n in range(len(exp)):
            if n and v[s.clock][n] != v[s.clock][n - 1]:
                seq.append(f"    i{k}_{s.clock} = {v[s.clock][n]};")
                if exp[n - 1] is not None and v[s.clock][n] and not s.latch:
                    seq.append(f"    #0.001 if (q{k} !== 1'b{exp[n - 1]}) begin bad = bad + 1; "
                               f"$display(\"FAIL {s.name} quarter {n}: no delay after the edge\"); end")
                    seq.append(f"    #{q / 2 - 0.001:g};")
                else:
                    seq.append(f"    #{q / 2:g};")
            else:
                seq.append(f"    #{q / 2:g};")
            seq += [f"    i{k}_{p} = {v[p][n]};" for p in s.inputs if p != s.clock and (not n or v[p][n] != v[p][n - 1])]
            seq.append(f"    #{q / 2 - 0.01:g};")
            if exp[n] is not None:
                seq.append(f"    if (q{k} !== 1'b{exp[n]}) begin bad = bad + 1; "
                           f"$display(\"FAIL {s.name} quarter {n}: Q %b, expected {exp[n]}\", q{k}); end")
            seq.append("    #0.01;")
        body += seq
    return "\n".join(lines + ["  initial begin"] + body + ['    $display("BAD %0d", bad);', "    $finish;",
                                                            "  end", "endmodule", ""])


def check(cells, model: Path = OUT, lib_dir: Path = ROOT / "cells" / "views" / "lib") -> tuple:
    """(ok, message): every line is the Liberty's (differences()) and every model passes the testbench."""
    kit.require_tool("iverilog")
    diffs = differences(cells, model, lib_dir)
    ok, msg = bench.run_iverilog(model, testbench(cells))
    n = sum(sum(e is not None for e in expected(s, stimulus(s))) for s in cells)
    msg = (f"iverilog compiled {len(cells)} sequential models; {n} samples and every edge's delay as expected"
           if ok else msg)
    if diffs:
        return False, f"{len(diffs)} lines are not what the Liberty gives:\n" + "\n".join(diffs) + "\n" + msg
    return ok, ("every path delay and limit is the Liberty's; " if ok else "") + msg


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--lib-dir", type=Path, default=ROOT / "cells" / "views" / "lib")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--check", action="store_true", help="only check the existing file")
    a = ap.parse_args(argv)
    try:
        cells = select()
        if not a.check:
            print(f"wrote {write(cells, a.lib_dir, a.out)}")
        ok, msg = check(cells, a.out, a.lib_dir)
    except InputError as e:
        print(f"seqverilog: {e}", file=sys.stderr)
        return 2
    print(("PASS " if ok else "FAIL ") + msg)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
