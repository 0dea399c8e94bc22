"""NRBL acceptance: python -m characterization.nrbl.run [--netlists extracted|schematic] [--corners tt ss]

Per corner one ngspice session (corners in parallel) on the 32-stage register (register.py):
    nominal      token walk at the nominal clocks, two tokens one after the other (judge.py: one output
                 high per phase, each output reaching judge.FRACTION of the clock height)
    overlap      sweep of clock overlaps up to the first failure
    min gap      bisection between the sweep's last pass and first failure (negative = overlap)
    min vclk     bisection on the clock height
    hold         125 C: bisection on the gap (log scale): the longest low phase that keeps the token
    min phase    bisection on the flat top (log scale): the fastest clock that walks the token
    energy       energy drawn from the clocks and serial input in the nominal walk (energy.py)
    stress       the largest gate-oxide voltage of every device in the nominal walk (stress.py; reported)
Writes reports/nrbl.json, reports/nrbl.md and reports/nrbl_outputs.png; exit 1 if the nominal walk
fails at any corner, 2 on bad input.
"""
import argparse
import json
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udon_audit.errors import InputError

from ..corners import corner as get_corner
from . import judge, plot, register, report, search
from . import energy as EN
from . import stress as ST
from .clocks import Timing
from .session import Session

ROOT = register.ROOT
WORK = ROOT / "build" / "nrbl"
REPORTS = ROOT / "reports"
TH, GAP, TR = 5e-6, 20e-9, 2e-9             # nominal clocks: flat top, non-overlap gap, ramps
WALK_TOKENS = 2                             # tokens in the nominal walk (the searches use one)


def nominal(corner_name) -> Timing:
    c = get_corner(corner_name)
    return Timing(vclk=c.vdd, th=TH, gap=GAP, tr=TR, temp=c.temp)


def netlists(kind, gds=None):
    if kind == "schematic":
        return register.schematic_netlists()
    if gds is None:
        from cells import build
        build.build([register.full(c) for c in register.CELLS], WORK / "cells")
        gds = WORK / "cells" / "udon_sc_hd.gds"
    return register.extracted_netlists(Path(gds), WORK / "ext")


def accept_corner(name, nets, n=register.STAGES, searches=True, work=WORK):
    t0 = time.time()
    c = get_corner(name)
    s = Session(register.deck(nets, c.model, n))
    try:
        cc = search.Corner(s, n)
        nom = nominal(name)
        walk = nom.with_(tokens=WALK_TOKENS)      # the nominal walk: two tokens, the end must let the second pass
        r = cc.run(walk)
        keep = Path(work) / f"{name}_nominal.txt"
        stress = energy = None
        if "data" in r:
            keep.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(r["data"], keep)
            tab = judge.read_wrdata(keep)
            stress = ST.device_stress(tab, walk, n)
            energy = EN.source_energy(tab, walk, n)
        res = {"corner": c.name, "model": c.model, "temp": c.temp, "nominal": _timing(nom), "tokens": WALK_TOKENS,
               "walk": {k: r.get(k) for k in ("pass", "min_swing", "worst_other", "boot_max", "reasons")},
               "boot": r.get("boot"), "stress": stress, "stress_findings": ST.findings(stress or {}), "energy": energy}
        if searches and r["pass"]:
            sweep = search.overlap_sweep(cc, nom)
            res["overlap_sweep"] = sweep
            res["min_gap"] = search.min_gap(cc, nom, sweep)
            res["min_clock_height"] = search.min_clock_height(cc, nom)
            res["hold"] = search.hold(cc, nom)
            res["min_phase"] = search.min_phase(cc, nom)
        res["runs"] = cc.runs
    finally:
        s.close()
    res["seconds"] = round(time.time() - t0, 1)
    return res, (keep, walk)


def _timing(t):
    return {"vclk": t.vclk, "th_ns": t.th * 1e9, "gap_ns": t.gap * 1e9, "tr_ns": t.tr * 1e9,
            "period_ns": t.period * 1e9, "temp": t.temp}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="characterization.nrbl.run")
    ap.add_argument("--netlists", choices=["extracted", "schematic"], default="extracted")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--gds", help="GDS holding the four nrbl cells (default: build them)")
    ap.add_argument("--stages", type=int, default=register.STAGES)
    ap.add_argument("--no-searches", action="store_true", help="nominal walk only")
    ap.add_argument("--out", default=str(REPORTS), help="folder for nrbl.md/json/png ('' = none)")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        for c in a.corners:
            get_corner(c)
        nets = netlists(a.netlists, a.gds)
        with ThreadPoolExecutor(len(a.corners)) as pool:
            done = list(pool.map(lambda c: accept_corner(c, nets, a.stages, not a.no_searches), a.corners))
    except InputError as e:
        print(f"characterization.nrbl: {e}", file=sys.stderr)
        return 2
    res = {"netlists": a.netlists, "stages": a.stages, "fraction": judge.FRACTION,
           "corners": {c: d for c, (d, _) in zip(a.corners, done)}, "seconds": round(time.time() - t0, 1)}
    print(report.summary(res))
    if a.out:
        out = Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
        res["parasitics"] = report.parasitics(nets, a.netlists, res)
        plot.outputs_png({c: (judge.read_wrdata(p), t) for c, (_, (p, t)) in zip(a.corners, done) if p.exists()},
                         a.stages, out / "nrbl_outputs.png")
        (out / "nrbl.json").write_text(json.dumps(res, indent=1, default=str) + "\n")
        (out / "nrbl.md").write_text(report.markdown(res))
        print(f"wrote {out}/nrbl.md, nrbl.json, nrbl_outputs.png")
    return 0 if all(d["walk"]["pass"] for d, _ in done) else 1


if __name__ == "__main__":
    sys.exit(main())
