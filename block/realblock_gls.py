"""Gate-level simulation of a routed block against its RTL (Icarus Verilog).

One testbench per design applies the stated input pairs at the stated clock; it runs once on the RTL and once
on ORFS's routed netlist (6_final.v) with the cells' Verilog models (ours: specify paths, and the SDF that
OpenSTA wrote from the routed SPEF at tt; the kit's: functional models, unit delay). Pass: both runs print a
result for every pair, the same results, each equal to gcd(a, b) computed here.
"""
import math
import random
import re
import subprocess
from pathlib import Path

from udon_audit import kit

from . import realblock_views

ROOT = Path(__file__).resolve().parent.parent
FLOW_GCD = "designs/src/gcd/gcd.v"
# edge cases, Euclid's textbook pairs, the longest Fibonacci chain in 16 bits, a long subtraction run,
# then 16 seeded random pairs
PAIRS = [(0, 0), (0, 7), (7, 0), (1, 1), (12, 18), (18, 12), (1071, 462), (270, 192), (46368, 28657),
         (65535, 65535), (65535, 3), (40000, 1)]
PAIRS += [(r.randrange(1, 1 << 16), r.randrange(1, 1 << 16)) for r in [random.Random(14)] for _ in range(16)]
LIMIT = 70000                                   # clock cycles per pair before giving up


def period_ns(design: str) -> float:
    sdc = (ROOT / "block" / design / "constraint.sdc").read_text()
    return float(re.search(r"^set clk_period ([0-9.]+)", sdc, re.M).group(1))


def _pairs_init() -> str:
    return "".join(f"    A[{k}] = 16'd{a}; B[{k}] = 16'd{b};\n" for k, (a, b) in enumerate(PAIRS))


def testbench(design: str, period: float, sdf: Path | None) -> str:
    n = len(PAIRS)
    head = (f"`timescale 1ns / 1ps\nmodule tb;\n  reg [15:0] A [0:{n - 1}];\n  reg [15:0] B [0:{n - 1}];\n"
            "  integer k, cycles;\n")
    ann = f'    $sdf_annotate("{sdf}", dut);\n' if sdf else ""
    if design == "gcdstep":
        return head + (
            "  reg [15:0] a, b;\n  wire [15:0] a_next, b_next;\n  wire is_b_zero, is_a_lt_b;\n"
            "  gcd_step dut (.a(a), .b(b), .a_next(a_next), .b_next(b_next), .is_b_zero(is_b_zero),"
            " .is_a_lt_b(is_a_lt_b));\n  initial begin\n" + ann + _pairs_init() +
            f"    for (k = 0; k < {n}; k = k + 1) begin\n"
            f"      a = A[k]; b = B[k]; cycles = 0; #{period};\n"
            f"      while (is_b_zero !== 1'b1 && cycles < {LIMIT}) begin a = a_next; b = b_next; #{period};"
            " cycles = cycles + 1; end\n"
            '      $display("RESULT %0d %0d %0d %0d", A[k], B[k], a, cycles);\n'
            "    end\n    $finish;\n  end\nendmodule\n")
    return head + (
        "  reg clk = 0, reset = 1, req_val = 0, resp_rdy = 0;\n  reg [31:0] req_msg = 0;\n"
        "  wire req_rdy, resp_val;\n  wire [15:0] resp_msg;\n"
        "  gcd dut (.clk(clk), .req_msg(req_msg), .req_rdy(req_rdy), .req_val(req_val), .reset(reset),"
        " .resp_msg(resp_msg), .resp_rdy(resp_rdy), .resp_val(resp_val));\n"
        f"  always #{period / 2} clk = ~clk;\n  initial begin\n" + ann + _pairs_init() +
        "    repeat (3) @(negedge clk);\n    reset = 0;\n"
        f"    for (k = 0; k < {n}; k = k + 1) begin\n"
        "      @(negedge clk); while (req_rdy !== 1'b1) @(negedge clk);\n"
        "      req_msg = {A[k], B[k]}; req_val = 1;\n      @(negedge clk); req_val = 0; resp_rdy = 1; cycles = 0;\n"
        f"      while (resp_val !== 1'b1 && cycles < {LIMIT}) begin @(negedge clk); cycles = cycles + 1; end\n"
        '      $display("RESULT %0d %0d %0d %0d", A[k], B[k], resp_msg, cycles);\n'
        "      @(negedge clk); resp_rdy = 0;\n    end\n    $finish;\n  end\nendmodule\n")


def models(platform: str) -> tuple:
    """(Verilog files, iverilog defines) of the cells."""
    if platform == "sky130hd":
        v = kit.sc_hd() / "verilog"
        return [v / "primitives.v", v / "sky130_fd_sc_hd.v"], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    extra = realblock_views.OUT / f"{realblock_views.LIB_NAME}.v"
    files = sorted(f for f in (ROOT / "cells" / "views").glob("udon_sc_hd*.v") if "_nrbl" not in f.name)
    return files + ([extra] if extra.is_file() else []), []


def rtl(design: str) -> list:
    if design == "gcdstep":
        return [ROOT / "block" / "gcdstep" / "gcd_step.v"]
    return [kit.flow_home() / FLOW_GCD]


def simulate(sources: list, defines: list, tb: str, work: Path, name: str) -> tuple:
    """(results [(a, b, g, cycles)], log) of one run."""
    work.mkdir(parents=True, exist_ok=True)
    (work / f"tb_{name}.v").write_text(tb)
    exe = work / f"sim_{name}"
    p = subprocess.run([kit.require_tool("iverilog"), "-gspecify", "-o", str(exe), *defines,
                        *map(str, sources), str(work / f"tb_{name}.v")], capture_output=True, text=True)
    log = p.stdout + p.stderr
    if p.returncode != 0:
        return [], log
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=1800)
    log += r.stdout + r.stderr
    (work / f"{name}.log").write_text(log)
    return [tuple(map(int, m)) for m in re.findall(r"^RESULT (\d+) (\d+) (\d+) (\d+)$", r.stdout, re.M)], log


def plain_names(verilog: str, sdf: str) -> tuple:
    """(verilog, sdf) with every escaped instance name made a plain identifier in both, the same way:
    Icarus reads an SDF name such as ctrl\\.state\\.out\\[0\\]\\$_DFF_P_ as a path through a scope `ctrl`
    ("Cannot find ctrl in scope") and leaves the cell's delays unannotated."""
    names = {re.sub(r"\\(.)", r"\1", m) for m in re.findall(r"\(INSTANCE ((?:[^\s()\\]|\\.)*\\.(?:[^\s()\\]|\\.)*)\)", sdf)}
    taken = set(re.findall(r"\b\w+\b", verilog))
    plain = {}
    for n in sorted(names):
        p = "esc_" + re.sub(r"\W", "_", n)
        while p in taken:
            p += "_"
        taken.add(p)
        plain[n] = p
    for n, p in plain.items():
        verilog = verilog.replace(f"\\{n} ", f"{p} ")
        sdf = sdf.replace(re.sub(r"(\W)", r"\\\1", n), p)
    return verilog, sdf


def slower_as_typical(sdf: str) -> str:
    """OpenSTA writes (min::max); Icarus reads the typical value: the max (the slower) as typical."""
    return re.sub(r"([-0-9.]+)::([-0-9.]+)", r"\1:\2:\2", sdf)


def without_timingchecks(sdf: str) -> tuple:
    """(sdf without its TIMINGCHECK groups, how many): Icarus does not read them ("TIMINGCHECK not
    supported"); the cell models check setup, hold and width themselves ($setuphold, $width in their
    specify blocks, limits from our Liberty)."""
    out, n, i = [], 0, 0
    for m in re.finditer(r"\(TIMINGCHECK\b", sdf):
        if m.start() < i:
            continue
        depth, k = 0, m.start()
        for k in range(m.start(), len(sdf)):
            depth += {"(": 1, ")": -1}.get(sdf[k], 0)
            if depth == 0:
                break
        out.append(sdf[i:m.start()])
        i, n = k + 1, n + 1
    return "".join(out) + sdf[i:], n


def run(design: str, platform: str, routed_v: Path, sdf: Path | None, work: Path, period: float | None = None) -> tuple:
    """(pass, figures) for the step table; at the design's clock unless period (ns) is given."""
    period = period or period_ns(design)
    use_sdf, checks = (sdf if platform == "udon_sc_hd" else None), 0
    ref, ref_log = simulate(rtl(design), [], testbench(design, period, None), work, "rtl")
    cells, defines = models(platform)
    if use_sdf:
        work.mkdir(parents=True, exist_ok=True)
        text = slower_as_typical(use_sdf.read_text())
        netlist, text = plain_names(routed_v.read_text(), text)
        text, checks = without_timingchecks(text)
        use_sdf, routed_v = work / use_sdf.name, work / routed_v.name
        use_sdf.write_text(text)
        routed_v.write_text(netlist)
    got, log = simulate([*cells, routed_v], defines, testbench(design, period, use_sdf), work, "routed")
    want = [(a, b, math.gcd(a, b)) for a, b in PAIRS]
    wrong = [g for g, w in zip(got, want) if g[:3] != w or g[3] >= LIMIT]
    # Icarus cannot annotate INTERCONNECT (wire) delays ("Could not find intermodpath"); any other SDF
    # message (a cell delay not annotated) fails the run
    sdf_msgs = re.findall(r"SDF (?:WARNING|ERROR): \S+: (.*)", log)
    interconnect = sum(m == "Could not find intermodpath!" for m in sdf_msgs)
    other = sorted(set(m for m in sdf_msgs if m != "Could not find intermodpath!"))
    ok = len(got) == len(ref) == len(PAIRS) and got == ref and not wrong and not other
    return ok, {"pairs": len(PAIRS), "rtl_results": len(ref), "routed_results": len(got),
                "routed_equals_rtl": got == ref, "wrong": wrong[:3], "period_ns": period,
                "sdf": str(use_sdf) if use_sdf else None,
                "sdf_iopaths": len(re.findall(r"\(IOPATH", use_sdf.read_text())) if use_sdf else 0,
                "sdf_interconnects_not_annotated": interconnect, "sdf_other_messages": other[:3],
                "sdf_timingchecks_left_to_the_models": checks,
                "cycles": sum(g[3] for g in got), "errors": [] if got else [(ref_log + log).strip()[-300:]]}
