"""The CI sign-off run: `make test` calls this; `.ci/run` calls `make test`.

Stages run in order as subprocesses (each one a command a person can run alone), each timed.
Per-cell stages write JSON that feeds the summary table (cell x DRC/LVS/sim/check/yield).
The last line is 'N passed, N failed' over all stages and all per-cell verdicts.

    python -m flow.ci [--only STAGE ...] [--skip STAGE ...]
"""
import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
B = ROOT / "build"
CI = B / "ci"
PY = sys.executable
J = str(len(os.sched_getaffinity(0)))   # the cores this run may use, not the machine's
GDS = str(B / "cells" / "udon_sc_hd.gds")


def case(name: str) -> Path:
    """An issue's case: ../shared/cases/<name> where that folder is beside the project (the issues point there),
    else the copy in tests/fixtures/cases/<name>."""
    shared = ROOT.parent / "shared" / "cases" / name
    return shared if shared.is_dir() else ROOT / "tests" / "fixtures" / "cases" / name
LEF = str(ROOT / "cells" / "views" / "udon_sc_hd.lef")

# name, command, what it proves
STAGES = [
    ("unit", [PY, "-m", "flow.testqueue", "--jobs", J, "--groups", "-m", "not slow", "tests"],
     "quick unit tests (the modules in as many pytest processes as the run has cores)"),
    ("build", [PY, "-m", "cells.build", "--out", str(B / "cells"), "--check-committed"],
     "every cell rebuilt from source; committed LEF equals the regenerated one"),
    ("layout", [PY, "-m", "flow.signoff_layout", "--gds", GDS, "--work", str(B / "signoff"), "-j", J,
                "--json", str(CI / "layout.json")],
     "Magic full DRC + KLayout deck between taps and on abutment arrays; netgen LVS vs CDL; XOR vs kit"),
    ("check", [PY, "-m", "udon_audit", "check", "--platform", "sky130hd", "--lef", LEF, "--gds", GDS,
               "--jobs", J, "--json", str(CI / "check.json")],
     "udon-audit check on every cell"),
    ("yield", ["bash", "-c", f"{PY} -m udon_audit yield --strict --gds {GDS} --lef {LEF} --json {CI}/yield.json; r1=$?; "
               f"{PY} -m flow.cuts_case --gds {GDS} --lef {LEF} --case {case('c-cuts1')} --json {CI}/cuts_case.json; r2=$?; "
               f"{PY} -m flow.cuts_case --gds {GDS} --lef {LEF} --case {case('c-cuts2')} --work {B}/cuts_case2 "
               f"--json {CI}/cuts_case2.json; exit $((r1 | r2 | $?))"],
     "udon-audit yield --strict on every cell (score and no avoidable single cut); cases c-cuts1 and c-cuts2: each "
     "contact left with one cut where more fitted (in line or diagonal) fails the gate, naming the cell and the cut, "
     "and scores lower"),
    ("figures", [PY, "-m", "flow.figures", "--check"],
     "the yield reports equal a fresh run of their commands; README figures, reports and datasheets made from "
     "committed data (reports, Liberty, CDL, LEF) equal what that data gives"),
    ("sim", ([PY, "-m", "characterization.functional", "--json", f"{CI}/sim.json"],
             [PY, "-m", "characterization.clkgen", "--corners", "tt", "ss", "--json", f"{CI}/sim_clkgen.json"],
             [PY, "-m", "characterization.tie", "--corners", "tt", "ss", "--json", f"{CI}/sim_tie.json"],
             [PY, "-m", "characterization.physical", "--json", f"{CI}/sim_physical.json", "--lib-out", f"{B}/char/lib",
              "--compare-to", f"{ROOT}/cells/views/lib"],
             [PY, "-m", "characterization.seqsim", "--catalog", "--json", f"{CI}/sim_seq.json"]),
     "extracted (R+C) netlists at tt and ss: logic cells match the Verilog function on every input "
     "combination; clkgen2ph_1 keeps its stated non-overlap gap; conb_1 holds HI/LO within its stated DC limit; "
     "decap capacitance, diode leakage and clamp, fill without devices (and their Liberty is current); "
     "sequential cells (kind seq) capture, hold, reset, enable and latch sequences"),
    ("liberty", ([PY, "-m", "characterization.liberty", "--fresh", "--out", f"{B}/char/lib", "--compare-to",
                  f"{ROOT}/cells/views/lib", "--json", f"{CI}/liberty.json"],
                 [PY, "-m", "characterization.clockcells", "--out", f"{B}/char/lib", "--compare-to", f"{ROOT}/cells/views/lib"],
                 [PY, "-m", "characterization.nrbl.liberty_nrbl", "--out", f"{B}/char/lib", "--compare-to",
                  f"{ROOT}/cells/views/lib", "--json", f"{CI}/nrbl_liberty.json"],
                 [PY, "-m", "characterization.seqlib", "--check"]),
     "committed Liberty of every family (core with the logic cells, clocking, NRBL, sequential) at every corner "
     "of characterization/corners.py equals a fresh characterization: every group, attribute and table entry "
     "(numbers within 0.1 %, libformat.differences; the sequential searches seeded from the committed brackets)"),
    ("resim", ([PY, "-m", "characterization.resim_entries", "--points", f"{case('c-power1')}/points.json",
                "--points", f"{case('c-libpoints1')}/points.json"],
               [PY, "-m", "characterization.nrbl.resim_nrbl"], [PY, "-m", "characterization.seqresim", "--json", f"{CI}/seqresim.json"]),
     "Liberty entries against independent plain decks (not the characterization bench), at tt: core, clocking and "
     "physical families, every entry type (delay, transition, internal power, timing_sense, pin capacitance, "
     "max_transition, max_capacitance, leakage per state, cell leakage, function; the resim arc at three points, "
     "every arc at (3,0) and at its largest point; at ss, ff, ss_n40C each cell's resim arc at (3,3) and (3,0), that "
     "pin's capacitance, leakage, function and the physical family), each also compared doubled, halved, rise/fall exchanged, sense exchanged and a maximum set to the "
     "smallest (a control that does not fail fails the stage); the entries of cases c-power1 and c-libpoints1 (its "
     "two ss entries too); NRBL: CK->Q and CK->SO arcs, every pin capacitance, min_pulse_width; sequential cells at "
     "tt: every table and numeric attribute (values within 10 %, constraints by +-10 % brackets), damaged copies "
     "must fail"),
    ("views", ["bash", "-c", f"{PY} -m characterization.stacheck && {PY} -m characterization.verilog --check && "
               f"{PY} -m characterization.seqverilog --check && {PY} -m characterization.specify && "
               f"{PY} -m flow.view_damages {case('c-views1')}/damages.json --fresh {B}/char/lib && "
               f"{PY} -m characterization.mapcheck {ROOT}/tests/cases/adder4.v {ROOT}/tests/cases/compare4.v"],
     "OpenSTA reads every Liberty; the Verilog compiles and matches every input combination; every specify path "
     "delay equals its Liberty entry; case c-views1's damaged views are each caught and the undamaged pass; the "
     "sequential models follow the sequence check's event model; yosys maps an adder and a comparator to "
     "udon_sc_hd alone, equal to their RTL in iverilog"),
    ("nrbl", [PY, "-m", "characterization.nrbl.run", "--netlists", "extracted", "--out", str(CI / "nrbl")],
     "NRBL 32-stage acceptance on extracted netlists at tt and ss"),
    ("block", [PY, "-m", "block.run", "--threads", J],
     "32-stage register block and all-cells block: OpenROAD route, DRC, LVS, STA, token walk"),
    ("realblock", [PY, "-m", "block.realblock", "--design", "gcdstep", "gcd", "--platform", "udon_sc_hd",
                   "--threads", J, "--jobs", "2"],
     "gcd_step and gcd through OpenROAD-flow-scripts on udon_sc_hd: route, DRC, LVS, STA at 4 corners, GLS vs RTL"),
    ("lvscase", [PY, "-m", "flow.lvs_case", "--case", str(case("c-lvs1")), "--gds", GDS, "-j", J,
                 "--json", str(CI / "lvs_case.json")],
     "case c-lvs1: each schematic damage (a W or L past netgen's tolerance, two ports swapped) fails the cell's "
     "LVS, and a W or L damage the LVS of every routed block of this run that places the cell; undamaged pass"),
    ("slow", [PY, "-m", "flow.testqueue", "--jobs", J, "-m", "slow", "tests"],
     "damaged copies caught by each check (tool-running tests, one module per pytest process, J at a time)"),
]


def run_stage(cmd, env) -> int:
    """A stage's command, or a tuple of independent commands run at once: each keeps the run's cores busy while
    another ends its last job, and its output is printed whole when it ends. The stage's exit status is the
    first non-zero one of its commands."""
    if not isinstance(cmd, tuple):
        print(f"$ {' '.join(cmd)}", flush=True)
        return subprocess.run(cmd, cwd=ROOT, env=env).returncode

    def one(c):
        t0 = time.time()
        p = subprocess.run(c, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        print(f"$ {' '.join(c)}\n{p.stdout.rstrip()}\n(exit {p.returncode}, {time.time() - t0:.0f} s)", flush=True)
        return p.returncode
    with ThreadPoolExecutor(max_workers=len(cmd)) as pool:
        rcs = list(pool.map(one, cmd))
    return next((rc for rc in rcs if rc), 0)


def model_load_s() -> float:
    """Seconds ngspice takes to load the kit's model file (tt) and solve one resistor: this machine's speed
    at the moment, printed at the start and end of a run (stage times scale with it; reports/benchmark_ci.md)."""
    from udon_audit import eda, kit
    t0 = time.time()
    eda.ngspice(f'* speed\n.lib "{kit.spice_models()}" tt\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n')
    return time.time() - t0


def short(n: str) -> str:
    return n.replace("udon_sc_hd__", "")


def _percell(stage: str) -> dict:
    """{cell: ok} from a stage's JSON, or {} if the stage writes none."""
    if stage == "nrbl":   # the 32-stage register walk exercises all four NRBL cells at tt and ss
        f = CI / "nrbl" / "nrbl.json"
        if not f.exists():
            return {}
        ok = all(v["walk"]["pass"] for v in json.loads(f.read_text())["corners"].values())
        from characterization.nrbl import register
        return {c: {"sim": ok} for c in register.CELLS}
    f = CI / f"{stage}.json"
    if not f.exists():
        return {}
    d = json.loads(f.read_text())
    if stage == "layout":
        from flow import signoff_layout
        return {short(c): {"DRC": not r["taps"]["magic"] and not r["taps"]["klayout"]
                           and not r["abut"]["magic"] and not r["abut"]["klayout"],
                           "LVS": bool(r["lvs"]["match"]), "XOR": signoff_layout.xor_ok(r["xor"])} for c, r in d.items()}
    if stage == "check":
        return {short(c): {"check": bool(r["pass"])} for c, r in d["cells"].items()}
    if stage == "yield":
        return {short(r["cell"]): {"yield": r["verdict"] == "pass"} for r in d["cells"]}
    if stage == "sim":
        for extra in ("sim_clkgen", "sim_tie", "sim_physical", "sim_seq"):
            f = CI / f"{extra}.json"
            d.update(json.loads(f.read_text()) if f.exists() else {})
        return {short(c): {"sim": bool(r["ok"])} for c, r in d.items()}
    return {}


def _select_cells(stage, cmd, cells):
    """Restrict a per-cell stage to `cells`; None if the stage has none of them to run."""
    if not cells:
        return cmd
    full = [c if c.startswith("udon_sc_hd__") else f"udon_sc_hd__{c}" for c in cells]
    if stage == "layout":
        return cmd + full
    if stage == "check":
        return cmd + [a for c in full for a in ("--cell", c)]
    if stage == "sim":
        from cells import catalog
        kind = {c: catalog.CELLS[c].kind for c in full if c in catalog.CELLS}
        comb, seq = ([c for c in full if kind.get(c) == k] for k in ("comb", "seq"))
        runs = ([f"{PY} -m characterization.functional --json {CI}/sim.json {' '.join(comb)}"] if comb else []) + \
            ([f"{PY} -m characterization.seqsim --catalog --json {CI}/sim_seq.json {' '.join(seq)}"] if seq else [])
        return ["bash", "-c", "; r=$((r | $?)); ".join(["r=0; " + runs[0]] + runs[1:]) + "; exit $((r | $?))"] if runs else None
    return cmd


def main(argv=None):
    ap = argparse.ArgumentParser(prog="flow.ci")
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--skip", nargs="*", default=[])
    ap.add_argument("--cells", nargs="*", default=[], help="per-cell stages on these cells only (short names)")
    a = ap.parse_args(argv)
    CI.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")   # see the Makefile
    results, t_all = [], time.time()
    speed = [model_load_s()]
    print(f"machine speed: the kit's model file loads in {speed[0]:.1f} s (one ngspice process)", flush=True)
    for name, cmd, what in STAGES:
        if (a.only and name not in a.only) or name in a.skip:
            continue
        cmd = _select_cells(name, cmd, a.cells)
        if cmd is None:
            continue
        print(f"\n=== stage {name}: {what}", flush=True)
        t0 = time.time()
        rc = run_stage(cmd, env)
        dt = time.time() - t0
        results.append((name, rc, dt))
        print(f"=== stage {name}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in {dt:.0f} s", flush=True)
    total = time.time() - t_all
    speed.append(model_load_s())

    table = {}
    for name, _, _ in results:
        for cell, cols in _percell(name).items():
            table.setdefault(cell, {}).update(cols)
    cols = ["DRC", "LVS", "XOR", "sim", "check", "yield"]
    print("\n=== summary: stages")
    for name, rc, dt in results:
        print(f"  {name:10} {'ok' if rc == 0 else 'FAIL':5} {dt:7.0f} s")
    print(f"  {'total':10} {'':5} {total:7.0f} s")
    print(f"  machine speed: the kit's model file loaded in {speed[0]:.1f} s at the start, {speed[1]:.1f} s at the end")
    n_pass = sum(rc == 0 for _, rc, _ in results)
    n_fail = len(results) - n_pass
    if table:
        print("\n=== summary: cells")
        print(f"  {'cell':22}" + "".join(f"{c:>7}" for c in cols))
        for cell in sorted(table):
            row = table[cell]
            print(f"  {cell:22}" + "".join(f"{('ok' if row[c] else 'FAIL') if c in row else '-':>7}" for c in cols))
            n_pass += sum(1 for c in cols if row.get(c) is True)
            n_fail += sum(1 for c in cols if row.get(c) is False)
    n_fail += _unmet(since=t_all, strict=not (a.only or a.skip or a.cells))
    print(f"\n{n_pass} passed, {n_fail} failed")
    return 0 if n_fail == 0 else 1


def _unmet(since, strict) -> int:
    """Print the list of unmet figures measured on this run (flow/unmet.py); 1 if the list is wrong.
    A partial run (--only/--skip/--cells) counts only met rows as wrong, not rows it did not measure."""
    from flow import measures, unmet
    from udon_audit.errors import InputError
    try:
        text, bad = unmet.report(unmet.check(unmet.load(), measures.Context(ROOT, since)), strict)
    except InputError as e:
        text, bad = f"=== unmet figures: the list cannot be read: {e}", 1
    print("\n" + text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
