"""Logic check on the extracted netlist: every input combination at tt and ss, delays measured.

Inputs walk a Gray code (one input changes per step) so every output change has one cause
whose delay is measured. The output level is sampled at the end of each step and compared
with the cell's Verilog function. All cells of a corner share one deck: one ngspice process
per corner, corners in parallel.
CLI: python -m characterization.functional [--corners tt ss] [CELL ...]   (exit 1 on any failure)
"""
import argparse
import sys
from pathlib import Path

from udon_audit import eda
from udon_audit.errors import InputError

from . import bench
from .cellset import Cell, evaluate, select
from .corners import corner as get_corner
from .extract import extract

STEP = 4e-9        # s per input state
SLEW = 50e-12      # s, 20-80 %
TSTEP = 50e-12
LOAD_PER_DRIVE = 5e-15   # F of output load per unit drive


def gray(n: int) -> list:
    return [k ^ (k >> 1) for k in range(2 ** n)]


def _cell_bench(k: int, cell: Cell, netlist: Path, vdd: float):
    """Deck lines, and the plan of states/edges, for cell number k."""
    codes = gray(len(cell.inputs)) + [0]     # back to the start: every input both ways
    ins = {p: f"c{k}_{p}" for p in cell.inputs}
    out = f"c{k}_{cell.outputs[0]}"
    lines = [bench.instance(f"c{k}", cell.name, bench.ports_of(netlist, cell.name), {**ins, cell.outputs[0]: out})]
    lines.append(f"CL{k} {out} 0 {LOAD_PER_DRIVE * cell.drive:.4g}\n")
    plan = []
    for i, p in enumerate(cell.inputs):
        edges = [(s * STEP, SLEW, vdd * ((c >> i) & 1)) for s, c in enumerate(codes) if s and
                 ((c ^ codes[s - 1]) >> i) & 1]
        lines.append(f"V{k}_{p} {ins[p]} 0 {bench.ramp(edges, vdd, vdd * (codes[0] >> i & 1))}\n")
    for s, c in enumerate(codes):
        vals = {p: (c >> i) & 1 for i, p in enumerate(cell.inputs)}
        exp = evaluate(cell.function, vals)
        lines.append(f".meas tran s{k}_{s} find v({out}) at={(s + 1) * STEP - 0.1e-9:.6g}\n")
        step = {"state": vals, "expected": exp, "sample": f"s{k}_{s}"}
        if s:
            pin = next(p for i, p in enumerate(cell.inputs) if ((c ^ codes[s - 1]) >> i) & 1)
            prev = evaluate(cell.function, {p: (codes[s - 1] >> i) & 1 for i, p in enumerate(cell.inputs)})
            if exp != prev:
                t0 = s * STEP
                ie, oe = ("rise" if vals[pin] else "fall"), ("rise" if exp else "fall")
                lines.append(f".meas tran d{k}_{s} trig v({ins[pin]}) val={vdd / 2:.4g} td={t0:.6g} {ie}=1 "
                             f"targ v({out}) val={vdd / 2:.4g} td={t0:.6g} {oe}=1\n")
                step.update(pin=pin, edge=f"{pin} {ie} -> {cell.outputs[0]} {oe}", delay=f"d{k}_{s}")
        plan.append(step)
    return "".join(lines), plan


def deck(cells_netlists, c) -> tuple:
    text = bench.header(c, "function check") + f"Vdd vdd 0 {c.vdd:g}\n"
    plans = []
    for k, (cell, net) in enumerate(cells_netlists):
        text += f".include \"{Path(net).resolve()}\"\n"
    t_end = 0
    for k, (cell, net) in enumerate(cells_netlists):
        lines, plan = _cell_bench(k, cell, Path(net), c.vdd)
        text += lines
        plans.append(plan)
        t_end = max(t_end, len(plan) * STEP)
    return text + f".tran {TSTEP:g} {t_end:.6g}\n.end\n", plans


def judge(cell: Cell, plan: list, log: str, vdd: float) -> dict:
    samples = eda.parse_meas(log, [s["sample"] for s in plan])   # missing sample: ToolFailed
    rows = []
    for s in plan:
        v = samples[s["sample"]]
        got = 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None
        rows.append({"inputs": s["state"], "expected": s["expected"], "v_out": v, "ok": got == s["expected"]})
    ok = all(r["ok"] for r in rows)
    delays = []
    for s in plan:
        if "delay" not in s:
            continue
        try:
            d = eda.parse_meas(log, [s["delay"]])[s["delay"]]
        except eda.ToolFailed:
            if ok:
                raise   # the logic looked right but an edge was not seen: fail closed
            continue
        delays.append({"arc": s["edge"], "delay_ps": d * 1e12})
    return {"cell": cell.name, "ok": ok, "rows": rows, "delays": delays}


def check_functions(cells_netlists, corner: str) -> list:
    """All cells at one corner in one ngspice process."""
    c = get_corner(corner)
    text, plans = deck(cells_netlists, c)
    log = eda.ngspice(text)
    return [dict(judge(cell, plan, log, c.vdd), corner=c.name)
            for (cell, _), plan in zip(cells_netlists, plans)]


def check_function(cell: Cell, netlist: Path, corner: str) -> dict:
    return check_functions([(cell, netlist)], corner)[0]


def check_corners(cells_netlists, corners=("tt", "ss")) -> list:
    """One process per corner, in parallel."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        per = list(pool.map(lambda c: check_functions(cells_netlists, c), corners))
    return [r for rs in per for r in rs]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt,ss", help="comma-separated, e.g. tt,ss")
    ap.add_argument("cells", nargs="*", help="short names (inv_1) or kit:inv_1; default all of ours")
    ap.add_argument("--json", help="write {cell: {ok, corners: {corner: ok}}} here")
    a = ap.parse_args(argv)
    try:
        if not a.cells:   # every combinational cell; clkgen, tie and NRBL have benches of their own
            from cells import catalog
            a.cells = [s.name for s in catalog.CELLS.values() if s.kind == "comb"]
        cells = select(a.cells)
        results = check_corners([(c, extract(c)) for c in cells], a.corners.split(","))
    except (InputError, eda.ToolFailed) as e:
        print(f"functional: {e}", file=sys.stderr)
        return 2
    print(f"{'cell':28} {'corner':14} {'result':6} {'states':6} delays (ps)")
    for r in results:
        d = ", ".join(f"{x['arc']} {x['delay_ps']:.1f}" for x in r["delays"])
        print(f"{r['cell']:28} {r['corner']:14} {'PASS' if r['ok'] else 'FAIL':6} "
              f"{sum(x['ok'] for x in r['rows'])}/{len(r['rows'])}  {d}")
    if a.json:
        import json
        per = {}
        for r in results:
            e = per.setdefault(r["cell"], {"ok": True, "corners": {}})
            e["corners"][r["corner"]] = r["ok"]
            e["ok"] = e["ok"] and r["ok"]
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps(per, indent=1) + "\n")
    return 0 if all(r["ok"] for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
